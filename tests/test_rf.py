"""Figures of the rf bench."""

import numpy as np
import pytest

from coign import rf
from coign.waveform import WaveformError

RF_TEST_FREQUENCY = 100e6
PIN = 0.5e-3
GAINS = {15: 180.0, rf.LINEAR: 50.0, 7: 60.0, 0: 40.0}
IMPEDANCES = [1700.0 * (1 + 0.1 * code) for code in range(16)]


def code_spans():
    """Time span of each window with RF: from the LO start or the last change to the next change."""
    starts = rf.window_starts()
    edges = [rf.LO_START] + [starts[name] + rf.WINDOW for name in rf.WINDOWS]
    return {name: (edges[index], edges[index + 1]) for index, name in enumerate(rf.WINDOWS)}


def write_run(path, gains=GAINS, quadrature_sign=1.0, q_scale=1.0, impedances=IMPEDANCES, i_scale=1.0, pole=None):
    end_rf = code_spans()[0][1]
    time = np.concatenate([np.arange(0, end_rf, 0.25e-9), np.arange(end_rf, 19.2e-6 + 1e-12, 2e-9)])
    rfin = PIN * np.cos(2 * np.pi * RF_TEST_FREQUENCY * time) * (time < end_rf)
    envelope = np.zeros(len(time), dtype=complex)
    for code, (begin, end) in code_spans().items():
        envelope[(time >= begin) & (time < end)] = gains[code] * PIN
    analytic = envelope * np.exp(1j * 2 * np.pi * rf.IF_FREQUENCY * time)
    if pole is not None:
        analytic = filtered(time, code_spans(), gains, pole)
    in_phase = i_scale * analytic.real
    quadrature = q_scale * quadrature_sign * analytic.imag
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


def filtered(time, spans, gains, pole):
    """I + jQ of a tone whose amplitude steps at each code change, through a first-order pole."""
    omega = 2 * np.pi * rf.IF_FREQUENCY
    rate = 2 * np.pi * pole
    response = rate / (rate + 1j * omega)
    output = np.zeros(len(time), dtype=complex)
    previous = 0.0
    for code, (begin, end) in spans.items():
        late = time >= begin
        step = (gains[code] - previous) * PIN
        tail = np.exp(1j * omega * begin) * np.exp(-rate * (time[late] - begin))
        output[late] += step * response * (np.exp(1j * omega * time[late]) - tail)
        previous = gains[code]
    output[time >= spans[0][1]] = 0
    return output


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
    assert found["linear_gain_code15_db"] == pytest.approx(20 * np.log10(50), abs=0.01)
    assert found["linear_gain_step_db"] == pytest.approx(20 * np.log10(180 / 50), abs=0.01)


def test_settling_after_code_change(tmp_path, capsys):
    print("steps through an 8 MHz IF pole: the windows must still give the settled gains")
    pole = 8e6
    write_run(tmp_path, pole=pole)
    assert rf.main(str(tmp_path)) == 0
    found = figures(capsys.readouterr().out)
    loss = 20 * np.log10(abs(1 / (1 + 1j * rf.IF_FREQUENCY / pole)))
    assert found["gain_code15_db"] == pytest.approx(20 * np.log10(180) + loss, abs=0.05)
    assert found["rf_code7_i_db"] == pytest.approx(20 * np.log10(60) + loss, abs=0.05)
    assert found["rf_code0_i_db"] == pytest.approx(20 * np.log10(40) + loss, abs=0.05)
    assert found["rf_linear15_i_db"] == pytest.approx(20 * np.log10(50) + loss, abs=0.05)


@pytest.mark.parametrize("scales", [(1.0, 0.5), (0.5, 1.0)])
def test_lower_channel_is_reported(tmp_path, capsys, scales):
    print("one channel at half the gain, Q then I")
    write_run(tmp_path, i_scale=scales[0], q_scale=scales[1])
    rf.main(str(tmp_path))
    found = figures(capsys.readouterr().out)
    assert found["gain_code15_db"] == pytest.approx(20 * np.log10(90), abs=0.01)
    assert found["linear_gain_code15_db"] == pytest.approx(20 * np.log10(25), abs=0.01)
    assert found["linear_gain_step_db"] == pytest.approx(20 * np.log10(180 / 50), abs=0.01)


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
