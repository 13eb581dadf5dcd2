# ============================================================================
# test_model.py    converter model against known answers
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import trim
from analysis.linearity import from_transitions
from analysis.spectrum import aliased_bin
from model import blocks
from model.array import CapacitorArray
from model.blocks import BlockError, BlockFigures
from model.comparator import Comparator, calibrate
from model.converter import CYCLES, RECORD, Converter, evaluate, static_inl
from model.sampling import InputNetwork, ktc_sigma
from model.settling import DacSettling

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VREF = 1.2


def converter(array=None, levels=(0.0, 1.2), resistance=(0.0, 0.0), comparator=None, settling=None):
    array = array or CapacitorArray.nominal()
    network = InputNetwork.from_resistance(levels, resistance, array.total, source=0.0)
    return Converter(array, network, comparator or Comparator.ideal(), settling or DacSettling(), VREF)


def tracking(lines=None):
    """Output of the tracking deck: 460 ps at 0 V rising by 100 ps a volt."""
    rows = [f"track {0.025 * step:g} {460 + 100 * 0.025 * step:g}" for step in range(49)]
    if lines is not None:
        rows = lines(rows)
    return "Circuit: model tracking\n\n" + "\n".join(rows) + "\n"


# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

def test_ktc_of_one_picofarad():
    assert ktc_sigma(1e-12, 27.0) == pytest.approx(64.37e-6, rel=1e-3)


def test_tracking_lags_by_tau():
    network = InputNetwork.from_resistance([0.0, 1.2], [100.0, 100.0], 2e-12, source=50.0)
    assert network.sampled(0.6, 1e7) == pytest.approx(0.6 - 300e-12 * 1e7)
    assert network.sampled(0.6, -1e7) == pytest.approx(0.6 + 300e-12 * 1e7)
    network = InputNetwork([0.0, 1.2], [100e-12, 340e-12])
    assert network.sampled(0.9, 1e7) == pytest.approx(0.9 - 280e-12 * 1e7)


def test_settling_lag_and_overshoot():
    assert DacSettling(step=-0.1).at_decision(1.0, 0.0, first=False) == pytest.approx(0.9)
    assert DacSettling(release=0.1).at_decision(1.0, 0.0, first=True) == pytest.approx(1.1)


def test_parasitic_scales_the_step():
    array = CapacitorArray.nominal(parasitic=256 * 8e-15)
    assert array.gain == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------------

def test_ideal_converter():
    figures = evaluate(converter(), noise=False)
    assert abs(figures.sndr_db - 49.9) < 0.2
    assert figures.inl_lsb < 1e-6


def test_doubled_switch_span_costs_six_db():
    """A resistance rising linearly over the input puts the tracking error's
    second harmonic at tau' A w / 2 of the signal, folded into bin 2."""
    amplitude = VREF / 2 - VREF / 512
    omega = 2 * math.pi * CYCLES / RECORD * 10e6
    figures = {}
    for span in (200.0, 400.0):
        figures[span] = evaluate(converter(resistance=(0.0, span)), noise=False)
    expected = -20 * math.log10(200.0 * 256 * 8e-15 / 1.2 * amplitude * omega / 2)
    assert figures[200.0].sfdr_db == pytest.approx(expected, abs=0.3)
    assert figures[200.0].sfdr_db - figures[400.0].sfdr_db == pytest.approx(6.02, abs=0.3)
    assert figures[400.0].spur_bin == aliased_bin(2, CYCLES, RECORD)


def test_msb_one_unit_large():
    """With 129 units on b7, the transitions above mid-scale move one unit up,
    so the endpoint INL peaks at 127/255 LSB at code 128."""
    nominal = CapacitorArray.nominal()
    bits = nominal.bits.copy()
    bits[0] *= 129 / 128
    model = converter(CapacitorArray(bits, nominal.terminating))
    assert static_inl(model) == pytest.approx(127 / 255, abs=1e-4)
    inl = from_transitions(model.transitions()).inl
    assert inl[127] == pytest.approx(127 / 255, abs=1e-4)


def test_msb_one_unit_small():
    nominal = CapacitorArray.nominal()
    bits = nominal.bits.copy()
    bits[0] *= 127 / 128
    model = converter(CapacitorArray(bits, nominal.terminating))
    model.calibrate()
    inl = from_transitions(model.transitions()).inl
    assert inl[127] == pytest.approx(-127 / 253, abs=1e-4)


