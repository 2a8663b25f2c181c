#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# edges.py   loop-run figures from an ngspice waveform file
# ----------------------------------------------------------------------------
"""Measure lock, offset, reference spur, power and duty from a loop run.

The input is an ngspice `wrdata` file written with `set wr_singlescale` and
`set wr_vecnames`. Figures are printed as `name = number`. Anything that cannot be
measured exits non-zero with a message on stderr and prints no figure.
"""

import argparse
import math
import sys
import warnings
from pathlib import Path

import numpy as np

LOCK_CYCLES    = 16
LOCK_TOLERANCE = 5e-12
FREF_TOLERANCE = 0.01
SPUR_FLOOR_DBC = -200.0
CORRECTION_SHRINK = 0.8


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

class Waveform:
    """Columns of a wrdata file, looked up by vector name."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data

    @property
    def time(self):
        return self.data[:, 0]

    def __getitem__(self, name):
        wanted = name.strip().lower()
        for index, known in enumerate(self.names):
            if known.lower() == wanted:
                return self.data[:, index]
        raise MeasureError(f"{self.path}: no column {name!r}; the file has {' '.join(self.names)}")


def read_waveform(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    # header
    header_lines, names = 0, []
    try:
        with path.open() as handle:
            for line in handle:
                header_lines += 1
                names = line.split()
                if names:
                    break
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not names:
        raise MeasureError(f"{path}: empty file")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first line must name the columns, starting with time "
                           f"(set wr_vecnames), found {' '.join(names[:4])!r}")
    if len({name.lower() for name in names}) != len(names):
        raise MeasureError(f"{path}: repeated column names; write it with set wr_singlescale")

    # rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=header_lines, ndmin=2, dtype=float)
    except (ValueError, UnicodeDecodeError) as error:
        raise MeasureError(first_bad_row(path, header_lines, len(names)) or f"{path}: {error}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows have {data.shape[1]} fields where the header has {len(names)}")
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}: value that is not finite in data row {bad[0] + 1}")

    # Equal neighbours are kept: at 8 printed digits two close steps of a long run can print alike.
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        row = backwards[0] + 1
        raise MeasureError(f"{path}: time runs backwards at {data[row, 0]:.6e} s (data row {row + 1})")
    return Waveform(path, names, data)


def first_bad_row(path, header_lines, width):
    """Line and reason of the first row that does not parse, for the error message."""
    with path.open(errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if number <= header_lines or not fields:
                continue
            if len(fields) != width:
                return f"{path}:{number}: {len(fields)} fields where the header has {width} (truncated or garbled row)"
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    return f"{path}:{number}: {field!r} is not a number"
    return None


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def rising_edges(time, signal, level):
    return crossings(time, signal, level, rising=True)


def falling_edges(time, signal, level):
    return crossings(time, signal, level, rising=False)


def window_mean(time, signal, start, stop):
    """Time average of signal from start to stop, trapezoidal over the samples and both ends."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


# ----------------------------------------------------------------------------
# Lock and offset
# ----------------------------------------------------------------------------

def pair_edges(ref, fb, settle, stop):
    """Pair every ref edge after settle with the nearest fb edge and count fb edges in its window.

    A ref edge's window runs from the midpoint with the previous ref edge to the midpoint
    with the next one, so the windows tile the run and a count other than one is a slip.
    Returns (ref edge times, fb counts, fb - ref offsets) for the edges whose whole window
    lies before stop.
    """
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size < 3:
        raise MeasureError(f"only {ref.size} ref edges in the run")
    if fb.size == 0:
        raise MeasureError("no fb edges in the run")

    half = np.diff(ref) / 2
    bounds = np.concatenate([[ref[0] - half[0]], ref[:-1] + half, [ref[-1] + half[-1]]])
    counts = np.diff(np.searchsorted(fb, bounds, side="left"))
    keep = (ref >= settle) & (bounds[1:] <= stop)
    ref, counts = ref[keep], counts[keep]

    after = np.minimum(np.searchsorted(fb, ref), fb.size - 1)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    return ref, counts, nearest - ref


def lock_figures(ref, fb, settle, stop, cycles=LOCK_CYCLES, tolerance=LOCK_TOLERANCE):
    ref_times, counts, offsets = pair_edges(ref, fb, settle, stop)
    if ref_times.size < cycles + 1:
        raise MeasureError(f"{ref_times.size} reference cycles after settle, {cycles + 1} needed")
    window = offsets[-cycles:]
    mean = float(window.mean())
    slips = int(np.count_nonzero(counts != 1))
    deviation = float(np.max(np.abs(window - mean)))
    return {
        "locked": int(slips == 0 and deviation <= tolerance),
        "offset": mean,
        "spread": float(window.max() - window.min()),
        "deviation": deviation,
        "slips": slips,
        "ref_times": ref_times,
    }


