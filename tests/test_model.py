"""Tests of the polar model"""

import dataclasses
import math

import numpy as np
import pytest

from swale import model, ofdm
from swale.model import ModelError

LEVELS = np.linspace(0.0, 0.9, 10)
SYMBOLS = 12
OVERSAMPLE = 8


def stage(envelope=LEVELS, amplitude=None, own_phase=None, f_free=8.4e9, f_lock=1e12, memory=0.0):
    """A stage with settled curves given per level and no dynamics unless asked."""
    count = envelope.size
    full = lambda value: np.full(count, value, dtype=float)  # noqa: E731
    return model.Stage(envelope, envelope.copy() if amplitude is None else amplitude,
                       full(0.0) if own_phase is None else own_phase, full(f_free), full(f_lock), full(0.0),
                       full(0.0), full(memory), full(2e-9 if memory else 0.0))


def clipped_record(peak):
    record, _ = ofdm.record(SYMBOLS, OVERSAMPLE, seed=1)
    level = 10 ** (model.CLIP_DB / 20)
    return ofdm.clip(record, level) * peak / level


def evm_of(stage_, table, samples, terms):
    output = model.transmit(stage_, table, samples, 1 / (ofdm.BANDWIDTH * OVERSAMPLE), terms)
    reference = ofdm.demodulate(samples, SYMBOLS, OVERSAMPLE)
    return ofdm.evm_db(ofdm.demodulate(output, SYMBOLS, OVERSAMPLE), reference)


# Adler's equation

def test_adler_fit_gives_back_a_known_oscillator():
    angle_low = math.degrees(math.asin((8.3e9 - 8.45e9) / 0.5e9))
    angle_high = math.degrees(math.asin((8.5e9 - 8.45e9) / 0.5e9))
    f_free, f_lock = model.adler_fit(angle_low, angle_high)
    assert f_free == pytest.approx(8.45e9, rel=1e-9)
    assert f_lock == pytest.approx(0.5e9, rel=1e-9)
    assert model.adler_angle(8.4e9, f_free, f_lock) == pytest.approx(-5.74, abs=0.01)


def test_prediction_at_the_carrier_from_two_runs():
    low, high = (block_of(frequency, [math.degrees(math.asin((frequency - 8.45e9) / 0.5e9))] * 2)
                 for frequency in (8.3e9, 8.5e9))
    predicted = model.predict(low, high)
    assert predicted.f_free[-1] == pytest.approx(8.45e9, rel=1e-9)
    assert predicted.f_lock[-1] == pytest.approx(0.5e9, rel=1e-9)
    assert predicted.angle(0.9) == pytest.approx(-5.74, abs=0.01)


def test_prediction_refuses_runs_in_the_wrong_order():
    low, high = block_of(8.3e9, [-17.5, -17.5]), block_of(8.5e9, [5.7, 5.7])
    with pytest.raises(ModelError, match="either side"):
        model.predict(high, low)


def test_prediction_refuses_an_angle_that_falls_with_frequency():
    low, high = block_of(8.3e9, [5.7, 5.7]), block_of(8.5e9, [-17.5, -17.5])
    with pytest.raises(ModelError, match="not locked"):
        model.predict(low, high)


def test_angles_near_90_degrees_keep_their_mean_and_slope():
    low, high = block_of(8.3e9, [40.0, 110.0]), block_of(8.5e9, [50.0, 120.0])
    predicted = model.predict(low, high)
    assert predicted.angle(0.0) == pytest.approx(115.0)
    assert predicted.offset[0] == pytest.approx(115.0)
    assert predicted.offset[1] == 0.0
    assert predicted.angle(0.9) == pytest.approx(45.0, abs=0.5)


def offset_angle(frequency, f_free, f_lock, offset=42.0):
    return offset + math.degrees(math.asin((frequency - f_free) / f_lock))


