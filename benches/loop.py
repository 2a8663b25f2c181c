#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py   closed-loop bench with the logic in d_cosim
# ----------------------------------------------------------------------------
"""Run the closed loop at 4.0 GHz (N = 16) from preset codes with a phase error.

Under signoff the corner comes from $SIGNOFF_HEADER, the blocks from $SIGNOFF_NETLIST
and the run folder is $SIGNOFF_DIR. By hand (make loop CORNER=tt) the same deck is
built from circuits/ and the locked corners.

Each run starts from the bias's operating point. Free runs with the logic held in
reset (pump off) measure the free-running frequency at the preset band and code, the
code is corrected, and the main run places a reference edge the phase error after a
feedback edge at the detectors, one cycle after the pump is enabled.

The default form is the specification's two-run form: a settling run with fitted
behavioural ring and dividers, and ten reference cycles on transistors alone. The
whole form (--form whole) runs every block on transistors for the settling run.
"""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nukmeasure import edges, spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "pfd", "cp", "bbpd", "idac", "ring", "div2", "divcnt", "outbuf"]
BENCH_CELLS = ["BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
PRESETS = ROOT / "benches/loop_presets.toml"

F_REF = 250e6
M_VALUE = 8
F_TARGET = 2 * M_VALUE * F_REF
T_REF = 1 / F_REF
PHASE_ERROR = 100e-12
START_EDGE = 3                # first reference edge compared with the pump on
FREQUENCY_RUN = 18.8e-9       # free run that measures the frequency
FREQUENCY_WINDOW = 4.5e-9     # the ring is still settling from its start for about 12 ns
ANCHOR_RUN = 18.8e-9          # free run that gives the feedback edges
ANCHOR_AFTER = 14.6e-9
FREE_REF_DELAY = 2e-9
REF_EDGE = 20e-12
MAX_STEP = 2.5e-12
SETTLE = 100e-9               # no lock figure is taken before this time after the start edge
TRANSISTOR_CYCLES = 10
TRANSISTOR_PHASE_ERROR = 50e-12
TRANSISTOR_CORNERS = ("tt",)
PRESET_GEAR = 16
CODE_TOLERANCE = 0.1e6         # free-running error left by the code correction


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


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

def build_logic(folder, band, code, icp):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "rtl/rtl.mk"), "cosim", f"COSIM_DIR={folder}",
                           f"COSIM_BAND={band}", f"COSIM_CODE={code}", f"COSIM_ICP={icp}", f"COSIM_M={M_VALUE - 1}",
                           f"COSIM_GEAR={PRESET_GEAR}", "COSIM_EN=1"], cwd=ROOT, capture_output=True, text=True)
    library = folder / "nukcore_cosim.so"
    if done.returncode != 0 or not library.is_file():
        sys.exit(f"loop: the logic library did not build in {folder}:\n{done.stdout}{done.stderr}")
    return library


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bits(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count - 1, -1, -1))


def output_levels(band, code, icp):
    """Each logic output's level while the logic is held in reset (its presets)."""
    levels = {}
    for name, value, width in (("code", code, 11), ("band", band, 4), ("icp", icp, 5), ("m", M_VALUE - 1, 3)):
        levels |= {f"d{name}{index}": (value >> index) & 1 for index in range(width)}
    return levels | {"dcp_en": 0, "dforce_up": 0, "dforce_dn": 0, "den": 1, "dlock": 0, "dbias_pd": 0, "dfast_start": 0}


def held_outputs(digital, levels):
    """Gates that give the reset levels through the operating point, when d_cosim still drives 0."""
    lines = []
    for name in digital.split():
        gate, other = ("hold_or", "dinit") if levels[name] else ("hold_and", "dinitn")
        lines.append(f"Ahold_{name:<10} [{name} {other}] {name}_h {gate}")
    return "\n".join(lines)


