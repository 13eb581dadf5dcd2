#!/usr/bin/env python3
# ============================================================================
# sine.py    short coherent sine, transistors against the model
# ============================================================================
"""A 64-conversion coherent sine near Nyquist on the whole converter with
d_cosim, and the model of the same corner on the same samples."""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.capture import CaptureError, read_codes, read_trim  # noqa: E402
from analysis.spectrum import SpectrumError, sine_figures, write_code_list  # noqa: E402
from model import blocks  # noqa: E402
from model.blocks import BlockError  # noqa: E402
from model.converter import SAMPLE_RATE, sine_input  # noqa: E402

# The model bench's deck runner and block runs, loaded by path because its
# name is that of the model package
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

COSIM = ROOT / "build/cosim/controller_cosim.so"

COUNT = 64
CYCLES = 31
MODEL_SEED = 1

# Rising edges at 12.5 ns + k 10 ns, the clock high from the start as in the
# offset deck, reset released at 20 ns, cal_done at the 53rd edge after it.
# Conversion n releases its plates at the rising edge two clocks after it
# starts, at DONE + 20 ns + n 100 ns.
PERIOD = 10e-9
DONE = 542.5e-9
CONVERSION = 10 * PERIOD
RELEASE = DONE + 2 * PERIOD

CAPTURE = ["valid", *(f"data{bit}" for bit in range(7, -1, -1)), "cal_done", *(f"trim{bit}" for bit in range(4, -1, -1))]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def converter_deck(folder, header, netlist, vdd, vref, vcm):
    """Whole converter, calibration then COUNT conversions of the sine."""
    amplitude = vref / 2 - vref / 512
    frequency = CYCLES / COUNT * SAMPLE_RATE
    stop = (DONE + (COUNT + 1) * CONVERSION) * 1e9 + 5
    loads = "\n".join(f"cl_{name} {name} 0 5f" for name in CAPTURE if not name.startswith("trim"))
    capture = " ".join(f"v({name})" for name in CAPTURE)
    path = folder / "converter.sp"
    path.write_text(f"""sine: whole converter, calibration then {COUNT} conversions of a coherent sine
.include "{header}"
.include "{netlist}"
.include "{ROOT}/cells/bidrel.spice"
.include "{ROOT}/cells/controller.spice"
.model controller_cosim_model d_cosim simulation="{COSIM}" delay=2n

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

vref_source vref_source 0 {vref}
rref        vref_source vref 10
cref        vref 0 100n

vcm_source vcm_source 0 {vcm}
rcm        vcm_source vcm 1k

vclk clk_source 0 pulse({vdd} 0 7.5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
rrst rst_source rst_n 50

* {CYCLES} cycles in {COUNT} conversions, from 50 ohm
vin_source vin_source 0 sin({vref / 2:.6g} {amplitude:.6g} {frequency:.8g} 0 0 0)
rin vin_source vin 50

xdut vdda vddd 0 vin vref vcm clk rst_n
+ data7 data6 data5 data4 data3 data2 data1 data0 valid cal_done
+ trim4 trim3 trim2 trim1 trim0 bidrel

* pin loads of the microcontroller's input logic
{loads}

.control
set num_threads=1
save {capture}
* as in the dc_codes deck: the latch integrates a few fC and needs 50 ps
option abstol=1e-14 vntol=1e-7 klu
tran 20p {stop:.1f}n 0 50p
set wr_vecnames
set wr_singlescale
wrdata codes.txt {capture}
.endc

.end
""")
    return path


def main():
    seconds = {}
    try:
        folder = Path(bench.environment("SIGNOFF_DIR"))
        header, netlist = bench.environment("SIGNOFF_HEADER"), bench.environment("SIGNOFF_NETLIST")
        vdd = float(bench.environment("SIGNOFF_VDD"))
        vref = float(bench.environment("SIGNOFF_VREF"))
        vcm = float(bench.environment("SIGNOFF_VCM"))
        temp = float(bench.environment("SIGNOFF_TEMP"))

        subprocess.run(["make", "-s", "-C", str(ROOT), "cosim"], check=True, stdout=subprocess.DEVNULL)

        # model on the samples that the converter takes
        figures = bench.corner_figures(folder, header, netlist, seconds)
        converter = blocks.converter(figures, vref, vcm, temp)
        rng = np.random.default_rng(MODEL_SEED)
        converter.calibrate(rng)
        start = 2 * math.pi * CYCLES / COUNT * SAMPLE_RATE * RELEASE
        vin, slope = sine_input(vref, COUNT, CYCLES, start=start)
        model_codes = converter.convert(vin, slope, rng)
        model = sine_figures(model_codes, CYCLES)

        # transistors
        path = converter_deck(folder, header, netlist, vdd, vref, vcm)
        _, seconds["converter"] = bench.ngspice(path, 60)
        codes = read_codes(folder / "codes.txt", vdd)
        if len(codes) < COUNT:
            raise bench.BenchError(f"{len(codes)} conversions in the run, {COUNT} expected")
        codes = np.array(codes[:COUNT])
        transistors = sine_figures(codes, CYCLES)
        trim_code = read_trim(folder / "codes.txt", vdd)
    except (bench.BenchError, BlockError, CaptureError, SpectrumError, ValueError, OSError,
            subprocess.CalledProcessError) as error:
        print(f"sine: {error}", file=sys.stderr)
        return 1

    write_code_list(folder / "transistor_codes.txt", codes, f"{CYCLES} cycles in {COUNT} conversions, transistors")
    write_code_list(folder / "model_codes.txt", model_codes, f"{CYCLES} cycles in {COUNT} conversions, model")
    print(f"note: runs {', '.join(f'{name} {taken:.1f} s' for name, taken in seconds.items())}")
    print(f"note: trim code {trim_code} on transistors, {converter.code} in the model")
    for name, result in (("transistor", transistors), ("model", model)):
        print(f"{name}_sndr_db = {result.sndr_db:.3f}")
        print(f"{name}_sfdr_db = {result.sfdr_db:.3f}")
        print(f"{name}_spur_bin = {result.spur_bin}")
    print(f"sndr_difference_db = {model.sndr_db - transistors.sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
