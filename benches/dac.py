#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac.py   DAC fine steps over named mismatch seeds
# ----------------------------------------------------------------------------
"""Fine steps and re-centre steps of idac, nominal and over 30 named delvtrand seeds.

Each copy of idac runs in its own deck, the nominal one with the bias and
every seed with the nominal deck's nring, sinking into a source at the
summing node's operating voltage. One DC sweep walks the points (code, count).
The weight points give every copy's bit and unit weights, from which every
re-centre of the segment logic follows by superposition.

Under signoff the corner comes from $SIGNOFF_HEADER, the blocks from
$SIGNOFF_NETLIST and the run folder is $SIGNOFF_DIR.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nukmeasure import dacsteps, mismatch, spicerun  # noqa: E402
from nukmeasure.dacsteps import StepError, Weights, recentre_errors  # noqa: E402,F401

SUBCKT        = "idac"
BLOCKS        = ("bias", "idac")
SEEDS         = tuple(f"dac_s{index:02d}" for index in range(30))
SIGMA         = 0.020
NODE_DROP     = 0.30       # summing node below vdd, the ring's diode near 4.0 GHz
COARSE        = (0, 1020)
RECENTRED     = (1020,)
TOP           = (2039, 8)
START         = (1020, 4)  # first point of seed_weights, see points()
SUBSTEPS      = 40         # sweep steps a point
RAMP_EDGE     = 0.05       # a level holds this share of the interval at either end
SUPERPOSITION = 0.1        # LSB, largest miss of the weights at a measured point
DELVT         = re.compile(r"\s+delvtrand\s*=\s*\S+", re.I)


# ----------------------------------------------------------------------------
# Mismatch copies
# ----------------------------------------------------------------------------

def subckt_lines(text, name=SUBCKT):
    """Lines of .subckt name through its .ends."""
    lines = text.split("\n")
    try:
        first, last = mismatch.subckt_span(lines, name)
    except mismatch.MismatchError as error:
        raise StepError(str(error)) from error
    return lines[first:last + 1]


def without_subckt(text, name=SUBCKT):
    body = "\n".join(subckt_lines(text, name))
    return text.replace(body, "")


def mismatched_copy(lines, copy_name, seed_name, sigma=SIGMA):
    """The subckt renamed to copy_name with delvtrand on every transistor instance.

    seed_name None gives no offsets and keeps every m=. With a seed, a device with
    m=N becomes N devices, each with its own offset, since the kit gives every
    instance its own threshold whatever its size. Returns (text, instances).
    """
    lines = [DELVT.sub("", line) for line in lines]
    lines[0] = re.sub(rf"(?i)^(\s*\.subckt\s+){SUBCKT}\b", rf"\g<1>{copy_name}", lines[0])
    text = "\n".join(lines)
    try:
        if seed_name is None:
            instances = mismatch.instance_count(text, copy_name)
            if instances == 0:
                raise StepError(f".subckt {SUBCKT} holds no transistor")
            return text, instances
        text, values = mismatch.apply_mismatch(text, [copy_name], dacsteps.seed_key(seed_name), sigma)
    except mismatch.MismatchError as error:
        raise StepError(str(error)) from error
    return text, len(values)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def points():
    """(code, count) in the order the bench's deck visits them.

    The sweep starts at code 1020, because a seed at ff found no operating point
    at code 0, where the amplifier's input sits near vss.
    """
    order = []
    for code in COARSE[::-1]:
        order += [(code, count) for count in dacsteps.COUNTS]
        if code in RECENTRED:
            order += [(code - dacsteps.RECENTRE, 4), (code + dacsteps.RECENTRE, 4)]
    return list(dict.fromkeys(order + [TOP] + dacsteps.weight_points()))


def levels(code, count):
    bits = {f"vc{bit}": (code >> bit) & 1 for bit in range(11)}
    fine = {f"vf{unit}": int(unit < count) for unit in range(8)}
    return bits | fine


def sources(vdd, order=None):
    """Code and count sources, each a function of the swept point index idx.

    A level changes over the interval before its point, in the sweep's sub-steps,
    because the kit's devices converge badly after a step of a whole volt on a gate.
    """
    order = points() if order is None else order
    lines = []
    for name in [f"c{bit}" for bit in range(10, -1, -1)] + [f"f{unit}" for unit in range(7, -1, -1)]:
        values = [levels(code, count)[f"v{name}"] * vdd for code, count in order]
        pairs = [f"0, {values[0]:.6g}"]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                pairs.append(f"{index - 1 + RAMP_EDGE:.2f}, {values[index - 1]:.6g}, "
                             f"{index - RAMP_EDGE:.2f}, {values[index]:.6g}")
        pairs.append(f"{len(values) - 1}, {values[-1]:.6g}")
        lines.append(f"B{name:<7} {name} 0 V = pwl(v(idx), {', '.join(pairs)})")
    return lines


def deck(header_text, cells_path, vdd, nring=None, order=None):
    """One copy of idac (.subckt idac_copy) in the sweep; nring from the bias, or fixed."""
    order = points() if order is None else order
    codes = " ".join(f"c{bit}" for bit in range(10, -1, -1))
    fine = " ".join(f"f{unit}" for unit in range(7, -1, -1))
    if nring is None:
        reference = ["Vpd      pd  0 0", "Vfs      fs  0 0", "Xbias    vdd 0 pd fs nbias pbias nring vbp bias"]
    else:
        reference = [f"Vnring   nring 0 {nring:.10g}"]
    last = len(order) - 1
    return "\n".join([
        "dac fine steps over mismatch seeds",
        header_text.rstrip(),
        f".include {cells_path}",
        ".option klu rshunt=1e12 abstol=1e-10 vntol=1e-5 noopiter",
        "",
        "* ---- supply and reference ----",
        "Vdd      vdd 0 {vdd}",
        *reference,
        "",
        "* ---- code and count, set by the point index ----",
        "Vidx     idx 0 0",
        *sources(vdd, order),
        "",
        "* ---- device under test into the summing node ----",
        f"Xdac     vdd 0 nring {codes} {fine} out idac_copy",
        f"Vout     out 0 {{vdd-{NODE_DROP}}}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vidx 0 {last + 0.5 / SUBSTEPS:.4f} {1 / SUBSTEPS:.6g}",
        "let sunk = -i(vout)",
        "wrdata points.txt sunk v(nring)",
        ".endc",
        ".end",
        ""])


# ----------------------------------------------------------------------------
# Corner and run
# ----------------------------------------------------------------------------

def corner_setup(args, folder):
    """(header text, netlist text, vdd) under signoff or by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return header, netlist, float(os.environ["SIGNOFF_VDD"])
    extra = dict(item.split("=", 1) for item in args.param)
    header = spicerun.header(args.corner, extra)
    vdd = spicerun.corners()[args.corner]["vdd"]
    if args.vdd is not None:
        header = re.sub(r"(?m)^\.param vdd=\S+$", f".param vdd={args.vdd}", header)
        vdd = args.vdd
    if args.temp is not None:
        header = re.sub(r"(?m)^\.temp \S+$", f".temp {args.temp}", header)
    netlist = "".join((ROOT / "circuits" / f"{block}.spice").read_text() + "\n" for block in BLOCKS)
    return header, netlist, vdd


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_copy(header, cells_text, vdd, folder, nring=None, order=None):
    """({(code, count): current}, nring) of one copy, run in its own folder."""
    order = points() if order is None else order
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(cells_text)
    (folder / "deck.sp").write_text(deck(header, cells.resolve(), vdd, nring, order))
    spicerun.spiceinit(folder)
    table = folder / "points.txt"
    table.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = spicerun.failures(log, done.returncode)
    if bad:
        raise StepError(f"ngspice failed in {folder}: {bad[:2]}")
    if not table.is_file():
        raise StepError(f"ngspice wrote no {table}")
    found = dacsteps.read_points(table.read_text(), order, 2)
    return {key: values[0] for key, values in found.items()}, found[order[0]][1]


