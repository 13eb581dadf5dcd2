# ============================================================================
# startup.py    calibration against a reference that is still charging
# ============================================================================
"""Figures of the startup bench: how far the reference still moves while the
comparator is trimmed, and the codes converted after that calibration."""

import argparse
import os
import sys

from analysis.capture import CaptureError, read_capture, codes, trim_code
from analysis.dc_codes import errors, print_codes
from analysis.table import TableError, read_table, rising_crossings, value_at

# The bench converts the code centres of these codes after calibration
EXPECTED = (127, 128)

# During calibration b7 holds the top plate on vref through half the array's
# capacitance, so the top plate follows half of the reference's drift.
B7_SHARE = 128 / 256

# Every vote of the search samples vcm on the top plate again and decides in
# the next clock. The reference's rise within that clock is what a vote sees.
VOTE_WINDOW = 10e-9

REFERENCE_COLUMNS = ("v(vref)", "v(vref_source)", "v(cal_done)", "v(rst_n)")


def reference_figures(table, vdd):
    """(shortfall of vref at reset release, largest top-plate drift within one vote), in volts."""
    time = table["time"]
    release = rising_crossings(time, table["v(rst_n)"], vdd / 2)
    done = rising_crossings(time, table["v(cal_done)"], vdd / 2)
    if release.size == 0:
        raise TableError("rst_n never rises")
    done = done[done > release[0]]
    if done.size == 0:
        raise TableError("cal_done never rises after reset release")
    if done[0] - release[0] < VOTE_WINDOW:
        raise TableError("the calibration is shorter than one vote")
    starts = time[(time >= release[0]) & (time <= done[0] - VOTE_WINDOW)]
    rise = value_at(time, table["v(vref)"], starts + VOTE_WINDOW) - value_at(time, table["v(vref)"], starts)
    shortfall = value_at(time, table["v(vref_source)"], release[0]) - value_at(time, table["v(vref)"], release[0])
    drift = float(rise.max()) * B7_SHARE
    return float(shortfall), drift


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("codes", nargs="?", default=os.path.join(folder, "codes.txt"))
    parser.add_argument("reference", nargs="?", default=os.path.join(folder, "reference.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    arguments = parser.parse_args(argv)

    try:
        capture = read_capture(arguments.codes)
        converted = codes(capture, arguments.vdd)
        trim = trim_code(capture, arguments.vdd)
        errors(converted, EXPECTED)
        shortfall, drift = reference_figures(read_table(arguments.reference, REFERENCE_COLUMNS), arguments.vdd)
    except (CaptureError, TableError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    print(f"vref_error_mv = {shortfall * 1e3:.4f}")
    print(f"cal_drift_mv = {drift * 1e3:.4f}")
    print(f"trim_code = {trim}")
    print_codes(converted, EXPECTED)
    return 0


if __name__ == "__main__":
    sys.exit(main())
