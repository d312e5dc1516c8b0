#!/usr/bin/env python3
"""driver figures"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, phase  # noqa: E402

# lv devices of the driver by terminal nets (d, g, s, b)
LV_DEVICES = [
    ("xmnp", ("xdriver.drainp", "xdriver.ngatep", "0", "0")),
    ("xmnn", ("xdriver.drainn", "xdriver.ngaten", "0", "0")),
    ("xmpp", ("xdriver.drainp", "xdriver.pgatep", "vdrv", "vdrv")),
    ("xmpn", ("xdriver.drainn", "xdriver.pgaten", "vdrv", "vdrv")),
]

record = measure.run_folder() / "driver.dat"
print(f"reading {record}")
waves = phase.read(record)
time = waves.time

# Take the figures over the output's last 20 cycles
output = phase.fit(time, waves["v(out)"], frequency=measure.condition("fin", measure.F0), cycles=20)
window = (time >= output.start) & (time <= output.stop)

# Take the swing and low point of the worse injection gate
gates = [waves[name][window] for name in ("v(gp)", "v(gn)")]
swing = min((gate.max() - gate.min()) / 2 for gate in gates)
low = min(gate.min() for gate in gates)

# Find the worst lv terminal pair
lv_pair, where = measure.pair_stress(waves, LV_DEVICES, start=output.start)
print(f"largest lv terminal pair: {where}")

measure.report(pdrv_mw=1e3 * measure.source_power(time, waves["v(vdrv)"], waves["i(vdrv)"], output),
               gate_swing_v=swing, gate_low_v=low, lv_pair_v=lv_pair)
