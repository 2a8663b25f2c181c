#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# edgephase.py   excess phase of clock edges and loop transfer
# ----------------------------------------------------------------------------
"""Excess phase taken at the clock edges, and the closed-loop transfer from it.

Excess phase exists only at the edges, so a divided clock carries every Nth sample of
its input's phase and a pattern above half the divided rate aliases (Fonseca et al.,
An investigation on the discrete-time nature of excess phase and jitter, Section II).

`python -m nukmeasure.edgephase EDGES FREQUENCY_HZ MODULATION_HZ` prints the amplitude
in radians of the clock's excess phase at the modulation frequency.
"""

import argparse
import cmath
import math
import sys
from pathlib import Path

import numpy as np

LEAST_EDGES = 16
TRACKING_DB = 1.0
TRACKING_DEGREES = 30.0


class PhaseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Edge files
# ----------------------------------------------------------------------------

def read_edges(path):
    """Edge times in seconds, one a line, strictly rising."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise PhaseError(f"{path}: cannot read ({error})") from None
    times = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text:
            continue
        try:
            times.append(float(text))
        except ValueError:
            raise PhaseError(f"{path}:{number}: {text!r} is not a time") from None
    return check_edges(np.array(times), str(path))


def check_edges(times, source="edges"):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < LEAST_EDGES:
        raise PhaseError(f"{source}: {times.size} edges, at least {LEAST_EDGES} needed")
    if not np.all(np.isfinite(times)):
        raise PhaseError(f"{source}: an edge time is not finite")
    if np.any(np.diff(times) <= 0):
        raise PhaseError(f"{source}: edge times do not rise")
    return times


# ----------------------------------------------------------------------------
# Excess phase and its component at one frequency
# ----------------------------------------------------------------------------

def excess_time(times, frequency):
    """Each edge's time error against the ideal clock of that frequency, about its mean."""
    times = check_edges(times)
    if not frequency > 0:
        raise PhaseError(f"clock frequency {frequency} is not positive")
    cycles = np.rint((times - times[0]) * frequency)
    if np.any(np.diff(cycles) != 1):
        raise PhaseError(f"edges are not one a cycle of {frequency:g} Hz (a slip or a missing edge)")
    error = times - (times[0] + cycles / frequency)
    return error - error.mean()


def excess_phase(times, frequency):
    """Excess phase in radians of the clock itself, one sample an edge."""
    return 2 * math.pi * frequency * excess_time(times, frequency)


