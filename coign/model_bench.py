"""Figures of the model bench: the model's own gain per code, range, IF pole, NF and IIP3 in both LNA modes."""

import math
import sys
from pathlib import Path

from coign import fit, model, spice
from coign.waveform import load

MODEL_DECK = spice.ROOT / "benches" / "model_run.sp"
SOURCE_OHMS = 50.0
RF_AMPLITUDE = 632.5e-6
T0 = 290.0


def pin_amplitude(values, source=RF_AMPLITUDE):
    """Tone amplitude at the model's resistive input."""
    return source * values["rin"] / (values["rin"] + SOURCE_OHMS)


def gains(folder, values, prefix="model_gain"):
    """Pin-referred conversion gain of I and Q at each code, from one IF period of the model's output."""
    pin = pin_amplitude(values)
    result = {}
    for code in model.CODES:
        waves = load(Path(folder) / f"{prefix}{code}.txt", ["i", "q"])
        in_phase = abs(fit.tone(waves["time"], waves["i"], model.IF_FREQUENCY, step=0.1e-9, slope=False))
        quadrature = abs(fit.tone(waves["time"], waves["q"], model.IF_FREQUENCY, step=0.1e-9, slope=False))
        wanted, image = fit.sidebands(waves["time"], waves["i"], waves["q"], model.IF_FREQUENCY, step=0.1e-9,
                                      slope=False)
        result[code] = {"i": in_phase / pin, "q": quadrature / pin, "wanted": wanted / pin, "image": image / pin}
    return result


def noise_figure(output_density, gain, values, mode=""):
    """DSB noise figure from the model's own output noise and its conversion gain.

    The source noise reaches the output through both sidebands: 2 4 k T0 Rs (G hrf / gm_rf)^2, where G is the
    pin-referred gain and hrf / gm_rf the pin voltage per source EMF. `mode` is "_lin" for the high-IIP3 mode.
    """
    transfer = values[f"hrf{mode}"] / values[f"gm_rf{mode}"]
    source = 2 * 4 * model.BOLTZMANN * T0 * SOURCE_OHMS * (gain * transfer) ** 2
    if source <= 0:
        raise ValueError("no conversion gain")
    return 10 * math.log10(1 + output_density ** 2 / source)


def spread_pct(poles):
    """Largest pole over the smallest, less one, in percent."""
    if min(poles) <= 0:
        raise ValueError("a pole is missing")
    return 100 * (max(poles) / min(poles) - 1)


def run_model(folder, header, values):
    """Run the model's deck with this corner's card and return its figures."""
    Path(folder, "model_card.spice").write_text(model.card(values))
    output = spice.run(spice.compose(MODEL_DECK, header), folder, "model_run")
    names = [f"{name}{code}" for code in model.CODES
             for name in ("gain_run", "gain_lin_run", "output_noise", "output_noise_lin", "zt_test", "pole")]
    return spice.figures(output, names)


def main():
    header, netlist, folder = spice.bench_files()
    figures, values = model.block_runs(folder, header, netlist)
    print("model parameters from the block runs:")
    for key, value in values.items():
        print(f"  {key:14s} {value:.6g}")
    outputs = run_model(folder, header, values)
    gain = gains(folder, values)

    # gain per code and its steps
    decibels = {code: fit.db(min(gain[code]["i"], gain[code]["q"])) for code in model.CODES}
    for code in model.CODES:
        print(f"model_gain{code}_db = {decibels[code]:.3f}")
    steps = [decibels[code + 1] - decibels[code] for code in range(15)]
    print(f"model_range_db = {decibels[15] - decibels[0]:.3f}")
    print(f"model_min_step_db = {min(steps):.3f}")
    print(f"model_image_rejection_db = {fit.db(gain[15]['wanted'] / gain[15]['image']):.2f}")

    # test mode and IF pole
    poles = [outputs[f"pole{code}"] for code in model.CODES]
    for code in model.CODES:
        print(f"model_zt_test{code}_ohm = {outputs[f'zt_test{code}']:.1f}")
        print(f"model_pole{code}_mhz = {poles[code] / 1e6:.3f}")
    print(f"model_pole_spread_pct = {spread_pct(poles):.2f}")
    block_zt = figures["zt_static15"] * values["k_inj"]
    print(f"model_test_zt15_less_blocks_db = {fit.db(outputs['zt_test15'] / block_zt):.3f}")

    # noise
    for code in model.CODES:
        gain_i = gain[code]["i"]
        print(f"model_nf{code}_db = {noise_figure(outputs[f'output_noise{code}'], gain_i, values):.3f}")
    print(f"model_nf_db = {noise_figure(outputs['output_noise15'], gain[15]['i'], values):.3f}")

    # high-IIP3 mode
    gain_lin = gains(folder, values, "model_gain_lin")
    decibels_lin = {code: fit.db(min(gain_lin[code]["i"], gain_lin[code]["q"])) for code in model.CODES}
    for code in model.CODES:
        print(f"model_gain{code}_lin_db = {decibels_lin[code]:.3f}")
    print(f"model_range_lin_db = {decibels_lin[15] - decibels_lin[0]:.3f}")
    print(f"model_step15_lin_db = {decibels[15] - decibels_lin[15]:.3f}")
    nf_lin = noise_figure(outputs["output_noise_lin15"], gain_lin[15]["i"], values, "_lin")
    print(f"model_nf_lin_db = {nf_lin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
