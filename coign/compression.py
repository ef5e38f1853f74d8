"""Figures of the compression bench: gain against input level, at the IF and at the balun output."""

import os
import sys

import numpy as np

from coign import fit, iip3
from coign.nf import figure_from_log
from coign.waveform import load, window

RF_FREQUENCY = 1575.42e6
IF_FREQUENCY = 4e6
START = 500e-9
WINDOW = 350e-9
SETTLE = 100e-9
LEVELS = 8


def windows(count=LEVELS, start=START, length=WINDOW, settle=SETTLE):
    """Fit span of each level: one IF period after the bias nodes have settled from the step."""
    return [(start + index * length + settle, start + (index + 1) * length) for index in range(count)]


def amplitudes(part):
    """Wanted IF line of I + jQ, the balun output and the pin voltage at the tone, in volts."""
    wanted, = iip3.lines(part["time"], part["if_i"], part["if_q"], [IF_FREQUENCY], step=0.2e-9)
    balun, pin = (iip3.rf_lines(part["time"], part[name], [RF_FREQUENCY], step=20e-12)[0] for name in ("rf", "pin"))
    return wanted, balun, pin


def losses(levels, gains_db):
    """Drop of each gain below its value at the lowest level, in dB; the lowest level must come first."""
    levels = np.asarray(levels, float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise from the reference level")
    gains_db = np.asarray(gains_db, float)
    return gains_db[0] - gains_db


def main(folder):
    log = os.path.join(folder, "run.log")
    waves = load(os.path.join(folder, "compression_run.txt"), ["if_i", "if_q", "rf", "pin"])
    levels = [figure_from_log(log, f"level{index}_dbm") for index in range(LEVELS)]
    rows = [amplitudes(window(waves, *span)) for span in windows()]
    gain = [fit.db(wanted) - level for (wanted, _, _), level in zip(rows, levels)]
    balun = [fit.db(value) - level for (_, value, _), level in zip(rows, levels)]
    whole_loss, balun_loss = losses(levels, gain), losses(levels, balun)
    for index, level in enumerate(levels):
        wanted, rf, pin = rows[index]
        print(f"level{index}_if_mv = {wanted * 1e3:.5g}")
        print(f"level{index}_balun_mv = {rf * 1e3:.5g}")
        print(f"level{index}_pin_mv = {pin * 1e3:.5g}")
        print(f"level{index}_loss_db = {whole_loss[index]:.3f}")
        print(f"level{index}_balun_loss_db = {balun_loss[index]:.3f}")
    print(f"gain_db = {gain[0]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
