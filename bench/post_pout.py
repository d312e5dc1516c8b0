#!/usr/bin/env python3
"""pout figures"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from swale import measure, netlist, phase  # noqa: E402

DRAIN_COILS = {"dp": ("xfeedp", "xarmp"), "dn": ("xfeedn", "xarmn")}


def stage(deck, record, frequency):
    """Output, supply and drain figures of a run at one input frequency."""
    print(f"reading {record}")
    waves = phase.read(record)
    scope = netlist.Scope(deck)
    time = waves.time

    # Fit the output over the last 20 cycles
    output = phase.fit(time, waves["v(out)"], frequency=frequency, cycles=20)
    pout_w = output.amplitude**2 / 100

    # Sum the supplies
    penv = measure.source_power(time, waves["v(envsrc)"], waves["i(venv)"], output)
    pvdd = measure.source_power(time, waves["v(vdd)"], waves["i(vdd)"], output)

    # Take the drain power from the load network's coil currents
    pdrain = pquad = 0.0
    for drain, coils in DRAIN_COILS.items():
        voltage = measure.node(waves, scope.net("swale_quad", drain))
        current = sum(measure.coil_current(waves, scope, "swale_load", coil) for coil in coils)
        pdrain += measure.ac_power(time, voltage, current, output)
        pquad -= measure.mean_over(time, voltage, output) * measure.mean_over(time, current, output)

    # Find the worst terminal pair over the whole run
    vpair, where = measure.pair_stress(waves, scope.devices("swale_quad", "sg13_hv_nmos"))
    print(f"largest quad terminal pair: {where}")
    return dict(pout_dbm=phase.power_dbm(output), pae_pct=100 * (pout_w - 1e-3) / (penv + pvdd),
                pdc_mw=1e3 * (penv + pvdd), penv_mw=1e3 * penv, pvdd_mw=1e3 * pvdd, pdrain_mw=1e3 * pdrain,
                drain_eff_pct=100 * pdrain / pquad, network_loss_db=10 * math.log10(pdrain / pout_w),
                vpair_v=vpair)


if __name__ == "__main__":
    measure.report(**stage(ROOT / "bench" / "pout.sp", measure.run_folder() / "pout.dat", measure.F0))
