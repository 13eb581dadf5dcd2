# ============================================================================
# test_dc_codes.py    code errors of the dc_codes bench on committed cases
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

from analysis import dc_codes
from analysis.capture import CaptureError, read_codes

CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("capture_case", CASES / "capture_case.py")
case = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(case)


def test_errors_in_order():
    codes = read_codes(CASES / "dc_codes_within_one.txt", 1.8)
    assert dc_codes.errors(codes) == [0, 1, 0, -1, 0, 0, 1, 0]


def test_errors_keep_sign():
    assert dc_codes.errors([3, 252, 37, 182, 73, 128, 109, 127]) == [1, -1, 0, 0, 0, 0, 0, 0]
    assert dc_codes.errors([2, 253, 37, 182, 73, 128, 109, 125]) == [0, 0, 0, 0, 0, 0, 0, -2]


def test_too_few_codes_fail():
    with pytest.raises(CaptureError):
        dc_codes.errors([2, 253, 37])


def test_main_within_one(capsys):
    assert dc_codes.main([str(CASES / "dc_codes_within_one.txt"), "--vdd", "1.8"]) == 0
    assert "worst_error_lsb = 1" in capsys.readouterr().out


def test_main_worst_is_magnitude(capsys):
    assert dc_codes.main([str(CASES / "dc_codes_off_by_two.txt"), "--vdd", "1.8"]) == 0
    printed = capsys.readouterr().out
    assert "code_73 = 71" in printed
    assert "worst_error_lsb = 2" in printed


def test_main_seven_conversions_fail(capsys):
    assert dc_codes.main([str(CASES / "dc_codes_seven.txt"), "--vdd", "1.8"]) == 1
    assert "worst_error_lsb" not in capsys.readouterr().out


def test_main_missing_file_fails(tmp_path, capsys):
    assert dc_codes.main([str(tmp_path / "codes.txt"), "--vdd", "1.8"]) == 1
    assert "worst_error_lsb" not in capsys.readouterr().out


@pytest.mark.parametrize("codes", [[3, 253, 37, 182, 73, 128, 109, 124], [5, 253, 37, 182, 73, 128, 109, 126]])
def test_main_worst_in_either_order(tmp_path, capsys, codes):
    path = case.write(tmp_path / "codes.txt", codes, 0b10000)
    assert dc_codes.main([str(path), "--vdd", "1.8"]) == 0
    assert "worst_error_lsb = 3" in capsys.readouterr().out
