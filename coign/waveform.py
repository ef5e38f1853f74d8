"""Waveform files written by ngspice's wrdata."""

import numpy as np
from scipy.interpolate import CubicSpline


class WaveformError(ValueError):
    """A waveform file is missing, garbled or too short."""


def load(path, names):
    """Read a wrdata file into a dict of arrays, one per name, plus "time"."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error})") from error
    except ValueError as error:
        raise WaveformError(f"{path}: garbled ({error})") from error

    # wrdata repeats the scale before every vector
    expected = 2 * len(names)
    if data.shape[1] != expected:
        raise WaveformError(f"{path}: {data.shape[1]} columns, expected {expected} for {names}")
    if data.shape[0] < 4:
        raise WaveformError(f"{path}: only {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    waves = {"time": data[:, 0]}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    if np.any(np.diff(waves["time"]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return waves


def load_named(path, columns):
    """Read a wrdata file written with wr_vecnames: its header must name exactly these columns.

    Returns the rows as an array, at least one row, every value finite."""
    try:
        with open(path) as handle:
            names = tuple(handle.readline().split())
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error})") from error
    except ValueError as error:
        raise WaveformError(f"{path}: garbled ({error})") from error
    if names != tuple(columns):
        raise WaveformError(f"{path}: header {names}, expected {tuple(columns)}")
    if data.shape[1] != len(columns) or data.shape[0] < 1:
        raise WaveformError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    return data


def window(waves, start, stop):
    """Return the samples with start <= time <= stop."""
    time = waves["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    keep = (time >= start) & (time <= stop)
    return {name: values[keep] for name, values in waves.items()}


def uniform(time, values, step):
    """Resample a waveform on a uniform grid, because ngspice's steps are not.

    A cubic spline keeps the amplitude of a tone sampled 40 times a period within 1e-5.
    """
    grid = np.arange(time[0], time[-1], step)
    return grid, CubicSpline(time, values)(grid)
