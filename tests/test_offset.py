# ============================================================================
# test_offset.py    residual offset figures on synthetic servo runs
# ============================================================================

import importlib.util
import math
import re
import tomllib
from pathlib import Path

import pytest

from analysis import offset
from analysis.table import TableError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

_spec = importlib.util.spec_from_file_location("offset_case", CASES / "offset_case.py")
case = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(case)


def run_figures(path):
    return offset.figures(path, case.VDD, case.VREF, case.VCM, case.SHIFT, case.PERIOD)


# ----------------------------------------------------------------------------
# Known transitions
# ----------------------------------------------------------------------------

def test_committed_case():
    values, items = run_figures(CASES / "offset_known.txt")
    assert len(items) == 12
    assert values["residual_nominal_mv"] == pytest.approx(1.375, abs=1e-6)
    assert values["residual_cm_high_mv"] == pytest.approx(0.625, abs=1e-6)
    assert values["residual_cm_low_mv"] == pytest.approx(1.875, abs=1e-6)
    assert values["residual_mv"] == pytest.approx(1.875, abs=1e-6)
    assert values["trim_code"] == 0b10011
    assert values["cal_clocks"] == 53


@pytest.mark.parametrize("transition", [-3.6e-3, -3.3e-3, -0.1e-3, 0.05e-3, 2.4e-3, 3.6e-3])
def test_reading_within_an_eighth_of_a_millivolt(tmp_path, transition):
    values = run_figures(case.write(tmp_path / "run.txt", [transition] * 3))[0]
    for name in ("residual_nominal_mv", "residual_cm_high_mv", "residual_cm_low_mv"):
        assert values[name] == pytest.approx(transition * 1e3, abs=0.125 + 1e-9)


def test_sign_is_kept(tmp_path):
    positive = run_figures(case.write(tmp_path / "p.txt", [1.3e-3] * 3))[0]
    negative = run_figures(case.write(tmp_path / "n.txt", [-1.3e-3] * 3))[0]
    assert positive["residual_nominal_mv"] > 1.1
    assert negative["residual_nominal_mv"] < -1.1
    assert positive["residual_mv"] == pytest.approx(negative["residual_mv"], abs=0.13)


@pytest.mark.parametrize("transitions", [
    [0.2e-3, -1.0e-3, 0.5e-3],
    [-1.0e-3, 0.2e-3, 0.5e-3],
    [0.5e-3, 0.2e-3, -1.0e-3],
    [1.0e-3, -0.4e-3, 0.5e-3],
    [0.4e-3, 0.5e-3, 1.0e-3],
])
def test_worst_in_any_order(tmp_path, transitions):
    values = run_figures(case.write(tmp_path / "run.txt", transitions))[0]
    assert values["residual_mv"] == pytest.approx(1.0, abs=0.13)


def test_ideal_transition_follows_vref(tmp_path):
    path = case.write(tmp_path / "run.txt", [1.0e-3] * 3)
    values = offset.figures(path, case.VDD, case.VREF + 2e-3, case.VCM, case.SHIFT, case.PERIOD)[0]
    assert values["residual_nominal_mv"] == pytest.approx(0.0, abs=0.13)


# ----------------------------------------------------------------------------
# Readings that must not give a figure
# ----------------------------------------------------------------------------

def test_beyond_range_is_a_bound():
    with pytest.raises(offset.BoundError):
        run_figures(CASES / "offset_beyond_range.txt")


def test_beyond_range_prints_failed(capsys):
    assert offset.main([str(CASES / "offset_beyond_range.txt")]) == 1
    output = capsys.readouterr().out
    assert "residual_mv = failed" in output
    assert "trim_code = 14" in output
    assert "residual_nominal_mv" not in output


def test_wide_bracket_fails(tmp_path):
    conversions = case.servo([0.3e-3] * 3)
    nominal = [(case.VREF / 2, 127, 0), (case.VREF / 2 + 2 * case.GRID, 128, 0)]
    conversions = nominal + [item for item in conversions if item[2] > 0]
    with pytest.raises(TableError):
        run_figures(case.write(tmp_path / "run.txt", None, conversions=conversions))


