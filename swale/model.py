"""Polar model of the stage"""

import math
from dataclasses import dataclass

import numpy as np

from . import ofdm, phase

LOW = 8.3e9
HIGH = 8.5e9
CARRIER = 8.4e9
LEVELS = (0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.0)
CYCLES = 20

# Settled readings
SETTLE_CYCLES = 10
SETTLED_DEG = 0.3

# Input phase step in the first plateau
PHASE_STEP_AT = 4e-9
PHASE_STEP_SPAN = (0.5e-9, 2e-9)
STEPS_PER_CYCLE = 8

# Step responses
MEMORY_START = 1e-9
MEMORY_SPAN = 2e-9
MEMORY_FLOOR = 1e-12

# Transmitter
CLIP_DB = 8.0
TABLE_ENTRIES = 64
SYMBOLS = 40
OVERSAMPLE = 32
SEEDS = (1, 2, 3, 4, 5)
TERMS = ("amam", "ampm", "locking", "envelope", "floor")


class ModelError(phase.MeasurementError):
    pass


# Adler's equation, sin(angle - offset) = (f_in - f_free) / f_L

def adler_fit(angle_low, angle_high, low=LOW, high=HIGH):
    """f_free and f_L of Adler's equation without an offset, from locking angles (degrees) at two frequencies.

    Two angles cannot also give a fixed offset between the angle as read and the angle between
    injection and tank. Where there is one, the fit is referred to the reference the angles were
    read against. It gives the same angles at the two frequencies, and nearly the same angle and
    slope between them, but not the free-running frequency and the lock range. An offset of 42
    degrees with f_free 8.12 GHz and f_L 1.23 GHz fits as 6.68 and 2.10 GHz.
    """
    if not high > low:
        raise ModelError(f"the second input frequency must be the higher, got {low:.6g} and {high:.6g} Hz")
    sine_low, sine_high = math.sin(math.radians(angle_low)), math.sin(math.radians(angle_high))
    if not (abs(angle_low) < 90 and abs(angle_high) < 90 and sine_high > sine_low):
        raise ModelError(f"locking angles {angle_low:.2f} and {angle_high:.2f} degrees at {low / 1e9:.4g} and "
                         f"{high / 1e9:.4g} GHz have no solution of Adler's equation")
    f_lock = (high - low) / (sine_high - sine_low)
    f_free = low - f_lock * sine_low
    return f_free, f_lock


def adler_angle(f_in, f_free, f_lock, offset=0.0):
    """Settled locking angle in degrees."""
    ratio = (np.asarray(f_in, dtype=float) - f_free) / f_lock
    if np.any(np.abs(ratio) > 1) or np.any(np.asarray(f_lock) <= 0):
        raise ModelError("the input lies outside the lock range, so there is no settled locking angle")
    angle = offset + np.degrees(np.arcsin(ratio))
    return float(angle) if angle.ndim == 0 else angle


