#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bbpd_offset.py   bang-bang detector offset over mismatch seeds
# ----------------------------------------------------------------------------
"""Offset of the BBPD's early output over named delvtrand seeds.

The offset is the fb-minus-ref skew at the bbpd pins at which early flips, so a
positive value means that fb may come that much late and still read as early. Each
seed is found in one transient whose fb skew grows by a fixed step every reference
cycle, and the flip is read between the last cycle that leaves early high and the
first that leaves it low.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nukmeasure import edges, mismatch  # noqa: E402
from nukmeasure.spicerun import ERRORS, spiceinit  # noqa: E402

SUBCKT = "bbpd"

# ---- sweep ---------------------------------------------------------------------
# fb's source skew runs from 10 ps ahead of the paths' skew to 1 ps behind it, 0.2 ps a
# reference cycle of 150 ps. Past the first edge the pins see about -9 to +2 ps at tt
# and ff and -8 to +3 ps at ss, because the reference path is slower at 150 ps cycles
# than on a lone edge. This holds every flip met so far (-0.0 to -4.6 ps over 30 seeds
# at each corner). Against 0.1 ps a cycle, 0.05 ps moved the flip of seed 1 by 0.02 ps
# at tt and ss, 0.2 ps by 0.05 ps at tt, and a 300 ps period by 0.03 ps. The 1 ps step
# limit is the bisection's: on 200 ps cycles 0.5 ps moved the flip by 0.04 ps, 2 ps by
# 0.05 ps and 3 ps by 0.2 ps, and 5 ps aborts in the latch's regeneration. Every cycle
# of the sweep gives one decision, so a seed costs more than a bisection of short runs.
SWEEP_LOW_PS    = -10.0
SWEEP_HIGH_PS   = 1.0
SWEEP_STEP_PS   = 0.2
SWEEP_PERIOD_PS = 150.0
STEP_LIMIT_PS   = 1.0
RAMP_PS         = 50.0
FIRST_EDGE_PS   = 150.0
ALIGN_STOP_PS   = 350.0
TAIL_PS         = 200.0
MIN_SIDE = 3
LEVEL_HIGH, LEVEL_LOW = 0.8, 0.2

# ---- bisection -------------------------------------------------------------------
# The model bench's pfd_early threshold still bisects, one short run a probe from an
# operating point. 8 halvings of +-10 ps close the bracket to 0.08 ps.
WINDOW_PS = 10.0
STEPS = 8
STOP_NS = 0.30
MAX_GAP_PS = 0.1
PROBE = re.compile(r"^probe((?:\s+\S+){6})\s*$", re.M)


class OffsetError(Exception):
    pass


# ---- mismatch rewrite --------------------------------------------------------

def apply_mismatch(text, seed, sigma, name=SUBCKT):
    """Netlist text with a fresh delvtrand on every transistor of .subckt name; returns (text, values)."""
    try:
        return mismatch.apply_mismatch(text, [name], seed, sigma)
    except mismatch.MismatchError as error:
        raise OffsetError(str(error)) from error


# ---- flip from probes ----------------------------------------------------------

def find_flip(probes, vdd, max_gap_ps=MAX_GAP_PS):
    """Skew in ps where early flips, from (skew_ps, early_volts) pairs.

    early is high for negative skew (fb leads). Every high probe must lie below every
    low one, and the closest pair must be within max_gap_ps.
    """
    if not probes:
        raise OffsetError("no probe")
    high, low = [], []
    for skew, level in probes:
        if not (np.isfinite(skew) and np.isfinite(level)):
            raise OffsetError(f"probe at {skew} ps is not a number")
        if level > 0.8 * vdd:
            high.append(skew)
        elif level < 0.2 * vdd:
            low.append(skew)
        else:
            raise OffsetError(f"early unresolved ({level:.3f} V) at skew {skew:.3f} ps")
    if not high or not low:
        raise OffsetError("early never flipped inside the window")
    edge_high, edge_low = max(high), min(low)
    if edge_high >= edge_low:
        raise OffsetError(f"early not monotonic in skew (high at {edge_high:.3f} ps, low at {edge_low:.3f} ps)")
    if edge_low - edge_high > max_gap_ps:
        raise OffsetError(f"flip bracket {edge_high:.3f} to {edge_low:.3f} ps is wider than {max_gap_ps} ps")
    return 0.5 * (edge_high + edge_low)


def parse_probes(log, stop_ns=STOP_NS):
    """(skew_ps, early, ref_time, fb_time, vdd, end_time) tuples printed by the deck."""
    rows = []
    for match in PROBE.finditer(log):
        try:
            row = tuple(float(field) for field in match.group(1).split())
        except ValueError as error:
            raise OffsetError(f"garbled probe line: {match.group(0)!r}") from error
        if row[5] < stop_ns * 1e-9 * (1 - 1e-6):
            raise OffsetError(f"transient stopped at {row[5] * 1e9:.3f} ns of {stop_ns} ns")
        rows.append(row)
    return rows


# ---- flip from a sweep -----------------------------------------------------------

def sweep_cycles(time, ref, fb, early, vdd):
    """(skew_ps, early_volts) of every reference edge but the last, from a swept run.

    The skew is fb's rising edge less ref's at vdd/2, and early is read at the next
    reference edge, so the last edge only closes the cycle before it.
    """
    arrays = [np.asarray(values, dtype=float) for values in (time, ref, fb, early)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise OffsetError("sweep waveforms differ in length or are empty")
    if not all(np.isfinite(array).all() for array in arrays) or not (np.isfinite(vdd) and vdd > 0):
        raise OffsetError("sweep waveform holds a value that is not a number")
    time, ref, fb, early = arrays
    if np.any(np.diff(time) < 0):
        raise OffsetError("sweep time runs backwards")

    ref_edges = edges.rising_edges(time, ref, vdd / 2)
    fb_edges = edges.rising_edges(time, fb, vdd / 2)
    if ref_edges.size < 2:
        raise OffsetError(f"{ref_edges.size} reference edges in the sweep")
    try:
        paired, counts, skews = edges.pair_edges(ref_edges, fb_edges, ref_edges[0], ref_edges[-1])
    except edges.MeasureError as error:
        raise OffsetError(str(error)) from error
    if paired.size != ref_edges.size - 1:
        raise OffsetError(f"{paired.size} of {ref_edges.size - 1} reference cycles paired in the sweep")
    if np.any(counts != 1):
        index = int(np.flatnonzero(counts != 1)[0])
        raise OffsetError(f"{counts[index]} fb edges within half a cycle of ref at {paired[index] * 1e9:.4f} ns")
    levels = np.interp(ref_edges[1:], time, early)
    return [(float(skew) * 1e12, float(level)) for skew, level in zip(skews, levels)]


def sweep_flip(cycles, vdd, max_gap_ps=1.5 * SWEEP_STEP_PS, min_side=MIN_SIDE):
    """Skew in ps where early flips, from the (skew_ps, early_volts) cycles of one sweep.

    The skew must move one way over the sweep and early must change exactly once, from
    high to low when the skew grows (fb falls behind) or from low to high when it shrinks.
    """
    if len(cycles) < 2 * min_side:
        raise OffsetError(f"{len(cycles)} cycles in the sweep, fewer than {2 * min_side}")
    skews = np.array([skew for skew, _ in cycles], dtype=float)
    levels = np.array([level for _, level in cycles], dtype=float)
    if not (np.isfinite(skews).all() and np.isfinite(levels).all()):
        raise OffsetError("sweep cycle that is not a number")
    unresolved = np.flatnonzero((levels <= LEVEL_HIGH * vdd) & (levels >= LEVEL_LOW * vdd))
    if unresolved.size:
        index = unresolved[0]
        raise OffsetError(f"early unresolved ({levels[index]:.3f} V) at skew {skews[index]:.3f} ps")

    steps = np.diff(skews)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise OffsetError("skew does not move one way over the sweep")
    rising = steps[0] > 0
    high = levels > LEVEL_HIGH * vdd
    changes = np.flatnonzero(high[1:] != high[:-1])
    if changes.size == 0:
        raise OffsetError(f"early never flipped over the sweep ({skews[0]:.3f} to {skews[-1]:.3f} ps)")
    if changes.size > 1:
        raise OffsetError(f"early flipped {changes.size} times over the sweep, first at {skews[changes[0]]:.3f} ps")

    index = changes[0]
    before, after = skews[index], skews[index + 1]
    if high[index] != rising:
        raise OffsetError(f"early high with fb behind ref (flip at {before:.3f} to {after:.3f} ps)")
    if index + 1 < min_side or len(cycles) - index - 1 < min_side:
        raise OffsetError(f"flip at {before:.3f} ps lies within {min_side} cycles of the sweep's end")
    if abs(after - before) > max_gap_ps:
        raise OffsetError(f"flip bracket {before:.3f} to {after:.3f} ps is wider than {max_gap_ps} ps")
    return 0.5 * (before + after)


# ---- deck ----------------------------------------------------------------------

CIRCUIT = """* ---- reference path as in the loop: input inverters, then the core's BUFx4 ------
Rref     refpulse refsrc 2k
Cref     refsrc 0 10f
Xrefin1  0 vdd refsrc refn    INVx2_ASAP7_75t_R
Xrefin2  0 vdd refn   ref_clk INVx4_ASAP7_75t_R
Xrefbuf  0 vdd ref_clk refb   BUFx4_ASAP7_75t_R

