"""IIP3 sweep: parsing, slopes and the quoted figure."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import iip3_sweep  # noqa: E402

LEVELS = (-55, -50, -45, -40, -35, -30)


def output(corner, levels, tone, product, intercept):
    """signoff sim lines of one corner from the tone and product level in dBV and the IIP3, each a function of level."""
    return "".join(f"iip3 {corner} ptone={level}: tone_dbm={level}, if_+6mhz_mv=1.5, if_6mhz_dbv={tone(level):.4f}, "
                   f"if_10mhz_dbv={product(level):.4f}, if_pole_mhz=9.8, iip3_dbm={intercept(level):.2f}\n"
                   for level in levels)


def cubic(level):
    return 3 * level + 50


def floored(level):
    """The cubic product with a floor 60 dB under the tone added in power."""
    return 10 * math.log10(10 ** (cubic(level) / 10) + 10 ** ((level - 40) / 10))


def rows_of(text, levels=LEVELS, corner="tt"):
    return iip3_sweep.corner_rows(corner, levels, iip3_sweep.parse(text))


def test_figures_and_failures_by_corner_and_level():
    print("one good run, one failed run, one unrelated line")
    text = ("iip3 tt ptone=-50: tone_dbm=-50, if_+2mhz_mv=17.6, if_6mhz_dbv=-35.1, if_10mhz_dbv=-101.5, iip3_dbm=-15.20\n"
            "iip3 slow_hot ptone=-40: ngspice: Error: timestep too small\n"
            "row iip3_code0, met on the schematic: -15.2 dBm\n")
    results = iip3_sweep.parse(text)
    figures, failure = results[("tt", -50.0)]
    assert failure == ""
    assert figures["iip3_dbm"] == -15.2
    assert figures["if_10mhz_dbv"] == -101.5
    assert figures["if_+2mhz_mv"] == 17.6
    assert results[("slow_hot", -40.0)][0] == {}
    assert "timestep" in results[("slow_hot", -40.0)][1]
    assert len(results) == 2


def test_pure_cubic_has_slope_three():
    print("tone with 20 dB of gain, product 3P + 50 dBV: every slope 3 and the IIP3 is -15 dBm")
    rows = rows_of(output("tt", LEVELS, lambda level: level + 20, cubic, lambda level: -15))
    for row in rows[:-1]:
        assert float(row["slope"]) == pytest.approx(3.0, abs=1e-3)
        assert float(row["tone_slope"]) == pytest.approx(1.0, abs=1e-3)
        assert float(row["compression_db"]) == pytest.approx(0.0, abs=1e-3)
        assert row["flag"] == ""
    assert rows[0]["slope_pair"] == "-55 to -50"
    assert rows[-1]["slope"] == "" and "no level above" in rows[-1]["flag"]
    value, levels = iip3_sweep.quote(rows)
    assert value == pytest.approx(-15.0)
    assert levels == ["-55", "-50", "-45", "-40", "-35"]


def test_floor_at_low_levels_is_flagged():
    print("a floor 60 dB under the tone: the low levels' slope falls towards 1 and is flagged")
    intercepts = {-55: -5.0, -50: -9.0, -45: -13.0, -40: -14.6, -35: -15.0, -30: -15.0}
    rows = rows_of(output("tt", LEVELS, lambda level: level + 20, floored, intercepts.get))
    slopes = {row["tone_dbm"]: float(row["slope"]) for row in rows[:-1]}
    assert slopes["-55"] < 1.5
    assert "product slope" in rows[0]["flag"] and "product slope" in rows[1]["flag"]
    assert rows[3]["flag"] == "" and rows[4]["flag"] == ""
    value, levels = iip3_sweep.quote(rows)
    assert levels == ["-40", "-35"]
    assert value == pytest.approx(-14.8)


def test_too_steep_slope_is_flagged():
    print("a product rising 4 dB per dB fails, one rising 3.2 passes")
    rows = rows_of(output("tt", (-40, -35, -30), lambda level: level + 20,
                          lambda level: {-40: -70.0, -35: -54.0, -30: -34.0}[level], lambda level: -15),
                   (-40, -35, -30))
    assert float(rows[0]["slope"]) == pytest.approx(3.2)
    assert rows[0]["flag"] == ""
    assert float(rows[1]["slope"]) == pytest.approx(4.0)
    assert "product slope 4.00" in rows[1]["flag"]


def test_compressed_tone_is_flagged():
    print("the tone gain 1.5 dB down at the top level: the slope to it is flagged")
    tones = {-40: -20.0, -35: -15.2, -30: -11.5}
    rows = rows_of(output("tt", (-40, -35, -30), tones.get, cubic, lambda level: -15), (-40, -35, -30))
    assert float(rows[2]["compression_db"]) == pytest.approx(1.5)
    assert rows[0]["flag"] == ""
    assert "tone compressed 1.50 dB at -30" in rows[1]["flag"]


def test_selection_in_both_orders():
    print("a passing and a failing level, listed both ways round: the passing one is quoted")
    product = {-45: -90.0, -40: -85.0, -35: -70.0}
    intercepts = {-45: -20.0, -40: -14.0, -35: -15.0}
    for levels in ((-45, -40, -35), (-35, -40, -45)):
        rows = rows_of(output("tt", levels, lambda level: level + 20, product.get, intercepts.get), levels)
        assert [row["tone_dbm"] for row in rows] == ["-45", "-40", "-35"]
        assert "product slope 1.00" in rows[0]["flag"]
        assert rows[1]["flag"] == ""
        assert iip3_sweep.quote(rows) == (pytest.approx(-14.0), ["-40"])


def test_worst_corner_in_both_orders():
    print("the lower quoted IIP3 is the worst, whichever corner comes first")
    quotes = {"tt": (-14.0, ["-40"]), "slow_cold": (-16.5, ["-40"])}
    assert iip3_sweep.worst(quotes) == ((-16.5, "slow_cold"), [])
    assert iip3_sweep.worst(dict(reversed(list(quotes.items())))) == ((-16.5, "slow_cold"), [])


def test_corner_without_a_passing_level_is_recorded():
    print("every slope near 1: no quote for the corner, no worst, and the sweep fails")
    rows = rows_of(output("slow_hot", LEVELS, lambda level: level + 20, lambda level: level - 40, lambda level: 0.0),
                   corner="slow_hot")
    quotes = {"tt": (-15.0, ["-40"]), "slow_hot": iip3_sweep.quote(rows)}
    assert quotes["slow_hot"] == (None, [])
    assert iip3_sweep.worst(quotes) == (None, ["slow_hot"])
    assert iip3_sweep.status(rows, quotes, 0) == 1


def test_garbled_line_fails_its_level():
    print("a garbled figure at -45 dBm: that run fails and both slopes that use it are flagged")
    text = output("tt", LEVELS, lambda level: level + 20, cubic, lambda level: -15)
    text = text.replace("iip3 tt ptone=-45: tone_dbm=-45, if_+6mhz_mv=1.5", "iip3 tt ptone=-45: tone_dbm=-45, if_+6mhz_mv=1.5.2")
    rows = rows_of(text)
    assert rows[2]["failure"] and rows[2]["iip3_dbm"] == ""
    assert rows[1]["flag"] == "no figure at -45 dBm"
    assert rows[2]["flag"] == "no figure at -45 dBm"
    value, levels = iip3_sweep.quote(rows)
    assert levels == ["-55", "-40", "-35"]
    assert iip3_sweep.status(rows, {"tt": (value, levels)}, 0) == 1


def test_missing_line_and_missing_figure_fail():
    print("no line at -30 dBm and no product figure at -55 dBm: both runs fail")
    text = output("tt", LEVELS[:-1], lambda level: level + 20, cubic, lambda level: -15)
    text = text.replace("iip3 tt ptone=-55: tone_dbm=-55, if_+6mhz_mv=1.5, if_6mhz_dbv=-35.0000, if_10mhz_dbv=-115.0000, ",
                        "iip3 tt ptone=-55: tone_dbm=-55, if_+6mhz_mv=1.5, if_6mhz_dbv=-35.0000, ")
    rows = rows_of(text)
    assert rows[0]["failure"] == "no if_10mhz_dbv printed"
    assert rows[-1]["failure"] == "no result printed"
    assert rows[-2]["flag"] == "no figure at -30 dBm"
    assert iip3_sweep.status(rows, {"tt": iip3_sweep.quote(rows)}, 0) == 1


def test_clean_sweep_passes_and_a_failed_call_does_not():
    rows = rows_of(output("tt", LEVELS, lambda level: level + 20, cubic, lambda level: -15))
    quotes = {"tt": iip3_sweep.quote(rows)}
    assert iip3_sweep.status(rows, quotes, 0) == 0
    assert iip3_sweep.status(rows, quotes, 1) == 1


def test_garbled_output_gives_nothing():
    assert iip3_sweep.parse("iip3 tt ptone=abc: iip3_dbm=1\nnonsense") == {}


def test_high_iip3_figures_are_taken_without_their_prefix():
    print("one run with both windows: the high-IIP3 sweep keeps only the linear_ figures")
    text = ("iip3 tt ptone_linear=-25: tone_dbm=-40, if_6mhz_dbv=-22.2, if_10mhz_dbv=-70.6, iip3_dbm=-14.93, "
            "linear_tone_dbm=-25, linear_if_6mhz_dbv=-17.1, linear_if_10mhz_dbv=-54.6, linear_iip3_dbm=-5.34\n"
            "iip3 tt ptone=-40: tone_dbm=-40, iip3_dbm=-14.93\n")
    results = iip3_sweep.parse(text, "ptone_linear", "linear_")
    assert list(results) == [("tt", -25.0)]
    figures, failure = results[("tt", -25.0)]
    assert failure == ""
    assert figures == {"tone_dbm": -25.0, "if_6mhz_dbv": -17.1, "if_10mhz_dbv": -54.6, "iip3_dbm": -5.34}


def test_high_iip3_run_without_its_figures_fails():
    print("a high-IIP3 sweep line with only the low-noise window's figures")
    text = "iip3 tt ptone_linear=-25: tone_dbm=-40, if_6mhz_dbv=-22.2, if_10mhz_dbv=-70.6, iip3_dbm=-14.93\n"
    figures, failure = iip3_sweep.parse(text, "ptone_linear", "linear_")[("tt", -25.0)]
    assert figures == {}
    assert "iip3_dbm" in failure


def test_one_sweep_gives_both_modes_at_their_own_levels():
    print("a ptone sweep line carries both windows; the high-IIP3 mode's level is 10 dB above the swept one")
    text = ("iip3 tt ptone=-40: tone_dbm=-40, if_6mhz_dbv=-22.2, if_10mhz_dbv=-70.6, iip3_dbm=-14.93, "
            "model_iip3_dbm=-15.40, linear_tone_dbm=-30, linear_if_6mhz_dbv=-21.1, linear_if_10mhz_dbv=-68.2, "
            "linear_iip3_dbm=-5.62, linear_model_iip3_dbm=-6.01\n")
    low = iip3_sweep.parse(text, "ptone", "", 0.0)
    high = iip3_sweep.parse(text, "ptone", "linear_", 10.0)
    assert list(low) == [("tt", -40.0)] and list(high) == [("tt", -30.0)]
    assert low[("tt", -40.0)][0]["iip3_dbm"] == -14.93 and low[("tt", -40.0)][0]["model_iip3_dbm"] == -15.40
    assert high[("tt", -30.0)][0]["iip3_dbm"] == -5.62 and high[("tt", -30.0)][0]["model_iip3_dbm"] == -6.01
    rows = iip3_sweep.corner_rows("tt", [-30.0], high)
    assert rows[0]["tone_dbm"] == "-30" and rows[0]["model_iip3_dbm"] == "-6.01"
