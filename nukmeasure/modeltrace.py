# ----------------------------------------------------------------------------
# modeltrace.py   per-cycle trace of a model run
# ----------------------------------------------------------------------------
"""Reader of the trace that the model testbench writes with +trace=FILE: one line
a reference cycle under a '#' header that names the columns."""

from pathlib import Path

import numpy as np


class TraceError(Exception):
    pass


def read_trace(path, columns):
    """{column: array} of a model trace; a missing file, column or field, or a garbled value fails."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise TraceError(f"{path}: cannot read ({error})") from None
    if not lines or not lines[0].startswith("#"):
        raise TraceError(f"{path}: no header line")
    names = lines[0].lstrip("#").split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise TraceError(f"{path}: no column {missing[0]}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise TraceError(f"{path}: no reference cycle")
    short = next((number for number, row in enumerate(rows, start=2) if len(row) != len(names)), None)
    if short is not None:
        raise TraceError(f"{path}:{short}: {len(rows[short - 2])} fields, {len(names)} expected")
    picked = [names.index(name) for name in columns]
    try:
        table = np.array([[float(row[index]) for index in picked] for row in rows])
    except ValueError as error:
        raise TraceError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise TraceError(f"{path}: a value is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}