def test_angles_with_a_fixed_offset_give_gate_referred_figures():
    # Add 42 degrees to Adler's angle, as reading it against the gate does, with f_L 1.23 GHz and
    # f_free 8.12 GHz at 0.9 V, and 1.5 and 8.0 GHz at 0.4 V
    truth = {0.9: (8.12e9, 1.23e9), 0.4: (8.0e9, 1.5e9)}
    low, high = (levels_block(frequency, {level: offset_angle(frequency, *truth[level]) for level in truth})
                 for frequency in (8.3e9, 8.5e9))
    predicted = model.predict(low, high)
    figures = model.adler_figures(predicted)

    # Fit without the offset, referred to the gate and so neither f_free nor the lock range
    assert figures["adler_bw_gate_09_ghz"] == pytest.approx(2.098, abs=0.005)
    assert figures["adler_centre_gate_09_ghz"] == pytest.approx(6.683, abs=0.005)
    assert figures["adler_bw_gate_04_ghz"] == pytest.approx(2.690, abs=0.005)
    assert figures["adler_centre_gate_04_ghz"] == pytest.approx(6.136, abs=0.005)

    # Take the slope at the carrier, f_L cos(angle - offset) either way (1.198 and 1.446 GHz)
    assert figures["slope_range_09_ghz"] == pytest.approx(1.198, rel=0.01)
    assert figures["slope_range_04_ghz"] == pytest.approx(1.446, rel=0.01)

    # Keep the angle at the carrier (55.16 and 57.47 degrees with the offset)
    assert predicted.angle(0.9) == pytest.approx(55.16, abs=0.3)
    assert predicted.angle(0.4) == pytest.approx(57.47, abs=0.3)

    # Name no figure as a lock range or a free-running frequency
    assert sorted(figures) == sorted(f"{name}_{level}_ghz" for name in ("adler_bw_gate", "adler_centre_gate", "slope_range")
                                     for level in ("04", "09"))


def test_adler_figures_of_a_level_the_model_lacks_fail():
    with pytest.raises(ModelError, match="no level at 0.45"):
        model.adler_figures(stage(), (0.9, 0.45))


def test_adler_track_settles_at_the_locking_angle():
    angle = model.adler_track(1e-12, np.zeros(10000), 8.4e9, 8.45e9, 0.5e9, 0.0, 20.0)
    assert angle[-1] == pytest.approx(model.adler_angle(8.4e9, 8.45e9, 0.5e9), abs=1e-6)


def test_adler_track_follows_a_phase_step_with_its_time_constant():
    settled = model.adler_angle(8.4e9, 8.45e9, 0.5e9)
    injection = np.r_[0.0, np.ones(4000)]
    angle = model.adler_track(1e-12, injection, 8.4e9, 8.45e9, 0.5e9, 0.0, settled)

    # The step first lands on the angle, then the oscillator catches up
    assert angle[1] - settled == pytest.approx(1.0, abs=0.01)
    area = np.sum(angle[1:] - settled) * 1e-12
    expected = 1 / (2 * math.pi * 0.5e9 * math.cos(math.radians(settled)))
    assert area == pytest.approx(expected, rel=0.01)


def test_adler_track_stays_settled_with_long_steps():
    settled = model.adler_angle(8.4e9, 8.3e9, 2e9)
    angle = model.adler_track(2e-9, np.zeros(50), 8.4e9, 8.3e9, 2e9, 0.0, settled)
    assert np.allclose(angle, settled, atol=1e-9)


def test_adler_angle_refuses_an_input_outside_the_lock_range():
    with pytest.raises(ModelError, match="lock range"):
        model.adler_angle(9.0e9, 8.4e9, 0.5e9)


# The model's checks against the transistors

AMPM_LEVELS = (0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3)


def ampm_block(deviation):
    """An 8.4 GHz run whose phase rises 12 degrees from 0 to 0.9 V, plus a deviation by level and 30 degrees in all."""
    levels = np.array(AMPM_LEVELS)
    phases = 30 + 12 * levels / 0.9 + np.array([deviation.get(level, 0.0) for level in AMPM_LEVELS])
    count = levels.size
    return model.Block(8.4e9, levels, levels.copy(), phases, np.zeros(count), np.zeros(count), np.zeros(count),
                       np.zeros(count), 0.0, 0.0)


@pytest.mark.parametrize("deviation", [{0.8: 0.5, 0.5: -1.5, 0.3: 5.0}, {0.8: -1.5, 0.5: 0.5, 0.3: 5.0}])
def test_ampm_error_is_the_largest_deviation_from_0_4_to_0_9_v(deviation):
    # Give the model the same 12 degrees of AM/PM. Its error is then the 1.5 degree deviation,
    # whichever level has it, and the 5 degrees at 0.3 V lie outside the range.
    curved = stage(own_phase=12 * LEVELS / 0.9)
    assert model.ampm_error(curved, ampm_block(deviation)) == pytest.approx(1.5, abs=1e-6)
    assert model.ampm_error(curved, ampm_block(deviation), lowest=0.3) == pytest.approx(5.0, abs=1e-6)


