"""Settling time of a step to within a fraction of its final value."""

import numpy as np

from coign.waveform import WaveformError


def settle_time(time, values, start, final_window, tolerance=0.01, reference=None):
    """Time after `start` from which `values` stay within tolerance of final (mean over the last final_window s).

    The band is tolerance times the final value, or times `reference` where the final value is near zero.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time[-1] - final_window <= start:
        raise WaveformError("the final window overlaps the start")
    final = float(np.mean(values[time >= time[-1] - final_window]))
    scale = abs(final) if reference is None else abs(reference)
    if scale == 0:
        raise ValueError("final value is zero; give a reference")
    band = tolerance * scale
    after = time >= start
    outside = np.nonzero(after & (np.abs(values - final) > band))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= len(time):
        raise WaveformError("the waveform never settles within the run")
    return float(time[last + 1] - start), final
