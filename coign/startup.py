"""Figures of the startup bench: the state after a supply ramp against the state after an enable wake-up."""

import os
import sys

import numpy as np

from coign.wakeup import SIGNALS
from coign.waveform import load, window

RAMP_STATE = (9e-6, 10e-6)
WAKE_STATE = (21e-6, 22e-6)


def state_errors(waves):
    """Deviation in % of each signal after the ramp from its value after the wake-up."""
    ramp = window(waves, *RAMP_STATE)
    wake = window(waves, *WAKE_STATE)
    errors = {}
    for name in SIGNALS:
        reference = float(np.mean(wake[name]))
        if reference == 0:
            raise ValueError(f"{name} is zero after the wake-up")
        errors[name] = 100 * (float(np.mean(ramp[name])) - reference) / abs(reference)
    return errors


def main(folder):
    waves = load(os.path.join(folder, "startup_run.txt"), SIGNALS)
    errors = state_errors(waves)
    for name, error in errors.items():
        print(f"{name}_error_pct = {error:.4f}")
    print(f"state_error_pct = {max(abs(error) for error in errors.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
