"""Tests of the stage measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from swale import measure, phase

F0 = 8.4e9


def waves(time, **vectors):
    return phase.Waveform(Path("synthetic"), np.asarray(time), {f"v({name})": np.asarray(values) for name, values in vectors.items()})


def tone(cycles=20, points=64):
    time = np.arange(cycles * points + 1) / (points * F0)
    return time, phase.fit(time, np.sin(2 * np.pi * F0 * time), F0, cycles)


def test_quad_devices_are_named_inside_the_instance():
    found = dict(measure.quad_devices("xpa"))
    assert found["xcrsp"] == ("xpa.dp", "xpa.xquad.xgp", "xpa.xquad.xsp", "0")
    assert found["xinjn"] == ("xpa.dn", "xpa.gn", "0", "0")
    assert dict(measure.quad_devices("top"))["xinjp"][0] == "top.dp"


def test_pair_stress_finds_the_worst_pair_either_way():
    time = np.linspace(0, 1e-9, 11)
    drain = 2.5 * np.sin(np.linspace(0, np.pi, 11))
    record = waves(time, **{"x.dp": drain, "x.gp": np.full(11, -0.4), "x.dn": 0.5 * drain,
                            "x.gn": np.full(11, 0.2), "x.xquad.xgp": np.zeros(11), "x.xquad.xgn": np.zeros(11),
                            "x.xquad.xsp": np.full(11, 0.1), "x.xquad.xsn": np.zeros(11)})
    devices = measure.quad_devices("x")
    worst, where = measure.pair_stress(record, devices)
    assert worst == pytest.approx(2.9)
    assert where == "xinjp dg"
    worst_reversed, where_reversed = measure.pair_stress(record, devices[::-1])
    assert (worst_reversed, where_reversed) == (pytest.approx(2.9), "xinjp dg")


def test_pair_stress_fails_on_a_missing_node():
    record = waves(np.linspace(0, 1e-9, 11), **{"x.dp": np.zeros(11)})
    with pytest.raises(phase.MeasurementError):
        measure.pair_stress(record, measure.quad_devices("x"))


def test_coil_current_adds_inductor_and_shunt():
    time = np.linspace(0, 1e-9, 5)
    record = phase.Waveform(Path("synthetic"), time, {"l.x.xfeed.lcoil#branch": np.full(5, 2e-3),
                                                      "@r.x.xfeed.rshunt[i]": np.full(5, -5e-4)})
    assert measure.coil_current(record, "x.xfeed") == pytest.approx(np.full(5, 1.5e-3))
    with pytest.raises(phase.MeasurementError):
        measure.coil_current(record, "x.xarm")


def test_ac_power_of_known_tone_and_sign():
    time, window = tone()
    voltage = 0.9 + 1.2 * np.cos(2 * np.pi * F0 * time)
    for degrees in (0, 60, 180):
        current = -0.02 + 0.01 * np.cos(2 * np.pi * F0 * time + math.radians(degrees))
        expected = 1.2 * 0.01 / 2 * math.cos(math.radians(degrees))
        assert measure.ac_power(time, voltage, current, window) == pytest.approx(expected, abs=1e-6)


def test_source_power_is_positive_when_delivering():
    time, window = tone()
    power = measure.source_power(time, np.full(time.size, 0.9), np.full(time.size, -0.02), window)
    assert power == pytest.approx(0.018)


def test_report_refuses_non_finite(capsys):
    measure.report(pout_dbm=9.1)
    assert capsys.readouterr().out == "pout_dbm = 9.1\n"
    with pytest.raises(phase.MeasurementError):
        measure.report(pout_dbm=float("nan"))


def test_run_folder_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr("sys.argv", ["post"])
    with pytest.raises(phase.MeasurementError):
        measure.run_folder()


def test_pair_stress_window_leaves_out_the_start():
    time = np.linspace(0, 1e-9, 11)
    drain = np.where(time < 0.5e-9, 3.0, 1.0)
    nets = {net: np.zeros(11) for net in ("x.gp", "x.dn", "x.gn", "x.xquad.xgp", "x.xquad.xgn", "x.xquad.xsp", "x.xquad.xsn")}
    record = waves(time, **nets, **{"x.dp": drain})
    devices = measure.quad_devices("x")
    assert measure.pair_stress(record, devices)[0] == pytest.approx(3.0)
    assert measure.pair_stress(record, devices, start=0.5e-9)[0] == pytest.approx(1.0)


def test_switching_reads_drain_at_turn_on_and_duty():
    time, window = tone()
    angle = 2 * np.pi * F0 * time
    drain = 1.0 - np.cos(angle)
    gate = 0.6 + 0.6 * np.cos(angle - np.radians(150))
    share, duty = measure.switching(time, gate, drain, 0.7, window)
    on = np.radians(150) - np.arccos(0.1 / 0.6)
    assert share == pytest.approx((1 - np.cos(on)) / 2, abs=2e-3)
    assert duty == pytest.approx(np.arccos(0.1 / 0.6) / np.pi, abs=2e-3)
    late, _ = measure.switching(time, 0.6 + 0.6 * np.cos(angle - np.radians(260)), drain, 0.7, window)
    assert late > 0.99 and share < 0.35


def test_switching_fails_when_the_gate_never_turns_on():
    time, window = tone()
    with pytest.raises(phase.MeasurementError, match="never rises"):
        measure.switching(time, np.full(time.size, 0.3), np.ones(time.size), 0.7, window)


def test_loop_gain_of_a_tank_with_known_negative_conductance():
    frequency = np.linspace(6e9, 11e9, 501)
    capacitance, inductance, tank = 1e-12, 1 / ((2 * np.pi * 8.4e9) ** 2 * 1e-12), 5e-3
    susceptance = 2 * np.pi * frequency * capacitance - 1 / (2 * np.pi * frequency * inductance)
    for pair in (12e-3, 3e-3):
        gain, crossings = measure.loop_gain(frequency, np.full(501, tank - pair), susceptance, np.full(501, tank))
        assert gain == pytest.approx(np.full(501, pair / tank))
        assert crossings == [(pytest.approx(8.4e9, rel=1e-4), pytest.approx(pair / tank))]


def test_loop_gain_finds_only_rising_crossings():
    frequency = np.linspace(1e9, 10e9, 10)
    susceptance = np.array([-1, 1, 2, 1, -1, -2, 1, 2, 3, 4], dtype=float)
    _, crossings = measure.loop_gain(frequency, np.zeros(10), susceptance, np.ones(10))
    assert [round(where / 1e9, 3) for where, _ in crossings] == [1.5, 6.667]


def test_loop_gain_refuses_a_garbled_sweep():
    frequency = np.linspace(1e9, 10e9, 10)
    with pytest.raises(phase.MeasurementError):
        measure.loop_gain(frequency[::-1], np.zeros(10), np.zeros(10), np.ones(10))
    with pytest.raises(phase.MeasurementError):
        measure.loop_gain(frequency, np.zeros(10), np.zeros(10), np.zeros(10))
    with pytest.raises(phase.MeasurementError):
        measure.loop_gain(frequency, np.zeros(9), np.zeros(10), np.ones(10))


@pytest.mark.parametrize("offset", [0.0, 45.0])
def test_lock_range_from_the_slope_of_a_known_lock(offset):
    free, lock = 8.4e9, 1.3e9
    frequencies = np.array([8.3e9, 8.4e9, 8.5e9])
    angles = np.degrees(np.arcsin((frequencies - free) / lock)) + offset
    assert measure.lock_range(frequencies, angles) == pytest.approx(lock, rel=0.01)
    assert measure.lock_range(frequencies[::-1], angles[::-1]) == pytest.approx(lock, rel=0.01)
    detuned = np.degrees(np.arcsin((frequencies - 7.75e9) / lock))
    assert measure.lock_range(frequencies, detuned) == pytest.approx(lock * math.cos(math.radians(30)), rel=0.01)


def test_lock_range_refuses_a_falling_angle_or_too_few_points():
    with pytest.raises(phase.MeasurementError, match="not locked"):
        measure.lock_range([8.3e9, 8.5e9], [10.0, 2.0])
    with pytest.raises(phase.MeasurementError):
        measure.lock_range([8.3e9], [1.0])
    with pytest.raises(phase.MeasurementError):
        measure.lock_range([8.3e9, 8.3e9], [1.0, 2.0])
    with pytest.raises(phase.MeasurementError):
        measure.lock_range([8.3e9, 8.5e9], [1.0, float("nan")])


@pytest.mark.parametrize("tau", [1e-9, 3e-9])
def test_time_constant_of_a_known_decay(tau):
    time = np.linspace(0, 24e-9, 24001)
    values = 0.8 + 0.05 * np.exp(-time / tau) + 0.3 * np.sin(2 * np.pi * F0 * time)
    assert measure.time_constant(time, values, F0, 0.0, 24e-9) == pytest.approx(tau, abs=1 / F0)
    falling = 0.8 - 0.05 * np.exp(-time / tau) + 0.3 * np.sin(2 * np.pi * F0 * time)
    assert measure.time_constant(time, falling, F0, 0.0, 24e-9) == pytest.approx(tau, abs=1 / F0)


def test_time_constant_of_a_still_node_is_zero():
    time = np.linspace(0, 10e-9, 10001)
    assert measure.time_constant(time, 0.8 + 0.3 * np.sin(2 * np.pi * F0 * time), F0, 0.0, 10e-9) == 0.0


def test_time_constant_needs_enough_cycles():
    time = np.linspace(0, 10e-9, 10001)
    with pytest.raises(phase.MeasurementError):
        measure.time_constant(time, np.zeros(time.size), F0, 6e-9, 10e-9)
