"""I/Q balance with the LO frozen: Q over I, and the image it leaves."""

import cmath
import math
from pathlib import Path

import pytest

from coign import iq_balance
from coign.waveform import WaveformError

CASES = Path(__file__).parent / "cases"


def test_one_db_of_gain_error_leaves_the_textbook_image():
    # Q 1 dB above I: (1 + g)^2 / (1 - g)^2 with g = 1.122 is 24.81 dB
    ratio = iq_balance.load_ratio(CASES / "iq_balance_gain_1db.txt")
    assert abs(ratio) == pytest.approx(10 ** (1 / 20), rel=1e-8)
    assert iq_balance.image_rejection_db(ratio) == pytest.approx(24.806, abs=1e-3)


def test_one_degree_of_phase_error():
    assert iq_balance.image_rejection_db(cmath.exp(1j * math.radians(1))) == pytest.approx(41.183, abs=1e-3)


def test_the_image_does_not_hang_on_which_channel_is_larger():
    # unequal values in both orders, and both signs of the phase
    for ratio in (1.05 * cmath.exp(0.02j), 1.05 * cmath.exp(-0.02j)):
        assert iq_balance.image_rejection_db(ratio) == pytest.approx(iq_balance.image_rejection_db(1 / ratio), rel=1e-12)
    assert iq_balance.image_rejection_db(1.05) > iq_balance.image_rejection_db(1.1)
    assert iq_balance.image_rejection_db(1 / 1.05) > iq_balance.image_rejection_db(1 / 1.1)


def test_a_swapped_sign_leaves_no_rejection():
    # Q against -I, the crossing forgotten, puts all of the signal in the image
    assert iq_balance.image_rejection_db(-1.01 + 0j) < -40


def test_a_perfect_match_prints_the_ceiling():
    assert iq_balance.image_rejection_db(1 + 0j) == iq_balance.CEILING_DB


def test_a_garbled_file_fails():
    with pytest.raises(WaveformError):
        iq_balance.load_ratio(CASES / "iq_balance_garbled.txt")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        iq_balance.load_ratio(tmp_path / "absent.txt")


def test_a_file_without_the_if_point_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" frequency ratio_re ratio_im\n 5e6 1.0 0.0\n")
    with pytest.raises(WaveformError, match="no point"):
        iq_balance.load_ratio(path)


def test_a_file_of_two_scales_fails(tmp_path):
    # wrdata without wr_singlescale repeats the frequency before each vector
    path = tmp_path / "run.txt"
    path.write_text(" frequency ratio_re frequency ratio_im\n 4e6 1.0 4e6 0.0\n")
    with pytest.raises(WaveformError, match="header"):
        iq_balance.load_ratio(path)