def component(times, values, frequency):
    """Complex amplitude A*exp(j*phi) of A*cos(2*pi*f*t + phi) in samples taken at the times.

    An offset and a slope are fitted with it, so a clock slightly off its nominal
    frequency does not leak into the result.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < LEAST_EDGES:
        raise PhaseError(f"{times.size} samples for {values.size} values")
    if not frequency > 0:
        raise PhaseError(f"modulation frequency {frequency} is not positive")
    angle = 2 * math.pi * frequency * times
    middle = times - times.mean()
    matrix = np.column_stack([np.ones_like(times), middle / (np.ptp(times) or 1.0), np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return complex(solution[2], -solution[3])


def whole_periods(times, start, stop, frequency):
    """Edges from start up to the last whole modulation period before stop."""
    length = math.floor((stop - start) * frequency) / frequency
    if length <= 0:
        raise PhaseError(f"{stop - start:g} s holds no whole period of {frequency:g} Hz")
    return times[(times >= start) & (times < start + length)]


def transfer(ref_times, out_times, ratio, ref_frequency, modulation, start, stop):
    """Output time error over reference time error at the modulation frequency (complex).

    The output's ideal clock runs at ratio times the reference, so this is also the
    output's excess phase over ratio times the reference's.
    """
    ref = whole_periods(check_edges(ref_times, "reference edges"), start, stop, modulation)
    out = whole_periods(check_edges(out_times, "output edges"), start, stop, modulation)
    reference = component(ref, excess_time(ref, ref_frequency), modulation)
    if abs(reference) == 0:
        raise PhaseError(f"the reference carries no modulation at {modulation:g} Hz")
    return component(out, excess_time(out, ratio * ref_frequency), modulation) / reference


def paired_difference(first, second, begin, start, stop, modulation, period, source):
    """Half the difference of two edge lists that run apart only from the modulation's begin.

    Two runs with the same noise and opposite modulation give edges that pair one for one;
    half their difference is the response to the modulation with the common noise removed.
    """
    first, second = check_edges(first, source), check_edges(second, source)
    count = min(first.size, second.size)
    first, second = first[:count], second[:count]
    before = first < begin
    if not np.any(before) or np.max(np.abs(first[before] - second[before])) > 1e-14:
        raise PhaseError(f"{source} of the paired runs differ before the modulation starts")
    half = 0.5 * (first - second)
    if np.max(np.abs(half)) > period / 4:
        raise PhaseError(f"{source} of the paired runs do not pair one for one (a slip)")
    inside = np.isin(first, whole_periods(first, start, stop, modulation))
    return first[inside], half[inside]


def transfer_pair(plus, minus, ratio, ref_frequency, modulation, begin, start, stop):
    """Closed-loop transfer from two runs of opposite modulation, each (reference, output) edges.

    The modulation begins at begin, and the transfer is taken from start to stop.
    """
    ref_times, ref_half = paired_difference(plus[0], minus[0], begin, start, stop, modulation, 1 / ref_frequency,
                                            "reference edges")
    out_times, out_half = paired_difference(plus[1], minus[1], begin, start, stop, modulation,
                                            1 / (ratio * ref_frequency), "output edges")
    reference = component(ref_times, ref_half, modulation)
    if abs(reference) == 0:
        raise PhaseError(f"the reference carries no modulation at {modulation:g} Hz")
    return component(out_times, out_half, modulation) / reference


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

def bandwidth_peaking(frequencies, transfers):
    """(-3 dB frequency, largest gain above 0 dB) of a closed-loop transfer.

    The lowest frequency must be tracked (gain within 1 dB, phase within 30 degrees),
    so an inverted or broken loop fails here instead of giving a bandwidth.
    """
    order = np.argsort(frequencies)
    frequencies = np.asarray(frequencies, dtype=float)[order]
    transfers = np.asarray(transfers, dtype=complex)[order]
    if frequencies.size < 3 or not np.all(np.isfinite(transfers)):
        raise PhaseError(f"{frequencies.size} transfer points, or one that is not finite")
    gain = 20 * np.log10(np.abs(transfers))
    phase = math.degrees(cmath.phase(transfers[0]))
    if abs(gain[0]) > TRACKING_DB or abs(phase) > TRACKING_DEGREES:
        raise PhaseError(f"the output does not track the reference at {frequencies[0]:g} Hz "
                         f"({gain[0]:.2f} dB, {phase:.1f} degrees)")
    below = np.nonzero(gain < -3.0)[0]
    if below.size == 0:
        raise PhaseError(f"the gain stays above -3 dB up to {frequencies[-1]:g} Hz")
    last = below[0]
    low, high = math.log(frequencies[last - 1]), math.log(frequencies[last])
    share = (gain[last - 1] + 3.0) / (gain[last - 1] - gain[last])
    return math.exp(low + share * (high - low)), max(0.0, float(gain.max()))


# ----------------------------------------------------------------------------
# Worst of several runs
# ----------------------------------------------------------------------------

def worst_highest(values):
    """The largest value; a run that never got there (-1) is worse than any."""
    values = list(values)
    if not values:
        raise PhaseError("no value to pick from")
    if any(value < 0 for value in values):
        return -1.0
    return max(values)


def worst_in_band(values, low, high):
    """The value nearest to, or furthest beyond, either edge of [low, high]."""
    values = list(values)
    if not values:
        raise PhaseError("no value to pick from")
    return min(values, key=lambda value: min(value - low, high - value))


# ----------------------------------------------------------------------------
# Single periods through a divide change
# ----------------------------------------------------------------------------

def period_excess_pct(times, high_hz, begin=0.0):
    """Excess in percent of the shortest single period's frequency over high_hz, from begin on.

    It is negative when every period is longer than a period of high_hz. A gap in the
    clock (output held low) only gives a long period.
    """
    if not high_hz > 0 or not math.isfinite(high_hz):
        raise PhaseError(f"higher frequency {high_hz} is not positive")
    times = check_edges(times, "output edges")
    times = check_edges(times[times >= begin], f"output edges from {begin:g} s")
    shortest = float(np.min(np.diff(times)))
    return 100.0 * (1.0 / (shortest * high_hz) - 1.0)


def overshoot_pct(excesses):
    """Largest excess over every change, where a change with no period above its higher
    frequency has no excess (0) rather than a negative one."""
    values = [float(value) for value in excesses]
    if not values:
        raise PhaseError("no divide change to pick from")
    if not all(math.isfinite(value) for value in values):
        raise PhaseError("an excess is not finite")
    return max(0.0, max(values))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("edges")
    parser.add_argument("frequency", type=float, help="nominal clock frequency in Hz")
    parser.add_argument("modulation", type=float, help="frequency of the phase pattern in Hz")
    args = parser.parse_args(argv)
    try:
        times = read_edges(args.edges)
        amplitude = abs(component(times, excess_phase(times, args.frequency), args.modulation))
    except PhaseError as error:
        print(f"edgephase: {error}", file=sys.stderr)
        return 1
    print(f"phase_rad = {amplitude:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
