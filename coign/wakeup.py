"""Figures of the wakeup bench: 1 % settling of every block current and IF common mode after enable."""

import os
import sys

from coign.settle import settle_time
from coign.waveform import load

SIGNALS = ["lna", "balun", "mixer", "tia", "bias", "cm_i", "cm_q"]
ENABLE_TIME = 1e-6
FINAL_WINDOW = 1e-6
TOLERANCE = 0.01


def settle_times(waves):
    """1 % settling time after enable of each signal, with its final value."""
    return {name: settle_time(waves["time"], waves[name], ENABLE_TIME, FINAL_WINDOW, TOLERANCE)
            for name in SIGNALS}


def main(folder):
    waves = load(os.path.join(folder, "wakeup_run.txt"), SIGNALS)
    times = settle_times(waves)
    for name, (time, final) in times.items():
        unit, scale = ("ma", 1e3) if not name.startswith("cm") else ("v", 1.0)
        print(f"{name}_final_{unit} = {final * scale:.5g}")
        print(f"{name}_settle_us = {time * 1e6:.4f}")
    slowest = max(times, key=lambda name: times[name][0])
    print(f"slowest: {slowest}")
    print(f"wakeup_us = {times[slowest][0] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
