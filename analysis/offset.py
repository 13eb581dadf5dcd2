# ============================================================================
# offset.py    residual offset of the calibrated converter
# ============================================================================
"""Input-referred offset at the 127/128 transition, from the offset bench's table."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

from analysis.capture import DATA_BITS, TRIM_BITS, CaptureError, codes, pulse_middles, trim_code
from analysis.table import TableError, falling_crossings, read_table, rising_crossings, value_at

COLUMNS = ("v(vin)", "v(vcm)", "v(xdut.s_top)", "v(rst_n)", "v(valid)", *DATA_BITS, "v(cal_done)", *TRIM_BITS)

# Common-mode shift of each level in units of the bench's shift, in the order
# of the bench
LEVELS = (("nominal", 0), ("cm_high", 1), ("cm_low", -1))

# The bench's shift, the vcm_wander row's limit
SHIFT = 9e-3

# vin and vcm are read this long before the top switch opens
BEFORE_OPEN = 500e-12

# Largest bracket accepted, the servo's last step with room for its error
RESOLUTION = 0.26e-3

# vcm at every sampling instant of a level must lie this close to the level
VCM_SETTLED = 0.5e-3

# vin must hold this still over the last STILL_TIME of each sampling phase
STILL = 20e-6
STILL_TIME = 2e-9


class BoundError(TableError):
    """A level whose codes never straddle the transition."""


@dataclass
class Conversion:
    vin: float
    vcm: float
    code: int


@dataclass
class Level:
    name: str
    common_mode: float
    below: float
    above: float

    @property
    def transition(self):
        return (self.below + self.above) / 2


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def calibration_span(table, vdd):
    """Reset release and the first rise of cal_done after it."""
    time = table["time"]
    release = rising_crossings(time, table["v(rst_n)"], vdd / 2)
    if release.size == 0:
        raise TableError("reset is never released")
    done = rising_crossings(time, table["v(cal_done)"], vdd / 2)
    done = done[done > release[0]]
    if done.size == 0:
        raise TableError("calibration never ends")
    return release[0], done[0]


def conversions(table, vdd, done):
    """(vin, vcm, code) of every conversion after calibration, in order.

    Each valid pulse is paired with the one opening of the top switch between
    it and the previous pulse, where that conversion's sampling ended.
    """
    time = table["time"]
    openings = falling_crossings(time, table["v(xdut.s_top)"], vdd / 2)
    openings = openings[openings > done]
    middles = pulse_middles(table, vdd)
    try:
        converted = codes(table, vdd)
    except CaptureError as error:
        raise TableError(str(error)) from None

    result = []
    previous = done
    for middle, code in zip(middles, converted):
        if middle < done:
            continue
        inside = openings[(openings > previous) & (openings < middle)]
        if inside.size != 1:
            raise TableError(f"{inside.size} top-switch openings before the valid pulse at {middle * 1e9:.1f} ns")
        instant = inside[0] - BEFORE_OPEN
        vin = float(value_at(time, table["v(vin)"], instant))
        earlier = float(value_at(time, table["v(vin)"], instant - STILL_TIME))
        if abs(vin - earlier) > STILL:
            raise TableError(f"vin still moves by {abs(vin - earlier) * 1e6:.0f} uV as sampling ends at {instant * 1e9:.1f} ns")
        vcm = float(value_at(time, table["v(vcm)"], instant))
        result.append(Conversion(vin, vcm, code))
        previous = middle
    return result


# ----------------------------------------------------------------------------
# Transitions
# ----------------------------------------------------------------------------

def bracket(name, common_mode, items, midscale=128):
    """The tightest pair of inputs on either side of the midscale transition."""
    below = [item.vin for item in items if item.code < midscale]
    above = [item.vin for item in items if item.code >= midscale]
    if not below:
        raise BoundError(f"{name}: every code is {midscale} or more down to vin = {min(above) * 1e3:.3f} mV")
    if not above:
        raise BoundError(f"{name}: every code is below {midscale} up to vin = {max(below) * 1e3:.3f} mV")
    low, high = max(below), min(above)
    if low >= high:
        raise TableError(f"{name}: code below {midscale} at {low * 1e3:.3f} mV and not below at {high * 1e3:.3f} mV")
    if high - low > RESOLUTION:
        raise TableError(f"{name}: bracket of {(high - low) * 1e3:.3f} mV, wider than {RESOLUTION * 1e3:.2f} mV")
    return Level(name, common_mode, low, high)


def levels(items, vcm, shift, count=len(LEVELS)):
    """The bracket of the first `count` levels, after checking that vcm has settled to each.

    The search sets how many conversions a level takes, so each conversion
    belongs to the level whose vcm lies nearest its own, and the levels must
    follow in the order of the bench.
    """
    targets = [vcm + sign * shift for _, sign in LEVELS[:count]]
    owners = [min(range(len(targets)), key=lambda index: abs(item.vcm - targets[index])) for item in items]
    if any(later < earlier for earlier, later in zip(owners, owners[1:])):
        raise TableError("the levels are not in the order of the bench")
    result = []
    for index, (name, sign) in enumerate(LEVELS[:count]):
        group = [item for item, owner in zip(items, owners) if owner == index]
        if not group:
            raise TableError(f"{name}: no conversion")
        error = max(abs(item.vcm - targets[index]) for item in group)
        if error > VCM_SETTLED:
            raise TableError(f"{name}: vcm lies {error * 1e3:.3f} mV from {targets[index]:.3f} V while sampling")
        result.append(bracket(name, targets[index], group))
    return result


def worst(offsets):
    """The offset of largest magnitude."""
    return max(offsets, key=abs)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def calibration_figures(table, vdd, period):
    """cal_clocks and trim_code of one run. Raises TableError."""
    release, done = calibration_span(table, vdd)
    try:
        trim = trim_code(table, vdd)
    except CaptureError as error:
        raise TableError(str(error)) from None
    return {"cal_clocks": math.ceil((done - release) / period - 1e-6), "trim_code": trim}, done


def offset_figures(table, vdd, vref, vcm, shift, done):
    """The residual figures in mV, and the conversions they came from. Raises TableError."""
    items = conversions(table, vdd, done)
    ideal = vref / 2
    offsets = {level.name: (level.transition - ideal) * 1e3 for level in levels(items, vcm, shift)}
    values = {
        "residual_mv": abs(worst(offsets.values())),
        "residual_nominal_mv": offsets["nominal"],
        "residual_cm_high_mv": offsets["cm_high"],
        "residual_cm_low_mv": offsets["cm_low"],
    }
    return values, items


def figures(path, vdd, vref, vcm, shift, period):
    """Every figure of one run, and its conversions. Raises TableError."""
    table = read_table(path, COLUMNS)
    calibration, done = calibration_figures(table, vdd, period)
    values, items = offset_figures(table, vdd, vref, vcm, shift, done)
    return {**values, **calibration}, items


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--vref", type=float, default=float(os.environ.get("SIGNOFF_VREF", "1.2")))
    parser.add_argument("--vcm", type=float, default=float(os.environ.get("SIGNOFF_VCM", "0.6")))
    parser.add_argument("--shift", type=float, default=SHIFT)
    parser.add_argument("--period", type=float, default=10e-9)
    arguments = parser.parse_args(argv)

    try:
        table = read_table(arguments.table, COLUMNS)
        calibration, done = calibration_figures(table, arguments.vdd, arguments.period)
    except TableError as error:
        print(f"offset: {error}", file=sys.stderr)
        print("residual_mv = failed")
        return 1
    for name, value in calibration.items():
        print(f"{name} = {value}")

    # A level without a bracket still leaves the calibration figures above
    try:
        values, items = offset_figures(table, arguments.vdd, arguments.vref, arguments.vcm, arguments.shift, done)
    except BoundError as error:
        print(f"offset: {error}, so its offset is only bounded", file=sys.stderr)
        print("residual_mv = failed")
        return 1
    except TableError as error:
        print(f"offset: {error}", file=sys.stderr)
        print("residual_mv = failed")
        return 1

    for number, item in enumerate(items):
        print(f"conversion {number:2d}  vin {item.vin * 1e3:9.4f} mV  vcm {item.vcm * 1e3:8.3f} mV  code {item.code}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