def adler_track(step, injection, f_in, f_free, f_lock, offset, start):
    """Locking angle, in degrees, of an oscillator whose injection phase moves, one value per step.

    d(angle)/dt = 2 pi (f_in - f_free) + d(injection)/dt - 2 pi f_L sin(angle - offset), with the
    injection phase linear and the other terms held over each step. Arrays give each step's
    injection phase (degrees), f_free, f_L and offset.
    """
    injection = np.radians(np.asarray(injection, dtype=float))
    f_free, f_lock, offset = (np.broadcast_to(np.asarray(values, dtype=float), injection.shape)
                              for values in (f_free, f_lock, offset))
    offset = np.radians(offset)
    angle = np.empty_like(injection)
    angle[0] = math.radians(start)
    for index in range(1, injection.size):
        push = math.remainder(injection[index] - injection[index - 1], 2 * math.pi)
        drive = push / step + 2 * math.pi * (f_in - f_free[index])
        pull = 2 * math.pi * f_lock[index]

        # Solve the step exactly: u = tan(x / 2) obeys a Riccati equation, so (sin, cos) of x / 2
        # moves by a linear map. Scaling by cosh keeps a stiff lock from overflowing.
        half = (angle[index - 1] - offset[index]) / 2
        sine, cosine = math.sin(half), math.cos(half)
        rate = pull * pull - drive * drive
        if rate > 0:
            root = math.sqrt(rate)
            keep, gain = 1.0, math.tanh(root * step / 2) / (root / 2)
        elif rate < 0:
            root = math.sqrt(-rate)
            keep, gain = math.cos(root * step / 2), math.sin(root * step / 2) / (root / 2)
        else:
            keep, gain = 1.0, step
        new_sine = keep * sine + gain * (-pull * sine + drive * cosine) / 2
        new_cosine = keep * cosine + gain * (-drive * sine + pull * cosine) / 2
        turn = math.atan2(cosine * new_sine - sine * new_cosine, cosine * new_cosine + sine * new_sine)
        angle[index] = angle[index - 1] + 2 * turn
    return np.degrees(angle)


def lowpass(values, step, tau):
    """First-order response of a sampled signal, with a time constant per sample."""
    values = np.asarray(values, dtype=float)
    keep = np.exp(-step / np.maximum(np.broadcast_to(tau, values.shape), 1e-15))
    out = np.empty_like(values)
    out[0] = values[0]
    for index in range(1, values.size):
        out[index] = values[index] + keep[index] * (out[index - 1] - values[index])
    return out


# Block runs

@dataclass(frozen=True)
class Block:
    """Settled readings of one locked run at each envelope level, highest level first."""

    frequency: float
    envelope: np.ndarray
    amplitude: np.ndarray
    phase: np.ndarray
    angle: np.ndarray
    amplitude_tau: np.ndarray
    memory_gain: np.ndarray
    memory_tau: np.ndarray
    settle_deg: float
    settle_db: float
    step: object = None

    @property
    def own_phase(self):
        """Output phase plus the locking angle, the phase of driver and load."""
        return phase.wrap(self.phase + self.angle)


def plateaus(time, envelope, levels):
    """Start and end of each envelope plateau, which must hold the levels given."""
    changing = np.abs(np.diff(envelope)) > 1e-6
    edges = np.flatnonzero(changing & ~np.r_[False, changing[:-1]])
    landed = np.flatnonzero(~changing & np.r_[False, changing[:-1]])
    ends = [float(time[index]) for index in edges] + [float(time[-1])]
    starts = [float(time[0])] + [float(time[index]) for index in landed]
    found = [float(envelope[index]) for index in edges] + [float(envelope[-1])]
    if len(found) != len(levels) or len(starts) != len(ends) or not np.allclose(found, levels, atol=1e-3):
        raise ModelError(f"expected envelope steps {tuple(levels)}, found {tuple(round(level, 3) for level in found)}")
    return list(zip(starts, ends))


def settled_move(readings, resolution=0.0):
    """Move that a run twice as long would add, from readings at a third, two thirds and the whole of a hold.

    Moves of one sign that shrink are taken to go on shrinking by the same ratio, as an exponential
    settles, for three more thirds. Moves that do not shrink, or a last move within the resolution,
    are taken to go on unchanged. Moves of opposite signs are a ring, and give the larger of the two.
    """
    first, second = readings[1] - readings[0], readings[2] - readings[1]
    if first * second < 0:
        return float(max(abs(first), abs(second)))
    ratio = abs(second / first) if first else math.inf
    if abs(second) <= resolution or ratio >= 1:
        return float(3 * abs(second))
    return float(abs(second) * (ratio + ratio**2 + ratio**3))


