#!/usr/bin/env python3
"""model bench"""

import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, model  # noqa: E402

DECK = ROOT / "bench" / "model.sp"
STAGE = ROOT / "circuit" / "swale_pa.spice"
# The run at the carrier serves the agreement row, over 0.9 to 0.4 V, unless the bench is given
# carrier_levels = 10 for the whole range.
RUNS = {"low": (model.LOW, len(model.LEVELS)),
        "carrier": (model.CARRIER, int(measure.condition("carrier_levels", 6))),
        "high": (model.HIGH, len(model.LEVELS))}
# Every hold may be scaled, to check the readings settled
SCALE = measure.condition("hold_scale", 1)
if RUNS["carrier"][1] not in (6, len(model.LEVELS)):
    raise model.ModelError(f"carrier_levels must be 6 or {len(model.LEVELS)}, got {RUNS['carrier'][1]}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise model.ModelError(f"{name} is not set; run this bench through signoff")
    return Path(value)


def stage_subcircuit():
    """The swale_pa subcircuit alone, since signoff gives the four blocks."""
    text = STAGE.read_text()
    found = re.search(r"^\.subckt swale_pa .*?^\.ends swale_pa\s*$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise model.ModelError(f"{STAGE} holds no swale_pa subcircuit")
    return found.group(0) + "\n"


def simulate(name, frequency, levels, folder, header, netlist, stage):
    """Run the model deck at one input frequency in its own folder, and return the record and CPU time."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(header, run / "header.spice")
    shutil.copy(netlist, run / "cells.spice")
    (run / "stage.spice").write_text(stage)
    (run / "condition.spice").write_text(f".param fin={frequency:.6g} levels={levels} scale={SCALE:g}\n")
    shutil.copy(DECK, run / "model.sp")
    with open(run / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise model.ModelError(f"ngspice failed at {frequency / 1e9:.4g} GHz; see {run / 'run.log'}")
    seconds = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", text)
    if not seconds:
        raise model.ModelError(f"no analysis time in {run / 'run.log'}, so the run did not finish")
    return run / "block.dat", float(seconds.group(1))


def print_seed(seed, evm_db):
    """Print the EVM of one seed's record as soon as it is taken."""
    print(f"EVM of the OFDM record of seed {seed}: {evm_db:.2f} dB", flush=True)


folder = environment("SIGNOFF_DIR")
header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
stage_text = stage_subcircuit()

# Simulate the three locked runs side by side
print(f"simulating at {', '.join(f'{frequency / 1e9:.4g}' for frequency, _ in RUNS.values())} GHz in {folder}", flush=True)
began = time.time()
with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
    jobs = {name: pool.submit(simulate, name, frequency, levels, folder, header, netlist, stage_text)
            for name, (frequency, levels) in RUNS.items()}
    results = {name: job.result() for name, job in jobs.items()}
cpu = sum(seconds for _, seconds in results.values())
print(f"ngspice took {cpu:.1f} CPU seconds, {time.time() - began:.1f} s of wall time", flush=True)

# Read the settled curves
python_began = time.process_time()
blocks = {}
for name, (frequency, levels) in RUNS.items():
    blocks[name] = model.read_block(results[name][0], frequency, model.LEVELS[:levels])
    block = blocks[name]
    print(f"{frequency / 1e9:.4g} GHz: largest move in a run twice as long {block.settle_deg:.3f} deg, "
          f"{block.settle_db:.4f} dB")
stage = model.predict(blocks["low"], blocks["high"])

# Print the curves
print("Adler's equation fitted on the gate voltage gives a gate-referred centre and bandwidth, and the lock range "
      "from the slope at 8.4 GHz, in GHz")
print("  envelope  amplitude    phase   centre  bandwidth   slope  offset  amp_tau    memory      memory_tau")
for index, level in enumerate(stage.envelope):
    print(f"  {level:5.2f} V  {stage.amplitude[index]:7.4f} V  {float(stage.phase(level)):7.2f}  "
          f"{stage.f_free[index] / 1e9:7.3f}  {stage.f_lock[index] / 1e9:7.3f}  "
          f"{float(stage.slope_range(level)) / 1e9:7.3f}  {stage.offset[index]:6.1f}  "
          f"{1e9 * stage.amplitude_tau[index]:6.3f}  {stage.memory_gain[index]:7.2f} deg/V  {1e9 * stage.memory_tau[index]:6.3f} ns")

# Compare with the transistors at the carrier
carrier = blocks["carrier"]
ampm_error = model.ampm_error(stage, carrier)
ampm_error_low = model.ampm_error(stage, carrier, lowest=0.0, highest=0.4) if carrier.envelope.min() < 0.4 else None
step_error = model.step_error(stage, carrier)

if ampm_error_low is not None:
    measure.report(ampm_error_low_deg=ampm_error_low)

# Carry the OFDM record of each seed through table and stage
evm_began = time.process_time()
transmission = model.evm(stage, log=print_seed)
evm_seconds = time.process_time() - evm_began
print(f"worst record is seed {transmission.seed} at {transmission.evm_db:.2f} dB, and the budget terms and shares "
      "below 0.4 V are taken from it")
for term, value in transmission.terms.items():
    print(f"EVM with only the {term} term: {value:.2f} dB")
print(f"Python took {time.process_time() - python_began:.1f} CPU seconds, {evm_seconds:.1f} of them for the EVM "
      f"over {len(transmission.seeds)} seeds")

measure.report(
    evm_db=transmission.evm_db,
    **{f"evm_{term}_db": value for term, value in transmission.terms.items()},
    below_04_samples_pct=100 * transmission.share_samples,
    below_04_energy_pct=100 * transmission.share_energy,
    ampm_error_deg=ampm_error,
    step_error_deg=step_error,
    evm_worst_seed=transmission.seed,
    **model.adler_figures(stage, (0.4, 0.9)),
    cpu_s=cpu,
)
