# ============================================================================
# dc_codes.py    code errors of the eight DC conversions
# ============================================================================
"""Compare the codes of the dc_codes bench with the code centres it applied."""

import argparse
import os
import sys

from analysis.capture import CaptureError, read_codes

# Order of the bench: the largest steps follow a conversion of the opposite end
EXPECTED = (2, 253, 37, 182, 73, 128, 109, 127)


def errors(codes, expected=EXPECTED):
    """Code error of each conversion, in LSB, for the first len(expected) codes."""
    if len(codes) < len(expected):
        raise CaptureError(f"{len(codes)} conversions captured, {len(expected)} expected")
    return [code - target for code, target in zip(codes, expected)]


def print_codes(codes, expected=EXPECTED):
    """Print each code against its target and the worst code error, as bench figures."""
    code_errors = errors(codes, expected)
    for target, code in zip(expected, codes):
        print(f"code_{target} = {code}")
    print(f"worst_error_lsb = {max(abs(error) for error in code_errors)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    arguments = parser.parse_args(argv)

    try:
        codes = read_codes(arguments.table, arguments.vdd)
        errors(codes)
    except CaptureError as error:
        print(f"dc_codes: {error}", file=sys.stderr)
        return 1

    print_codes(codes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
