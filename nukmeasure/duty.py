# ----------------------------------------------------------------------------
# duty.py   clock duty cycle and period from a waveform
# ----------------------------------------------------------------------------
"""Duty cycle of a clock from sampled time and voltage.

The duty is the high time over whole periods, each counted from a rising crossing
of the threshold to the next, with the crossings interpolated linearly between
samples. Any waveform that cannot give that figure raises DutyError.
"""

from pathlib import Path

import numpy as np


class DutyError(Exception):
    pass


# ---- reading -------------------------------------------------------------------

def read_wrdata(path, column=1):
    """(time, volts) from an ngspice wrdata file with wr_singlescale and wr_vecnames.

    The first line names the columns and must start with time. Every other line
    must hold one number a column.
    """
    path = Path(path)
    if not path.is_file():
        raise DutyError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0].lower() != "time":
        raise DutyError(f"{path} has no header line starting with time")
    names = lines[0]
    if not 1 <= column < len(names):
        raise DutyError(f"{path} has no column {column}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DutyError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DutyError(f"{path} line {number} is not numeric") from error
    if len(rows) < 2:
        raise DutyError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    return data[:, 0], data[:, column]


# ---- crossings -----------------------------------------------------------------

def crossings(time, volts, level):
    """(rising, falling) crossing times of level, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise DutyError("time and voltage must be two equal vectors of at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise DutyError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise DutyError("time does not increase")
    above = volts > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = volts[change], volts[change + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[change + 1]
    return at[rising], at[~rising]


def duty(time, volts, level, start=0.0, min_periods=8, spread=0.1):
    """(duty_pct, period_s, periods) over every whole period that starts after start.

    Rising and falling crossings must alternate and every period must lie within
    spread of the median, so a lost or extra pulse fails rather than folding into
    the figure.
    """
    rise, fall = crossings(time, volts, level)
    rise = rise[rise >= start]
    if len(rise) < 2:
        raise DutyError(f"fewer than two rising crossings of {level:g} V after {start:g} s")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    periods = len(rise) - 1
    if periods < min_periods:
        raise DutyError(f"{periods} whole periods after {start:g} s, at least {min_periods} needed")
    if len(fall) != periods or np.any(fall <= rise[:-1]) or np.any(fall >= rise[1:]):
        raise DutyError(f"rising and falling crossings do not alternate ({periods} periods, {len(fall)} falls)")
    lengths = np.diff(rise)
    median = np.median(lengths)
    worst = np.max(np.abs(lengths / median - 1))
    if worst > spread:
        raise DutyError(f"a period lies {100 * worst:.0f} % from the median, more than {100 * spread:g} %")
    span = rise[-1] - rise[0]
    high = np.sum(fall - rise[:-1])
    return 100.0 * high / span, span / periods, periods


def wrdata_duty(path, level, start=0.0, min_periods=8, column=1, spread=0.1):
    """duty() of one column of a wrdata file."""
    time, volts = read_wrdata(path, column)
    if time[-1] <= start:
        raise DutyError(f"{path} ends at {time[-1]:g} s, before the window starts at {start:g} s")
    return duty(time, volts, level, start, min_periods, spread)
