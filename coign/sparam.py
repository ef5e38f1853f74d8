"""Input reflection from an impedance sweep written by ngspice."""

import os
import sys

import numpy as np
from skrf.network import z2s

from coign.waveform import WaveformError, load_named

CENTRE_HZ = 1575.42e6
COLUMNS = ("frequency", "zin_re", "zin_im")


def load_impedance(path):
    """Read a wrdata file with columns frequency, zin_re, zin_im; return frequency and complex impedance."""
    data = load_named(path, COLUMNS)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def s11_db(impedance, z0=50.0):
    """|S11| in dB of one-port impedances against a real reference."""
    impedance = np.atleast_1d(np.asarray(impedance, dtype=complex))
    s = z2s(impedance.reshape(-1, 1, 1), z0)[:, 0, 0]
    # Floor at -240 dB so that a perfect match prints a number.
    return 20 * np.log10(np.maximum(np.abs(s), 1e-12))


def at_frequency(frequency, values, target=CENTRE_HZ, tolerance=1e3):
    """The value at the sweep point within tolerance of target."""
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > tolerance:
        raise WaveformError(f"no sweep point within {tolerance:g} Hz of {target:g} Hz")
    return values[index]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for mode, prefix in (("low-noise", ""), ("high-IIP3", "linear_")):
        path = os.path.join(folder, f"sparam_zin{'_linear' if prefix else ''}.dat")
        print(f"reading {path}, {mode} mode")
        frequency, impedance = load_impedance(path)
        zin = at_frequency(frequency, impedance)
        print(f"{prefix}zin_re_ohm = {zin.real:.4g}")
        print(f"{prefix}zin_im_ohm = {zin.imag:.4g}")
        print(f"{prefix}s11_db = {s11_db(zin)[0]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