def test_crossed_bracket_fails(tmp_path):
    conversions = case.servo([0.5e-3] * 3)
    vin, code, level = conversions[0]
    conversions[0] = (vin, 255 - code, level)
    with pytest.raises(TableError):
        run_figures(case.write(tmp_path / "run.txt", None, conversions=conversions))


def test_levels_out_of_order_fail(tmp_path):
    conversions = case.servo([0.5e-3] * 3)
    last = max(index for index, item in enumerate(conversions) if item[2] == 0)
    conversions.insert(last + 3, conversions[last])
    with pytest.raises(TableError):
        run_figures(case.write(tmp_path / "run.txt", None, conversions=conversions))


def test_unsettled_vcm_fails(tmp_path):
    path = case.write(tmp_path / "run.txt", [0.5e-3] * 3, vcm_errors=(0.0, -0.6e-3, 0.0))
    with pytest.raises(TableError):
        run_figures(path)
    path = case.write(tmp_path / "run.txt", [0.5e-3] * 3, vcm_errors=(0.0, 0.0, 0.6e-3))
    with pytest.raises(TableError):
        run_figures(path)


def test_vcm_within_band_passes(tmp_path):
    path = case.write(tmp_path / "run.txt", [0.5e-3] * 3, vcm_errors=(0.4e-3, -0.4e-3, 0.4e-3))
    assert run_figures(path)[0]["residual_mv"] == pytest.approx(0.375, abs=1e-6)


def test_former_shift_fails(tmp_path):
    former = 30e-3 - case.SHIFT
    path = case.write(tmp_path / "run.txt", [0.5e-3] * 3, vcm_errors=(0.0, former, -former))
    with pytest.raises(TableError, match="vcm lies"):
        run_figures(path)


def test_missing_level_fails(tmp_path):
    conversions = [item for item in case.servo([0.5e-3] * 3) if item[2] < 2]
    with pytest.raises(TableError):
        run_figures(case.write(tmp_path / "run.txt", None, conversions=conversions))


# ----------------------------------------------------------------------------
# Search budget
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("nominal", [step * case.GRID + case.GRID / 2 for step in range(-15, 15)])
def test_budget_closes_every_level_in_range(nominal):
    lower = math.floor(nominal / case.GRID) * case.GRID
    moves = [step * case.GRID + case.GRID / 2 for step in range(-7, 7)]
    for high in moves:
        for low in moves:
            conversions = case.servo([nominal, lower + high, lower + low])
            for level in range(3):
                below = max(vin for vin, code, owner in conversions if owner == level and code < 128)
                above = min(vin for vin, code, owner in conversions if owner == level and code >= 128)
                assert above - below == pytest.approx(case.GRID)


def test_missing_column_fails(tmp_path):
    with pytest.raises(TableError):
        run_figures(case.write(tmp_path / "run.txt", [0.0] * 3, drop="v(xdut.s_top)"))


def test_garbled_table_fails(tmp_path):
    path = case.write(tmp_path / "run.txt", [0.0] * 3)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(TableError):
        run_figures(path)
    assert offset.main([str(path)]) == 1


def test_missing_table_fails(tmp_path, capsys):
    assert offset.main([str(tmp_path / "absent.txt")]) == 1
    assert "residual_mv = failed" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Common-mode shift
# ----------------------------------------------------------------------------

def test_shift_is_the_wander_limit():
    with open(ROOT / "signoff" / "bidrel.toml", "rb") as file:
        rows = {row["name"]: row for row in tomllib.load(file)["spec"]}
    limit = rows["vcm_wander"]["max"] * 1e-3

    deck = (ROOT / "benches" / "offset.sp").read_text()
    bench = re.findall(r"^\.param\s+shift\s*=\s*(\d+(?:\.\d+)?)m\s*$", deck, re.MULTILINE)
    trim = (ROOT / "benches" / "trim.sp").read_text()
    tables = re.findall(r"^\s*let shift = (-?\d+(?:\.\d+)?)\s*$", trim, re.MULTILINE)

    assert [float(value) * 1e-3 for value in bench] == pytest.approx([limit])
    assert sorted(float(value) * 1e-3 for value in tables if float(value) != 0) == pytest.approx([-limit, limit])
    assert offset.SHIFT == pytest.approx(limit)
    assert case.SHIFT == pytest.approx(limit)
