# ============================================================================
# capture.py    output codes and trim code from a converter run
# ============================================================================
"""Read the output codes and the calibrated trim code from a dc_codes table."""

import numpy as np

from analysis.table import TableError, falling_crossings, read_table, rising_crossings, value_at

DATA_BITS = tuple(f"v(data{bit})" for bit in range(7, -1, -1))
TRIM_BITS = tuple(f"v(trim{bit})" for bit in range(4, -1, -1))
COLUMNS = ("time", "v(valid)", *DATA_BITS, "v(cal_done)", *TRIM_BITS)

# A level inside this band of vdd at a sampling instant is neither 0 nor 1
GUARD_LOW = 0.3
GUARD_HIGH = 0.7

# The trim bits are read half a clock after cal_done rises, since they are
# registered at the same edge
TRIM_SETTLE = 5e-9


class CaptureError(ValueError):
    """A capture that is missing, garbled, or holds no readable code."""


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def read_capture(path):
    """The table as {column: array}, with exactly the columns of COLUMNS in that order."""
    try:
        table = read_table(path)
    except TableError as error:
        raise CaptureError(str(error)) from None
    names = tuple(table)
    if names != COLUMNS:
        raise CaptureError(f"{path}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")
    return table


def _bits(table, names, instants, vdd):
    """Logic levels of the named columns at each instant, MSB first, as integers."""
    values = []
    for instant in instants:
        value = 0
        for name in names:
            level = float(value_at(table["time"], table[name], instant))
            if GUARD_LOW * vdd < level < GUARD_HIGH * vdd:
                raise CaptureError(f"{name} is {level:.3f} V at {instant * 1e9:.2f} ns, neither 0 nor 1 at vdd {vdd:g} V")
            value = value << 1 | int(level >= vdd / 2)
        values.append(value)
    return values


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def pulse_middles(table, vdd):
    """Middle of every whole valid pulse. A pulse cut by either end of the run is left out."""
    time, valid = table["time"], table["v(valid)"]
    rises = rising_crossings(time, valid, vdd / 2)
    falls = falling_crossings(time, valid, vdd / 2)
    middles = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            middles.append((rise + later[0]) / 2)
    return np.array(middles)


def codes(table, vdd):
    """One code a valid pulse, read at the middle of the pulse."""
    middles = pulse_middles(table, vdd)
    if middles.size == 0:
        raise CaptureError("no valid pulse")
    return _bits(table, DATA_BITS, middles, vdd)


def read_codes(path, vdd):
    return codes(read_capture(path), vdd)


# ----------------------------------------------------------------------------
# Trim code
# ----------------------------------------------------------------------------

def trim_code(table, vdd, settle=TRIM_SETTLE):
    """The trim code held after the first rise of cal_done."""
    time = table["time"]
    done = rising_crossings(time, table["v(cal_done)"], vdd / 2)
    if done.size == 0:
        raise CaptureError("cal_done never rises")
    instant = done[0] + settle
    if instant > time[-1]:
        raise CaptureError(f"the run ends {(instant - time[-1]) * 1e9:.2f} ns before the trim code can be read")
    return _bits(table, TRIM_BITS, [instant], vdd)[0]


def read_trim(path, vdd):
    return trim_code(read_capture(path), vdd)
