#!/usr/bin/env python3
# ============================================================================
# plots.py    datasheet plots from a signoff run
# ============================================================================
"""Writes the datasheet's plots (doc/*.png) from the run folders of a signoff run.

Usage: python3 doc/plots.py [RUN]    RUN defaults to build/signoff/bidrel
This script generates spectrum.png, linearity.png, trim_transfer.png and
input_switch.png in doc/.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.linearity import from_transitions  # noqa: E402
from analysis.spectrum import power_spectrum, read_code_list, sine_figures  # noqa: E402
from analysis.trim import read_log  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CYCLES = 4095
SIZE = (6.0, 3.4)
DPI = 100


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)
    print(f"doc/{name}")


# ----------------------------------------------------------------------------
# Spectrum at the corner of least SNDR
# ----------------------------------------------------------------------------

def spectrum(run):
    records = {corner: run / "spec/model" / corner / "model_codes.txt" for corner in CORNERS}
    missing = [str(path) for path in records.values() if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"no model codes: {', '.join(missing)}")
    figures = {corner: sine_figures(read_code_list(path), CYCLES) for corner, path in records.items()}
    corner = min(figures, key=lambda name: figures[name].sndr_db)
    codes = read_code_list(records[corner])

    power = power_spectrum(codes)
    level = 10 * np.log10(np.maximum(power / power[CYCLES], 1e-20))
    frequency = np.arange(power.size) / codes.size

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency, level, linewidth=0.6)
    axes.set_xlim(0, 0.5)
    axes.set_ylim(-110, 5)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("dBc")
    axes.set_title(f"Model at {corner}, fin = 4095/8192 fs: SNDR {figures[corner].sndr_db:.2f} dB, "
                   f"SFDR {figures[corner].sfdr_db:.2f} dB", fontsize=9)
    axes.grid(linewidth=0.3)
    save(figure, "spectrum.png")


# ----------------------------------------------------------------------------
# INL and DNL of the tt sample of largest INL
# ----------------------------------------------------------------------------

def linearity(run):
    paths = sorted((run / "spec/model").glob("tt_sample_*/model_transitions.txt"))
    if not paths:
        raise FileNotFoundError("no model transitions of a tt sample")
    results = {path.parent.name: from_transitions(np.loadtxt(path)) for path in paths}
    sample = max(results, key=lambda name: results[name].inl_lsb)
    result = results[sample]
    codes = np.arange(1, 256)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    top.plot(codes[:-1], result.dnl, linewidth=0.7)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Model, tt {sample.replace('tt_', '').replace('_', ' ')}: "
                  f"INL {result.inl_lsb:.3f} LSB, DNL {result.dnl_lsb:.3f} LSB", fontsize=9)
    bottom.plot(codes, result.inl, linewidth=0.7)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(linewidth=0.3)
    save(figure, "linearity.png")


# ----------------------------------------------------------------------------
# Trim transfer at every corner
# ----------------------------------------------------------------------------

def trim_transfer(run):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_log(run / "spec/trim" / corner / "run.log")
        axes.plot(range(len(table.trips)), table.trips, marker=".", markersize=3, linewidth=0.7, label=corner)
    axes.axhline(30, color="grey", linewidth=0.5)
    axes.axhline(-30, color="grey", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point (mV)")
    axes.set_title("Extracted comparator, trip point on the plates against the trim code", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3)
    save(figure, "trim_transfer.png")


# ----------------------------------------------------------------------------
# Input switch resistance
# ----------------------------------------------------------------------------

def input_switch(run):
    figure, axes = plt.subplots(figsize=SIZE)
    folders = sorted((run / "spec/input_switch").glob("*/ron.txt"))
    if not folders:
        raise FileNotFoundError("no input switch sweep")
    for path in folders:
        header = path.read_text().split("\n", 1)[0].split()
        if header != ["v-sweep", "ron"]:
            raise ValueError(f"{path}: columns {header}, expected v-sweep ron")
        vin, resistance = np.loadtxt(path, skiprows=1, unpack=True)
        axes.plot(vin, resistance, linewidth=0.8, label=path.parent.name)
    axes.set_xlabel("vin (V)")
    axes.set_ylabel("resistance (ohm)")
    axes.set_title("Schematic, nine bottom-plate gates in parallel", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3)
    save(figure, "input_switch.png")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/bidrel"
    for plot in (spectrum, linearity, trim_transfer, input_switch):
        plot(run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
