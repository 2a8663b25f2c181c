#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# buffer.py   output duty of ring and outbuf over mismatch seeds
# ----------------------------------------------------------------------------
"""Duty cycle at clk_out with the ring at 4.0 GHz, over named delvtrand seeds.

Under signoff the corner comes from $SIGNOFF_HEADER, the blocks from $SIGNOFF_NETLIST
and the run folder is $SIGNOFF_DIR. By hand the same decks are built from circuits/
and the corner's header.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nukmeasure import mismatch, spicerun  # noqa: E402
from nukmeasure.duty import DutyError, wrdata_duty  # noqa: E402

BLOCKS      = ["bias", "ring", "div2", "outbuf"]
MISMATCHED  = ["ring", "outbuf"]
KIT_CELL    = re.compile(r"\b(\w+_ASAP7_75t_R)\b")

TARGET_HZ   = 4.0e9
TOLERANCE   = 0.002     # of the target, for the nominal setting
SEARCH_RUNS = 7
# The ideal DAC current sets the frequency within the band. ff needs a lower band,
# because band 8 alone runs the ring above 4.0 GHz there.
BANDS       = {"tt": 8, "ss": 8, "ff": 4}
SEARCH_STOP = 3.0e-9
SEARCH_FROM = 1.0e-9
ENABLE_AT   = 0.1e-9    # en rises after the supply ramp, as the logic raises it after reset
STATE_STOP  = 6.0e-9
STATE_SPAN  = 5e-12     # the nominal run keeps only its last points, whose final one is the seeds' start
SETTLE      = 0.4e-9    # after the start from the nominal state
SEED_SETTLE = 1.2e-9    # after the start from the seed's probe, 2.1 ns of self-bias in all
WINDOW      = 1.3e-9    # four whole periods at 4 GHz
PROBE_SETTLE = 0.2e-9
PROBE       = 0.7e-9
SEED_TOLERANCE = 0.02   # of the target, for each seed
STEP        = 2.5e-12
SIGMA       = 0.02
HELD        = {"v(vdd)", "v(nring)", "v(vbp)", "v(ensrc)", "vdd", "nring", "vbp", "ensrc"}
SEEDS       = 30


class BufferError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner and netlist
# ----------------------------------------------------------------------------

def corner_setup(corner, folder):
    """(corner, vdd, header text, netlist text) under signoff or by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return corner, vdd, header, netlist
    vdd = spicerun.corners()[corner]["vdd"]
    kit = folder / "kit_cells.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/kitcells.py"), "--circuits", str(ROOT / "circuits"), str(kit)],
                   check=True, capture_output=True, text=True)
    blocks = "".join((ROOT / "circuits" / f"{block}.spice").read_text() + "\n" for block in BLOCKS)
    return corner, vdd, spicerun.header(corner), blocks + kit.read_text()


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

def subckt_span(lines, name):
    try:
        return mismatch.subckt_span(lines, name)
    except mismatch.MismatchError as error:
        raise BufferError(str(error)) from error


def subcircuit_text(lines, name):
    first, last = subckt_span(lines, name)
    return lines[first:last + 1]


def private_kit_cells(text, parent):
    """Netlist in which every kit cell instance of .subckt parent has a copy of its own.

    The copies make each transistor inside those cells a device of its own that can
    take its own delvtrand. Returns (text, names of the copies).
    """
    lines = text.split("\n")
    first, last = subckt_span(lines, parent)
    copies, names = [], []
    for index in range(first + 1, last):
        line = lines[index]
        if not re.match(r"(?i)^\s*x", line):
            continue
        found = KIT_CELL.findall(line.split("$")[0])
        if not found:
            continue
        cell = found[-1]
        instance = line.split()[0].lower()
        copy = f"{cell}_{parent}_{instance}"
        body = subcircuit_text(lines, cell)
        body[0] = re.sub(rf"(?i)(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{copy}", body[0])
        copies += body + [""]
        names.append(copy)
        lines[index] = re.sub(rf"\b{re.escape(cell)}\b", copy, line)
    return "\n".join(lines + copies), names


