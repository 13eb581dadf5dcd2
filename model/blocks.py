# ============================================================================
# blocks.py    block figures from ngspice runs into model parts
# ============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np

from analysis.trim import TrimError, read_log
from model.array import CapacitorArray
from model.comparator import Comparator
from model.converter import Converter
from model.sampling import InputNetwork
from model.settling import DacSettling

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

ARRAY_FIGURES = [f"c_{port}_ff" for port in ("b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bt")] + ["c_top_ff", "c_ref_ff"]
SETTLING_FIGURES = ["release_share", "bit_share"]

# The tracking run must span the input range, 0 to 1.2 V, in steps of 25 mV
TRACK_LOW = 0.0
TRACK_HIGH = 1.2
TRACK_POINTS = 49


class BlockError(ValueError):
    """A block figure that is missing, garbled or out of its range."""


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_figures(text, names, source):
    """The named 'name = number' figures of a run's output, each one exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise BlockError(f"{source}: {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BlockError(f"{source}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise BlockError(f"{source}: {name} = {value} is not finite")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{source}: no {', '.join(missing)}")
    return found


def read_tracking(text, source):
    """Input levels (V) and tracking delays (s) from the 'track' lines of a run."""
    levels, delays = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "track":
            continue
        try:
            if len(words) != 3:
                raise ValueError
            level, delay = float(words[1]), float(words[2])
        except ValueError:
            raise BlockError(f"{source}: garbled line '{line.strip()}'") from None
        if not (math.isfinite(level) and math.isfinite(delay)) or delay <= 0:
            raise BlockError(f"{source}: delay {words[2]} ps at {words[1]} V is not a positive number")
        levels.append(level)
        delays.append(delay * 1e-12)
    if len(levels) != TRACK_POINTS:
        raise BlockError(f"{source}: {len(levels)} tracking points, {TRACK_POINTS} expected")
    levels = np.array(levels)
    if abs(levels[0] - TRACK_LOW) > 1e-9 or abs(levels[-1] - TRACK_HIGH) > 1e-9 or np.any(np.diff(levels) <= 0):
        raise BlockError(f"{source}: the levels do not rise from {TRACK_LOW} to {TRACK_HIGH} V")
    return levels, np.array(delays)


def read_trim(path):
    """Trim table, raw offset and noise estimate from the trim deck's log."""
    try:
        table = read_log(path)
    except TrimError as error:
        raise BlockError(str(error)) from None
    if table.noise_uv is None:
        raise BlockError(f"{path}: no noise_uv")
    return table.trips, table.raw, table.noise_uv


# ----------------------------------------------------------------------------
# Model parts
# ----------------------------------------------------------------------------

@dataclass
class BlockFigures:
    capacitance_ff: dict
    levels: np.ndarray = None
    delays: np.ndarray = None
    trips_mv: list = None
    raw_mv: float = None
    noise_uv: float = None
    settling: dict = None


def array(figures):
    """The array from its measured capacitances. C_ref and the top plate's
    parasitic come from the same run, so the kT/C and the gain are this
    corner's."""
    values = figures.capacitance_ff
    missing = [name for name in ARRAY_FIGURES if name not in values]
    if missing:
        raise BlockError(f"no {', '.join(missing)} among the array figures")
    bits = np.array([values[f"c_b{bit}_ff"] for bit in range(7, -1, -1)]) * 1e-15
    terminating = values["c_bt_ff"] * 1e-15
    parasitic = values["c_top_ff"] * 1e-15 - bits.sum() - terminating
    if np.any(bits <= 0) or terminating <= 0 or parasitic < 0 or values["c_ref_ff"] <= 0:
        raise BlockError("array capacitances are not positive, or the top plate reads less than its bits")
    return CapacitorArray(bits, terminating, parasitic, values["c_ref_ff"] * 1e-15)


def converter(figures, vref, vcm, temp_c):
    """The whole model from one corner's block figures."""
    parts = array(figures)
    for name in ("levels", "trips_mv", "settling"):
        if getattr(figures, name) is None:
            raise BlockError(f"no {name} among the block figures")
    try:
        network = InputNetwork(figures.levels, figures.delays)
        comparator = Comparator(figures.trips_mv, figures.raw_mv, figures.noise_uv)
        settling = DacSettling(figures.settling["release_share"], figures.settling["bit_share"])
    except (ValueError, KeyError, TypeError) as error:
        raise BlockError(f"block figures: {error}") from None
    return Converter(parts, network, comparator, settling, vref, vcm, temp_c)


def array_only(figures, vref, vcm, temp_c):
    """A noiseless converter with the measured array and ideal other parts,
    enough for the static INL of a mismatch sample."""
    parts = array(figures)
    return Converter(parts, InputNetwork.ideal(), Comparator.ideal(), DacSettling(), vref, vcm, temp_c)