def step_memory(times, values, final, start):
    """Slow tail of a step response, a exp(-(t - start) / tau), fitted from two areas beyond MEMORY_START.

    Returns (a, tau), or (0, 0) where no decaying tail is seen.
    """
    deviation = values - final
    after = times - start
    period = times[1] - times[0]
    first = np.sum(deviation[after >= MEMORY_START]) * period
    second = np.sum(deviation[after >= MEMORY_START + MEMORY_SPAN]) * period
    if abs(first) < MEMORY_FLOOR or second == 0 or first / second <= 1:
        return 0.0, 0.0
    tau = MEMORY_SPAN / math.log(first / second)
    return float(first / tau * math.exp(MEMORY_START / tau)), float(tau)


def read_block(path, frequency, levels=LEVELS):
    """Read a locked run from the model deck: settled curves, step responses and the phase step."""
    waves = phase.read(path)
    time = waves.time
    spans = plateaus(time, waves["v(envsrc)"], levels)
    output = waves["v(out)"]
    reference = waves["v(srcp)"] - waves["v(srcn)"]
    drains = waves["v(xpa.dp)"] - waves["v(xpa.dn)"]
    gates = waves["v(xpa.gp)"] - waves["v(xpa.gn)"]
    step = phase_step(time, drains, gates, frequency, spans[0])

    amplitude, output_phase, angle = [], [], []
    worst_deg, worst_db = 0.0, 0.0
    for number, (begin, end) in enumerate(spans):
        # The first plateau counts from the end of the phase step
        hold = end - (PHASE_STEP_AT + PHASE_STEP_SPAN[1] if number == 0 else begin)
        if hold / 3 < SETTLE_CYCLES / frequency:
            raise ModelError(f"the plateau ending at {end:.6g} s is too short for three readings of {SETTLE_CYCLES} cycles")

        # Read at a third, two thirds and the end, then take the settled value over more cycles
        readings = [read_level(time, output, reference, drains, gates, frequency, SETTLE_CYCLES, stop, math.inf)
                    for stop in (end - 2 * hold / 3, end - hold / 3, end)]
        power, phases, angles, _ = (np.array(values) for values in zip(*readings))
        worst_deg = max(worst_deg, settled_move(readings_unwrapped(phases), SETTLED_DEG / 10),
                        settled_move(readings_unwrapped(angles), SETTLED_DEG / 10))
        worst_db = max(worst_db, settled_move(power, 0.005))
        _, level_phase, level_angle, level_amplitude = read_level(time, output, reference, drains, gates, frequency,
                                                                  CYCLES, end, phase.DRIFT_TOLERANCE)
        amplitude.append(level_amplitude)
        output_phase.append(level_phase)
        angle.append(level_angle)

    # Step responses, per cycle after each envelope step
    amplitude_tau, memory_gain, memory_tau = [0.0], [0.0], [0.0]
    for index in range(1, len(spans)):
        begin, end = spans[index]
        first = begin + 1 / frequency
        ends, out_amplitude, out_phase = phase.track(time, output, frequency, first, end)
        _, _, source_phase = phase.track(time, reference, frequency, first, end)
        change = amplitude[index - 1] - amplitude[index]
        lag = np.sum(out_amplitude - amplitude[index]) / frequency / change if abs(change) > 1e-6 else 0.0
        amplitude_tau.append(max(0.0, float(lag)))
        relative = output_phase[index] + phase.wrap(out_phase - source_phase - output_phase[index])
        tail, tau = step_memory(ends, relative, output_phase[index], begin)
        memory_gain.append(tail / (levels[index] - levels[index - 1]))
        memory_tau.append(tau)
    amplitude_tau[0], memory_gain[0], memory_tau[0] = amplitude_tau[1], memory_gain[1], memory_tau[1]

    if worst_deg > SETTLED_DEG:
        raise ModelError(f"{path}: a run twice as long would move a phase by {worst_deg:.3g} degrees, "
                         f"more than {SETTLED_DEG}, so it is not settled")
    return Block(frequency, np.array(levels, dtype=float), np.array(amplitude), np.array(output_phase),
                 np.array(angle), np.array(amplitude_tau), np.array(memory_gain), np.array(memory_tau),
                 worst_deg, worst_db, step)


