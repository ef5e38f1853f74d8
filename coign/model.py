"""Parameters of the Verilog-A model from the block runs, and the model's card."""

import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from coign import fit, nf, spice
from coign.rawfile import load_ascii
from coign.waveform import load, window

BOLTZMANN = 1.380649e-23
CODES = range(16)
RF_FREQUENCY = 1575.42e6
IF_FREQUENCY = 4e6
TEST_STEP = 10e-6
TEST_HIGH = 15e-6
UNCOMPRESSED_SCALE = 10.0
GAIN_RESOLUTION = 1e-6
COMPRESSION_WINDOWS = ((6e-9, 10e-9), (16e-9, 20e-9))
PINS = ("lna", "steer", "bal", "mix", "tia", "bias")
MODES = ("on", "test", "off")
BLOCK_DECK = spice.ROOT / "benches" / "model_blocks.sp"
POWERDOWN_DECK = spice.ROOT / "benches" / "powerdown.sp"
OSDI = spice.ROOT / "build" / "model" / "frontend_analog.osdi"

BLOCK_FIGURES = (
    ["ribias", "vcm_out", "rcom", "gm_rf", "hrf", "rin", "zt_active15", "vo_top", "vo_bottom",
     "vo_test_high", "vo_test_low", "x_test_high", "x_test_low", "vitest_high"]
    + [f"{name}{code}" for code in CODES for name in ("rf", "cf", "zt_static", "zt_static_if", "a_lo", "a_if", "g_shunt")]
    + [f"idd_{pin}_{mode}" for pin in PINS for mode in ("on", "test")]
    + ["gm_rf_lin", "hrf_lin", "idd_lna_lin", "idd_steer_lin"])
POWERDOWN_FIGURES = {"lna": "vddlna_ua", "steer": "vddsteer_ua", "bal": "vddbal_ua", "mix": "vddmix_ua",
                     "tia": "vddtia_ua", "bias": "vddbias_ua"}


def amplifier_pole(gain_low, gain_if, frequency=IF_FREQUENCY):
    """Pole of a one-pole amplifier from its gain magnitude at a low frequency and at `frequency`."""
    if not 0 < gain_if < gain_low:
        raise ValueError(f"amplifier gain {gain_if:g} at {frequency:g} Hz is not below {gain_low:g} at low frequency")
    return frequency / math.sqrt((gain_low / gain_if) ** 2 - 1)


def transimpedance(frequency, gain, pole, shunt, resistance, capacitance):
    """Difference-current transimpedance of the TIA: a / (y_shunt + (1 + a) y_f), with a one-pole amplifier."""
    amplifier = gain / (1 + 1j * frequency / pole)
    feedback = 1 / resistance + 2j * math.pi * frequency * capacitance
    return amplifier / (shunt + (1 + amplifier) * feedback)


def loop_capacitance(magnitude, frequency, gain, pole, shunt, resistance):
    """Feedback capacitance that gives the TIA the measured transimpedance magnitude at `frequency`.

    The network's own capacitance, measured alone, misses what the amplifier's layout adds across it.
    """
    def excess(capacitance):
        return abs(transimpedance(frequency, gain, pole, shunt, resistance, capacitance)) - magnitude

    if excess(0.0) <= 0:
        raise ValueError(f"{magnitude:g} ohm at {frequency:g} Hz is not below the transimpedance with no capacitance")
    return brentq(excess, 0.0, 1e-9, xtol=1e-17)


def compression_scale(pin_small, current_small, pin_large, current_large):
    """Pin voltage scale vx of a tanh front end, vx tanh(v / vx), from the tone gain at two amplitudes.

    For a tone of amplitude A the fundamental gain of vx tanh(v / vx) falls as 1 - A^2 / (4 vx^2).
    A gain loss under GAIN_RESOLUTION is taken as none: two fits of one linear gain differ by rounding,
    which would otherwise give a scale of thousands of volts.
    """
    if min(pin_small, current_small, pin_large, current_large) <= 0 or pin_large <= pin_small:
        raise ValueError("compression needs a small and a larger tone, both with output")
    ratio = (current_large / pin_large) / (current_small / pin_small)
    if ratio >= 1 - GAIN_RESOLUTION:
        return math.inf
    return pin_large / (2 * math.sqrt(1 - ratio))


def fitted_scale(name, pin_small, current_small, pin_large, current_large):
    """The compression scale, or a bound where the large tone shows no compression.

    A starved or expanding front end keeps its gain up to the large tone. The model then takes the scale
    at which that tone would have lost 0.25 %, ten times its pin amplitude, and says so.
    """
    scale = compression_scale(pin_small, current_small, pin_large, current_large)
    if math.isinf(scale):
        scale = UNCOMPRESSED_SCALE * pin_large
        print(f"{name}: no compression up to the large tone; taken as {scale:.4g} V, "
              f"{UNCOMPRESSED_SCALE:g} times its pin amplitude")
    return scale


def injector_gain(figures):
    """Difference current per tester current, from the test-mode levels at 15 and 5 uA (code 15).

    The difference current i_P - i_N returns through the shunt at the virtual ground and the feedback network.
    """
    step_x = figures["x_test_high"] - figures["x_test_low"]
    step_out = figures["vo_test_high"] - figures["vo_test_low"]
    current = step_x * figures["g_shunt15"] + (step_x + step_out) / figures["rf15"]
    return current / TEST_STEP


