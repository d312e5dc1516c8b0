#!/usr/bin/env python3
"""Settled readings: ampm, pout and lock with every hold doubled"""

# Generates doc/settling.csv

import sys

from runs import ROOT, figures, sim, steps

CORNERS = sys.argv[1:] or ["tt", "ss_hot", "ss_cold", "ff_cold"]
PHASE_BOUND = 0.3
POWER_BOUND = 0.05
DRIFT_BOUND = 1.0

ampm = sim("signoff/swale.toml", ["ampm"], ",".join(CORNERS), "--at", "hold=12n,24n")
pout = sim("signoff/swale.toml", ["pout"], ",".join(CORNERS), "--at", "tstop=10n,20n")
lock = sim("signoff/swale.toml", ["lock"], ",".join(CORNERS), "--at", "tstop=16n,32n")

rows, worst_phase, worst_power, worst_drift = [], 0.0, 0.0, 0.0
for corner in CORNERS:

    # Compare each envelope step
    short, long = steps(ampm / "ampm" / f"{corner}_hold_12n"), steps(ampm / "ampm" / f"{corner}_hold_24n")
    for (level, _, first), (_, _, second) in zip(short, long):
        move = abs((second - first + 180) % 360 - 180)
        worst_phase = max(worst_phase, move)
        rows.append(f"{corner},ampm phase at {level:.1f} V,{first:.2f} deg,{second:.2f} deg,{move:.2f} deg")

    # Compare the output power
    first = figures(pout / "pout" / f"{corner}_tstop_10n")["pout_dbm"]
    second = figures(pout / "pout" / f"{corner}_tstop_20n")["pout_dbm"]
    worst_power = max(worst_power, abs(second - first))
    rows.append(f"{corner},pout,{first:.3f} dBm,{second:.3f} dBm,{abs(second - first):.3f} dB")

    # Compare the drift at each lock edge, which must stay under 1 degree either way
    for fin in ("8200000000.0", "8600000000.0"):
        first = figures(lock / "lock" / f"{corner}_fin_{fin}_tstop_16n")["drift_deg"]
        second = figures(lock / "lock" / f"{corner}_fin_{fin}_tstop_32n")["drift_deg"]
        worst_drift = max(worst_drift, first, second)
        rows.append(f"{corner},lock drift at {float(fin) / 1e9:.1f} GHz,{first:.3f} deg,{second:.3f} deg,{abs(second - first):.3f} deg")

lines = ["Corner,Reading,Holds as in CI,Holds doubled,Move", *rows]
(ROOT / "doc" / "settling.csv").write_text("\n".join(lines) + "\n")
print("\n".join(lines))
print(f"largest phase move {worst_phase:.2f} deg (bound {PHASE_BOUND}), power move {worst_power:.3f} dB (bound {POWER_BOUND}), "
      f"lock drift {worst_drift:.3f} deg (bound {DRIFT_BOUND})")
sys.exit(0 if worst_phase < PHASE_BOUND and worst_power < POWER_BOUND and worst_drift < DRIFT_BOUND else 1)
