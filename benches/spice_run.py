# ============================================================================
# spice_run.py    ngspice runs for the command benches
# ============================================================================
"""Batch ngspice runs and signoff's environment, shared by the command benches."""

import os
import re
import subprocess
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
COSIM = ROOT / "build/cosim/controller_cosim.so"

# Lines of the benches' decks that signoff replaces in a deck bench and that
# a command bench supplies itself
OWN_CELLS = re.compile(r"^\s*\.(include\s+\$ROOT/|model\s+controller_cosim_model)", re.IGNORECASE)


class BenchError(RuntimeError):
    """A run that failed or gave no usable result."""


def environment(name, empty=False):
    value = os.environ.get(name)
    if value is None or (not value and not empty):
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def run_deck(deck, folder, minutes):
    """Run a deck in batch in folder, keep its log beside it, and return its output; any error fails it."""
    log = folder / deck.with_suffix(".log").name
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran over {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line or "simulation(s) aborted" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"{deck.name} failed: {bad[0] if bad else f'exit code {done.returncode}'}; see {log}")
    return done.stdout


def ngspice(deck, folder, minutes):
    """Run a deck; return every 'name = number' it printed, names in lower case."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)", run_deck(deck, folder, minutes)):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            pass
    return values


def measured(values, name, deck):
    if name not in values:
        raise BenchError(f"{deck} printed no {name}")
    return values[name]


def deck_body(name, overrides=None):
    """A bench deck without its title and own cell lines, with .param lines replaced."""
    overrides = overrides or {}
    lines = (BENCHES / name).read_text().splitlines()[1:]
    body = []
    for line in lines:
        if OWN_CELLS.match(line):
            continue
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match[1] in overrides:
            line = f".param {match[1]} = {overrides[match[1]]}"
        body.append(line)
    missing = set(overrides) - {re.match(r"^\.param\s+(\w+)", line)[1] for line in body if line.startswith(".param")}
    if missing:
        raise BenchError(f"benches/{name} has no .param {', '.join(sorted(missing))}")
    return "\n".join(body) + "\n"


def converter_cells(header, netlist):
    """The include lines of a whole-converter deck: signoff's header and cells, the top level and the controller."""
    return (f'.include "{header}"\n.include "{netlist}"\n'
            f'.include "{ROOT}/cells/bidrel.spice"\n.include "{ROOT}/cells/controller.spice"\n'
            f'.model controller_cosim_model d_cosim simulation="{COSIM}" delay=2n\n')