def amplifier_noise(powers_if, transimpedance, rf15, rcom, kelvin):
    """Amplifier current noise at the virtual ground, as difference current, once the resistors' own is taken out."""
    tia = nf.tia_current_density(powers_if, transimpedance)
    resistors = 2 * 4 * BOLTZMANN * kelvin * (1 / rf15 + 1 / rcom)
    return math.sqrt(max(tia - resistors, 0.0))


def compression(folder, name="model_compression.txt"):
    """Pin amplitude and mixer difference current of the small and the large tone."""
    waves = load(Path(folder) / name, ["rfin", "imix"])
    amplitudes = []
    for start, stop in COMPRESSION_WINDOWS:
        part = window(waves, start, stop)
        pin = abs(fit.tone(part["time"], part["rfin"], RF_FREQUENCY, step=2e-12, slope=False))
        current = abs(fit.tone(part["time"], part["imix"], RF_FREQUENCY, step=2e-12, slope=False))
        amplitudes.append((pin, current))
    return amplitudes


def parameters(figures, folder, kelvin):
    """The model's parameters from the block runs' figures and files."""
    values = {
        "rin": figures["rin"],
        "ribias": figures["ribias"],
        "ritest": figures["vitest_high"] / TEST_HIGH,
        "gm_rf": figures["gm_rf"],
        "rcom": figures["rcom"],
        "g_shunt": float(np.mean([figures[f"g_shunt{code}"] for code in CODES])),
        "vsat": min(figures["vo_top"], -figures["vo_bottom"]),
        "vcm_out": figures["vcm_out"],
        "k_inj": injector_gain(figures),
        "hrf": figures["hrf"],
    }
    # feedback network and amplifier per code; the capacitance is the one that the loop sees
    for code in CODES:
        values[f"rf{code}"] = figures[f"rf{code}"]
        values[f"av{code}"] = figures[f"a_lo{code}"]
        values[f"fa{code}"] = amplifier_pole(figures[f"a_lo{code}"], figures[f"a_if{code}"])
    for code in CODES:
        values[f"cf{code}"] = loop_capacitance(figures[f"zt_static_if{code}"], IF_FREQUENCY, values[f"av{code}"],
                                               values[f"fa{code}"], values["g_shunt"], values[f"rf{code}"])
    for pin in PINS:
        for mode in ("on", "test"):
            values[f"idd_{pin}_{mode}"] = figures[f"idd_{pin}_{mode}"]
        values[f"idd_{pin}_off"] = figures[POWERDOWN_FIGURES[pin]] * 1e-6
    values["idd_lna_lin"] = figures["idd_lna_lin"]
    values["idd_steer_lin"] = figures["idd_steer_lin"]

    # compression referred to the pin
    (pin_small, current_small), (pin_large, current_large) = compression(folder)
    values["vx_rf"] = fitted_scale("vx_rf", pin_small, current_small, pin_large, current_large)

    # noise: RF factor up to the mixer output, then the amplifier's share of the TIA side
    total_rf, powers_rf = nf.contributions(load_ascii(Path(folder) / "model_rf_noise.raw"))
    values["f_rf"], _ = nf.rf_factor(total_rf, powers_rf, kelvin)
    _, powers_if = nf.contributions(load_ascii(Path(folder) / "model_if_noise.raw"))
    values["in_amp"] = amplifier_noise(powers_if, figures["zt_active15"], figures["rf15"], figures["rcom"], kelvin)

    # RF path in the high-IIP3 mode
    values["gm_rf_lin"] = figures["gm_rf_lin"]
    values["hrf_lin"] = figures["hrf_lin"]
    (pin_small, current_small), (pin_large, current_large) = compression(folder, "model_compression_lin.txt")
    values["vx_rf_lin"] = fitted_scale("vx_rf_lin", pin_small, current_small, pin_large, current_large)
    total_rf, powers_rf = nf.contributions(load_ascii(Path(folder) / "model_rf_noise_lin.raw"))
    values["f_rf_lin"], _ = nf.rf_factor(total_rf, powers_rf, kelvin)
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("a model parameter is not finite: " + ", ".join(k for k, v in values.items() if not np.isfinite(v)))
    return values


def card(values, name="frontend_model"):
    """A .model line for the OSDI model."""
    lines = [f".model {name} frontend_analog"]
    for key, value in values.items():
        lines.append(f"+ {key}={value:.6g}")
    return "\n".join(lines) + "\n"


def block_runs(folder, header, netlist):
    """Simulate the blocks at the corner and return the model's parameters."""
    output = spice.run(spice.compose(BLOCK_DECK, header, netlist), folder, "model_blocks")
    figures = spice.figures(output, BLOCK_FIGURES)
    output = spice.run(spice.compose(POWERDOWN_DECK, header, netlist), folder, "model_powerdown")
    figures |= spice.figures(output, POWERDOWN_FIGURES.values())
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    return figures, parameters(figures, folder, kelvin)
