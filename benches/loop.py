#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   closed-loop bench with the logic in d_cosim
# ----------------------------------------------------------------------------
"""Run the closed loop at 4.0 GHz (N = 16) from its converged state with a phase error.

Under signoff the corner comes from $SIGNOFF_HEADER, the blocks from $SIGNOFF_NETLIST
and the run folder is $SIGNOFF_DIR. By hand (make loop-two-run CORNER=tt, or make loop
for the whole form) the same deck is built from circuits/ and the locked corners.

The default form is the two-run form: a settling run with fitted behavioural ring,
output buffer and dividers, and ten reference cycles on transistors alone. The whole
form (--form whole) runs every block on transistors for the settling run.
"""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nukmeasure import behavioural_fit, edges, modelparams, rows, segment, spicerun  # noqa: E402
from nukmeasure.segment import FINE_UNITS  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "pfd", "cp", "bbpd", "idac", "ring", "div2", "divcnt", "outbuf"]
BENCH_CELLS = ["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R",
               "INVx4_ASAP7_75t_R", "NAND2x1_ASAP7_75t_R"]
# With the control buffers on transistors beside these stand-ins, Newton took about 33
# iterations a time point (the whole loop on transistors takes 3.5), so they stay linear
# followers in the settling run.
STAND_INS = ["ring", "outbuf", "div2", "divcnt", "BUFx2_ASAP7_75t_R"]
FORMS = ("two-run", "whole")
PRESETS = ROOT / "benches/loop_presets.toml"

F_REF                   = 250e6
M_VALUE                 = 8
F_TARGET                = 2 * M_VALUE * F_REF
T_REF                   = 1 / F_REF
PHASE_ERROR             = 100e-12
START_EDGE              = 3         # first reference edge compared with the pump on
FREQUENCY_RUN           = 18.8e-9   # free run that measures the frequency
FREQUENCY_WINDOW        = 4.5e-9    # the transistor ring is still settling from its start for about 12 ns
ANCHOR_AFTER            = 14.6e-9
# The stand-ins' fb edges fall on whole nanoseconds of the 4.0 GHz grid at the start, and
# a reference source whose corner met one at 12 ns stopped the run (time step too small),
# so the free runs' reference sits 1 ns off that grid.
FREE_REF_DELAY          = 3e-9
REF_EDGE                = 20e-12
MAX_STEP                = 2.5e-12
RETRY_STEPS             = [2.4e-12, 2.3e-12, 1.25e-12]
TRANSISTOR_CYCLES       = 10
TRANSISTOR_PHASE_ERROR  = 100e-12
TRANSISTOR_CORNERS      = ("tt",)
PRESET_GEAR             = 16        # finest gear, where the integral path sits after acquisition
FRACTION_BITS           = 10
R_PROP                  = 5e3       # pump resistor to vbp, times rscale
MODEL_STEP_AT           = 0.6e-6
BALANCE_REF_DELAY       = 2e-9
BALANCE_CYCLES          = 8
BALANCE_SPAN            = 2e-12     # fb either side of the flip skew in the open-loop runs
FB_STAGE_DELAY          = 24e-12    # divcnt's output cells, a first guess that the runs measure
REF_PATH_GUESS          = 60e-12    # reference source to refb, a first guess that the runs measure


# ----------------------------------------------------------------------------
# Corner and netlist
# ----------------------------------------------------------------------------

def corner_setup(args, folder):
    """(corner name, vdd, header path, netlist path) under signoff or by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    else:
        corner = args.corner
        vdd = spicerun.corners()[corner]["vdd"]
        header = folder / "header.spice"
        header.write_text(spicerun.header(corner))
    kit = folder / "bench_cells.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/kitcells.py"), "--circuits", str(ROOT / "circuits"),
                    *sum((["--cell", cell] for cell in BENCH_CELLS), []), str(kit)],
                   check=True, capture_output=True, text=True)
    if not os.environ.get("SIGNOFF_HEADER"):
        # by hand, the blocks and the kit cells they use, as signoff's netlist holds them
        netlist = folder / "cells.spice"
        blocks = "".join((ROOT / "circuits" / f"{block}.spice").read_text() + "\n" for block in BLOCKS)
        netlist.write_text(blocks + kit.read_text())
    return corner, vdd, header, netlist, kit


def presets(corner):
    table = tomllib.loads(PRESETS.read_text())
    if corner not in table:
        sys.exit(f"loop: {PRESETS.name} has no presets for corner {corner}")
    return table[corner]



def header_parameter(header, name):
    """The last value of .param name in a corner header."""
    found = re.findall(rf"(?im)^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", Path(header).read_text())
    if not found:
        sys.exit(f"loop: the corner header {header} sets no {name}")
    return float(found[-1])


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

def build_logic(folder, band, code, fraction, icp, gear=PRESET_GEAR):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "rtl/rtl.mk"), "cosim", f"COSIM_DIR={folder}",
                           f"COSIM_BAND={band}", f"COSIM_CODE={code}", f"COSIM_FRACTION={fraction}",
                           f"COSIM_ICP={icp}", f"COSIM_M={M_VALUE - 1}", f"COSIM_GEAR={gear}", "COSIM_EN=1"],
                          cwd=ROOT, capture_output=True, text=True)
    library = folder / "nukcore_cosim.so"
    if done.returncode != 0 or not library.is_file():
        sys.exit(f"loop: the logic library did not build in {folder}:\n{done.stdout}{done.stderr}")
    return library


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bits(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count - 1, -1, -1))


LOGIC_INPUTS  = "refb rstsrc fb early pfd_early"
# The library lists the fine units' vector ahead of the others (rtl/nukcore_cosim.sv).
LOGIC_OUTPUTS = (f"{bits('fine', FINE_UNITS)} {bits('code', 11)} {bits('band', 4)} {bits('icp', 5)} {bits('m', 3)} "
                 "cp_en force_up force_dn en lock bias_pd fast_start")


def split_code(code, coarse=None):
    """Coarse code and count of fine units of a nominal DAC value (nukmeasure.segment)."""
    try:
        return segment.split_code(code, coarse)
    except ValueError as error:
        sys.exit(f"loop: {error}")


def output_levels(band, code, icp, coarse=None):
    """Each logic output's level while the logic is held in reset (its override values)."""
    coarse, count = split_code(code, coarse)
    levels = {f"fine{index}": int(index < count) for index in range(FINE_UNITS)}
    for name, value, width in (("code", coarse, 11), ("band", band, 4), ("icp", icp, 5), ("m", M_VALUE - 1, 3)):
        levels |= {f"{name}{index}": (value >> index) & 1 for index in range(width)}
    return levels | {"cp_en": 0, "force_up": 0, "force_dn": 0, "en": 1, "lock": 0, "bias_pd": 0, "fast_start": 0}


