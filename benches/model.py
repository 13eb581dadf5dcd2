#!/usr/bin/env python3
# ============================================================================
# model.py    block runs at the corner, then the converter model
# ============================================================================
"""SNDR, SFDR and INL of the converter model, its parameters simulated at the
corner (or the array alone in a mismatch sample), and the share of a spread
of parts that calibrates within 2.5 mV."""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.linearity import from_transitions  # noqa: E402
from analysis.spectrum import SpectrumError, write_code_list  # noqa: E402
from benches.spice_run import BenchError, environment, run_deck  # noqa: E402
from model import blocks  # noqa: E402
from model.blocks import BlockError, BlockFigures  # noqa: E402
from model.comparator import calibrate  # noqa: E402
from model.converter import evaluate, static_transitions  # noqa: E402
from model.parts import WITHIN_MV, calibrate_parts  # noqa: E402

DECKS = ROOT / "benches/model_decks"

# Seed of the model's own noise draws at a corner, so a rerun repeats it
MODEL_SEED = 1

MINUTES = {"array": 2, "tracking": 2, "settling": 5, "trim": 15}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck(name, folder, header, netlist):
    """The deck's template with the corner's header and cells after its title."""
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    path = folder / f"{name}.sp"
    path.write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}')
    return path


def ngspice(path, minutes):
    """Run a deck in its folder; return its output and the seconds it took."""
    started = time.monotonic()
    text = run_deck(path, path.parent, minutes)
    return text, time.monotonic() - started


def run(name, folder, header, netlist, seconds):
    path = deck(name, folder, header, netlist)
    text, taken = ngspice(path, MINUTES[name])
    seconds[name] = taken
    return text, path


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def corner_figures(folder, header, netlist, seconds):
    text, _ = run("array", folder, header, netlist, seconds)
    figures = BlockFigures(blocks.read_figures(text, blocks.ARRAY_FIGURES, "array.sp"))

    text, _ = run("tracking", folder, header, netlist, seconds)
    figures.levels, figures.delays = blocks.read_tracking(text, "tracking.sp")

    text, _ = run("settling", folder, header, netlist, seconds)
    figures.settling = blocks.read_figures(text, blocks.SETTLING_FIGURES, "settling.sp")

    _, path = run("trim", folder, header, netlist, seconds)
    figures.trips_mv, figures.raw_mv, figures.noise_uv = blocks.read_trim(path.with_suffix(".log"))
    return figures


def main():
    seconds = {}
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        vref = float(environment("SIGNOFF_VREF"))
        vcm = float(environment("SIGNOFF_VCM"))
        temp = float(environment("SIGNOFF_TEMP"))
        sample = environment("SIGNOFF_SEED", empty=True)

        # A mismatch sample judges INL alone, which needs only its array.
        if sample:
            text, _ = run("array", folder, header, netlist, seconds)
            figures = BlockFigures(blocks.read_figures(text, blocks.ARRAY_FIGURES, "array.sp"))
            transitions = static_transitions(blocks.array_only(figures, vref, vcm, temp))
            np.savetxt(folder / "model_transitions.txt", transitions, header="transition levels (V), codes 1 to 255")
            inl = from_transitions(transitions).inl_lsb
            print(f"note: sample {sample}, array measured at its seed, array run {seconds['array']:.1f} s")
            print(f"inl_lsb = {inl:.4f}")
            return 0

        figures = corner_figures(folder, header, netlist, seconds)
        converter = blocks.converter(figures, vref, vcm, temp)
        result = evaluate(converter, seed=MODEL_SEED)
        write_code_list(folder / "model_codes.txt", result.codes, header="model codes, fin = 4095/8192 fs")
        np.savetxt(folder / "model_transitions.txt", result.transitions, header="transition levels (V), codes 1 to 255")
        parts = calibrate_parts(figures.trips_mv, figures.raw_mv, figures.noise_uv, converter.plate_sigma)
    except (BenchError, BlockError, SpectrumError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    quiet_code = calibrate(converter.comparator)
    print(f"note: block runs {', '.join(f'{name} {taken:.1f} s' for name, taken in seconds.items())}")
    print(f"note: array {converter.array.total * 1e15:.1f} fF, gain {converter.array.gain:.4f}, "
          f"kT/C of the plates {converter.plate_sigma * 1e6:.1f} uV")
    print(f"note: tracking delay {figures.delays.min() * 1e12:.1f} to {figures.delays.max() * 1e12:.1f} ps, "
          f"most at {figures.levels[figures.delays.argmax()]:.3f} V")
    print(f"note: comparator noise {figures.noise_uv:.1f} uV, an estimate from .noise; "
          f"settling shares {converter.settling.release:.3g} at release, {converter.settling.step:.3g} a bit")
    print(f"note: spur in bin {result.spur_bin}")
    print(f"sndr_db = {result.sndr_db:.3f}")
    print(f"sfdr_db = {result.sfdr_db:.3f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    # residuals are trip points on the plates, after the search unit is off
    print(f"trim_code = {result.trim_code}")
    print(f"residual_mv = {result.residual_mv:.4f}")
    print(f"noiseless_code = {quiet_code}")
    print(f"noiseless_residual_mv = {converter.comparator.trip(quiet_code) * 1e3:.4f}")

    # parts searched with noise on this corner's table, raw offsets from tt
    spread = parts.spread
    print(f"note: parts_within_share is the model's figure, {parts.count} parts with raw offsets drawn from "
          f"a mean of {spread.mean_mv:+.2f} mV and a standard deviation of {spread.sigma_mv:.2f} mV "
          f"(records/offset_spread.rst, {spread.samples} samples at tt) against the nominal part's "
          f"{figures.raw_mv:+.2f} mV, worst residual {parts.worst_mv:+.3f} mV against {WITHIN_MV} mV")
    print(f"parts_within_share = {parts.within_share:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
