# ============================================================================
# spice_run.py    ngspice runs for the command benches
# ============================================================================
"""Batch ngspice runs and signoff's environment, shared by the command benches."""

import os
import re
import subprocess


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
