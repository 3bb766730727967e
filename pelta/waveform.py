# ---------------------------------------------------------------------------
# waveform.py  Reading ngspice data files and checking waveforms
# ---------------------------------------------------------------------------
"""Sampled waveforms as numpy arrays, read from ngspice's wrdata files."""

import math
from pathlib import Path

import numpy as np


def checked(time, value):
    """Both arrays as floats, after the checks every measurement relies on."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be one-dimensional and of one length")
    if len(time) < 2:
        raise ValueError("a waveform needs two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise from sample to sample")
    return time, value


def read_wrdata(path, count):
    """The columns of a wrdata file with COUNT vectors: (scale, [vectors]).

    wrdata writes each vector beside its own copy of the scale, so the file
    must hold exactly 2 * COUNT numbers a line, with every scale column equal.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise ValueError(f"{path}:{number}: {len(words)} numbers where {2 * count} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows of data")
    table = np.array(rows)
    scale = table[:, 0]
    if any(not np.array_equal(scale, table[:, 2 * column]) for column in range(count)):
        raise ValueError(f"{path}: the vectors do not share one scale")
    return scale, [table[:, 2 * column + 1] for column in range(count)]
