"""Input intercept."""

import numpy as np
import pytest

from coign import iip3


def test_known_intercept():
    print("IM3 40 dB below the tone at -45 dBm: IIP3 = -25 dBm")
    assert iip3.intercept(-45, 1.0, 0.01) == pytest.approx(-25.0)


def test_attenuated_product_is_referred_back():
    print("a product that the IF filter takes 6 dB more from than the tone lowers the intercept by 3 dB")
    assert iip3.intercept(-45, 1.0, 0.01, attenuation_db=6.0) == pytest.approx(-28.0)


def test_cubic_through_the_if_pole_gives_its_own_intercept():
    print("input tones at -40 dBm with their product 50 dB under them, then a 9.8 MHz pole: IIP3 -15 dBm")
    corner = 9.8e6
    time = np.arange(0.0, 250e-9, 0.1e-9)
    inputs = {2e6: 0.1, 6e6: 0.1, -2e6: 0.1 * 10 ** (-50 / 20), 10e6: 0.1 * 10 ** (-50 / 20)}
    signal = sum(a / (1 + 1j * f / corner) * np.exp(2j * np.pi * f * time + 0.7j) for f, a in inputs.items())
    value, found_corner = iip3.referred_intercept(-40.0, {"time": time, "if_i": signal.real, "if_q": signal.imag})
    assert found_corner == pytest.approx(corner, rel=1e-3)
    assert value == pytest.approx(-15.0, abs=0.02)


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


def two_windows(time, first, second):
    """A signal that holds `first` before the high-IIP3 mode's change and `second` after it."""
    return np.where(time < 0.9e-6, first, second)


def test_levels_in_db_from_a_run(tmp_path, capsys):
    print("tones of 100 and 80 mV and a 1 mV product, then 50 and 40 mV and 0.1 mV in the high-IIP3 window")
    time = np.arange(0, 1.226e-6, 15e-12)
    low = {2e6: 0.1, 6e6: 0.08, -2e6: 0.0005, 10e6: 0.001}
    high = {2e6: 0.05, 6e6: 0.04, -2e6: 0.0002, 10e6: 0.0001}
    signal = two_windows(time, sum(a * np.exp(2j * np.pi * f * time + 0.7j) for f, a in low.items()),
                         sum(a * np.exp(2j * np.pi * f * time + 0.2j) for f, a in high.items()))

    # balun output: tones, a product 40 dB (then 60 dB) down, and the LO's feedthrough
    lo = iip3.LO_FREQUENCY
    rf = (0.3 * np.cos(2 * np.pi * (lo + 2e6) * time)
          + two_windows(time, 0.2, 0.1) * np.cos(2 * np.pi * (lo + 6e6) * time + 0.4)
          + two_windows(time, 0.002, 0.0001) * np.cos(2 * np.pi * (lo + 10e6) * time + 1.1)
          + 0.05 * np.cos(2 * np.pi * lo * time) + 0.01 * np.sin(2 * np.pi * 3 * lo * time))
    np.savetxt(tmp_path / "iip3_run.txt", np.column_stack([time, signal.real, time, signal.imag, time, rf]))
    (tmp_path / "run.log").write_text("tone_dbm = -40\nlinear_tone_dbm = -25\n")
    assert iip3.main(str(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["if_6mhz_dbv"]) == pytest.approx(20 * np.log10(0.08), abs=1e-3)
    assert float(printed["if_10mhz_dbv"]) == pytest.approx(-60.0, abs=1e-3)
    assert float(printed["if_+10mhz_mv"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["linear_if_6mhz_dbv"]) == pytest.approx(20 * np.log10(0.04), abs=1e-3)
    assert float(printed["linear_if_10mhz_dbv"]) == pytest.approx(-80.0, abs=1e-3)
    assert float(printed["balun_iip3_dbm"]) == pytest.approx(-40 + 20, abs=0.02)
    assert float(printed["linear_balun_iip3_dbm"]) == pytest.approx(-25 + 30, abs=0.02)

    # the high-IIP3 window's intercept: 3 dB above the low-noise one for each 1.5 dB of product ratio
    low_iip3, high_iip3 = float(printed["iip3_dbm"]), float(printed["linear_iip3_dbm"])
    assert high_iip3 - low_iip3 == pytest.approx(15 + (20 * np.log10(400) - 20 * np.log10(80)) / 2, abs=0.02)


def test_run_without_the_linear_tone_fails(tmp_path):
    print("a log without the high-IIP3 window's tone level")
    time = np.arange(0, 1.226e-6, 0.1e-9)
    signal = np.exp(2j * np.pi * 2e6 * time) + 0.5 * np.exp(2j * np.pi * 6e6 * time) + 0.01 * np.exp(2j * np.pi * 10e6 * time)
    np.savetxt(tmp_path / "iip3_run.txt", np.column_stack([time, signal.real, time, signal.imag, time, signal.real]))
    (tmp_path / "run.log").write_text("tone_dbm = -40\n")
    with pytest.raises(ValueError):
        iip3.main(str(tmp_path))


def test_run_without_its_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("tone_dbm = -40\n")
    with pytest.raises(ValueError):
        iip3.main(str(tmp_path))
