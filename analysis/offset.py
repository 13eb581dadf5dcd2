# ============================================================================
# offset.py    residual offset from a calibrated comparator run
# ============================================================================
"""Trip points of the comparator after calibration, from the offset bench's table."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from analysis.table import TableError, falling_crossings, read_table, rising_crossings, value_at

TRIM_BITS = ("v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)")
COLUMNS = ("v(top)", "v(ref)", "v(clk_cmp)", "v(dec)", "v(cal_done)", "v(rst_n)", "v(vcm)") + TRIM_BITS

# Input difference is read this long before clk_cmp rises, so kickback is not in it
BEFORE_EDGE = 20e-12

# The SR latch holds dec until clk_cmp falls, read it just before
HOLD = 50e-12

# Decisions taken while vcm still settles towards a new level are left out
SETTLED = 5e-3


@dataclass
class Trip:
    common_mode: float
    trip: float
    bound: bool
    decisions: int


def decisions(table, vdd, after):
    """(input difference, decision, vcm) for every comparator firing after `after`."""
    time = table["time"]
    half = vdd / 2
    rises = rising_crossings(time, table["v(clk_cmp)"], half)
    falls = falling_crossings(time, table["v(clk_cmp)"], half)
    rises = rises[rises > after]

    difference, decision, common = [], [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        before = rise - BEFORE_EDGE
        difference.append(value_at(time, table["v(top)"], before) - value_at(time, table["v(ref)"], before))
        decision.append(value_at(time, table["v(dec)"], later[0] - HOLD) > half)
        common.append(value_at(time, table["v(vcm)"], before))
    return np.array(difference), np.array(decision, dtype=bool), np.array(common)


def trip_point(difference, decision):
    """Midpoint between the highest difference decided 0 and the lowest decided 1.

    Where every decision agrees the trip lies beyond the staircase, and the nearest
    end of the staircase is returned with bound set: the magnitude is then a lower bound.
    """
    ones = difference[decision]
    zeros = difference[~decision]
    if ones.size and zeros.size:
        return (zeros.max() + ones.min()) / 2, False
    if ones.size:
        return ones.min(), True
    return zeros.max(), True


def trips(table, vdd, vcm, shift):
    """Trip point at each common mode of the run: vcm, vcm + shift, vcm - shift."""
    time = table["time"]
    release = rising_crossings(time, table["v(rst_n)"], vdd / 2)
    if release.size == 0:
        raise TableError("reset is never released")
    done = rising_crossings(time, table["v(cal_done)"], vdd / 2)
    done = done[done > release[0]]
    if done.size == 0:
        raise TableError("calibration never ends")

    difference, decision, common = decisions(table, vdd, done[0])
    targets = np.array([vcm, vcm + shift, vcm - shift])
    distance = np.abs(common[:, None] - targets[None, :])
    group = np.argmin(distance, axis=1)
    settled = distance.min(axis=1) < SETTLED

    result = []
    for index, target in enumerate(targets):
        chosen = (group == index) & settled
        if chosen.sum() < 4:
            raise TableError(f"fewer than four decisions at a common mode of {target:.3f} V")
        trip, bound = trip_point(difference[chosen], decision[chosen])
        result.append(Trip(target, trip, bound, int(chosen.sum())))
    return release[0], done[0], result


def trim_code(table, vdd):
    bits = [table[name][-1] > vdd / 2 for name in TRIM_BITS]
    return sum(int(bit) << (4 - index) for index, bit in enumerate(bits))


def worst(trip_list):
    """The trip of largest magnitude."""
    return max(trip_list, key=lambda item: abs(item.trip))


def figures(path, vdd, vcm, shift, period):
    table = read_table(path, COLUMNS)
    release, done, result = trips(table, vdd, vcm, shift)
    nominal, high, low = result
    return {
        "residual_mv": abs(worst(result).trip) * 1e3,
        "residual_nominal_mv": nominal.trip * 1e3,
        "residual_cm_high_mv": high.trip * 1e3,
        "residual_cm_low_mv": low.trip * 1e3,
        "cal_clocks": math.ceil((done - release) / period - 1e-6),
        "trim_code": trim_code(table, vdd),
    }, [item for item in result if item.bound]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--vcm", type=float, default=float(os.environ.get("SIGNOFF_VCM", "0.6")))
    parser.add_argument("--shift", type=float, default=0.03)
    parser.add_argument("--period", type=float, default=10e-9)
    arguments = parser.parse_args(argv)

    try:
        values, bounds = figures(arguments.table, arguments.vdd, arguments.vcm, arguments.shift, arguments.period)
    except TableError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    for item in bounds:
        print(f"note: the trip at {item.common_mode:.3f} V lies beyond the staircase, its magnitude is a lower bound")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
