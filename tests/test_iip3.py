"""Input intercept."""

import numpy as np
import pytest

from coign import iip3


def test_known_intercept():
    print("IM3 40 dB below the tone at -45 dBm: IIP3 = -25 dBm")
    assert iip3.intercept(-45, 1.0, 0.01) == pytest.approx(-25.0)


def test_attenuated_product_is_referred_back():
    print("a product 6 dB down in the IF filter raises the intercept by 3 dB")
    assert iip3.intercept(-45, 1.0, 0.01, attenuation_db=6.0) == pytest.approx(-22.0)


def test_pole_from_two_tones():
    corner = 9e6
    gains = [1 / np.sqrt(1 + (f / corner) ** 2) for f in iip3.TONES]
    assert iip3.pole(*gains) == pytest.approx(corner, rel=1e-9)


def test_pole_needs_a_falling_response():
    with pytest.raises(ValueError):
        iip3.pole(1.0, 1.2)


def test_lines_separate_in_one_window():
    print("tones, image and product at +2, +6, -2 and +10 MHz over 250 ns")
    time = np.arange(0, 250e-9, 0.1e-9)
    amplitudes = {2e6: 0.3, 6e6: 0.2, -2e6: 0.004, 10e6: 0.001}
    signal = sum(a * np.exp(2j * np.pi * f * time + 0.3j) for f, a in amplitudes.items()) + 0.05
    found = iip3.lines(time, signal.real, signal.imag, list(amplitudes), step=0.2e-9)
    assert found == pytest.approx(list(amplitudes.values()), rel=1e-3)


def test_zero_product_fails():
    with pytest.raises(ValueError):
        iip3.intercept(-45, 1.0, 0.0)


def test_levels_in_db_from_a_run(tmp_path, capsys):
    print("tones of 100 and 80 mV and a 1 mV product: the 6 MHz tone at -21.94 dBV, the product at -60 dBV")
    time = np.arange(0, 0.91e-6, 0.1e-9)
    amplitudes = {2e6: 0.1, 6e6: 0.08, -2e6: 0.0005, 10e6: 0.001}
    signal = sum(a * np.exp(2j * np.pi * f * time + 0.7j) for f, a in amplitudes.items())
    np.savetxt(tmp_path / "iip3_run.txt", np.column_stack([time, signal.real, time, signal.imag]))
    (tmp_path / "run.log").write_text("tone_dbm = -40\n")
    assert iip3.main(str(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["if_6mhz_dbv"]) == pytest.approx(20 * np.log10(0.08), abs=1e-3)
    assert float(printed["if_10mhz_dbv"]) == pytest.approx(-60.0, abs=1e-3)
    assert float(printed["if_+10mhz_mv"]) == pytest.approx(1.0, rel=1e-3)
    assert "iip3_dbm" in printed


def test_run_without_its_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("tone_dbm = -40\n")
    with pytest.raises(ValueError):
        iip3.main(str(tmp_path))
