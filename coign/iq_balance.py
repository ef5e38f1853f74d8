"""I/Q balance of the core with the LO frozen: gain and phase ratio of Q over I, and the image that leaves.

A complex IF with Q = g exp(j phi) I, against the ideal Q = I, lets through the image at

    |image| / |wanted| = |1 - g exp(j phi)| / |1 + g exp(j phi)|,

so the image rejection is (1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2). A 1 dB gain error alone
leaves 24.8 dB, a 1 degree phase error alone 41.2 dB.
"""

import math
import os
import sys

from coign.waveform import WaveformError, load_named

COLUMNS = ("frequency", "ratio_re", "ratio_im")
IF_FREQUENCY = 4e6
# a perfect match prints this, not infinity
CEILING_DB = 150.0


def load_ratio(path, target=IF_FREQUENCY, tolerance=1e3):
    """Q over I at the IF, from the bench's wrdata file."""
    data = load_named(path, COLUMNS)
    for frequency, real, imag in data:
        if abs(frequency - target) <= tolerance:
            ratio = complex(real, imag)
            if ratio == 0:
                raise WaveformError(f"{path}: Q over I is zero")
            return ratio
    raise WaveformError(f"{path}: no point within {tolerance:g} Hz of {target:g} Hz")


def image_rejection_db(ratio):
    """Wanted over image power of I + jQ, in dB, for Q = ratio * I."""
    gain, phase = abs(ratio), math.atan2(ratio.imag, ratio.real)
    wanted = 1 + 2 * gain * math.cos(phase) + gain * gain
    image = 1 - 2 * gain * math.cos(phase) + gain * gain
    if image <= wanted * 10 ** (-CEILING_DB / 10):
        return CEILING_DB
    return 10 * math.log10(wanted / image)


def main(folder):
    ratio = load_ratio(os.path.join(folder, "iq_balance_run.txt"))
    print(f"iq_gain_imbalance_db = {20 * math.log10(abs(ratio)):.5g}")
    print(f"iq_phase_imbalance_deg = {math.degrees(math.atan2(ratio.imag, ratio.real)):.5g}")
    print(f"iq_image_estimate_db = {image_rejection_db(ratio):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
