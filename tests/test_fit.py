"""Tone fits."""

import numpy as np
import pytest

from coign import fit
from coign.waveform import WaveformError

FREQUENCY = 4e6
TIME = np.linspace(0, 500e-9, 4001)


def test_real_tone_amplitude_and_phase():
    print("fitting a 30 mV tone at 40 degrees")
    values = 0.03 * np.cos(2 * np.pi * FREQUENCY * TIME + np.radians(40)) + 0.32
    amplitude = fit.tone(TIME, values, FREQUENCY)
    assert abs(amplitude) == pytest.approx(0.03, rel=1e-6)
    assert np.degrees(np.angle(amplitude)) == pytest.approx(40, abs=1e-4)


def test_tone_ignores_offset_and_drift():
    values = 0.01 * np.sin(2 * np.pi * FREQUENCY * TIME) + 0.5 + 2e3 * TIME
    assert abs(fit.tone(TIME, values, FREQUENCY)) == pytest.approx(0.01, rel=1e-3)


def test_wanted_sideband_is_positive_frequency():
    print("I leads Q by 90 degrees: all power at +4 MHz")
    in_phase = 0.02 * np.cos(2 * np.pi * FREQUENCY * TIME)
    quadrature = 0.02 * np.sin(2 * np.pi * FREQUENCY * TIME)
    wanted, image = fit.sidebands(TIME, in_phase, quadrature, FREQUENCY)
    assert wanted == pytest.approx(0.02, rel=1e-6)
    assert image < 1e-9


def test_swapped_quadrature_moves_power_to_image():
    in_phase = 0.02 * np.cos(2 * np.pi * FREQUENCY * TIME)
    quadrature = -0.02 * np.sin(2 * np.pi * FREQUENCY * TIME)
    wanted, image = fit.sidebands(TIME, in_phase, quadrature, FREQUENCY)
    assert image == pytest.approx(0.02, rel=1e-6)
    assert wanted < 1e-9


def test_lost_quadrature_splits_power():
    in_phase = 0.02 * np.cos(2 * np.pi * FREQUENCY * TIME)
    wanted, image = fit.sidebands(TIME, in_phase, in_phase, FREQUENCY)
    assert wanted == pytest.approx(0.02 / np.sqrt(2), rel=1e-6)
    assert image == pytest.approx(wanted, rel=1e-6)


def test_uneven_steps_are_resampled():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 500e-9, 3000))
    values = 0.05 * np.cos(2 * np.pi * FREQUENCY * time)
    assert abs(fit.tone(time, values, FREQUENCY, step=0.1e-9)) == pytest.approx(0.05, rel=1e-3)


def test_db():
    assert fit.db(10) == pytest.approx(20)
    assert fit.db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    with pytest.raises(ValueError):
        fit.db(0)


def test_too_few_samples_fail():
    with pytest.raises(WaveformError):
        fit.tone(TIME[:3], TIME[:3], FREQUENCY)


def test_bad_frequency_fails():
    with pytest.raises(ValueError):
        fit.tone(TIME, TIME, 0)


def test_joint_fit_separates_small_product_from_large_tones():
    print("two 50 mV tones, a 20 uV product at 1 MHz and a slope")
    time = np.linspace(0, 1e-6, 20001)
    values = (0.05 * np.cos(2 * np.pi * 3e6 * time) + 0.05 * np.cos(2 * np.pi * 5e6 * time + 1.0)
              + 20e-6 * np.cos(2 * np.pi * 1e6 * time + 0.3) + 3e4 * time)
    amplitudes = fit.tones(time, values, [3e6, 5e6, 1e6, 7e6])
    assert abs(amplitudes[0]) == pytest.approx(0.05, rel=1e-6)
    assert abs(amplitudes[2]) == pytest.approx(20e-6, rel=1e-3)
    assert abs(amplitudes[3]) < 1e-9


def test_joint_fit_needs_frequencies():
    with pytest.raises(ValueError):
        fit.tones(TIME, TIME, [])