def read_level(time, output, reference, drains, gates, frequency, cycles, end, drift):
    """Output power (dBm), output phase against the input, locking angle and output amplitude."""
    bounds = {"drift_tolerance": drift}
    if math.isinf(drift):
        bounds["amplitude_tolerance"] = math.inf
    out = phase.fit(time, output, frequency, cycles, end, **bounds)
    source = phase.fit(time, reference, frequency, cycles, end)
    drain = phase.fit(time, drains, frequency, cycles, end, **bounds)
    gate = phase.fit(time, gates, frequency, cycles, end, **bounds)
    return (phase.power_dbm(out), phase.phase_difference(out, source),
            phase.wrap(phase.phase_difference(gate, drain) + 180), out.amplitude)


def readings_unwrapped(values):
    """Phases made continuous from the first."""
    values = np.asarray(values, dtype=float)
    return values[0] + phase.wrap(values - values[0])


@dataclass(frozen=True)
class PhaseStep:
    """Gate phase and locking angle per eighth of a cycle around the input phase step."""

    step: float
    gate: np.ndarray
    angle: np.ndarray


def phase_step(time, drains, gates, frequency, span):
    """Track of the gate phase and locking angle across the phase step in the first plateau."""
    start, stop = PHASE_STEP_AT - PHASE_STEP_SPAN[0], PHASE_STEP_AT + PHASE_STEP_SPAN[1]
    if not (span[0] < start and stop < span[1]):
        raise ModelError("the first plateau does not hold the input phase step")
    ends, _, gate = phase.track(time, gates, frequency, start, stop, STEPS_PER_CYCLE)
    _, _, drain = phase.track(time, drains, frequency, start, stop, STEPS_PER_CYCLE)
    return PhaseStep(float(ends[1] - ends[0]), readings_unwrapped(gate), readings_unwrapped(phase.wrap(gate - drain + 180)))


# The stage at the carrier, predicted from the runs at LOW and HIGH

@dataclass(frozen=True)
class Stage:
    """Static curves and dynamics against envelope at the carrier, lowest level first.

    f_free and f_lock are Adler's equation fitted without an offset on the locking angle read
    against the gate voltage, and so are a gate-referred centre frequency and Adler bandwidth. The angle so
    read differs by a fixed offset from the angle between injection and tank, so they are not
    the free-running frequency and the lock range. Between the two runs they give nearly the
    same locking angle and slope of the angle against input frequency (slope_range) as a fit
    with the offset would, and so nearly the same locking dynamics. offset is zero except at a
    level whose angles have no solution of the equation (see predict).
    """

    envelope: np.ndarray
    amplitude: np.ndarray
    own_phase: np.ndarray
    f_free: np.ndarray
    f_lock: np.ndarray
    offset: np.ndarray
    amplitude_tau: np.ndarray
    memory_gain: np.ndarray
    memory_tau: np.ndarray

    def at(self, name, envelope):
        """A curve at envelope values within the measured range, linear between levels."""
        envelope = np.asarray(envelope, dtype=float)
        if np.any(envelope < self.envelope[0] - 1e-9) or np.any(envelope > self.envelope[-1] + 1e-9):
            raise ModelError(f"envelope from {envelope.min():.3g} to {envelope.max():.3g} V lies outside the "
                             f"measured {self.envelope[0]:.3g} to {self.envelope[-1]:.3g} V")
        return np.interp(envelope, self.envelope, getattr(self, name))

    def angle(self, envelope, frequency=CARRIER):
        """Settled locking angle at the envelope values."""
        return adler_angle(frequency, self.at("f_free", envelope), self.at("f_lock", envelope), self.at("offset", envelope))

    def phase(self, envelope):
        """Settled output phase against the input, the amplifier's own phase less the locking angle."""
        return self.at("own_phase", envelope) - self.angle(envelope)

    def slope_range(self, envelope, frequency=CARRIER):
        """Inverse slope of the locking angle against input frequency, f_L cos(angle - offset), in Hz.

        This is the lock range to within that cosine, taken as the detune bench takes it, and the
        rate (times 2 pi) at which the locking angle settles. A fixed offset between the angle as
        read and the angle between injection and tank does not change it, beyond the curvature of
        the angle between the two runs.
        """
        angle = self.angle(envelope, frequency) - self.at("offset", envelope)
        return self.at("f_lock", envelope) * np.cos(np.radians(angle))


