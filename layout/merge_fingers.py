#!/usr/bin/env python3
"""Merge the extracted quad's fingers into units"""

import re
import sys
from collections import defaultdict
from pathlib import Path

UNIT_FINGERS = 4
UNIT_W = 10e-6
GROUND = "vss"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(RuntimeError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([munpf]?)", text)
    if not match:
        raise MergeError(f"can't read {text!r} as a number")
    return float(match[1]) * SCALE[match[2]]


def merge(lines):
    """Lines of a flat extracted subcircuit with every hv finger folded into units of UNIT_FINGERS."""
    groups = defaultdict(lambda: {"fingers": 0, "width": 0.0, "length": None, "area": defaultdict(float),
                                  "perimeter": defaultdict(float), "order": None})
    kept, dummies = [], 0
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "xX" and "sg13_hv_nmos" in words):
            kept.append(line)
            continue
        model = words.index("sg13_hv_nmos")
        if model != 5:
            raise MergeError(f"expected four nets before the model in {line.strip()!r}")
        drain, gate, source, bulk = words[1:5]
        values = dict(word.split("=", 1) for word in words[model + 1:])
        if {drain, gate, source, bulk} == {GROUND}:
            dummies += 1
            continue

        # Group fingers by gate, bulk and the unordered pair of diffusion nets
        group = groups[(gate, bulk, frozenset((drain, source)))]
        group["order"] = group["order"] or (drain, source)
        group["fingers"] += 1
        group["width"] += number(values["w"])
        length = number(values["l"])
        if group["length"] not in (None, length):
            raise MergeError(f"fingers of one device have lengths {group['length']} and {length}")
        group["length"] = length
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] += number(values[area])
            group["perimeter"][net] += number(values[perimeter])

    # Write each group as units of the schematic's size
    devices = []
    for index, ((gate, bulk, _), group) in enumerate(sorted(groups.items(), key=lambda item: sorted(item[1]["order"]))):
        units = group["width"] / UNIT_W
        if abs(units - round(units)) > 1e-6 or group["fingers"] != round(units) * UNIT_FINGERS:
            raise MergeError(f"{group['fingers']} fingers of {group['width'] * 1e6:.4g} um in all do not make whole units")
        units = round(units)
        drain, source = group["order"]
        devices.append(f"xunit{index} {drain} {gate} {source} {bulk} sg13_hv_nmos w={UNIT_W * 1e6:g}u "
                       f"l={group['length'] * 1e6:g}u ng={UNIT_FINGERS} m={units} "
                       f"ad={group['area'][drain] / units:.6g} as={group['area'][source] / units:.6g} "
                       f"pd={group['perimeter'][drain] / units:.6g} ps={group['perimeter'][source] / units:.6g}\n")
    if not devices:
        raise MergeError("no hv devices to merge")
    at = next(index for index, line in enumerate(kept) if line.lower().startswith(".subckt")) + 1
    print(f"merged into {len(devices)} devices, {dummies} dummy fingers dropped")
    return kept[:at] + devices + kept[at:]


def main(source, target):
    lines = Path(source).read_text().splitlines(keepends=True)
    Path(target).write_text(f"* merged from {source} by layout/merge_fingers.py\n" + "".join(merge(lines)))
    print(f"wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
