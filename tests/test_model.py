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


PHASE = np.linspace(0, 2 * math.pi, 4096, endpoint=False)


def _fundamental(shape, amplitude):
    """Fundamental amplitude of shape(A sin t), by a discrete Fourier sum written here."""
    return 2 * np.mean(shape(amplitude * np.sin(PHASE)) * np.sin(PHASE))


def _knee(knee, power):
    return lambda v: v * (1 + (v / knee) ** 2) ** (-power / 2)


def test_knee_gain_known_answers():
    print("the describing function against a Fourier sum, and the cubic term's loss (3 p / 8)(A / vx)^2 at small A")
    for amplitude in (0.002, 0.02, 0.05):
        expected = _fundamental(_knee(0.03, 0.7), amplitude) / amplitude
        assert model.knee_gain(amplitude, 0.03, 0.7) == pytest.approx(expected, rel=1e-9)
    assert 1 - model.knee_gain(0.001, 0.03, 2.0) == pytest.approx(3 * 2.0 / 8 * (0.001 / 0.03) ** 2, rel=1e-3)
    assert model.intercept_amplitude(0.03, 1.5) == pytest.approx(0.04, rel=1e-12)


AMPLITUDES = [1e-3, 6e-3, 12e-3, 18e-3, 25e-3, 35e-3]


def test_knee_fit_recovers_its_own_shape_in_either_order():
    print("a knee of 40 mV with power 0.7, the steps given rising and falling")
    currents = [_fundamental(_knee(0.04, 0.7), amplitude) for amplitude in AMPLITUDES]
    for pins, values in ((AMPLITUDES, currents), (AMPLITUDES[::-1], currents[::-1])):
        knee, power = model.knee_fit(pins, values)
        assert knee == pytest.approx(0.04, rel=1e-4)
        assert power == pytest.approx(0.7, rel=1e-4)


def test_knee_fit_of_a_tanh_keeps_its_intercept():
    print("a 30 mV tanh has its intercept at 60 mV at the pin; the fit must put it there within 0.1 dB")
    currents = [_fundamental(lambda v: 0.03 * np.tanh(v / 0.03), amplitude) for amplitude in AMPLITUDES]
    knee, power = model.knee_fit(AMPLITUDES, currents)
    assert 20 * math.log10(model.intercept_amplitude(knee, power) / 0.06) == pytest.approx(0.0, abs=0.1)


def test_knee_fit_without_compression_is_none():
    print("a gain constant to a rounding error either side is no compression; 1 % of loss is some")
    for ratio in (1 - 1e-12, 1 + 1e-12):
        assert model.knee_fit(AMPLITUDES, [2 * a * (ratio if index else 1) for index, a in enumerate(AMPLITUDES)]) is None
    assert model.knee_fit(AMPLITUDES, [2 * a * (0.99 if index else 1) for index, a in enumerate(AMPLITUDES)]) is not None


def test_knee_fit_needs_three_distinct_tones_with_output():
    with pytest.raises(ValueError):
        model.knee_fit([1e-3, 1e-2], [1e-3, 1e-2])
    with pytest.raises(ValueError):
        model.knee_fit([1e-3, 1e-2, 1e-2], [1e-3, 1e-2, 1e-2])
    with pytest.raises(ValueError):
        model.knee_fit([1e-3, 1e-2, 2e-2], [1e-3, 0.0, 2e-2])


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


@pytest.mark.parametrize("program, line, linked", [
    ("Sequencer.vvp", 'simulation="ivlng" sim_args=["{path}"]', 'sim_args=["./sequencer.vvp"]'),
    ("Sequencer.so", 'simulation="{path}" delay=150p', 'simulation="./sequencer.so" delay=150p'),
])
def test_link_cosim_uses_a_lower_case_link(tmp_path, program, line, linked):
    print("an Icarus program in sim_args or a Verilator library in simulation= gets a lower-case link")
    path = tmp_path / "Build" / program
    path.parent.mkdir()
    path.write_text("")
    text = spice.link_cosim(".model seq d_cosim " + line.format(path=path), tmp_path)
    assert linked in text
    assert (tmp_path / program.lower()).resolve() == path.resolve()


def test_link_cosim_leaves_a_simulator_name():
    text = '.model seq d_cosim simulation="ivlng"'
    assert spice.link_cosim(text, "/nowhere") == text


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


def test_pin_amplitude_of_a_matched_tone():
    from coign import model_records
    print("-10 dBm available from 50 ohm into 50 ohm is 100 uW, 100 mV peak at the pin; a short gives none")
    assert model_records.pin_amplitude(-10.0, 50.0) == pytest.approx(0.1, rel=1e-9)
    assert model_records.pin_amplitude(-10.0, 1e-12) == pytest.approx(0.0, abs=1e-12)


