# ============================================================================
# trim.py    calibrated code and residual bound from the trim table
# ============================================================================
"""Predict the calibration's code and bound its residual from the trim bench's log."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

CODES = 32
START = 16

# A majority of five has 1.875 times the slope of one decision at 50 %
VOTE_GAIN = 1.875

_TRIP = re.compile(r"^code (\d+) (trip|trip_up|trip_down) (\S+) mV\s*$")
_FIGURE = re.compile(r"^(raw_mv|noise_uv) = (\S+)\s*$")


class TrimError(ValueError):
    """A trim log that is missing, garbled or incomplete."""


@dataclass
class TrimTable:
    trips: list
    raw: float
    up: list = None
    down: list = None
    noise_uv: float = None


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"unreadable value in: {line}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise TrimError(f"not a number in: {line}")
    return value


def read_log(path):
    """TrimTable from the lines that the trim bench echoes."""
    if not os.path.isfile(path):
        raise TrimError(f"{path}: no such log")

    tables = {"trip": {}, "trip_up": {}, "trip_down": {}}
    figures = {}
    with open(path, errors="replace") as log:
        for line in log:
            line = line.strip()
            match = _TRIP.match(line)
            if match:
                code, kind = int(match.group(1)), match.group(2)
                if code >= CODES or code in tables[kind]:
                    raise TrimError(f"code out of range or repeated: {line}")
                tables[kind][code] = _number(match.group(3), line)
                continue
            match = _FIGURE.match(line)
            if match:
                figures[match.group(1)] = _number(match.group(2), line)

    def complete(kind):
        table = tables[kind]
        if len(table) != CODES:
            raise TrimError(f"{path}: {len(table)} of {CODES} codes for {kind}")
        return [table[code] for code in range(CODES)]

    trips = complete("trip")
    if "raw_mv" not in figures:
        raise TrimError(f"{path}: no raw_mv")

    up = down = None
    if tables["trip_up"] or tables["trip_down"]:
        up, down = complete("trip_up"), complete("trip_down")
        if "noise_uv" not in figures:
            raise TrimError(f"{path}: common-mode tables without noise_uv")
    return TrimTable(trips, figures["raw_mv"], up, down, figures.get("noise_uv"))


def predicted_code(trips, raw):
    """Code that the controller's search ends on, noiseless.

    The search unit moves every trip point by the same amount, which the raw
    offset (code 16 with the unit on) gives against the table's code 16.
    """
    if len(trips) != CODES:
        raise TrimError(f"{len(trips)} codes in the table, {CODES} expected")
    search_shift = raw - trips[START]

    code = START
    for bit in range(4, -1, -1):
        trial = 1 << bit
        keep = 0 > trips[code] + search_shift
        if not keep:
            code &= ~trial
        code |= trial >> 1
    return code


def residual_bounds(table):
    """Bound on the residual in mV for every code the search can end on.

    A part whose offset sits on the search's threshold between two adjacent
    codes may end on either. The search unit puts that threshold its own
    shift below the upper code's trip point, so the residual reaches the
    larger of that shift and the step less it, worst over the table.
    """
    if table.up is None or table.noise_uv is None:
        raise TrimError("no common-mode tables or noise figure")
    search_shift = table.trips[START] - table.raw
    steps = [high - low for low, high in zip(table.trips, table.trips[1:])]
    rounding = max(max(search_shift, abs(step) - search_shift) for step in steps)
    noise = table.noise_uv * 1e-3 / VOTE_GAIN
    bounds = []
    for trip, up, down in zip(table.trips, table.up, table.down):
        moved = max(abs(up - trip), abs(down - trip))
        bounds.append(rounding + moved + noise)
    return bounds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    arguments = parser.parse_args(argv)

    try:
        table = read_log(arguments.log)
        code = predicted_code(table.trips, table.raw)
        bounds = residual_bounds(table) if table.up is not None else None
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"predicted_code = {code}")
    if bounds is not None:
        worst = max(range(CODES), key=lambda index: bounds[index])
        print(f"bound_mv = {bounds[worst]:.4f}")
        print(f"bound_code = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