def test_ampm_error_sees_an_ampm_of_the_wrong_sign():
    # Run the model's AM/PM the other way, 12 / 0.9 * 0.5 * 2 = 13.3 degrees off at 0.4 V
    inverted = stage(own_phase=-12 * LEVELS / 0.9)
    assert model.ampm_error(inverted, ampm_block({})) == pytest.approx(13.33, abs=0.01)


def relaxing_step(f_lock, start, deviation, count=134):
    """Locking angle relaxing from start with a steady gate, tan(angle / 2) falling as exp(-2 pi f_L t), plus deviations."""
    step = 1 / (8.4e9 * model.STEPS_PER_CYCLE)
    time = step * np.arange(count)
    angle = np.degrees(2 * np.arctan(math.tan(math.radians(start) / 2) * np.exp(-2 * math.pi * f_lock * time)))
    for index, value in deviation.items():
        angle[index] += value
    return model.PhaseStep(step, np.zeros(count), angle)


@pytest.mark.parametrize("deviation", [{20: 0.4, 60: -1.2}, {20: -1.2, 60: 0.4}])
def test_step_error_is_the_largest_deviation_from_adlers_equation(deviation):
    # Put f_free at the carrier so that the angle relaxes to 0, with f_L 0.5 GHz at 0.9 V and 3 GHz below
    f_lock = np.where(LEVELS > 0.85, 0.5e9, 3e9)
    relaxing = model.Stage(LEVELS, LEVELS.copy(), np.zeros(LEVELS.size), np.full(LEVELS.size, 8.4e9), f_lock,
                           *(np.zeros(LEVELS.size) for _ in range(4)))
    block = dataclasses.replace(block_of(8.4e9, [45.0]), step=relaxing_step(0.5e9, 45.0, deviation))
    assert block.step.angle[-1] < 5
    assert model.step_error(relaxing, block) == pytest.approx(1.2, abs=1e-6)


# Table and transmitter

def test_ideal_amplifier_gives_an_evm_below_minus_60_db():
    transmission = model.evm(stage(), symbols=SYMBOLS, oversample=OVERSAMPLE)
    assert transmission.evm_db < -60
    assert all(value < -60 for value in transmission.terms.values())


def test_table_removes_a_constant_phase():
    ideal = stage(own_phase=np.full(LEVELS.size, 30.0))
    table = model.build_table(ideal)
    samples = clipped_record(0.9)
    output = model.transmit(ideal, table, samples, 1 / (ofdm.BANDWIDTH * OVERSAMPLE), ("amam", "ampm", "floor"))
    assert np.max(np.abs(np.angle(output / samples, deg=True))) < 1e-6


def test_known_ampm_without_a_table_gives_the_hand_estimate():
    # AM/PM rising to 10 degrees at full output, against a table that corrects nothing
    curved = stage(own_phase=10 * LEVELS / 0.9)
    table = model.build_table(curved)
    flat = model.Table(table.amplitude, table.envelope, np.zeros_like(table.correction))
    samples = clipped_record(0.9)

    # By hand: the energy-weighted spread of the phase about its mean. Only the in-band part of
    # the distortion reaches the data subcarriers, so the EVM lies up to 2.5 dB below it.
    weight = np.abs(samples) ** 2
    radians = np.radians(10 * np.abs(samples) / 0.9)
    mean = np.sum(weight * radians) / np.sum(weight)
    estimate = 10 * math.log10(np.sum(weight * (radians - mean) ** 2) / np.sum(weight))
    measured = evm_of(curved, flat, samples, ("ampm",))
    assert estimate - 2.5 < measured < estimate + 0.2

    # The table takes it away
    assert evm_of(curved, table, samples, ("ampm",)) < estimate - 25