def nominal_codes(wave, ref_times, vdd):
    """The DAC's nominal value in each cycle, coarse code plus the count of fine units."""
    codes = rows.dac_codes(wave, ref_times, vdd, T_REF)
    instants = np.asarray(ref_times, dtype=float) + rows.SIGN_SAMPLE * T_REF
    for index in range(FINE_UNITS):
        codes = codes + rows.sample_levels(wave.time, wave[f"v(fine{index})"], instants, vdd)
    return codes


def held_outputs(levels):
    """Gates that give the reset levels through the operating point, when d_cosim still drives 0."""
    lines = []
    for name in LOGIC_OUTPUTS.split():
        gate, other = ("hold_or", "dinit") if levels[name] else ("hold_and", "dinitn")
        lines.append(f"Ahold_{name:<10} [d_{name} {other}] h_{name} {gate}")
    return "\n".join(lines)


def deck(setup, library, ref_delay, reset_release, stop, saved, levels, initial, open_fb=None, step=MAX_STEP):
    header, netlist, kit, _, stand_ins = setup
    if reset_release is None:
        reset_line = "Vrst      rstsrc  0  0"
    else:
        reset_line = f"Vrst      rstsrc  0  pwl(0 0 {reset_release:.9e} 0 {reset_release + 20e-12:.9e} {{vdd}})"
    controls = (f"bias_pd fast_start en cp_en force_up force_dn {bits('icp', 5)} {bits('band', 4)} {bits('code', 11)} "
                f"{bits('fine', FINE_UNITS)} {bits('m', 3)}")
    return f"""* nukcoreclock closed loop
.include {header}
{open_divider(open_fb) if open_fb is not None else ""}
{f".include {stand_ins}" if stand_ins else ""}
.include {netlist}
.include {kit}
.include {ROOT}/circuits/nukcore.spice
* Idle BSIM-CMG devices fail the default 1 pA current test for many iterations a step.
* With a 5 ps step limit the run aborts at a reference edge (time step too small, in trap
* and in gear), so the limit is 2.5 ps, 100 steps a cycle at 4 GHz. reltol 2e-3 moves
* the fb edges by less than 0.05 ps.
{options(stand_ins is not None and open_fb is None)}

* ---- supplies -------------------------------------------------------------------
* The stimulus has its own supply, so power counts the IP alone.
Vdd       vdd     0  {{vdd}}
Vstim     vstim   0  {{vdd}}

* ---- reference with real edges -----------------------------------------------------
* Every source reaches a kit cell through 2 kOhm and 10 fF, since a sharp corner of an
* ideal source at a kit cell's input can stall the time step.
Rref      refpulse refsrc {{2k*rscale}}
Cref      refsrc  0  {{10f*cscale}}
Vref      refpulse 0  pulse(0 {{vdd}} {ref_delay:.9e} {REF_EDGE:.3e} {REF_EDGE:.3e} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})
Xref1     0 vstim refsrc refn INVx2_ASAP7_75t_R
Xref2     0 vstim refn ref_clk INVx4_ASAP7_75t_R
{reset_line}

* ---- IP -------------------------------------------------------------------------
Xcore     vdd 0 ref_clk {controls}
+         clk_out fb refb early pfd_early nukcore
Cspine    clk_out 0  {{150f*cscale}}

{fixed_controls(levels) if open_fb is not None else
 logic_section(library, levels, stop if reset_release is None else reset_release + T_REF)}
{analysis(stop, saved, initial, step)}
.end
"""


def logic_section(library, levels, hold_until):
    names = LOGIC_OUTPUTS.split()
    return f"""* ---- logic ------------------------------------------------------------------------
Ain       [{LOGIC_INPUTS}] [{" ".join("d_" + name for name in LOGIC_INPUTS.split())}] to_digital
Alogic    [{" ".join("d_" + name for name in LOGIC_INPUTS.split())}]
+         [{" ".join("d_" + name for name in names)}] nukcore_cosim
Aout      [{" ".join("h_" + name for name in names)}] [{" ".join(names)}] to_analog
Rlock     lock 0 {{1meg*rscale}}
.model to_digital    adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model to_analog     dac_bridge out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p
.model nukcore_cosim d_cosim simulation="{library}" delay=1p

* ---- start-up levels ----------------------------------------------------------------
* d_cosim drives every output low at the first time point, and under Verilator the
* logic's synchronised reset has no falling edge at time 0, so its registers show 0
* until the first reference edge after the release. Each output passes a gate that
* gives its preset level until one reference cycle after the release, when the logic
* shows the same levels, so the blocks start from the presets.
Vinit     initsrc 0  pwl(0 {{vdd}} {hold_until:.9e} {{vdd}} {hold_until + 1e-12:.9e} 0)
Ainit     [initsrc] [dinit] to_digital
Ainitn    dinit dinitn hold_inv
{held_outputs(levels)}
.model hold_or       d_or(rise_delay=1e-12 fall_delay=1e-12)
.model hold_and      d_and(rise_delay=1e-12 fall_delay=1e-12)
.model hold_inv      d_inverter(rise_delay=1e-12 fall_delay=1e-12)"""


def open_divider(delay):
    """divcnt with its counter replaced by a clean reference-rate source, for the open-loop runs.

    It is defined ahead of the stand-ins, so the deck keeps it, and ends in the same kit
    cells as the counter's stand-in, so the detectors see the same fb edge.
    """
    return f"""* ---- open-loop feedback ------------------------------------------------------
.subckt divcnt vdd vss clk m2 m1 m0 fb
Vfbq    fb_q    vss  pulse(0 {{vdd}} {delay:.9e} 10p 10p {T_REF / 2 - 10e-12:.6e} {T_REF:.6e})
Xfbff   vss vdd fb_q pn INVx1_ASAP7_75t_R
Xfbout  vss vdd pn vdd fb NAND2x1_ASAP7_75t_R
Cw_fb_q fb_q    vss      {{0.15f*wscale}}
Cw_pn   pn      vss      {{0.15f*wscale}}
.ends divcnt"""


def fixed_controls(levels):
    """The logic's outputs as fixed levels, for the open-loop runs."""
    return "* ---- fixed controls ---------------------------------------------------------\n" + "\n".join(
        f"Vfix_{name:<9} {name:<9} 0  {{vdd*{levels[name]}}}" for name in LOGIC_OUTPUTS.split())


def options(phase_fb):
    """The simulator's options; phase_fb for a deck whose fb comes from the stand-ins' phase.

    With the counter's stand-in making fb from the ring stand-in's phase, KLU took about
    11 Newton iterations a time point against 2.2 with the sparse solver (5 ns of the free
    run at tt: 91 s against 28 s of CPU), so such decks use the sparse solver.
    """
    return f".option {'' if phase_fb else 'klu '}abstol=1e-11 reltol=2e-3 method=trap"


def analysis(stop, saved, initial, step=MAX_STEP):
    return f".include {initial}\n{transient(stop, saved, step)}"


