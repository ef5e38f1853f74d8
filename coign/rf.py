"""Figures of the rf bench: conversion gain, quadrature and test-mode tracking."""

import os
import sys

import numpy as np

from coign import fit, testmode
from coign.waveform import load, window

RF_FREQUENCY = 1575.42e6
IF_FREQUENCY = 4e6
CODES = (15, 7, 0)
LINEAR = "linear"
WINDOWS = (15, LINEAR, 7, 0)
LO_START = 500e-9
LEAD = 100e-9
SETTLE = 75e-9
WINDOW = 1 / IF_FREQUENCY
TEST_PERIOD = 1e-6
TEST_FIRST = 3.2e-6
TEST_STEP = 10e-6
IMAGE_MARGIN_DB = 20.0


def window_starts():
    """Start of each fit window: one lead after the LO starts, then a settling time after each change.

    The high-IIP3 window follows the code-15 one at the same code, so the two give the mode's step.
    """
    return {name: LO_START + LEAD + index * (WINDOW + SETTLE) for index, name in enumerate(WINDOWS)}


def rf_gains(waves):
    """Pin-referred conversion gain of I, Q and I + jQ, and the image, per window."""
    gains = {}
    for code, start in window_starts().items():
        part = window(waves, start, start + WINDOW)
        pin = abs(fit.tone(part["time"], part["rfin"], RF_FREQUENCY, step=5e-12))
        if pin <= 0:
            raise ValueError(f"code {code}: no RF at the pin")
        in_phase = abs(fit.tone(part["time"], part["if_i"], IF_FREQUENCY, step=0.1e-9, slope=False))
        quadrature = abs(fit.tone(part["time"], part["if_q"], IF_FREQUENCY, step=0.1e-9, slope=False))
        wanted, image = fit.sidebands(part["time"], part["if_i"], part["if_q"], IF_FREQUENCY, step=0.1e-9, slope=False)
        gains[code] = {"i": in_phase / pin, "q": quadrature / pin, "wanted": wanted / pin, "image": image / pin}
    return gains


def test_impedances(waves):
    """Test-mode transimpedance of every code, I and Q."""
    return {channel: testmode.transimpedance(waves["time"], waves[f"if_{channel}"], TEST_PERIOD, TEST_FIRST,
                                             16, TEST_STEP)
            for channel in ("i", "q")}


def tracking(gains, impedances, code):
    """Test-mode step from code 15 to `code` less the RF step, per channel."""
    return {channel: fit.db(impedances[channel][code] / impedances[channel][15])
            - fit.db(gains[code][channel] / gains[15][channel])
            for channel in ("i", "q")}


def main(folder):
    rf_waves = load(os.path.join(folder, "rf_run.txt"), ["rfin", "if_i", "if_q", "idd"])
    test_waves = rf_waves
    gains = rf_gains(rf_waves)
    impedances = test_impedances(test_waves)

    # report steps side by side
    print("code  rf_i_db  rf_q_db  test_i_db  test_q_db  (steps against code 15)")
    for code in CODES:
        rf_steps = [fit.db(gains[code][c] / gains[15][c]) for c in ("i", "q")]
        test_steps = [fit.db(impedances[c][code] / impedances[c][15]) for c in ("i", "q")]
        print(f"{code:4d}  {rf_steps[0]:7.3f}  {rf_steps[1]:7.3f}  {test_steps[0]:9.3f}  {test_steps[1]:9.3f}")
    for code in CODES:
        print(f"rf_code{code}_i_db = {fit.db(gains[code]['i']):.3f}")
        print(f"rf_code{code}_q_db = {fit.db(gains[code]['q']):.3f}")

    print(f"gain_code15_db = {fit.db(min(gains[15]['i'], gains[15]['q'])):.3f}")

    # high-IIP3 mode at code 15
    linear = fit.db(min(gains[LINEAR]["i"], gains[LINEAR]["q"]))
    print(f"rf_linear15_i_db = {fit.db(gains[LINEAR]['i']):.3f}")
    print(f"rf_linear15_q_db = {fit.db(gains[LINEAR]['q']):.3f}")
    print(f"linear_gain_code15_db = {linear:.3f}")
    print(f"linear_gain_step_db = {fit.db(min(gains[15]['i'], gains[15]['q'])) - linear:.3f}")
    for code in (0, 7):
        print(f"track_code{code}_db = {testmode.worst(tracking(gains, impedances, code).values()):.3f}")

    # quadrature check before the function figure
    rejection = fit.db(gains[15]["wanted"] / gains[15]["image"])
    print(f"image_rejection_db = {rejection:.2f}")
    if rejection < IMAGE_MARGIN_DB:
        print(f"I and Q are not in quadrature: the image at -4 MHz is only {rejection:.1f} dB down; "
              "gain_wanted_db is withheld")
        return 0
    print(f"gain_wanted_db = {fit.db(gains[15]['wanted']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
