#!/usr/bin/env python3
"""Self-oscillation from the CI kick and from one a hundred times larger"""

# Generates doc/kick.csv

import sys

from runs import ROOT, RunError, figures, sim

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

folder = sim("signoff/swale.toml", ["osc"], ",".join(CORNERS), "--at", "kick=20m,2")
lines, failed = ["Corner,Kick,Output,Frequency"], False
for corner in CORNERS:
    found = []
    for kick in ("20m", "2.0"):
        try:
            values = figures(folder / "osc" / f"{corner}_kick_{kick}")
            found.append((values["pout_dbm"], values["fosc_ghz"]))
            lines.append(f"{corner},{kick},{values['pout_dbm']:.2f} dBm,{values['fosc_ghz']:.4f} GHz")
        except RunError as error:
            failed = True
            lines.append(f'{corner},{kick},"failed: {error}",')
    if len(found) == 2 and (abs(found[0][0] - found[1][0]) > 0.05 or abs(found[0][1] - found[1][1]) > 1e-3):
        failed = True
        print(f"{corner}: the two kicks settle to different outputs")
(ROOT / "doc" / "kick.csv").write_text("\n".join(lines) + "\n")
print("\n".join(lines))
sys.exit(1 if failed else 0)