def run(header, netlist, vdd, folder, seeds=SEEDS, order=None):
    """({(code, count): currents of the nominal copy and each seed}, transistor instances in idac).

    The nominal copy runs with the bias, and the seeds take its nring as a fixed
    source, since the bias carries no mismatch and nring feeds gates only.
    """
    original = subckt_lines(netlist)
    others = without_subckt(netlist)
    text, devices = mismatched_copy(original, "idac_copy", None)
    nominal, nring = run_copy(header, others + "\n" + text + "\n", vdd, folder / "nominal", order=order)
    if not 0.1 < nring < vdd:
        raise StepError(f"nring at {nring:.4f} V")
    results = [nominal]
    for name in seeds:
        text, _ = mismatched_copy(original, "idac_copy", name)
        results.append(run_copy(header, text + "\n", vdd, folder / name, nring, order)[0])
    return {key: np.array([result[key] for result in results]) for key in nominal}, devices


def seed_weights(header_text, netlist_path, vdd, folder, seeds=SEEDS):
    """{seed name: Weights} of idac copies at one corner, one DC run a copy.

    header_text sets the corner (models, .temp, vdd and the corner parameters) and
    netlist_path is a file holding .subckt bias and .subckt idac. The nominal copy
    runs with the bias in folder/nominal and gives nring and the LSB; each named
    seed (dac_s00 to dac_s29 are the bench's) runs in folder/NAME with the same
    delvtrand draw as the bench. A name of None in seeds gives the nominal copy
    under the key None. The current of a copy at coarse code c and count n is
    lsb_a * weights.current_lsb(c, n), with every weight in the nominal LSB, and
    dacsteps.recentre_errors(weights) lists its re-centres. The sum holds as far as
    the DAC bench's superposition_miss_lsb says at that corner. Raises StepError on
    any failed or incomplete run.
    """
    named = [name for name in seeds if name is not None]
    if not Path(netlist_path).is_file():
        raise StepError(f"no netlist {netlist_path}")
    order = [START] + dacsteps.weight_points()
    found, _ = run(header_text, Path(netlist_path).read_text(), vdd, Path(folder), named, order)
    unit = dacsteps.lsb(found)
    table = {name: dacsteps.weights(found, index + 1, unit) for index, name in enumerate(named)}
    if None in seeds:
        table[None] = dacsteps.weights(found, 0, unit)
    return table


