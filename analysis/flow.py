# ============================================================================
# flow.py    violations and slack of the routed controller
# ============================================================================
"""Routing violations from the flow's route log and DRC report, and the worst
slack from the timing runs of flow/timing.tcl."""

import math
import re
from pathlib import Path

_DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
_ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
_ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$")
_DRC_ENTRY = re.compile(r"^violation type: \S")
_SLACK = re.compile(r"^flow_slack (\w+) (setup|hold) (\S+)$")

# OpenSTA gives an unconstrained design a slack of 1e30
NO_PATH_NS = 1e6

CHECKS = ("setup", "hold")


class FlowError(ValueError):
    """A flow report or timing log that is missing, garbled or incomplete."""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
# Flow settings
# ----------------------------------------------------------------------------

def flow_variables(printed, names):
    """{name: value} from the lines "NAME: value" of ORFS's print targets."""
    values = {}
    for line in printed.splitlines():
        name, colon, value = line.partition(": ")
        if name in names:
            if not colon or not value.strip():
                raise FlowError(f"{name} is empty in the flow's settings")
            values[name] = value.strip()
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the flow's settings")
    return values


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def _counts(lines, pattern, tag, source):
    """(line index, count) of every line that carries tag."""
    found = []
    for index, line in enumerate(lines):
        if tag not in line:
            continue
        match = pattern.match(line.strip())
        if not match:
            raise FlowError(f"{source}: unreadable line: {line.strip()}")
        found.append((index, int(match.group(1))))
    if not found:
        raise FlowError(f"{source}: no {tag} line")
    return found


def route_violations(route_log, drc_report, source="route log"):
    """(DRC violations, antenna nets) of the last detailed route.

    The router prints its count after every pass and lists the last pass's
    violations in the DRC report, and the antenna check runs once more after
    the last pass, so the counts are taken from the end of the log."""
    lines = route_log.splitlines()
    last_pass, drc = _counts(lines, _DRC_COUNT, "DRT-0199", source)[-1]

    listed = sum(1 for line in drc_report.splitlines() if _DRC_ENTRY.match(line))
    if listed != drc:
        raise FlowError(f"{source}: {drc} violations counted, {listed} in the DRC report")

    after = lines[last_pass + 1:]
    nets = _counts(after, _ANTENNA_NETS, "ANT-0002", f"{source} after the last pass")[-1][1]
    pins = _counts(after, _ANTENNA_PINS, "ANT-0001", f"{source} after the last pass")[-1][1]
    if (nets == 0) != (pins == 0):
        raise FlowError(f"{source}: {nets} antenna nets against {pins} pins")
    return drc, nets


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def corner_slacks(log, corner, source="timing log"):
    """{"setup": ns, "hold": ns} printed by flow/timing.tcl for one corner."""
    slacks = {}
    for line in log.splitlines():
        if "flow_slack" not in line:
            continue
        match = _SLACK.match(line.strip())
        if not match:
            raise FlowError(f"{source}: unreadable line: {line.strip()}")
        name, check, text = match.groups()
        if name != corner:
            raise FlowError(f"{source}: corner {name} in the log of {corner}")
        if check in slacks:
            raise FlowError(f"{source}: {check} slack printed twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{source}: unreadable slack: {line.strip()}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{source}: no {check} path was timed")
        slacks[check] = value
    missing = [check for check in CHECKS if check not in slacks]
    if missing:
        raise FlowError(f"{source}: no {' or '.join(missing)} slack")
    return slacks


def worst_slacks(per_corner):
    """Worst setup and hold slack over {corner: {"setup": ns, "hold": ns}}."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return {check: min(slacks[check] for slacks in per_corner.values()) for check in CHECKS}
