#!/usr/bin/env python3
"""Shortest bench of each block at the crossings of the specification's ranges"""

# Generates doc/crossings.csv

from runs import ROOT, RunError, figures, sim

CORNERS = ["ss_cold_bcs", "ff_hot_low", "tt_res_wcs_cap_bcs", "tt_res_bcs_cap_wcs"]
BENCHES = {
    "startup": ("bias", ["iref_ua"], "_tramp_1e-08"),
    "driver": ("driver", ["pdrv_mw", "gate_swing_v", "gate_low_v", "lv_pair_v"], ""),
    "loopgain": ("quad", ["gain_84", "fcross_ghz", "modes"], ""),
    "osc": ("quad and load", ["pout_dbm", "fosc_ghz"], ""),
    "pout": ("whole stage", ["pout_dbm", "pae_pct", "vpair_v"], ""),
}

# Run every bench at every crossing in one call
folder = sim("design/crossings.toml", list(BENCHES), ",".join(CORNERS))

# Tabulate the figures, failures included
lines = ["Corner,Block,Bench,Figures"]
for corner in CORNERS:
    for bench, (block, names, condition) in BENCHES.items():
        try:
            values = figures(folder / bench / f"{corner}{condition}")
            text = ", ".join(f"{name} {values[name]:.4g}" for name in names)
        except (RunError, KeyError) as error:
            text = f"failed: {error}"
        lines.append(f'{corner},{block},{bench},"{text}"')
(ROOT / "doc" / "crossings.csv").write_text("\n".join(lines) + "\n")
print("\n".join(lines))