def apply_mismatch(text, seed, sigma, subcircuits, devices=None):
    """Text with delvtrand on every transistor instance of the named subcircuits, from one seeded generator.

    Every m=N device is written out as N instances with an offset each. With devices
    (a regular expression on the instance name), the same values are drawn but only
    the matching transistors keep theirs, so a group's offsets equal its share of the
    full seed. Returns (text, count of transistors given an offset).
    """
    try:
        text, values = mismatch.apply_mismatch(text, subcircuits, seed, sigma, devices)
    except mismatch.MismatchError as error:
        raise BufferError(str(error)) from error
    return text, len(values)


def seed_start(ic_lines, copies):
    """The nominal state's .ic lines, with each merged stack midpoint set on every stack's own copy."""
    lines = []
    for line in ic_lines:
        match = re.fullmatch(r"\.ic v\((.*\.)?([^.()]+)\)=(\S+)", line)
        if match and match.group(2).lower() in copies:
            path = match.group(1) or ""
            lines += [f".ic v({path}{copy})={match.group(3)}" for copy in copies[match.group(2).lower()]]
        else:
            lines.append(line)
    return lines


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bias_deck(header, netlist_path):
    return f"""buffer bench: bias operating point
{header.rstrip()}
.include {netlist_path}
.option klu rshunt=1e10
Vdd       vdd     0 {{vdd}}
Xbias     vdd 0 0 0 nbias pbias nring vbp bias
Cw_nbias  nbias   0 {{1f*wscale}}
Cw_pbias  pbias   0 {{1f*wscale}}
Cw_nring  nring   0 {{1f*wscale}}
Cw_vbp    vbp     0 {{1f*wscale}}
.control
op
print v(nring) v(vbp)
.endc
.end
"""


