#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phasecheck.py   feedback edges against the integrated frequency
# ----------------------------------------------------------------------------
"""Exact feedback edges of an oscillator whose frequency is kicked, and the error of
measured edges against them.

The oscillator runs at a nominal frequency plus trapezoidal kicks of excess
frequency. A kick of `width` (at half height) with ramps of `ramp` adds exactly
excess*width cycles of phase. The divider's edge k lies where nominal*t plus the
excess phase reaches ratio*k.
"""

from dataclasses import dataclass

import numpy as np

from nukmeasure import edges

BISECTIONS = 200


class PhaseCheckError(Exception):
    pass


@dataclass(frozen=True)
class Kick:
    start: float        # s, foot of the rising ramp
    width: float        # s, at half height
    ramp: float         # s, each ramp
    excess: float       # Hz

    def corners(self):
        """(time, excess) of the trapezoid's four corners."""
        return [(self.start, 0.0), (self.start + self.ramp, self.excess),
                (self.start + self.width, self.excess), (self.start + self.width + self.ramp, 0.0)]


def kick_train(first, period, count, width, ramp, excess):
    if count < 0 or ramp < 0 or width < ramp or width <= 0:
        raise PhaseCheckError(f"a kick needs a width ({width:g} s) of at least its ramp ({ramp:g} s)")
    if count > 1 and period < width + ramp:
        raise PhaseCheckError(f"kicks every {period:g} s overlap at a width of {width:g} s")
    return [Kick(first + index * period, width, ramp, excess) for index in range(count)]


# ----------------------------------------------------------------------------
# Exact integral
# ----------------------------------------------------------------------------

def _ramp_integral(x, ramp):
    """Integral of a unit step whose rise takes ramp, from its foot to x."""
    x = np.asarray(x, dtype=float)
    if ramp == 0:
        return np.maximum(x, 0.0)
    inside = np.clip(x, 0.0, ramp)
    return np.where(x < ramp, inside * inside / (2 * ramp), x - ramp / 2)


def excess_phase(times, kicks):
    """Excess phase in cycles at each time, from every kick."""
    times = np.asarray(times, dtype=float)
    phase = np.zeros_like(times)
    for kick in kicks:
        phase += kick.excess * (_ramp_integral(times - kick.start, kick.ramp)
                                - _ramp_integral(times - kick.start - kick.width, kick.ramp))
    return phase


def exact_edges(nominal, ratio, kicks, stop):
    """Times at which nominal*t plus the excess phase reaches ratio*k, k = 1, 2, ... up to stop."""
    if nominal <= 0 or ratio <= 0:
        raise PhaseCheckError(f"nominal {nominal:g} Hz and ratio {ratio:g} must be positive")
    lowest = nominal + sum(min(kick.excess, 0.0) for kick in kicks)
    if lowest <= 0:
        raise PhaseCheckError(f"the kicks take the frequency down to {lowest:g} Hz")
    gained = sum(max(kick.excess, 0.0) * kick.width for kick in kicks)
    lost = sum(min(kick.excess, 0.0) * kick.width for kick in kicks)

    # every target is bracketed by the phase that all kicks together can add or take
    count = int(np.floor((nominal * stop + gained) / ratio))
    targets = ratio * np.arange(1, count + 1, dtype=float)
    low = (targets - gained) / nominal
    high = (targets - lost) / nominal
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        ahead = nominal * middle + excess_phase(middle, kicks) >= targets
        high = np.where(ahead, middle, high)
        low = np.where(ahead, low, middle)
        if np.all(high - low < 1e-19):
            break
    found = (low + high) / 2
    return found[found <= stop]


# ----------------------------------------------------------------------------
# Measured edges
# ----------------------------------------------------------------------------

def measured_edges(path, column, level):
    """Rising crossings of level by one column of a wrdata file."""
    try:
        wave = edges.read_waveform(path)
        found = edges.rising_edges(wave.time, wave[column], level)
    except edges.MeasureError as error:
        raise PhaseCheckError(str(error)) from None
    if found.size == 0:
        raise PhaseCheckError(f"{path}: {column} never rises through {level:g}")
    return found


def pair_edges(measured, exact, period):
    """Measured edges paired one to one with exact edges, in order.

    Measured edges earlier than half a period before the first exact edge (start-up)
    or later than half a period after the last are left out. Every exact edge must
    have one measured edge within a quarter period of the first pair's delay.
    """
    measured = np.sort(np.asarray(measured, dtype=float))
    exact = np.asarray(exact, dtype=float)
    if exact.size == 0:
        raise PhaseCheckError("no exact edge to compare with")
    kept = measured[(measured >= exact[0] - period / 2) & (measured <= exact[-1] + period / 2)]
    if kept.size != exact.size:
        raise PhaseCheckError(f"{kept.size} measured edges where the exact integral has {exact.size}")
    delay = kept[0] - exact[0]
    if abs(delay) >= period / 4:
        raise PhaseCheckError(f"the first edge is {delay * 1e12:.1f} ps from its exact edge")
    astray = np.flatnonzero(np.abs(kept - exact - delay) >= period / 4)
    if astray.size:
        index = astray[0]
        raise PhaseCheckError(f"edge at {kept[index]:.6e} s is {(kept[index] - exact[index]) * 1e12:.1f} ps "
                              f"from its exact edge")
    return kept


def fb_errors(measured, exact, reference_before, period):
    """(error of every edge, constant delay), the delay being the mean over the edges before reference_before."""
    exact = np.asarray(exact, dtype=float)
    kept = pair_edges(measured, exact, period)
    reference = exact < reference_before
    if np.count_nonzero(reference) < 2:
        raise PhaseCheckError(f"{np.count_nonzero(reference)} edges before {reference_before:.3e} s, "
                              f"where the delay needs at least 2")
    delay = float(np.mean(kept[reference] - exact[reference]))
    return kept - exact - delay, delay


def largest_difference(first, second, period):
    """Largest difference between the paired edges of two runs."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.size != second.size or first.size == 0:
        raise PhaseCheckError(f"{first.size} and {second.size} edges cannot be compared")
    difference = np.abs(first - second)
    if np.any(difference >= period / 4):
        raise PhaseCheckError("the two runs' edges are more than a quarter period apart")
    return float(difference.max())
