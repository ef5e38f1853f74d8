"""Transimpedance per code from a test-mode transient."""

import numpy as np

from coign.waveform import WaveformError


def levels(time, values, period, first_start, count, settled=0.4):
    """Mean of each half period over its last `settled` fraction: (high half, low half) per period."""
    if not 0 < settled <= 1:
        raise ValueError("settled must be in (0, 1]")
    results = []
    for index in range(count):
        start = first_start + index * period
        halves = []
        for half in range(2):
            end = start + (half + 1) * period / 2
            begin = end - settled * period / 2
            keep = (time >= begin) & (time < end)
            if np.count_nonzero(keep) < 3:
                raise WaveformError(f"period {index}: too few samples in half {half}")
            halves.append(float(np.mean(values[keep])))
        results.append(tuple(halves))
    return results


def transimpedance(time, values, period, first_start, count, step_current, settled=0.4):
    """Transimpedance of each period: output step between the halves over the tester current step."""
    if step_current == 0:
        raise ValueError("step current must not be zero")
    return [abs(high - low) / abs(step_current)
            for high, low in levels(time, values, period, first_start, count, settled)]


def steps_db(impedances):
    """Gain step in dB between adjacent codes."""
    impedances = np.asarray(impedances, dtype=float)
    if np.any(impedances <= 0):
        raise ValueError("transimpedance must be positive")
    return 20 * np.log10(impedances[1:] / impedances[:-1])


def range_db(impedances):
    """Gain of the last code over the first, in dB."""
    impedances = np.asarray(impedances, dtype=float)
    if len(impedances) < 2 or np.any(impedances <= 0):
        raise ValueError("need two or more positive transimpedances")
    return float(20 * np.log10(impedances[-1] / impedances[0]))


def worst(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
