"""The extracted core with the gm ground line's estimate, for the mismatch image bench."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ground_line  # noqa: E402

CASE = Path(__file__).parent / "cases" / "core_ground_line.spice"
ESTIMATE = {"mixer_ohm": 0.5, "branches": {"I": {"line_ohm": 2.0}, "Q": {"line_ohm": 3.5}}}


def terminals(text):
    return {words[0]: words[1:5] for words in (line.split() for line in text.splitlines()) if words and words[0][0] == "X"}


def test_branches_add_the_mixer_and_their_own_line():
    # unequal branches, so that a swapped channel shows
    assert ground_line.branch_ohms(ESTIMATE) == {"I": pytest.approx(2.5), "Q": pytest.approx(4.0)}


def test_each_mixer_returns_on_its_own_node():
    text = ground_line.split(CASE.read_text(), ground_line.branch_ohms(ESTIMATE))
    found = terminals(text)
    assert found["X1"] == ["xmixi_gmp", "xmixi_rfp_g", "vssg_i", "VSS"]
    assert found["X2"] == ["vssg_i", "xmixi_rfn_g", "xmixi_gmn", "VSS"]
    assert found["X3"][2] == "vssg_i"
    assert [found[name][2] for name in ("X4", "X5", "X6")] == ["vssg_q"] * 3
    # the switch, the bleed, the shared diode and the TIA keep their nets, the bulk stays on VSS
    assert found["X7"] == ["xmixi_gmp", "xmixi_lop_g", "ITPI", "VSS"]
    assert found["X8"][2] == "xmixi_vh"
    assert found["X9"] == ["IB_MIX", "IB_MIX", "VSS", "VSS"]
    assert found["X10"][2] == "VSS"
    lines = text.splitlines()
    assert "Rline_i vssg_i VSS 2.5000" in lines
    assert "Rline_q vssg_q VSS 4.0000" in lines
    assert lines.index("Rline_q vssg_q VSS 4.0000") < lines.index(".ends iq_core")


def test_a_missing_device_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("X5 "))
    with pytest.raises(ValueError, match="moved"):
        ground_line.split(text, {"I": 1.0, "Q": 1.0})


def test_a_garbled_estimate_fails():
    with pytest.raises(ValueError):
        ground_line.branch_ohms({"mixer_ohm": 0.5, "branches": {"I": {"line_ohm": 2.0}}})
    with pytest.raises(ValueError):
        ground_line.branch_ohms({"mixer_ohm": "two", "branches": ESTIMATE["branches"]})


def test_a_netlist_without_its_end_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith(".ends"))
    with pytest.raises(ValueError, match=".ends"):
        ground_line.split(text, {"I": 1.0, "Q": 1.0})
