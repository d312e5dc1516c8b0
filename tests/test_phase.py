"""Tests of the phase measurement"""

import math

import numpy as np
import pytest

from swale import phase
from swale.phase import MeasurementError

CARRIER = 8.4e9
PERIOD = 1 / CARRIER


def ngspice_grid(frequency, cycles, seed=7):
    """Uneven time steps like a transient run, with bursts of fine steps."""
    rng = np.random.default_rng(seed)
    period = 1 / frequency
    steps = rng.uniform(period / 60, period / 20, size=int(cycles * 80))
    steps[rng.random(steps.size) < 0.05] /= 50
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < cycles * period]
    return np.append(time, cycles * period)


def tone(time, amplitude, degrees, dc=0.0, frequency=CARRIER):
    return dc + amplitude * np.sin(2 * np.pi * frequency * time + np.radians(degrees))


def write_wrdata(path, time, vectors):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time", *vectors]
    columns = [time, *vectors.values()]
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def record(tmp_path):
    """An input source and a class-E-like output with harmonics, 30 cycles."""
    time = ngspice_grid(CARRIER, 30)
    source = tone(time, 1.0, 0.0)
    output = (tone(time, 0.8, -37.0, dc=0.3) + tone(time, 0.2, 55.0, frequency=2 * CARRIER)
              + tone(time, 0.1, -20.0, frequency=3 * CARRIER))
    return write_wrdata(tmp_path / "tone.txt", time, {"v(in)": source, "v(out)": output})


# Reader

def test_read_names_and_rows(record):
    wave = phase.read(record)
    assert wave.names == ["v(in)", "v(out)"]
    assert wave.time[0] == 0.0
    assert wave.time[-1] == pytest.approx(30 * PERIOD, rel=1e-8)
    assert wave["v(in)"].shape == wave.time.shape
    assert np.ptp(np.diff(wave.time)) > PERIOD / 40


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        phase.read(tmp_path / "absent.txt")


def test_missing_vector_raises(record):
    wave = phase.read(record)
    with pytest.raises(MeasurementError, match="no vector named 'v\\(outp\\)'"):
        wave["v(outp)"]


@pytest.mark.parametrize("damage, message", [
    pytest.param(lambda lines: lines.__setitem__(40, lines[40].rsplit(None, 1)[0]), "line 41: 2 values, expected 3", id="short row"),
    pytest.param(lambda lines: lines.__setitem__(40, lines[40].replace("e", "x", 1)), "line 41: non-numeric", id="text"),
    pytest.param(lambda lines: lines.__setitem__(40, " nan" + lines[40][15:]), "line 41: value is not finite", id="nan"),
    pytest.param(lambda lines: lines.__setitem__(41, lines[39]), "line 42: time does not increase", id="time back"),
    pytest.param(lambda lines: lines.__setitem__(0, lines[0].replace("time", "frequency")), "expected 'time'", id="not transient"),
    pytest.param(lambda lines: lines.__setitem__(0, lines[0].replace("v(out)", "time")), "repeated vector names", id="no singlescale"),
])
def test_garbled_file_raises(record, damage, message):
    lines = record.read_text().splitlines()
    damage(lines)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=message.replace("(", "\\(").replace(")", "\\)")):
        phase.read(record)


def test_truncated_last_line_raises(record):
    text = record.read_text()
    record.write_text(text[:-9])
    with pytest.raises(MeasurementError, match="truncated"):
        phase.read(record)


def test_header_only_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" time            v(out)         \n")
    with pytest.raises(MeasurementError, match="fewer than two rows"):
        phase.read(path)


# Resampling and fitting

def test_resample_matches_tone():
    time = ngspice_grid(CARRIER, 5)
    grid, samples = phase.resample(time, tone(time, 1.0, 20.0), PERIOD, 4 * PERIOD, 300)
    assert grid.size == 300
    assert np.diff(grid) == pytest.approx(np.full(299, PERIOD / 100), rel=1e-9)
    assert np.max(np.abs(samples - tone(grid, 1.0, 20.0))) < 1e-3


def test_resample_outside_record_raises():
    time = ngspice_grid(CARRIER, 5)
    with pytest.raises(MeasurementError, match="outside the record"):
        phase.resample(time, tone(time, 1.0, 0.0), 0.0, 6 * PERIOD, 100)


