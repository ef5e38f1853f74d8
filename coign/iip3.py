"""Figures of the iip3 bench: input intercept from one two-tone level."""

import os
import sys

import numpy as np

from coign import fit
from coign.nf import figure_from_log
from coign.waveform import WaveformError, load, uniform, window

TONES = (2e6, 6e6)
PRODUCT = 10e6
IMAGE_SIDE = -2e6
LO_FREQUENCY = 1571.42e6
FIT_WINDOW = (0.65e-6, 0.9e-6)
LINEAR_WINDOW = (0.975e-6, 1.225e-6)
MODES = (("low-noise", "", FIT_WINDOW), ("high-IIP3", "linear_", LINEAR_WINDOW))


def lines(time, in_phase, quadrature, frequencies, step):
    """Complex amplitudes of I + jQ at signed frequencies, fitted together with an offset."""
    grid, in_phase = uniform(time, in_phase, step)
    _, quadrature = uniform(time, quadrature, step)
    if len(grid) < 2 * len(frequencies) + 2:
        raise WaveformError("too few samples for a fit")
    signal = in_phase + 1j * quadrature
    basis = np.column_stack([np.exp(2j * np.pi * f * grid) for f in frequencies] + [np.ones_like(grid)])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return [abs(value) for value in coefficients[:len(frequencies)]]


def pole(low, high, frequencies=TONES):
    """IF pole in Hz from the two tones' output amplitudes, for equal tones at the pin."""
    ratio = (high / low) ** 2
    if not 0 < ratio < 1:
        raise ValueError("the upper tone must come out smaller than the lower one")
    f_low, f_high = frequencies
    return float(np.sqrt((f_high ** 2 * ratio - f_low ** 2) / (1 - ratio)))


def intercept(tone_dbm, tone, product, attenuation_db=0.0):
    """Input IP3 in dBm from a tone and its product at the output, and the IF filter's extra loss at the product.

    The filter takes attenuation_db more from the product than from the tone, so the ratio at the input is the
    output ratio less that loss.
    """
    if tone <= 0 or product <= 0:
        raise ValueError("amplitudes must be positive")
    return tone_dbm + (fit.db(tone) - fit.db(product) - attenuation_db) / 2


def rf_lines(time, values, frequencies, step):
    """Amplitudes of a real RF waveform at the given frequencies, fitted together with the LO's harmonics."""
    grid, values = uniform(time, values, step)
    harmonics = [k * LO_FREQUENCY for k in (1, 2, 3)]
    everything = list(frequencies) + harmonics
    if len(grid) < 2 * len(everything) + 2:
        raise WaveformError("too few samples for a fit")
    basis = np.column_stack([function(2 * np.pi * f * grid) for f in everything for function in (np.cos, np.sin)]
                            + [np.ones_like(grid)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return [float(np.hypot(coefficients[2 * index], coefficients[2 * index + 1])) for index in range(len(frequencies))]


def balun_intercept(tone_dbm, part):
    """Pin-referred IIP3 of the LNA and balun from the balun output: the upper tone and the product above it."""
    frequencies = [LO_FREQUENCY + offset for offset in (*TONES, IMAGE_SIDE, PRODUCT)]
    _, tone, _, product = rf_lines(part["time"], part["rf"], frequencies, step=20e-12)
    return intercept(tone_dbm, tone, product)


def referred_intercept(tone_dbm, part):
    """IIP3 and the IF pole from one window of I and Q: the 10 MHz product referred to the 6 MHz tone."""
    low, high, _, product = lines(part["time"], part["if_i"], part["if_q"], [*TONES, IMAGE_SIDE, PRODUCT], step=0.2e-9)
    corner = pole(low, high)
    attenuation = 10 * np.log10((1 + (PRODUCT / corner) ** 2) / (1 + (TONES[1] / corner) ** 2))
    return intercept(tone_dbm, high, product, attenuation), corner


def mode_figures(tone_dbm, part, prefix):
    """Print one window's lines and intercepts; returns the intercept."""
    frequencies = [*TONES, IMAGE_SIDE, PRODUCT]
    low, high, image_side, product = lines(part["time"], part["if_i"], part["if_q"], frequencies, step=0.2e-9)
    for frequency, amplitude in zip(frequencies, (low, high, image_side, product)):
        print(f"{prefix}if_{frequency / 1e6:+.0f}mhz_mv = {amplitude * 1e3:.5g}")

    # print the 6 MHz tone and the product in dB for the sweep's slopes
    print(f"{prefix}if_6mhz_dbv = {fit.db(high):.3f}")
    print(f"{prefix}if_10mhz_dbv = {fit.db(product):.3f}")

    # refer the 10 MHz product to the 6 MHz tone through the measured IF pole
    value, corner = referred_intercept(tone_dbm, part)
    print(f"{prefix}if_pole_mhz = {corner / 1e6:.3f}")
    print(f"{prefix}balun_iip3_dbm = {balun_intercept(tone_dbm, part):.2f}")
    print(f"{prefix}iip3_dbm = {value:.2f}")
    return value


def main(folder, log_name="run.log"):
    """Figures of the transistors and, where the bench ran it beside them, of the model, window by window."""
    log = os.path.join(folder, log_name)
    waves = load(os.path.join(folder, "iip3_run.txt"), ["if_i", "if_q", "rf"])
    model_path = os.path.join(folder, "iip3_model.txt")
    model_waves = load(model_path, ["if_i", "if_q"]) if os.path.exists(model_path) else None
    print("# the -2 MHz line holds the image of the 2 MHz tone as well as a product, so it is printed, not used")
    print("# balun_iip3_dbm is referred to the pin from the balun output, at the upper tone's product")
    for mode, prefix, span in MODES:
        print(f"{mode} mode, {span[0] * 1e9:.0f} to {span[1] * 1e9:.0f} ns")
        tone_dbm = figure_from_log(log, prefix + "tone_dbm")
        print(f"{prefix}tone_dbm = {tone_dbm:g}")
        transistors = mode_figures(tone_dbm, window(waves, *span), prefix)
        if model_waves is not None:
            behaviour, _ = referred_intercept(tone_dbm, window(model_waves, *span))
            print(f"{prefix}model_iip3_dbm = {behaviour:.2f}")
            print(f"{prefix}model_iip3_error_db = {behaviour - transistors:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
