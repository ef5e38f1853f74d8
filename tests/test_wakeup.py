"""Figures of the wakeup and startup benches."""

import numpy as np
import pytest

from coign import startup, wakeup
from coign.waveform import WaveformError

TIME = np.linspace(0, 22e-6, 22001)


def write(path, name, taus, ramp_scale=1.0, signals=wakeup.SIGNALS):
    columns = []
    for index, signal in enumerate(signals):
        final = 1e-3 * (index + 1)
        values = np.where(TIME < 1e-6, 0.0, final * (1 - np.exp(-(TIME - 1e-6) / taus[index])))
        values = np.where((TIME > 8e-6) & (TIME <= 10e-6), final * ramp_scale if index == 0 else final, values)
        values = np.where(TIME > 20e-6, final, values)
        columns += [TIME, values]
    np.savetxt(path / name, np.column_stack(columns))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


LINEAR_TAUS = [50e-9, 70e-9, 100e-9, 80e-9, 90e-9, 20e-9, 60e-9, 40e-9]


@pytest.mark.parametrize("slowest", ["mixer", "lna"])
def test_slowest_signal_sets_wakeup(tmp_path, capsys, slowest):
    print(f"seven signals, the {slowest} current with a 300 ns pole")
    taus = [50e-9, 100e-9, 80e-9, 90e-9, 20e-9, 60e-9, 40e-9]
    taus[wakeup.SIGNALS.index(slowest)] = 300e-9
    write(tmp_path, "wakeup_run.txt", taus)
    write(tmp_path, "wakeup_linear_run.txt", LINEAR_TAUS, signals=wakeup.LINEAR_SIGNALS)
    wakeup.main(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["wakeup_us"] == pytest.approx(0.3 * np.log(100), rel=0.01)
    assert found[f"{slowest}_settle_us"] == pytest.approx(0.3 * np.log(100), rel=0.01)
    assert found["linear_wakeup_mode_us"] == pytest.approx(0.1 * np.log(100), rel=0.01)


@pytest.mark.parametrize("slow_mode", ["low-noise", "high-IIP3"])
def test_slower_mode_sets_wakeup(tmp_path, capsys, slow_mode):
    print(f"the {slow_mode} mode settles at 400 ns, the other at 200 ns")
    slow, fast = 400e-9 / np.log(100), 200e-9 / np.log(100)
    write(tmp_path, "wakeup_run.txt", [slow if slow_mode == "low-noise" else fast] + [10e-9] * 6)
    linear = [10e-9] * 8
    linear[wakeup.LINEAR_SIGNALS.index("steer")] = slow if slow_mode == "high-IIP3" else fast
    write(tmp_path, "wakeup_linear_run.txt", linear, signals=wakeup.LINEAR_SIGNALS)
    wakeup.main(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["wakeup_us"] == pytest.approx(0.4, rel=0.01)
    assert found["wakeup_mode_us"] == pytest.approx(0.4 if slow_mode == "low-noise" else 0.2, rel=0.01)
    assert found["linear_wakeup_mode_us"] == pytest.approx(0.2 if slow_mode == "low-noise" else 0.4, rel=0.01)


def test_startup_error(tmp_path, capsys):
    print("the LNA current after the ramp is 3 % above the wake-up state")
    write(tmp_path, "startup_run.txt", [50e-9] * 7, ramp_scale=1.03)
    startup.main(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["lna_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert found["state_error_pct"] == pytest.approx(3.0, abs=1e-6)


def test_startup_negative_error_is_largest(tmp_path, capsys):
    write(tmp_path, "startup_run.txt", [50e-9] * 7, ramp_scale=0.95)
    startup.main(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["lna_error_pct"] == pytest.approx(-5.0, abs=1e-6)
    assert found["state_error_pct"] == pytest.approx(5.0, abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        wakeup.main(str(tmp_path))
    with pytest.raises(WaveformError):
        startup.main(str(tmp_path))


def test_missing_mode_fails(tmp_path):
    print("the low-noise run alone: the high-IIP3 run is missing")
    write(tmp_path, "wakeup_run.txt", [50e-9] * 7)
    with pytest.raises(WaveformError):
        wakeup.main(str(tmp_path))