def test_offset_moves_every_transition():
    trips = np.full(32, 2.0)
    model = converter(comparator=Comparator(trips, 2.0, 0.0))
    model.calibrate()
    levels = model.transitions()
    lsb = VREF / 256
    # a positive trip point needs the plates higher, so every code comes at a lower input
    assert levels == pytest.approx(lsb * np.arange(1, 256) - 2e-3, abs=1e-7)


# ----------------------------------------------------------------------------
# Offset search
# ----------------------------------------------------------------------------

def test_search_without_noise_matches_the_trim_prediction():
    table = trim.read_log(CASES / "trim_bound.log")
    comparator = Comparator(table.trips, table.raw, 0.0)
    assert calibrate(comparator) == trim.predicted_code(table.trips, table.raw)

    trips = [3.0 * (code - 16) - 4.0 for code in range(32)]
    assert calibrate(Comparator(trips, -5.5, 0.0)) == 17


def test_search_with_noise_stays_within_one_code():
    trips = [3.0 * (code - 16) + 0.9 for code in range(32)]
    comparator = Comparator(trips, trips[16] - 1.5, 330.0)
    quiet = calibrate(comparator)
    rng = np.random.default_rng(5)
    codes = [calibrate(comparator, 100e-6, rng) for _ in range(400)]
    assert all(abs(code - quiet) <= 1 for code in codes)
    assert codes.count(quiet) > 200


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def figures_from_cases(tmp_path):
    figures = BlockFigures(blocks.read_figures((CASES / "model_array.log").read_text(), blocks.ARRAY_FIGURES, "array"))
    figures.levels, figures.delays = blocks.read_tracking(tracking(), "tracking")
    figures.settling = blocks.read_figures((CASES / "model_settling.log").read_text(), blocks.SETTLING_FIGURES, "settling")
    figures.trips_mv, figures.raw_mv, figures.noise_uv = blocks.read_trim(CASES / "trim_bound.log")
    return figures


def test_block_figures_make_a_model(tmp_path):
    model = blocks.converter(figures_from_cases(tmp_path), VREF, 0.6, 27.0)
    assert model.array.total == pytest.approx(2048e-15)
    assert model.array.parasitic == pytest.approx(48.43e-15)
    assert model.comparator.noise == pytest.approx(375e-6)
    assert model.settling.release == pytest.approx(-0.002)
    assert model.network.tau(1.2) == pytest.approx(580e-12)
    assert model.network.tau(0.3) == pytest.approx(490e-12)
    assert 45 < evaluate(model).sndr_db < 50


@pytest.mark.parametrize("case", ["model_array_garbled.log", "model_array_missing.log"])
def test_bad_array_figures_fail(case):
    with pytest.raises(BlockError):
        blocks.read_figures((CASES / case).read_text(), blocks.ARRAY_FIGURES, case)


def test_repeated_or_infinite_figure_fails():
    text = (CASES / "model_settling.log").read_text()
    with pytest.raises(BlockError):
        blocks.read_figures(text + "bit_share = 0.001\n", blocks.SETTLING_FIGURES, "settling")
    with pytest.raises(BlockError):
        blocks.read_figures(text.replace("bit_share = 0.001", "bit_share = nan"), blocks.SETTLING_FIGURES, "settling")


@pytest.mark.parametrize("change", [
    lambda rows: [],
    lambda rows: rows[:-1],
    lambda rows: rows[:20] + ["track 0.5 failed"] + rows[21:],
    lambda rows: rows[:20] + ["track 0.5 -12.0"] + rows[21:],
    lambda rows: rows[:20] + ["track 0.5"] + rows[21:],
    lambda rows: rows[1:] + rows[:1],
])
def test_bad_tracking_fails(change):
    with pytest.raises(BlockError):
        blocks.read_tracking(tracking(change), "tracking")


@pytest.mark.parametrize("case", ["trim_garbled.log", "trim_missing_code.log", "trim_centred.log"])
def test_bad_trim_logs_fail(case):
    """trim_centred.log is whole but has no noise estimate, which the model needs."""
    with pytest.raises(BlockError):
        blocks.read_trim(CASES / case)


def test_missing_part_fails(tmp_path):
    figures = figures_from_cases(tmp_path)
    figures.settling = None
    with pytest.raises(BlockError):
        blocks.converter(figures, VREF, 0.6, 27.0)
    figures = figures_from_cases(tmp_path)
    figures.trips_mv = figures.trips_mv[:31]
    with pytest.raises(BlockError):
        blocks.converter(figures, VREF, 0.6, 27.0)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches/model.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "=" not in done.stdout
