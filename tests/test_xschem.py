# ============================================================================
# test_xschem.py    drawn top level against cells/bidrel.spice
# ============================================================================

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from analysis import netlist_match

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
STANDARD_CELLS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
TIMEOUT = 120

SPEC = importlib.util.spec_from_file_location("gen_schematic", ROOT / "xschem" / "gen_schematic.py")
gen_schematic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen_schematic)


def port_files():
    paths = sorted((ROOT / "cells").glob("*.spice")) + [STANDARD_CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"no port file {', '.join(missing)}")
    return paths


def netlist(schematic, folder):
    """Netlist a schematic as bidrel.sch in batch, with an empty HOME of its own."""
    executable = shutil.which("xschem")
    if executable is None:
        pytest.fail("xschem is not on PATH")
    if not XSCHEMRC.is_file():
        pytest.fail(f"no xschemrc at {XSCHEMRC}")

    # The top subcircuit takes the schematic's name.
    source = folder / "bidrel.sch"
    shutil.copyfile(schematic, source)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    output = folder / "netlist"
    output.mkdir()

    # The kit's xschemrc stops before it reads XSCHEM_USER_LIBRARY_PATH where
    # PDK_ROOT is unset, so the block symbols would be missing.
    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(PDK_ROOT),
                       XSCHEM_USER_LIBRARY_PATH=str(ROOT / "xschem"))
    command = [
        executable, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
        "--tcl", "set top_is_subckt 1; set undo_type memory",
        "-o", str(output), "-N", "bidrel.spice", str(source),
    ]
    try:
        result = subprocess.run(command, cwd=folder, env=environment, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"xschem did not netlist {schematic.name} in {TIMEOUT} s")
    if result.returncode != 0:
        pytest.fail(f"xschem exited {result.returncode} on {schematic.name}\n{result.stdout}{result.stderr}")

    path = output / "bidrel.spice"
    if not path.is_file():
        pytest.fail(f"xschem wrote no netlist for {schematic.name}")
    return path


def differences(schematic, folder):
    try:
        reference, found = netlist_match.match_files(ROOT / "cells" / "bidrel.spice",
                                                     netlist(schematic, folder), port_files())
    except netlist_match.NetlistError as error:
        pytest.fail(str(error))
    assert len(reference.instances) == 17
    return found


def test_schematic_matches_spice_top_level(tmp_path):
    found = differences(ROOT / "xschem" / "bidrel.sch", tmp_path)
    assert found == [], "\n".join(found)


def test_swapped_inputs_rejected(tmp_path):
    found = differences(CASES / "bidrel_inputs_swapped.sch", tmp_path)
    assert found == [
        "xcomparator pin inp: net top in the reference, ref in the schematic",
        "xcomparator pin inn: net ref in the reference, top in the schematic",
    ]


def test_committed_files_are_current():
    for path, text in gen_schematic.outputs().items():
        assert path.read_text() == text, f"{path.relative_to(ROOT)} differs from xschem/gen_schematic.py"


def test_undriven_net_fails(tmp_path):
    text = (ROOT / "xschem" / "bidrel.sch").read_text()
    schematic = tmp_path / "undriven.sch"
    schematic.write_text(text + "C {lab_pin.sym} 4000 4000 0 0 {name=l9999 lab=floating}\n")
    with pytest.raises(pytest.fail.Exception, match="xschem exited"):
        netlist(schematic, tmp_path)


def test_missing_xschem_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        netlist(ROOT / "xschem" / "bidrel.sch", tmp_path)


# stand-in xschem that writes a chosen netlist into its -o folder
STAND_IN = """#!/bin/sh
while [ $# -gt 0 ]; do
    case $1 in -o) folder=$2; shift ;; esac
    shift
done
{action}
"""


@pytest.mark.parametrize("action, message", [
    ("exit 0", "wrote no netlist"),
    (": > \"$folder/bidrel.spice\"", "empty netlist"),
    ("sed '/^.ends/,$d' {reference} > \"$folder/bidrel.spice\"", "cut off"),
])
def test_bad_netlist_fails(tmp_path, monkeypatch, action, message):
    binary = tmp_path / "bin"
    binary.mkdir()
    stand_in = binary / "xschem"
    stand_in.write_text(STAND_IN.format(action=action.format(reference=ROOT / "cells" / "bidrel.spice")))
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(pytest.fail.Exception, match=message):
        differences(ROOT / "xschem" / "bidrel.sch", tmp_path)