def ring_deck(header, netlist_path, nring, vbp, idac, stop, band, ic_lines=(), state=False, probe_state=False):
    """Ring, div2 and outbuf into the spine, with the bias outputs held at their operating point.

    nring and vbp are filtered nodes that move by nothing over a few nanoseconds, so
    sources at the bias's own values stand in for it. The DAC is an ideal sink. A run
    from zero holds en low at its start and raises it at ENABLE_AT, and a run from a
    saved state keeps en high, as it was saved. probe_state also writes the whole run, whose
    last point the seed's own runs start from.
    """
    bands = ["vdd" if (band >> bit) & 1 else "0" for bit in (3, 2, 1, 0)]
    supply, start = "pwl(0 0 50p {vdd})", "uic"
    enable = f"pwl(0 {{vdd}} {ENABLE_AT:.4g} {{vdd}} {ENABLE_AT + 20e-12:.4g} 0)"
    if ic_lines:
        supply, start, enable = "{vdd}", "", "0"
    if state:
        analysis = f"""tran {STEP} {stop} {stop - STATE_SPAN} {STEP} {start}
set filetype=ascii
write state.raw"""
    else:
        analysis = f"""tran {STEP} {stop} 0 {STEP} {start}
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out) v(osc)"""
    if probe_state:
        analysis += """
set filetype=ascii
write state.raw"""
    # A start from zero holds vprop at vbp, since vprop's own time constant is 4 ns.
    ic = "\n".join(ic_lines) if ic_lines else f".ic v(vprop)={vbp:.9g}"
    return f"""buffer bench: ring and outbuf at 4 GHz
{header.rstrip()}
.include {netlist_path}
.option method=trap klu

* ---- supply, bias outputs and the ideal DAC ---------------------------------------
Vdd       vdd     0 {supply}
Vnring    nring   0 {nring:.9g}
Vvbp      vbp     0 {vbp:.9g}
Rprop     vbp     vprop {{5k*rscale}}
Cprop     vprop   0 {{0.8p*cscale}}
Idac      idac    0 {idac:.9g}

* ---- ring with its two loads, outbuf into the spine --------------------------------
Xring     vdd 0 0 nring {" ".join(bands)} idac vprop osc ring
Xdiv      vdd 0 osc q qb div2
Xbuf      vdd 0 en osc out outbuf
Cspine    out     0 150f

* ---- enable through a kit inverter ------------------------------------------------
Ven       ensrc   0 {enable}
Xen       0 vdd ensrc en INVx1_ASAP7_75t_R
Cw_en     en      0 {{1f*wscale}}

* ---- wires between blocks ------------------------------------------------------
Cw_nring  nring   0 {{1f*wscale}}
Cw_idac   idac    0 {{1f*wscale}}
Cw_vprop  vprop   0 {{1f*wscale}}
Cw_osc    osc     0 {{1f*wscale}}
Cw_q      q       0 {{1f*wscale}}
Cw_qb     qb      0 {{1f*wscale}}
Cw_out    out     0 {{1f*wscale}}

{ic}

.control
{analysis}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(deck_text, folder, minutes):
    log, bad = spicerun.run(deck_text, folder, minutes, stop_on_failure=False)
    if bad:
        raise BufferError(f"ngspice failed in {folder}: {bad[:2]}")
    return log


def bias_point(header, netlist_path, folder, vdd, minutes):
    log = run(bias_deck(header, netlist_path), folder, minutes)
    values = {}
    for name in ("nring", "vbp"):
        match = re.search(rf"^v\({name}\)\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not match:
            raise BufferError(f"the bias run printed no v({name})")
        values[name] = float(match.group(1))
    if not 0.1 * vdd < values["nring"] < 0.9 * vdd or not 0.3 * vdd < values["vbp"] < 0.7 * vdd:
        raise BufferError(f"the bias did not start: nring {values['nring']:.3f} V, vbp {values['vbp']:.3f} V")
    return values["nring"], values["vbp"]


def osc_frequency(folder, vdd, start, periods):
    _, period, _ = wrdata_duty(folder / "wave.txt", vdd / 2, start, periods, column=2)
    return 1 / period


def frequency(folder, vdd, start, periods=8):
    """(Hz, duty at out in %, duty at osc in %) of a ring run."""
    osc_duty, period, _ = wrdata_duty(folder / "wave.txt", vdd / 2, start, periods, column=2)
    out_duty, out_period, _ = wrdata_duty(folder / "wave.txt", vdd / 2, start, periods, column=1)
    if abs(out_period / period - 1) > 1e-3:
        raise BufferError(f"out and osc periods differ in {folder}")
    return 1 / period, out_duty, osc_duty


def search(header, netlist_path, folder, vdd, nring, vbp, band, minutes):
    """Ideal DAC current that puts the nominal ring within TOLERANCE of the target, by secant steps."""
    tried = []
    current = 0.0
    for step in range(SEARCH_RUNS):
        place = folder / f"search{step}"
        run(ring_deck(header, netlist_path, nring, vbp, current, SEARCH_STOP, band), place, minutes)
        hertz = osc_frequency(place, vdd, SEARCH_FROM, 3)
        tried.append((current, hertz))
        print(f"note: search run {step}: DAC current {current * 1e6:.2f} uA, ring {hertz / 1e9:.4f} GHz", flush=True)
        if abs(hertz / TARGET_HZ - 1) < TOLERANCE and len(tried) > 1:
            return current, hertz, sorted(tried)
        if len(tried) == 1:
            current = 40e-6
            continue
        (i0, f0), (i1, f1) = tried[-2], tried[-1]
        if f1 == f0:
            raise BufferError("the ring's frequency did not move with the DAC current")
        current = i1 + (TARGET_HZ - f1) * (i1 - i0) / (f1 - f0)
        if current < 0:
            raise BufferError(f"the target needs a negative DAC current in band {band}")
    raise BufferError(f"no DAC current within {100 * TOLERANCE:g} % of the target in {SEARCH_RUNS} runs")


def current_for(curve, hertz):
    """DAC current at which the nominal (current, frequency) curve gives hertz, extended by its end slopes."""
    currents = np.array([point[0] for point in curve])
    freqs = np.array([point[1] for point in curve])
    if np.any(np.diff(freqs) <= 0):
        raise BufferError("the nominal ring's frequency does not rise with the DAC current")
    if hertz < freqs[0]:
        return currents[0] + (hertz - freqs[0]) * (currents[1] - currents[0]) / (freqs[1] - freqs[0])
    if hertz > freqs[-1]:
        return currents[-1] + (hertz - freqs[-1]) * (currents[-1] - currents[-2]) / (freqs[-1] - freqs[-2])
    return float(np.interp(hertz, freqs, currents))


def read_state(path):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    text = Path(path).read_text(errors="replace")
    head, _, values = text.partition("\nValues:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 2)[-1], re.M)
    if not count or not values or len(names) != int(count.group(1)):
        raise BufferError(f"{path} is not an ASCII raw file that this bench can read")
    numbers = values.split()
    width = len(names) + 1
    if len(numbers) < width or len(numbers) % width:
        raise BufferError(f"{path} holds a partial point")
    last = numbers[-width:]
    state = {}
    for name, value in zip(names, last[1:]):
        if name == "time" or "#" in name or name.startswith("i(") or name in HELD:
            continue
        node = name[2:-1] if name.startswith("v(") else name
        state[node] = float(value)
    if "osc" not in state or "out" not in state:
        raise BufferError(f"{path} lacks osc or out")
    return state


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/buffer/CORNER, or $SIGNOFF_DIR)")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--sigma", type=float, default=SIGMA, help="delvtrand sigma in volts")
    parser.add_argument("--devices", help="mismatch only the transistors whose instance name matches this")
    parser.add_argument("--first", type=int, default=0, help="first seed")
    parser.add_argument("--minutes", type=float, default=10, help="limit of each ngspice run")
    args = parser.parse_args(argv)

    if not os.environ.get("SIGNOFF_HEADER") and args.corner not in BANDS:
        sys.exit(f"buffer: unknown corner {args.corner}; the bench knows {', '.join(BANDS)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build/buffer" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not 1 <= args.seeds <= 100 or not args.sigma >= 0:
        sys.exit("buffer: seeds must be 1 to 100 and sigma not negative")
    corner, vdd, header, netlist = corner_setup(args.corner, folder)
    if corner not in BANDS:
        sys.exit(f"buffer: no band is set for corner {corner}")
    nominal = folder / "nominal.spice"
    nominal.write_text(netlist)
    start_cpu = child_cpu()

    try:
        # ---- nominal setting and state ----------------------------------------------------
        nring, vbp = bias_point(header, nominal, folder / "bias", vdd, args.minutes)
        band = BANDS[corner]
        print(f"note: corner {corner}, bias nring {nring:.4f} V, vbp {vbp:.4f} V, band {band}")
        current, hertz, curve = search(header, nominal, folder, vdd, nring, vbp, band, args.minutes)
        run(ring_deck(header, nominal, nring, vbp, current, STATE_STOP, band, state=True), folder / "state",
            args.minutes)
        state = read_state(folder / "state/state.raw")
        ic_lines = [f".ic v({node})={value:.9g}" for node, value in sorted(state.items())]

        # the nominal duty, measured as a seed's
        run(ring_deck(header, nominal, nring, vbp, current, SETTLE + WINDOW, band, ic_lines), folder / "settled",
            args.minutes)
        settled_hz, nominal_duty, nominal_osc = frequency(folder / "settled", vdd, SETTLE, periods=4)
        print(f"note: nominal ring {hertz / 1e9:.4f} GHz at an ideal DAC current of {current * 1e6:.2f} uA, "
              f"state of {len(ic_lines)} nodes at {STATE_STOP * 1e9:g} ns, then {settled_hz / 1e9:.4f} GHz, "
              f"osc duty {nominal_osc:.2f} %")
        print(f"duty_nominal_pct = {nominal_duty:.3f}")
        print(f"note: {child_cpu() - start_cpu:.1f} s of CPU for the bias, search and state runs", flush=True)

        # ---- seeds ---------------------------------------------------------------------------
        private, copies = private_kit_cells(netlist, "outbuf")
        mismatched = MISMATCHED + copies
        # The nominal state holds each merged stack's midpoint once, and a seed's netlist has
        # one a stack, so the probe starts every copy from the merged node's voltage.
        try:
            probe_lines = seed_start(ic_lines, mismatch.node_copies(private, mismatched))
        except mismatch.MismatchError as error:
            raise BufferError(str(error)) from error
        duties = []
        for index in range(args.first, args.first + args.seeds):
            name = f"buf_s{index:02d}"
            place = folder / name
            place.mkdir(parents=True, exist_ok=True)
            text, devices = apply_mismatch(private, index, args.sigma, mismatched, args.devices)
            (place / "cells.spice").write_text(text)
            seed_cpu = child_cpu()
            # The loop would hold the seed's ring at the target. A short run at the nominal
            # current gives the seed's frequency, the nominal curve scaled by it gives the
            # current for the target, and a secant step follows if that run misses it.
            # The seed's own runs start from the probe's last point, so the self-bias keeps
            # settling through the probe and needs only SEED_SETTLE more.
            run(ring_deck(header, place / "cells.spice", nring, vbp, current, PROBE_SETTLE + PROBE, band, probe_lines,
                          probe_state=True), place / "probe", args.minutes)
            # Only the ring's frequency is read from the probe.
            _, probe_period, _ = wrdata_duty(place / "probe" / "wave.txt", vdd / 2, PROBE_SETTLE, 1, column=2)
            probe_hz = 1 / probe_period
            seed_state = read_state(place / "probe" / "state.raw")
            (place / "probe" / "state.raw").unlink()
            seed_lines = [f".ic v({node})={value:.9g}" for node, value in sorted(seed_state.items())]
            seed_current = current_for(curve, TARGET_HZ * hertz / probe_hz)
            tried = [(current, probe_hz)]
            for attempt in range(3):
                run(ring_deck(header, place / "cells.spice", nring, vbp, seed_current, SEED_SETTLE + WINDOW, band,
                              seed_lines), place, args.minutes)
                seed_hz, seed_duty, osc_duty = frequency(place, vdd, SEED_SETTLE, periods=4)
                tried.append((seed_current, seed_hz))
                if abs(seed_hz / TARGET_HZ - 1) < SEED_TOLERANCE:
                    break
                (i0, f0), (i1, f1) = tried[-2], tried[-1]
                seed_current = i1 + (TARGET_HZ - f1) * (i1 - i0) / (f1 - f0)
            else:
                raise BufferError(f"{name} ran at {seed_hz / 1e9:.4f} GHz after {attempt + 1} settings")
            duties.append(seed_duty)
            print(f"note: {name}: seed {index}, {devices} transistors, ring {probe_hz / 1e9:.4f} GHz at the nominal "
                  f"current, {seed_hz / 1e9:.4f} GHz at {seed_current * 1e6:.2f} uA, osc duty {osc_duty:.2f} %, "
                  f"{child_cpu() - seed_cpu:.1f} s of CPU", flush=True)
            print(f"duty_pct = {seed_duty:.3f}", flush=True)
    except (BufferError, DutyError) as error:
        sys.exit(f"buffer: {error}")

    spread = np.array(duties) - 50
    where = f"the transistors matching {args.devices}" if args.devices else "every transistor"
    print(f"note: sigma {args.sigma * 1e3:g} mV on {where} of {', '.join(MISMATCHED)} "
          f"and of outbuf's kit cells, seeds {args.first} to {args.first + args.seeds - 1}")
    print(f"duty_mean_pct = {np.mean(duties):.3f}")
    print(f"duty_sigma_pct = {np.std(duties, ddof=1) if len(duties) > 1 else 0.0:.3f}")
    print(f"duty_worst_pct = {50 + spread[np.argmax(np.abs(spread))]:.3f}")
    print(f"cpu_s = {child_cpu() - start_cpu:.1f}")


if __name__ == "__main__":
    main()
