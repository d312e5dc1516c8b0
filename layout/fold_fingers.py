#!/usr/bin/env python3
"""Fold the extracted quad's fingers"""

import re
import sys
from collections import Counter
from pathlib import Path

MOS = re.compile(r"sg13_hv_nmos|sg13_lv_nmos|sg13_hv_pmos|sg13_lv_pmos")


class FoldError(RuntimeError):
    pass


def finger(words):
    """Nets, model and parameters of a transistor line, or None for any other line."""
    if not (words and words[0][0] in "xX" and len(words) > 5 and MOS.fullmatch(words[5])):
        return None
    parameters = tuple(words[6:])
    if any("=" not in word for word in parameters):
        raise FoldError(f"can't read the parameters of {' '.join(words)!r}")
    if any(word.lower().startswith("m=") for word in parameters):
        raise FoldError(f"{words[0]} already carries m=, which the fold would multiply")
    return tuple(words[1:6]) + parameters


def fold(lines):
    """Lines of a flat extracted subcircuit with identical fingers written once, with m= their count.

    Fingers are identical when their nets, model and every parameter, as written, are the same,
    so each copy keeps its own gate resistance, junction areas and pre_layout.
    """
    counts, kept = Counter(), []
    for line in lines:
        key = finger(line.split())
        if key is None:
            kept.append(line)
        else:
            counts[key] += 1
    if not counts:
        raise FoldError("no transistors to fold")

    # Write each group after the subcircuit line, in a fixed order
    devices = [f"xfold{index} {' '.join(key)} m={count}\n" for index, (key, count) in enumerate(sorted(counts.items()))]
    starts = [index for index, line in enumerate(kept) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise FoldError(f"expected one subcircuit, found {len(starts)}")
    folded = kept[:starts[0] + 1] + devices + kept[starts[0] + 1:]
    check(lines, folded)
    print(f"folded {sum(counts.values())} fingers into {len(devices)} devices")
    return folded


def unfold(lines):
    """Every finger of a folded netlist, m= expanded, and every other line as it is."""
    fingers, others = Counter(), []
    for line in lines:
        words = line.split()
        copies = [word for word in words if word.lower().startswith("m=")]
        key = finger([word for word in words if word not in copies])
        if key is None:
            others.append(line.strip())
            continue
        if len(copies) > 1 or not all(copy[2:].isdigit() for copy in copies):
            raise FoldError(f"a device needs at most one whole m=, got {line.strip()!r}")
        fingers[key] += int(copies[0][2:]) if copies else 1
    return fingers, others


def check(original, folded):
    """Refuse a fold that drops, adds or changes any finger, parameter or other line."""
    before, others_before = unfold(original)
    after, others_after = unfold(folded)
    if before != after:
        lost, gained = before - after, after - before
        raise FoldError(f"the fold changed the fingers: {sum(lost.values())} lost, {sum(gained.values())} gained, "
                        f"for example {' '.join(next(iter(lost or gained)))!r}")
    if [line for line in others_before if not line.startswith("*")] != \
       [line for line in others_after if not line.startswith("*")]:
        raise FoldError("the fold changed a line that is not a transistor")


def main(source, target):
    lines = Path(source).read_text().splitlines(keepends=True)
    folded = fold(lines)
    Path(target).write_text(f"* folded from {source} by layout/fold_fingers.py\n" + "".join(folded))
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fold_fingers.py EXTRACTED FOLDED")
    main(*sys.argv[1:3])
