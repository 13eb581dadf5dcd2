#!/usr/bin/env python3
# ============================================================================
# crossings.py    runs the crossings and generates doc/crossings.rst
# ============================================================================

import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

CONFIG = pathlib.Path("records/crossings.toml")
OUTPUT = pathlib.Path("doc/crossings.rst")

# ----------------------------------------------------------------------------
# Figures and the rows that hold them
# ----------------------------------------------------------------------------

FIGURES = [
    ("dc_codes", "worst_error_lsb", "dc_codes"),
    ("trim", "low_mv", "trim_range_low"),
    ("trim", "high_mv", "trim_range_high"),
    ("trim", "step_mv", "trim_step"),
    ("decision", "time_ns", "decision_time"),
]
BENCHES = ["dc_codes", "trim", "decision"]
PARALLEL = 6

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*) at (\w+)$")


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error


def crossings(config):
    corners = read_toml(config).get("corner", [])
    if not corners:
        raise CrossingError(f"{config} defines no crossing")
    return corners


def limits(config):
    """Limit text of each row, read through the include chain for the table."""
    rows = {}
    pending = [pathlib.Path(config)]
    while pending:
        data = read_toml(pending.pop())
        if "include" in data:
            pending.append(pathlib.Path(data["include"]))
        for spec in data.get("spec", []):
            if spec.get("stretch"):
                continue
            parts = []
            if "min" in spec:
                parts.append(f"at least {spec['min']}")
            if "max" in spec:
                parts.append(f"at most {spec['max']}")
            rows[spec["name"]] = (" and ".join(parts), spec.get("unit", ""))
    return rows


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(config, bench, corner, build):
    folder = build / f"crossings.{bench}.{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    build.mkdir(parents=True, exist_ok=True)
    (build / f"crossings.{bench}.{corner}.log").write_text(log)
    return parse(log, bench, corner, result.returncode)


def parse(log, bench, corner, returncode):
    """Figures and row verdicts that signoff printed for one run."""
    figures = {}
    rows = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) == bench and match.group(2) == corner:
            for item in match.group(3).split(","):
                name, _, value = item.strip().partition("=")
                figures[name] = value
            continue
        match = ROW_LINE.match(line.strip())
        if match and match.group(4) == corner:
            rows[match.group(1)] = (match.group(2), match.group(3))
    # signoff sim exits 1 on a missed row, which the verdicts show
    failed = returncode not in (0, 1) or not figures
    return {"figures": figures, "rows": rows, "failed": failed}


def run_all(config, benches, corners, build):
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for corner in corners:
            for bench in benches:
                jobs[(bench, corner)] = pool.submit(run, config, bench, corner, build)
    return {key: job.result() for key, job in jobs.items()}


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError("git rev-parse failed: " + result.stderr.strip())
    revision = result.stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    if changed.returncode != 0:
        raise CrossingError("git status failed: " + changed.stderr.strip())
    if changed.stdout.strip():
        revision += " with uncommitted changes"
    return revision


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"res {res}, cap {cap}"


def grid(header, body):
    table = [header] + body
    widths = [max(len(row[column]) for row in table) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in body:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def cell(results, bench, figure, row, corner):
    result = results.get((bench, corner))
    if result is None:
        return "not run", None
    if result["failed"]:
        return "failed", f"the {bench} run at {corner} failed (log build/signoff/crossings.{bench}.{corner}.log)"
    value = result["figures"].get(figure)
    if value is None or value == "failed":
        return "failed", f"{bench}.{figure} at {corner} was not measured"
    verdict = result["rows"].get(row)
    if verdict is None:
        return f"{value} (no verdict)", f"{row} at {corner} printed no verdict"
    status, text = verdict
    if status.startswith("met"):
        return value, None
    return f"{value} (missed)", f"{row} at {corner}: {status}, {text}"


def document(results, corners, benches, rows, date, revision):
    names = [corner["name"] for corner in corners]
    figures = [item for item in FIGURES if item[0] in benches]
    lines = [
        ".. " + "=" * 76,
        ".. crossings.rst    crossings record, generated by records/crossings.py",
        ".. " + "=" * 76,
        "",
        "Bidrel crossings",
        "================",
        "",
        "1. Crossings",
        "------------",
        "",
        "The blocks are run outside CI at the crossings that the specification's",
        "ranges allow, with the nominal part (no mismatch sample). The comparator",
        "is simulated from its own extraction and the other blocks from their",
        "schematics, which signoff labels \"on the schematic\".",
        f"These figures come from commit {revision}, run on {date} with",
        "``make crossings``. The crossings are given in the table below.",
        "",
    ]
    body = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}",
             str(corner["temp"]), passives(corner)] for corner in corners]
    lines += grid(["Crossing", "Process", "vdd (V)", "Temp (C)", "Passives"], body)
    lines += ["", "The figures at each crossing are compared below with the limits of their rows.", ""]
    header = ["Crossing"] + [f"{bench}.{figure}" for bench, figure, _ in figures]
    limit_row = ["limit"]
    for _, _, row in figures:
        text, unit = rows.get(row, ("none", ""))
        limit_row.append(f"{text} {unit}".strip())
    body = [limit_row]
    misses = []
    for name in names:
        line = [name]
        for bench, figure, row in figures:
            text, miss = cell(results, bench, figure, row, name)
            line.append(text)
            if miss:
                misses.append(miss)
        body.append(line)
    lines += grid(header, body)
    lines.append("")
    if misses:
        lines.append("The following were missed or could not be measured:")
        lines.append("")
        lines += [f"- {miss}" for miss in sorted(set(misses))]
    else:
        lines.append("Every figure in the table meets its row.")
    missing = [bench for bench in BENCHES if bench not in benches]
    if missing:
        named = " and ".join(missing)
        lines += ["", f"The {named} {'bench was' if len(missing) == 1 else 'benches were'} not run in this record."]
    lines.append("")
    return "\n".join(lines), misses


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="run the crossings and write doc/crossings.rst")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--build", default="build/signoff")
    args = parser.parse_args(argv)

    try:
        corners = crossings(args.config)
        known = {corner["name"] for corner in corners}
        if args.corner:
            unknown = sorted(set(args.corner) - known)
            if unknown:
                raise CrossingError("not a crossing of " + args.config + ": " + ", ".join(unknown))
            corners = [corner for corner in corners if corner["name"] in args.corner]
        benches = args.bench or BENCHES
        rows = limits(args.config)
        revision = commit()
        date = datetime.date.today().isoformat()
        results = run_all(pathlib.Path(args.config), benches, [c["name"] for c in corners],
                          pathlib.Path(args.build))
        text, misses = document(results, corners, benches, rows, date, revision)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    pathlib.Path(args.output).write_text(text)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
