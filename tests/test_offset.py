# ============================================================================
# test_offset.py    residual offset measurement on synthetic runs
# ============================================================================

import numpy as np
import pytest

from analysis import offset
from analysis.table import TableError

VDD = 1.8
PERIOD = 10e-9
STEP = 0.25e-3


def write_run(path, trips, release=20e-9, done=400e-9, code=(1, 0, 0, 1, 1), drop=None, garble=False, calibrated=True):
    """A run with eight decisions a conversion, four conversions at each common mode."""
    points = []
    time = 0.0
    vcm_levels = [0.6, 0.63, 0.57]
    state = {"top": 0.6, "ref": 0.6, "clk": 0.0, "dec": 0.0, "vcm": 0.6}

    def emit(t):
        done_level = VDD if calibrated and t >= done else 0.0
        rst_level = VDD if t >= release else 0.0
        bits = [VDD * bit for bit in code]
        points.append([t, state["top"], state["ref"], state["clk"], state["dec"], done_level, rst_level, state["vcm"], *bits])

    for instant in (0.0, release - 1e-12, release + 1e-12, done - 1e-12, done + 1e-12):
        emit(instant)
    time = done + PERIOD
    for group, trip in enumerate(trips):
        state["vcm"] = vcm_levels[group]
        state["ref"] = vcm_levels[group]
        for level in range(-16, 16):
            difference = level * STEP
            state["top"] = state["ref"] + difference
            emit(time + 1e-9)
            emit(time + 4.9e-9)
            state["clk"] = VDD
            emit(time + 5.1e-9)
            state["dec"] = VDD if difference > trip else 0.0
            emit(time + 6e-9)
            emit(time + 9.8e-9)
            state["clk"] = 0.0
            emit(time + 9.9e-9)
            time += PERIOD

    names = ["time", *offset.COLUMNS]
    if drop:
        names.remove(drop)
        index = offset.COLUMNS.index(drop) + 1
        points = [row[:index] + row[index + 1:] for row in points]
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in points]
    if garble:
        lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_trips(tmp_path):
    run = write_run(tmp_path / "run.txt", [1.3e-3, -0.6e-3, 2.1e-3])
    values, bounds = offset.figures(run, VDD, 0.6, 0.03, PERIOD)
    assert values["residual_nominal_mv"] == pytest.approx(1.375, abs=0.13)
    assert values["residual_cm_high_mv"] == pytest.approx(-0.625, abs=0.13)
    assert values["residual_cm_low_mv"] == pytest.approx(2.125, abs=0.13)
    assert values["residual_mv"] == pytest.approx(2.125, abs=0.13)
    assert values["trim_code"] == 0b10011
    assert values["cal_clocks"] == 38
    assert not bounds


def test_sign_is_kept(tmp_path):
    positive = offset.figures(write_run(tmp_path / "p.txt", [1.3e-3] * 3), VDD, 0.6, 0.03, PERIOD)[0]
    negative = offset.figures(write_run(tmp_path / "n.txt", [-1.3e-3] * 3), VDD, 0.6, 0.03, PERIOD)[0]
    assert positive["residual_nominal_mv"] > 1.0
    assert negative["residual_nominal_mv"] < -1.0


@pytest.mark.parametrize("trips", [[0.2e-3, -2.0e-3, 0.5e-3], [-2.0e-3, 0.2e-3, 0.5e-3], [0.5e-3, 0.2e-3, -2.0e-3]])
def test_worst_in_any_order(tmp_path, trips):
    values = offset.figures(write_run(tmp_path / "run.txt", trips), VDD, 0.6, 0.03, PERIOD)[0]
    assert values["residual_mv"] == pytest.approx(2.0, abs=0.13)


def test_beyond_staircase_is_a_bound(tmp_path):
    values, bounds = offset.figures(write_run(tmp_path / "run.txt", [9e-3, 0.0, 0.0]), VDD, 0.6, 0.03, PERIOD)
    assert len(bounds) == 1
    assert values["residual_mv"] >= 3.7


def test_missing_column_fails(tmp_path):
    with pytest.raises(TableError):
        offset.figures(write_run(tmp_path / "run.txt", [0, 0, 0], drop="v(dec)"), VDD, 0.6, 0.03, PERIOD)


def test_garbled_row_fails(tmp_path):
    with pytest.raises(TableError):
        offset.figures(write_run(tmp_path / "run.txt", [0, 0, 0], garble=True), VDD, 0.6, 0.03, PERIOD)


def test_missing_file_fails(tmp_path):
    assert offset.main([str(tmp_path / "absent.txt")]) == 1


def test_no_calibration_fails(tmp_path):
    with pytest.raises(TableError):
        offset.figures(write_run(tmp_path / "run.txt", [0, 0, 0], calibrated=False), VDD, 0.6, 0.03, PERIOD)