def test_compressing_stage_reads_each_mode_own_knee():
    from coign import model_records
    print("a knee that loses over half a dB at the point is the RF path; one far above it leaves the TIA")
    amplitude = model_records.pin_amplitude(-20.0, 50.0)
    tight, loose = {"vx": amplitude, "px": 1.0}, {"vx": 100 * amplitude, "px": 1.0}
    assert -20 * math.log10(model.knee_gain(amplitude, amplitude, 1.0)) > 0.5
    for low_noise, linear in ((tight, loose), (loose, tight)):
        values = {"rin": 50.0, "vx_rf": low_noise["vx"], "px_rf": low_noise["px"],
                  "vx_rf_lin": linear["vx"], "px_rf_lin": linear["px"]}
        expected = {id(tight): "RF path", id(loose): "TIA output swing"}
        assert model_records.compressing_stage(values, "ln", -20.0) == expected[id(low_noise)]
        assert model_records.compressing_stage(values, "lin", -20.0) == expected[id(linear)]


def test_compressing_stage_needs_the_knee():
    from coign import model_records
    with pytest.raises(KeyError):
        model_records.compressing_stage({"rin": 50.0, "vx_rf": 0.03}, "ln", -20.0)


def _chain_file(path, gains, columns):
    """A wrdata file of the rf chain: a 1 mV tone at the pin and IF tones of `gains` in each fit window."""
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
    from coign import rf, rf_bench
    transistors = {15: 100.0, rf.LINEAR: 32.0, 7: 40.0, 0: 20.0}
    behaviour = {15: 100.0, rf.LINEAR: 32.0 * 10 ** (-0.4 / 20), 7: 40.0 * 10 ** (0.5 / 20),
                 0: 20.0 * 10 ** (-0.3 / 20)}
    _chain_file(tmp_path / "rf_run.txt", transistors, 4)
    _chain_file(tmp_path / "rf_model.txt", behaviour, 3)
    errors = rf_bench.model_errors(tmp_path)
    assert errors[7]["i"] == pytest.approx(0.5, abs=0.01)
    assert errors[7]["q"] == pytest.approx(0.5, abs=0.01)
    assert errors[0]["i"] == pytest.approx(-0.3, abs=0.01)
    assert errors[15]["i"] == pytest.approx(0.0, abs=0.01)
    assert errors[rf.LINEAR]["q"] == pytest.approx(-0.4, abs=0.01)


def test_model_errors_need_the_model_file(tmp_path):
    from coign import rf, rf_bench
    from coign.waveform import WaveformError
    _chain_file(tmp_path / "rf_run.txt", {15: 100.0, rf.LINEAR: 32.0, 7: 40.0, 0: 20.0}, 4)
    with pytest.raises(WaveformError):
        rf_bench.model_errors(tmp_path)


