"""Parsing of the IIP3 sweep's signoff output."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import iip3_sweep  # noqa: E402


def test_figures_and_failures_by_corner_and_level():
    print("one good run, one failed run, one unrelated line")
    text = ("iip3 tt ptone=-50: tone_dbm=-50, if_3mhz_mv=17.6, iip3_dbm=-15.20\n"
            "iip3 slow_hot ptone=-40: ngspice: Error: timestep too small\n"
            "row iip3_code0, met on the schematic: -15.2 dBm\n")
    results = iip3_sweep.parse(text)
    assert results[("tt", -50.0)] == (-15.2, "")
    assert results[("slow_hot", -40.0)][0] is None
    assert "timestep" in results[("slow_hot", -40.0)][1]
    assert len(results) == 2


def test_garbled_output_gives_nothing():
    assert iip3_sweep.parse("iip3 tt ptone=abc: iip3_dbm=1\nnonsense") == {}
