"""Settling time."""

import numpy as np
import pytest

from coign import settle
from coign.waveform import WaveformError


def exponential(tau, start=1e-6, stop=10e-6, final=1.0):
    time = np.linspace(0, stop, 200001)
    values = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, values


def test_one_pole_settles_in_4_6_tau():
    print("one pole of 100 ns to 1 %")
    time, values = exponential(100e-9)
    settled, final = settle.settle_time(time, values, 1e-6, 1e-6)
    assert final == pytest.approx(1.0, rel=1e-6)
    assert settled == pytest.approx(100e-9 * np.log(100), rel=2e-3)


def test_negative_step():
    time, values = exponential(200e-9, final=-0.5)
    settled, final = settle.settle_time(time, values, 1e-6, 1e-6)
    assert final == pytest.approx(-0.5, rel=1e-6)
    assert settled == pytest.approx(200e-9 * np.log(100), rel=2e-3)


def test_reference_scale():
    time, values = exponential(100e-9)
    settled, _ = settle.settle_time(time, values, 1e-6, 1e-6, reference=2.0)
    assert settled == pytest.approx(100e-9 * np.log(50), rel=2e-3)


def test_unsettled_fails():
    time = np.linspace(0, 10e-6, 1001)
    values = 1.0 + 0.5 * (-1.0) ** np.arange(len(time))
    with pytest.raises(WaveformError):
        settle.settle_time(time, values, 1e-6, 1e-6)


def test_zero_final_needs_reference():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(ValueError):
        settle.settle_time(time, np.zeros_like(time), 1e-6, 1e-6)