def transient(stop, saved, step=MAX_STEP):
    # ngspice forces trtol to 1 when XSPICE devices exist; xtrtol puts back the default.
    return f""".save {' '.join(saved)}
.tran 1p {stop:.6e} 0 {step:.3e} uic
.control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata wave.dat {' '.join(saved)}
.endc"""


def operating_point(folder, setup):
    """Solve the bias alone and keep its state as .ic lines for the loop runs.

    The operating point of the whole loop does not converge: the kit's flip-flops and
    the dividers' dynamic nodes leave it singular, and a shunt on every node that
    rescues it would load the 10 MOhm nring filter. The bias alone converges, so the
    loop runs start from its state (uic) with every other node at 0 V. It is solved
    with fast_start low, as the logic holds it in the override start, because the
    filtered nodes would take microseconds to leave a fast-start state.
    """
    header, netlist, kit, vdd, stand_ins = setup
    text = f"""* bias operating point
.include {header}
{f".include {stand_ins}" if stand_ins else ""}
.include {netlist}
.include {kit}
.option klu method=trap
Vdd       vdd     0  {{vdd}}
Vfast     fast    0  0
Xbias     vdd 0 0 fast nbias pbias nring vbp bias
{"".join(f"Cw_{name} {name} 0 {{1f*wscale}}{chr(10)}" for name in ("nbias", "pbias", "nring", "vbp"))}
.control
op
set filetype=ascii
write op.raw
.endc
.end
"""
    spicerun.run(text, folder, 20)
    raw = (folder / "op.raw").read_text().split("\n")
    count = int(next(line for line in raw if line.startswith("No. Variables:")).split(":")[1])
    start = raw.index("Variables:") + 1
    names = [raw[start + index].split()[1] for index in range(count)]
    values_at = raw.index("Values:") + 1
    values = [float(raw[values_at].split()[1])] + [float(line) for line in raw[values_at + 1:values_at + count]]
    state = dict(zip(names, values))
    lines = []
    for name, value in state.items():
        if not name.startswith("v(") or "#" in name:
            continue
        node = name[2:-1]
        if node.startswith("xbias.") or node in ("nbias", "pbias", "nring", "vbp"):
            lines.append(f".ic v(xcore.{node})={value:.9g}")
    if "v(vbp)" not in state or len(lines) < 8:
        sys.exit(f"loop: the bias operating point in {folder} is incomplete")
    lines.append(f".ic v(xcore.vprop)={state['v(vbp)']:.9g}")
    initial = folder / "initial.spice"
    initial.write_text("* bias operating point written by benches/loop.py\n" + "\n".join(lines) + "\n")
    return initial


def simulate(folder, text, minutes):
    """Run one deck and return its waveform.

    A run that stops with a time step too small is run again with the next step limit
    of RETRY_STEPS. The stops met with the stand-ins fell on breakpoints that a limit
    4 % away no longer meets, so the limits close to MAX_STEP come before half of it.
    """
    step = float(re.search(r"^\.tran \S+ \S+ 0 (\S+) uic", text, re.M)[1])
    for retry in [limit for limit in RETRY_STEPS if limit < step] + [None]:
        log, bad = spicerun.run(text, folder, minutes, stop_on_failure=False)
        if not bad:
            break
        if retry is None or not any("Timestep too small" in line for line in bad):
            sys.exit(f"loop: ngspice failed in {folder}: {bad[:2]}")
        text = text.replace(f" 0 {step:.3e} uic", f" 0 {retry:.3e} uic")
        step = retry
    (folder / "step.txt").write_text(f"{step:.4g}\n")
    if "d_cosim failed" in log or "cannot open" in log.lower():
        sys.exit(f"loop: the logic did not load in {folder}")
    data = folder / "wave.dat"
    if not data.is_file() or data.stat().st_size == 0:
        sys.exit(f"loop: ngspice wrote no waveform in {folder}")
    try:
        wave = edges.read_waveform(data)
    except edges.MeasureError as error:
        sys.exit(f"loop: {error}")
    if wave.time[-1] < 0.99 * float(re.search(r"^\.tran \S+ (\S+)", text, re.M)[1]):
        sys.exit(f"loop: the run in {folder} stopped at {wave.time[-1]:.4g} s")
    return wave


# ----------------------------------------------------------------------------
# Converged state: free-running frequency and the pump's charge at lock
# ----------------------------------------------------------------------------

def free_run(folder, setup, initial, band, code, icp):
    """Free-running ring with the logic held in reset: (frequency, fb edges, reference path delay)."""
    vdd = setup[3]
    library = build_logic(folder, band, code, 0, icp)
    # The ring's stand-in carries phase, not edges: its control node gives the frequency.
    ring = "v(xcore.xring.ctl)" if setup[4] else "v(xcore.osc)"
    text = deck(setup, library, FREE_REF_DELAY, None, FREQUENCY_RUN,
                ["v(refb)", "v(fb)", ring], output_levels(band, code, icp), initial)
    wave = simulate(folder, text, 20)
    fb = edges.rising_edges(wave.time, wave["v(fb)"], vdd / 2)
    if setup[4]:
        try:
            frequency = 1e9 * edges.window_mean(wave.time, wave[ring], FREQUENCY_RUN - FREQUENCY_WINDOW, wave.time[-1])
        except edges.MeasureError as error:
            sys.exit(f"loop: free run in {folder}: {error}")
    else:
        osc = edges.rising_edges(wave.time, wave[ring], vdd / 2)
        late = osc[osc > FREQUENCY_RUN - FREQUENCY_WINDOW]
        if late.size < 16:
            sys.exit(f"loop: the ring did not run at band {band} code {code} ({osc.size} ring edges) in {folder}")
        frequency = (late.size - 1) / float(late[-1] - late[0])

    # delay from the reference source's crossing to refb at the detectors
    # The buffer can give a spurious edge as it starts, so each source crossing is paired
    # with the first refb edge after it.
    refb = edges.rising_edges(wave.time, wave["v(refb)"], vdd / 2)
    source = FREE_REF_DELAY + REF_EDGE / 2 + T_REF * np.arange(int((FREQUENCY_RUN - FREE_REF_DELAY) / T_REF))
    following = np.searchsorted(refb, source)
    if source.size < 2 or following[-1] >= refb.size:
        sys.exit(f"loop: the reference edges did not reach refb in {folder}")
    return frequency, fb, float(np.median(refb[following] - source))


