# ============================================================================
# capture_case.py    synthetic dc_codes tables for the capture tests
# ============================================================================
"""Write a table in the layout of the dc_codes bench, for known codes and trim."""

import sys
from pathlib import Path

VDD = 1.8
PERIOD = 10e-9
EDGE = 100e-12

# cal_done rises at the 53rd clock after a release at 20 ns, as in the bench
DONE = 542.5e-9


def levels(value, width, low, high):
    return [high if value >> bit & 1 else low for bit in range(width - 1, -1, -1)]


def rows(codes, trim, vdd=VDD, early_trim=0b00000, low=0.0):
    """Piecewise-linear rows with a one-clock valid pulse every ten clocks.
    Data moves with both edges of valid, to its inverse after the pulse, so
    that only a reading at the middle of the pulse returns every code."""
    events = [(0.0, 0, 0, 0, early_trim)]
    events.append((DONE, 0, 0, 1, trim))
    for index, code in enumerate(codes):
        start = DONE + (index + 1) * 10 * PERIOD
        events.append((start, 1, code, 1, trim))
        events.append((start + PERIOD, 0, code ^ 0xFF, 1, trim))
    end = DONE + (len(codes) + 1) * 10 * PERIOD

    table = []
    previous = None
    for time, valid, data, done, code in events:
        if previous is not None:
            table.append([time, *previous])
        previous = [vdd * valid, *levels(data, 8, low, vdd), vdd * done, *levels(code, 5, low, vdd)]
        table.append([time + EDGE, *previous])
    table.append([end, *previous])
    table[0][0] = 0.0
    return table


def write(path, codes, trim, vdd=VDD, early_trim=0b00000, reverse_bits=False, low=0.0):
    data_names = [f"v(data{bit})" for bit in (range(8) if reverse_bits else range(7, -1, -1))]
    names = ["time", "v(valid)", *data_names, "v(cal_done)", *(f"v(trim{bit})" for bit in range(4, -1, -1))]
    lines = [" ".join(f"{name:<16}" for name in names)]
    for row in rows(codes, trim, vdd, early_trim, low):
        lines.append(" ".join(f"{value:.8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ----------------------------------------------------------------------------
# Committed cases
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    here = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
    write(here / "dc_codes_within_one.txt", [2, 254, 37, 181, 73, 128, 110, 127], 0b10011)
    write(here / "dc_codes_off_by_two.txt", [2, 253, 37, 182, 71, 128, 109, 127], 0b01110)
    write(here / "dc_codes_seven.txt", [2, 253, 37, 182, 73, 128, 109], 0b10000)
