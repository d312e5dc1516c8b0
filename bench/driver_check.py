#!/usr/bin/env python3
"""swale driver check"""

import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, netlist, ngspice, phase  # noqa: E402

FREQUENCY = 8.4e9
CYCLES = 20
SETTLE = 3.6e-9
LEG_VOLTS = 0.4472
BLOCKS = ("swale_bias", "swale_driver", "swale_quad", "swale_load")
PORTS = {"vdd": "vdrv", "vss": "0"}

# Figures printed at each corner
FIGURES = {
    "tt": ("gate_swing_v", "gate_low_v", "lv_pair_max_v", "driver_pdc_mw"),
    "ss_hot": ("gate_swing_v", "gate_low_v"),
    "ff_cold": ("lv_pair_max_v",),
}


def lv_devices():
    """Instance name and bench-level (d, g, s, b) nets of every lv MOS in the driver."""
    driver = netlist.read(ROOT / "circuit" / "swale_driver.spice")["swale_driver"]
    devices = [(one.name, [PORTS.get(net, net) if net in driver.ports else f"xdrv.{net}" for net in one.nodes])
               for one in driver.instances if one.model in ("sg13_lv_nmos", "sg13_lv_pmos")]
    if not devices:
        raise netlist.NetlistError("swale_driver holds no lv devices")
    return devices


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
wrdata waves.txt {names}
.endc
"""


def check_corner(corner, devices, vectors):
    """Run one corner and return its figures over the last CYCLES periods."""
    folder = ROOT / "build" / "driver_check" / corner
    print(f"{corner}: running ngspice in {folder}", flush=True)
    ngspice.run(deck(vectors), corner, folder, name="driver_check")
    waves = phase.read(folder / "waves.txt")
    start = waves.time[-1] - CYCLES / FREQUENCY
    window = waves.time >= start

    # Check that the bias block started in the operating point
    vbn, vbq = waves["v(vbn)"][0], waves["v(vbq)"][0]
    if not (0.4 < vbn < 0.8 and 0.5 < vbq < 1.3):
        raise phase.MeasurementError(f"{corner}: bias did not start (vbn {vbn:.3f} V, vbq {vbq:.3f} V)")

    # Take the swing and low point of the worse injection gate
    gates = [waves[name][window] for name in ("v(gp)", "v(gn)")]
    figures = {"gate_swing_v": min((gate.max() - gate.min()) / 2 for gate in gates),
               "gate_low_v": min(gate.min() for gate in gates)}

    # Find the worst lv terminal pair
    figures["lv_pair_max_v"], where = measure.pair_stress(waves, devices, start)
    print(f"{corner}: largest lv terminal pair at {where}", flush=True)

    # Take the driver DC power from its own rail
    figures["driver_pdc_mw"] = -1e3 * ngspice.corners()[corner]["vdd"] * float(np.mean(waves["i(vdrv)"][window]))
    return figures


def main():
    devices = lv_devices()
    print(f"driver: {len(devices)} lv devices", flush=True)
    vectors = ["v(gp)", "v(gn)", "v(vbn)", "v(vbq)", "i(vdrv)"]
    vectors += sorted({f"v({net})" for _, nets in devices for net in nets if net != "0"} - set(vectors))

    failed = False
    for corner, names in FIGURES.items():
        try:
            figures = check_corner(corner, devices, vectors)
        except (ngspice.SimulationError, phase.MeasurementError) as error:
            print(f"{corner}: FAILED: {error}", flush=True)
            failed = True
            continue
        print(f"[{corner}]")
        for name in names:
            if not math.isfinite(figures[name]):
                print(f"{corner}: {name} is not finite", flush=True)
                failed = True
            print(f"{name} = {figures[name]:.4g}", flush=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice cpu time {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"driver check {'failed' if failed else 'done'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
