#!/usr/bin/env python3
"""swale driver check"""

import math
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import ngspice  # noqa: E402

FREQUENCY = 8.4e9
CYCLES = 20
SETTLE = 3.6e-9
LEG_VOLTS = 0.4472
DRIVER = ROOT / "circuit" / "swale_driver.spice"
BLOCKS = ("swale_bias", "swale_driver", "swale_quad", "swale_load")
PORTS = {"vdd": "vdrv", "vss": "0"}

# Figures printed at each corner
FIGURES = {
    "tt": ("gate_swing_v", "gate_low_v", "lv_pair_max_v", "driver_pdc_mw"),
    "ss_hot": ("gate_swing_v", "gate_low_v"),
    "ff_cold": ("lv_pair_max_v",),
}


class CheckError(RuntimeError):
    pass


def lv_devices():
    """Instance name and (d, g, s, b) nets of every lv MOS in the driver, as bench vectors."""
    ports, devices = None, []
    text = re.sub(r"\n\s*\+", " ", DRIVER.read_text().lower())
    for line in text.splitlines():
        words = re.split(r"\s[$;]", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and words[1] == "swale_driver":
            ports = words[2:]
        elif words[0].startswith("x") and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append((words[0], words[1:5]))
    if ports is None or not devices:
        raise CheckError(f"no swale_driver with lv devices in {DRIVER}")

    def vector(net):
        if net in ports:
            net = PORTS.get(net, net)
            return None if net == "0" else f"v({net})"
        return f"v(xdrv.{net})"

    return [(name, [vector(net) for net in nets]) for name, nets in devices]


def deck(vectors):
    """Driver with the real bias, quad and load, 0 dBm available in total at 8.4 GHz."""
    includes = "".join(f".include {ROOT / 'circuit' / block}.spice\n" for block in BLOCKS)
    names = " ".join(vectors)
    stop = SETTLE + CYCLES / FREQUENCY
    return f"""{includes}.options method=gear reltol=1e-4

* Rails, the driver on its own source
vdrv vdrv 0 dc {{vdd}}
vbias vbias 0 dc {{vdd}}
venv envsrc 0 dc 0.9
renv envsrc env 1

* Input legs, 0.5 mW available from each
vsrcp srcp 0 dc 0 sin(0 {LEG_VOLTS} {FREQUENCY} 0 0 0)
rsrcp srcp inp 50
vsrcn srcn 0 dc 0 sin(0 {LEG_VOLTS} {FREQUENCY} 0 0 180)
rsrcn srcn inn 50

* Blocks and load
xbias vbias vbn vbq vbx 0 swale_bias
xdrv inp inn gp gn vbn vbq vdrv 0 swale_driver
xquad dp dn gp gn vbx env 0 swale_quad
xload dp dn env out 0 swale_load
rout out 0 50

.control
set wr_singlescale
set wr_vecnames
save {names}
tran 1p {stop:.4g}
linearize
wrdata waves.txt {names}
.endc
"""


def read_waves(path):
    """Columns of an ngspice wrdata file, by vector name."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        values = line.split()
        if len(values) == len(names):
            for name, value in zip(names, values):
                columns[name].append(float(value))
    return columns


def window(waves):
    """Sample indices of the last CYCLES periods."""
    time_axis = waves["time"]
    start = time_axis[-1] - CYCLES / FREQUENCY
    return [index for index, value in enumerate(time_axis) if value >= start]


def pair_stress(waves, devices, samples):
    """Largest voltage across any terminal pair of any lv device, with where it was."""
    worst, where = 0.0, ""
    terminals = "dgsb"
    for name, vectors in devices:
        traces = [waves[vector] if vector else None for vector in vectors]
        for first in range(4):
            for second in range(first + 1, 4):
                a, b = traces[first], traces[second]
                peak = max(abs((a[i] if a else 0.0) - (b[i] if b else 0.0)) for i in samples)
                if peak > worst:
                    worst, where = peak, f"{name} {terminals[first]}-{terminals[second]}"
    return worst, where


def check_corner(corner, devices, vectors):
    """Run one corner and return its figures."""
    folder = ROOT / "build" / "driver_check" / corner
    started = time.time()
    print(f"{corner}: running ngspice in {folder}", flush=True)
    ngspice.run(deck(vectors), corner, folder, name="driver_check")
    waves = read_waves(folder / "waves.txt")
    missing = [vector for vector in vectors if vector not in waves]
    if missing:
        raise CheckError(f"{corner}: vectors missing from the run: {' '.join(missing)}")
    print(f"{corner}: {len(waves['time'])} points in {time.time() - started:.1f} s", flush=True)

    # Check that the bias block started in the operating point
    vbn, vbq = waves["v(vbn)"][0], waves["v(vbq)"][0]
    if not (0.4 < vbn < 0.8 and 0.5 < vbq < 1.3):
        raise CheckError(f"{corner}: bias did not start (vbn {vbn:.3f} V, vbq {vbq:.3f} V)")

    samples = window(waves)
    figures = {}

    # Take the injection-gate swing and low point of the worse leg
    swings, lows = [], []
    for gate in ("v(gp)", "v(gn)"):
        trace = [waves[gate][i] for i in samples]
        swings.append((max(trace) - min(trace)) / 2)
        lows.append(min(trace))
    figures["gate_swing_v"] = min(swings)
    figures["gate_low_v"] = min(lows)

    # Find the worst lv terminal pair
    figures["lv_pair_max_v"], where = pair_stress(waves, devices, samples)
    print(f"{corner}: largest lv terminal pair at {where}", flush=True)

    # Take the driver DC power from its own rail
    rail = ngspice.corners()[corner]["vdd"]
    current = -sum(waves["i(vdrv)"][i] for i in samples) / len(samples)
    figures["driver_pdc_mw"] = 1e3 * rail * current
    return figures


def main():
    devices = lv_devices()
    print(f"driver: {len(devices)} lv devices in {DRIVER.relative_to(ROOT)}", flush=True)
    vectors = ["v(gp)", "v(gn)", "v(vbn)", "v(vbq)", "i(vdrv)"]
    for _, nets in devices:
        vectors += [net for net in nets if net and net not in vectors]

    failed = False
    for corner, names in FIGURES.items():
        try:
            figures = check_corner(corner, devices, vectors)
        except (ngspice.SimulationError, CheckError, OSError, ValueError) as error:
            print(f"{corner}: FAILED: {error}", flush=True)
            failed = True
            continue
        print(f"[{corner}]")
        for name in names:
            value = figures.get(name)
            if value is None or not math.isfinite(value):
                print(f"{corner}: figure {name} is missing", flush=True)
                failed = True
                continue
            print(f"{name} = {value:.4g}", flush=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"driver check {'failed' if failed else 'done'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
