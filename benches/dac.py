#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac.py   DAC fine steps over named mismatch seeds
# ----------------------------------------------------------------------------
"""Fine-segment steps of idac, nominal and over 30 named delvtrand seeds.

Each copy of idac runs in its own deck, the nominal one with the bias and
every seed with the nominal deck's nring, sinking into a source at the
summing node's operating voltage. One DC sweep walks the points (code, count).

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
from nukmeasure import dacsteps, spicerun  # noqa: E402
from nukmeasure.dacsteps import StepError  # noqa: E402

SUBCKT      = "idac"
BLOCKS      = ("bias", "idac")
SEEDS       = tuple(f"dac_s{index:02d}" for index in range(30))
SIGMA       = 0.020
NODE_DROP   = 0.30       # summing node below vdd, the ring's diode near 4.0 GHz
COARSE      = (3, 1020, 1350, 2039)
RECENTRED   = (1020, 1350)
EXTRA       = ((0, 0), (1, 0))
SUBSTEPS    = 10         # sweep steps a point
RAMP_EDGE   = 0.05       # a level holds this share of the interval at either end
DEVICE      = re.compile(r"^\s*N\S*\s", re.I)
COMMENT     = re.compile(r"\s[$;]|\s//")
DELVT       = re.compile(r"\s+delvtrand\s*=\s*\S+", re.I)


# ----------------------------------------------------------------------------
# Mismatch copies
# ----------------------------------------------------------------------------

def subckt_lines(text, name=SUBCKT):
    """Lines of .subckt name through its .ends."""
    lines = text.split("\n")
    starts = [i for i, line in enumerate(lines) if re.match(rf"(?i)^\s*\.subckt\s+{re.escape(name)}\s", line)]
    if len(starts) != 1:
        raise StepError(f"expected one .subckt {name}, found {len(starts)}")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)^\s*\.ends\b", lines[end]):
            return lines[starts[0]:end + 1]
        if re.match(r"(?i)^\s*\.subckt\s", lines[end]):
            break
    raise StepError(f".subckt {name} has no .ends")


def without_subckt(text, name=SUBCKT):
    body = "\n".join(subckt_lines(text, name))
    return text.replace(body, "")


def device_ends(lines):
    """Index of the last line of every transistor statement, continuations included."""
    ends = []
    for index, line in enumerate(lines):
        if DEVICE.match(line):
            end = index
            while end + 1 < len(lines) and lines[end + 1].lstrip().startswith("+"):
                end += 1
            ends.append(end)
    return ends


def mismatched_copy(lines, copy_name, seed_name, sigma=SIGMA):
    """The subckt renamed to copy_name with delvtrand on every transistor; seed_name None gives none."""
    lines = [DELVT.sub("", line) for line in lines]
    lines[0] = re.sub(rf"(?i)^(\s*\.subckt\s+){SUBCKT}\b", rf"\g<1>{copy_name}", lines[0])
    ends = device_ends(lines)
    if not ends:
        raise StepError(f".subckt {SUBCKT} holds no transistor")
    if seed_name is not None:
        values = np.random.default_rng(dacsteps.seed_key(seed_name)).normal(0.0, sigma, len(ends))
        for end, value in zip(ends, values):
            match = COMMENT.search(lines[end])
            body, comment = (lines[end][:match.start()], lines[end][match.start():]) if match else (lines[end], "")
            lines[end] = f"{body.rstrip()} delvtrand={value:.6g}{comment}"
    return "\n".join(lines), len(ends)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def points():
    """(code, count) in the order the deck visits them."""
    order = list(EXTRA)
    for code in COARSE:
        order += [(code, count) for count in dacsteps.COUNTS]
        if code in RECENTRED:
            order += [(code - dacsteps.RECENTRE, 4), (code + dacsteps.RECENTRE, 4)]
    return list(dict.fromkeys(order))


def levels(code, count):
    bits = {f"vc{bit}": (code >> bit) & 1 for bit in range(11)}
    fine = {f"vf{unit}": int(unit < count) for unit in range(8)}
    return bits | fine


def sources(vdd):
    """Code and count sources, each a function of the swept point index idx.

    A level changes over the interval before its point, in the sweep's sub-steps,
    because the kit's devices converge badly after a step of a whole volt on a gate.
    """
    order = points()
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


def deck(header_text, cells_path, vdd, nring=None):
    """One copy of idac (.subckt idac_copy) in the sweep; nring from the bias, or fixed."""
    codes = " ".join(f"c{bit}" for bit in range(10, -1, -1))
    fine = " ".join(f"f{unit}" for unit in range(7, -1, -1))
    if nring is None:
        reference = ["Vpd      pd  0 0", "Vfs      fs  0 0", "Xbias    vdd 0 pd fs nbias pbias nring vbp bias"]
    else:
        reference = [f"Vnring   nring 0 {nring:.10g}"]
    last = len(points()) - 1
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
        *sources(vdd),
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


def run_copy(header, cells_text, vdd, folder, nring=None):
    """({(code, count): current}, nring) of one copy, run in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells.spice"
    cells.write_text(cells_text)
    (folder / "deck.sp").write_text(deck(header, cells.resolve(), vdd, nring))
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
    found = dacsteps.read_points(table.read_text(), points(), 2)
    return {key: values[0] for key, values in found.items()}, found[points()[0]][1]


