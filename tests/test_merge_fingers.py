"""Finger merging of extracted netlists."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "nmos" in line:
            found[tuple(words[1:5])] = dict(word.split("=") for word in words if "=" in word)
    return found


def test_parallel_fingers_become_one_device():
    print("two fingers each of D1 and D2, one of them written source first")
    text, before, after = merge_fingers.merge(CASE.read_text())
    assert (before, after) == (5, 3)
    found = devices(text)
    first = found[("D1", "G1", "S", "VSS")]
    assert merge_fingers.value(first["w"]) == pytest.approx(4e-6)
    assert first["ng"] == "2"
    assert merge_fingers.value(first["ad"]) == pytest.approx(1.0e-12)
    assert merge_fingers.value(first["as"]) == pytest.approx(0.6e-12)
    assert first["pre_layout"] == "0"
    assert merge_fingers.value(found[("D1", "G2", "D2", "VSS")]["w"]) == pytest.approx(1e-6)


def test_capacitors_and_resistors_kept():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    assert len(re.findall(r"^Cw\d", text, re.M)) == 2
    assert "rppd w=0.5u l=10u" in text


def test_garbled_netlist_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt pair A B\nX0 A B A VSS sg13_lv_nmos w=2q l=0.13u\n.ends pair\n")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt pair A B\nCw0 A B 1f\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_fingers.main(tmp_path / "absent.spice", tmp_path / "out.spice")
