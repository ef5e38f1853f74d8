"""wrdata files."""

import numpy as np
import pytest

from coign import waveform

CASES = "tests/cases"


def test_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-6, 10)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    waves = waveform.load(path, ["a", "b"])
    assert waves["b"] == pytest.approx(time * 3)
    assert waves["a"] == pytest.approx(time * 2)


def test_missing_file_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.load(f"{CASES}/no_such_file.txt", ["a"])


def test_garbled_file_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.load(f"{CASES}/garbled_wrdata.txt", ["a"])


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.ones((10, 3)))
    with pytest.raises(waveform.WaveformError):
        waveform.load(path, ["a"])


def test_window_outside_fails(tmp_path):
    waves = {"time": np.linspace(0, 1, 11), "a": np.zeros(11)}
    with pytest.raises(waveform.WaveformError):
        waveform.window(waves, 0.5, 2)
