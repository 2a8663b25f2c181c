# ----------------------------------------------------------------------------
# rows.py   row figures of the loop bench from its runs
# ----------------------------------------------------------------------------
"""Settling criterion, lock flag, static phase error and model agreement.

The edge and window arithmetic lives in nukmeasure.edges. The functions here
combine the runs of the loop bench into the figures that the rows read.
"""

import math
from pathlib import Path

import numpy as np

from nukmeasure import edges
from nukmeasure.edges import MeasureError

SETTLE_CYCLES        = 16
SETTLE_TOLERANCE     = 1e-12
DRIFT_TOLERANCE      = 0.25e-12 # between the means of the window's two halves
SIGN_SAMPLE          = 0.75     # share of the reference period after an edge at which early is read
DECAY_FIRST          = 1
DECAY_LAST           = 9
DECAY_LOWEST         = 0.005
DECAY_HIGHEST        = 0.995
DECAY_RESIDUAL_SHARE = 0.02
REST_CYCLES          = 8        # cycles before the model's step that give its rest


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

def sample_levels(time, signal, instants, vdd):
    """Logic level (0 or 1) of signal at each instant; a level between 20 % and 80 % of vdd fails."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the run")
    values = np.interp(instants, time, signal)
    unresolved = np.flatnonzero((values > 0.2 * vdd) & (values < 0.8 * vdd))
    if unresolved.size:
        index = unresolved[0]
        raise MeasureError(f"level {values[index]:.3f} V at {instants[index]:.6g} s is neither 0 nor 1")
    return (values >= 0.5 * vdd).astype(int)


def dac_codes(wave, ref_times, vdd, period, prefix="v(code", width=11):
    """The DAC code held in each cycle, read from its bits at the same instant as early."""
    instants = np.asarray(ref_times, dtype=float) + SIGN_SAMPLE * period
    codes = np.zeros(instants.size, dtype=int)
    for bit in range(width):
        codes += sample_levels(wave.time, wave[f"{prefix}{bit})"], instants, vdd) << bit
    return codes


def early_signs(ref_times, time, early, vdd, period):
    """The BBPD's decision of each reference edge, read late in the cycle that it is held for."""
    return sample_levels(time, early, np.asarray(ref_times) + SIGN_SAMPLE * period, vdd)


def settled_lock(offsets, counts, signs, flag_held, cycles=SETTLE_CYCLES, tolerance=SETTLE_TOLERANCE,
                 drift_tolerance=DRIFT_TOLERANCE):
    """Lock of the settling run from its last cycles and the logic's lock flag.

    offsets, counts and signs hold one entry a reference edge. The run is locked
    when every edge holds one fb edge, every offset of the last cycles lies within
    tolerance of their mean, the means of their first and second halves lie within
    drift_tolerance of each other, the BBPD gave both signs within them, and the
    logic's lock flag rose and stayed high to the end of the run (flag_held 1).
    "settled" reads the spread alone.
    """
    offsets = np.asarray(offsets, dtype=float)
    counts = np.asarray(counts)
    signs = np.asarray(signs)
    if not offsets.size == counts.size == signs.size:
        raise MeasureError(f"{offsets.size} offsets, {counts.size} counts and {signs.size} signs do not match")
    if offsets.size < cycles:
        raise MeasureError(f"{offsets.size} reference cycles, {cycles} needed")
    if cycles < 2:
        raise MeasureError(f"a window of {cycles} cycles has no two halves")
    if not np.all(np.isfinite(offsets[-cycles:])):
        raise MeasureError("an offset of the last cycles is not a finite number")
    if isinstance(flag_held, bool) or flag_held not in (0, 1):
        raise MeasureError(f"lock flag state {flag_held!r} is neither 0 nor 1")
    window = offsets[-cycles:]
    mean = float(window.mean())
    deviation = float(np.max(np.abs(window - mean)))
    half = cycles // 2
    drift = float(window[-half:].mean() - window[:half].mean())
    slips = int(np.count_nonzero(counts != 1))
    both = int(np.unique(signs[-cycles:]).size == 2)
    settled = deviation <= tolerance
    steady = abs(drift) <= drift_tolerance
    return {
        "locked":      int(slips == 0 and settled and steady and both and flag_held == 1),
        "settled":     int(settled),
        "steady":      int(steady),
        "both_signs":  both,
        "flag_held":   int(flag_held),
        "offset":      mean,
        "deviation":   deviation,
        "drift":       drift,
        "slips":       slips,
        "early_share": float(np.mean(signs[-cycles:])),
    }


