"""Parameters of the Verilog-A model from the block runs, and the model's card."""

import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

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
COMPRESSION_STEP = 55e-9
COMPRESSION_SETTLE = 48e-9
COMPRESSION_SPAN = 6 / RF_FREQUENCY
COMPRESSION_LEVELS = 6
KNEE_POWER_RANGE = (0.1, 4.0)
PINS = ("lna", "steer", "bal", "mix", "tia", "bias")
MODES = ("on", "test", "off")
BLOCK_DECK = spice.ROOT / "benches" / "model_blocks.sp"
COMPRESSION_DECK = spice.ROOT / "benches" / "model_compression.sp"
POWERDOWN_DECK = spice.ROOT / "benches" / "powerdown.sp"
OSDI = spice.ROOT / "build" / "model" / "frontend_analog.osdi"

BLOCK_FIGURES = (
    ["ribias", "vcm_out", "vin_cm", "vtrim", "rcom", "gm_rf", "hrf", "rin", "zt_active15", "vo_top", "vo_bottom",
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


def knee_gain(amplitude, knee, power, nodes=48):
    """Fundamental gain of v (1 + (v / vx)^2)^(-p / 2) for a tone of `amplitude`, its small-signal gain being 1.

    The describing function (4 / pi) times the integral over a quarter period of sin^2 t (1 + (A sin t / vx)^2)^(-p / 2),
    by Gauss-Legendre quadrature, which is exact to rounding for so smooth an integrand.
    """
    points, weights = np.polynomial.legendre.leggauss(nodes)
    phase = (points + 1) * math.pi / 4
    sine = np.sin(phase)
    amplitude = np.asarray(amplitude, float)[..., None]
    integrand = sine ** 2 * (1 + (amplitude * sine / knee) ** 2) ** (-power / 2)
    return (4 / math.pi) * (math.pi / 4) * np.sum(weights * integrand, axis=-1)


def intercept_amplitude(knee, power):
    """Pin amplitude of the third-order intercept of v (1 + (v / vx)^2)^(-p / 2): its cubic term is p v^3 / (2 vx^2)."""
    return knee * math.sqrt(8 / (3 * power))


def knee_fit(pins, currents):
    """Knee vx and power p of v (1 + (v / vx)^2)^(-p / 2) from the tone gain at several amplitudes.

    The gains are taken against the smallest tone's; the fit is least squares in dB. The cubic term sets the
    gain's bend at the middle steps, the power how fast it falls through compression. Returns None when no
    step has lost more than GAIN_RESOLUTION, where the RF path shows no compression to fit.
    """
    pins = np.asarray(pins, float)
    currents = np.asarray(currents, float)
    if pins.shape != currents.shape or len(pins) < 3 or min(pins.min(), currents.min()) <= 0:
        raise ValueError("a knee fit needs three or more tones, each with a pin amplitude and an output")
    order = np.argsort(pins)
    pins, currents = pins[order], currents[order]
    if np.any(np.diff(pins) <= 0):
        raise ValueError("the tones of a knee fit need distinct amplitudes")
    relative = (currents / pins) / (currents[0] / pins[0])
    if relative.min() >= 1 - GAIN_RESOLUTION:
        return None
    deepest = int(np.argmin(relative))
    start = pins[deepest] * math.sqrt(3 / (8 * (1 - relative[deepest])))
    upper = UNCOMPRESSED_SCALE * pins[-1]

    def residual(x):
        knee, power = math.exp(x[0]), x[1]
        gains = knee_gain(pins, knee, power)
        return 20 * np.log10(gains / gains[0]) - 20 * np.log10(relative)

    low, high = KNEE_POWER_RANGE
    result = least_squares(residual, [math.log(min(start, upper)), 1.0],
                           bounds=([math.log(pins[0]), low], [math.log(upper), high]), x_scale=[1.0, 1.0],
                           xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ValueError(f"the knee fit did not converge: {result.message}")
    return math.exp(result.x[0]), float(result.x[1])


def fitted_knee(name, pins, currents):
    """The knee and power, or a bound where no step shows compression.

    A starved or expanding front end keeps its gain up to the largest tone. The model then takes a knee of
    UNCOMPRESSED_SCALE times that tone's pin amplitude with a power of 1, at which the tone would have lost
    about 0.4 %, and says so.
    """
    found = knee_fit(pins, currents)
    if found is None:
        found = (UNCOMPRESSED_SCALE * max(pins), 1.0)
        print(f"{name}: no compression up to the largest tone; knee taken as {found[0]:.4g} V with power 1, "
              f"{UNCOMPRESSED_SCALE:g} times its pin amplitude")
    return found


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
    """Pin amplitude and mixer difference current of each step of the compression run, as two lists."""
    waves = load(Path(folder) / name, ["rfin", "imix"])
    pins, currents = [], []
    for index in range(COMPRESSION_LEVELS):
        start = index * COMPRESSION_STEP + COMPRESSION_SETTLE
        part = window(waves, start, start + COMPRESSION_SPAN)
        pins.append(abs(fit.tone(part["time"], part["rfin"], RF_FREQUENCY, step=2e-12, slope=False)))
        currents.append(abs(fit.tone(part["time"], part["imix"], RF_FREQUENCY, step=2e-12, slope=False)))
    return pins, currents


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


    # noise: RF factor up to the mixer output, then the amplifier's share of the TIA side
    total_rf, powers_rf = nf.contributions(load_ascii(Path(folder) / "model_rf_noise.raw"))
    values["f_rf"], _ = nf.rf_factor(total_rf, powers_rf, kelvin)
    _, powers_if = nf.contributions(load_ascii(Path(folder) / "model_if_noise.raw"))
    values["in_amp"] = amplifier_noise(powers_if, figures["zt_active15"], figures["rf15"], figures["rcom"], kelvin)

    # RF path in the high-IIP3 mode
    values["gm_rf_lin"] = figures["gm_rf_lin"]
    values["hrf_lin"] = figures["hrf_lin"]
    total_rf, powers_rf = nf.contributions(load_ascii(Path(folder) / "model_rf_noise_lin.raw"))
    values["f_rf_lin"], _ = nf.rf_factor(total_rf, powers_rf, kelvin)
    if not all(np.isfinite(value) for value in values.values()):
        raise ValueError("a model parameter is not finite: " + ", ".join(k for k, v in values.items() if not np.isfinite(v)))
    return values


def compression_parameters(folder):
    """Knee and power of the RF path's compression in both LNA modes, from the compression run's steps."""
    values = {}
    values["vx_rf"], values["px_rf"] = fitted_knee("vx_rf", *compression(folder))
    values["vx_rf_lin"], values["px_rf_lin"] = fitted_knee("vx_rf_lin", *compression(folder, "model_compression_lin.txt"))
    return values


def card(values, name="frontend_model"):
    """A .model line for the OSDI model."""
    lines = [f".model {name} frontend_analog"]
    for key, value in values.items():
        lines.append(f"+ {key}={value:.6g}")
    return "\n".join(lines) + "\n"


def block_runs(folder, header, netlist, compression=False):
    """Simulate the blocks at the corner and return their figures and the model's parameters.

    The compression run costs some CPU-minutes, so only the benches that drive the model into compression ask
    for it; without it the card leaves vx_rf, px_rf and their high-IIP3 pair at the Verilog-A defaults.
    """
    output = spice.run(spice.compose(BLOCK_DECK, header, netlist), folder, "model_blocks")
    figures = spice.figures(output, BLOCK_FIGURES)
    output = spice.run(spice.compose(POWERDOWN_DECK, header, netlist), folder, "model_powerdown")
    figures |= spice.figures(output, POWERDOWN_FIGURES.values())
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    values = parameters(figures, folder, kelvin)
    if compression:
        levels = Path(folder) / "compression_levels.spice"
        levels.write_text(f"* levels of the block runs' operating point\n"
                          f".param vin_cm={figures['vin_cm']:.6g} vtrim={figures['vtrim']:.6g}\n")
        output = spice.run(spice.compose(COMPRESSION_DECK, header, levels, netlist), folder, "model_compression")
        spice.figures(output, ["compression_runs"])
        values |= compression_parameters(folder)
    else:
        print("model compression: not fitted in this bench; the card leaves it at the Verilog-A defaults")
    return figures, values
