"""Image rejection of the core from one IF period of I and Q."""

import os
import sys

from coign import fit
from coign.waveform import load, window

IF_FREQUENCY = 4e6
FIT_START = 400e-9


def main(folder):
    waves = window(load(os.path.join(folder, "image_run.txt"), ["if_i", "if_q"]), FIT_START, FIT_START + 1 / IF_FREQUENCY)
    wanted, image = fit.sidebands(waves["time"], waves["if_i"], waves["if_q"], IF_FREQUENCY, step=0.1e-9, slope=False)
    print(f"wanted_mv = {wanted * 1e3:.4f}")
    print(f"image_mv = {image * 1e3:.5f}")
    print(f"image_rejection_db = {fit.db(wanted / image):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
