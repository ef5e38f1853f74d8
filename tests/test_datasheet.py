"""System noise figure of the datasheet."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402


def test_friis_known_answer():
    print("a 12 dB receiver behind 20 dB of 1 dB antenna: F = 1.2589 + 14.849 / 100, 1.484 dB")
    assert datasheet.system_noise_figure(12.0, 20.0) == pytest.approx(1.4842, abs=1e-3)


def test_more_antenna_gain_hides_more_of_the_receiver():
    print("each antenna gain in either order: the higher gain gives the lower system figure, never below 1 dB")
    for low, high in ((15.0, 25.0), (25.0, 15.0)):
        first, second = datasheet.system_noise_figure(9.4, low), datasheet.system_noise_figure(9.4, high)
        assert (first > second) == (low < high)
        assert min(first, second) > datasheet.ANTENNA_NF_DB


def test_garbled_figure_fails():
    with pytest.raises(TypeError):
        datasheet.system_noise_figure("9.4", 20.0)
