# ============================================================================
# offset_case.py    synthetic offset bench tables
# ============================================================================
"""Write a table in the layout of the offset bench for known transitions."""

import sys
from pathlib import Path

VDD = 1.8
VREF = 1.2
VCM = 0.6
SHIFT = 0.009
PERIOD = 10e-9
EDGE = 100e-12

RELEASE = 20e-9
DONE = 542.5e-9
LEVELS = (0, 1, -1)

# The bench's search: 0.25 mV steps, a first bracket of +-2 mV at vcm and of
# +-0.25 mV around the lower end of that level's bracket at each shifted
# level, and 23 conversions in all
GRID = 0.25e-3
NOMINAL = (-8, 8)
SHIFTED = (-1, 1)
BUDGET = 23

NAMES = ("time", "v(vin)", "v(vcm)", "v(xdut.s_top)", "v(rst_n)", "v(valid)",
         *(f"v(data{bit})" for bit in range(7, -1, -1)), "v(cal_done)",
         *(f"v(trim{bit})" for bit in range(4, -1, -1)))


def bits(value, width):
    return [VDD if value >> bit & 1 else 0.0 for bit in range(width - 1, -1, -1)]


def search(high, below, above, budget):
    """Positions of one level's conversions, in grid steps, as the bench picks
    them, and the lower end of its closed bracket (None if the budget ran out).
    high(position) is True where the code is 128 or more."""
    reach = (above - below) // 2
    below_read = above_read = False
    positions = []
    while not (above - below == 1 and below_read and above_read):
        if len(positions) == budget:
            return positions, None
        if above - below > 1:
            position = below + (above - below) // 2
        else:
            position = above if below_read else below
        positions.append(position)
        if high(position):
            if position == below:
                reach *= 2
                below, below_read = position - reach, False
            above, above_read = position, True
        else:
            if position == above:
                reach *= 2
                above, above_read = position + reach, False
            below, below_read = position, True
    return positions, below


def servo(transitions, budget=BUDGET):
    """(vin, code, level) of each conversion, as the bench's search would run
    them. A level's transition is given in volts from vref / 2."""
    conversions = []
    anchor = 0
    for level, transition in enumerate(transitions):
        start = NOMINAL if level == 0 else (anchor + SHIFTED[0], anchor + SHIFTED[1])
        high = lambda position, transition=transition: position * GRID >= transition
        positions, closed = search(high, *start, budget - len(conversions))
        conversions += [(VREF / 2 + position * GRID, 128 if high(position) else 127, level) for position in positions]
        if closed is None:
            break
        if level == 0:
            anchor = closed
    return conversions


def rows(conversions, trim, vcm_errors, release=RELEASE, done=DONE):
    """Piecewise-constant rows: the top switch opens 20 ns into each
    conversion, valid follows 80 ns later, and vin moves 4 ns after valid."""
    state = {"vin": VREF / 2, "vcm": VCM, "top": VDD, "rst": 0.0, "valid": 0.0, "data": 0, "done": 0.0}
    events = [(0.0, {})]
    events.append((release, {"rst": VDD}))
    events.append((done, {"done": VDD, "top": VDD}))
    for index, (vin, code, level) in enumerate(conversions):
        start = done + index * 10 * PERIOD
        events.append((start + 4e-9, {"vin": vin, "vcm": VCM + LEVELS[level] * SHIFT + vcm_errors[level]}))
        events.append((start + 2 * PERIOD, {"top": 0.0}))
        events.append((start + 10 * PERIOD, {"valid": VDD, "data": code, "top": VDD}))
        events.append((start + 11 * PERIOD, {"valid": 0.0}))
    end = done + (len(conversions) + 1) * 10 * PERIOD

    table = []
    previous = None
    for time, change in sorted(events, key=lambda event: event[0]):
        if previous is not None:
            table.append([time, *previous])
        state.update(change)
        previous = [state["vin"], state["vcm"], state["top"], state["rst"], state["valid"],
                    *bits(state["data"], 8), state["done"], *(bits(trim, 5) if state["done"] else [0.0] * 5)]
        table.append([time + EDGE, *previous])
    table.append([end, *previous])
    table[0][0] = 0.0
    return table


def write(path, transitions, trim=0b10011, vcm_errors=(0.0, 0.0, 0.0), conversions=None, drop=None):
    """Write the table of a run whose levels trip at `transitions` (volts from vref / 2)."""
    run = servo(transitions) if conversions is None else conversions
    names = list(NAMES)
    table = rows(run, trim, vcm_errors)
    if drop:
        index = names.index(drop)
        names.pop(index)
        table = [row[:index] + row[index + 1:] for row in table]
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# ----------------------------------------------------------------------------
# Committed cases
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    here = Path(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
    write(here / "offset_known.txt", [1.3e-3, 0.6e-3, 1.9e-3], trim=0b10011)
    write(here / "offset_beyond_range.txt", [40e-3, 0.4e-3, -0.2e-3], trim=0b01110)
