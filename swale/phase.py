"""Tone and phase measurement"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

POINTS_PER_CYCLE = 64
AMPLITUDE_TOLERANCE = 0.01
DRIFT_TOLERANCE = 1.0


class MeasurementError(Exception):
    pass


@dataclass(frozen=True)
class Waveform:
    """Vectors of one wrdata file, by the names in its header."""

    path: Path
    time: np.ndarray
    vectors: dict

    @property
    def names(self):
        return list(self.vectors)

    def __getitem__(self, name):
        if name not in self.vectors:
            raise MeasurementError(f"{self.path}: no vector named {name!r}; the file has {', '.join(self.names)}")
        return self.vectors[name]


@dataclass(frozen=True)
class Tone:
    """DC plus fundamental, x(t) = dc + amplitude * sin(2 pi frequency t + phase), over whole cycles.

    The phase is in degrees and referred to t = 0, as for an ngspice SIN source. The amplitude
    change is (max - min) / mean of the per-cycle amplitudes, and the drift is the spread of the
    per-cycle phases, in degrees.
    """

    amplitude: float
    phase: float
    dc: float
    frequency: float
    start: float
    stop: float
    cycles: int
    amplitude_change: float
    drift: float


def read(path, axis="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the sweep, time for a transient run and frequency for an .ac run.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: waveform file not found") from None

    # Check the header
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise MeasurementError(f"{path}: empty file, expected a header of vector names")
    names = lines[0].split()
    if names[0] != axis:
        raise MeasurementError(f"{path}: first column is {names[0]!r}, expected {axis!r}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector names in the header; write with 'set wr_singlescale'")
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")

    # A file cut short while being written usually ends inside a row.
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: last row has no line end, so the file looks truncated")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}, line {number}: {len(fields)} values, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: non-numeric value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}, line {number}: value is not finite in {line.strip()!r}")
        rows.append(row)
    table = np.array(rows)

    # Check the time axis
    time = table[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise MeasurementError(f"{path}, line {backward[0] + 3}: {axis} does not increase")

    vectors = {name: table[:, column] for column, name in enumerate(names[1:], start=1)}
    return Waveform(path, time, vectors)


def resample(time, values, start, stop, points):
    """Values at points uniform times from start, spaced (stop - start) / points, stop excluded.

    Interpolation is cubic Hermite, with slopes taken from the parabola through each sample
    and its two neighbours, so a tone sampled at 20 points per cycle keeps its amplitude to
    about 1e-4.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasurementError(f"time and values must be equal 1-D arrays of 3 or more samples, got {time.shape} and {values.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("time or values hold a value that is not finite")
    if not (isinstance(points, (int, np.integer)) and points >= 1):
        raise MeasurementError(f"points must be a whole number of at least 1, got {points!r}")
    if not start < stop:
        raise MeasurementError(f"empty window from {start:.6g} to {stop:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s lies outside the record, {time[0]:.6g} to {time[-1]:.6g} s")
    grid = start + (stop - start) * np.arange(points) / points

    # Estimate the slope at each sample
    step = np.diff(time)
    secant = np.diff(values) / step
    slope = np.empty_like(values)
    slope[1:-1] = (step[1:] * secant[:-1] + step[:-1] * secant[1:]) / (step[:-1] + step[1:])
    slope[0] = secant[0]
    slope[-1] = secant[-1]

    # Interpolate each interval on the Hermite basis
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, time.size - 2)
    width = step[index]
    s = (grid - time[index]) / width
    h00 = 2 * s**3 - 3 * s**2 + 1
    h10 = s**3 - 2 * s**2 + s
    h01 = -2 * s**3 + 3 * s**2
    h11 = s**3 - s**2
    samples = (h00 * values[index] + h10 * width * slope[index]
               + h01 * values[index + 1] + h11 * width * slope[index + 1])
    return grid, samples


def _window(time, frequency, cycles, end):
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 1):
        raise MeasurementError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"frequency must be positive and finite, got {frequency!r}")
    end = time[-1] if end is None else end
    if end > time[-1]:
        raise MeasurementError(f"end {end:.6g} s lies after the record, which stops at {time[-1]:.6g} s")
    start = end - cycles / frequency
    if start < time[0]:
        whole = math.floor((end - time[0]) * frequency)
        raise MeasurementError(f"record holds {whole} whole cycles at {frequency / 1e9:.6g} GHz before {end:.6g} s, "
                               f"fewer than the {cycles} asked")
    return float(start), float(end)


