#!/usr/bin/env python3
"""lock figures"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, netlist, phase  # noqa: E402

frequency = measure.condition("fin", 8.4e9)
record = measure.run_folder() / "lock.dat"
print(f"reading {record} at {frequency / 1e9:.4g} GHz")
waves = phase.read(record)
scope = netlist.Scope(ROOT / "bench" / "lock.sp")

# Compare output and input cycle by cycle
reference = waves["v(srcp)"] - waves["v(srcn)"]
phases = phase.cycle_phases(waves.time, waves["v(out)"], reference, frequency, cycles=20)
vpair, where = measure.pair_stress(waves, scope.devices("swale_quad", "sg13_hv_nmos"))
print(f"largest quad terminal pair: {where}")
measure.report(drift_deg=phase.spread(phases), vpair_v=vpair)