def deck(header, netlist, kit, library, ref_delay, reset_release, stop, saved, levels, stand_ins=None, initial=None):
    if reset_release is None:
        reset_line = "Vrst      rstsrc  0  0"
    else:
        reset_line = f"Vrst      rstsrc  0  pwl(0 0 {reset_release:.9e} 0 {reset_release + 20e-12:.9e} {{vdd}})"
    controls = f"0 fast_start en cp_en force_up force_dn {bits('icp', 5)} {bits('band', 4)} {bits('code', 11)} {bits('m', 3)}"
    digital = (f"{bits('dcode', 11)} {bits('dband', 4)} {bits('dicp', 5)} {bits('dm', 3)} dcp_en dforce_up dforce_dn "
               "den dlock dbias_pd dfast_start")
    analog = (f"{bits('code', 11)} {bits('band', 4)} {bits('icp', 5)} {bits('m', 3)} cp_en force_up force_dn en lock "
              "logic_bias_pd logic_fast_start")
    return f"""* nukcoreclock closed loop
.include {header}
{f".include {stand_ins}" if stand_ins else ""}
.include {netlist}
.include {kit}
.include {ROOT}/circuits/nukcore.spice
* Idle BSIM-CMG devices fail the default 1 pA current test for many iterations a step.
* With a 5 ps step limit the run aborts at a reference edge (time step too small, in trap
* and in gear), so the limit is 2.5 ps, 100 steps a cycle at 4 GHz.
.option klu abstol=1e-11 method=trap

* ---- supplies -------------------------------------------------------------------
* The stimulus has its own supply, so power counts the IP alone.
Vdd       vdd     0  {{vdd}}
Vstim     vstim   0  {{vdd}}

* ---- reference with real edges -----------------------------------------------------
* Every source reaches a kit cell through 2 kOhm and 10 fF, since a sharp corner of an
* ideal source at a kit cell's input can stall the time step.
Rref      refpulse refsrc 2k
Cref      refsrc  0  10f
Vref      refpulse 0  pulse(0 {{vdd}} {ref_delay:.9e} {REF_EDGE:.3e} {REF_EDGE:.3e} {T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})
Xref1     0 vstim refsrc refn INVx2_ASAP7_75t_R
Xref2     0 vstim refn ref_clk INVx4_ASAP7_75t_R

* ---- start sequence ----------------------------------------------------------------
* The bias filter is bypassed for the first 10 ns, as the sequencer does at start.
Rfast     fastpulse fastsrc 2k
Cfast     fastsrc 0  10f
Vfast     fastpulse 0  pwl(0 {{vdd}} 10n {{vdd}} 10.02n 0)
Xfast     0 vstim fastsrc fastn INVx2_ASAP7_75t_R
Xfast2    0 vstim fastn fast_start INVx2_ASAP7_75t_R
{reset_line}

* ---- IP -------------------------------------------------------------------------
Xcore     vdd 0 ref_clk {controls}
+         clk_out fb refb early pfd_early nukcore
Cspine    clk_out 0 150f

{logic_section(library, digital, analog, levels, stop if reset_release is None else reset_release + T_REF)}
{analysis(stop, saved, initial)}
.end
"""


def logic_section(library, digital, analog, levels, hold_until):
    return f"""* ---- logic ------------------------------------------------------------------------
Ain       [refb rstsrc fb early pfd_early] [dref drstn dfb dearly dpfd_early] to_digital
Alogic    [dref drstn dfb dearly dpfd_early] [{digital}] nukcore_cosim
Aout      [{" ".join(name + "_h" for name in digital.split())}] [{analog}] to_analog
Rlock     lock 0 1meg
* The override start holds bias_pd and fast_start low. The bench keeps its own start
* sequence (pd low, filter bypassed for 10 ns), so these two outputs are only loaded.
Rbias_pd  logic_bias_pd 0 1meg
Rfast_out logic_fast_start 0 1meg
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
{held_outputs(digital, levels)}
.model hold_or       d_or(rise_delay=1e-12 fall_delay=1e-12)
.model hold_and      d_and(rise_delay=1e-12 fall_delay=1e-12)
.model hold_inv      d_inverter(rise_delay=1e-12 fall_delay=1e-12)"""


