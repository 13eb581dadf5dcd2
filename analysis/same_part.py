# ============================================================================
# same_part.py    calibrated trim code against the trim bench's prediction
# ============================================================================
"""Pair the calibrated and predicted trim codes of every corner and sample in
a sign-off values file, and fail where they differ by more than one code."""

import argparse
import sys

from analysis.values import read_rows

CALIBRATED = "calibrated_code"
PREDICTED = "predicted_code"

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SAMPLES = 4
TOLERANCE = 1

DEFAULT_VALUES = "build/signoff/bidrel/spec/values.csv"


class ValuesError(ValueError):
    """A values file that is missing, garbled or lacks a pair."""


def read_codes(path):
    """{row: {where: code}} for the two code rows of a values file."""
    found = {CALIBRATED: {}, PREDICTED: {}}
    for number, row, where, value, _, _ in read_rows(path, ValuesError):
        if row not in found:
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise ValuesError(f"{path}:{number}: {row} at {where} is {value!r}, not a code") from None
        if number_value != round(number_value) or not 0 <= number_value <= 31:
            raise ValuesError(f"{path}:{number}: {row} at {where} is {value}, not a 5-bit code")
        if where in found[row]:
            raise ValuesError(f"{path}:{number}: {row} at {where} appears twice")
        found[row][where] = int(round(number_value))
    return found


def pairs(found, expected):
    """(where, calibrated, predicted) for every place that either row or `expected` names."""
    others = (set(found[CALIBRATED]) | set(found[PREDICTED])) - set(expected)
    places = list(expected) + sorted(others)
    if not places:
        raise ValuesError(f"neither {CALIBRATED} nor {PREDICTED} has a value")
    return [(where, found[CALIBRATED].get(where), found[PREDICTED].get(where)) for where in places]


def expected_places(corners, samples):
    return [f"{corner} sample {sample}" for corner in corners for sample in range(1, samples + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default=DEFAULT_VALUES)
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners that must each hold every sample")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args(argv)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        table = pairs(read_codes(arguments.values), expected_places(corners, arguments.samples))
    except ValuesError as error:
        print(f"same_part: {error}", file=sys.stderr)
        return 1

    failures = 0
    for where, calibrated, predicted in table:
        if calibrated is None or predicted is None:
            missing = CALIBRATED if calibrated is None else PREDICTED
            print(f"{where:<18} calibrated {calibrated!s:>4}  predicted {predicted!s:>4}  incomplete, no {missing}")
            failures += 1
            continue
        difference = calibrated - predicted
        verdict = "same part" if abs(difference) <= TOLERANCE else "different"
        print(f"{where:<18} calibrated {calibrated:>4}  predicted {predicted:>4}  difference {difference:+d}  {verdict}")
        failures += abs(difference) > TOLERANCE

    print(f"{len(table)} pairs, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