def pump_charge(folder, header, netlist, kit, icp, skew):
    """Net charge into vprop in one reference cycle with fb skew after refb at the pins (C),
    and the move of vbp's mean when the pump is enabled (V).

    ref and fb come through the core's own drivers (BUFx4, and divcnt's NAND2 behind a
    kit gate) and vprop is held at vbp, so the charge is what the loop must cancel when
    it sits where the BBPD flips. vbp is taken too, since the enabled pump's dump
    currents move it off its value in the free runs.
    """
    icp_lines = "\n".join(f"Vicp{bit}     icp{bit}    0  {{vdd*{(icp >> bit) & 1}}}" for bit in range(4, -1, -1))
    text = f"""* pump charge at lock
.include {header}
.include {netlist}
.include {kit}
.option klu abstol=1e-11 reltol=2e-3 method=trap rshunt=1e10
.param skew=0 cpen=0
Vdd       vdd     0  {{vdd}}
Vstim     vstim   0  {{vdd}}
Vfast     fast    0  0

* ---- reference path -----------------------------------------------------------
Vref      refpulse 0  pulse(0 {{vdd}} 1n {REF_EDGE:.3e} {REF_EDGE:.3e} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})
Rref      refpulse refsrc {{2k*rscale}}
Cref      refsrc  0  {{10f*cscale}}
Xref1     0 vstim refsrc refn INVx2_ASAP7_75t_R
Xref2     0 vstim refn ref_clk INVx4_ASAP7_75t_R
Xrefbuf   0 vdd ref_clk refb BUFx4_ASAP7_75t_R

* ---- feedback path --------------------------------------------------------------
Vfb       fbpulse 0  pulse(0 {{vdd}} {{1n+skew}} {REF_EDGE:.3e} {REF_EDGE:.3e} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})
Rfb       fbpulse fbsrc {{2k*rscale}}
Cfb       fbsrc   0  {{10f*cscale}}
Xfbff     0 vdd fbsrc pn INVx1_ASAP7_75t_R
Xfbout    0 vdd pn vstim fb NAND2x1_ASAP7_75t_R

* ---- bias, detectors and pump at the trimmed code --------------------------------
{icp_lines}
Vcpen     cp_en   0  {{cpen}}
Xbias     vdd 0 0 fast nbias pbias nring vbp bias
Xpfd      vdd 0 refb fb up upb dn dnb pfd
Xbbpd     vdd 0 refb fb dn early pfd_early bbpd
Xcp       vdd 0 up upb dn dnb 0 0 cp_en icp4 icp3 icp2 icp1 icp0 nbias pbias vbp vprop cp
Vhold     vprop   vbp  0
{"".join(f"Cw_{name:<9} {name:<9} 0 {{1f*wscale}}{chr(10)}" for name in
         ("refb", "fb", "up", "upb", "dn", "dnb", "early", "pfd_early", "nbias", "pbias", "nring", "vbp", "vprop"))}
* The first run, with the pump disabled, finds the skew of the two paths and vbp. The
* second enables the pump, sets the wanted skew at the pins and integrates the second
* cycle, the first one leaving the PFD's start state.
.control
let shift = 0
let supply = 0
let vbp_before = 0
tran 1p 1.4n
let supply = v(vdd)[0]
let half = supply / 2
meas tran align_ref when v(refb)=$&half rise=1
meas tran align_fb when v(fb)=$&half rise=1
meas tran vbp_off avg v(vbp) from=0.2n to=1.4n
let vbp_before = vbp_off
let shift = align_ref - align_fb + {skew:.6e}
alterparam skew = $&shift
alterparam cpen = $&supply
reset
tran 1p {1e-9 + 2 * T_REF:.6e}
let half = v(vdd)[0] / 2
meas tran pin_ref when v(refb)=$&half rise=2
meas tran pin_fb when v(fb)=$&half rise=2
meas tran charge integ i(vhold) from={1e-9 + 0.75 * T_REF:.6e} to={1e-9 + 1.75 * T_REF:.6e}
meas tran vbp_mean avg v(vbp) from={1e-9 + 0.75 * T_REF:.6e} to={1e-9 + 1.75 * T_REF:.6e}
let pin_skew = pin_fb - pin_ref
let vbp_shift = vbp_mean - vbp_before
echo "pin_skew_s = $&pin_skew"
echo "charge_c = $&charge"
echo "vbp_shift_v = $&vbp_shift"
.endc
.end
"""
    log = spicerun.run(text, folder, 20)
    if "failed" in log:
        sys.exit(f"loop: a measure failed in the pump charge run in {folder}")
    found = dict(re.findall(r"^(pin_skew_s|charge_c|vbp_shift_v) = (\S+)$", log, re.M))
    if len(found) != 3:
        sys.exit(f"loop: the pump charge run in {folder} printed no charge or vbp")
    pin_skew, charge, vbp = (float(found[name]) for name in ("pin_skew_s", "charge_c", "vbp_shift_v"))
    if abs(pin_skew - skew) > 0.2e-12 or not abs(charge) < 1e-13 or not abs(vbp) < 0.05:
        sys.exit(f"loop: pump charge run in {folder}: skew {pin_skew:.4g} s for {skew:.4g} s, "
                 f"charge {charge:.4g} C, vbp {vbp:.4g} V")
    return charge, vbp


def balance_run(folder, setup, initial, band, code, icp, delay, coarse):
    """One open-loop run: (code, fb skew at the detector pins, ring frequency, early level)."""
    vdd = setup[3]
    stop = BALANCE_REF_DELAY + BALANCE_CYCLES * T_REF
    text = deck(setup, None, BALANCE_REF_DELAY, None, stop, ["v(refb)", "v(fb)", "v(early)", "v(xcore.xring.ctl)"],
                output_levels(band, code, icp, coarse) | {"cp_en": 1}, initial, open_fb=delay)
    wave = simulate(folder, text, 20)
    try:
        refb = edges.rising_edges(wave.time, wave["v(refb)"], vdd / 2)
        refb = refb[refb > BALANCE_REF_DELAY]
        if refb.size < BALANCE_CYCLES - 1:
            raise edges.MeasureError(f"{refb.size} reference edges at the detectors")
        _, counts, offsets = edges.pair_edges(refb, edges.rising_edges(wave.time, wave["v(fb)"], vdd / 2),
                                              refb[-3], refb[-1] + T_REF / 2)
        ghz = edges.window_mean(wave.time, wave["v(xcore.xring.ctl)"], refb[-3] + T_REF / 2, refb[-1] + T_REF / 2)
        early = rows.sample_levels(wave.time, wave["v(early)"], [refb[-1] + T_REF / 4], vdd)[0]
    except edges.MeasureError as error:
        sys.exit(f"loop: balance run in {folder}: {error}")
    if np.any(counts != 1) or np.ptp(offsets) > 0.2e-12:
        sys.exit(f"loop: balance run in {folder}: fb edges at {offsets * 1e12} ps from refb")
    return code, float(offsets.mean()), ghz * 1e9, int(early)


