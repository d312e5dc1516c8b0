#!/usr/bin/env python3
"""func figures"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, phase  # noqa: E402

record = measure.run_folder() / "func.dat"
print(f"reading {record}")
waves = phase.read(record)

# Check the run ends on the 0.9 V plateau
envelope = waves["v(envsrc)"]
if abs(envelope[-1] - 0.9) > 1e-3:
    raise phase.MeasurementError(f"the envelope ends at {envelope[-1]:.3g} V, not on the 0.9 V plateau")

# Fit the output over the last 20 cycles
output = phase.fit(waves.time, waves["v(out)"], frequency=measure.condition("fin", 8.4e9), cycles=20)
measure.report(pout_dbm=phase.power_dbm(output))