def flag_cycle(ref_times, time, flag, vdd, first_edge, period):
    """Reference edge, counted from first_edge as 0, on which flag first rose, or None."""
    ref_times = np.asarray(ref_times, dtype=float)
    instants = ref_times[ref_times >= first_edge] + SIGN_SAMPLE * period
    levels = sample_levels(time, flag, instants[instants <= time[-1]], vdd)
    risen = np.flatnonzero(levels)
    return int(risen[0]) if risen.size else None


def lock_flag_held(ref_times, time, flag, vdd, first_edge, period, risen):
    """1 when flag rose after first_edge and did not fall again up to the run's last point.

    risen is flag_cycle's answer for the same inputs. A fall anywhere after the cycle in
    which the rise was read counts, not only one seen at the once-a-cycle readings.
    """
    if risen is None:
        return 0
    ref_times = np.asarray(ref_times, dtype=float)
    seen = ref_times[ref_times >= first_edge][risen] + SIGN_SAMPLE * period
    falls = edges.falling_edges(time, flag, vdd / 2)
    final = sample_levels(time, flag, [time[-1]], vdd)[0]
    return int(not np.any(falls > seen) and final == 1)


def settling_figures(wave, vdd, fref, start, settle, cycles=SETTLE_CYCLES, ref="v(refb)", fb="v(fb)",
                     early="v(early)", flag="v(lock)"):
    """Figures of the settling run: lock by its own criterion, offset, signs and the lock flag."""
    time = wave.time
    level = vdd / 2
    ref_edges = edges.rising_edges(time, wave[ref], level)
    fb_edges = edges.rising_edges(time, wave[fb], level)
    period = 1 / fref
    ref_times, counts, offsets = edges.pair_edges(ref_edges, fb_edges, settle, time[-1] - period)
    signs = early_signs(ref_times, time, wave[early], vdd, period)
    risen = flag_cycle(ref_edges, time, wave[flag], vdd, start - period / 4, period)
    held = lock_flag_held(ref_edges, time, wave[flag], vdd, start - period / 4, period, risen)
    found = settled_lock(offsets, counts, signs, held, cycles)
    return {
        "locked":           found["locked"],
        "settled":          found["settled"],
        "steady":           found["steady"],
        "both_signs":       found["both_signs"],
        "offset_ps":        found["offset"] * 1e12,
        "offset_spread_ps": 2 * found["deviation"] * 1e12,
        "offset_drift_ps":  found["drift"] * 1e12,
        "slips":            found["slips"],
        "early_share":      found["early_share"],
        "lock_flag":        int(risen is not None),
        "lock_flag_cycle":  risen,
        "lock_flag_held":   found["flag_held"],
        "offsets_ps":       offsets * 1e12,
    }


# ----------------------------------------------------------------------------
# Converged state
# ----------------------------------------------------------------------------

def balance_level(runs, flip, target_hz):
    """DAC level in LSB at which the loop rests on target_hz with fb at the BBPD's flip skew.

    runs holds three open-loop runs as (code, fb skew in s, ring frequency in Hz), fb
    held at the reference rate: two at one code and different skews, and one at the
    next code. The frequency is taken as a plane in code and skew through the three.
    Returns (level, frequency at the flip skew at the lowest code, the pump's gain in
    Hz per s of skew, the DAC step in Hz).
    """
    if len(runs) != 3 or any(len(run) != 3 for run in runs):
        raise MeasureError(f"{len(runs)} balance runs, three of (code, skew, frequency) needed")
    values = np.array(runs, dtype=float)
    if not np.all(np.isfinite(values)) or not math.isfinite(flip) or not math.isfinite(target_hz):
        raise MeasureError("an input of the balance is not a finite number")
    base = values[:, 0].min()
    matrix = np.column_stack([np.ones(3), values[:, 1] - flip, values[:, 0] - base])
    # the runs must span at least 0.5 ps of skew at one code and one code step
    if np.ptp(values[:, 0]) == 0 or np.abs(np.linalg.det(matrix)) < 0.5e-12:
        raise MeasureError("the balance runs do not span code and skew")
    at_flip, gain, step = np.linalg.solve(matrix, values[:, 2])
    if gain <= 0:
        raise MeasureError(f"a later fb moved the ring by {gain:.4g} Hz/s; the pump must raise it")
    if step <= 0:
        raise MeasureError(f"the DAC step {step:.4g} Hz does not raise the frequency")
    return float(base + (target_hz - at_flip) / step), float(at_flip), float(gain), float(step)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def loop_locked(settling, transistors):
    """Both runs must pass: the settling run by its criterion, the short run by count and sign."""
    return int(bool(settling["locked"]) and bool(transistors["count_ok"]) and bool(transistors["correction_ok"]))


