"""Tests of the finger merge of the extracted quad"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CASE = ROOT / "tests" / "cases" / "finger_pair.spice"


def devices(lines):
    return [line.split() for line in lines if "sg13_hv_nmos" in line]


def test_fingers_fold_into_units_with_their_areas():
    merged = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    found = {tuple(sorted((words[1], words[3]))): words for words in devices(merged)}
    assert set(found) == {("d", "vss"), ("d", "s")}
    low = dict(word.split("=") for word in found[("d", "vss")][6:])
    assert low["m"] == "1" and low["w"] == "10u" and low["ng"] == "4"
    drain = "ad" if found[("d", "vss")][1] == "d" else "as"
    assert float(low[drain]) == pytest.approx(4 * 0.475e-12)
    assert float(low["as" if drain == "ad" else "ad"]) == pytest.approx((0.85 + 0.475 + 0.475 + 0.85) * 1e-12)
    wide = dict(word.split("=") for word in found[("d", "s")][6:])
    assert wide["m"] == "1"


def test_dummies_go_and_everything_else_stays():
    merged = merge_fingers.merge(CASE.read_text().splitlines(keepends=True))
    text = "".join(merged)
    assert len(devices(merged)) == 2
    assert "vss vss vss vss" not in text
    assert "X7 g s cap_cmim" in text and "Cw0 d vss 5.9e-14" in text
    assert merged[0].startswith("*") and merged[1].startswith(".subckt")


def test_fingers_that_make_no_whole_unit_fail():
    lines = [line for line in CASE.read_text().splitlines(keepends=True) if not line.startswith("X3 ")]
    with pytest.raises(merge_fingers.MergeError, match="whole units"):
        merge_fingers.merge(lines)


def test_garbled_or_empty_netlists_fail():
    lines = CASE.read_text().splitlines(keepends=True)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([line.replace("w=2.5u", "w=2.5q") for line in lines])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([line.replace("l=0.45u", "l=0.5u", 1) if line.startswith("X0") else line for line in lines])
    with pytest.raises(merge_fingers.MergeError, match="no hv devices"):
        merge_fingers.merge([line for line in lines if "sg13_hv_nmos" not in line])
