# ============================================================================
# test_parts.py    calibration over a spread of parts, and its record
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

from model import parts
from model.parts import OffsetSpread, calibrate_parts, residuals

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(ROOT / "records"))
import offset_spread  # noqa: E402
from offset_spread import RecordError, read_offsets  # noqa: E402

# The search unit moves every trip point down by half a 3 mV step
SEARCH_SHIFT_MV = -1.5


def equal_steps(step=3.0):
    return [step * (code - 16) for code in range(32)]


def one_wide_step():
    """3 mV steps, but 8 mV from code 16 to 17."""
    return [3.0 * (code - 16) if code <= 16 else 8.0 + 3.0 * (code - 17) for code in range(32)]


def raw_of(trips):
    return trips[16] + SEARCH_SHIFT_MV


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_equal_steps_without_noise_stay_within_half_a_step():
    trips = equal_steps()
    figures = calibrate_parts(trips, raw_of(trips), 0.0, 0.0, OffsetSpread(2.0, 8.0, 30))
    assert figures.count == 1000
    assert np.all(np.abs(figures.residuals_mv) <= 1.5 + 1e-9)
    assert figures.within_share == 1.0
    assert abs(figures.worst_mv) <= 1.5 + 1e-9


def test_wide_step_on_an_even_grid():
    """A part moved by d from the nominal ends on code 16 for d in [-6.5, 1.5),
    with residual d. Only d in [-6.5, -2.5) lies beyond 2.5 mV, 4 mV of the
    60 mV grid, so the share is 14/15."""
    trips = one_wide_step()
    raw = raw_of(trips)
    moves = -30.0 + 60.0 * (np.arange(600) + 0.5) / 600
    codes, found = residuals(trips, raw, 0.0, 0.0, raw + moves)
    share = np.mean(np.abs(found) <= 2.5)
    assert share == pytest.approx(14 / 15)
    assert np.all(codes[(moves >= -6.5) & (moves < 1.5)] == 16)
    assert found[(moves >= -6.5) & (moves < 1.5)] == pytest.approx(moves[(moves >= -6.5) & (moves < 1.5)])


def test_wide_step_under_a_normal_spread():
    """Offsets centred 4.5 mV below the nominal part with a 2 mV deviation put
    a share erf(1 / sqrt 2) = 0.683 of the parts in the bad 4 mV window."""
    trips = one_wide_step()
    raw = raw_of(trips)
    figures = calibrate_parts(trips, raw, 0.0, 0.0, OffsetSpread(raw - 4.5, 2.0, 30))
    expected = 1 - math.erf(1 / math.sqrt(2))
    spread = math.sqrt(expected * (1 - expected) / figures.count)
    assert abs(figures.within_share - expected) < 4 * spread
    assert -6.5 <= figures.worst_mv < -2.5


def test_part_beyond_the_trim_range_keeps_its_offset():
    trips = equal_steps()
    raw = raw_of(trips)
    codes, found = residuals(trips, raw, 0.0, 0.0, [raw + 60.0, raw - 60.0])
    assert list(codes) == [0, 31]
    assert found == pytest.approx([60.0 - 48.0, -60.0 + 45.0])


# ----------------------------------------------------------------------------
# Noise and seed
# ----------------------------------------------------------------------------

def noisy(seed):
    trips = equal_steps()
    return calibrate_parts(trips, raw_of(trips), 330.0, 100e-6, OffsetSpread(2.0, 8.0, 30), seed=seed)


def test_seed_repeats_the_figure():
    first, again, other = noisy(3), noisy(3), noisy(4)
    assert first.within_share == again.within_share
    assert np.array_equal(first.residuals_mv, again.residuals_mv)
    assert not np.array_equal(first.residuals_mv, other.residuals_mv)


