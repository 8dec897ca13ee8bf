"""Reading ngspice wrdata files and finding threshold crossings."""

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, empty or not what the bench should have written."""


def read_wrdata(path, names):
    """Read an ngspice ``wrdata`` file of len(names) vectors into (time, {name: values})."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except FileNotFoundError as error:
        raise WaveformError(f"no waveform file {path}") from error
    except ValueError as error:
        raise WaveformError(f"unreadable waveform file {path}: {error}") from error

    # wrdata writes a time column ahead of every vector
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveformError(
            f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
            f"expected {2 * len(names)} columns for {', '.join(names)}")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time is not increasing or values are not finite")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, edge):
    """Times where ``values`` crosses ``level``, by linear interpolation.

    ``edge`` is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"unknown edge {edge!r}")
    above = values > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = values[change], values[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
