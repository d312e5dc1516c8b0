"""Tests of the finger fold of the extracted quad"""

import importlib.util
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("fold_fingers", ROOT / "layout" / "fold_fingers.py")
fold_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fold_fingers)

CASE = ROOT / "tests" / "cases" / "finger_pair.spice"


def case():
    return CASE.read_text().splitlines(keepends=True)


def fingers(lines):
    """Every transistor as (nets, model, parameters), each copy of an m= device counted."""
    found = Counter()
    for line in lines:
        words = line.split()
        if "sg13_hv_nmos" not in words:
            continue
        copies = 1
        parameters = {}
        for word in words[6:]:
            name, value = word.split("=", 1)
            if name == "m":
                copies = int(value)
            else:
                parameters[name] = value
        found[(tuple(words[1:6]), tuple(sorted(parameters.items())))] += copies
    return found


def test_identical_fingers_fold_into_one_device():
    folded = fold_fingers.fold(case())
    devices = [line.split() for line in folded if "sg13_hv_nmos" in line]
    counts = sorted(int(word[2:]) for words in devices for word in words if word.startswith("m="))
    print(f"{len(devices)} devices with m = {counts}")
    assert len(devices) == 7
    assert counts == [1, 1, 1, 1, 1, 2, 2]


def test_every_finger_keeps_every_parameter():
    folded = fold_fingers.fold(case())
    assert fingers(folded) == fingers(case())
    assert sum(fingers(folded).values()) == 9
    for line in folded:
        if "sg13_hv_nmos" in line:
            assert "pre_layout=0" in line.split()


def test_other_lines_stay_as_they_are():
    folded = "".join(fold_fingers.fold(case()))
    assert "X7 g s cap_cmim l=10u w=10u" in folded
    assert "Cw0 d vss 5.9e-14" in folded
    assert folded.splitlines()[1].startswith(".subckt pair")


@pytest.mark.parametrize("change", [
    ("pre_layout=0", ""),
    ("pre_layout=0", "pre_layout=1"),
    ("ad=0.475p", "ad=0.85p"),
    ("l=0.45u", "l=0.5u"),
    ("m=2", "m=3"),
])
def test_a_fold_that_drops_or_changes_a_parameter_is_refused(change):
    old, new = change
    folded = fold_fingers.fold(case())
    at = next(index for index, line in enumerate(folded) if old in line and "sg13_hv_nmos" in line)
    tampered = folded[:at] + [folded[at].replace(old, new, 1)] + folded[at + 1:]
    assert fingers(tampered) != fingers(case())
    with pytest.raises(fold_fingers.FoldError, match="changed the fingers"):
        fold_fingers.check(case(), tampered)


def test_a_fold_that_drops_a_capacitor_is_refused():
    folded = fold_fingers.fold(case())
    with pytest.raises(fold_fingers.FoldError, match="not a transistor"):
        fold_fingers.check(case(), [line for line in folded if not line.startswith("Cw0")])


def test_garbled_or_empty_netlists_fail():
    with pytest.raises(fold_fingers.FoldError, match="no transistors"):
        fold_fingers.fold([line for line in case() if "sg13_hv_nmos" not in line])
    with pytest.raises(fold_fingers.FoldError, match="parameters"):
        fold_fingers.fold([line.replace("w=2.5u", "w 2.5u") for line in case()])
    with pytest.raises(fold_fingers.FoldError, match="already carries m="):
        fold_fingers.fold([line.replace("w=2.5u", "w=2.5u m=2", 1) if line.startswith("X0") else line for line in case()])
    with pytest.raises(fold_fingers.FoldError, match="one subcircuit"):
        fold_fingers.fold([line for line in case() if not line.startswith(".subckt")])
