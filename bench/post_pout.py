#!/usr/bin/env python3
"""pout figures"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, phase  # noqa: E402

DRAIN_COILS = {"xpa.dp": ("xpa.xload.xfeedp", "xpa.xload.xarmp"), "xpa.dn": ("xpa.xload.xfeedn", "xpa.xload.xarmn")}
THRESHOLD = 0.7

record = measure.run_folder() / "pout.dat"
print(f"reading {record}")
waves = phase.read(record)
time = waves.time

# Fit the output over the last 20 cycles
output = phase.fit(time, waves["v(out)"], frequency=measure.condition("fin", measure.F0), cycles=20)
pout_w = output.amplitude**2 / 100

# Sum the supplies
penv = measure.source_power(time, waves["v(envsrc)"], waves["i(venv)"], output)
pvdd = measure.source_power(time, waves["v(vdd)"], waves["i(vdd)"], output)

# Take the drain power from the load network's coil currents
pdrain = pquad = 0.0
for drain, coils in DRAIN_COILS.items():
    voltage = measure.node(waves, drain)
    current = sum(measure.coil_current(waves, coil) for coil in coils)
    pdrain += measure.ac_power(time, voltage, current, output)
    pquad -= measure.mean_over(time, voltage, output) * measure.mean_over(time, current, output)

# Find where the injection switch turns on in the drain swing
turn_on, duty = measure.switching(time, waves["v(xpa.gp)"], waves["v(xpa.dp)"], THRESHOLD, output)

# Find the worst terminal pair over the whole run
vpair, where = measure.pair_stress(waves, measure.quad_devices("xpa"))
print(f"largest quad terminal pair: {where}")
measure.report(pout_dbm=phase.power_dbm(output), pae_pct=100 * (pout_w - 1e-3) / (penv + pvdd),
               pdc_mw=1e3 * (penv + pvdd), penv_mw=1e3 * penv, pvdd_mw=1e3 * pvdd, pdrain_mw=1e3 * pdrain,
               drain_eff_pct=100 * pdrain / pquad, network_loss_db=10 * math.log10(pdrain / pout_w),
               turnon_share=turn_on, injection_duty=duty, vpair_v=vpair)