def test_tone_reads_back(record):
    wave = phase.read(record)
    fitted = phase.fit(wave.time, wave["v(out)"], CARRIER)
    assert fitted.amplitude == pytest.approx(0.8, rel=1e-4)
    assert fitted.phase == pytest.approx(-37.0, abs=0.01)
    assert fitted.dc == pytest.approx(0.3, abs=1e-4)
    assert fitted.cycles == 20
    assert fitted.stop - fitted.start == pytest.approx(20 * PERIOD, rel=1e-12)


def test_fit_window_ends_at_given_time(tmp_path):
    time = ngspice_grid(CARRIER, 30)
    values = np.where(time < 20 * PERIOD, tone(time, 0.5, 10.0), tone(time, 1.0, 100.0))
    early = phase.fit(time, values, CARRIER, cycles=10, end=19 * PERIOD)
    late = phase.fit(time, values, CARRIER, cycles=9)
    assert (early.amplitude, early.phase) == pytest.approx((0.5, 10.0), abs=1e-3)
    assert (late.amplitude, late.phase) == pytest.approx((1.0, 100.0), abs=1e-3)


def test_swapped_differential_pair_reads_180(record):
    time = phase.read(record).time
    source = tone(time, 1.0, 25.0)
    positive = tone(time, 0.6, 25.0 + 180.0, dc=1.2)
    negative = tone(time, 0.6, 25.0, dc=1.2)
    reference = phase.fit(time, source, CARRIER)
    swapped = phase.fit(time, positive - negative, CARRIER)
    straight = phase.fit(time, negative - positive, CARRIER)
    assert swapped.amplitude == pytest.approx(1.2, rel=1e-4)
    assert abs(phase.wrap(phase.phase_difference(swapped, reference) - 180.0)) < 0.01
    assert phase.phase_difference(straight, reference) == pytest.approx(0.0, abs=0.01)
    per_cycle = phase.cycle_phases(time, positive - negative, source, CARRIER)
    assert np.all(np.abs(phase.wrap(per_cycle - 180.0)) < 0.01)


def test_too_few_cycles_raises():
    time = ngspice_grid(CARRIER, 15)
    with pytest.raises(MeasurementError, match="holds 15 whole cycles .* fewer than the 20 asked"):
        phase.fit(time, tone(time, 1.0, 0.0), CARRIER, cycles=20)


@pytest.mark.parametrize("rate", [-0.2, 0.2])
def test_decaying_or_growing_tone_raises(rate):
    time = ngspice_grid(CARRIER, 30)
    values = np.exp(rate * CARRIER * time / 20) * tone(time, 1.0, 0.0)
    with pytest.raises(MeasurementError, match="amplitude changes by"):
        phase.fit(time, values, CARRIER)


@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_phase_drift_raises(offset):
    time = ngspice_grid(CARRIER, 30)
    values = tone(time, 1.0, 0.0, frequency=CARRIER * (1 + offset))
    with pytest.raises(MeasurementError, match="phase drifts by"):
        phase.fit(time, values, CARRIER)


def test_flat_node_raises():
    time = ngspice_grid(CARRIER, 30)
    with pytest.raises(MeasurementError, match="no tone"):
        phase.fit(time, np.full_like(time, 0.7), CARRIER)


# Free-running tone

def test_free_running_tone_without_reference():
    free = 8.05e9
    time = ngspice_grid(free, 22)
    values = tone(time, 0.7, 40.0, dc=0.2, frequency=free)
    fitted = phase.fit(time, values)
    assert fitted.frequency == pytest.approx(free, rel=1e-5)
    assert abs(20 * math.log10(fitted.amplitude / 0.7)) < 0.1
    assert fitted.amplitude == pytest.approx(0.7, rel=1e-3)
    assert fitted.dc == pytest.approx(0.2, abs=1e-3)


def test_carrier_fit_of_free_running_tone_raises():
    free = 8.05e9
    time = ngspice_grid(free, 22)
    values = tone(time, 0.7, 40.0, frequency=free)
    with pytest.raises(MeasurementError, match="not settled"):
        phase.fit(time, values, CARRIER)
    with pytest.raises(MeasurementError, match="phase drifts by"):
        phase.fit(time, values, CARRIER, amplitude_tolerance=math.inf)


def test_tones_fitted_apart_cannot_be_compared(record):
    wave = phase.read(record)
    source = phase.fit(wave.time, wave["v(in)"], CARRIER)
    output = phase.fit(wave.time, wave["v(out)"], CARRIER, cycles=10)
    with pytest.raises(MeasurementError, match="different frequencies or over different cycles"):
        phase.phase_difference(output, source)


