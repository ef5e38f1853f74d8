"""Model parameters from block runs, and the model bench's figures."""

import math

import numpy as np
import pytest

from coign import model, model_bench, spice


def test_amplifier_pole_known_answer():
    # a one-pole amplifier of 100 with its pole at 5 MHz, read at 4 MHz
    at_if = 100 / abs(1 + 1j * 4 / 5)
    assert model.amplifier_pole(100, at_if) == pytest.approx(5e6, rel=1e-9)


def test_amplifier_pole_needs_a_falling_gain():
    with pytest.raises(ValueError):
        model.amplifier_pole(50, 60)
    with pytest.raises(ValueError):
        model.amplifier_pole(50, 0)


def test_transimpedance_tends_to_feedback_resistance():
    # a large amplifier gain and no shunt give Rf, with the feedback pole
    value = model.transimpedance(1e3, 1e6, 1e12, 0.0, 4000, 0.0)
    assert abs(value) == pytest.approx(4000, rel=1e-4)
    assert value.real > 0
    pole = model.transimpedance(1 / (2 * math.pi * 4000 * 4e-12), 1e6, 1e12, 0.0, 4000, 4e-12)
    assert abs(pole) == pytest.approx(4000 / math.sqrt(2), rel=1e-4)


def test_loop_capacitance_recovers_the_network():
    gain, pole, shunt, resistance, capacitance = 77.0, 6.3e6, 255e-6, 4052.0, 4.0e-12
    magnitude = abs(model.transimpedance(4e6, gain, pole, shunt, resistance, capacitance))
    found = model.loop_capacitance(magnitude, 4e6, gain, pole, shunt, resistance)
    assert found == pytest.approx(capacitance, rel=1e-6)


def test_loop_capacitance_refuses_a_magnitude_out_of_reach():
    with pytest.raises(ValueError):
        model.loop_capacitance(1e6, 4e6, 77.0, 6.3e6, 255e-6, 4052.0)


def test_compression_scale_of_a_tanh():
    # the fundamental of vx tanh(A sin / vx), computed here by a discrete Fourier sum
    scale = 0.02
    phase = np.linspace(0, 2 * math.pi, 4096, endpoint=False)

    def fundamental(amplitude):
        wave = scale * np.tanh(amplitude * np.sin(phase) / scale)
        return 2 * np.mean(wave * np.sin(phase))

    small, large = 0.0005, 0.005
    found = model.compression_scale(small, fundamental(small), large, fundamental(large))
    assert found == pytest.approx(scale, rel=0.03)


def test_compression_scale_without_compression_is_infinite():
    assert math.isinf(model.compression_scale(1e-3, 2e-3, 1e-2, 2e-2))


def test_compression_scale_needs_two_levels():
    with pytest.raises(ValueError):
        model.compression_scale(1e-2, 1e-3, 1e-3, 1e-4)
    with pytest.raises(ValueError):
        model.compression_scale(1e-3, 0.0, 1e-2, 1e-3)


def test_injector_gain_from_the_two_levels():
    # an ideal loop: the whole 10 uA step returns through Rf, so the output moves Rf x 10 uA
    figures = {"x_test_high": 0.0, "x_test_low": 0.0, "vo_test_high": 0.02, "vo_test_low": -0.02,
               "g_shunt15": 250e-6, "rf15": 4000.0}
    assert model.injector_gain(figures) == pytest.approx(1.0, rel=1e-9)
    figures["vo_test_high"], figures["vo_test_low"] = -0.02, 0.02
    assert model.injector_gain(figures) == pytest.approx(-1.0, rel=1e-9)


def test_card_lists_every_parameter():
    text = model.card({"gm_rf": 0.0559, "rf15": 4052.11})
    assert text.startswith(".model frontend_model frontend_analog\n")
    assert "+ gm_rf=0.0559\n" in text
    assert "+ rf15=4052.11\n" in text


def test_figures_require_every_name():
    output = "gm_rf = 0.05\nrcom = 2487.9\nnoise here\nbad = x\n"
    assert spice.figures(output, ["gm_rf", "rcom"]) == {"gm_rf": 0.05, "rcom": 2487.9}
    with pytest.raises(spice.SimulationError):
        spice.figures(output, ["gm_rf", "bad"])
    with pytest.raises(spice.SimulationError):
        spice.figures("rf0 = \n", ["rf0"])