def test_table_built_from_04_v_refuses_a_sample_at_02_v():
    upper = np.linspace(0.4, 0.9, 6)
    partial = stage(envelope=upper)
    table = model.build_table(partial)
    with pytest.raises(ModelError, match="below the measured"):
        model.transmit(partial, table, np.array([0.2 + 0j, 0.5 + 0j]), 1e-9)
    with pytest.raises(ModelError, match="outside the measured"):
        partial.at("amplitude", 0.2)


def test_table_refuses_an_amplitude_that_does_not_rise():
    amplitude = LEVELS.copy()
    amplitude[3] = amplitude[2]
    with pytest.raises(ModelError, match="does not rise"):
        model.build_table(stage(amplitude=amplitude))


def test_floor_term_counts_only_samples_below_the_zero_envelope_output():
    floored = stage(amplitude=0.02 + LEVELS)
    table = model.build_table(floored)
    samples = clipped_record(floored.amplitude[-1])
    output = model.transmit(floored, table, samples, 1 / (ofdm.BANDWIDTH * OVERSAMPLE), ("floor",))
    assert np.allclose(np.abs(output), np.maximum(np.abs(samples), 0.02))


@pytest.mark.parametrize("gain", [-5.0, 5.0])
def test_memory_term_gives_back_the_step_response_it_was_read_from(gain):
    # Step the envelope up by 0.4 V at sample 10 and down at sample 50. read_block takes a tail of
    # a exp(-t / tau) after an envelope step of d as a memory_gain of a / d, so each step must give it back.
    step, tau = 0.25e-9, 2e-9
    held = stage(memory=gain)
    table = model.build_table(held)
    samples = np.r_[np.full(10, 0.4), np.full(40, 0.8), np.full(40, 0.4)].astype(complex)
    output = model.transmit(held, table, samples, step, ("envelope",))
    phase = np.angle(output / samples, deg=True)

    keep = math.exp(-step / tau)
    expected = np.zeros(samples.size)
    for at, change in ((10, 0.4), (50, -0.4)):
        expected[at:] += gain * change * keep ** np.arange(1, samples.size - at + 1)
    assert np.allclose(phase, expected, atol=1e-6)
    assert phase[10] == pytest.approx(gain * 0.4 * 0.8825, abs=1e-3)
    assert phase[50] == pytest.approx(-gain * 0.4 * 0.8825 + gain * 0.4 * 0.8825 ** 41, abs=1e-3)
    assert np.allclose(np.abs(output), np.abs(samples), atol=1e-12)


def test_memory_term_grows_with_the_memory():
    samples = clipped_record(0.9)
    small, large = (evm_of(stage(memory=gain), model.build_table(stage(memory=gain)), samples, ("envelope",))
                    for gain in (-5.0, -50.0))
    assert large == pytest.approx(small + 20, abs=1.0)


def test_share_below_04_v():
    transmission = model.evm(stage(), symbols=SYMBOLS, oversample=OVERSAMPLE, seeds=(1,))
    samples = clipped_record(0.9)
    below = np.abs(samples) < 0.4
    assert transmission.share_samples == pytest.approx(np.mean(below), abs=1e-3)
    energy = np.abs(samples) ** 2
    assert transmission.share_energy == pytest.approx(np.sum(energy[below]) / np.sum(energy), abs=1e-3)


@pytest.mark.parametrize("evms, worst", [({1: -40.0, 2: -33.0}, 2), ({1: -33.0, 2: -40.0}, 1),
                                         ({3: -41.0, 1: -32.5, 2: -38.0}, 1)])
def test_worst_seed_has_the_largest_evm(evms, worst):
    assert model.worst_seed(evms) == worst


@pytest.mark.parametrize("evms", [{}, {1: -33.0, 2: float("nan")}, {1: -33.0, 2: None}, {1: "-33"},
                                  {1: -33.0, 2: float("inf")}])
def test_worst_seed_refuses_a_missing_or_garbled_evm(evms):
    with pytest.raises(ModelError, match="no EVM|not a finite"):
        model.worst_seed(evms)


@pytest.mark.parametrize("seeds", [(), (1, 1), ("1",), (1.5,), (-1,), (True,), "12", None, 3])
def test_evm_refuses_missing_or_garbled_seeds(seeds):
    with pytest.raises(ModelError, match="seeds"):
        model.evm(stage(), symbols=SYMBOLS, oversample=OVERSAMPLE, seeds=seeds)


