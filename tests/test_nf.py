"""Noise figure estimate."""

import numpy as np
import pytest

from coign import nf
from coign.rawfile import load_ascii
from coign.waveform import WaveformError

CASES = "tests/cases"


def test_source_only_gives_unity_at_t0():
    print("only the source resistor at 290 K: F = 1")
    factor, _ = nf.rf_factor(4e-18, {"rs": 4e-18}, 290.0)
    assert factor == pytest.approx(1.0)


def test_source_is_scaled_to_t0():
    factor, source_t0 = nf.rf_factor(4e-18 * 300 / 290, {"rs": 4e-18 * 300 / 290}, 300.0)
    assert source_t0 == pytest.approx(4e-18)
    assert factor == pytest.approx(1.0)


def test_equal_circuit_noise_doubles_factor():
    factor, _ = nf.rf_factor(8e-18, {"rs": 4e-18, "m1": 4e-18}, 290.0)
    assert factor == pytest.approx(2.0)


def test_folding():
    assert nf.folded(1.0) == pytest.approx(1.0)
    assert nf.folded(2.0) == pytest.approx(1 + np.pi ** 2 / 8)


def test_tia_share():
    print("TIA noise equal to the DSB source noise adds 1 to F")
    transfer = 0.01
    source = nf.dsb_source_current_density(transfer)
    assert source == pytest.approx(2 * (2 / np.pi) ** 2 * 4 * 1.380649e-23 * 290 * 50 * 1e-4)
    transimpedance = 8000.0
    powers = {"n.xtiai.xamp.xm1": source * transimpedance ** 2, "n.xlna.xm1": 1.0}
    density = nf.tia_current_density(powers, transimpedance)
    assert density == pytest.approx(source)
    assert nf.noise_factor(1.0, density, transfer) == pytest.approx(2.0)


def test_contributions_keep_totals_only():
    spectrum = {"onoise_spectrum": np.array([np.sqrt(5.0)]),
                "onoise_rs": np.array([1.0]),
                "onoise_n.m1": np.array([2.0]),
                "onoise_n.m1_id": np.array([1.5]),
                "onoise_n.m1_rs": np.array([0.5])}
    total, powers = nf.contributions(spectrum)
    assert total == pytest.approx(5.0)
    assert powers == {"rs": pytest.approx(1.0), "n.m1": pytest.approx(4.0)}


def test_contributions_that_do_not_add_up_fail():
    spectrum = {"onoise_spectrum": np.array([1.0]), "onoise_rs": np.array([2.0])}
    with pytest.raises(ValueError):
        nf.contributions(spectrum)


def test_missing_source_fails():
    with pytest.raises(ValueError):
        nf.rf_factor(1.0, {"m1": 1.0}, 290.0)


def test_raw_file_reads():
    plot = load_ascii(f"{CASES}/noise_small.txt")
    assert abs(plot["onoise_spectrum"][0]) == pytest.approx(2.0)
    assert abs(plot["onoise_rs"][0]) == pytest.approx(1.2)


def test_garbled_raw_file_fails():
    with pytest.raises(WaveformError):
        load_ascii(f"{CASES}/garbled_wrdata.txt")
    with pytest.raises(WaveformError):
        load_ascii(f"{CASES}/no_such.raw")
