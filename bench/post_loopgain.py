#!/usr/bin/env python3
"""loopgain figures"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, phase  # noqa: E402

record = measure.run_folder() / "loopgain.dat"
print(f"reading {record}")
sweep = phase.read(record, axis="frequency")
frequency = sweep.time
gain, crossings = measure.loop_gain(frequency, sweep["gon"], sweep["bon"], sweep["goff"])

# List every frequency where the stage could oscillate
for where, value in crossings:
    print(f"susceptance crosses zero at {where / 1e9:.3f} GHz, loop gain {value:.3f}")
if not crossings:
    raise phase.MeasurementError("the odd-mode susceptance never crosses zero, so the stage has no mode")
nearest = min(crossings, key=lambda crossing: abs(crossing[0] - measure.F0))
modes = sum(value > 1 for _, value in crossings)
other = max((value for crossing in crossings if crossing is not nearest for value in crossing[1:]), default=0.0)

measure.report(gain_84=float(np.interp(measure.F0, frequency, gain)), fcross_ghz=nearest[0] / 1e9,
               gain_cross=nearest[1], modes=modes, other_gain=max(other, 0.0))