def predict(low, high):
    """The stage at the carrier from locked runs at LOW and HIGH over the same levels.

    Adler's equation, solved at each level, gives f_free and f_L, referred to the gate as the
    angles are (see Stage), and so the locking angle at the carrier. Where the angles have no
    solution (near 90 degrees, below the oscillation threshold, where the drains only follow the
    injection), the level keeps the mean angle as an offset and the f_L that gives the measured
    slope.
    """
    if not (np.allclose(low.envelope, high.envelope) and low.frequency < CARRIER < high.frequency):
        raise ModelError("the two runs must share their levels and lie either side of the carrier")
    f_free, f_lock, offset = [], [], []
    for angle_low, angle_high in zip(low.angle, high.angle):
        angle_high = angle_low + phase.wrap(angle_high - angle_low)
        try:
            free, lock = adler_fit(angle_low, angle_high, low.frequency, high.frequency)
            centre = 0.0
        except ModelError:
            half = math.radians(angle_high - angle_low) / 2
            if not half > 0:
                raise ModelError(f"the locking angle falls from {angle_low:.2f} to {angle_high:.2f} degrees "
                                 "with frequency, so the stage is not locked") from None
            centre = (angle_low + angle_high) / 2
            free = (low.frequency + high.frequency) / 2
            lock = (high.frequency - low.frequency) / 2 / math.sin(half)
        f_free.append(free)
        f_lock.append(lock)
        offset.append(centre)

    share = (CARRIER - low.frequency) / (high.frequency - low.frequency)
    own = low.own_phase + share * phase.wrap(high.own_phase - low.own_phase)
    amplitude = low.amplitude + share * (high.amplitude - low.amplitude)
    order = np.argsort(low.envelope)
    mean = lambda name: ((getattr(low, name) + getattr(high, name)) / 2)[order]  # noqa: E731
    return Stage(low.envelope[order], amplitude[order], readings_unwrapped(own[order]), np.array(f_free)[order],
                 np.array(f_lock)[order], np.array(offset)[order], mean("amplitude_tau"), mean("memory_gain"),
                 mean("memory_tau"))


def adler_figures(stage, levels=(0.9, 0.4)):
    """Adler's figures of the stage at envelope levels that it holds, in GHz, named for what they are.

    adler_centre_gate and adler_bw_gate are f_free and f_L fitted on the gate voltage, not the
    free-running frequency and the lock range. slope_range is f_L cos(angle - offset) at the carrier.
    Each name ends in the level, 09 for 0.9 V.
    """
    figures = {}
    for level in levels:
        found = np.flatnonzero(np.abs(stage.envelope - level) < 1e-6)
        if found.size != 1:
            raise ModelError(f"the model holds no level at {level} V, so it has no Adler's figures there")
        index, tag = int(found[0]), f"{round(10 * level):02d}"
        figures[f"adler_centre_gate_{tag}_ghz"] = float(stage.f_free[index]) / 1e9
        figures[f"adler_bw_gate_{tag}_ghz"] = float(stage.f_lock[index]) / 1e9
        figures[f"slope_range_{tag}_ghz"] = float(stage.slope_range(level)) / 1e9
    return figures


