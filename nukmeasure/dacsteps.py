# ----------------------------------------------------------------------------
# dacsteps.py   DAC steps, weights and re-centres from its points
# ----------------------------------------------------------------------------
"""Steps of the DAC's fine segment, its weights and its re-centres, in LSB.

A point is the output current of every DAC copy at one coarse code and one
fine count, in amperes, sunk current positive.
"""

import re
from dataclasses import dataclass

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


# ----------------------------------------------------------------------------
# Weights and re-centres
# ----------------------------------------------------------------------------

CODE_BITS   = 11
FINE_UNITS  = 8
FINE_CENTRE = 4


@dataclass(frozen=True)
class Weights:
    """One DAC copy as an offset, eleven bit weights and eight unit weights, in nominal LSB.

    The copy's current at coarse code c and count n is
    lsb_a * (offset_lsb + sum of bits_lsb[k] for the set bits k of c + sum(units_lsb[:n])).
    """
    lsb_a:      float
    offset_lsb: float
    bits_lsb:   tuple
    units_lsb:  tuple

    def current_lsb(self, coarse, count):
        if not 0 <= coarse < 1 << CODE_BITS or not 0 <= count <= FINE_UNITS:
            raise StepError(f"no DAC state at code {coarse}, count {count}")
        return (self.offset_lsb + sum(weight for bit, weight in enumerate(self.bits_lsb) if coarse >> bit & 1)
                + sum(self.units_lsb[:count]))


def weight_points():
    """(code, count) of the points that give the weights: all off, each bit alone, counts 1 to 8 at code 0."""
    return [(0, 0)] + [(1 << bit, 0) for bit in range(CODE_BITS)] + [(0, count) for count in range(1, FINE_UNITS + 1)]


def weights(points, copy=0, lsb_a=None):
    """Weights of one copy from its weight points; lsb_a is the nominal LSB (this copy's bit 0 if None)."""
    unit = lsb(points, copy) if lsb_a is None else lsb_a
    if not unit > 0:
        raise StepError("the LSB must be positive")
    zero = current(points, 0, 0)[copy]
    levels = [zero] + [current(points, 0, count)[copy] for count in range(1, FINE_UNITS + 1)]
    found = Weights(lsb_a=float(unit), offset_lsb=float(zero / unit),
                    bits_lsb=tuple(float((current(points, 1 << bit, 0)[copy] - zero) / unit) for bit in range(CODE_BITS)),
                    units_lsb=tuple(float(value / unit) for value in np.diff(levels)))
    if not np.all(np.isfinite([found.offset_lsb, *found.bits_lsb, *found.units_lsb])):
        raise StepError("a weight is not a number")
    return found


def recentre_errors(found):
    """Every re-centre that the segment logic can make, as (coarse code, direction, error in LSB).

    A rising re-centre (direction +1) leaves coarse code c at count 8 for the value
    c + 9; a falling one (direction -1) leaves c at count 0 for the value c - 1. The
    logic then holds max(value - 4, 0) with the rest in the count. The error is the
    step I(after) - I(before) less the nominal step of one LSB in the move's
    direction, so it is positive when the DAC ends with more current than it should.
    """
    if len(found.bits_lsb) != CODE_BITS or len(found.units_lsb) != FINE_UNITS:
        raise StepError(f"weights hold {len(found.bits_lsb)} bits and {len(found.units_lsb)} units,"
                        f" expected {CODE_BITS} and {FINE_UNITS}")
    moves = []
    for coarse in range(1 << CODE_BITS):
        for direction, count in ((1, FINE_UNITS), (-1, 0)):
            value = coarse + count + direction
            if coarse + count >= 1 << CODE_BITS or not 0 <= value < 1 << CODE_BITS:
                continue
            after = max(value - FINE_CENTRE, 0)
            step = found.current_lsb(after, value - after) - found.current_lsb(coarse, count)
            moves.append((coarse, direction, float(step - direction)))
    return moves


def carry_bit(coarse, direction):
    """Highest bit of the coarse code that a re-centre from coarse in direction changes."""
    value = coarse + (FINE_UNITS + 1 if direction > 0 else -1)
    return (coarse ^ max(value - FINE_CENTRE, 0)).bit_length() - 1


def worst_recentre(moves):
    """The move of largest |error|; a move whose error is not a number fails."""
    if not moves:
        raise StepError("no re-centre to take the worst of")
    if not all(np.isfinite(error) for _, _, error in moves):
        raise StepError("a re-centre error is not a number")
    return max(moves, key=lambda move: abs(move[2]))
