#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bbpd_offset.py   bang-bang detector offset over mismatch seeds
# ----------------------------------------------------------------------------
"""Offset of the BBPD's early output over named delvtrand seeds.

The offset is the fb-minus-ref skew at the bbpd pins at which early flips, so a
positive value means that fb may come that much late and still read as early.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nukmeasure import mismatch  # noqa: E402
from nukmeasure.spicerun import ERRORS, spiceinit  # noqa: E402

SUBCKT = "bbpd"
# +-10 ps about the paths' skew holds every flip met so far (-0.0 to -4.7 ps at the
# pins over 30 seeds at each corner), and 8 halvings close it to 0.08 ps. early has
# settled by 0.30 ns at ss: the flips of 16 seeds at ss and tt matched those of the
# earlier +-20 ps, 9-step, 0.45 ns runs to 1 fs, at about 60 % of their CPU.
WINDOW_PS = 10.0
STEPS = 8
STOP_NS = 0.30
MAX_GAP_PS = 0.1
OPERATING_POINT_FAILED = "operating point could not be simulated"
OPTIONS = ".option klu method=trap itl1=500 rshunt=1e10"
FALLBACKS = [("klu", OPTIONS), ("sparse", ".option method=trap itl1=500 rshunt=1e10"),
             ("shunt", ".option klu method=trap itl1=500 rshunt=1e9")]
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


# ---- deck ----------------------------------------------------------------------

def deck(header_text, netlist_path, window_ps=WINDOW_PS, steps=STEPS, stop_ns=STOP_NS):
    """One ngspice deck whose control block aligns the pins and then bisects the fb edge.

    The model bench's pfd_early threshold reuses it with its own window, steps and stop.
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

* ---- reference path as in the loop: input inverters, then the core's BUFx4 ------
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
Cw_refb  refb      0 {{1f*wscale}}
Cw_fb    fb        0 {{1f*wscale}}
Cw_dn    dn        0 {{1f*wscale}}
Cw_early early     0 {{1f*wscale}}
Cw_pfd   pfd_early 0 {{1f*wscale}}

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


# ---- runs ------------------------------------------------------------------------

def run_seed(header_text, netlist_text, folder, seed, sigma):
    """Offset in ps of one seed at the pins."""
    folder.mkdir(parents=True, exist_ok=True)
    mismatched, _ = apply_mismatch(netlist_text, seed, sigma)
    netlist_path = folder / "cells.spice"
    netlist_path.write_text(mismatched)
    spiceinit(folder)
    # KLU finds the operating point at ff cold but misses it for some seeds at tt, so such
    # a seed is run again with the default solver (twice the CPU), then with a 1 GOhm shunt.
    for solver, options in FALLBACKS:
        text = deck(header_text, netlist_path.resolve()).replace(OPTIONS, options, 1)
        (folder / "deck.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder),
                                   "OPENBLAS_NUM_THREADS": "1"})
        log = done.stdout + done.stderr
        (folder / f"run_{solver}.log").write_text(log)
        if OPERATING_POINT_FAILED not in log:
            break
    (folder / "run.log").write_text(log)
    bad = [match.group(0).strip() for match in ERRORS.finditer(log)]
    if done.returncode != 0 or bad:
        raise OffsetError(f"ngspice failed in {folder} (exit {done.returncode}): {bad[:2]}")
    if "failed!" in log:
        raise OffsetError(f"a measure failed in {folder}")
    rows = parse_probes(log)
    if len(rows) != STEPS + 2:
        raise OffsetError(f"{len(rows)} probes in {folder}, expected {STEPS + 2}")
    vdd = rows[0][4]
    pairs = [((fb_time - ref_time) * 1e12, level) for _, level, ref_time, fb_time, _, _ in rows]
    return find_flip(pairs, vdd)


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
    args = parser.parse_args(argv)

    for path in (args.header, *args.netlist):
        if not Path(path).is_file():
            sys.exit(f"bbpd_offset: no file {path}")
    if args.seeds < 1 or not args.sigma >= 0:
        sys.exit("bbpd_offset: seeds must be at least 1 and sigma not negative")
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
            offset = run_seed(header_text, netlist_text, Path(args.dir) / f"seed{seed:03d}", seed, args.sigma)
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
