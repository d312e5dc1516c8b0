#!/usr/bin/env python3
"""osc figures"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, phase  # noqa: E402

# A stage that only rings down from the kick leaves numerical noise, which still fits a tone
FLOOR_DBM = -40

record = measure.run_folder() / "osc.dat"
print(f"reading {record}")
waves = phase.read(record)

# Fit the free-running tone at its own frequency
output = phase.fit(waves.time, waves["v(out)"], frequency=None, cycles=20)
power = phase.power_dbm(output)
if power < FLOOR_DBM:
    raise phase.MeasurementError(f"no self-oscillation: the output is {power:.1f} dBm at {output.frequency / 1e9:.4g} GHz, "
                                 f"below the {FLOOR_DBM} dBm floor")
measure.report(pout_dbm=power, fosc_ghz=output.frequency / 1e9)
