#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# behavioural_fit.py   stand-in parameters fitted to the block benches
# ----------------------------------------------------------------------------
"""Fit the behavioural stand-ins of the analog blocks to a corner's benches.

`python -m nukmeasure.behavioural_fit --corner tt` runs the ring, pump and bias benches and a small
deck of its own (mirror references and the DAC at codes 0 and 2047), and writes
benches/behavioural_fit_tt.spice. A block whose circuit or bench does not exist
yet keeps the architecture's targets, and the file marks every value as fitted or
target. --figures BENCH=FILE reads a bench's printed figures instead of running it.
--pole FILE takes the pole of the ring's proportional path from a model parameter
file that the model bench wrote at the corner (its vprop step run).

stand_ins(names, corner) returns the deck text that a loop includes ahead of the
circuits: the corner's fitted values and the stand-ins of the named blocks.
"""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from nukmeasure import modelparams, spicerun

ROOT = Path(__file__).resolve().parent.parent
STAND_INS = ROOT / "benches/behavioural.spice"
BLOCKS = ["bias", "pfd", "cp", "bbpd", "idac", "ring", "div2", "divcnt", "outbuf"]
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
KIT_NAME = "kitcells"

BANDS = 16
CODE_TOP = 2047
CP_BENCH_CODE = 10
VSUM_DROP = 0.30

# Architecture targets at tt, used until a block's bench exists
BAND_LOW_GHZ = 1.40
BAND_STEP_GHZ = 0.27
DAC_SPAN_BANDS = 2.5
TARGETS = {
    "vbp":        0.35,
    "icp_unit":   4e-6,
    "idac_c0":    0.0,
    "idac_c2047": 2047 * 150e-9,
    "kp":         2.0,
    "kp_pole":    2.0e9,
    "vsum_drop":  VSUM_DROP,
}
for _band in range(BANDS):
    TARGETS[f"f_c0_b{_band}"] = BAND_LOW_GHZ + BAND_STEP_GHZ * _band
    TARGETS[f"f_c2047_b{_band}"] = BAND_LOW_GHZ + BAND_STEP_GHZ * (_band + DAC_SPAN_BANDS)