* ---- feedback path: divcnt's output NAND, its rising input from a kit gate ------
* The retiming flip-flop's QN falls to raise fb; the falling-edge side (nn) is high then.
Xfbff    0 vdd fbpulse pn     INVx1_ASAP7_75t_R
Xfbout   0 vdd pn vdd fb      NAND2x1_ASAP7_75t_R

* ---- detector with the loads of refb and fb in the core --------------------------
* The PFD's clock pins are its measured input capacitance (0.46 fF at tt), not the
* kit flip-flops: these cost five times the CPU of the rest of the deck and moved
* the flip by 0.08 ps at tt. The capacitors stand for gate charge, so they do not
* take cscale.
Xdut     vdd 0 refb fb dn early pfd_early bbpd
Cpfd_ref refb      0 0.46f
Cpfd_fb  fb        0 0.46f
Xdndrv   0 vdd dnsrc dn       INVx1_ASAP7_75t_R
Xearly   0 vdd early     early_b INVx1_ASAP7_75t_R
Xpfdout  0 vdd pfd_early pfd_b   INVx1_ASAP7_75t_R
Cw_refb  refb      0 {1f*wscale}
Cw_fb    fb        0 {1f*wscale}
Cw_dn    dn        0 {1f*wscale}
Cw_early early     0 {1f*wscale}
Cw_pfd   pfd_early 0 {1f*wscale}
"""


def deck(header_text, netlist_path, window_ps=WINDOW_PS, steps=STEPS, stop_ns=STOP_NS):
    """One ngspice deck whose control block aligns the pins and then bisects the fb edge.

    The model bench's pfd_early threshold bisects with it, with its own window, steps and stop.
    """
    return f"""bbpd offset probe
{header_text.rstrip()}
.include {netlist_path}
.param skew=0
* The kit flip-flop's operating point at -40 C converges only with more
* iterations and a 10 GOhm shunt on every node.
.option klu method=trap itl1=500 rshunt=1e10

