#!/usr/bin/env python3
"""osc figures"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, phase  # noqa: E402

record = measure.run_folder() / "osc.dat"
print(f"reading {record}")
waves = phase.read(record)

# Fit the free-running tone at its own frequency
output = phase.fit(waves.time, waves["v(out)"], frequency=None, cycles=20)
measure.report(pout_dbm=phase.power_dbm(output), fosc_ghz=output.frequency / 1e9)