def _cycle_fits(time, values, frequency, cycles, end):
    """Per-cycle sine, cosine and DC coefficients by least squares, one row per cycle."""
    time = np.asarray(time, dtype=float)
    start, stop = _window(time, frequency, cycles, end)
    grid, samples = resample(time, values, start, stop, cycles * POINTS_PER_CYCLE)

    # Cycles start a whole period apart, so one basis serves them all.
    angle = 2 * np.pi * frequency * grid[:POINTS_PER_CYCLE]
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    per_cycle = samples.reshape(cycles, POINTS_PER_CYCLE).T
    coefficients, *_ = np.linalg.lstsq(basis, per_cycle, rcond=None)

    # Refuse a node with no tone
    amplitude = np.hypot(coefficients[0], coefficients[1])
    floor = 1e-9 * np.max(np.abs(samples))
    if not np.all(amplitude > floor):
        raise MeasurementError(f"no tone at {frequency / 1e9:.6g} GHz in at least one cycle from {start:.6g} to {stop:.6g} s")
    return coefficients.T, start, stop


def estimate_frequency(time, values, cycles=20, end=None):
    """Estimate the fundamental frequency of a free-running node over whole cycles ending at end.

    A coarse peak of the spectrum of the later half of the record is refined by fitting a
    straight line to the per-cycle phases, whose slope is the remaining frequency error.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    end = time[-1] if end is None else end

    # Find the spectral peak
    begin = time[0] + (end - time[0]) / 2
    points = 2 * np.count_nonzero((time >= begin) & (time <= end))
    grid, samples = resample(time, values, begin, end, points)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(points)))
    spectrum[:3] = 0
    peak = int(np.argmax(spectrum))
    if peak + 1 >= spectrum.size or spectrum[peak] == 0:
        raise MeasurementError("no spectral peak to start the frequency estimate from")

    # Interpolate the peak on a log scale
    below, centre, above = np.log(spectrum[peak - 1:peak + 2] + 1e-300)
    offset = 0.5 * (below - above) / (below - 2 * centre + above)
    estimate = (peak + offset) / (end - begin)

    # Refine from the per-cycle phase slope
    for _ in range(20):
        coefficients, start, stop = _cycle_fits(time, values, estimate, cycles, end)
        phase = np.unwrap(np.arctan2(coefficients[:, 1], coefficients[:, 0]))
        middle = start + (np.arange(cycles) + 0.5) / estimate
        slope = np.polyfit(middle, phase, 1)[0] if cycles > 1 else 0.0
        correction = slope / (2 * np.pi)
        estimate += correction
        if abs(correction) < 1e-10 * estimate:
            return float(estimate)
    raise MeasurementError(f"frequency estimate did not settle near {estimate / 1e9:.6g} GHz")


def fit(time, values, frequency=None, cycles=20, end=None,
        amplitude_tolerance=AMPLITUDE_TOLERANCE, drift_tolerance=DRIFT_TOLERANCE):
    """Fit DC plus the fundamental by least squares over whole cycles ending at end.

    Without a frequency, it is estimated from the node itself. The fit is refused when the
    per-cycle amplitudes change by more than amplitude_tolerance of their mean, or when the
    per-cycle phases spread by more than drift_tolerance degrees.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency is None:
        frequency = estimate_frequency(time, values, cycles, end)
    coefficients, start, stop = _cycle_fits(time, values, frequency, cycles, end)

    # Every cycle shares one basis, so the fit over the window is the mean of the per-cycle fits.
    sine, cosine, dc = coefficients.mean(axis=0)
    amplitude = math.hypot(sine, cosine)
    phase = math.degrees(math.atan2(cosine, sine))

    # Check settling across cycles
    amplitudes = np.hypot(coefficients[:, 0], coefficients[:, 1])
    change = float((amplitudes.max() - amplitudes.min()) / amplitudes.mean())
    drift = spread(np.degrees(np.arctan2(coefficients[:, 1], coefficients[:, 0])))
    window = f"{cycles} cycles from {start:.6g} to {stop:.6g} s"
    if change > amplitude_tolerance:
        raise MeasurementError(f"amplitude changes by {100 * change:.3g} % over {window}, "
                               f"above the {100 * amplitude_tolerance:.3g} % bound; not settled")
    if drift > drift_tolerance:
        raise MeasurementError(f"phase drifts by {drift:.3g} degrees over {window}, above the {drift_tolerance:.3g} degree bound")
    return Tone(amplitude, wrap(phase), float(dc), float(frequency), start, stop, cycles, change, drift)


