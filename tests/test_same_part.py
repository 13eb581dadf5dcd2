# ============================================================================
# test_same_part.py    calibrated against predicted trim codes
# ============================================================================

from pathlib import Path

from analysis import same_part

CASES = Path(__file__).parent / "cases"


def edited_case(tmp_path, old, new):
    """The passing case with one piece of text replaced, as a new file."""
    text = (CASES / "same_part_within_one.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    return path


def test_within_one_passes(capsys):
    assert same_part.main([str(CASES / "same_part_within_one.csv")]) == 0
    output = capsys.readouterr().out
    assert "20 pairs, 0 failed" in output
    assert "tt sample 2" in output and "difference +1" in output
    assert "ss_hot sample 3" in output and "difference -1" in output


def test_off_by_two_fails(capsys):
    assert same_part.main([str(CASES / "same_part_off_by_two.csv")]) == 1
    output = capsys.readouterr().out
    assert "1 failed" in output
    line = next(line for line in output.splitlines() if line.startswith("ff_cold sample 2"))
    assert "difference +2" in line and "different" in line


def test_off_by_two_either_sign_fails(tmp_path):
    path = edited_case(tmp_path, "predicted_code,tt sample 1,17,", "predicted_code,tt sample 1,19,")
    assert same_part.main([str(path)]) == 1


def test_incomplete_pair_fails(capsys):
    assert same_part.main([str(CASES / "same_part_incomplete.csv")]) == 1
    assert "incomplete, no predicted_code" in capsys.readouterr().out


def test_missing_corner_fails(tmp_path):
    lines = (CASES / "same_part_within_one.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in lines if "ss_hot" not in line) + "\n")
    assert same_part.main([str(path)]) == 1
    assert same_part.main([str(path), "--corners", "tt,ss_cold,ff_cold,ff_hot"]) == 0


def test_missing_file_fails(tmp_path, capsys):
    assert same_part.main([str(tmp_path / "absent.csv")]) == 1
    assert "no such values file" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    path = edited_case(tmp_path, "calibrated_code,ss_cold sample 1,16,", "calibrated_code,ss_cold sample 1,failed,")
    assert same_part.main([str(path)]) == 1
    assert "not a code" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    path = edited_case(tmp_path, "calibrated_code,tt sample 3,11,,schematic", "calibrated_code,tt sample 3,11")
    assert same_part.main([str(path)]) == 1


def test_wrong_header_fails(tmp_path):
    path = edited_case(tmp_path, "row,where,value,unit,netlist", "row,value,where,unit,netlist")
    assert same_part.main([str(path)]) == 1


def test_no_code_rows_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nraw_offset,tt sample 1,-3.8,mV,schematic\n")
    assert same_part.main([str(path), "--corners", ""]) == 1
