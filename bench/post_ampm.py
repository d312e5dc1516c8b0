#!/usr/bin/env python3
"""ampm figures"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, phase  # noqa: E402

CYCLES = 20
LEVELS = (0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.0)
BIAS_NODES = ("xpa.vbx", "xpa.vbq", "xpa.vbn", "xpa.gp", "xpa.gn", "xpa.xquad.xgp", "xpa.xquad.xgn")

frequency = measure.condition("fin", measure.F0)
record = measure.run_folder() / "ampm.dat"
print(f"reading {record}")
waves = phase.read(record)
time, envelope = waves.time, waves["v(envsrc)"]
reference = waves["v(srcp)"] - waves["v(srcn)"]

# Find the end of each envelope plateau
changing = np.abs(np.diff(envelope)) > 1e-6
edges = np.flatnonzero(changing & ~np.r_[False, changing[:-1]])
ends = [float(time[index]) for index in edges] + [float(time[-1])]
levels = [float(envelope[index]) for index in edges] + [float(envelope[-1])]
if len(levels) != len(LEVELS) or not np.allclose(levels, LEVELS, atol=1e-3):
    raise phase.MeasurementError(f"expected envelope steps {LEVELS}, found {levels}")

# Fit output and input over the last cycles of each plateau
phases, powers = [], []
for end, level in zip(ends, levels):
    output = phase.fit(time, waves["v(out)"], frequency, CYCLES, end)
    source = phase.fit(time, reference, frequency, CYCLES, end)
    phases.append(phase.phase_difference(output, source))
    powers.append(phase.power_dbm(output))
    print(f"envelope {level:.2f} V: {powers[-1]:6.2f} dBm, phase {phases[-1]:7.2f} deg")
# Take the slowest bias node after each step
starts = [float(time[0])] + ends[:-1]
slowest, where = 0.0, "none"
for start, end, level in zip(starts, ends, levels):
    for net in BIAS_NODES:
        tau = measure.time_constant(time, measure.node(waves, net), frequency, start, end)
        if tau > slowest:
            slowest, where = tau, f"{net} after the step to {level:.1f} V"
print(f"slowest bias node: {where}")

measure.report(bias_tau_ns=1e9 * slowest, spread_deg=phase.spread(phases[:-1], reference=phases[0]), feedthrough_db=powers[-1] - powers[0])
