# ============================================================================
# table.py    reader for ngspice wrdata tables
# ============================================================================
"""Read a table that ngspice wrote with wr_vecnames and wr_singlescale set."""

from pathlib import Path

import numpy as np


class TableError(ValueError):
    """A table that is missing, garbled or lacks a column."""


def read_table(path, columns=()):
    """Return {name: array} for every column, checking that `columns` are present."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: fewer than two rows")

    names = lines[0].split()
    if names[0] != "time":
        raise TableError(f"{path}: header does not start with time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}:{number}: not a number") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise TableError(f"{path}: time runs backwards")

    table = {name: data[:, index] for index, name in enumerate(names)}
    absent = [name for name in columns if name not in table]
    if absent:
        raise TableError(f"{path}: missing column {', '.join(absent)}")
    return table


def rising_crossings(time, signal, level):
    """Times at which `signal` rises through `level`, linearly interpolated."""
    below = signal < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_crossings(time, signal, level):
    """Times at which `signal` falls through `level`, linearly interpolated."""
    return rising_crossings(time, -signal, -level)


def value_at(time, signal, instants):
    """`signal` interpolated at each of `instants`."""
    return np.interp(instants, time, signal)