def ampm_error(stage, block, lowest=0.4, highest=0.9):
    """Largest difference between the stage's AM/PM and a transistor run's, each against its highest level."""
    chosen = (block.envelope >= lowest - 1e-9) & (block.envelope <= highest + 1e-9)
    levels = block.envelope[chosen]
    if levels.size < 2:
        raise ModelError(f"the transistor run has fewer than two levels from {lowest} to {highest} V")
    model = stage.phase(levels)
    top = np.argmax(levels)
    model_curve = phase.wrap(model - model[top])
    transistor_curve = phase.wrap(block.phase[chosen] - block.phase[chosen][top])
    return float(np.max(np.abs(phase.wrap(model_curve - transistor_curve))))


def step_error(stage, block):
    """Largest difference of Adler's equation from the locking angle after the input phase step.

    The equation is driven by the gate phase that the run measured.
    """
    step = block.step
    top = np.argmax(stage.envelope)
    free, lock, offset = stage.f_free[top], stage.f_lock[top], stage.offset[top]
    predicted = adler_track(step.step, step.gate, block.frequency, free, lock, offset, step.angle[0])
    return float(np.max(np.abs(phase.wrap(predicted - step.angle))))


# Correction table

@dataclass(frozen=True)
class Table:
    """Envelope and phase correction against wanted output amplitude, linear between entries."""

    amplitude: np.ndarray
    envelope: np.ndarray
    correction: np.ndarray

    def lookup(self, wanted):
        wanted = np.asarray(wanted, dtype=float)
        if np.any(wanted > self.amplitude[-1] * (1 + 1e-9)):
            raise ModelError("a sample asks for more than the table's largest amplitude")
        return np.interp(wanted, self.amplitude, self.envelope), np.interp(wanted, self.amplitude, self.correction)


def build_table(stage, entries=TABLE_ENTRIES, top=0.9):
    """Invert the AM/AM and AM/PM curves at evenly spaced output amplitudes up to the top envelope.

    Amplitudes below the output at the lowest level are mapped to that level. A lowest level above
    0 V leaves such amplitudes outside the measured range, and they are refused when looked up.
    """
    levels = np.linspace(stage.envelope[0], top, 2001)
    curve = stage.at("amplitude", levels)
    if np.any(np.diff(curve) <= 0):
        raise ModelError("the output amplitude does not rise with the envelope, so the table has no inverse")
    wanted = np.linspace(0, curve[-1], entries)
    envelope = np.interp(wanted, curve, levels)
    envelope[wanted < curve[0]] = stage.envelope[0] if stage.envelope[0] <= 0 else np.nan
    correction = np.full(entries, np.nan)
    usable = np.isfinite(envelope)
    correction[usable] = -stage.phase(envelope[usable])
    return Table(wanted, envelope, correction)


# Transmitter

@dataclass(frozen=True)
class Transmission:
    """EVM of the worst of several OFDM records, and its budget terms and shares below 0.4 V.

    seed is the worst record's seed and seeds gives every record's EVM by seed.
    """

    evm_db: float
    terms: dict
    share_samples: float
    share_energy: float
    seed: int
    seeds: dict