def static_phase_errors(loop_offset_ps, seed_offsets_ps, nominal_ps):
    """Static phase error at each seed, in ps.

    The settling run's nominal detector already holds nominal_ps of offset, so a seed
    moves the loop's offset by its own detector offset less the nominal one.
    """
    if len(seed_offsets_ps) == 0:
        raise MeasureError("no detector seed")
    values = [loop_offset_ps + seed - nominal_ps for seed in seed_offsets_ps]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a static phase error is not a finite number")
    return [abs(value) for value in values]


def unlocked_reason(settling):
    """Why a settling run's figures do not meet the locked criterion, in words."""
    reasons = []
    if settling["slips"]:
        reasons.append(f"{settling['slips']} reference windows without exactly one fb edge")
    if not settling["settled"]:
        reasons.append(f"offset spread {settling['offset_spread_ps']:.3f} ps over the last {SETTLE_CYCLES} cycles, "
                       f"beyond +-{SETTLE_TOLERANCE * 1e12:g} ps of their mean")
    if not settling["steady"]:
        reasons.append(f"offset drift {settling['offset_drift_ps']:.3f} ps between the halves of the last "
                       f"{SETTLE_CYCLES} cycles, beyond +-{DRIFT_TOLERANCE * 1e12:g} ps")
    if not settling["both_signs"]:
        reasons.append(f"early read {int(round(settling['early_share']))} in each of the last {SETTLE_CYCLES} cycles")
    if not settling["lock_flag"]:
        reasons.append("the logic's lock flag did not rise")
    elif not settling["lock_flag_held"]:
        reasons.append(f"the logic's lock flag rose on cycle {settling['lock_flag_cycle']} and fell again")
    return "; ".join(reasons) if reasons else "locked"


