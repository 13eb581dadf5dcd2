# ============================================================================
# values.py    rows of a sign-off values file
# ============================================================================

import csv
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]


def read_rows(path, error):
    """(line number, row, where, value, unit, netlist) for every line of a
    values file, fields stripped. error is the exception raised for a file
    that is missing, lacks the header or has a line of the wrong width."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such values file")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise error(f"{path}: header is not {','.join(HEADER)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise error(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
        rows.append((number, *(field.strip() for field in fields)))
    return rows