def transmit(stage, table, samples, step, terms=TERMS):
    """Output of the stage for wanted complex amplitudes, through the table, with the residual terms named."""
    wanted = np.abs(samples)
    envelope, correction = table.lookup(wanted)
    if np.any(~np.isfinite(envelope)):
        lowest = np.min(wanted[~np.isfinite(envelope)])
        raise ModelError(f"a sample of amplitude {lowest:.3g} V needs an envelope below the measured "
                         f"{stage.envelope[0]:.3g} V")
    drive = np.angle(samples, deg=True) + correction
    floor = stage.at("amplitude", stage.envelope[0])
    reached = np.maximum(wanted, floor)
    seen = lowpass(envelope, step, stage.at("amplitude_tau", envelope)) if "envelope" in terms else envelope

    # Amplitude
    magnitude = np.where(wanted > 0, reached / np.maximum(wanted, 1e-300), 1.0) if "floor" in terms else 1.0
    if "amam" in terms:
        magnitude = magnitude * np.where(wanted >= floor, stage.at("amplitude", envelope) / np.maximum(reached, 1e-300), 1.0)
    if "envelope" in terms:
        magnitude = magnitude * stage.at("amplitude", seen) / stage.at("amplitude", envelope)

    # Phase
    error = np.zeros_like(wanted)
    if "ampm" in terms:
        error += stage.phase(envelope) + correction
    if "envelope" in terms:
        slow = lowpass(envelope, step, stage.at("memory_tau", envelope))
        error += stage.phase(seen) - stage.phase(envelope) + stage.at("memory_gain", envelope) * (envelope - slow)
    if "locking" in terms:
        settled = stage.angle(seen)
        injection = drive + stage.at("own_phase", seen)
        locked = adler_track(step, injection, CARRIER, stage.at("f_free", seen), stage.at("f_lock", seen),
                             stage.at("offset", seen), settled[0])
        error += settled - locked
    return samples * magnitude * np.exp(1j * np.radians(error))


def check_seeds(seeds):
    """Seeds of the OFDM records as a tuple, which must hold one or more distinct non-negative integers."""
    if isinstance(seeds, (str, bytes)) or not hasattr(seeds, "__iter__"):
        raise ModelError(f"the OFDM seeds must be a sequence of integers, got {seeds!r}")
    seeds = tuple(seeds)
    if not seeds or len(set(seeds)) != len(seeds) or not all(
            isinstance(seed, (int, np.integer)) and not isinstance(seed, bool) and seed >= 0 for seed in seeds):
        raise ModelError(f"the EVM needs one or more distinct non-negative integer seeds, got {seeds!r}")
    return seeds


def worst_seed(evms):
    """Seed of the largest EVM in dB, the worst record, from the EVM by seed."""
    if not evms:
        raise ModelError("there is no EVM to take the worst of")
    for seed, value in evms.items():
        if not isinstance(value, (int, float, np.floating)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"the EVM of seed {seed} is {value!r}, not a finite number of dB")
    return max(evms, key=lambda seed: evms[seed])


def evm(stage, symbols=SYMBOLS, oversample=OVERSAMPLE, seeds=SEEDS, clip_db=CLIP_DB, top=0.9, log=None):
    """EVM of clipped OFDM records through the table and the stage, the worst over the seeds.

    Every seed's record is carried with all terms at once. The budget terms, one term at a time,
    and the shares of samples and energy below 0.4 V are those of the worst seed's record. log,
    if given, is called with each seed and its EVM as soon as it is taken.
    """
    seeds = check_seeds(seeds)
    table = build_table(stage, top=top)
    peak = stage.at("amplitude", top)
    level = 10 ** (clip_db / 20)
    step = 1 / (ofdm.BANDWIDTH * oversample)

    def clipped(seed):
        record, _ = ofdm.record(symbols, oversample, seed)
        samples = ofdm.clip(record, level) * peak / level
        return samples, ofdm.demodulate(samples, symbols, oversample)

    def measure(samples, reference, terms):
        output = transmit(stage, table, samples, step, terms)
        return ofdm.evm_db(ofdm.demodulate(output, symbols, oversample), reference)

    evms = {}
    for seed in seeds:
        evms[seed] = measure(*clipped(seed), TERMS)
        if log is not None:
            log(seed, evms[seed])
    worst = worst_seed(evms)

    samples, reference = clipped(worst)
    terms = {term: measure(samples, reference, (term,)) for term in TERMS}
    envelope, _ = table.lookup(np.abs(samples))
    low = envelope < 0.4
    energy = np.abs(samples) ** 2
    return Transmission(evms[worst], terms, float(np.mean(low)), float(np.sum(energy[low]) / np.sum(energy)),
                        int(worst), evms)
