"""Figures of the wakeup bench: 1 % settling of every block current and IF common mode after enable."""

import os
import sys

from coign.settle import settle_time
from coign.waveform import load

SIGNALS = ["lna", "balun", "mixer", "tia", "bias", "cm_i", "cm_q"]
LINEAR_SIGNALS = ["lna", "steer", "balun", "mixer", "tia", "bias", "cm_i", "cm_q"]
MODES = (("wakeup_run.txt", SIGNALS, ""), ("wakeup_linear_run.txt", LINEAR_SIGNALS, "linear_"))
ENABLE_TIME = 1e-6
FINAL_WINDOW = 1e-6
TOLERANCE = 0.01


def settle_times(waves, signals=SIGNALS):
    """1 % settling time after enable of each signal, with its final value."""
    return {name: settle_time(waves["time"], waves[name], ENABLE_TIME, FINAL_WINDOW, TOLERANCE)
            for name in signals}


def main(folder):
    worst = None
    for filename, signals, prefix in MODES:
        waves = load(os.path.join(folder, filename), signals)
        times = settle_times(waves, signals)
        for name, (time, final) in times.items():
            unit, scale = ("ma", 1e3) if not name.startswith("cm") else ("v", 1.0)
            print(f"{prefix}{name}_final_{unit} = {final * scale:.5g}")
            print(f"{prefix}{name}_settle_us = {time * 1e6:.4f}")
        slowest = max(times, key=lambda name: times[name][0])
        print(f"slowest in {filename}: {slowest}")
        print(f"{prefix}wakeup_mode_us = {times[slowest][0] * 1e6:.4f}")
        if worst is None or times[slowest][0] > worst[0]:
            worst = (times[slowest][0], prefix + slowest)
    print(f"slowest: {worst[1]}")
    print(f"wakeup_us = {worst[0] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
