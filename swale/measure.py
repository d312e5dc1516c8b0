"""Stage figures from bench waveforms"""

import itertools
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import netlist, phase

F0 = 8.4e9
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def number(word):
    """Value of a SPICE number such as 0.66n."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.strip().lower())
    if not match:
        raise phase.MeasurementError(f"can't read {word!r} as a number")
    return float(match[1]) * UNITS[match[2] or ""]


def run_folder():
    """The bench's run folder: SIGNOFF_DIR, or the first argument when run by hand."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise phase.MeasurementError("no run folder: set SIGNOFF_DIR or give it as the first argument")
    return Path(folder)


def condition(name, default):
    """A bench condition that signoff passes as SIGNOFF_<NAME>, or its default by hand."""
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def node(waves, net):
    """Voltage of a top-level net, zero for ground."""
    name = netlist.vector(net)
    return np.zeros_like(waves.time) if name is None else waves[name]


def pair_stress(waves, devices, start=None):
    """Largest voltage across any of the six terminal pairs of any device, from start to the end."""
    window = waves.time >= (waves.time[0] if start is None else start)
    worst, where = None, None
    for name, nets in devices:
        for first, second in itertools.combinations(range(4), 2):
            across = float(np.max(np.abs(node(waves, nets[first]) - node(waves, nets[second]))[window]))
            if worst is None or across > worst:
                worst, where = across, f"{name} {'dgsb'[first]}{'dgsb'[second]}"
    if worst is None:
        raise phase.MeasurementError("no devices to take the terminal-pair voltage of")
    return worst, where


def coil_current(waves, scope, block, coil):
    """Current from terminal a to terminal b of a coil instance, from its inner node and the coil model."""
    found = [one for one in scope.cell(block).instances if one.name == coil and one.model == "coil"]
    if len(found) != 1:
        raise phase.MeasurementError(f"{block} has no coil {coil}")
    inductance = number(found[0].parameters["l"])
    series = 2 * math.pi * F0 * inductance / 30
    shunt = 15 * 2 * math.pi * F0 * inductance
    a, b = (node(waves, scope.net(block, net)) for net in found[0].nodes)
    middle = waves[f"v({scope.net(block, coil + '.mid')})"]
    return (middle - b) / series + (a - b) / shunt


def mean_over(time, values, tone):
    """Average over the whole cycles of a fitted tone."""
    _, samples = phase.resample(time, values, tone.start, tone.stop, tone.cycles * phase.POINTS_PER_CYCLE)
    return float(np.mean(samples))


def ac_power(time, voltage, current, tone):
    """Power carried by the AC parts of a voltage and a current, over the tone's cycles."""
    return mean_over(time, voltage * current, tone) - mean_over(time, voltage, tone) * mean_over(time, current, tone)


def source_power(time, voltage, current, tone):
    """Power delivered by an ngspice voltage source, whose current is positive into its + terminal."""
    return -mean_over(time, voltage * current, tone)


def report(**figures):
    """Print figures as name = value, the form the benches are judged on."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise phase.MeasurementError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
