"""Figures of the wakeup and startup benches."""

import numpy as np
import pytest

from coign import startup, wakeup
from coign.waveform import WaveformError

TIME = np.linspace(0, 22e-6, 22001)


def write(path, name, taus, ramp_scale=1.0):
    columns = []
    for index, signal in enumerate(wakeup.SIGNALS):
        final = 1e-3 * (index + 1)
        values = np.where(TIME < 1e-6, 0.0, final * (1 - np.exp(-(TIME - 1e-6) / taus[index])))
        values = np.where((TIME > 8e-6) & (TIME <= 10e-6), final * ramp_scale if index == 0 else final, values)
        values = np.where(TIME > 20e-6, final, values)
        columns += [TIME, values]
    np.savetxt(path / name, np.column_stack(columns))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("slowest", ["mixer", "lna"])
def test_slowest_signal_sets_wakeup(tmp_path, capsys, slowest):
    print(f"seven signals, the {slowest} current with a 300 ns pole")
    taus = [50e-9, 100e-9, 80e-9, 90e-9, 20e-9, 60e-9, 40e-9]
    taus[wakeup.SIGNALS.index(slowest)] = 300e-9
    write(tmp_path, "wakeup_run.txt", taus)
    wakeup.main(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["wakeup_us"] == pytest.approx(0.3 * np.log(100), rel=0.01)
    assert found[f"{slowest}_settle_us"] == pytest.approx(0.3 * np.log(100), rel=0.01)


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
