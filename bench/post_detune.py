#!/usr/bin/env python3
"""detune figures"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, phase  # noqa: E402

STAGES = {"xpa3": 8.3e9, "xpa4": 8.4e9, "xpa5": 8.5e9}
CYCLES = 20

record = measure.run_folder() / "detune.dat"
print(f"reading {record}")
waves = phase.read(record)
time, envelope = waves.time, waves["v(envsrc)"]

# Find the end of each envelope plateau
changing = np.abs(np.diff(envelope)) > 1e-6
edges = np.flatnonzero(changing & ~np.r_[False, changing[:-1]])
if edges.size != 1 or abs(envelope[0] - 0.9) > 1e-3 or abs(envelope[-1] - 0.4) > 1e-3:
    raise phase.MeasurementError("expected one envelope step from 0.9 V to 0.4 V")
plateaus = {0.9: float(time[edges[0]]), 0.4: float(time[-1])}

# Take the locking angle of each stage, injection against drains as in the lock bench, on each plateau
angles, ranges = {}, {}
for level, end in plateaus.items():
    angles[level] = []
    for stage, frequency in STAGES.items():
        drains = phase.fit(time, waves[f"v({stage}.dp)"] - waves[f"v({stage}.dn)"], frequency, CYCLES, end)
        gates = phase.fit(time, waves[f"v({stage}.gp)"] - waves[f"v({stage}.gn)"], frequency, CYCLES, end)
        angles[level].append(phase.wrap(phase.phase_difference(gates, drains) + 180))
    ranges[level] = measure.lock_range(list(STAGES.values()), angles[level])
    print(f"envelope {level:.1f} V: angles {', '.join(f'{angle:.2f}' for angle in angles[level])} deg; "
          f"f_L {ranges[level] / 1e9:.4f} GHz")

# The detuning term is the locking angle's own change at 8.4 GHz, asin(D/f_L) at 0.9 V less that at 0.4 V
middle = list(STAGES.values()).index(measure.F0)
measure.report(range_09_ghz=ranges[0.9] / 1e9, range_04_ghz=ranges[0.4] / 1e9,
               detune_deg=phase.wrap(angles[0.9][middle] - angles[0.4][middle]))