def test_noise_moves_some_parts_by_one_code():
    figures = noisy(3)
    assert np.all(np.abs(figures.residuals_mv) <= 4.5 + 1e-9)
    assert np.any(np.abs(figures.residuals_mv) > 1.5 + 1e-9)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spread", [
    (float("nan"), 8.0, 30),
    (2.0, float("inf"), 30),
    ("2.0", 8.0, 30),
    (2.0, 0.0, 30),
    (2.0, -8.0, 30),
    (2.0, 8.0, 1),
    (2.0, 8.0, 0),
    (None, None, None),
])
def test_garbled_or_empty_spread_fails(spread):
    with pytest.raises(ValueError):
        OffsetSpread(*spread)


@pytest.mark.parametrize("codes", [0, 31, 33])
def test_table_of_the_wrong_length_fails(codes):
    trips = [3.0 * (code - 16) for code in range(codes)]
    with pytest.raises(ValueError):
        calibrate_parts(trips, -1.5, 0.0, 0.0, OffsetSpread(2.0, 8.0, 30))


def test_table_with_a_garbled_code_fails():
    trips = equal_steps()
    trips[7] = float("nan")
    with pytest.raises(ValueError):
        calibrate_parts(trips, -1.5, 0.0, 0.0, OffsetSpread(2.0, 8.0, 30))


# ----------------------------------------------------------------------------
# Record and the model's constants
# ----------------------------------------------------------------------------

def test_record_reader_reads_every_sample():
    offsets, netlists = read_offsets(CASES / "offset_spread_three.csv", samples=3)
    assert offsets == {1: -4.0, 2: 2.0, 3: 5.0}
    assert netlists == ["schematic"]


@pytest.mark.parametrize("case, samples", [
    ("offset_spread_missing.csv", 3),
    ("offset_spread_garbled.csv", 3),
    ("offset_spread_three.csv", 4),
    ("offset_spread_absent.csv", 3),
])
def test_record_reader_fails_on_a_missing_or_garbled_sample(case, samples):
    with pytest.raises(RecordError):
        read_offsets(CASES / case, samples=samples)


def test_record_reader_fails_on_an_unexpected_sample(tmp_path):
    text = (CASES / "offset_spread_three.csv").read_text()
    path = tmp_path / "values.csv"
    path.write_text(text + "raw_offset,tt sample 4,1.0,mV,schematic\n")
    with pytest.raises(RecordError):
        read_offsets(path, samples=3)
    path.write_text(text + "raw_offset,tt sample 3,1.0,mV,schematic\n")
    with pytest.raises(RecordError):
        read_offsets(path, samples=3)


def write_record(tmp_path, case):
    """Status of offset_spread.py on a run folder holding the case, and its output."""
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text((CASES / case).read_text())
    output = tmp_path / "record.rst"
    status = offset_spread.main([str(folder), "--command", "signoff sim", "--samples", "3", "--output", str(output)])
    return status, output


def test_record_of_three_samples(tmp_path):
    status, output = write_record(tmp_path, "offset_spread_three.csv")
    assert status == 0
    text = output.read_text()
    assert re.search(r"^mean \(mV\) +\+1\.000$", text, re.MULTILINE)
    assert re.search(r"^standard deviation \(mV\) +4\.583$", text, re.MULTILINE)
    assert re.search(r"^samples, n +3$", text, re.MULTILINE)


def test_record_fails_on_a_missing_sample(tmp_path):
    status, output = write_record(tmp_path, "offset_spread_missing.csv")
    assert status == 1
    assert not output.exists()


def test_model_constants_are_the_record():
    text = (ROOT / "records/offset_spread.rst").read_text()
    figures = {name: float(re.search(rf"^{re.escape(name)} +(\S+)$", text, re.MULTILINE)[1])
               for name in ("samples, n", "mean (mV)", "standard deviation (mV)")}
    spread = parts.recorded_spread()
    assert spread.samples == figures["samples, n"]
    assert spread.mean_mv == figures["mean (mV)"]
    assert spread.sigma_mv == figures["standard deviation (mV)"]