def analysis(stop, saved, initial):
    return f""".include {initial}
.save {' '.join(saved)}
.tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic
.control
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
    loop runs start from its state (uic) with every other node at 0 V, and the ring,
    dividers and logic settle within a few nanoseconds.
    """
    header, netlist, kit, vdd, stand_ins = setup
    text = f"""* bias operating point
.include {header}
{f".include {stand_ins}" if stand_ins else ""}
.include {netlist}
.include {kit}
.option klu method=trap
Vdd       vdd     0  {{vdd}}
Vfast     fast    0  {{vdd}}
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
        if node.startswith("xbias."):
            lines.append(f".ic v(xcore.{node})={value:.9g}")
        elif node in ("nbias", "pbias", "nring", "vbp"):
            lines.append(f".ic v(xcore.{node})={value:.9g}")
    if "v(vbp)" not in state or len(lines) < 8:
        sys.exit(f"loop: the bias operating point in {folder} is incomplete")
    lines.append(f".ic v(xcore.vprop)={state['v(vbp)']:.9g}")
    initial = folder / "initial.spice"
    initial.write_text("* bias operating point written by benches/loop.py\n" + "\n".join(lines) + "\n")
    return initial


def simulate(folder, text, minutes):
    """Run one deck and return its waveform.

    A run that stalls on a reference edge (time step too small) is run again with half
    the step limit, twice at most; the fast corner needs a finer step than the others.
    """
    step = MAX_STEP
    for attempt in range(3):
        log, bad = spicerun.run(text, folder, minutes, stop_on_failure=False)
        if not bad:
            break
        if attempt == 2 or not any("Timestep too small" in line for line in bad):
            sys.exit(f"loop: ngspice failed in {folder}: {bad[:2]}")
        text = text.replace(f" 0 {step:.3e} uic", f" 0 {step / 2:.3e} uic")
        step /= 2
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
# Pre-runs: free-running frequency at the preset codes
# ----------------------------------------------------------------------------

def free_run(folder, setup, initial, band, code, icp, stop):
    """Free-running ring with the logic held in reset: (frequency, fb edges, reference path delay)."""
    header, netlist, kit, vdd, stand_ins = setup
    library = build_logic(folder, band, code, icp)
    text = deck(header, netlist, kit, library, FREE_REF_DELAY, None, stop, ["v(refb)", "v(fb)", "v(xcore.osc)"],
                output_levels(band, code, icp), stand_ins, initial)
    wave = simulate(folder, text, 20)
    fb = edges.rising_edges(wave.time, wave["v(fb)"], vdd / 2)
    osc = edges.rising_edges(wave.time, wave["v(xcore.osc)"], vdd / 2)
    late = osc[osc > stop - FREQUENCY_WINDOW]
    if late.size < 16:
        sys.exit(f"loop: the ring did not run at band {band} code {code} ({osc.size} ring edges) in {folder}")
    frequency = (late.size - 1) / float(late[-1] - late[0])

    # delay from the reference source's crossing to refb at the detectors
    # The buffer can give a spurious edge as it starts, so each source crossing is paired
    # with the first refb edge after it.
    refb = edges.rising_edges(wave.time, wave["v(refb)"], vdd / 2)
    source = FREE_REF_DELAY + REF_EDGE / 2 + T_REF * np.arange(int((stop - FREE_REF_DELAY) / T_REF))
    following = np.searchsorted(refb, source)
    if source.size < 2 or following[-1] >= refb.size:
        sys.exit(f"loop: the reference edges did not reach refb in {folder}")
    return frequency, fb, float(np.median(refb[following] - source))


# ----------------------------------------------------------------------------
# One closed-loop run
# ----------------------------------------------------------------------------

def closed_loop(folder, base_setup, corner, behavioural, cycles, phase_error, minutes):
    """Operating point, two free runs that set the code, then the loop from the phase error.

    Returns (figures, wave, start time, CPU seconds)."""
    header, netlist, kit, vdd = base_setup
    folder.mkdir(parents=True, exist_ok=True)
    stand_ins = None
    if behavioural:
        from nukmeasure import behavioural_fit
        stand_ins = folder / "stand_ins.spice"
        stand_ins.write_text(behavioural_fit.stand_ins(behavioural, corner))
    setup = (header, netlist, kit, vdd, stand_ins)
    table = presets(corner)
    band, code, icp, lsb = table["band"], table["code"], table["icp"], table["lsb_mhz"] * 1e6

    # Free-running frequency at the preset, then up to two corrections of the code, the
    # second by the slope that the first measured. The integral path starts in its finest
    # gear, which would need microseconds to take up a residual error, and the proportional
    # path alone holds 10 ps of offset for each 1 MHz left.
    initial = operating_point(folder / "op", setup)
    frequency, fb, ref_path = free_run(folder / "free0", setup, initial, band, code, icp, FREQUENCY_RUN)
    for attempt in (1, 2):
        if abs(F_TARGET - frequency) <= CODE_TOLERANCE:
            break
        corrected = int(round(code + (F_TARGET - frequency) / lsb))
        if not 64 <= corrected <= 1983:
            sys.exit(f"loop: band {band} needs code {corrected} for {F_TARGET / 1e9} GHz; the presets are off")
        previous = frequency
        frequency, fb, ref_path = free_run(folder / f"free{attempt}", setup, initial, band, corrected, icp, ANCHOR_RUN)
        if corrected != code:
            lsb = abs(frequency - previous) / abs(corrected - code) or lsb
        code = corrected
    if fb[fb > ANCHOR_AFTER].size < 1:
        sys.exit(f"loop: no feedback edge after {ANCHOR_AFTER:.3g} s in {folder}")

    # reference edges placed on the free-running feedback edges
    anchor = fb[fb > ANCHOR_AFTER][0]
    start = anchor + phase_error
    ref_delay = start - ref_path - REF_EDGE / 2 - START_EDGE * T_REF
    if ref_delay < T_REF / 2 + 0.5e-9:
        sys.exit(f"loop: the feedback edge at {anchor:.4g} s leaves no room for {START_EDGE} reference cycles")
    # The logic loads its presets, and enables the pump, on the third edge after reset.
    reset_release = ref_delay + (START_EDGE - 3.5) * T_REF
    stop = start + cycles * T_REF + 1e-9

    main_folder = folder / "main"
    library = build_logic(main_folder, band, code, icp)
    saved = ["v(refb)", "v(fb)", "v(clk_out)", "i(vdd)", "v(xcore.vprop)", "v(xcore.osc)", "v(lock)", "v(cp_en)",
             "v(early)", "v(pfd_early)"] + [f"v(code{index})" for index in range(11)]
    text = deck(header, netlist, kit, library, ref_delay, reset_release, stop, saved, output_levels(band, code, icp),
                stand_ins, initial)
    wave = simulate(main_folder, text, minutes)
    cpu = sum(float(path.read_text()) for path in folder.rglob("cpu_s.txt"))
    figures = {"preset_band": band, "preset_code": code, "preset_error_mhz": (frequency - F_TARGET) / 1e6,
               "ref_path_ps": ref_path * 1e12, "step_ps": float((main_folder / "step.txt").read_text()) * 1e12}
    return figures, wave, start, cpu


def print_figures(figures, names, suffix=""):
    for name in names:
        value = figures[name]
        text = edges.FORMATS[name].format(value) if name in edges.FORMATS else (
            f"{value:d}" if isinstance(value, (int, np.integer)) else f"{value:.4f}")
        print(f"{name}{suffix} = {text}")


# ----------------------------------------------------------------------------
# The two forms of the loop bench
# ----------------------------------------------------------------------------

def whole(folder, setup, corner, args):
    """Every block on transistors for the whole settling run."""
    figures, wave, start, cpu = closed_loop(folder / "whole", setup, corner, [], args.cycles, PHASE_ERROR, args.minutes)
    try:
        figures |= edges.measure(wave, ref="v(refb)", fb="v(fb)", out="v(clk_out)", supply="i(vdd)", vdd=setup[3],
                                 fref=F_REF, settle=start + SETTLE)
    except edges.MeasureError as error:
        sys.exit(f"loop: {error}")
    figures["lock_flag"] = int(float(wave["v(lock)"][-1]) > setup[3] / 2)
    print("loop_form = 1")
    print_figures(figures, ["preset_band", "preset_code", "preset_error_mhz", "ref_path_ps", "step_ps", "locked", "offset_ps", "offset_spread_ps",
                            "slips", "ref_spur_dbc", "harmonic_spur_dbc", "divide_ratio", "power_mw", "out_duty_pct",
                            "ref_cycles", "lock_flag"])
    print(f"phase_error_start_ps = {PHASE_ERROR * 1e12:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    return figures["offset_ps"]


def two_runs(folder, setup, corner, args, pool):
    """Settling run with behavioural oscillator and dividers, and a short run on transistors alone.

    The two runs are independent, so they run side by side, one ngspice thread each."""
    vdd = setup[3]

    # run 1: settling, with the ring, dividers, output buffer and control buffers as fitted stand-ins
    settling_run = pool.submit(closed_loop, folder / "settling", setup, corner,
                               ["ring", "div2", "divcnt", "outbuf", "kitcells"], args.cycles, PHASE_ERROR, args.minutes)

    # run 2: every block on transistors, started near lock. It costs about 30 CPU minutes at tt
    # and twice that at ff, where the step limit must be halved, so CI makes it at tt alone;
    # the rows that need it stay open at ss and ff.
    transistor_run = None
    if corner in TRANSISTOR_CORNERS or args.all_corners:
        transistor_run = pool.submit(closed_loop, folder / "transistors", setup, corner, [], TRANSISTOR_CYCLES,
                                     TRANSISTOR_PHASE_ERROR, args.minutes)

    figures, wave, start, cpu_settling = settling_run.result()
    try:
        settling = edges.measure(wave, ref="v(refb)", fb="v(fb)", out="v(clk_out)", supply="i(vdd)", vdd=vdd,
                                 fref=F_REF, settle=start + SETTLE)
    except edges.MeasureError as error:
        sys.exit(f"loop: settling run: {error}")
    settling["lock_flag"] = int(float(wave["v(lock)"][-1]) > vdd / 2)
    print("loop_form = 2")
    print_figures(figures, ["preset_band", "preset_code", "preset_error_mhz", "ref_path_ps", "step_ps"], "_settling")
    print_figures(settling, ["locked", "offset_ps", "offset_spread_ps", "slips", "lock_flag"], "_settling")
    print(f"cpu_settling_s = {cpu_settling:.1f}")
    if transistor_run is None:
        print(f"cpu_s = {cpu_settling:.1f}")
        return settling["offset_ps"]

    figures, wave, start, cpu_transistors = transistor_run.result()
    try:
        transistors = edges.correction(wave, ref="v(refb)", fb="v(fb)", out="v(clk_out)", supply="i(vdd)", vdd=vdd,
                                       fref=F_REF, start=start, cycles=TRANSISTOR_CYCLES)
    except edges.MeasureError as error:
        sys.exit(f"loop: transistor run: {error}")
    print_figures(figures, ["preset_band", "preset_code", "preset_error_mhz", "ref_path_ps", "step_ps"], "_transistors")
    print_figures(transistors, ["count_ok", "offset_first_ps", "offset_last_ps", "correction_ok"], "_transistors")
    print(f"cpu_transistors_s = {cpu_transistors:.1f}")

    # figures of the rows, each from the run that can give it
    print(f"locked = {int(settling['locked'] and transistors['count_ok'] and transistors['correction_ok'])}")
    print(f"ref_spur_dbc = {transistors['ref_spur_dbc']:.2f}")
    print(f"power_mw = {transistors['power_mw']:.4f}")
    print(f"cpu_s = {cpu_settling + cpu_transistors:.1f}")
    return settling["offset_ps"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/loop/CORNER, or $SIGNOFF_DIR)")
    parser.add_argument("--form", choices=("two-run", "whole"), default="two-run",
                        help="two-run: behavioural settling run and a short transistor run; whole: all transistors")
    parser.add_argument("--cycles", type=int, default=60, help="reference cycles of the settling run")
    parser.add_argument("--seeds", type=int, default=30, help="named mismatch seeds of the detector")
    parser.add_argument("--minutes", type=float, default=85)
    parser.add_argument("--all-corners", action="store_true", help="make the short transistor run at ss and ff too")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build/loop" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner, vdd, header, netlist, kit = corner_setup(args, folder)
    setup = (header, netlist, kit, vdd)
    began = time.time()
    with ThreadPoolExecutor(max_workers=3) as pool:
        # detector offset over named seeds, beside the loop runs
        offsets = pool.submit(detector_offsets, folder / "bbpd", header, netlist, args.seeds) if args.seeds else None
        if args.form == "whole":
            offset = whole(folder, setup, corner, args)
        else:
            offset = two_runs(folder, setup, corner, args, pool)
        print(f"wall_s = {time.time() - began:.1f}")

        # the detector's offset at each seed, added to the loop's own offset
        if offsets is not None:
            values = offsets.result()
            nominal = values.pop(0)
            print(f"detector_offset_nominal_ps = {nominal:.3f}")
            for value in values:
                print(f"static_phase_error_ps = {abs(offset + value - nominal):.3f}")


def detector_offsets(folder, header, netlist, seeds):
    """Offsets in ps: the nominal detector first, then one a seed."""
    values = []
    for count, base, sigma in ((1, 0, 0.0), (seeds, 1, 0.02)):
        done = subprocess.run([sys.executable, str(ROOT / "benches/bbpd_offset.py"), "--header", str(header),
                               "--netlist", str(netlist), "--dir", str(folder / f"s{base}"), "--seeds", str(count),
                               "--sigma", str(sigma), "--seed-base", str(base)], capture_output=True, text=True)
        found = [float(value) for value in re.findall(r"^offset_ps = (\S+)$", done.stdout, re.M)]
        if done.returncode != 0 or len(found) != count:
            sys.exit(f"loop: the detector offset bench failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        values += found
    return values


if __name__ == "__main__":
    main()
