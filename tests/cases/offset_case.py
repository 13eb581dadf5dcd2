# ============================================================================
# offset_case.py    synthetic offset bench tables
# ============================================================================
"""Write a table in the layout of the offset bench for known transitions."""

import sys
from pathlib import Path

VDD = 1.8
VREF = 1.2
VCM = 0.6
SHIFT = 0.03
PERIOD = 10e-9
EDGE = 100e-12

RELEASE = 20e-9
DONE = 392.5e-9
# steps of each level, as the bench's servo makes them
STEPS = ((2e-3, 1e-3, 0.5e-3, 0.25e-3), (1e-3, 0.5e-3, 0.25e-3), (1e-3, 0.5e-3, 0.25e-3))
LEVELS = (0, 1, -1)

NAMES = ("time", "v(vin)", "v(vcm)", "v(xdut.s_top)", "v(rst_n)", "v(valid)",
         *(f"v(data{bit})" for bit in range(7, -1, -1)), "v(cal_done)",
         *(f"v(trim{bit})" for bit in range(4, -1, -1)))


def bits(value, width):
    return [VDD if value >> bit & 1 else 0.0 for bit in range(width - 1, -1, -1)]


def servo(transitions, steps=STEPS):
    """(vin, code) of each conversion, as the bench's bisection would run them.
    A level's transition is given in volts from vref / 2. The first level starts
    at vref / 2, and each later one where the level before it left vin."""
    conversions = []
    vin = VREF / 2
    for transition, level_steps in zip(transitions, steps):
        for index, step in enumerate((*level_steps, 0.0)):
            code = 128 if vin >= VREF / 2 + transition else 127
            conversions.append((vin, code))
            if index < len(level_steps):
                vin += -step if code >= 128 else step
    return conversions


def rows(conversions, trim, vcm_errors, release=RELEASE, done=DONE):
    """Piecewise-constant rows: the top switch opens 20 ns into each
    conversion, valid follows 80 ns later, and vin moves 4 ns after valid."""
    counts = [len(level_steps) + 1 for level_steps in STEPS]
    state = {"vin": VREF / 2, "vcm": VCM, "top": VDD, "rst": 0.0, "valid": 0.0, "data": 0, "done": 0.0}
    events = [(0.0, {})]
    events.append((release, {"rst": VDD}))
    events.append((done, {"done": VDD, "top": VDD}))
    for index, (vin, code) in enumerate(conversions):
        level = min(sum(index >= sum(counts[:k + 1]) for k in range(len(counts))), len(LEVELS) - 1)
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


def write(path, transitions, trim=0b10011, vcm_errors=(0.0, 0.0, 0.0), steps=STEPS, conversions=None, drop=None):
    """Write the table of a run whose levels trip at `transitions` (volts from vref / 2)."""
    run = servo(transitions, steps) if conversions is None else conversions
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
    write(here / "offset_beyond_range.txt", [9e-3, 0.4e-3, -0.2e-3], trim=0b01110)