def balance(folder, setup, initial, band, code, icp, ref_path, flip):
    """Ring frequency with the pump working and fb held at the reference rate about the flip skew.

    Open-loop runs put fb BALANCE_SPAN either side of the BBPD's flip skew at the
    detector pins, and a third one runs the next code, since the DAC's step at a code
    differs from its mean slope by up to 10 %. The coarse code is the one that the logic
    holds in lock, code less 4, so the next code switches one more fine unit, the step that
    the delta-sigma takes in lock. Each gives the skew it reached and the
    ring's mean frequency over its last two cycles, read from the stand-in's control
    node (1 GHz a volt). The pump, bias, DAC and detectors stay on transistors, so vprop
    carries its real mean and ripple.
    """
    def delay(target, stage):
        return BALANCE_REF_DELAY + REF_EDGE / 2 + ref_path + target - stage - 5e-12

    coarse = split_code(code)[0]
    first = balance_run(folder / "balance0", setup, initial, band, code, icp, delay(flip - BALANCE_SPAN, FB_STAGE_DELAY),
                        coarse)
    # the later runs place fb by the output cells' delay that the first one showed
    stage = FB_STAGE_DELAY + first[1] - (flip - BALANCE_SPAN)
    with ThreadPoolExecutor(max_workers=2) as pool:
        later = [pool.submit(balance_run, folder / f"balance{index}", setup, initial, band, code + index - 1, icp,
                             delay(flip + BALANCE_SPAN, stage), coarse) for index in (1, 2)]
        return [first] + [run.result() for run in later]


def converged_code(level):
    """Integer code and 10-bit fraction of a DAC level in LSB."""
    code = int(np.floor(level))
    fraction = int(round((level - code) * 2 ** FRACTION_BITS))
    if fraction == 2 ** FRACTION_BITS:
        code, fraction = code + 1, 0
    return code, fraction


# ----------------------------------------------------------------------------
# One closed-loop run
# ----------------------------------------------------------------------------

def closed_loop(folder, base_setup, corner, behavioural, cycles, phase_error, minutes, lock_point, pump_shift=None,
                gear_override=None):
    """Operating point, free runs and the converged code, then the loop from the phase error.

    pump_shift is a Future of the ring's move in Hz when the pump comes on at the flip
    skew: the settling run sets it from its balance runs, and a transistor run given
    it waits for it and places its code with it.

    Returns (figures, wave, start time, CPU seconds)."""
    header, netlist, kit, vdd = base_setup
    folder.mkdir(parents=True, exist_ok=True)
    stand_ins = None
    if behavioural:
        stand_ins = folder / "stand_ins.spice"
        stand_ins.write_text(behavioural_fit.stand_ins(behavioural, corner))
    setup = (header, netlist, kit, vdd, stand_ins)
    table = presets(corner)
    band, code, icp, lsb = table["band"], table["code"], table["icp"], table["lsb_mhz"] * 1e6
    if not behavioural:
        code = table.get("transistor_code", code)

    # Free-running frequency at the preset code and at the code that the band's step
    # predicts; their slope places the code, with its fraction, at 4.0 GHz. With the
    # stand-in ring the open-loop runs at the preset code go alongside.
    initial = operating_point(folder / "op", setup)
    with ThreadPoolExecutor(max_workers=1) as beside:
        ref_path_guess = table.get("ref_path_ps", REF_PATH_GUESS * 1e12) * 1e-12
        balancing = beside.submit(balance, folder, setup, initial, band, code, icp, ref_path_guess,
                                  lock_point[2]) if behavioural else None
        frequency, fb, ref_path = free_run(folder / "free0", setup, initial, band, code, icp)
        slope = lsb
        corrected = int(round(code + (F_TARGET - frequency) / lsb))
        if not 64 <= corrected <= 1983:
            sys.exit(f"loop: band {band} needs code {corrected} for {F_TARGET / 1e9} GHz; the presets are off")
        # The settling run takes its level and the DAC's local step from the balance runs,
        # so its free run at the preset code serves for the anchor alone.
        if corrected != code and not behavioural:
            previous = frequency
            frequency, fb, ref_path = free_run(folder / "free1", setup, initial, band, corrected, icp)
            slope = (frequency - previous) / (corrected - code)
            if not 0.3 * lsb < slope < 3 * lsb:
                sys.exit(f"loop: the DAC step measured {slope / 1e6:.3f} MHz at band {band}, "
                         f"expected near {lsb / 1e6} MHz")
            code = corrected
        balanced_runs = balancing.result() if balancing else None
    if fb[fb > ANCHOR_AFTER].size < 1:
        sys.exit(f"loop: no feedback edge after {ANCHOR_AFTER:.3g} s in {folder}")

    # At lock vprop sits R times the pump's mean current above vbp, and vbp itself moves
    # once the pump is enabled. The DAC must take back the frequency of vprop's move from
    # the free runs for the loop to balance where the BBPD flips.
    # The two-run form measures the balance instead and makes no pump run (charge None).
    charge, vbp_shift, flip = lock_point
    level, estimated = None, {}
    if charge is not None:
        kp = behavioural_fit.fit_values(corner)["kp"] * 1e9
        vprop_shift = vbp_shift + R_PROP * header_parameter(header, "rscale") * charge * F_REF
        charge_shift = -kp * vprop_shift / slope
        level = code + (F_TARGET - frequency) / slope + charge_shift
        estimated = {"vprop_shift_mv": vprop_shift * 1e3, "charge_shift_lsb": charge_shift}
    balanced = {}
    dac_step = slope
    if pump_shift is not None and not behavioural:
        # The pump's move comes from the stand-in's balance runs: pump, PFD, bias and DAC
        # are the same transistors, and the stand-in's Kp is the ring bench's.
        shifted = pump_shift.result()
        level = code + (F_TARGET - frequency - shifted) / slope
        balanced = {"pump_shift_mhz": shifted / 1e6}
    if behavioural:
        # With the stand-in ring the balance is measured, not estimated: three open-loop runs
        # give the ring's mean frequency with the pump working about the flip skew and at
        # the next code.
        try:
            level, at_flip, gain, step = rows.balance_level([run[:3] for run in balanced_runs], flip, F_TARGET)
        except edges.MeasureError as error:
            sys.exit(f"loop: balance: {error}")
        dac_step = step
        if pump_shift is not None:
            pump_shift.set_result(at_flip - frequency)
        skews = [run[1] for run in balanced_runs]
        balanced = {"balance_error_mhz": (at_flip - F_TARGET) / 1e6, "pump_gain_mhz_per_ps": gain * 1e-18,
                    "balance_dac_step_mhz": step / 1e6, "balance_skew_low_ps": min(skews) * 1e12,
                    "balance_skew_high_ps": max(skews) * 1e12,
                    "balance_signs": "".join(str(run[3]) for run in balanced_runs[:2])}
    if level is None:
        sys.exit("loop: a transistor run without the pump run needs the settling run's pump shift")
    if not 64 <= level <= 1983:
        sys.exit(f"loop: the converged code {level:.2f} at band {band} is outside the DAC's range")
    start_code, fraction = converged_code(level)

    # Reference edges placed on the free-running feedback edges, moved by the drift of
    # the main run's code against the free run's until the pump comes on.
    anchor = fb[fb > ANCHOR_AFTER][0]
    start = anchor * (1 - (start_code - code) * dac_step / F_TARGET) + phase_error
    ref_delay = start - ref_path - REF_EDGE / 2 - START_EDGE * T_REF
    if ref_delay < T_REF / 2 + 0.5e-9:
        sys.exit(f"loop: the feedback edge at {anchor:.4g} s leaves no room for {START_EDGE} reference cycles")
    # The logic loads the override state, and enables the pump, on the third edge after reset.
    reset_release = ref_delay + (START_EDGE - 3.5) * T_REF
    stop = start + cycles * T_REF + 1e-9

    main_folder = folder / "main"
    # The settling run starts where acquisition leaves the loop, a few gears coarser at
    # the corners whose balance the finest gear cannot reach within the run.
    gear = (gear_override or table.get("settling_gear", PRESET_GEAR)) if behavioural else PRESET_GEAR
    library = build_logic(main_folder, band, start_code, fraction, icp, gear)
    saved = ["v(refb)", "v(fb)", "v(clk_out)", "i(vdd)", "v(xcore.vprop)", "v(xcore.osc)", "v(lock)", "v(cp_en)",
             "v(early)", "v(pfd_early)"] + [f"v(code{index})" for index in range(11)] + \
            [f"v(fine{index})" for index in range(FINE_UNITS)]
    # A corner whose settling run stalls at every limit near MAX_STEP starts at its own.
    step = table.get("settling_step_ps", MAX_STEP * 1e12) * 1e-12 if behavioural else MAX_STEP
    text = deck(setup, library, ref_delay, reset_release, stop, saved, output_levels(band, start_code, icp), initial,
                step=step)
    wave = simulate(main_folder, text, minutes)
    cpu = sum(float(path.read_text()) for path in folder.rglob("cpu_s.txt"))
    figures = {"preset_band": band, "preset_code": start_code, "preset_fraction": fraction, "preset_gear": gear,
               "free_error_mhz": (frequency - F_TARGET) / 1e6, "dac_step_mhz": slope / 1e6,
               "ref_path_ps": ref_path * 1e12,
               "step_ps": float((main_folder / "step.txt").read_text()) * 1e12} | estimated | balanced
    return figures, wave, start, cpu