def static_phase_row(settling, seed_offsets_ps, nominal_ps):
    """(static phase errors, None) from a locked settling run, or (None, note) from one that is not."""
    if not settling["locked"]:
        return None, f"no static_phase_error_ps, because the settling run is not locked ({unlocked_reason(settling)})"
    return static_phase_errors(settling["offset_ps"], seed_offsets_ps, nominal_ps), None


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def phase_correction(offsets):
    """Change of offset over a phase-step run: the first cycle less the mean of the last two."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 3:
        raise MeasureError(f"{offsets.size} offsets, 3 needed for a correction")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("an offset is not a finite number")
    return float(offsets[0] - offsets[-2:].mean())


def code_kicks(codes, lsb_hz, period, ratio):
    """Move of the next fb edge, in s, that each cycle's DAC code gives against the codes' mean.

    A code one LSB higher for one reference period runs the ring lsb_hz faster, so fb
    arrives lsb_hz * period**2 / ratio earlier (0.37 ps at 0.37 MHz, 4 ns and N = 16).
    """
    codes = np.asarray(codes, dtype=float)
    values = np.array([lsb_hz, period, ratio], dtype=float)
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(values)):
        raise MeasureError("a DAC code, the LSB, the period or N is not a finite number")
    if lsb_hz <= 0 or period <= 0 or ratio < 1:
        raise MeasureError(f"LSB {lsb_hz:g} Hz, period {period:g} s and N {ratio:g} must be positive")
    return -(codes - codes.mean()) * lsb_hz * period**2 / ratio


def decay_residual(offsets, kicks, factor, rest=None):
    """Least squares of offsets = rest + amplitude * factor^k + the loop's response to the kicks.

    A kick in cycle k moves the offset of cycle k + 1 and then decays with the loop, so
    its share of cycle k + n is kick * factor^(n - 1). A given rest is held, and the
    amplitude alone is fitted. Returns ((rest, amplitude), rms residual).
    """
    response = np.zeros(offsets.size)
    for index in range(1, offsets.size):
        response[index] = factor * response[index - 1] + kicks[index - 1]
    decay = factor ** np.arange(offsets.size)
    if rest is None:
        columns = np.column_stack([np.ones(offsets.size), decay])
        solution, *_ = np.linalg.lstsq(columns, offsets - response, rcond=None)
        rest, amplitude = solution
    else:
        amplitude = float(decay @ (offsets - response - rest) / (decay @ decay))
    residual = offsets - response - rest - amplitude * decay
    return (float(rest), float(amplitude)), float(np.sqrt(np.mean(residual**2)))


def decay_fit(offsets, codes, lsb_hz, period, ratio, first=DECAY_FIRST, last=DECAY_LAST, rest=None):
    """Per-cycle factor a, rest and amplitude of a phase-step run, with its known code steps removed.

    offsets[k] is fb - ref at reference edge k of the run (k = 0 is the stepped edge) and
    codes[k] the DAC code held from edge k to edge k + 1. Cycles first to last are fitted
    to rest + amplitude * a^(k - first), the loop's response to the codes' steps taken
    out. The rest is a fitted term of each run unless given, in s, when it is held at
    the run's own point before its step.
    """
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if offsets.size <= last or codes.size < last:
        raise MeasureError(f"{offsets.size} offsets and {codes.size} codes, {last + 1} and {last} needed")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("an offset is not a finite number")
    if rest is not None and not (isinstance(rest, (int, float, np.floating)) and math.isfinite(rest)):
        raise MeasureError(f"the fixed rest {rest!r} is not a finite number")
    window = offsets[first:last + 1]
    kicks = code_kicks(codes[first:last], lsb_hz, period, ratio)

    def error(factor):
        return decay_residual(window, kicks, factor, rest)[1]

    grid = np.linspace(DECAY_LOWEST, DECAY_HIGHEST, 199)
    errors = [error(factor) for factor in grid]
    best = int(np.argmin(errors))
    if best in (0, grid.size - 1):
        raise MeasureError(f"the offsets decay by no factor from {DECAY_LOWEST} to {DECAY_HIGHEST} a cycle")
    low, high = grid[best - 1], grid[best + 1]
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    factor = 0.5 * (low + high)
    (rest, amplitude), residual = decay_residual(window, kicks, factor, rest)

    # a fit that one decay does not follow has no rate to compare
    if residual > DECAY_RESIDUAL_SHARE * abs(amplitude):
        raise MeasureError(f"the offsets do not follow one decay: rms residual {residual * 1e12:.3f} ps "
                           f"against a step of {amplitude * 1e12:.3f} ps")
    return {"factor": float(factor), "rate": float(1 - factor), "rest": float(rest),
            "amplitude": float(amplitude), "residual": residual}


def model_error_pct(transistor_fit, model_fit):
    """The model's decay rate 1 - a against the transistors' own, in percent of the transistors'."""
    reference, rate = transistor_fit["rate"], model_fit["rate"]
    if not reference > 0 or not rate > 0:
        raise MeasureError(f"decay rates {reference:g} and {rate:g} must both be positive")
    return 100 * abs(rate - reference) / reference


def edge_offsets(ref, out, cycles):
    """Offset of the output edge nearest each of the first cycles reference edges.

    The model writes clk_out edges, not fb, so the offset is kept continuous from one
    cycle to the next by whole output periods; only its change is used.
    """
    ref = np.asarray(ref, dtype=float)
    out = np.asarray(out, dtype=float)
    if ref.size < cycles:
        raise MeasureError(f"{ref.size} reference edges, {cycles} needed")
    if out.size < 3 or out[0] > ref[0] or out[-1] < ref[cycles - 1]:
        raise MeasureError("the output edges do not span the reference edges")
    period = float(np.median(np.diff(out)))
    ref = ref[:cycles]
    index = np.clip(np.searchsorted(out, ref), 1, out.size - 1)
    nearest = np.where(ref - out[index - 1] <= out[index] - ref, out[index - 1], out[index])
    return np.unwrap((nearest - ref) / period * 2 * np.pi) * period / (2 * np.pi)


