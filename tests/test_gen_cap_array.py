# ============================================================================
# test_gen_cap_array.py    unit counts of the generated MIM array
# ============================================================================

import collections
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("gen_cap_array", ROOT / "cells" / "gen_cap_array.py")
gen_cap_array = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen_cap_array)

UNIT = re.compile(r"^x\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=1\.85 l=1\.85$")


def units_by_plates(text):
    counts = collections.Counter()
    for line in text.splitlines():
        match = UNIT.match(line)
        if match:
            counts[match.groups()] += 1
    return counts


def test_unit_counts_per_port():
    counts = units_by_plates(gen_cap_array.netlist())
    expected = {("top", "b7"): 128, ("top", "b6"): 64, ("top", "b5"): 32, ("top", "b4"): 16,
                ("top", "b3"): 8, ("top", "b2"): 4, ("top", "b1"): 2, ("top", "b0"): 1,
                ("top", "bt"): 1, ("ref", "vss"): 64}
    assert dict(counts) == expected
    assert sum(units for (top, _), units in counts.items() if top == "top") == 256


def test_port_order_and_no_multiplier():
    text = gen_cap_array.netlist()
    assert ".subckt cap_array top ref b7 b6 b5 b4 b3 b2 b1 b0 bt vss" in text
    assert not re.search(r"\bm\s*=", text)


def test_committed_netlist_is_current():
    committed = (ROOT / "cells" / "cap_array.spice").read_text()
    assert committed == gen_cap_array.netlist()


def test_every_line_of_committed_netlist_is_known():
    committed = (ROOT / "cells" / "cap_array.spice").read_text()
    counts = units_by_plates(committed)
    assert sum(counts.values()) == 320


@pytest.mark.parametrize("array, reference", [
    ([("b1", 2), ("b0", 0)], 64),
    ([("b1", 2), ("b1", 1)], 64),
    ([("b1", 2.5)], 64),
    ([("b1", 2)], 0),
])
def test_bad_weights_are_refused(array, reference):
    with pytest.raises(ValueError):
        gen_cap_array.netlist(array, reference)


def test_smaller_array_counts():
    counts = units_by_plates(gen_cap_array.netlist([("b1", 2), ("b0", 1), ("bt", 1)], 2))
    assert dict(counts) == {("top", "b1"): 2, ("top", "b0"): 1, ("top", "bt"): 1, ("ref", "vss"): 2}