BENCHES = {"ring": "benches/ring.sp", "cp": "benches/cp.sp", "bias": "benches/bias.sp"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def read_figures(text, source):
    """name -> printed value (text) from `name = value` lines; the last print of a name wins."""
    table = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            table[match[1]] = match[2]
    if not table:
        raise FitError(f"{source}: no figures in the output")
    return table


def figure(table, name, source, low, high):
    """One figure as a number within [low, high]; missing, garbled or out of range fails."""
    if name not in table:
        raise FitError(f"{source}: no figure {name}")
    try:
        value = float(table[name])
    except ValueError:
        raise FitError(f"{source}: {name} = {table[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{source}: {name} = {table[name]} is not finite")
    if not low <= value <= high:
        raise FitError(f"{source}: {name} = {value:g} is outside {low:g} to {high:g}")
    return value


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def fit_ring(table, source="ring bench"):
    """Band lines in GHz at DAC codes 0 and 2047, and Kp in GHz/V."""
    values = {}
    for band in range(BANDS):
        low = figure(table, f"f_b{band}_c0_ghz", source, 0.1, 20.0)
        high = figure(table, f"f_b{band}_c{CODE_TOP}_ghz", source, 0.1, 20.0)
        if high <= low:
            raise FitError(f"{source}: band {band} runs at {high:g} GHz at code {CODE_TOP}, "
                           f"not above {low:g} GHz at code 0")
        values[f"f_c0_b{band}"] = low
        values[f"f_c2047_b{band}"] = high
    for band in range(1, BANDS):
        if values[f"f_c0_b{band}"] <= values[f"f_c0_b{band - 1}"]:
            raise FitError(f"{source}: band {band} is not above band {band - 1} at code 0")
    values["kp"] = figure(table, "kp_ghz_per_v", source, 0.05, 50.0)
    return values


def fit_cp(table, source="cp bench"):
    """Unit pump current in A from the bench's up and down currents at its code."""
    up = figure(table, "iup_ua", source, 0.1, 1000.0)
    down = figure(table, "idn_ua", source, 0.1, 1000.0)
    if abs(up - down) > 0.2 * (up + down) / 2:
        raise FitError(f"{source}: up {up:g} uA and down {down:g} uA differ by more than 20 %")
    return {"icp_unit": (up + down) / 2 / CP_BENCH_CODE * 1e-6}


def fit_bias(table, vdd, source="bias bench"):
    """vbp, and the nring gate of the bias itself, which sits a few mV off the ideal diode's."""
    return {"vbp": figure(table, "vbp_v", source, 0.25 * vdd, 0.75 * vdd),
            "vnring": figure(table, "nring_final", source, 0.05, vdd)}


def fit_mirrors(table, vdd, source="mirror deck"):
    """Thevenin equivalents of the reference diodes: gate voltage (V) and 1/gm (Ohm)."""
    values = {}
    for name in ("vnbias", "vsg_pbias", "vnring"):
        values[name] = figure(table, f"{name}_v", source, 0.05, vdd)
    for name in ("rnbias", "rpbias", "rnring"):
        values[name] = figure(table, f"{name}_ohm", source, 10.0, 1e6)
    return values


def fit_idac(table, source="mirror deck"):
    low = figure(table, "idac_c0_ua", source, 0.0, 5000.0)
    high = figure(table, f"idac_c{CODE_TOP}_ua", source, 0.0, 5000.0)
    if high <= low:
        raise FitError(f"{source}: the DAC gives {high:g} uA at code {CODE_TOP}, not above {low:g} uA at code 0")
    return {"idac_c0": low * 1e-6, "idac_c2047": high * 1e-6}


# ----------------------------------------------------------------------------
# Mirror and DAC deck
# ----------------------------------------------------------------------------

def mirror_deck(with_idac, vnring=None):
    """Reference diodes at 1.0 and 1.1 times their current, and the DAC at codes 0 and 2047.

    The DAC's nring is the diode's, or a source at vnring when the bias bench gave it.
    """
    lines = ["* mirror references and DAC end points",
             ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm",
             ".param vdd=0.7 rscale=1 cscale=1 wscale=1",
             f".include {ROOT}/circuits/idac.spice" if with_idac else "",
             ".option klu rshunt=1e12",
             "Vdd       vdd     0       {vdd}",
             "",
             "* ---- reference diodes ----------------------------------------------------------",
             "Inb1      vdd     nb1     10u",
             "Nnb1      nb1     nb1     0       0     nmos_lvt L=40n nfin=1",
             "Inb2      vdd     nb2     11u",
             "Nnb2      nb2     nb2     0       0     nmos_lvt L=40n nfin=1",
             "Ipb1      pb1     0       10u",
             "Npb1      pb1     pb1     vdd     vdd   pmos_lvt L=40n nfin=1",
             "Ipb2      pb2     0       11u",
             "Npb2      pb2     pb2     vdd     vdd   pmos_lvt L=40n nfin=1",
             "Inr1      vdd     nring   200u",
             "Nnr1      nring   nring   0       0     nmos_lvt L=40n nfin=20",
             "Inr2      vdd     nr2     220u",
             "Nnr2      nr2     nr2     0       0     nmos_lvt L=40n nfin=20"]
    controls = []
    if with_idac:
        # Kit inverters drive the code pins: vss in gives code 2047, vdd gives code 0. The
        # fine units stay off, so the end points are those of the binary part alone.
        lines += ["", "* ---- DAC at codes 0 and 2047 ----------------------------------------------------",
                  "Vlow      lowin   0       0",
                  "Vhigh     highin  0       {vdd}",
                  f"Vgate     dacgate 0       {vnring}" if vnring else "Rgate     dacgate nring   {1*rscale}"]
        for count, source in (("c2047", "lowin"), ("c0", "highin")):
            pins = []
            for bit in range(10, -1, -1):
                pin = f"{count}_{bit}"
                lines.append(f"Xinv_{pin:<8} 0 vdd {source} {pin} INVx1_ASAP7_75t_R")
                lines.append(f"Cl_{pin:<11} {pin} 0 {{1f*wscale}}")
                pins.append(pin)
            lines.append(f"Xdac_{count}  vdd 0 dacgate {' '.join(pins)} {' '.join(['0'] * 8)} out_{count} idac")
            lines.append(f"Vout_{count} vdd out_{count} {VSUM_DROP}")
            lines.append(f"Cl_out_{count} out_{count} 0 {{1f*wscale}}")
        controls = ["let idac_c0 = 1e6*i(vout_c0)", "let idac_c2047 = 1e6*i(vout_c2047)",
                    'echo "idac_c0_ua = $&idac_c0"', 'echo "idac_c2047_ua = $&idac_c2047"']
    lines += ["", ".control", "op",
              "let vnbias = v(nb1)", "let rnbias = (v(nb2) - v(nb1))/1u",
              "let vsg_pbias = v(vdd) - v(pb1)", "let rpbias = (v(pb1) - v(pb2))/1u",
              "let vnring = v(nring)", "let rnring = (v(nr2) - v(nring))/20u",
              'echo "vnbias_v = $&vnbias"', 'echo "rnbias_ohm = $&rnbias"',
              'echo "vsg_pbias_v = $&vsg_pbias"', 'echo "rpbias_ohm = $&rpbias"',
              'echo "vnring_v = $&vnring"', 'echo "rnring_ohm = $&rnring"',
              *controls, ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def bench_ready(name):
    """True when the bench and every circuit that it includes exist."""
    deck = ROOT / BENCHES[name]
    if not deck.is_file():
        return False
    included = re.findall(r"(?im)^\s*\.include\s+\.\./(circuits/\S+)", deck.read_text())
    return all((ROOT / path).is_file() for path in included)


CORNER_DEFAULTS = re.compile(r"(?im)^\s*\.param((\s+(vdd|rscale|cscale|wscale)\s*=\s*\S+)+)\s*$")


def corner_deck(text, corner):
    """A bench deck set up for a corner, its own default .param line removed.

    ngspice keeps the last value of a parameter, so a bench's defaults after the
    corner's header would put every corner back at tt supply and passives. Includes
    relative to benches/ are made absolute, since ngspice runs in the run folder.
    """
    title, _, body = text.partition("\n")
    body = CORNER_DEFAULTS.sub("", body)
    body = re.sub(r"(?im)^(\s*\.include\s+)\.\./", rf"\g<1>{ROOT}/", body)
    return f"{title}\n{spicerun.header(corner)}{kit_include()}{spicerun.strip_models(body)}\n"


def kit_include():
    return f".include {spicerun.KIT_CELLS}\n" if spicerun.KIT_CELLS.exists() else ""


def run_deck(text, corner, folder, source, minutes):
    try:
        return spicerun.run(corner_deck(text, corner), folder, minutes)
    except SystemExit as error:
        raise FitError(f"{source}: {error}") from None


def run_bench(name, corner, folder):
    deck = ROOT / BENCHES[name]
    return run_deck(deck.read_text(), corner, folder / name, f"{deck.name} at {corner}", 30)


def fit_pole(text, source):
    """The pole of vprop through the ring to frequency (Hz) from a model parameter file."""
    try:
        values = modelparams.parse(text, source)
    except modelparams.ParamsError as error:
        raise FitError(str(error)) from None
    if "kp_pole_hz" not in values:
        raise FitError(f"{source}: no kp_pole_hz")
    pole = values["kp_pole_hz"]
    if not 1e8 <= pole <= 1e11:
        raise FitError(f"{source}: kp_pole_hz = {pole:g} is outside 1e8 to 1e11")
    return {"kp_pole": pole}


def fit_corner(corner, folder, given):
    """(parameters, source of each parameter) for a corner.

    given maps a bench name to its printed output, read instead of running the bench,
    and "pole" to a model parameter file's text and source.
    """
    vdd = spicerun.corners()[corner]["vdd"]
    values = dict(TARGETS)
    sources = {name: "target" for name in values}

    def take(fitted, source):
        values.update(fitted)
        sources.update({name: source for name in fitted})

    for name, fit in (("ring", fit_ring), ("cp", fit_cp), ("bias", lambda table, source: fit_bias(table, vdd, source))):
        deck = BENCHES[name]
        if name in given:
            text, source = given[name]
        elif bench_ready(name):
            text, source = run_bench(name, corner, folder), f"{deck} at {corner}"
        else:
            continue
        take(fit(read_figures(text, source), source), source)

    # The small deck always runs, with the DAC once its circuit exists.
    if "mirror" in given:
        text, source = given["mirror"]
    else:
        with_idac = (ROOT / "circuits/idac.spice").is_file()
        source = f"mirror and DAC deck at {corner}" if with_idac else f"mirror deck at {corner}"
        from_bias = sources.get("vnring", "target") != "target"
        deck = mirror_deck(with_idac, values["vnring"] if from_bias else None)
        text = run_deck(deck, corner, folder / "mirror", source, 5)
    table = read_figures(text, source)
    mirrors = fit_mirrors(table, vdd, source)
    if "vnring" in sources and sources["vnring"] != "target":
        del mirrors["vnring"]
    take(mirrors, source)
    if "idac_c0_ua" in table or f"idac_c{CODE_TOP}_ua" in table:
        take(fit_idac(table, source), source)
    if "pole" in given:
        text, source = given["pole"]
        take(fit_pole(text, source), source)
    return values, sources


# ----------------------------------------------------------------------------
# Fitted file
# ----------------------------------------------------------------------------

UNITS = {"vbp": "V", "icp_unit": "A", "idac_c0": "A", "idac_c2047": "A", "kp": "GHz/V", "kp_pole": "Hz",
         "vsum_drop": "V",
         "vnbias": "V", "vsg_pbias": "V", "vnring": "V", "rnbias": "Ohm", "rpbias": "Ohm", "rnring": "Ohm"}


GROUPS = [("ring band lines", re.compile(r"f_c\d+_b\d+$")), ("ring Kp", re.compile(r"kp$")),
          ("ring pole", re.compile(r"kp_pole$")),
          ("DAC end points", re.compile(r"idac_c\d+$")), ("summing-node drop", re.compile(r"vsum_drop$")),
          ("pump unit", re.compile(r"icp_unit$")), ("vbp", re.compile(r"vbp$")),
          ("mirror references", re.compile(r"(v|vsg_|r)(n|p)(bias|ring)$"))]


def fit_text(corner, values, sources):
    runs = sorted({source for source in sources.values() if source != "target"})
    targets = [label for label, pattern in GROUPS
               if any(pattern.match(name) and source == "target" for name, source in sources.items())]
    lines = [f"* generated by nukmeasure/behavioural_fit.py at corner {corner} from "
             f"{', '.join(runs) if runs else 'no bench run'}; do not edit",
             f"* architecture targets in place of fits: {', '.join(targets) if targets else 'none'}"]
    for name in sorted(values, key=parameter_order):
        unit = UNITS.get(name, "GHz")
        lines.append(f".param fit_{name:<14} = {values[name]:<16.9g} $ {unit}, {sources[name]}")
    return "\n".join(lines) + "\n"


def parameter_order(name):
    match = re.match(r"f_c(\d+)_b(\d+)$", name)
    if match:
        return (1, int(match[1]), int(match[2]), "")
    return (0, 0, 0, name)


def fit_path(corner):
    return ROOT / f"benches/behavioural_fit_{corner}.spice"


def read_fit(corner):
    """Text of a generated file, checked for every parameter the stand-ins use."""
    return checked_fit(corner)[0]


def fit_values(corner):
    """name -> value of a generated file, checked as read_fit checks it."""
    return checked_fit(corner)[1]


def checked_fit(corner):
    path = fit_path(corner)
    if not path.is_file():
        raise FitError(f"{path.name} does not exist; run python -m nukmeasure.behavioural_fit --corner {corner}")
    text = path.read_text()
    if not text.startswith("* generated by nukmeasure/behavioural_fit.py"):
        raise FitError(f"{path.name} was not written by behavioural_fit.py")
    found = {}
    for line in text.split("\n"):
        match = re.match(r"^\.param\s+fit_(\w+)\s*=\s*(\S+)", line)
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in sorted(set(TARGETS) | set(UNITS)) if name not in found]
    if missing:
        raise FitError(f"{path.name} lacks {', '.join(missing)}")
    return text, found


# ----------------------------------------------------------------------------
# Stand-ins
# ----------------------------------------------------------------------------

def subcircuits(text):
    """(shared preamble, name -> .subckt ... .ends text) of the stand-in file."""
    parts = re.split(r"(?im)^(?=\.subckt\s)", text)
    preamble = parts[0]
    blocks = {}
    for part in parts[1:]:
        name = part.split(None, 2)[1]
        end = re.search(r"(?im)^\.ends\b.*$", part)
        if not end:
            raise FitError(f"{STAND_INS.name}: .subckt {name} has no .ends")
        blocks[name] = part[:end.end()] + "\n"
    # the preamble keeps only its shared models and functions
    shared = [line for line in preamble.split("\n")
              if re.match(r"(?i)^\s*\.(model|func|param)\s", line) or line.startswith("+")]
    return "\n".join(shared) + "\n", blocks


def kit_cells_used(blocks):
    """Kit cells that the circuits of the given blocks instantiate."""
    used = set()
    for block in blocks:
        path = ROOT / "circuits" / f"{block}.spice"
        if path.is_file():
            for line in path.read_text().split("\n"):
                if not line.lstrip().startswith("*"):
                    used.update(re.findall(r"\b(\w+_ASAP7_75t_R)\b", line))
    return used


def stand_ins(names, corner):
    """Fitted values and stand-ins of the named blocks, for inclusion ahead of the circuits.

    The kit cells of the top level and the loop bench (control buffers, reference
    inverters) get stand-ins too when every block is named or when "kitcells" is
    named, and one such cell when it is named itself, except those that a block left
    on transistors instantiates.
    """
    names = list(dict.fromkeys(names))
    unknown = [name for name in names if name not in BLOCKS + KIT_CELLS + [KIT_NAME]]
    if unknown:
        raise FitError(f"no stand-in for {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}")
    blocks = [name for name in BLOCKS if name in names]
    shared, parts = subcircuits(STAND_INS.read_text())
    chosen = list(blocks)
    kept = kit_cells_used(name for name in BLOCKS if name not in blocks)
    if KIT_NAME in names or len(blocks) == len(BLOCKS):
        chosen += [cell for cell in KIT_CELLS if cell not in kept]
    else:
        chosen += [cell for cell in KIT_CELLS if cell in names and cell not in kept]
    missing = [name for name in chosen if name not in parts]
    if missing:
        raise FitError(f"{STAND_INS.name} has no .subckt {', '.join(missing)}")
    text = [f"* behavioural stand-ins at corner {corner}: {' '.join(chosen)}", read_fit(corner), shared]
    text += [parts[name] for name in chosen]
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default a temporary folder)")
    parser.add_argument("--figures", action="append", default=[], metavar="BENCH=FILE",
                        help="printed figures of a bench (ring, cp, bias, mirror) instead of a run")
    parser.add_argument("--pole", metavar="FILE", help="model parameter file of the corner, for the ring's pole")
    parser.add_argument("--pole-run", default="",
                        help="the run that wrote the --pole file, named in the fitted file")
    parser.add_argument("--output", help="fitted file (default benches/behavioural_fit_CORNER.spice)")
    args = parser.parse_args(argv)
    spicerun.known_corner(args.corner)

    given = {}
    for item in args.figures:
        bench, _, path = item.partition("=")
        if bench not in list(BENCHES) + ["mirror"] or not path:
            parser.error(f"--figures {item}: expected BENCH=FILE with BENCH one of ring, cp, bias, mirror")
        try:
            given[bench] = (Path(path).read_text(), path)
        except OSError as error:
            print(f"behavioural_fit: {error}", file=sys.stderr)
            return 1
    if args.pole:
        try:
            text = Path(args.pole).read_text()
        except OSError as error:
            print(f"behavioural_fit: {error}", file=sys.stderr)
            return 1
        run = f" of the {args.pole_run}" if args.pole_run else f" ({args.pole})"
        given["pole"] = (text, f"model bench's vprop step run at {args.corner}{run}")

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(args.dir or scratch).resolve()
        try:
            values, sources = fit_corner(args.corner, folder, given)
        except FitError as error:
            print(f"behavioural_fit: {error}", file=sys.stderr)
            return 1
    output = Path(args.output) if args.output else fit_path(args.corner)
    output.write_text(fit_text(args.corner, values, sources))
    for name in sorted(values, key=parameter_order):
        print(f"fit_{name} = {values[name]:.6g}    ({sources[name]})")
    print(f"behavioural_fit: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
