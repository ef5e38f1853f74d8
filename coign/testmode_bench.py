"""Figures of the testmode bench: gain range and smallest step."""

import os
import sys

from coign import testmode
from coign.rf import TEST_PERIOD, TEST_STEP
from coign.waveform import load

FIRST_PERIOD = 1e-6
PINS = ("ifip", "ifin", "ifqp", "ifqn")


def main(folder):
    waves = load(os.path.join(folder, "test_run.txt"), ["if_i", "if_q", *PINS])
    ranges, smallest, offsets = [], [], []
    for channel in ("i", "q"):
        impedances = testmode.transimpedance(waves["time"], waves[f"if_{channel}"], TEST_PERIOD, FIRST_PERIOD,
                                             16, TEST_STEP)
        print(channel, "transimpedance per code (kohm):", " ".join(f"{z / 1e3:.3f}" for z in impedances))
        for code, impedance in enumerate(impedances):
            print(f"zt_{channel}{code}_kohm = {impedance / 1e3:.4f}")
        ranges.append(testmode.range_db(impedances))
        smallest.append(float(min(testmode.steps_db(impedances))))
        high, low = testmode.levels(waves["time"], waves[f"if_{channel}"], TEST_PERIOD, FIRST_PERIOD, 16)[15]
        offsets.append((high + low) / 2)
    print(f"range_db = {min(ranges):.3f}")
    print(f"min_step_db = {min(smallest):.4f}")

    # output offset and the lowest pin voltage at code 15
    print(f"offset_code15_mv = {testmode.worst(offsets) * 1e3:.3f}")
    lowest = min(min(pair) for pin in PINS
                 for pair in testmode.levels(waves["time"], waves[pin], TEST_PERIOD, FIRST_PERIOD, 16)[15:])
    print(f"lowest_pin_code15_v = {lowest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
