"""ngspice raw files written with filetype=ascii."""

import numpy as np

from coign.waveform import WaveformError


def load_ascii(path):
    """Read the first plot of an ASCII raw file into a dict of complex arrays."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error})") from error
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(variables)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise WaveformError(f"{path}: not an ASCII raw file") from error

    # each point: index and first value on one line, then one value a line
    tokens = " ".join(lines[values_at:]).split()
    numbers = []
    try:
        for point in range(points):
            base = point * (variables + 1)
            numbers.append([_number(token) for token in tokens[base + 1:base + 1 + variables]])
    except ValueError as error:
        raise WaveformError(f"{path}: garbled value ({error})") from error
    data = np.array(numbers)
    if data.shape != (points, variables):
        raise WaveformError(f"{path}: expected {points} points of {variables} values")
    return {name: data[:, index] for index, name in enumerate(names)}


def _number(token):
    if "," in token:
        real, imaginary = token.split(",")
        return complex(float(real), float(imaginary))
    return complex(float(token), 0.0)
