#!/usr/bin/env python3
# ============================================================================
# flow.py    routed controller, violations and slack at two corners
# ============================================================================
"""Runs the controller's flow, then times the routed design at the slow and at
the fast corner, one corner a session, and prints its violations and slack."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.flow import (FlowError, corner_slacks, flow_variables, read_text,  # noqa: E402
                           route_violations, worst_slacks)

SCRIPT = ROOT / "flow/controller.sh"
TIMING = ROOT / "flow/timing.tcl"
SDC = ROOT / "flow/controller.sdc"

# Slow Liberty with the kit's highest RC, fast with its lowest. The calibre
# rules are used because the spef_extractor ones give about half the
# capacitance.
RC_RULES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/openlane"
CORNERS = {
    "slow": ("SLOW_LIB_FILES", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("FAST_LIB_FILES", "rules.openrcx.sky130A.min.calibre"),
}
FOLDERS = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")

FLOW_SECONDS = 600
TIMING_SECONDS = 300


class BenchError(RuntimeError):
    """A run that failed or left no usable result."""


def run(command, log, seconds, environment=None):
    """Runs command with its output in log; a failure or time-out raises."""
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                    env=environment, timeout=seconds)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(map(str, command))}: no end within {seconds} s") from None
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-15:])
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}\n{tail}")
    return Path(log).read_text(errors="replace")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # flow
        run(["bash", str(SCRIPT)], folder / "flow.log", FLOW_SECONDS)
        names = [library for library, _ in CORNERS.values()] + list(FOLDERS)
        printed = run(["bash", str(SCRIPT), *(f"print-{name}" for name in names)],
                      folder / "variables.log", 60)
        settings = flow_variables(printed, names)

        # routing
        reports, logs = Path(settings["REPORTS_DIR"]), Path(settings["LOG_DIR"])
        read_text(reports / "drt_antennas.log")
        drc, antenna = route_violations(read_text(logs / "5_2_route.log"),
                                        read_text(reports / "5_route_drc.rpt"),
                                        str(logs / "5_2_route.log"))

        # timing, one corner a session
        odb = Path(settings["RESULTS_DIR"]) / "6_final.odb"
        if not odb.is_file():
            raise BenchError(f"{odb}: no routed design")
        per_corner = {}
        for corner, (library, rules) in CORNERS.items():
            liberty = settings[library].split()
            if len(liberty) != 1:
                raise BenchError(f"{library} names {len(liberty)} files, one expected")
            environment = dict(os.environ, FLOW_LIBERTY=liberty[0], FLOW_ODB=str(odb),
                               FLOW_SDC=str(SDC), FLOW_RC_RULES=str(RC_RULES / rules),
                               FLOW_CORNER=corner)
            log = folder / f"timing_{corner}.log"
            printed = run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)],
                          log, TIMING_SECONDS, environment)
            per_corner[corner] = corner_slacks(printed, corner, str(log))
        worst = worst_slacks(per_corner)
    except (BenchError, FlowError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"violations = {drc + antenna}")
    for corner, slacks in per_corner.items():
        for check, value in slacks.items():
            print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
