#!/usr/bin/env python3
"""AM/PM, output power and PAE against the degeneration resistor"""

# Generates doc/rsil_sweep.csv and doc/rsil_sweep.png

import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from runs import ROOT, figures, sim  # noqa: E402

CORNERS = ["tt", "ss_hot"]
DEGENERATION = re.compile(r"^(xrdeg[pn] xs[pn] vss vss rsil) w=(\S+)u l=(\S+)u", re.M)
DRAWN = re.compile(r"^RDEG = \(\S+, \S+\)$", re.M)
SHEET, HEAD = 7.0, 4.5


def resistance(width, length):
    """rsil body plus its two heads, in ohm, for w and l in um."""
    return SHEET * length / (width + 0.01) + 2 * HEAD / width


def variant(name, width, length):
    """A copy of the project whose quad has the given degeneration."""
    root = ROOT / "build" / "rsil" / name
    shutil.rmtree(root, ignore_errors=True)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for file in files:
        (root / file).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / file, root / file)
    quad = root / "circuit" / "swale_quad.spice"
    quad.write_text(DEGENERATION.sub(rf"\1 w={width:g}u l={length:g}u", quad.read_text()))
    script = root / "layout" / "swale_quad.py"
    script.write_text(DRAWN.sub(f"RDEG = ({width:g}, {length:g})", script.read_text()))

    # Draw and extract the quad with its new degeneration
    subprocess.run(["make", "extract"], cwd=root, check=True, capture_output=True)
    return root


def measure(point):
    name, width, length = point
    folder = sim("signoff/swale.toml", ["pout", "ampm"], ",".join(CORNERS), root=variant(name, width, length))
    return name, {corner: figures(folder / "pout" / corner) | figures(folder / "ampm" / corner) for corner in CORNERS}


# Sweep from the least rsil the drawing holds (the value drawn) to about 2 and 4 ohm
points = [("least", 20.0, 0.5), ("middle", 20.0, 4.4), ("most", 20.0, 9.39)]

with ThreadPoolExecutor(max_workers=len(points)) as pool:
    results = dict(pool.map(measure, points))

# Write the table
lines = ["Degeneration,Ohm,Corner,AM/PM spread (deg),Pout (dBm),PAE (%)"]
for name, point_width, point_length in points:
    for corner in CORNERS:
        values = results[name][corner]
        lines.append(f"{name},{resistance(point_width, point_length):.2f},{corner},{values['spread_deg']:.2f},"
                     f"{values['pout_dbm']:.2f},{values['pae_pct']:.1f}")
(ROOT / "doc" / "rsil_sweep.csv").write_text("\n".join(lines) + "\n")
print("\n".join(lines))

# Plot the sweep
ohms = [resistance(point_width, point_length) for _, point_width, point_length in points]
figure, axes = plt.subplots(1, 3, figsize=(9, 2.8), constrained_layout=True)
for corner, marker in zip(CORNERS, "os"):
    for axis, key, label in zip(axes, ("spread_deg", "pout_dbm", "pae_pct"), ("AM/PM spread (deg)", "Pout (dBm)", "PAE (%)")):
        axis.plot(ohms, [results[name][corner][key] for name, *_ in points], marker=marker, label=corner)
        axis.set_xlabel("rsil (ohm)")
        axis.set_ylabel(label)
        axis.grid(True)
axes[0].legend()
figure.savefig(ROOT / "doc" / "rsil_sweep.png", dpi=80)