def run(header, netlist, vdd, folder, seeds=SEEDS):
    """({(code, count): currents of the nominal copy and each seed}, transistors in idac).

    The nominal copy runs with the bias, and the seeds take its nring as a fixed
    source, since the bias carries no mismatch and nring feeds gates only.
    """
    original = subckt_lines(netlist)
    others = without_subckt(netlist)
    text, devices = mismatched_copy(original, "idac_copy", None)
    nominal, nring = run_copy(header, others + "\n" + text + "\n", vdd, folder / "nominal")
    if not 0.1 < nring < vdd:
        raise StepError(f"nring at {nring:.4f} V")
    results = [nominal]
    for name in seeds:
        text, _ = mismatched_copy(original, "idac_copy", name)
        results.append(run_copy(header, text + "\n", vdd, folder / name, nring)[0])
    return {key: np.array([result[key] for result in results]) for key in nominal}, devices


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/dac/CORNER, or $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE after the corner's")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build/dac" / args.corner).resolve()

    start, wall = child_cpu(), time.time()
    header, netlist, vdd = corner_setup(args, folder)
    try:
        found, devices = run(header, netlist, vdd, folder)
        unit = dacsteps.lsb(found)
        errors = dacsteps.step_errors(found, COARSE, unit)
        fine = dacsteps.fine_steps(found, COARSE)
        recentre = np.abs(dacsteps.recentre_steps(found, COARSE) - unit) / unit
        full_scale = (dacsteps.current(found, 2039, 8)[0] - dacsteps.current(found, 3, 0)[0]) / (2039 + 8 - 3)
    except StepError as error:
        sys.exit(f"dac: {error}")

    print(f"note: {devices} transistors in idac, delvtrand sigma {SIGMA * 1e3:g} mV on each in every seed")
    print(f"note: summing node held at vdd - {NODE_DROP} V, coarse codes {', '.join(map(str, COARSE))}")
    print(f"lsb_na = {unit * 1e9:.4f}")
    print(f"fine_unit_ratio = {fine[0].mean() / unit:.4f}")
    print(f"mean_lsb_ratio = {full_scale / unit:.4f}")
    print(f"full_scale_ua = {dacsteps.current(found, 2039, 8)[0] * 1e6:.3f}")
    print(f"zero_code_lsb = {dacsteps.current(found, 0, 0)[0] / unit:.4f}")
    print(f"nominal_fine_step_error_lsb = {errors[0].max():.4f}")
    for index, name in enumerate(SEEDS):
        print(f"note: {name} worst fine step {fine[index + 1].ravel()[np.argmax(errors[index + 1])] / unit:.3f} LSB,"
              f" re-centre worst error {recentre[index + 1].max():.2f} LSB")
        print(f"fine_step_error_lsb = {errors[index + 1].max():.4f}")
    print(f"recentre_error_worst_lsb = {recentre[1:].max():.3f}")
    print(f"fine_step_error_worst_lsb = {dacsteps.worst(errors[1:]):.4f}")
    print(f"note: {child_cpu() - start:.1f} s of CPU, {time.time() - wall:.1f} s of wall time")


if __name__ == "__main__":
    main()
