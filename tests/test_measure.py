"""Tests of the stage measurements"""

import math
from pathlib import Path

import numpy as np
import pytest

from swale import measure, netlist, phase

CASES = Path(__file__).parent / "cases" / "mini"
F0 = 8.4e9


def scope():
    return netlist.Scope(CASES / "mini_bench.sp", top="mini_top", folder=CASES)


def waves(time, **vectors):
    return phase.Waveform(Path("synthetic"), np.asarray(time), {f"v({name})": np.asarray(values) for name, values in vectors.items()})


def tone(cycles=20, points=64):
    time = np.arange(cycles * points + 1) / (points * F0)
    return time, phase.fit(time, np.sin(2 * np.pi * F0 * time), F0, cycles)


def test_number():
    assert measure.number("0.66n") == pytest.approx(0.66e-9)
    assert measure.number("2meg") == pytest.approx(2e6)
    assert measure.number("15") == 15
    with pytest.raises(phase.MeasurementError):
        measure.number("1.5x")


def test_scope_maps_ports_and_inner_nets():
    found = dict(scope().devices("mini_block", "sg13_hv_nmos"))
    assert found["xm1"] == ["xdut.drain", "in", "xdut.xblock.s", "0"]
    assert found["xm2"] == ["xdut.drain", "in", "0", "0"]
    assert scope().net("mini_load", "xfeed.mid") == "xdut.xload.xfeed.mid"


def test_scope_refuses_unknown_block():
    with pytest.raises(netlist.NetlistError):
        scope().devices("no_such_block", "sg13_hv_nmos")
    with pytest.raises(netlist.NetlistError):
        netlist.Scope(CASES / "mini_bench.sp", top="no_such_top", folder=CASES)


def test_pair_stress_finds_the_worst_pair_either_way():
    time = np.linspace(0, 1e-9, 11)
    drain = 2.5 * np.sin(np.linspace(0, np.pi, 11))
    gate = -0.4 * np.ones(11)
    record = waves(time, **{"xdut.drain": drain, "in": gate, "xdut.xblock.s": 0.1 * np.ones(11)})
    devices = scope().devices("mini_block", "sg13_hv_nmos")
    worst, where = measure.pair_stress(record, devices)
    assert worst == pytest.approx(2.9)
    assert where.endswith("dg")
    worst_reversed, _ = measure.pair_stress(record, devices[::-1])
    assert worst_reversed == pytest.approx(2.9)


def test_pair_stress_fails_on_a_missing_node():
    record = waves(np.linspace(0, 1e-9, 11), **{"xdut.drain": np.zeros(11)})
    with pytest.raises(phase.MeasurementError):
        measure.pair_stress(record, scope().devices("mini_block", "sg13_hv_nmos"))


def test_coil_current_from_inner_node():
    time = np.linspace(0, 1e-9, 5)
    inductance = 1e-9
    series = 2 * math.pi * F0 * inductance / 30
    shunt = 15 * 2 * math.pi * F0 * inductance
    record = waves(time, **{"xdut.drain": np.full(5, 1.0), "env": np.full(5, 0.9), "xdut.xload.xfeed.mid": np.full(5, 0.95)})
    current = measure.coil_current(record, scope(), "mini_load", "xfeed")
    assert current == pytest.approx(np.full(5, 0.05 / series + 0.1 / shunt))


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
    record = waves(time, **{"xdut.drain": drain, "in": np.zeros(11), "xdut.xblock.s": np.zeros(11)})
    devices = scope().devices("mini_block", "sg13_hv_nmos")
    assert measure.pair_stress(record, devices)[0] == pytest.approx(3.0)
    assert measure.pair_stress(record, devices, start=0.5e-9)[0] == pytest.approx(1.0)
