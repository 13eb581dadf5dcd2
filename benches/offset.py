#!/usr/bin/env python3
# ============================================================================
# offset.py    residual offset after a calibration from power-up
# ============================================================================
"""Residual offset of the converter calibrated after its supplies ramp from 0 V."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis import offset  # noqa: E402
from analysis.table import TableError, read_table  # noqa: E402
from benches.spice_run import BenchError, converter_cells, deck_body, environment, run_deck  # noqa: E402

# Nodes that the offset deck drives from its own sources, so they take no
# initial condition
DRIVEN = {"vdda", "vddd", "vref_source", "vcm_source", "clk_source", "rst_source", "vin_source", "step", "assist"}


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

def initial_conditions(path):
    """.ic lines for every node at the last instant of the power-up table.

    Device-internal nodes and branch currents (names with '#') are left to
    the operating point, which the clamped nodes fix.
    """
    try:
        table = read_table(path)
    except TableError as error:
        raise BenchError(f"power-up run: {error}") from None
    lines = [f".ic v({name}) = {values[-1]:.9g}" for name, values in table.items()
             if name != "time" and "#" not in name and name not in DRIVEN]
    if not any(name.startswith("xdut.") for name in table):
        raise BenchError(f"{path} holds no node of the converter")
    return lines


def power_up(folder, header, netlist):
    """Run the supply ramp and the reset, and write their end state as initial conditions."""
    deck = folder / "power_up.sp"
    deck.write_text("offset: supply ramp and 10 us of reset\n" + converter_cells(header, netlist) + deck_body("power_up.sp"))
    run_deck(deck, folder, 10)
    state = folder / "power_up.ic"
    state.write_text("\n".join(initial_conditions(folder / "power_up.txt")) + "\n")
    return state


# ----------------------------------------------------------------------------
# Calibration and transitions
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd, vref, vcm = environment("SIGNOFF_VDD"), environment("SIGNOFF_VREF"), environment("SIGNOFF_VCM")
        subprocess.run(["make", "-s", "-C", str(ROOT), "cosim"], check=True, stdout=subprocess.DEVNULL)

        state = power_up(folder, header, netlist)
        deck = folder / "offset.sp"
        deck.write_text("offset: calibration from the power-up state, then the 127/128 transition at vcm and vcm +-9 mV\n"
                        + converter_cells(header, netlist) + f'.include "{state}"\n' + deck_body("offset.sp"))
        run_deck(deck, folder, 25)
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    return offset.main([str(folder / "offset.txt"), "--vdd", vdd, "--vref", vref, "--vcm", vcm])


if __name__ == "__main__":
    sys.exit(main())
