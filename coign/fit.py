"""Least-squares fits of tones at known frequencies."""

import numpy as np

from coign.waveform import WaveformError, uniform


def tone(time, values, frequency, step=None, slope=True):
    """Complex amplitude of a real tone: values ~ Re(A exp(j w t)) + offset + slope t.

    Over a whole number of periods the tone is orthogonal to the offset but not to the slope,
    so a fit over one period is steadier with slope=False.
    """
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if step is not None:
        time, values = uniform(time, values, step)
    if len(time) < 8:
        raise WaveformError("too few samples for a fit")
    omega = 2 * np.pi * frequency
    columns = [np.cos(omega * time), -np.sin(omega * time), np.ones_like(time)]
    if slope:
        columns.append(time - time.mean())
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return complex(coefficients[0], coefficients[1])


def tones(time, values, frequencies, step=None):
    """Complex amplitudes of several tones fitted together, with offset and slope.

    Fitting the tones one at a time leaks a large tone into a small one once a slope term breaks
    their orthogonality over the window, so intermodulation products must be fitted jointly.
    """
    if not frequencies or min(frequencies) <= 0:
        raise ValueError("frequencies must be positive")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if step is not None:
        time, values = uniform(time, values, step)
    if len(time) < 2 * len(frequencies) + 4:
        raise WaveformError("too few samples for a fit")
    centred = time - time.mean()
    columns = [np.ones_like(time), centred]
    for frequency in frequencies:
        omega = 2 * np.pi * frequency
        columns += [np.cos(omega * time), -np.sin(omega * time)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return [complex(coefficients[2 + 2 * index], coefficients[3 + 2 * index]) for index in range(len(frequencies))]


def sidebands(time, in_phase, quadrature, frequency, step=None, slope=True):
    """Amplitudes of I + jQ at +frequency and -frequency: z ~ A+ exp(jwt) + A- exp(-jwt)."""
    if frequency <= 0:
        raise ValueError("frequency must be positive")
    time = np.asarray(time, dtype=float)
    in_phase = np.asarray(in_phase, dtype=float)
    quadrature = np.asarray(quadrature, dtype=float)
    if step is not None:
        grid, in_phase = uniform(time, in_phase, step)
        _, quadrature = uniform(time, quadrature, step)
        time = grid
    if len(time) < 8:
        raise WaveformError("too few samples for a fit")
    omega = 2 * np.pi * frequency
    signal = in_phase + 1j * quadrature
    columns = [np.exp(1j * omega * time), np.exp(-1j * omega * time), np.ones_like(time)]
    if slope:
        columns.append(time - time.mean())
    basis = np.column_stack(columns).astype(complex)
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return abs(coefficients[0]), abs(coefficients[1])


def db(ratio):
    """Amplitude ratio in dB."""
    if ratio <= 0:
        raise ValueError(f"ratio {ratio} is not positive")
    return 20 * np.log10(ratio)
