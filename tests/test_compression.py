"""Figures of the compression bench: windows, lines and gain losses."""

import math

import numpy as np
import pytest

from coign import compression


def test_windows_follow_the_steps():
    print("eight 350 ns steps from 500 ns, each fitted after 100 ns of settling")
    spans = compression.windows()
    assert len(spans) == 8
    assert spans[0] == pytest.approx((600e-9, 850e-9))
    assert spans[7] == pytest.approx((500e-9 + 7 * 350e-9 + 100e-9, 500e-9 + 8 * 350e-9))


def test_losses_known_answer_and_order():
    print("a gain 0.5 dB down at the second level and 1.5 dB at the third; levels must rise")
    assert list(compression.losses([-50, -30, -20], [30.0, 29.5, 28.5])) == pytest.approx([0.0, 0.5, 1.5])
    with pytest.raises(ValueError):
        compression.losses([-20, -30, -50], [28.5, 29.5, 30.0])
    with pytest.raises(ValueError):
        compression.losses([-50], [30.0])


def test_amplitudes_of_a_known_run():
    print("a 4 MHz wanted line of 0.2 V in I + jQ, a balun line of 30 mV and a pin line of 5 mV")
    time = np.arange(600e-9, 850e-9, 10e-12)
    wanted = 0.2 * np.exp(2j * math.pi * 4e6 * time + 0.3j)
    rf = 0.03 * np.sin(2 * math.pi * 1575.42e6 * time)
    pin = 0.005 * np.cos(2 * math.pi * 1575.42e6 * time)
    part = {"time": time, "if_i": wanted.real, "if_q": wanted.imag, "rf": rf, "pin": pin}
    found = compression.amplitudes(part)
    assert found == pytest.approx((0.2, 0.03, 0.005), rel=1e-3)


def test_missing_or_garbled_run_fails(tmp_path):
    from coign.waveform import WaveformError
    print("no waveform file, then a garbled one, must fail")
    with pytest.raises(WaveformError):
        compression.main(str(tmp_path))
    (tmp_path / "compression_run.txt").write_text("0 1 0 2 0 x 0 4\n")
    with pytest.raises(WaveformError):
        compression.main(str(tmp_path))