* ---- supply and sources -------------------------------------------------------
Vdd      vdd    0 {{vdd}}
Vrefsrc  refpulse 0 pulse(0 {{vdd}} 50p 15p 15p 1.985n 4n)
Vfbsrc   fbpulse  0 pulse(0 {{vdd}} {{50p+skew}} 15p 15p 1.985n 4n)
Vdnsrc   dnsrc  0 {{vdd}}

{CIRCUIT}
* Control vectors are made before the first analysis so that they live in the
* const plot and survive each reset. The first run at zero source skew finds the
* skew of the two paths, and the window is centred on it.
.control
let low = 0
let high = 0
let centre = 0
let step = 0
let mid = 0
let level = 0
let finish = 0
let supply = 0
let half = 0
tran 1p {stop_ns}n
let supply = v(vdd)[0]
let half = supply / 2
meas tran talign_ref when v(refb)=$&half rise=1 > /dev/null
meas tran talign_fb when v(fb)=$&half rise=1 > /dev/null
let centre = (talign_ref - talign_fb) * 1e12
let low = centre - {window_ps}
let high = centre + {window_ps}
echo align $&centre
while step < {steps + 2}
  if step = 0
    let mid = low
  end
  if step = 1
    let mid = high
  end
  if step > 1
    let mid = (low + high) / 2
  end
  let skew_s = mid * 1e-12
  alterparam skew = $&skew_s
  reset
  * Steps of 2 ps abort at -40 C on the input edge, so the step is held to 1 ps.
  tran 1p {stop_ns}n
  meas tran tref when v(refb)=$&half rise=1 > /dev/null
  meas tran tfb when v(fb)=$&half rise=1 > /dev/null
  let level = v(early)[length(v(early)) - 1]
  let finish = time[length(time) - 1]
  echo probe $&mid $&level $&tref $&tfb $&supply $&finish
  if step > 1
    if level > supply / 2
      let low = mid
    else
      let high = mid
    end
  end
  let step = step + 1