def cycle_phases(time, output, reference, frequency=None, cycles=20, end=None):
    """Phase of output minus that of reference in each of the same whole cycles, in degrees.

    Without a frequency, it is estimated from the reference.
    """
    time = np.asarray(time, dtype=float)
    if frequency is None:
        frequency = estimate_frequency(time, reference, cycles, end)
    output_fits, *_ = _cycle_fits(time, output, frequency, cycles, end)
    reference_fits, *_ = _cycle_fits(time, reference, frequency, cycles, end)
    output_phase = np.degrees(np.arctan2(output_fits[:, 1], output_fits[:, 0]))
    reference_phase = np.degrees(np.arctan2(reference_fits[:, 1], reference_fits[:, 0]))
    return wrap(output_phase - reference_phase)


def track(time, values, frequency, start, stop, steps_per_cycle=1):
    """Amplitude and phase of one-cycle windows, the first ending at start and the last at or before stop.

    Windows end steps_per_cycle times a cycle apart. Returns the end times, the amplitudes and the
    phases in degrees, each referred to t = 0 as in fit.
    """
    time = np.asarray(time, dtype=float)
    if not (isinstance(steps_per_cycle, (int, np.integer)) and steps_per_cycle >= 1):
        raise MeasurementError(f"steps_per_cycle must be a whole number of at least 1, got {steps_per_cycle!r}")
    if POINTS_PER_CYCLE % steps_per_cycle:
        raise MeasurementError(f"steps_per_cycle must divide {POINTS_PER_CYCLE}, got {steps_per_cycle}")
    if not start <= stop:
        raise MeasurementError(f"track from {start:.6g} s to {stop:.6g} s runs backwards")
    _window(time, frequency, 1, start)
    _window(time, frequency, 1, stop)
    period = 1 / frequency
    count = int(math.floor((stop - start) / period * steps_per_cycle + 1e-9)) + 1
    ends = start + np.arange(count) * period / steps_per_cycle

    # Sample every window on a common grid
    points = (count - 1) * POINTS_PER_CYCLE // steps_per_cycle + POINTS_PER_CYCLE
    grid, samples = resample(time, values, start - period, ends[-1], points)
    offset = POINTS_PER_CYCLE // steps_per_cycle
    windows = np.stack([samples[index * offset:index * offset + POINTS_PER_CYCLE] for index in range(count)], axis=1)

    # Fit each window, then refer its phase to t = 0
    angle = 2 * np.pi * frequency * grid[:POINTS_PER_CYCLE]
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, windows, rcond=None)
    shift = 360 * frequency * (grid[np.arange(count) * offset] - grid[0])
    amplitudes = np.hypot(sine, cosine)
    phases = np.degrees(np.arctan2(cosine, sine)) - shift
    return ends, amplitudes, wrap(phases)


def phase_difference(tone, reference):
    """Phase of one tone relative to another fitted at the same frequency over the same cycles."""
    same = (math.isclose(tone.frequency, reference.frequency, rel_tol=1e-12)
            and math.isclose(tone.start, reference.start, rel_tol=1e-12)
            and math.isclose(tone.stop, reference.stop, rel_tol=1e-12))
    if not same:
        raise MeasurementError("tones were fitted at different frequencies or over different cycles; "
                               "fit both at one frequency and end")
    return wrap(tone.phase - reference.phase)


def wrap(degrees):
    """Wrap phases into (-180, 180] degrees."""
    wrapped = 180 - np.mod(180 - np.asarray(degrees, dtype=float), 360)
    return float(wrapped) if wrapped.ndim == 0 else wrapped


def spread(phases, reference=None):
    """Max minus min of phases, in degrees, after wrapping each against a reference.

    The reference defaults to the circular mean of the phases.
    """
    phases = np.asarray(phases, dtype=float).ravel()
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise MeasurementError(f"spread needs one or more finite phases, got {phases}")
    if reference is None:
        pointer = np.mean(np.exp(1j * np.radians(phases)))
        if abs(pointer) < 1e-6:
            raise MeasurementError("phases are spread evenly around the circle, so they have no mean to wrap against")
        reference = math.degrees(np.angle(pointer))
    relative = wrap(phases - reference)
    return float(np.max(relative) - np.min(relative))


def power_dbm(tone, resistance=50.0):
    """Power of a fitted tone (or a peak amplitude) across a resistance, in dBm."""
    amplitude = tone.amplitude if isinstance(tone, Tone) else float(tone)
    if not (amplitude > 0 and math.isfinite(amplitude)):
        raise MeasurementError(f"power needs a positive finite amplitude, got {amplitude!r}")
    if not (resistance > 0 and math.isfinite(resistance)):
        raise MeasurementError(f"power needs a positive finite resistance, got {resistance!r}")
    watts = amplitude**2 / (2 * resistance)
    return 10 * math.log10(watts / 1e-3)