def correction_figures(ref, fb, start, cycles, shrink=CORRECTION_SHRINK):
    """Count and sign of a short run started near lock with a known phase error.

    The ref edges from start on, cycles of them, must each hold exactly one fb edge. The
    correction is right when the mean offset of the last two cycles is smaller than the
    first cycle's by the factor shrink, so the loop moved fb toward ref.
    """
    period = float(np.median(np.diff(ref)))
    ref_times, counts, offsets = pair_edges(ref, fb, start - period / 4, np.inf)
    if ref_times.size < cycles:
        raise MeasureError(f"{ref_times.size} reference cycles after {start:.4g} s, {cycles} needed")
    counts, offsets = counts[:cycles], offsets[:cycles]
    first, last = float(offsets[0]), float(offsets[-2:].mean())
    return {
        "count_ok": int(np.all(counts == 1)),
        "offset_first": first,
        "offset_last": last,
        "correction_ok": int(abs(last) < shrink * abs(first)),
        "offsets": offsets,
        "ref_times": ref_times[:cycles],
    }


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def phase_spur(out, start, ref_period, cycles=LOCK_CYCLES):
    """Spur at f_ref and the largest harmonic below f_out/2, in dBc, from output edges.

    Takes cycles*N rising edges from start, N = ref_period / output period rounded.
    Returns (dBc at f_ref, dBc of the largest harmonic, its harmonic number, N).
    """
    out = np.asarray(out, dtype=float)
    edges = out[out >= start]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} output edges after {start:.4g} s")
    ratio = int(round(ref_period / np.median(np.diff(edges[:64]))))
    if ratio < 3:
        raise MeasureError(f"output is only {ratio} times the reference; the spur needs 3 or more")
    count = cycles * ratio
    if edges.size < count:
        raise MeasureError(f"{edges.size} output edges in the spur window, {count} needed")
    edges = edges[:count]

    # The line and the harmonics are fitted together. Over whole reference periods the
    # harmonics are the DFT bins, but a line fitted alone takes up part of each sine and
    # reads its amplitude up to 6/(pi*cycles)^2 low (0.34 dB at 4 cycles).
    index = np.arange(count)
    harmonics = np.arange(1, (ratio + 1) // 2)
    columns = [np.ones(count), index / count]
    for harmonic in harmonics:
        angle = 2 * np.pi * harmonic * cycles * index / count
        columns += [np.cos(angle), np.sin(angle)]
    scale = (edges[-1] - edges[0]) / (count - 1)
    coefficients = np.linalg.lstsq(np.column_stack(columns), (edges - edges[0]) / scale, rcond=None)[0]
    period = coefficients[1] / count
    peaks = 2 * np.pi * np.hypot(coefficients[2::2], coefficients[3::2]) / period

    # Narrowband phase modulation: cos(wt + b sin(mt)) has sidebands J1(b) ~ b/2 of the
    # carrier (NIST Digital Library of Mathematical Functions, Section 10.12, Jacobi-Anger
    # expansion, and Section 10.7, J1(b) ~ b/2 for small b), so one sideband is 20*log10(b/2).
    dbc = [max(20 * math.log10(peak / 2), SPUR_FLOOR_DBC) if peak > 0 else SPUR_FLOOR_DBC for peak in peaks]
    worst = int(np.argmax(peaks))
    return dbc[0], dbc[worst], int(harmonics[worst]), ratio


# ----------------------------------------------------------------------------
# Power and duty
# ----------------------------------------------------------------------------

def mean_power(time, current, vdd, start, stop):
    """Mean of -current*vdd from start to stop, in W, by the trapezoid rule on the run's own steps."""
    # ngspice gives a supply's current as flowing into its positive node
    return -vdd * window_mean(time, current, start, stop)


def duty_cycle(rising, falling, start, stop):
    """High time over period, averaged over the periods between rising edges in [start, stop]."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise MeasureError(f"{rising.size} rising edges in the duty window, 2 needed")
    following = np.searchsorted(falling, rising[:-1], side="right")
    if following[-1] >= falling.size or np.any(falling[following] >= rising[1:]):
        raise MeasureError("a period in the duty window has no falling edge")
    high = falling[following] - rising[:-1]
    return float(np.mean(high / np.diff(rising)))


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def measure(wave, ref="v(ref)", fb="v(fb)", out="v(clk_out)", supply="i(vdd)", vdd=0.7, fref=250e6,
            settle=0.0, cycles=LOCK_CYCLES, level=None):
    level = vdd / 2 if level is None else level
    time = wave.time
    stop = float(time[-1])
    ref_edges = rising_edges(time, wave[ref], level)
    fb_edges = rising_edges(time, wave[fb], level)
    out_signal = wave[out]
    current = wave[supply]

    # reference check
    settled = ref_edges[ref_edges >= settle]
    if settled.size < 2:
        raise MeasureError(f"{settled.size} ref edges after settle at {settle:.4g} s")
    ref_period = float(np.mean(np.diff(settled)))
    if abs(ref_period * fref - 1) > FREF_TOLERANCE:
        raise MeasureError(f"{ref} runs at {1 / ref_period / 1e6:.2f} MHz, not --fref {fref / 1e6:.2f} MHz")

    # lock window
    lock = lock_figures(ref_edges, fb_edges, settle, stop, cycles)
    start, end = lock["ref_times"][-cycles - 1], lock["ref_times"][-1]

    # output figures
    out_rising = rising_edges(time, out_signal, level)
    out_falling = falling_edges(time, out_signal, level)
    spur, harmonic_spur, harmonic, ratio = phase_spur(out_rising, start, ref_period, cycles)
    power = mean_power(time, current, vdd, start, end)
    duty = duty_cycle(out_rising, out_falling, start, end)

    return {
        "locked":             lock["locked"],
        "offset_ps":          lock["offset"] * 1e12,
        "offset_spread_ps":   lock["spread"] * 1e12,
        "slips":              lock["slips"],
        "ref_spur_dbc":       spur,
        "harmonic_spur_dbc":  harmonic_spur,
        "harmonic_spur_k":    harmonic,
        "divide_ratio":       ratio,
        "power_mw":           power * 1e3,
        "out_duty_pct":       duty * 100,
        "ref_cycles":         int(lock["ref_times"].size),
    }


def correction(wave, ref="v(ref)", fb="v(fb)", out="v(clk_out)", supply="i(vdd)", vdd=0.7, fref=250e6,
               start=0.0, cycles=10, level=None):
    """Figures of a short run started near lock: count, correction sign, and the spur and
    power over its last half."""
    level = vdd / 2 if level is None else level
    time = wave.time
    ref_edges = rising_edges(time, wave[ref], level)
    fb_edges = rising_edges(time, wave[fb], level)
    if ref_edges.size < 2 or abs(float(np.median(np.diff(ref_edges))) * fref - 1) > FREF_TOLERANCE:
        raise MeasureError(f"{ref} does not run at --fref {fref / 1e6:.2f} MHz")
    found = correction_figures(ref_edges, fb_edges, start, cycles)
    times = found["ref_times"]
    half = cycles // 2
    window_start, window_stop = times[-half - 1], times[-1]
    spur, _, _, _ = phase_spur(rising_edges(time, wave[out], level), window_start, 1 / fref, half)
    return {
        "count_ok":         found["count_ok"],
        "offset_first_ps":  found["offset_first"] * 1e12,
        "offset_last_ps":   found["offset_last"] * 1e12,
        "correction_ok":    found["correction_ok"],
        "ref_spur_dbc":     spur,
        "power_mw":         mean_power(time, wave[supply], vdd, window_start, window_stop) * 1e3,
        "offsets_ps":       found["offsets"] * 1e12,
        "ref_times":        found["ref_times"],
    }


FORMATS = {
    "count_ok":           "{:d}",
    "offset_first_ps":    "{:.3f}",
    "offset_last_ps":     "{:.3f}",
    "correction_ok":      "{:d}",
    "locked":             "{:d}",
    "offset_ps":          "{:.3f}",
    "offset_spread_ps":   "{:.3f}",
    "slips":              "{:d}",
    "ref_spur_dbc":       "{:.2f}",
    "harmonic_spur_dbc":  "{:.2f}",
    "harmonic_spur_k":    "{:d}",
    "divide_ratio":       "{:d}",
    "power_mw":           "{:.4f}",
    "out_duty_pct":       "{:.3f}",
    "ref_cycles":         "{:d}",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file", help="wrdata file of the run")
    parser.add_argument("--ref", default="v(ref)", help="reference clock column")
    parser.add_argument("--fb", default="v(fb)", help="feedback clock column")
    parser.add_argument("--out", default="v(clk_out)", help="output clock column")
    parser.add_argument("--supply", default="i(vdd)", help="supply source current column")
    parser.add_argument("--vdd", type=float, default=0.7, help="supply voltage, V")
    parser.add_argument("--fref", type=float, default=250e6, help="reference frequency, Hz")
    parser.add_argument("--settle", type=float, default=0.0, help="time before which no cycle counts, s")
    parser.add_argument("--cycles", type=int, default=LOCK_CYCLES, help="reference cycles in the final window")
    parser.add_argument("--level", type=float, help="edge threshold, V (default vdd/2)")
    args = parser.parse_args(argv)
    if args.cycles < 2:
        parser.error("--cycles must be 2 or more")

    try:
        wave = read_waveform(args.file)
        figures = measure(wave, args.ref, args.fb, args.out, args.supply, args.vdd, args.fref, args.settle,
                          args.cycles, args.level)
    except MeasureError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {FORMATS[name].format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
