#!/usr/bin/env python3
# ============================================================================
# agreement.py    residual offset, model against transistors
# ============================================================================
"""Residual offset of the calibrated converter on transistors against the model's."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.offset import SHIFT, calibration_figures, conversions, levels  # noqa: E402
from analysis.table import TableError, read_table  # noqa: E402
from analysis.trim import TrimError, read_log  # noqa: E402
from benches.spice_run import BenchError, converter_cells, deck_body, environment, ngspice  # noqa: E402
from model.array import CapacitorArray  # noqa: E402
from model.comparator import Comparator, calibrate  # noqa: E402

PERIOD = 10e-9

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def converter_residual(folder, header, netlist, vdd, vref, vcm):
    """Residual at vcm of the whole converter after calibration, in mV, and its trim code."""
    deck = folder / "converter.sp"
    deck.write_text("agreement: whole converter, calibration and the 127/128 transition at vcm\n"
                    + converter_cells(header, netlist) + deck_body("offset.sp", {"levels": 1}))
    ngspice(deck, folder, 20)

    try:
        table = read_table(folder / "offset.txt")
        calibration, done = calibration_figures(table, vdd, PERIOD)
        nominal = levels(conversions(table, vdd, done), vcm, SHIFT, count=1)[0]
    except TableError as error:
        raise BenchError(f"converter run: {error}") from None
    return (nominal.transition - vref / 2) * 1e3, calibration["trim_code"]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def trim_table(folder, header, netlist):
    """The part's own trim table at vcm, with its raw offset."""
    deck = folder / "trim.sp"
    deck.write_text(f"""agreement: trim table of the comparator at vcm
.include "{header}"
.include "{netlist}"
""" + deck_body("trim.sp", {"table_only": 1}))
    ngspice(deck, folder, 15)
    try:
        return read_log(folder / "trim.log")
    except TrimError as error:
        raise BenchError(f"trim run: {error}") from None


def model_residual(table):
    """Input-referred residual in mV after the model's noiseless search, and its code.

    A trip point t on the plates moves the 127/128 transition to
    vref / 2 - t / gain, gain being the array's share of the top plate.
    """
    comparator = Comparator(table.trips, table.raw, 0.0)
    code = calibrate(comparator)
    return -comparator.trip(code) * 1e3 / CapacitorArray.nominal().gain, code


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        vref = float(environment("SIGNOFF_VREF"))
        vcm = float(environment("SIGNOFF_VCM"))

        subprocess.run(["make", "-s", "-C", str(ROOT), "cosim"], check=True, stdout=subprocess.DEVNULL)

        table = trim_table(folder, header, netlist)
        model_mv, model_code = model_residual(table)
        transistor_mv, transistor_code = converter_residual(folder, header, netlist, vdd, vref, vcm)
    except (BenchError, subprocess.CalledProcessError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    print(f"note: trim code {model_code} in the model's search, {transistor_code} in the converter")
    print(f"model_residual_mv = {model_mv:.4g}")
    print(f"transistor_residual_mv = {transistor_mv:.4g}")
    print(f"offset_difference_mv = {abs(model_mv - transistor_mv):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
