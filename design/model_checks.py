#!/usr/bin/env python3
"""Model bench: doubled holds and the carrier run down to 0 V"""

# Generates doc/model_checks.csv

import sys

from runs import ROOT, RunError, curve, figures, sim

CORNERS = sys.argv[1:] or ["tt", "ss_hot", "ss_cold", "ff_cold"]
PHASE_BOUND = 0.3

rows, worst = [], 0.0
for corner in CORNERS:

    # Double every hold
    doubled = sim("signoff/swale.toml", ["model"], corner, "--at", "hold_scale=1,2")
    short, long = (doubled / "model" / f"{corner}_hold_scale_{scale:.1f}" for scale in (1, 2))
    for (level, _, first), (_, _, second) in zip(curve(short), curve(long)):
        move = abs((second - first + 180) % 360 - 180)
        worst = max(worst, move)
        rows.append(f"{corner},phase at {level:.2f} V,{first:.2f} deg,{second:.2f} deg,{move:.2f} deg")
    for name in ("evm_db", "evm_envelope_db", "ampm_error_deg"):
        first, second = figures(short)[name], figures(long)[name]
        rows.append(f"{corner},{name},{first:.3g},{second:.3g},{abs(second - first):.3g}")

    # Compare with the transistors below 0.4 V
    whole = sim("signoff/swale.toml", ["model"], corner, "--at", "carrier_levels=10")
    try:
        low = f"{figures(whole / 'model' / f'{corner}_carrier_levels_10.0')['ampm_error_low_deg']:.3g}"
    except RunError as error:
        low = f"no figure ({error})".replace(",", ";")
    rows.append(f"{corner},ampm_error_low_deg,{low},,")

lines = ["Corner,Reading,Holds as in CI,Holds doubled,Move", *rows]
(ROOT / "doc" / "model_checks.csv").write_text("\n".join(lines) + "\n")
print("\n".join(lines))
print(f"largest phase move with every hold doubled {worst:.2f} deg (bound {PHASE_BOUND})")
sys.exit(0 if worst < PHASE_BOUND else 1)
