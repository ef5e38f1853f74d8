"""Test-mode transimpedance."""

import numpy as np
import pytest

from coign import testmode
from coign.waveform import WaveformError

PERIOD = 1e-6


def staircase(impedances, current_step=10e-6, start=0.0):
    time = np.linspace(start, start + len(impedances) * PERIOD, 20001)
    values = np.full_like(time, 0.32)
    for index, impedance in enumerate(impedances):
        begin = start + index * PERIOD
        high = (time >= begin) & (time < begin + PERIOD / 2)
        values[high] += impedance * current_step / 2
        low = (time >= begin + PERIOD / 2) & (time < begin + PERIOD)
        values[low] -= impedance * current_step / 2
    return time, values


def test_known_transimpedances():
    print("three codes of 1.68, 4 and 8 kohm")
    impedances = [1680.0, 4000.0, 8000.0]
    time, values = staircase(impedances)
    measured = testmode.transimpedance(time, values, PERIOD, 0.0, 3, 10e-6)
    assert measured == pytest.approx(impedances, rel=1e-3)


def test_inverted_output_gives_same_magnitude():
    time, values = staircase([2000.0, 3000.0])
    measured = testmode.transimpedance(time, 0.64 - values, PERIOD, 0.0, 2, 10e-6)
    assert measured == pytest.approx([2000.0, 3000.0], rel=1e-3)


def test_range_and_steps():
    assert testmode.range_db([1680.0, 8000.0]) == pytest.approx(13.555, abs=1e-3)
    assert testmode.range_db([8000.0, 1680.0]) == pytest.approx(-13.555, abs=1e-3)
    steps = testmode.steps_db([1.0, 2.0, 2.0])
    assert steps[0] == pytest.approx(6.0206, abs=1e-4)
    assert steps[1] == pytest.approx(0.0)


def test_worst_picks_largest_magnitude_in_both_orders():
    assert testmode.worst([0.1, -0.3]) == -0.3
    assert testmode.worst([-0.3, 0.1]) == -0.3
    assert testmode.worst([0.2, -0.1]) == 0.2
    assert testmode.worst([-0.1, 0.2]) == 0.2


def test_window_outside_run_fails():
    time, values = staircase([1000.0])
    with pytest.raises(WaveformError):
        testmode.transimpedance(time, values, PERIOD, 0.5e-6, 2, 10e-6)


def test_zero_step_fails():
    time, values = staircase([1000.0])
    with pytest.raises(ValueError):
        testmode.transimpedance(time, values, PERIOD, 0.0, 1, 0.0)


def test_nonpositive_impedance_fails():
    with pytest.raises(ValueError):
        testmode.steps_db([1.0, 0.0])


def columns(time, in_phase, quadrature, common=0.32):
    """The bench's columns: differential I and Q, then the four pins around a common mode."""
    pins = [common + in_phase / 2, common - in_phase / 2, common + quadrature / 2, common - quadrature / 2]
    return np.column_stack([time, in_phase, time, quadrature] + [part for pin in pins for part in (time, pin)])


def test_bench_figures(tmp_path, capsys):
    print("sixteen codes from 1.7 to 8 kohm in the testmode bench's timing")
    from coign import testmode_bench
    impedances = [1700.0 * (8000.0 / 1700.0) ** (code / 15) for code in range(16)]
    time = np.linspace(0, 17.1e-6, 34201)
    values = np.zeros_like(time)
    for code, impedance in enumerate(impedances):
        begin = testmode_bench.FIRST_PERIOD + code * PERIOD
        values[(time >= begin) & (time < begin + PERIOD / 2)] = impedance * 5e-6
        values[(time >= begin + PERIOD / 2) & (time < begin + PERIOD)] = -impedance * 5e-6
    np.savetxt(tmp_path / "test_run.txt", columns(time, values + 0.003, values))
    testmode_bench.main(str(tmp_path))
    out = capsys.readouterr().out
    assert "range_db = 13.453" in out
    assert "min_step_db = 0.8969" in out
    assert "offset_code15_mv = 3.000" in out
    assert f"lowest_pin_code15_v = {0.32 - 8000.0 * 5e-6 / 2 - 0.0015:.4f}" in out


@pytest.mark.parametrize("narrow", ["i", "q"])
def test_bench_takes_the_worse_channel(tmp_path, capsys, narrow):
    print(f"the {narrow} channel with a smaller range")
    from coign import testmode_bench
    full = [1700.0 * (8000.0 / 1700.0) ** (code / 15) for code in range(16)]
    small = [1700.0 * (4000.0 / 1700.0) ** (code / 15) for code in range(16)]
    time = np.linspace(0, 17.1e-6, 34201)
    waves = {}
    for channel in ("i", "q"):
        impedances = small if channel == narrow else full
        values = np.zeros_like(time)
        for code, impedance in enumerate(impedances):
            begin = testmode_bench.FIRST_PERIOD + code * PERIOD
            values[(time >= begin) & (time < begin + PERIOD / 2)] = impedance * 5e-6
            values[(time >= begin + PERIOD / 2) & (time < begin + PERIOD)] = -impedance * 5e-6
        waves[channel] = values
    np.savetxt(tmp_path / "test_run.txt", columns(time, waves["i"], waves["q"]))
    testmode_bench.main(str(tmp_path))
    out = capsys.readouterr().out
    assert f"range_db = {20 * np.log10(4000 / 1700):.3f}" in out
