"""Figures of the rf bench."""

import numpy as np
import pytest

from coign import rf
from coign.waveform import WaveformError

RF_TEST_FREQUENCY = 100e6
PIN = 0.5e-3
GAINS = {15: 180.0, 7: 60.0, 0: 40.0}
IMPEDANCES = [1700.0 * (1 + 0.1 * code) for code in range(16)]


def write_run(path, gains=GAINS, quadrature_sign=1.0, q_scale=1.0, impedances=IMPEDANCES, i_scale=1.0):
    time = np.concatenate([np.arange(0, 1.7e-6, 0.25e-9), np.arange(1.7e-6, 19e-6 + 1e-12, 2e-9)])
    rfin = PIN * np.cos(2 * np.pi * RF_TEST_FREQUENCY * time) * (time < 1.7e-6)
    in_phase = np.zeros_like(time)
    quadrature = np.zeros_like(time)
    for index, code in enumerate(rf.CODES):
        start = rf.FIRST_SEGMENT + index * rf.SEGMENT
        part = (time >= start) & (time < start + rf.SEGMENT)
        phase = 2 * np.pi * rf.IF_FREQUENCY * time[part]
        in_phase[part] = i_scale * gains[code] * PIN * np.cos(phase)
        quadrature[part] = q_scale * quadrature_sign * gains[code] * PIN * np.sin(phase)
    for code, impedance in enumerate(impedances):
        begin = rf.TEST_FIRST + code * rf.TEST_PERIOD
        high = (time >= begin) & (time < begin + rf.TEST_PERIOD / 2)
        low = (time >= begin + rf.TEST_PERIOD / 2) & (time < begin + rf.TEST_PERIOD)
        for values, scale in ((in_phase, i_scale), (quadrature, q_scale)):
            values[high] = -scale * impedance * rf.TEST_STEP / 2
            values[low] = scale * impedance * rf.TEST_STEP / 2
    idd = np.full_like(time, 10e-3)
    columns = []
    for values in (rfin, in_phase, quadrature, idd):
        columns += [time, values]
    np.savetxt(path / "rf_run.txt", np.column_stack(columns))


@pytest.fixture(autouse=True)
def slow_rf(monkeypatch):
    monkeypatch.setattr(rf, "RF_FREQUENCY", RF_TEST_FREQUENCY)


def figures(text):
    found = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2:
            found[parts[0].strip()] = float(parts[1])
    return found


def test_known_gains_and_tracking(tmp_path, capsys):
    print("gains 180, 60 and 40 at codes 15, 7 and 0; test-mode steps differ from them")
    write_run(tmp_path)
    assert rf.main(str(tmp_path)) == 0
    found = figures(capsys.readouterr().out)
    assert found["gain_wanted_db"] == pytest.approx(20 * np.log10(180), abs=0.01)
    assert found["gain_code15_db"] == pytest.approx(20 * np.log10(180), abs=0.01)
    expected0 = 20 * np.log10(IMPEDANCES[0] / IMPEDANCES[15]) - 20 * np.log10(40 / 180)
    expected7 = 20 * np.log10(IMPEDANCES[7] / IMPEDANCES[15]) - 20 * np.log10(60 / 180)
    assert found["track_code0_db"] == pytest.approx(expected0, abs=0.01)
    assert found["track_code7_db"] == pytest.approx(expected7, abs=0.01)
    assert found["image_rejection_db"] > 60


@pytest.mark.parametrize("scales", [(1.0, 0.5), (0.5, 1.0)])
def test_lower_channel_is_reported(tmp_path, capsys, scales):
    print("one channel at half the gain, Q then I")
    write_run(tmp_path, i_scale=scales[0], q_scale=scales[1])
    rf.main(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["gain_code15_db"] == pytest.approx(20 * np.log10(90), abs=0.01)


def test_lost_quadrature_withholds_gain(tmp_path, capsys):
    print("Q equal to I: the image is as large as the wanted sideband")
    write_run(tmp_path, quadrature_sign=0.0)
    data = np.loadtxt(tmp_path / "rf_run.txt")
    data[:, 5] = data[:, 3]
    np.savetxt(tmp_path / "rf_run.txt", data)
    rf.main(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert "gain_wanted_db" not in found
    assert found["image_rejection_db"] == pytest.approx(0, abs=0.1)


def test_swapped_quadrature_is_image(tmp_path, capsys):
    write_run(tmp_path, quadrature_sign=-1.0)
    rf.main(str(tmp_path))
    assert "gain_wanted_db" not in figures(capsys.readouterr().out)


def test_worse_tracking_channel_in_both_orders():
    gains = {code: {"i": value, "q": value} for code, value in GAINS.items()}
    impedances = {"i": list(IMPEDANCES), "q": list(IMPEDANCES)}
    impedances["q"][0] *= 1.1
    result = rf.tracking(gains, impedances, 0)
    assert result["q"] - result["i"] == pytest.approx(20 * np.log10(1.1), abs=1e-6)
    impedances = {"i": list(IMPEDANCES), "q": list(IMPEDANCES)}
    impedances["i"][0] *= 1.1
    result = rf.tracking(gains, impedances, 0)
    assert result["i"] - result["q"] == pytest.approx(20 * np.log10(1.1), abs=1e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        rf.main(str(tmp_path))
