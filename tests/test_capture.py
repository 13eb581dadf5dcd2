# ============================================================================
# test_capture.py    code and trim capture on synthetic tables
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

from analysis import capture
from analysis.capture import CaptureError, read_codes, read_trim

CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("capture_case", CASES / "capture_case.py")
case = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(case)

STREAM = [2, 253, 37, 182, 73, 128, 109, 127, 0, 255, 1, 0x80, 0x55, 0xAA]


def test_known_stream(tmp_path):
    path = case.write(tmp_path / "codes.txt", STREAM, 0b10011)
    assert read_codes(path, case.VDD) == STREAM


def test_trim_after_done(tmp_path):
    path = case.write(tmp_path / "codes.txt", STREAM, 0b10011, early_trim=0b01100)
    assert read_trim(path, case.VDD) == 0b10011
    path = case.write(tmp_path / "codes.txt", STREAM, 0b01101, early_trim=0b10010)
    assert read_trim(path, case.VDD) == 0b01101


def test_low_supply(tmp_path):
    path = case.write(tmp_path / "codes.txt", STREAM, 0b00111, vdd=1.62)
    assert read_codes(path, 1.62) == STREAM
    assert read_trim(path, 1.62) == 0b00111


def test_threshold_at_half_supply(tmp_path):
    """Levels of 0.28 and 0.72 vdd lie just outside the guard band on either side of vdd / 2."""
    path = case.write(tmp_path / "codes.txt", STREAM, 0b10110, vdd=0.72 * case.VDD, low=0.28 * case.VDD)
    assert read_codes(path, case.VDD) == STREAM
    assert read_trim(path, case.VDD) == 0b10110


def test_half_swing_fails(tmp_path):
    path = case.write(tmp_path / "codes.txt", STREAM, 0b10011, vdd=0.9)
    with pytest.raises(CaptureError):
        read_codes(path, 1.8)


def test_reversed_bits_fail(tmp_path):
    path = case.write(tmp_path / "codes.txt", STREAM, 0b10011, reverse_bits=True)
    with pytest.raises(CaptureError):
        read_codes(path, case.VDD)


def test_read_at_an_edge_fails(tmp_path):
    """Data moves with both edges of valid, so reading there hits the guard band."""
    table = capture.read_capture(case.write(tmp_path / "codes.txt", STREAM, 0b10011))
    rises = capture.rising_crossings(table["time"], table["v(valid)"], case.VDD / 2)
    with pytest.raises(CaptureError):
        capture._bits(table, capture.DATA_BITS, rises, case.VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CaptureError):
        read_codes(tmp_path / "absent.txt", case.VDD)


def test_non_number_fails(tmp_path):
    path = case.write(tmp_path / "codes.txt", STREAM, 0b10011)
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaptureError):
        read_codes(path, case.VDD)


def test_truncated_row_fails(tmp_path):
    path = case.write(tmp_path / "codes.txt", STREAM, 0b10011)
    lines = path.read_text().splitlines()
    lines[9] = lines[9].rsplit(" ", 3)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaptureError):
        read_codes(path, case.VDD)


def test_missing_header_fails(tmp_path):
    path = case.write(tmp_path / "codes.txt", STREAM, 0b10011)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(CaptureError):
        read_codes(path, case.VDD)


def test_missing_column_fails(tmp_path):
    path = case.write(tmp_path / "codes.txt", STREAM, 0b10011)
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields[:3] + fields[4:]) for fields in lines) + "\n")
    with pytest.raises(CaptureError):
        read_codes(path, case.VDD)


def test_no_valid_pulse_fails(tmp_path):
    path = case.write(tmp_path / "codes.txt", [], 0b10011)
    with pytest.raises(CaptureError):
        read_codes(path, case.VDD)


def test_no_calibration_fails(tmp_path):
    path = case.write(tmp_path / "codes.txt", STREAM, 0b10011)
    lines = [line.split() for line in path.read_text().splitlines()]
    column = list(capture.COLUMNS).index("v(cal_done)")
    for fields in lines[1:]:
        fields[column] = "0.00000000e+00"
    path.write_text("\n".join(" ".join(fields) for fields in lines) + "\n")
    with pytest.raises(CaptureError):
        read_trim(path, case.VDD)
