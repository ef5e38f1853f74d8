"""Phase margins of the TIA loops."""

import os
import sys
from pathlib import Path

from coign.loopgain import double_injection, lowest, phase_margin, read_wrdata

LOOPS = ("differential", "input_cm", "output_cm")
CODES = (0, 7, 15)


def main(names):
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = []
    for name in names or [f"{loop}_code{code}" for loop in LOOPS for code in CODES]:
        freq, (tv, ti) = read_wrdata(run / f"{name}.txt", 2)
        pm, fc = phase_margin(freq, double_injection(tv, ti))
        print(f"{name}_pm_deg = {pm:.2f}")
        print(f"{name}_fc_mhz = {fc / 1e6:.3f}")
        margins.append((name, pm, fc))
    name, pm, _ = lowest(margins)
    print(f"# lowest margin in {name}")
    print(f"pm_min_deg = {pm:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
