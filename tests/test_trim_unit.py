# ============================================================================
# test_trim_unit.py    drawn 1.8 um vpp cell against the kit's model
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWN = "sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield"
TIMEOUT = 120

# Model capacitance in fF, as ctot_a gives it in the kit's model file
MODELS = {
    DRAWN:                                          0.7833,
    "sky130_fd_pr__cap_vpp_02p4x04p6_m1m2_noshield": 4.37,
    "sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield": 7.81,
}
MODEL_FILE = "sky130A/libs.ref/sky130_fd_pr/spice/{}.model.spice"
KIT_LAYOUT = "sky130A/libs.ref/sky130_fd_pr/mag/{}.mag"
KIT_CELLS = [cell for cell in MODELS if cell != DRAWN]

TOLERANCE = 0.10
RATIO_SPREAD = 0.05

SCRIPT = """\
drc off
crashbackups stop
snap internal
source {{{unit}}}

proc extract_flat {{cell}} {{
    select top cell
    expand
    flatten flat_$cell
    load flat_$cell
    extract do local
    extract no resistance
    extract all
    ext2spice cthresh 0
    ext2spice -o flat_$cell.spice
}}

draw_vpp_1p8 {{{folder}}}
extract_flat {drawn}
foreach path {{{kit}}} {{
    load $path -silent
    extract_flat [file rootname [file tail $path]]
}}
quit -noprompt
"""

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3}


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        pytest.fail("PDK_ROOT is not set")
    path = Path(value)
    if not path.is_dir():
        pytest.fail(f"PDK_ROOT {path} is no folder")
    return path


def femtofarads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([apf]?)", text)
    if match is None:
        raise ValueError(f"unreadable capacitance {text}")
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value * 1e15


def terminal_capacitance(path):
    """Sum of the capacitors between C0 and C1 in an ext2spice netlist, in fF."""
    if not path.is_file():
        pytest.fail(f"Magic wrote no {path.name}")
    total = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            pytest.fail(f"unreadable capacitor in {path.name}: {line}")
        if {fields[1], fields[2]} != {"C0", "C1"}:
            continue
        try:
            value = femtofarads(fields[3])
        except ValueError as error:
            pytest.fail(f"{path.name}: {error}")
        total = value if total is None else total + value
    if total is None:
        pytest.fail(f"no capacitance between C0 and C1 in {path.name}")
    return total


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Flat C0 to C1 capacitance in fF of the drawn cell and the kit's cells."""
    executable = shutil.which("magic")
    if executable is None:
        pytest.fail("magic is not on PATH")
    root = pdk_root()
    magicrc = root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not magicrc.is_file():
        pytest.fail(f"no magicrc at {magicrc}")
    layouts = [root / KIT_LAYOUT.format(cell) for cell in KIT_CELLS]
    missing = [str(path) for path in layouts if not path.is_file()]
    if missing:
        pytest.fail(f"no kit layout {', '.join(missing)}")

    folder = tmp_path_factory.mktemp("trim_unit")
    script = folder / "extract.tcl"
    script.write_text(SCRIPT.format(unit=ROOT / "layout" / "trim_unit.tcl", folder=folder,
                                    drawn=DRAWN, kit=" ".join(str(path) for path in layouts)))
    command = [executable, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]
    try:
        result = subprocess.run(command, cwd=folder, env=dict(os.environ, PDK_ROOT=str(root)),
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"Magic did not finish in {TIMEOUT} s")
    if result.returncode != 0:
        pytest.fail(f"Magic exited {result.returncode}\n{result.stdout}{result.stderr}")

    return {cell: terminal_capacitance(folder / f"flat_{cell}.spice") for cell in MODELS}


def test_models_are_the_kit_files():
    root = pdk_root()
    for cell, model in MODELS.items():
        path = root / MODEL_FILE.format(cell)
        if not path.is_file():
            pytest.fail(f"no kit model {path}")
        match = re.search(r"ctot_a\s*=\s*\{\s*([0-9.eE+-]+)", path.read_text())
        if match is None:
            pytest.fail(f"no ctot_a in {path}")
        assert float(match.group(1)) * 1e15 == pytest.approx(model, rel=1e-6), cell


def test_kit_cells_read_alike(extracted):
    ratios = [extracted[cell] / MODELS[cell] for cell in KIT_CELLS]
    assert max(ratios) / min(ratios) - 1 <= RATIO_SPREAD, \
        "extraction over model " + ", ".join(f"{ratio:.3f}" for ratio in ratios)


def test_drawn_cell_stands_for_its_model(extracted):
    ratio = sum(extracted[cell] / MODELS[cell] for cell in KIT_CELLS) / len(KIT_CELLS)
    scaled = extracted[DRAWN] / ratio
    error = scaled / MODELS[DRAWN] - 1
    assert abs(error) <= TOLERANCE, (
        f"drawn cell {extracted[DRAWN]:.4f} fF flat, {scaled:.4f} fF at Magic's ratio "
        f"{ratio:.3f}, {100 * error:+.1f} % from the model's {MODELS[DRAWN]} fF")