@pytest.mark.parametrize("seeds", [(1, 2, 3), (3, 2, 1)])
def test_evm_is_the_worst_over_seeds_with_that_seeds_terms(seeds):
    # Leave a memory uncorrected so that each record has its own EVM, the worst being seed 1's, first or last
    remembering = stage(memory=-20.0)
    alone = {seed: model.evm(remembering, symbols=SYMBOLS, oversample=OVERSAMPLE, seeds=(seed,)) for seed in seeds}
    assert max(alone, key=lambda seed: alone[seed].evm_db) == 1
    assert min(value.evm_db for value in alone.values()) < alone[1].evm_db - 0.3

    taken = []
    worst = model.evm(remembering, symbols=SYMBOLS, oversample=OVERSAMPLE, seeds=seeds,
                      log=lambda seed, value: taken.append((seed, value)))
    assert [seed for seed, _ in taken] == list(seeds)
    assert dict(taken) == worst.seeds
    assert worst.seeds == pytest.approx({seed: alone[seed].evm_db for seed in seeds}, abs=1e-9)
    assert worst.seed == 1
    assert worst.evm_db == pytest.approx(alone[1].evm_db, abs=1e-9)
    assert worst.terms == pytest.approx(alone[1].terms, abs=1e-9)
    assert worst.share_samples == alone[1].share_samples
    assert worst.share_samples != alone[3].share_samples


# Settling and step responses

def test_settled_move_of_an_exponential():
    readings = 3 * np.exp(-np.array([4.0, 8.0, 12.0]) / 3.0)
    expected = 3 * math.exp(-12 / 3.0) * (1 - math.exp(-12 / 3.0))
    assert model.settled_move(readings) == pytest.approx(expected, rel=0.1)


def test_settled_move_of_a_drift_goes_on():
    assert model.settled_move([0.0, 0.2, 0.5]) == pytest.approx(0.9)
    assert model.settled_move([0.0, -0.1, -0.2]) == pytest.approx(0.3)


def test_settled_move_takes_the_ratio_in_either_order():
    assert model.settled_move([0.0, 0.4, 0.6]) == pytest.approx(0.2 * (0.5 + 0.25 + 0.125))
    assert model.settled_move([0.0, 0.2, 0.6]) == pytest.approx(1.2)


def test_settled_move_of_a_ring_is_its_larger_swing():
    assert model.settled_move([0.0, 0.1, -0.05]) == pytest.approx(0.15)
    assert model.settled_move([0.0, -0.15, -0.1]) == pytest.approx(0.15)


def test_step_memory_of_an_exponential_tail():
    times = np.arange(0, 12e-9, 1e-11)
    tail, tau = model.step_memory(times, 5 * np.exp(-times / 2.5e-9) + 40.0, 40.0, 0.0)
    assert tau == pytest.approx(2.5e-9, rel=0.02)
    assert tail == pytest.approx(5.0, rel=0.05)


def test_step_memory_without_a_tail():
    times = np.arange(0, 12e-9, 1e-11)
    assert model.step_memory(times, np.full(times.size, 40.0), 40.0, 0.0) == (0.0, 0.0)


# Block records

def block_of(frequency, angles):
    """A Block at 0.9 V and 0 V, highest first, with the given locking angles."""
    count = len(angles)
    return model.Block(frequency, np.array([0.9, 0.0][:count]), np.array([0.8, 0.03][:count]),
                       np.array([-150.0, 130.0][:count]), np.array(angles, dtype=float),
                       np.zeros(count), np.zeros(count), np.zeros(count), 0.0, 0.0)


def levels_block(frequency, angles):
    """A Block with the given locking angle at each level, highest level first."""
    levels = np.array(sorted(angles, reverse=True))
    count = levels.size
    return model.Block(frequency, levels, levels.copy(), np.zeros(count), np.array([angles[level] for level in levels]),
                       np.zeros(count), np.zeros(count), np.zeros(count), 0.0, 0.0)


BLOCK_LEVELS = (0.9, 0.4, 0.0)
LEAD, FIRST, HOLD, EDGE = 4e-9, 8e-9, 7e-9, 50e-12
AMPLITUDES = {0.9: 0.8, 0.4: 0.35, 0.0: 0.03}
PHASES = {0.9: -150.0, 0.4: -160.0, 0.0: 130.0}
ANGLES = {0.9: 50.0, 0.4: 52.0, 0.0: 115.0}
GATE = -155.0