def superposition_error(found, table):
    """Largest |measured - weights' current| over every point and copy, in nominal LSB."""
    unit = table[0].lsb_a
    return max(abs(values[copy] / unit - weights.current_lsb(code, count))
               for (code, count), values in found.items() for copy, weights in enumerate(table))


def carry_lines(table, names=SEEDS):
    """Per carry bit, the nominal copy's and the seeds' worst re-centre errors, and the overall worst."""
    moves = [recentre_errors(weights) for weights in table]
    lines = []
    for bit in range(dacsteps.CODE_BITS):
        nominal = [move for move in moves[0] if dacsteps.carry_bit(move[0], move[1]) == bit]
        if not nominal:
            continue
        worst = [dacsteps.worst_recentre([move for move in seed if dacsteps.carry_bit(move[0], move[1]) == bit])
                 for seed in moves[1:]]
        index = max(range(len(worst)), key=lambda number: abs(worst[number][2]))
        coarse, direction, error = worst[index]
        lines.append(f"note: carry into bit {bit:2d}  nominal {dacsteps.worst_recentre(nominal)[2]:+8.3f} LSB"
                     f"  seeds {error:+8.3f} LSB ({names[index]}, coarse {coarse} {'up' if direction > 0 else 'down'})")
    worst_seed = max(abs(dacsteps.worst_recentre(seed)[2]) for seed in moves[1:])
    return lines, abs(dacsteps.worst_recentre(moves[0])[2]), worst_seed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/dac/CORNER, or $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE after the corner's")
    args = parser.parse_args(argv)
    known = spicerun.corners()
    if not os.environ.get("SIGNOFF_HEADER") and args.corner not in known:
        sys.exit(f"dac: no corner {args.corner!r}, the corners are {', '.join(known)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build/dac" / args.corner).resolve()

    start, wall = child_cpu(), time.time()
    header, netlist, vdd = corner_setup(args, folder)
    try:
        found, devices = run(header, netlist, vdd, folder)
        unit = dacsteps.lsb(found)
        errors = dacsteps.step_errors(found, COARSE, unit)
        fine = dacsteps.fine_steps(found, COARSE)
        full_scale = (dacsteps.current(found, *TOP)[0] - dacsteps.current(found, 0, 0)[0]) / sum(TOP)
        table = [dacsteps.weights(found, copy, unit) for copy in range(len(SEEDS) + 1)]
        superposed = superposition_error(found, table)
        carries, nominal_recentre, worst_recentre = carry_lines(table)
        measured = (dacsteps.recentre_steps(found, RECENTRED) - unit) / unit
    except StepError as error:
        sys.exit(f"dac: {error}")

    print(f"note: {devices} transistor instances in idac, delvtrand sigma {SIGMA * 1e3:g} mV on each in every seed")
    print(f"note: summing node held at vdd - {NODE_DROP} V, coarse codes {', '.join(map(str, COARSE))}")
    print(f"note: weights against every measured point, largest difference {superposed:.3g} LSB")
    print(f"lsb_na = {unit * 1e9:.4f}")
    print(f"fine_unit_ratio = {fine[0].mean() / unit:.4f}")
    print(f"mean_lsb_ratio = {full_scale / unit:.4f}")
    print(f"full_scale_ua = {dacsteps.current(found, *TOP)[0] * 1e6:.3f}")
    print(f"zero_code_lsb = {dacsteps.current(found, 0, 0)[0] / unit:.4f}")
    print(f"nominal_fine_step_error_lsb = {errors[0].max():.4f}")
    for index, name in enumerate(SEEDS):
        coarse, direction, error = dacsteps.worst_recentre(recentre_errors(table[index + 1]))
        print(f"note: {name} worst fine step {fine[index + 1].ravel()[np.argmax(errors[index + 1])] / unit:.3f} LSB,"
              f" worst re-centre {error:+.2f} LSB at coarse {coarse} {'up' if direction > 0 else 'down'}")
        print(f"fine_step_error_lsb = {errors[index + 1].max():.4f}")
    print("note: re-centre errors by the highest coarse bit that changes, every coarse code, from the weights")
    for line in carries:
        print(line)
    print(f"note: measured re-centres at {', '.join(map(str, RECENTRED))}: nominal {', '.join(f'{value:+.3f}' for value in measured[0])} LSB,"
          f" seeds {measured[1:].min():+.3f} to {measured[1:].max():+.3f} LSB")
    print(f"recentre_measured_worst_lsb = {dacsteps.worst(np.abs(measured[1:])):.3f}")
    print(f"superposition_miss_lsb = {superposed:.3f}")
    if superposed > SUPERPOSITION:
        print(f"note: the weights miss a measured point by more than {SUPERPOSITION} LSB, so the carry lines are"
              " estimates and recentre_error_worst_lsb is not given")
    else:
        print(f"nominal_recentre_error_lsb = {nominal_recentre:.3f}")
        print(f"recentre_error_worst_lsb = {worst_recentre:.3f}")
    print(f"fine_step_error_worst_lsb = {dacsteps.worst(errors[1:]):.4f}")
    print(f"note: {child_cpu() - start:.1f} s of CPU, {time.time() - wall:.1f} s of wall time")


if __name__ == "__main__":
    main()