def _noise_raw(path, powers):
    """An ASCII noise plot with one point: each contributor's power density and their total."""
    names = ["onoise_spectrum"] + [f"onoise_{name}" for name in powers]
    values = [math.sqrt(sum(powers.values()))] + [math.sqrt(power) for power in powers.values()]
    lines = ["Title: noise plot written by the test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names) + 1}", "No. Points: 1", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t1.575420000000000e+09"] + [f"\t{value:.15e}" for value in values]
    path.write_text("\n".join(lines) + "\n")


def _compression_file(path, knee, power=1.0, gm=0.05, smallest=1e-3):
    """A compression run of a v (1 + (v / vx)^2)^(-p / 2) front end: six steps of 55 ns, the first at `smallest`."""
    time = np.linspace(0, 330e-9, 165001)
    steps = smallest * np.array([1, 6, 12, 18, 25, 35])
    pin = steps[np.minimum((time / 55e-9).astype(int), 5)] * np.sin(2 * np.pi * model.RF_FREQUENCY * time)
    current = gm * (pin if knee is None else _knee(knee, power)(pin))
    np.savetxt(path, np.column_stack([time, pin, time, current]))


def _block_folder(folder):
    """Figures and files of block runs with known answers in both LNA modes."""
    figures = {name: 1.0 for name in model.BLOCK_FIGURES}
    for code in model.CODES:
        figures |= {f"rf{code}": 1000.0 + 200 * code, f"a_lo{code}": 50.0, f"a_if{code}": 40.0,
                    f"g_shunt{code}": 250e-6}
        pole = model.amplifier_pole(50.0, 40.0)
        figures[f"zt_static_if{code}"] = abs(model.transimpedance(model.IF_FREQUENCY, 50.0, pole, 250e-6,
                                                                  figures[f"rf{code}"], 4e-12))
    figures |= {"vo_top": 0.8, "vo_bottom": -0.8, "x_test_high": 0.0, "x_test_low": 0.0, "vo_test_high": 0.02,
                "vo_test_low": -0.02, "zt_active15": 3000.0, "rcom": 2500.0, "gm_rf": 0.056, "hrf": 0.028,
                "gm_rf_lin": 0.018, "hrf_lin": 0.009, "idd_lna_on": 3.4e-3, "idd_steer_on": 2e-10,
                "idd_lna_lin": 1.18e-3, "idd_steer_lin": 2.37e-3, "idd_steer_test": 1e-10}
    figures |= {name: 0.01 for name in model.POWERDOWN_FIGURES.values()}
    figures["vddsteer_ua"] = 0.5

    # low-noise F 1.5 and high-IIP3 F 3, each at 290 K
    _noise_raw(folder / "model_rf_noise.raw", {"rs": 1e-16, "xlna.xm1": 0.5e-16})
    _noise_raw(folder / "model_rf_noise_lin.raw", {"rs": 1e-16, "xlna.xm1": 1e-16, "xlna.xm2b": 1e-16})
    _noise_raw(folder / "model_if_noise.raw", {"rs": 1e-16, "xtiai.xamp": 1e-12})
    _compression_file(folder / "model_compression.txt", 0.02, 0.8, smallest=0.5e-3)
    _compression_file(folder / "model_compression_lin.txt", 0.06, 1.6, gm=0.018, smallest=1.5e-3)
    return figures


def test_parameters_of_both_modes(tmp_path):
    print("block runs with knees of 20 and 60 mV at powers 0.8 and 1.6, F 1.5 and 3, 0.5 uA of VDDSTEER in power-down")
    values = model.parameters(_block_folder(tmp_path), tmp_path, 290.0)
    assert not {"vx_rf", "px_rf", "vx_rf_lin", "px_rf_lin"} & set(values)
    values |= model.compression_parameters(tmp_path)
    assert values["gm_rf"] == pytest.approx(0.056)
    assert values["gm_rf_lin"] == pytest.approx(0.018)
    assert values["hrf_lin"] == pytest.approx(0.009)
    # the tone fits over sampled waves leave a few tenths of a percent
    assert values["vx_rf"] == pytest.approx(0.02, rel=5e-3)
    assert values["px_rf"] == pytest.approx(0.8, rel=5e-3)
    assert values["vx_rf_lin"] == pytest.approx(0.06, rel=5e-3)
    assert values["px_rf_lin"] == pytest.approx(1.6, rel=5e-3)
    assert values["f_rf"] == pytest.approx(1.5, rel=1e-6)
    assert values["f_rf_lin"] == pytest.approx(3.0, rel=1e-6)
    assert values["idd_lna_lin"] == pytest.approx(1.18e-3)
    assert values["idd_steer_lin"] == pytest.approx(2.37e-3)
    assert values["idd_steer_on"] == pytest.approx(2e-10)
    assert values["idd_steer_test"] == pytest.approx(1e-10)
    assert values["idd_steer_off"] == pytest.approx(0.5e-6)


def test_card_names_only_parameters_of_the_model(tmp_path):
    print("every parameter of the card is declared in the Verilog-A, and every mode parameter is in the card")
    source = (spice.ROOT / "model" / "frontend_analog.va").read_text()
    declared = set()
    for line in source.splitlines():
        if line.strip().startswith("parameter real"):
            declared |= {part.split("=")[0].strip() for part in line.strip()[len("parameter real"):].split(",")}
    values = model.parameters(_block_folder(tmp_path), tmp_path, 290.0) | model.compression_parameters(tmp_path)
    assert set(values) <= declared
    assert {name for name in declared if name.endswith("_lin") or "steer" in name} <= set(values)
    assert {"gm_rf_lin", "hrf_lin", "f_rf_lin", "vx_rf_lin", "px_rf_lin", "idd_steer_off"} <= set(values)


def test_uncompressed_high_iip3_mode_is_bounded(tmp_path, capsys):
    print("a high-IIP3 compression run without compression gives a knee of ten times the largest tone at the pin")
    figures = _block_folder(tmp_path)
    _compression_file(tmp_path / "model_compression_lin.txt", None, gm=0.018, smallest=1.5e-3)
    values = model.compression_parameters(tmp_path)
    assert values["vx_rf_lin"] == pytest.approx(10 * 35 * 1.5e-3, rel=1e-3)
    assert values["px_rf_lin"] == 1.0
    assert "vx_rf_lin: no compression" in capsys.readouterr().out


def test_high_iip3_runs_must_be_there(tmp_path):
    from coign.waveform import WaveformError
    print("a missing high-IIP3 noise run, a garbled and a missing compression run must fail")
    figures = _block_folder(tmp_path)
    (tmp_path / "model_rf_noise_lin.raw").unlink()
    with pytest.raises(WaveformError):
        model.parameters(figures, tmp_path, 290.0)
    figures = _block_folder(tmp_path)
    (tmp_path / "model_compression_lin.txt").write_text("0 1e-3 0 x\n1e-12 2e-3 1e-12\n")
    with pytest.raises(WaveformError):
        model.compression_parameters(tmp_path)
    (tmp_path / "model_compression.txt").unlink()
    with pytest.raises(WaveformError):
        model.compression_parameters(tmp_path)
    figures = _block_folder(tmp_path)
    del figures["vddsteer_ua"]
    with pytest.raises(KeyError):
        model.parameters(figures, tmp_path, 290.0)


def test_noise_figure_of_the_high_iip3_mode():
    print("the high-IIP3 mode refers the source through hrf_lin / gm_rf_lin, here half the low-noise ratio")
    values = {"hrf": 0.028, "gm_rf": 0.056, "hrf_lin": 0.0045, "gm_rf_lin": 0.018}
    gain = 40.0
    source = 2 * 4 * model.BOLTZMANN * 290 * 50 * (gain * 0.25) ** 2
    assert model_bench.noise_figure(math.sqrt(3 * source), gain, values, "_lin") == pytest.approx(6.0206, abs=1e-4)
    assert model_bench.noise_figure(math.sqrt(3 * source), gain, values) == pytest.approx(10 * math.log10(1.75),
                                                                                         abs=1e-4)
    with pytest.raises(KeyError):
        model_bench.noise_figure(math.sqrt(source), gain, {"hrf": 0.028, "gm_rf": 0.056}, "_lin")


def _gain_files(folder, prefix, gains):
    """Model outputs of one IF period per code: I and Q tones of `gains` times the pin amplitude."""
    pin = model_bench.pin_amplitude({"rin": 50.0})
    time = np.arange(100e-9, 350e-9, 0.1e-9)
    for code in model.CODES:
        phase = 2 * np.pi * model.IF_FREQUENCY * time
        np.savetxt(folder / f"{prefix}{code}.txt", np.column_stack(
            [time, gains[code] * pin * np.cos(phase), time, gains[code] * pin * np.sin(phase)]))


def test_gains_read_the_mode_files(tmp_path):
    print("low-noise gains of 100 + 10 code and high-IIP3 gains a third of them, read by their prefix")
    low_noise = {code: 100.0 + 10 * code for code in model.CODES}
    high_iip3 = {code: value / 3 for code, value in low_noise.items()}
    _gain_files(tmp_path, "model_gain", low_noise)
    _gain_files(tmp_path, "model_gain_lin", high_iip3)
    found = model_bench.gains(tmp_path, {"rin": 50.0}, "model_gain_lin")
    assert found[15]["i"] == pytest.approx(250.0 / 3, rel=1e-3)
    assert found[0]["q"] == pytest.approx(100.0 / 3, rel=1e-3)
    assert model_bench.gains(tmp_path, {"rin": 50.0})[15]["i"] == pytest.approx(250.0, rel=1e-3)
    (tmp_path / "model_gain_lin7.txt").unlink()
    from coign.waveform import WaveformError
    with pytest.raises(WaveformError):
        model_bench.gains(tmp_path, {"rin": 50.0}, "model_gain_lin")


def test_intercept_takes_the_run_and_its_tone_level(tmp_path):
    from coign import iip3, model_records
    from coign.waveform import WaveformError
    print("tones at -25 dBm through a 10 MHz pole, a product 40 dB under the 6 MHz tone")
    corner = 10e6
    time = np.arange(0.6e-6, 0.9e-6, 0.1e-9)
    high = 0.1 / math.sqrt(1 + (6 / 10) ** 2)
    lines = {2e6: 0.1 / math.sqrt(1 + (2 / 10) ** 2), 6e6: high, 10e6: high / 100}
    signal = sum(a * np.exp(2j * np.pi * f * time + 0.4j) for f, a in lines.items())
    np.savetxt(tmp_path / "model_iip3_lin.txt", np.column_stack([time, signal.real, time, signal.imag]))
    attenuation = 10 * math.log10((1 + (iip3.PRODUCT / corner) ** 2) / (1 + (6e6 / corner) ** 2))
    expected = -25 + (40 - attenuation) / 2
    assert model_records.intercept(tmp_path / "model_iip3_lin.txt", -25.0) == pytest.approx(expected, abs=0.01)
    assert model_records.intercept(tmp_path / "model_iip3_lin.txt", -40.0) == pytest.approx(expected - 15, abs=0.01)
    (tmp_path / "model_iip3.txt").write_text("0 0.1 0\n")
    with pytest.raises(WaveformError):
        model_records.intercept(tmp_path / "model_iip3.txt", -40.0)
