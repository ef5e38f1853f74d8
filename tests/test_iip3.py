"""Input intercept."""

import pytest

from coign import iip3


def test_known_intercept():
    print("IM3 40 dB below the tones at -45 dBm: IIP3 = -25 dBm")
    assert iip3.intercept(-45, [1.0, 1.0], [0.01, 0.01]) == pytest.approx(-25.0)


def test_worse_side_in_both_orders():
    assert iip3.intercept(-45, [1.0, 1.0], [0.01, 0.1]) == pytest.approx(-35.0)
    assert iip3.intercept(-45, [1.0, 1.0], [0.1, 0.01]) == pytest.approx(-35.0)


def test_zero_product_fails():
    with pytest.raises(ValueError):
        iip3.intercept(-45, [1.0, 1.0], [0.0, 0.01])
