"""Input reflection."""

from pathlib import Path

import numpy as np
import pytest

from coign import sparam
from coign.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_matched_load():
    print("50 ohm at the centre")
    frequency, impedance = sparam.load_impedance(CASES / "sparam_zin_50ohm.dat")
    zin = sparam.at_frequency(frequency, impedance)
    assert zin == pytest.approx(50.0)
    assert sparam.s11_db(zin)[0] < -40


def test_double_impedance():
    print("100 ohm at the centre gives 1/3")
    frequency, impedance = sparam.load_impedance(CASES / "sparam_zin_100ohm.dat")
    zin = sparam.at_frequency(frequency, impedance)
    assert sparam.s11_db(zin)[0] == pytest.approx(20 * np.log10(1 / 3), abs=0.01)
    assert sparam.s11_db(zin)[0] == pytest.approx(-9.54, abs=0.01)


def test_known_values():
    print("25, 200 and 50 + j50 ohm")
    values = sparam.s11_db([25.0, 200.0, 50 + 50j])
    assert values[0] == pytest.approx(-9.542, abs=0.01)
    assert values[1] == pytest.approx(20 * np.log10(0.6), abs=0.01)
    assert values[2] == pytest.approx(20 * np.log10(50 / abs(100 + 50j)), abs=0.01)


def test_point_nearest_centre_in_either_order():
    print("sweep point choice, both orders")
    frequency = np.array([1573.42e6, 1575.42e6, 1577.42e6])
    values = np.array([1.0, 2.0, 3.0])
    assert sparam.at_frequency(frequency, values) == 2.0
    assert sparam.at_frequency(frequency[::-1], values[::-1]) == 2.0


def test_sweep_without_centre_raises():
    print("no point at 1575.42 MHz")
    with pytest.raises(WaveformError):
        sparam.at_frequency(np.array([1570e6, 1580e6]), np.array([1.0, 2.0]))


def test_garbled_file_raises():
    print("garbled file")
    with pytest.raises(WaveformError):
        sparam.load_impedance(CASES / "sparam_zin_garbled.dat")


def test_missing_file_raises(tmp_path):
    print("missing file")
    with pytest.raises(WaveformError):
        sparam.load_impedance(tmp_path / "absent.dat")


def test_wrong_header_raises(tmp_path):
    print("other columns")
    path = tmp_path / "other.dat"
    path.write_text(" frequency a b\n 1.57542e9 50 0\n")
    with pytest.raises(WaveformError):
        sparam.load_impedance(path)


def test_both_modes_from_their_files(tmp_path, monkeypatch, capsys):
    print("50 ohm in the low-noise mode, 100 ohm in the high-IIP3 mode")
    (tmp_path / "sparam_zin.dat").write_text((CASES / "sparam_zin_50ohm.dat").read_text())
    (tmp_path / "sparam_zin_linear.dat").write_text((CASES / "sparam_zin_100ohm.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sparam.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["s11_db"]) < -40
    assert float(printed["linear_s11_db"]) == pytest.approx(-9.54, abs=0.01)
    assert float(printed["linear_zin_re_ohm"]) == pytest.approx(100.0)


def test_missing_high_iip3_sweep_fails(tmp_path, monkeypatch):
    print("the low-noise sweep alone: the high-IIP3 file is missing")
    (tmp_path / "sparam_zin.dat").write_text((CASES / "sparam_zin_50ohm.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(WaveformError):
        sparam.main()
