#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stepfit.py   ring gain and pole from a vprop step
# ----------------------------------------------------------------------------
"""Fit the ring's frequency response to a step of vprop.

The ring's rising edges are fitted as phase, one cycle an edge, to

    f(t) = f0 + df*(1 - exp(-(t - t0)/tau))   for t >= t0

with t0 the middle of the step. Fitting the phase instead of cycle-by-cycle
frequencies keeps a pole that is faster than one ring period measurable. The
figures are the DC gain kp_hz_per_v = df/dV, the pole 1/(2*pi*tau), and the
share of the DC phase that the step gains within the first reference cycle.
A ring that still drifts before the step, or edges that one pole cannot follow,
fail the fit instead of bending its figures.
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from nukmeasure.edges import MeasureError, read_waveform, rising_edges

REFERENCE_PERIOD = 4e-9
TAU_LOWEST       = 1e-13
TAU_HIGHEST      = 1e-6
MIN_EDGES        = 8
RESIDUAL_SHARE   = 0.005
DRIFT_SHARE      = 0.02
STEP_SHARE       = 1e-4


@dataclass
class StepFit:
    f0: float
    step_hz: float
    tau: float
    drift: float
    kp: float
    pole: float
    cycle_ratio: float
    residual: float
    edges_before: int
    edges_after: int


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def ring_edges(wave, column="v(osc)", level=None):
    """Rising edges of the ring node, at level or halfway between its extremes."""
    signal = wave[column]
    if level is None:
        level = 0.5 * (signal.min() + signal.max())
    found = rising_edges(wave.time, signal, level)
    if found.size < 2 * MIN_EDGES:
        raise MeasureError(f"{wave.path}: {found.size} rising edges on {column}, too few to fit")
    return found


def cycle_frequencies(edges):
    """Middle time and frequency of every cycle between successive edges."""
    edges = np.asarray(edges, dtype=float)
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def step_phase(elapsed, tau):
    """Phase in cycles per hertz of frequency step, gained by elapsed seconds after t0."""
    elapsed = np.maximum(np.asarray(elapsed, dtype=float), 0.0)
    if tau <= 0:
        return elapsed
    return elapsed - tau * -np.expm1(-elapsed / tau)


def cycle_ratio(tau, period=REFERENCE_PERIOD):
    """Share of the DC phase gained within one reference period after the step."""
    return float(step_phase(period, tau)) / period


def drift_before(times, counts):
    """Frequency slope over the edges before the step, Hz/s, from a quadratic phase."""
    columns = np.column_stack([np.ones_like(times), times, 0.5 * times**2])
    scale = np.abs(columns).max(axis=0)
    solution, *_ = np.linalg.lstsq(columns / scale, counts, rcond=None)
    return float(solution[2] / scale[2])


def solve(times, counts, tau):
    """Linear least squares for phase offset, f0 and step at a fixed tau."""
    columns = np.column_stack([np.ones_like(times), times, step_phase(times, tau)])
    scale = np.abs(columns).max(axis=0)
    scale[scale == 0] = 1.0
    solution, *_ = np.linalg.lstsq(columns / scale, counts, rcond=None)
    solution = solution / scale
    residual = counts - columns @ solution
    return solution, float(np.sqrt(np.mean(residual**2)))


def best_tau(times, counts):
    """Coarse logarithmic grid, then golden section on log(tau) about the best point."""
    grid = np.logspace(math.log10(TAU_LOWEST), math.log10(TAU_HIGHEST), 121)
    errors = [solve(times, counts, tau)[1] for tau in grid]
    best = int(np.argmin(errors))
    if best == 0:
        raise MeasureError("the ring's phase leads the step time, which no causal pole gives (check --step-at)")
    if best == len(grid) - 1:
        raise MeasureError(f"the pole is slower than the fit window allows (tau above {TAU_HIGHEST:g} s)")

    low = math.log(grid[max(best - 1, 0)])
    high = math.log(grid[min(best + 1, len(grid) - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    error_a, error_b = solve(times, counts, math.exp(a))[1], solve(times, counts, math.exp(b))[1]
    for _ in range(60):
        if error_a < error_b:
            high, b, error_b = b, a, error_a
            a = high - ratio * (high - low)
            error_a = solve(times, counts, math.exp(a))[1]
        else:
            low, a, error_a = a, b, error_b
            b = low + ratio * (high - low)
            error_b = solve(times, counts, math.exp(b))[1]
    return math.exp(0.5 * (low + high))


def fit_step(edges, step_at, step_v, before=4e-9, after=None, period=REFERENCE_PERIOD):
    """Fit the edges from step_at - before to step_at + after (to the last edge if None)."""
    if not step_v or not math.isfinite(step_v):
        raise MeasureError(f"step of {step_v} V: the step must be a finite voltage other than zero")
    edges = np.asarray(edges, dtype=float)
    if edges.size and np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise")

    stop = edges[-1] if after is None else step_at + after
    chosen = edges[(edges >= step_at - before) & (edges <= stop)]
    edges_before = int(np.sum(chosen < step_at))
    edges_after = chosen.size - edges_before
    if edges_before < MIN_EDGES or edges_after < MIN_EDGES:
        raise MeasureError(f"{edges_before} edges before and {edges_after} after the step at {step_at:g} s; "
                           f"the fit needs {MIN_EDGES} on each side")
    if stop - step_at < period:
        raise MeasureError(f"the fit window ends {stop - step_at:g} s after the step, within one reference period")

    # phase in cycles, one an edge, against time from the step
    times = chosen - step_at
    counts = np.arange(chosen.size, dtype=float)
    tau = best_tau(times, counts)
    (_, f0, step_hz), residual = solve(times, counts, tau)
    drift = drift_before(times[:edges_before], counts[:edges_before])

    if f0 <= 0:
        raise MeasureError(f"fitted frequency {f0:g} Hz before the step")
    if abs(step_hz) < STEP_SHARE * f0:
        raise MeasureError(f"the step moved the ring by {step_hz:.4g} Hz, less than {STEP_SHARE:g} of {f0:.6g} Hz")
    drifted = abs(drift) * (times[-1] - times[0])
    if drifted > DRIFT_SHARE * abs(step_hz):
        raise MeasureError(f"the ring drifts by {drift:.3g} Hz/s before the step, {drifted:.3g} Hz over the fit "
                           f"window against a step of {step_hz:.4g} Hz; start the step later")
    residual_s = residual / f0
    allowed = RESIDUAL_SHARE * abs(step_hz) * period / f0
    if residual_s > allowed:
        raise MeasureError(f"edges do not follow a single-pole step: rms residual {residual_s:.3g} s "
                           f"against {allowed:.3g} s allowed")
    kp = step_hz / step_v
    if kp <= 0:
        raise MeasureError(f"the frequency moved by {step_hz:.4g} Hz against a vprop step of {step_v:g} V; "
                           f"the ring's gain must be positive (check the sign of the step)")
    return StepFit(f0=f0, step_hz=step_hz, tau=tau, drift=drift, kp=kp, pole=1 / (2 * math.pi * tau),
                   cycle_ratio=cycle_ratio(tau, period), residual=residual_s,
                   edges_before=edges_before, edges_after=edges_after)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figures(result):
    return {
        "kp_hz_per_v":       result.kp,
        "kp_pole_hz":        result.pole,
        "kp_cycle_ratio":    result.cycle_ratio,
        "kp_f0_hz":          result.f0,
        "kp_step_hz":        result.step_hz,
        "kp_tau_s":          result.tau,
        "kp_drift_hz_per_s": result.drift,
        "kp_residual_s":     result.residual,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("wavefile", help="wrdata file written with wr_singlescale and wr_vecnames")
    parser.add_argument("--step-v", type=float, required=True, help="vprop step, V, signed")
    parser.add_argument("--step-at", type=float, required=True, help="middle of the step, s")
    parser.add_argument("--column", default="v(osc)", help="ring node")
    parser.add_argument("--level", type=float, help="edge threshold, V (halfway between extremes if not given)")
    parser.add_argument("--before", type=float, default=4e-9, help="fit window before the step, s")
    parser.add_argument("--after", type=float, help="fit window after the step, s (to the last edge if not given)")
    parser.add_argument("--period", type=float, default=REFERENCE_PERIOD, help="reference period, s")
    parser.add_argument("--cycles", help="write the cycle-by-cycle frequency to this file")
    args = parser.parse_args(argv)

    try:
        wave = read_waveform(args.wavefile)
        edges = ring_edges(wave, args.column, args.level)
        result = fit_step(edges, args.step_at, args.step_v, args.before, args.after, args.period)
    except MeasureError as error:
        print(f"stepfit: {error}", file=sys.stderr)
        return 1

    if args.cycles:
        middles, frequencies = cycle_frequencies(edges)
        rows = [f"{middle:.9e} {frequency:.9e}" for middle, frequency in zip(middles, frequencies)]
        with open(args.cycles, "w") as handle:
            handle.write("time frequency\n" + "\n".join(rows) + "\n")
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
