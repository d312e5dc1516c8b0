"""Stage figures from bench waveforms"""

import itertools
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import phase

F0 = 8.4e9

# Quad devices by terminal nets (d, g, s, b), named inside the swale_pa instance
QUAD_DEVICES = {
    "xinjp": ("dp", "gp", "0", "0"),
    "xinjn": ("dn", "gn", "0", "0"),
    "xcrsp": ("dp", "xquad.xgp", "xquad.xsp", "0"),
    "xcrsn": ("dn", "xquad.xgn", "xquad.xsn", "0"),
}


def run_folder():
    """The bench's run folder: SIGNOFF_DIR, or the first argument when run by hand."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        raise phase.MeasurementError("no run folder: set SIGNOFF_DIR or give it as the first argument")
    return Path(folder)


def condition(name, default):
    """A bench condition that signoff passes as SIGNOFF_<NAME>, or its default by hand."""
    return float(os.environ.get(f"SIGNOFF_{name.upper()}", default))


def within(prefix, net):
    """Name of a net inside an instance, with ground left as it is."""
    return net if net == "0" else f"{prefix}.{net}"


def quad_devices(prefix="xpa"):
    """(name, terminal nets) of every quad device, the nets named as the bench sees them."""
    return [(name, tuple(within(prefix, net) for net in nets)) for name, nets in QUAD_DEVICES.items()]


def node(waves, net):
    """Voltage of a net, zero for ground."""
    return np.zeros_like(waves.time) if net == "0" else waves[f"v({net})"]


def coil_current(waves, coil):
    """Current from terminal a to terminal b of a coil instance, from its inductor and shunt resistor."""
    return waves[f"l.{coil}.lcoil#branch"] + waves[f"@r.{coil}.rshunt[i]"]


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


def switching(time, gate, drain, threshold, tone):
    """Drain voltage at the gate's rising crossings of threshold, as a share of the drain peak, and the gate's duty.

    Both are taken over the tone's whole cycles. The drain share is the mean over the crossings.
    """
    points = 16 * tone.cycles * phase.POINTS_PER_CYCLE
    _, gate_samples = phase.resample(time, gate, tone.start, tone.stop, points)
    _, drain_samples = phase.resample(time, drain, tone.start, tone.stop, points)
    above = gate_samples > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size == 0:
        raise phase.MeasurementError(f"the gate never rises through {threshold:.3g} V between {tone.start:.6g} and {tone.stop:.6g} s")
    share = (threshold - gate_samples[rising]) / (gate_samples[rising + 1] - gate_samples[rising])
    at_turn_on = drain_samples[rising] + share * (drain_samples[rising + 1] - drain_samples[rising])
    return float(np.mean(at_turn_on) / np.max(drain_samples)), float(np.mean(above))


def loop_gain(frequency, g_on, b_on, g_off):
    """Loop gain 1 - G_on / G_off of a cross-coupled pair from the odd-mode admittance with the pair on and off.

    Returns the gain at every frequency and a list of (frequency, gain) at each rising zero crossing
    of the susceptance with the pair on, which is where the stage can oscillate.
    """
    frequency, g_on, b_on, g_off = (np.asarray(values, dtype=float) for values in (frequency, g_on, b_on, g_off))
    if not (frequency.ndim == 1 and frequency.size >= 3 and g_on.shape == b_on.shape == g_off.shape == frequency.shape):
        raise phase.MeasurementError("loop gain needs equal sweeps of frequency, G_on, B_on and G_off")
    if not np.all(np.diff(frequency) > 0):
        raise phase.MeasurementError("the frequency sweep does not increase")
    if not np.all(g_off > 0):
        raise phase.MeasurementError("the tank with the pair off has a conductance that is not positive")
    gain = 1 - g_on / g_off
    rising = np.flatnonzero((b_on[:-1] < 0) & (b_on[1:] >= 0))
    crossings = []
    for index in rising:
        share = -b_on[index] / (b_on[index + 1] - b_on[index])
        crossings.append((float(frequency[index] + share * (frequency[index + 1] - frequency[index])),
                          float(gain[index] + share * (gain[index + 1] - gain[index]))))
    return gain, crossings


def lock_range(frequencies, angles):
    """Lock range from the slope of the locking angle against the input frequency.

    Adler's equation, sin(angle - offset) = (f - f_free) / f_L, has a slope of 1 / (f_L cos(angle - offset)),
    so the slope gives f_L to within the cosine of the locking angle (13 % at 30 degrees).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    radians = np.radians(np.asarray(angles, dtype=float))
    if frequencies.ndim != 1 or frequencies.size < 2 or radians.shape != frequencies.shape:
        raise phase.MeasurementError("the lock range needs locking angles at two or more frequencies")
    if not np.all(np.isfinite(radians)) or np.unique(frequencies).size != frequencies.size:
        raise phase.MeasurementError("locking angles must be finite and taken at different frequencies")
    slope = np.polyfit(frequencies, radians, 1)[0]
    if not slope > 0:
        raise phase.MeasurementError(f"the locking angle falls or stays flat with frequency ({slope:.3g} rad/Hz), so it is not locked")
    return float(1 / slope)


def time_constant(time, values, frequency, start, end, floor=1e-3):
    """Time for the per-cycle mean of a node to come within 1/e of its final value after start.

    The final value is the mean of the last 20 cycles before end. A node that never strays from it by
    more than floor (volts) has no time constant and reads zero.
    """
    cycles = math.floor((end - start) * frequency)
    if cycles < 40:
        raise phase.MeasurementError(f"{cycles} cycles from {start:.6g} to {end:.6g} s, too few to take a time constant")
    grid, samples = phase.resample(time, values, end - cycles / frequency, end, cycles * phase.POINTS_PER_CYCLE)
    means = samples.reshape(cycles, phase.POINTS_PER_CYCLE).mean(axis=1)
    deviation = np.abs(means - means[-20:].mean())
    if deviation.max() <= floor:
        return 0.0
    outside = np.flatnonzero(deviation > deviation.max() / math.e)
    return float((outside[-1] + 1) / frequency)
