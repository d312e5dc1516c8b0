#!/usr/bin/env python3
"""lock figures"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, phase  # noqa: E402

frequency = measure.condition("fin", measure.F0)
record = measure.run_folder() / "lock.dat"
print(f"reading {record} at {frequency / 1e9:.4g} GHz")
waves = phase.read(record)
time = waves.time

# Compare output and input cycle by cycle
reference = waves["v(srcp)"] - waves["v(srcn)"]
phases = phase.cycle_phases(time, waves["v(out)"], reference, frequency, cycles=20)

# Take the locking angle of the injection against the drains
# A gate pulls its own drain down, so the injection current is in phase with the drains when the
# gates lead them by 180 degrees. The angle rises with the input frequency.
drains = phase.fit(time, waves["v(xpa.dp)"] - waves["v(xpa.dn)"], frequency, cycles=20)
gates = phase.fit(time, waves["v(xpa.gp)"] - waves["v(xpa.gn)"], frequency, cycles=20)
angle = phase.wrap(phase.phase_difference(gates, drains) + 180)

vpair, where = measure.pair_stress(waves, measure.quad_devices("xpa"))
print(f"largest quad terminal pair: {where}")
measure.report(drift_deg=phase.spread(phases), lock_angle_deg=angle, vpair_v=vpair)
