# ============================================================================
# test_startup.py    reference drift figures of the startup bench
# ============================================================================
"""The drift figure on a reference charging through 10 ohm into 100 nF, with
reset released 10 us and 2 us after the reference is applied."""

import importlib.util
import math
from pathlib import Path

import pytest

from analysis import startup
from analysis.table import TableError

CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("reference_case", CASES / "reference_case.py")
case = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(case)
write_reference = case.write_reference
VDD, VREF = case.VDD, case.VREF


def figures(path):
    table = startup.read_table(path, startup.REFERENCE_COLUMNS)
    return startup.reference_figures(table, VDD)


def test_ten_microseconds_is_within_the_margin(tmp_path):
    shortfall, drift = figures(write_reference(tmp_path / "reference.txt", 10e-6))
    assert shortfall == pytest.approx(VREF * math.exp(-10), rel=1e-3)
    # about 0.5 uV of rise in 10 ns, half of it on the top plate
    assert drift < 0.01e-3


def test_two_microseconds_fails_the_margin(tmp_path):
    shortfall, drift = figures(write_reference(tmp_path / "reference.txt", 2e-6))
    assert shortfall == pytest.approx(0.162, abs=2e-3)
    assert drift > 0.2e-3


def test_missing_release_fails(tmp_path):
    path = write_reference(tmp_path / "reference.txt", 10e-6)
    lines = path.read_text().splitlines()
    kept = [lines[0]] + [" ".join(line.split()[:4] + ["0"]) for line in lines[1:]]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(TableError):
        figures(path)