def print_figures(figures, names, suffix=""):
    for name in names:
        value = figures[name]
        text = edges.FORMATS[name].format(value) if name in edges.FORMATS else (
            value if isinstance(value, str) else f"{value:d}" if isinstance(value, (int, np.integer)) else f"{value:.4f}")
        print(f"{name}{suffix} = {text}")


BALANCE_FIGURES = ["balance_error_mhz", "pump_gain_mhz_per_ps", "balance_dac_step_mhz", "balance_skew_low_ps",
                   "balance_skew_high_ps", "balance_signs"]
PRESET_FIGURES = ["preset_band", "preset_code", "preset_fraction", "preset_gear", "free_error_mhz", "dac_step_mhz",
                  "ref_path_ps", "step_ps"]
# only the whole form estimates the converged code from the pump run
ESTIMATE_FIGURES = ["vprop_shift_mv", "charge_shift_lsb"]


def print_settling(settling, suffix, run):
    print_figures(settling, ["locked", "settled", "both_signs", "offset_ps", "offset_spread_ps", "offset_drift_ps",
                             "slips", "early_share", "lock_flag", "lock_flag_held"], suffix)
    if settling["lock_flag_cycle"] is None:
        print(f"note: the logic's lock flag has not risen in the {run}")
    else:
        print(f"lock_flag_cycle{suffix} = {settling['lock_flag_cycle']}")
    if not settling["locked"]:
        print(f"note: the {run} is not locked ({rows.unlocked_reason(settling)})")


# ----------------------------------------------------------------------------
# The two forms of the loop bench
# ----------------------------------------------------------------------------