def test_compose_reads_the_project_files_in(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt lna A B\n.ends\n.subckt balun A B\n.ends\n")
    leaf = tmp_path / "lna.spice"
    leaf.write_text(".subckt lna A B\nR1 A B 1\n.ends\n")
    level = tmp_path / "tia.spice"
    level.write_text('* level\n.subckt tia A B\nXL A B lna\n.ends\n.model seq d_cosim sim_args=["$ROOT/seq.vvp"]\n')
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/lna.spice\n.include $ROOT/tia.spice\n.include /elsewhere/kit.spice\n"
                    "R1 a 0 1\n.end\n")
    lines = spice.compose(deck, tmp_path / "header.spice", cells).splitlines()
    assert lines[:3] == ["title", f'.include "{tmp_path / "header.spice"}"', f'.include "{cells}"']
    assert "R1 A B 1" not in lines
    assert "XL A B lna" in lines
    assert f'.model seq d_cosim sim_args=["{tmp_path}/seq.vvp"]' in lines
    assert ".include /elsewhere/kit.spice" in lines


def test_link_cosim_uses_a_lower_case_link(tmp_path):
    program = tmp_path / "Build" / "Sequencer.vvp"
    program.parent.mkdir()
    program.write_text("")
    text = spice.link_cosim(f'.model seq d_cosim simulation="ivlng" sim_args=["{program}"]', tmp_path)
    assert 'sim_args=["./sequencer.vvp"]' in text
    assert (tmp_path / "sequencer.vvp").resolve() == program.resolve()


def test_noise_figure_known_answer():
    # output noise equal to the DSB source noise through the gain gives 3.01 dB
    values = {"hrf": 0.028, "gm_rf": 0.056}
    gain = 125.0
    source = 2 * 4 * model.BOLTZMANN * 290 * 50 * (gain * 0.5) ** 2
    assert model_bench.noise_figure(math.sqrt(source), gain, values) == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert model_bench.noise_figure(math.sqrt(3 * source), gain, values) == pytest.approx(6.0206, abs=1e-4)


def test_spread_in_both_orders():
    assert model_bench.spread_pct([10e6, 11e6, 10.5e6]) == pytest.approx(10.0)
    assert model_bench.spread_pct([11e6, 10.5e6, 10e6]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model_bench.spread_pct([10e6, 0.0])


def test_pin_amplitude_divides_at_the_input():
    assert model_bench.pin_amplitude({"rin": 50.0}, 1.0) == pytest.approx(0.5)
    assert model_bench.pin_amplitude({"rin": 150.0}, 1.0) == pytest.approx(0.75)


def test_bench_files_need_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.bench_files()


def test_compression_point_between_levels():
    from coign import model_records
    levels = [-50, -40, -30, -20]
    gains = [30.0, 29.9, 29.5, 28.5]
    assert model_records.compression_point(levels, gains) == pytest.approx(-25.0)
    assert model_records.compression_point(list(reversed(levels)), list(reversed(gains))) == pytest.approx(-25.0)
    assert model_records.compression_point(levels, [30.0, 30.0, 30.0, 29.5]) is None


def _chain_file(path, gains, columns):
    """A wrdata file of the rf chain: a 1 mV tone at the pin and IF tones of `gains` per code, in the fit windows."""
    from coign import rf
    rows = []
    for code, start in rf.window_starts().items():
        time = np.arange(start - 5e-9, start + rf.WINDOW + 5e-9, 5e-12)
        pin = 1e-3 * np.sin(2 * np.pi * rf.RF_FREQUENCY * time)
        in_phase = 1e-3 * gains[code] * np.cos(2 * np.pi * rf.IF_FREQUENCY * time)
        quadrature = 1e-3 * gains[code] * np.sin(2 * np.pi * rf.IF_FREQUENCY * time)
        rows.append(np.column_stack([time, pin, time, in_phase, time, quadrature] + [time, 0 * time] * (columns - 3)))
    np.savetxt(path, np.vstack(rows))


def test_model_errors_known_answer(tmp_path):
    from coign import rf_bench
    transistors = {15: 100.0, 7: 40.0, 0: 20.0}
    behaviour = {15: 100.0, 7: 40.0 * 10 ** (0.5 / 20), 0: 20.0 * 10 ** (-0.3 / 20)}
    _chain_file(tmp_path / "rf_run.txt", transistors, 4)
    _chain_file(tmp_path / "rf_model.txt", behaviour, 3)
    errors = rf_bench.model_errors(tmp_path)
    assert errors[7]["i"] == pytest.approx(0.5, abs=0.01)
    assert errors[7]["q"] == pytest.approx(0.5, abs=0.01)
    assert errors[0]["i"] == pytest.approx(-0.3, abs=0.01)
    assert errors[15]["i"] == pytest.approx(0.0, abs=0.01)


def test_model_errors_need_the_model_file(tmp_path):
    from coign import rf_bench
    from coign.waveform import WaveformError
    _chain_file(tmp_path / "rf_run.txt", {15: 100.0, 7: 40.0, 0: 20.0}, 4)
    with pytest.raises(WaveformError):
        rf_bench.model_errors(tmp_path)