def write_block(path, frequency, creep=0.0, cut=False):
    """A block record with settled levels, or a phase still creeping by creep degrees at each plateau's end."""
    ends = np.cumsum([LEAD + FIRST, HOLD, HOLD])
    time = np.linspace(0, ends[-1], int(ends[-1] * frequency * 40) + 1)
    index = np.searchsorted(ends, time, side="left").clip(0, 2)
    levels = np.array(BLOCK_LEVELS)[index]
    begins = np.r_[0.0, ends[:-1]][index]
    envelope = np.interp(time, np.r_[0, ends[0], ends[0] + EDGE, ends[1], ends[1] + EDGE, ends[2]],
                         [0.9, 0.9, 0.4, 0.4, 0.0, 0.0])

    # Input phase step, then tones per level
    step = 45 * np.clip((time - LEAD) / 50e-12, 0, 1)
    creeping = creep * np.exp(-(time - begins) / 20e-9) / math.exp(-HOLD / 20e-9)
    carrier = 2 * np.pi * frequency * time
    source = 0.45 * np.sin(carrier + np.radians(step))
    output = np.vectorize(AMPLITUDES.get)(levels) * np.sin(carrier + np.radians(step + np.vectorize(PHASES.get)(levels) + creeping))
    gates = 0.5 * np.sin(carrier + np.radians(step + GATE))
    drains = 0.6 * np.sin(carrier + np.radians(step + GATE - np.vectorize(ANGLES.get)(levels) + 180))

    names = ["time", "v(out)", "v(srcp)", "v(srcn)", "v(envsrc)", "v(xpa.dp)", "v(xpa.dn)", "v(xpa.gp)", "v(xpa.gn)"]
    columns = [time, output, source / 2, -source / 2, envelope, drains / 2, -drains / 2, gates / 2, -gates / 2]
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in zip(*columns)]
    text = "\n".join(lines) + "\n"
    path.write_text(text[:len(text) // 2] if cut else text)
    return path


@pytest.fixture(autouse=False)
def short_holds(monkeypatch):
    monkeypatch.setattr(model, "PHASE_STEP_AT", LEAD)


def test_block_record_gives_back_its_levels(tmp_path, short_holds):
    block = model.read_block(write_block(tmp_path / "block.dat", 8.3e9), 8.3e9, BLOCK_LEVELS)
    assert np.allclose(block.amplitude, [AMPLITUDES[level] for level in BLOCK_LEVELS], rtol=1e-4)
    assert np.allclose(block.phase, [PHASES[level] for level in BLOCK_LEVELS], atol=0.01)
    assert np.allclose(block.angle, [ANGLES[level] for level in BLOCK_LEVELS], atol=0.01)
    assert block.settle_deg < 0.01
    assert block.step.angle[0] == pytest.approx(ANGLES[0.9], abs=0.01)


def test_unsettled_block_record_fails(tmp_path, short_holds):
    with pytest.raises(ModelError, match="not settled"):
        model.read_block(write_block(tmp_path / "block.dat", 8.3e9, creep=3.0), 8.3e9, BLOCK_LEVELS)


def test_truncated_block_record_fails(tmp_path, short_holds):
    with pytest.raises(model.phase.MeasurementError, match="truncated|values"):
        model.read_block(write_block(tmp_path / "block.dat", 8.3e9, cut=True), 8.3e9, BLOCK_LEVELS)


def test_missing_block_record_fails(tmp_path):
    with pytest.raises(model.phase.MeasurementError, match="not found"):
        model.read_block(tmp_path / "block.dat", 8.3e9, BLOCK_LEVELS)


def test_block_record_with_other_levels_fails(tmp_path, short_holds):
    with pytest.raises(ModelError, match="expected envelope steps"):
        model.read_block(write_block(tmp_path / "block.dat", 8.3e9), 8.3e9, (0.9, 0.5, 0.0))


def test_block_record_without_the_phase_step_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "PHASE_STEP_AT", LEAD + FIRST)
    with pytest.raises(ModelError, match="phase step"):
        model.read_block(write_block(tmp_path / "block.dat", 8.3e9), 8.3e9, BLOCK_LEVELS)