def whole(folder, setup, corner, args, lock_point):
    """Every block on transistors for the whole settling run."""
    vdd = setup[3]
    figures, wave, start, cpu = closed_loop(folder / "whole", setup, corner, [], args.cycles, PHASE_ERROR,
                                            args.minutes, lock_point)
    try:
        settling = rows.settling_figures(wave, vdd, F_REF, start, start - T_REF / 4)
        outputs = edges.measure(wave, ref="v(refb)", fb="v(fb)", out="v(clk_out)", supply="i(vdd)", vdd=vdd,
                                fref=F_REF, settle=start)
    except edges.MeasureError as error:
        sys.exit(f"loop: {error}")
    print("loop_form = 1")
    print_figures(figures, PRESET_FIGURES + ESTIMATE_FIGURES)
    print_settling(settling, "", "whole run")
    print_figures(outputs, ["ref_spur_dbc"])
    print("note: ref_spur_dbc comes from the whole run, every block on transistors")
    print_figures(outputs, ["harmonic_spur_dbc", "divide_ratio", "power_mw", "out_duty_pct"])
    print(f"phase_error_start_ps = {PHASE_ERROR * 1e12:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return settling


def two_runs(folder, setup, corner, args, pool, lock_point):
    """Settling run with behavioural oscillator and dividers, and a short run on transistors alone."""
    vdd = setup[3]

    # run 1: settling, with the ring, its output buffer and the dividers as fitted stand-ins
    pump_shift = Future()
    settling_run = pool.submit(closed_loop, folder / "settling", setup, corner, STAND_INS, args.cycles,
                               PHASE_ERROR, args.minutes, lock_point, pump_shift, args.gear)
    settling_run.add_done_callback(lambda run: pump_shift.done() or pump_shift.set_exception(
        RuntimeError("the settling run ended before its balance runs")))

    # run 2: every block on transistors, started near lock. It costs about 30 CPU minutes at tt
    # and twice that at ff, so CI makes it at tt alone; the rows that need it stay open at ss and ff.
    transistor_run = None
    if (corner in TRANSISTOR_CORNERS or args.all_corners) and not args.settling_only:
        transistor_run = pool.submit(closed_loop, folder / "transistors", setup, corner, [], TRANSISTOR_CYCLES,
                                     TRANSISTOR_PHASE_ERROR, args.minutes, lock_point, pump_shift)
        parameters = pool.submit(model_params, folder / "model", corner, args.model_params)

    figures, wave, start, cpu_settling = settling_run.result()
    try:
        settling = rows.settling_figures(wave, vdd, F_REF, start, start - T_REF / 4)
    except edges.MeasureError as error:
        sys.exit(f"loop: settling run: {error}")
    print("loop_form = 2")
    print_figures(figures, PRESET_FIGURES + BALANCE_FIGURES, "_settling")
    print_settling(settling, "_settling", "settling run")
    print(f"cpu_settling_s = {cpu_settling:.1f}")
    if transistor_run is None:
        print(f"cpu_s = {cpu_settling:.1f}")
        return settling
    dac_step = figures["balance_dac_step_mhz"] * 1e6

    figures, wave, start, cpu_transistors = transistor_run.result()
    try:
        transistors = edges.correction(wave, ref="v(refb)", fb="v(fb)", out="v(clk_out)", supply="i(vdd)", vdd=vdd,
                                       fref=F_REF, start=start, cycles=TRANSISTOR_CYCLES)
        codes = nominal_codes(wave, transistors["ref_times"], vdd)
    except edges.MeasureError as error:
        sys.exit(f"loop: transistor run: {error}")
    print_figures(figures, PRESET_FIGURES + ["pump_shift_mhz"], "_transistors")
    print_figures(transistors, ["count_ok", "offset_first_ps", "offset_last_ps", "correction_ok"], "_transistors")
    print("note: transistor run offsets (ps) " + " ".join(f"{value:.3f}" for value in transistors["offsets_ps"]))
    print("note: transistor run DAC codes " + " ".join(str(code) for code in codes))
    print(f"cpu_transistors_s = {cpu_transistors:.1f}")

    # figures of the rows, each from the run that can give it
    print(f"locked = {rows.loop_locked(settling, transistors)}")
    print(f"ref_spur_dbc = {transistors['ref_spur_dbc']:.2f}")
    print(f"note: ref_spur_dbc comes from the {TRANSISTOR_CYCLES}-cycle transistor run")
    print(f"power_mw = {transistors['power_mw']:.4f}")

    # decay of the same step in the model and on transistors
    # The transistor run's DAC step is the one that the balance runs measured at this corner.
    state = figures | {"preset_icp": presets(corner)["icp"]}
    found, model_codes, model_step, (model_ref, model_out) = model_offsets(folder / "model", parameters.result(),
                                                                           state)
    print("note: model offsets from clk_out (ps) " + " ".join(f"{value:.3f}" for value in found))
    print("note: model DAC codes " + " ".join(str(code) for code in model_codes))
    # The transistor run starts PHASE_ERROR from the balanced lock, which sits at the
    # detector's flip skew. The model steps from its own rest, read over the cycles before.
    try:
        rests = {"transistors": lock_point[2],
                 "model": rows.rest_before_step(model_ref, model_out, MODEL_STEP_AT, found * 1e-12)}
        runs = {"transistors": (transistors["offsets_ps"] * 1e-12, codes, dac_step),
                "model": (found * 1e-12, model_codes, model_step)}
        fits = {run: rows.decay_fit(offsets, run_codes, step, T_REF, 2 * M_VALUE)
                for run, (offsets, run_codes, step) in runs.items()}
        fixed = {run: rows.decay_fit(offsets, run_codes, step, T_REF, 2 * M_VALUE, rest=rests[run])
                 for run, (offsets, run_codes, step) in runs.items()}
        error = rows.model_error_pct(fits["transistors"], fits["model"])
        fixed_error = rows.model_error_pct(fixed["transistors"], fixed["model"])
    except edges.MeasureError as problem:
        sys.exit(f"loop: model agreement: {problem}")
    for run, step in (("transistors", dac_step), ("model", model_step)):
        fit = fits[run]
        print(f"dac_lsb_{run}_mhz = {step / 1e6:.4f}")
        print(f"decay_factor_{run} = {fit['factor']:.4f}")
        print(f"decay_rate_{run} = {fit['rate']:.4f}")
        print(f"decay_rest_{run}_ps = {fit['rest'] * 1e12:.3f}")
        print(f"decay_residual_{run}_ps = {fit['residual'] * 1e12:.4f}")
        print(f"decay_rate_fixed_rest_{run} = {fixed[run]['rate']:.4f}")
        print(f"decay_fixed_rest_{run}_ps = {rests[run] * 1e12:.3f}")
        print(f"decay_residual_fixed_rest_{run}_ps = {fixed[run]['residual'] * 1e12:.4f}")
    print(f"note: fixed rests: the transistor run at the detector's flip skew, the model at its mean offset over "
          f"the {rows.REST_CYCLES} cycles before its step")
    print(f"correction_transistors_ps = {rows.phase_correction(transistors['offsets_ps']):.3f}")
    print(f"correction_model_ps = {rows.phase_correction(found):.3f}")
    print(f"model_error_pct = {error:.2f}")
    print(f"model_error_fixed_rest_pct = {fixed_error:.2f}")
    print(f"cpu_s = {cpu_settling + cpu_transistors:.1f}")
    return settling


# ----------------------------------------------------------------------------
# Model on the same phase step
# ----------------------------------------------------------------------------

def model_params(folder, corner, given_params):
    """The model's parameter file of this corner, characterised by the model bench unless given.

    The decay of a phase step depends on the proportional path alone, so where the model's
    committed parameter file of the corner exists, the model bench measures only that path
    (pump, its passives, the ring's Kp and pole) and takes the rest from the file.
    """
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(given_params).resolve() if given_params else folder / "model.params"
    if not given_params:
        # The model bench takes $SIGNOFF_DIR before --dir, and this bench's own decks lie in that
        # folder, so the characterisation gets its own folder through the same variable.
        env = dict(os.environ, SIGNOFF_DIR=str(folder / "bench"))
        base = ROOT / "model/params" / f"{corner}.params"
        command = [sys.executable, str(ROOT / "benches/model.py"), "--corner", corner, "--dir", str(folder / "bench"),
                   "--write-params", str(params)] + (["--proportional", str(base)] if base.is_file() else [])
        done = subprocess.run(command, capture_output=True, text=True, env=env)
        (folder / "characterisation.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not params.is_file():
            sys.exit(f"loop: the model parameters were not written:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    elif not params.is_file():
        sys.exit(f"loop: no model parameter file {params}")
    return params


def model_offsets(folder, params, state):
    """fb-to-ref offsets, DAC codes and DAC step of the model after the same phase step.

    The model starts from the transistor run's converged state and is left to settle
    before the reference steps, so the step meets a loop at rest, as in the short run.
    Returns (offsets in ps, the code of each cycle, the DAC step in Hz at the code,
    (reference edges, clk_out edges) of the whole run in s).
    """
    # The model rests at its own lock code, which differs from the transistor ring's by the
    # ring table's error (18 LSB at tt), so the step meets the model's loop at rest too.
    try:
        values = modelparams.read(params)
        code, fraction = modelparams.converged_code(values, state["preset_band"], F_TARGET, F_REF)
    except modelparams.ParamsError as error:
        sys.exit(f"loop: model parameters: {error}")
    step = model_dac_step(values, state["preset_band"], code)
    edges_file = folder / "edges.txt"
    trace_file = folder / "trace.txt"
    plusargs = (f"+preset=1 +band={state['preset_band']} +code={code} "
                f"+fraction={fraction} +icp={state['preset_icp']} +gear={PRESET_GEAR} "
                f"+step_ps={TRANSISTOR_PHASE_ERROR * 1e12:g} +step_us={MODEL_STEP_AT * 1e6:g} "
                f"+stop_us={(MODEL_STEP_AT + (TRANSISTOR_CYCLES + 2) * T_REF) * 1e6:g} +seed=1 +edges={edges_file} "
                f"+trace={trace_file}")
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "model-icarus", f"PARAMS={params}", "CFG=4g0",
                           f"MODEL_BUILD={folder / 'build'}", f"MODEL_ARGS={plusargs}"],
                          capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    # The run ends long before the lock detector's window could close, so only a failure of
    # another assertion than the lock time stops the bench.
    failures = re.findall(r"^assert_failures = (\S+)$", done.stdout, re.M)
    failed = re.findall(r"^assert (\w+) failed at ", done.stdout, re.M)
    if len(failures) != 1 or len(failed) != float(failures[0]) or set(failed) - {"lock_time"}:
        sys.exit(f"loop: the model run failed (assert_failures {failures}):\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    try:
        out = rows.read_edge_file(edges_file)
        ref = rows.read_edge_file(f"{edges_file}.ref")
        stepped = ref[ref > MODEL_STEP_AT][:TRANSISTOR_CYCLES]
        offsets = rows.edge_offsets(stepped, out, TRANSISTOR_CYCLES) * 1e12
        return offsets, rows.trace_codes(trace_file, stepped), step, (ref, out)
    except edges.MeasureError as error:
        sys.exit(f"loop: model run: {error}")


def model_dac_step(values, band, code):
    """The model's DAC step in Hz at code: its ring table is linear between the measured codes."""
    known = sorted(modelparams.CODES)
    for low, high in zip(known, known[1:]):
        if low <= code <= high:
            frequencies = [values[modelparams.ring_key(band, point)] for point in (low, high)]
            return (frequencies[1] - frequencies[0]) / (high - low)
    sys.exit(f"loop: code {code} lies outside the model's ring table")


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def detector_offsets(folder, header, netlist, kit, count, base, sigma):
    """Offsets in ps at the detector's pins, one a seed.

    The mismatch seeds run beside the loop runs and finish before them (about 25 s of CPU
    a seed), so they yield the cores; the nominal detector comes first and does not.
    """
    polite = ["nice", "-n", "5"] if count > 1 else []
    done = subprocess.run(polite + [sys.executable, str(ROOT / "benches/bbpd_offset.py"), "--header", str(header),
                           "--netlist", str(netlist), "--netlist", str(kit), "--dir", str(folder),
                           "--seeds", str(count), "--sigma", str(sigma), "--seed-base", str(base)],
                          capture_output=True, text=True)
    found = [float(value) for value in re.findall(r"^offset_ps = (\S+)$", done.stdout, re.M)]
    if done.returncode != 0 or len(found) != count:
        sys.exit(f"loop: the detector offset bench failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    cpu = sum(float(value) for value in re.findall(r"^note: seed \d+ took (\S+) s of CPU", done.stdout, re.M))
    return found, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/loop/CORNER, or $SIGNOFF_DIR)")
    parser.add_argument("--form", default="two-run",
                        help="two-run: behavioural settling run and a short transistor run; whole: all transistors")
    parser.add_argument("--cycles", type=int, help="reference cycles of the settling run (default: the corner's preset)")
    parser.add_argument("--gear", type=int, choices=range(1, 17), metavar="1..16",
                        help="start gear of the settling run (default: the corner's preset)")
    parser.add_argument("--seeds", type=int, help="named mismatch seeds of the detector (default: the corner's preset)")
    parser.add_argument("--minutes", type=float, default=85)
    parser.add_argument("--workers", type=int, default=4, help="runs at once")
    parser.add_argument("--all-corners", action="store_true", help="make the short transistor run at ss and ff too")
    parser.add_argument("--settling-only", action="store_true", help="leave out the short transistor run")
    parser.add_argument("--model-params", help="model parameter file of this corner, in place of characterising")
    args = parser.parse_args()
    if args.form not in FORMS:
        sys.exit(f"loop: unknown form {args.form}; the bench knows {', '.join(FORMS)}")
    if not os.environ.get("SIGNOFF_HEADER") and args.corner not in spicerun.corners():
        sys.exit(f"loop: unknown corner {args.corner}; the bench knows {', '.join(spicerun.corners())}")

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build/loop" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner, vdd, header, netlist, kit = corner_setup(args, folder)
    if args.cycles is None:
        args.cycles = presets(corner)["cycles"]
    if args.seeds is None:
        args.seeds = presets(corner).get("detector_seeds", 30)
    if args.seeds == 0:
        print("note: no detector seeds at this corner, because its settling run cannot lock with the present "
              "stand-in ring, so no static phase error could be printed from them")
    setup = (header, netlist, kit, vdd)
    began = time.time()
    if args.form == "two-run" and corner not in TRANSISTOR_CORNERS and not args.all_corners:
        # The transistor run at tt is CI's longest chain of runs, so a corner without one yields.
        os.nice(5)

    # The nominal detector gives the skew at which the loop balances. The whole form
    # also takes the pump's charge there for its estimate of the converged code.
    (nominal,), cpu_nominal = detector_offsets(folder / "bbpd" / "nominal", header, netlist, kit, 1, 0, 0.0)
    print(f"detector_offset_nominal_ps = {nominal:.3f}")
    lock_point, cpu_charge = (None, None, nominal * 1e-12), 0.0
    if args.form == "whole":
        # Only the whole form estimates its code from the pump's charge with vprop held at vbp;
        # the two-run form measures the balance.
        lock_point = (*pump_charge(folder / "charge", header, netlist, kit, presets(corner)["icp"], nominal * 1e-12),
                      nominal * 1e-12)
        cpu_charge = float((folder / "charge" / "cpu_s.txt").read_text())
        print(f"pump_charge_fc = {lock_point[0] * 1e15:.4f}")
        print(f"vbp_shift_mv = {lock_point[1] * 1e3:.4f}")
    print(f"cpu_setup_s = {cpu_nominal + cpu_charge:.1f}")

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        seeds = None
        if args.seeds:
            seeds = pool.submit(detector_offsets, folder / "bbpd" / "seeds", header, netlist, kit, args.seeds, 1, 0.02)
        if args.form == "whole":
            settling = whole(folder, setup, corner, args, lock_point)
        else:
            settling = two_runs(folder, setup, corner, args, pool, lock_point)

        # the detector's offset at each seed, added to the loop's own offset
        if seeds is not None:
            values, cpu_seeds = seeds.result()
            print(f"cpu_detector_s = {cpu_seeds:.1f}")
            # An offset held away from the balance is no static phase error, so the row stays missing.
            try:
                errors, note = rows.static_phase_row(settling, values, nominal)
            except edges.MeasureError as error:
                sys.exit(f"loop: {error}")
            if note:
                print(f"note: {note}")
            for value in errors or []:
                print(f"static_phase_error_ps = {value:.3f}")
            if errors:
                source = ("whole run, every block on transistors" if args.form == "whole" else
                          "settling run, with behavioural ring, output buffer and dividers")
                print(f"note: static_phase_error_ps comes from the {source}, with the detector's offset at each seed")
    print(f"wall_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    main()
