# ----------------------------------------------------------------------------
# dacsteps.py   fine-segment steps of the DAC from its points
# ----------------------------------------------------------------------------
"""Steps of the DAC's fine segment and of its re-centring, in LSB.

A point is the output current of every DAC copy at one coarse code and one
fine count, in amperes, sunk current positive.
"""

import re

import numpy as np

COUNTS      = range(9)
RECENTRE    = 5          # coarse move of a re-centre, the count going 8 to 4 or 0 to 4


class StepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_points(text, order, columns):
    """{(code, count): values} from the deck's wrdata table, one point of order at each whole index.

    The first column is the swept point index, the next columns the values. Rows
    between whole indices are the sweep's sub-steps and are passed over.
    """
    rows = [line.split() for line in text.strip().split("\n") if line.strip()]
    if not rows or not rows[0] or rows[0][0].lower() != "v-sweep":
        raise StepError("the point table has no header line")
    points = {}
    for number, fields in enumerate(rows[1:]):
        if len(fields) != 1 + columns:
            raise StepError(f"table row {number} holds {len(fields) - 1} values, expected {columns}")
        try:
            values = np.array([float(field) for field in fields])
        except ValueError as error:
            raise StepError(f"garbled table row {number}: {' '.join(fields)[:80]!r}") from error
        index = round(values[0])
        if abs(values[0] - index) > 1e-6:
            continue
        if index != len(points) or index >= len(order):
            raise StepError(f"table row {number} is for point {values[0]:g}, expected {len(points)}")
        if not np.all(np.isfinite(values)):
            raise StepError(f"a value at code {order[index][0]}, count {order[index][1]} is not a number")
        if order[index] in points:
            raise StepError(f"point code {order[index][0]}, count {order[index][1]} listed twice")
        points[order[index]] = values[1:]
    if len(points) != len(order):
        raise StepError(f"{len(points)} points in the table, expected {len(order)}")
    return points


def current(points, code, count):
    if (code, count) not in points:
        raise StepError(f"no point at code {code}, count {count}")
    return points[(code, count)]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def lsb(points, copy=0):
    """Bit-0 weight of one copy (the nominal one by default), from codes 0 and 1 at count 0."""
    value = current(points, 1, 0)[copy] - current(points, 0, 0)[copy]
    if not value > 0:
        raise StepError(f"bit 0 step is {value:.4g} A, not positive")
    return value


def fine_steps(points, codes):
    """Array [copy, code, unit] of the eight unit steps at each coarse code, in amperes."""
    table = []
    for code in codes:
        levels = np.array([current(points, code, count) for count in COUNTS])
        table.append(np.diff(levels, axis=0))
    return np.transpose(np.array(table), (2, 0, 1))


def step_errors(points, codes, unit):
    """Array [copy, code, unit] of |step - unit| / unit."""
    if not unit > 0:
        raise StepError("the LSB must be positive")
    return np.abs(fine_steps(points, codes) - unit) / unit


def recentre_steps(points, codes):
    """Array [copy, move] of the steps at re-centres, in amperes, positive for the rising ones.

    A rising re-centre replaces count 8 + 1 at code c by count 4 at code c + 5, so
    its step is I(c + 5, 4) - I(c, 8). A falling one is I(c, 0) - I(c - 5, 4).
    Both are one LSB when the binary part and the units are exact.
    """
    moves = []
    for code in codes:
        if (code + RECENTRE, 4) in points:
            moves.append(current(points, code + RECENTRE, 4) - current(points, code, 8))
        if (code - RECENTRE, 4) in points:
            moves.append(current(points, code, 0) - current(points, code - RECENTRE, 4))
    if not moves:
        raise StepError("no re-centre point")
    return np.transpose(np.array(moves))


def worst(errors):
    """Largest finite value of an array; any NaN fails."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise StepError("no finite error to take the worst of")
    return float(errors.max())


def seed_key(name):
    """Generator seed of a named mismatch seed, fixed by its name."""
    if not re.fullmatch(r"[a-z0-9_]+", name):
        raise StepError(f"bad seed name {name!r}")
    return int.from_bytes(name.encode(), "big") % (2 ** 63)