# Per-cycle phase and spread

@pytest.mark.parametrize("rate", [-0.2, 0.2])
def test_cycle_phases_follow_drift(rate):
    time = ngspice_grid(CARRIER, 30)
    source = tone(time, 1.0, 0.0)
    drifting = 0.5 * np.sin(2 * np.pi * CARRIER * time + np.radians(90.0 + rate * CARRIER * time))
    per_cycle = phase.cycle_phases(time, drifting, source, CARRIER)
    assert per_cycle.size == 20
    assert np.diff(per_cycle) == pytest.approx(np.full(19, rate), abs=0.005)
    assert phase.spread(per_cycle) == pytest.approx(19 * 0.2, abs=0.01)


def test_cycle_phases_estimate_reference_frequency():
    free = 8.05e9
    time = ngspice_grid(free, 25)
    per_cycle = phase.cycle_phases(time, tone(time, 0.3, -60.0, frequency=free),
                                   tone(time, 1.0, 45.0, frequency=free))
    assert per_cycle == pytest.approx(np.full(20, -105.0), abs=0.02)


@pytest.mark.parametrize("degrees, wrapped", [
    (180.0, 180.0), (-180.0, 180.0), (540.0, 180.0), (190.0, -170.0), (-190.0, 170.0), (359.0, -1.0),
])
def test_wrap(degrees, wrapped):
    assert phase.wrap(degrees) == pytest.approx(wrapped, abs=1e-12)


@pytest.mark.parametrize("phases", [[176.0, -178.0], [-178.0, 176.0]])
def test_spread_across_180(phases):
    assert phase.spread(phases) == pytest.approx(6.0, abs=1e-9)
    assert phase.spread(phases, reference=phases[0]) == pytest.approx(6.0, abs=1e-9)
    assert phase.spread(phases, reference=phases[1]) == pytest.approx(6.0, abs=1e-9)


@pytest.mark.parametrize("phases", [[10.0, 12.0, 7.0], [7.0, 10.0, 12.0], [12.0, 7.0, 10.0]])
def test_spread_picks_extremes_in_any_order(phases):
    assert phase.spread(phases) == pytest.approx(5.0, abs=1e-9)


def test_spread_without_mean_raises():
    with pytest.raises(MeasurementError, match="no mean"):
        phase.spread([0.0, 120.0, 240.0])


# Power

def test_power_dbm():
    assert phase.power_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert phase.power_dbm(2.0) == pytest.approx(10.0 + 20 * math.log10(2), abs=1e-9)
    assert phase.power_dbm(1.0, resistance=25.0) == pytest.approx(10.0 + 10 * math.log10(2), abs=1e-9)


def test_power_of_fitted_tone(record):
    wave = phase.read(record)
    assert phase.power_dbm(phase.fit(wave.time, wave["v(out)"], CARRIER)) == pytest.approx(
        10 * math.log10(0.8**2 / 100 / 1e-3), abs=0.001)


def test_power_of_no_tone_raises():
    with pytest.raises(MeasurementError, match="positive finite amplitude"):
        phase.power_dbm(0.0)


def test_track_follows_a_phase_step_at_its_time():
    time = np.linspace(0, 20 * PERIOD, 20 * 200 + 1)
    degrees = np.where(time > 10 * PERIOD, 30.0, -20.0)
    ends, amplitudes, phases = phase.track(time, tone(time, 0.5, degrees, dc=0.1), CARRIER, 2 * PERIOD, 18 * PERIOD, 4)
    assert ends.size == 65
    before, after = ends <= 10 * PERIOD + 1e-15, ends >= 11.25 * PERIOD - 1e-15
    assert np.allclose(phases[before], -20.0, atol=1e-3)
    assert np.allclose(phases[after], 30.0, atol=1e-3)
    assert np.allclose(amplitudes[before | after], 0.5, rtol=1e-4)


def test_track_refuses_a_window_before_the_record():
    time = np.linspace(0, 20 * PERIOD, 4001)
    with pytest.raises(MeasurementError, match="fewer than"):
        phase.track(time, tone(time, 0.5, 0.0), CARRIER, 0.5 * PERIOD, 10 * PERIOD)


def test_track_refuses_steps_that_do_not_divide_a_cycle():
    time = np.linspace(0, 20 * PERIOD, 4001)
    with pytest.raises(MeasurementError, match="divide"):
        phase.track(time, tone(time, 0.5, 0.0), CARRIER, 2 * PERIOD, 10 * PERIOD, 3)