end
.endc
.end
"""


@dataclass(frozen=True)
class Sweep:
    """Source skew span about the paths' skew, skew step a cycle and reference period."""

    low_ps: float = SWEEP_LOW_PS
    high_ps: float = SWEEP_HIGH_PS
    step_ps: float = SWEEP_STEP_PS
    period_ps: float = SWEEP_PERIOD_PS

    def edges(self):
        """Reference edges: one a skew step, and one more that closes the last cycle."""
        return int(round((self.high_ps - self.low_ps) / self.step_ps)) + 2

    def stop_ps(self):
        return FIRST_EDGE_PS + (self.edges() - 1) * self.period_ps + TAIL_PS


def sweep_deck(header_text, netlist_path, sweep=Sweep()):
    """One ngspice deck that aligns the pins on one edge and then sweeps fb's skew through the flip."""
    low_ps, step_ps, period_ps = sweep.low_ps, sweep.step_ps, sweep.period_ps
    width_ps = period_ps / 2 - 15
    stop_ps = sweep.stop_ps()
    return f"""bbpd offset sweep
{header_text.rstrip()}
.include {netlist_path}
.param start=0 step=0
.option klu method=trap rshunt=1e10

* ---- supply and sources -------------------------------------------------------
* Both runs start from a supply ramp under uic, because some seeds at ff have no
* operating point under any solver. fb's period is longer than ref's by the skew
* step, so its skew grows by one step every cycle.
Vdd      vdd    0 pwl(0 0 {RAMP_PS:g}p {{vdd}})
Vrefsrc  refpulse 0 pulse(0 {{vdd}} {FIRST_EDGE_PS:g}p 15p 15p {width_ps:g}p {period_ps:g}p)
Vfbsrc   fbpulse  0 pulse(0 {{vdd}} {{{FIRST_EDGE_PS:g}p+start}} 15p 15p {width_ps:g}p {{{period_ps:g}p+step}})
Vdnsrc   dnsrc  0 {{vdd}}

{CIRCUIT}
* Control vectors are made before the first analysis so that they live in the
* const plot and survive the reset. The first edge at zero source skew finds the
* skew of the two paths, and the sweep starts {-low_ps:g} ps ahead of it.
.control
set wr_singlescale
set wr_vecnames
let half = 0
let begin = 0
tran 1p {ALIGN_STOP_PS:g}p uic
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran talign_ref when v(refb)=$&half rise=1 td={FIRST_EDGE_PS:g}p > /dev/null
meas tran talign_fb when v(fb)=$&half rise=1 td={FIRST_EDGE_PS:g}p > /dev/null
let begin = talign_ref - talign_fb + ({low_ps:g}e-12)
echo sweep start $&begin
alterparam start = $&begin
alterparam step = {step_ps:g}e-12
reset
tran 1p {stop_ps:g}p 0 {STEP_LIMIT_PS:g}p uic
wrdata wave.txt v(refb) v(fb) v(early) v(vdd)
.endc
.end
"""


# ---- runs ------------------------------------------------------------------------

