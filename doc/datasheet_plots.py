#!/usr/bin/env python3
"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import model, phase  # noqa: E402

# The tt model bench of signoff run, or of signoff sim signoff/swale.toml model --corner tt
RUNS_TRIED = [ROOT / "build/signoff/swale/spec/model/tt", ROOT / "build/signoff/swale.sim.model/spec/model/tt"]
RUNS = {"low": model.LOW, "carrier": model.CARRIER, "high": model.HIGH}


def pae_per_level(path, frequency, levels):
    """Output power and PAE at the end of each plateau of a block record, 0 dBm available input."""
    waves = phase.read(path)
    time = waves.time
    spans = model.plateaus(time, waves["v(envsrc)"], levels)
    powers, efficiencies = [], []
    for _, end in spans:
        out = phase.fit(time, waves["v(out)"], frequency, model.CYCLES, end)
        window = (time >= out.start) & (time <= out.stop)
        supply = -np.mean((waves["v(envsrc)"] * waves["i(venv)"] + waves["v(vdd)"] * waves["i(vdd)"])[window])
        watts = 10 ** (phase.power_dbm(out) / 10) * 1e-3
        powers.append(phase.power_dbm(out))
        efficiencies.append(100 * (watts - 1e-3) / supply)
    return np.array(powers), np.array(efficiencies)


def save(figure, name):
    """Lay out, label with its source and write a plot into doc/."""
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.01, 0.005, f"doc/datasheet_plots.py, model bench in {source}, extracted quad",
                fontsize=6, color="0.4")
    figure.savefig(ROOT / "doc" / name, dpi=110)


# Take the folder given, or else the first tt model bench found
if len(sys.argv) > 1:
    run = Path(sys.argv[1]).resolve()
else:
    found = [folder for folder in RUNS_TRIED if (folder / "low" / "block.dat").is_file()]
    if not found:
        sys.exit("no tt model bench records in " + " or ".join(str(folder) for folder in RUNS_TRIED) +
                 "; run signoff, or give the folder that holds low/, carrier/ and high/")
    run = found[0]
for name in RUNS:
    if not (run / name / "block.dat").is_file():
        sys.exit(f"{run} holds no {name}/block.dat, so it is not a model bench run folder")
source = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
print(f"reading the model bench's records in {run}")
carrier_levels = model.LEVELS[:6]
blocks = {name: model.read_block(run / name / "block.dat", frequency, model.LEVELS if name != "carrier" else carrier_levels)
          for name, frequency in RUNS.items()}
stage = model.predict(blocks["low"], blocks["high"])
fine = np.linspace(0, 0.9, 181)

# Output power and PAE
print("plotting output power and PAE")
powers, efficiencies = pae_per_level(run / "carrier" / "block.dat", model.CARRIER, carrier_levels)
figure, left = plt.subplots(figsize=(5, 3.2))
left.plot(fine, 10 * np.log10(stage.at("amplitude", fine) ** 2 / 100 / 1e-3), color="C0", label="Pout, model")
left.plot(carrier_levels, powers, "o", color="C0", label="Pout, transistors")
left.set_xlabel("envelope (V)")
left.set_ylabel("output power (dBm)")
right = left.twinx()
right.plot(carrier_levels, efficiencies, "s--", color="C1", label="PAE, transistors")
right.set_ylabel("PAE (%)")
figure.legend(loc="upper left", bbox_to_anchor=(0.12, 0.95), fontsize=7)
save(figure, "pout_pae.png")

# AM/AM and AM/PM
print("plotting AM/AM and AM/PM")
figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
top = stage.amplitude[-1]
upper.plot(fine, stage.at("amplitude", fine) / top, color="C0", label="model, 8.4 GHz")
upper.plot(carrier_levels, blocks["carrier"].amplitude / top, "o", color="C0", label="transistors, 8.4 GHz")
upper.set_ylabel("amplitude (relative)")
upper.legend(fontsize=7)
curve = stage.phase(fine)
lower.plot(fine, curve - stage.phase(0.9), color="C0", label="model, 8.4 GHz")
measured = model.readings_unwrapped(blocks["carrier"].phase)
lower.plot(carrier_levels, measured - measured[0], "o", color="C0", label="transistors, 8.4 GHz")
for name, marker in (("low", "v"), ("high", "^")):
    block = blocks[name]
    values = model.readings_unwrapped(block.phase)
    lower.plot(block.envelope, values - values[0], marker, color="0.5", markersize=4,
               label=f"transistors, {block.frequency / 1e9:.1f} GHz")
lower.set_xlabel("envelope (V)")
lower.set_ylabel("phase from 0.9 V (deg)")
lower.legend(fontsize=7)
save(figure, "amam_ampm.png")

# Lock range
print("plotting the lock range")
figure, axis = plt.subplots(figsize=(5, 3.2))
for level, color in ((0.9, "C0"), (0.4, "C2")):
    index = int(np.argmin(np.abs(stage.envelope - level)))
    free, lock, offset = stage.f_free[index], stage.f_lock[index], stage.offset[index]
    frequencies = np.linspace(max(free - lock, 7.9e9), min(free + lock, 8.9e9), 200)
    axis.plot(frequencies / 1e9, model.adler_angle(frequencies, free, lock, offset), color=color,
              label=f"Adler's equation on the gate, {level} V")
    row = list(model.LEVELS).index(level)
    points = [(block.frequency, block.angle[row]) for block in blocks.values() if row < block.angle.size]
    axis.plot(*zip(*[(frequency / 1e9, angle) for frequency, angle in points]), "o", color=color,
              label=f"transistors, {level} V")
axis.set_xlabel("input frequency (GHz)")
axis.set_ylabel("locking angle (degrees)")
axis.legend(fontsize=7)
save(figure, "lock_range.png")
print("wrote doc/pout_pae.png, doc/amam_ampm.png and doc/lock_range.png")