def rest_before_step(ref, out, step_at, stepped_offsets, cycles=REST_CYCLES):
    """Mean offset of the output edges over the cycles before step_at, in the frame of stepped_offsets.

    stepped_offsets come from edge_offsets over the reference edges after step_at. The
    offsets before and after the step are taken as one continuous run, whose part after
    the step may differ from stepped_offsets by whole output periods, and that
    difference is taken out. The cycles before the step must lie within
    SETTLE_TOLERANCE of their mean, since a rest that still moves is no pre-step point.
    """
    ref = np.asarray(ref, dtype=float)
    stepped_offsets = np.asarray(stepped_offsets, dtype=float)
    before = ref[ref <= step_at]
    after = ref[ref > step_at][:stepped_offsets.size]
    if before.size < cycles:
        raise MeasureError(f"{before.size} reference edges before the step, {cycles} needed")
    if stepped_offsets.size == 0 or after.size < stepped_offsets.size:
        raise MeasureError(f"{after.size} reference edges after the step for {stepped_offsets.size} offsets")
    if not np.all(np.isfinite(stepped_offsets)):
        raise MeasureError("an offset after the step is not a finite number")
    joined = edge_offsets(np.r_[before[-cycles:], after], out, cycles + after.size)
    period = float(np.median(np.diff(np.asarray(out, dtype=float))))
    shift = joined[cycles:] - stepped_offsets
    turns = shift / period
    if np.ptp(shift) > 1e-15 or abs(turns[0] - round(turns[0])) > 1e-3:
        raise MeasureError("the offsets after the step do not come from the same edges")
    resting = joined[:cycles]
    deviation = float(np.max(np.abs(resting - resting.mean())))
    if deviation > SETTLE_TOLERANCE:
        raise MeasureError(f"the offsets before the step lie up to {deviation * 1e12:.3f} ps from their mean, "
                           f"beyond +-{SETTLE_TOLERANCE * 1e12:g} ps")
    return float(resting.mean() - round(turns[0]) * period)


def trace_codes(path, ref_times):
    """DAC code of the model in each cycle that starts at one of ref_times, from its trace.

    The trace takes one line at every reference edge, before the logic's registers move,
    so the line at the next edge holds the code of the cycle that it ends.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    names = lines[0].lstrip("#").split() if lines and lines[0].startswith("#") else []
    if "time_ns" not in names or "code" not in names:
        raise MeasureError(f"{path}: no header line naming the time_ns and code columns")
    time_column, code_column = names.index("time_ns"), names.index("code")
    times, codes = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} named in the header")
        try:
            times.append(float(fields[time_column]) * 1e-9)
            codes.append(int(fields[code_column]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not a trace line") from None
    times, codes = np.array(times), np.array(codes)
    ref_times = np.asarray(ref_times, dtype=float)
    if times.size < 2 or ref_times.size < 2:
        raise MeasureError(f"{path}: {times.size} trace lines, at least two needed")
    period = float(np.median(np.diff(ref_times)))
    ends = ref_times + period
    index = np.clip(np.searchsorted(times, ends), 0, times.size - 1)
    nearer = np.where((index > 0) & (np.abs(times[index - 1] - ends) < np.abs(times[index] - ends)), index - 1, index)
    if np.any(np.abs(times[nearer] - ends) > 0.01 * period):
        raise MeasureError(f"{path}: no trace line at the end of every cycle")
    return codes[nearer]


def read_edge_file(path):
    """Edge times in s, one a line, as the model writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            value = float(line.split()[0])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {line.strip()!r} is not a time") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: time is not finite")
        values.append(value)
    times = np.array(values)
    if times.size < 2:
        raise MeasureError(f"{path}: fewer than two edges")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path}: edge times do not rise")
    return times
