# ============================================================================
# test_trim.py    calibrated code and residual bound from trim logs
# ============================================================================

from pathlib import Path

import pytest

from analysis import trim
from analysis.trim import TrimError

CASES = Path(__file__).parent / "cases"


def test_centred_part_ends_on_16():
    table = trim.read_log(CASES / "trim_centred.log")
    assert trim.predicted_code(table.trips, table.raw) == 16


def test_one_step_higher_ends_one_code_lower():
    table = trim.read_log(CASES / "trim_shifted.log")
    assert trim.predicted_code(table.trips, table.raw) == 15


def test_search_follows_the_sign_of_the_offset():
    trips = [3.0 * (code - 16) for code in range(32)]
    assert trim.predicted_code([trip - 4.0 for trip in trips], -5.5) == 17
    assert trim.predicted_code([trip + 60.0 for trip in trips], 58.5) == 0
    assert trim.predicted_code([trip - 60.0 for trip in trips], -61.5) == 31


def test_search_ends_on_last_negative_trial():
    trips = [2.0 * code - 30.7 + 0.01 * code * code for code in range(32)]
    raw = trips[16] - 1.1
    shifted = [trip + raw - trips[16] for trip in trips]
    expected = max(code for code in range(32) if shifted[code] < 0)
    assert trim.predicted_code(trips, raw) == expected


def test_bound_takes_the_worst_code_either_way():
    table = trim.read_log(CASES / "trim_bound.log")
    bounds = trim.residual_bounds(table)
    # search unit 1.5 mV, largest step 3.4 mV: 1.9 mV on the far side
    assert bounds[5] == pytest.approx(1.9 + 0.9 + 0.2)
    assert bounds[20] == pytest.approx(1.9 + 1.0 + 0.2)
    assert bounds[0] == pytest.approx(1.9 + 0.1 + 0.2)


@pytest.mark.parametrize("search_shift", [1.8, 1.2])
def test_bound_follows_an_off_centre_search_unit(search_shift):
    trips = [3.0 * (code - 16) for code in range(32)]
    table = trim.TrimTable(trips, trips[16] - search_shift, list(trips), list(trips), 0.0)
    assert max(trim.residual_bounds(table)) == pytest.approx(1.8)


def test_main_prints_code_and_bound(capsys):
    assert trim.main([str(CASES / "trim_bound.log")]) == 0
    printed = capsys.readouterr().out
    assert "predicted_code = 16" in printed
    assert "bound_mv = 3.1000" in printed
    assert "bound_code = 20" in printed


def test_sample_log_prints_code_only(capsys):
    assert trim.main([str(CASES / "trim_shifted.log")]) == 0
    printed = capsys.readouterr().out
    assert "predicted_code = 15" in printed
    assert "bound_mv" not in printed


@pytest.mark.parametrize("name", ["trim_missing_code.log", "trim_garbled.log", "trim_bound_no_noise.log", "no_such.log"])
def test_broken_logs_fail(name, capsys):
    with pytest.raises(TrimError):
        trim.read_log(CASES / name)
    assert trim.main([str(CASES / name)]) == 1
    assert "predicted_code" not in capsys.readouterr().out


def test_short_table_fails():
    with pytest.raises(TrimError):
        trim.predicted_code([0.0] * 31, 0.0)
