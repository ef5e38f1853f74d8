"""Loop gain and phase margin from injection sweeps."""

import numpy as np


def double_injection(tv, ti):
    """Combine voltage and current injection ratios into the loop gain.

    tv is -v(driver)/v(load) with the series voltage source driven, ti is
    -i(driver to load)/i(into load) with the shunt current source driven.
    The result is positive at DC for negative feedback.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise ValueError("voltage and current injection sweeps differ in length or are empty")
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, loop):
    """Return (margin in degrees, crossover in Hz) of the worst unity-gain crossing."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 3:
        raise ValueError("loop gain sweep needs at least 3 points and matching frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise ValueError("loop gain sweep holds non-finite values")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("frequency must be positive and rising")

    # find downward unity crossings of the magnitude
    magnitude = np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    logf = np.log10(freq)
    crossings = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if crossings.size == 0:
        raise ValueError("loop gain never falls through unity in the sweep")

    # interpolate each crossing and keep the lowest margin
    worst = None
    for k in crossings:
        t = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        fc = 10 ** (logf[k] + t * (logf[k + 1] - logf[k]))
        margin = 180.0 + phase[k] + t * (phase[k + 1] - phase[k])
        if worst is None or margin < worst[0]:
            worst = (margin, fc)
    return worst


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of complex vectors into frequency and complex columns.

    Both layouts are taken: one frequency column per vector, or a single one
    (wr_singlescale).
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] == 3 * columns:
        real = [3 * k + 1 for k in range(columns)]
    elif data.shape[1] == 1 + 2 * columns:
        real = [2 * k + 1 for k in range(columns)]
    else:
        raise ValueError(f"{path}: expected {3 * columns} or {1 + 2 * columns} columns, found {data.shape[1]}")
    freq = data[:, 0]
    values = [data[:, k] + 1j * data[:, k + 1] for k in real]
    return freq, values


def lowest(margins):
    """Return the (name, margin, crossover) entry with the lowest margin."""
    if not margins:
        raise ValueError("no loop margins to compare")
    return min(margins, key=lambda entry: entry[1])
