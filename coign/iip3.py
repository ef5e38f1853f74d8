"""Figures of the iip3 bench: input intercept from one two-tone level."""

import os
import sys

from coign import fit
from coign.nf import figure_from_log
from coign.waveform import load, window

TONES = (3e6, 5e6)
PRODUCTS = (1e6, 7e6)
FIT_WINDOW = (0.7e-6, 1.7e-6)


def intercept(tone_dbm, fundamentals, products):
    """Input IP3 in dBm from the tone level and the output amplitudes, on the worse side."""
    if min(fundamentals) <= 0 or min(products) <= 0:
        raise ValueError("amplitudes must be positive")
    low = tone_dbm + (fit.db(fundamentals[0]) - fit.db(products[0])) / 2
    high = tone_dbm + (fit.db(fundamentals[1]) - fit.db(products[1])) / 2
    return min(low, high)


def main(folder):
    tone_dbm = figure_from_log(os.path.join(folder, "run.log"), "tone_dbm")
    waves = window(load(os.path.join(folder, "iip3_run.txt"), ["if_i"]), *FIT_WINDOW)
    frequencies = TONES + PRODUCTS
    fitted = fit.tones(waves["time"], waves["if_i"], list(frequencies), step=0.2e-9)
    amplitudes = {frequency: abs(value) for frequency, value in zip(frequencies, fitted)}
    for frequency, amplitude in amplitudes.items():
        print(f"if_{frequency / 1e6:.0f}mhz_mv = {amplitude * 1e3:.5g}")
    result = intercept(tone_dbm, [amplitudes[f] for f in TONES], [amplitudes[f] for f in PRODUCTS])
    print(f"iip3_dbm = {result:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