def run_seed(header_text, netlist_text, folder, seed, sigma, sweep=Sweep()):
    """Offset in ps of one seed at the pins."""
    folder.mkdir(parents=True, exist_ok=True)
    mismatched, _ = apply_mismatch(netlist_text, seed, sigma)
    netlist_path = folder / "cells.spice"
    netlist_path.write_text(mismatched)
    spiceinit(folder)
    (folder / "deck.sp").write_text(sweep_deck(header_text, netlist_path.resolve(), sweep))
    wave_path = folder / "wave.txt"
    wave_path.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [match.group(0).strip() for match in ERRORS.finditer(log)]
    if done.returncode != 0 or bad:
        raise OffsetError(f"ngspice failed in {folder} (exit {done.returncode}): {bad[:2]}")
    if "failed!" in log:
        raise OffsetError(f"a measure failed in {folder}")
    return read_sweep(wave_path, sweep)


def read_sweep(path, sweep=Sweep()):
    """Offset in ps from the waveform file of one sweep deck."""
    try:
        wave = edges.read_waveform(path)
        columns = [wave[name] for name in ("v(refb)", "v(fb)", "v(early)", "v(vdd)")]
    except edges.MeasureError as error:
        raise OffsetError(str(error)) from error
    time = wave.time
    stop = sweep.stop_ps() * 1e-12
    if time[-1] < stop * (1 - 1e-6):
        raise OffsetError(f"sweep stopped at {time[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")

    # the supply ramp and the settling before the first edge are left out
    kept = time >= FIRST_EDGE_PS * 1e-12
    ref, fb, early, supply = (column[kept] for column in columns)
    vdd = supply[-1]
    count = edges.rising_edges(time[kept], ref, vdd / 2).size
    if count != sweep.edges():
        raise OffsetError(f"{count} reference edges in {path}, expected {sweep.edges()}")
    return sweep_flip(sweep_cycles(time[kept], ref, fb, early, vdd), vdd, 1.5 * sweep.step_ps)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", required=True, help="corner header: models, .temp, .param lines")
    parser.add_argument("--netlist", required=True, action="append",
                        help=".subckt bbpd, pfd and the kit cells of both paths (may be repeated)")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--sigma", type=float, default=0.02, help="delvtrand sigma in volts")
    parser.add_argument("--seed-base", type=int, default=1)
    parser.add_argument("--step-ps", type=float, default=SWEEP_STEP_PS, help="skew step a reference cycle")
    args = parser.parse_args(argv)

    for path in (args.header, *args.netlist):
        if not Path(path).is_file():
            sys.exit(f"bbpd_offset: no file {path}")
    if args.seeds < 1 or not args.sigma >= 0 or not 0 < args.step_ps <= 1:
        sys.exit("bbpd_offset: seeds must be at least 1, sigma not negative and the step within 0 to 1 ps")
    sweep = Sweep(step_ps=args.step_ps)
    header_text = Path(args.header).read_text()
    netlist_text = "\n".join(Path(path).read_text() for path in args.netlist)
    try:
        apply_mismatch(netlist_text, args.seed_base, args.sigma)
    except OffsetError as error:
        sys.exit(f"bbpd_offset: {error}")

    print("note: delvtrand on every transistor of .subckt bbpd, none inside kit cells")
    print(f"note: sigma {args.sigma * 1e3:g} mV, seeds {args.seed_base} to {args.seed_base + args.seeds - 1}")
    offsets, failures = [], 0
    for index in range(args.seeds):
        seed = args.seed_base + index
        start = child_cpu()
        try:
            offset = run_seed(header_text, netlist_text, Path(args.dir) / f"seed{seed:03d}", seed, args.sigma, sweep)
        except OffsetError as error:
            print(f"note: seed {seed} failed: {error}")
            failures += 1
            continue
        offsets.append(offset)
        print(f"note: seed {seed} took {child_cpu() - start:.1f} s of CPU")
        print(f"offset_ps = {offset:.3f}", flush=True)

    if failures:
        sys.exit(f"bbpd_offset: {failures} of {args.seeds} seeds failed")
    print(f"offset_worst_ps = {max(abs(value) for value in offsets):.3f}")


if __name__ == "__main__":
    main()
