#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   block characterisation and real-number model runs
# ----------------------------------------------------------------------------
"""Characterise the analog blocks at a corner, write the model's parameter file and
run the real-number model with the real logic.

Under signoff the corner comes from $SIGNOFF_HEADER, the blocks from $SIGNOFF_NETLIST
and the run folder is $SIGNOFF_DIR. By hand the same decks are built from circuits/
and the locked corners. --write-params FILE stops after the parameter file.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import bbpd_offset  # noqa: E402
import dac  # noqa: E402
import loop  # noqa: E402
from nukmeasure import edgephase, edges, modelparams, modeltrace, segment, spicerun, stepfit  # noqa: E402
from nukmeasure.modeltrace import TraceError  # noqa: E402
from nukmeasure.segment import FINE_UNITS  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
TARGET_HZ = 4.0e9
BANDS = modelparams.BANDS
CODES = modelparams.CODES
CODE_BITS = 11
BAND_BITS = 4
EDGE = 20e-12
PROCESSES = 2


# ----------------------------------------------------------------------------
# Corner and netlist
# ----------------------------------------------------------------------------

@dataclass
class Setup:
    corner: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    kit: Path
    folder: Path


def corner_setup(args, folder):
    corner, vdd, header, netlist, kit = loop.corner_setup(args, folder)
    temp = float(os.environ.get("SIGNOFF_TEMP") or spicerun.corners()[corner]["temp"])
    return Setup(corner, vdd, temp, header, netlist, kit, folder)


def variant_header(setup, folder, temp=None, vdd=None):
    """The corner's header with the temperature or the supply moved; the last line wins."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [setup.header.read_text().rstrip()]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Oscillator decks: bias, DAC, ring, output buffer and dividers
# ----------------------------------------------------------------------------

def bits(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count - 1, -1, -1))


def oscillator_subckt(counter, vprop_source):
    """Blocks of the oscillator path, each loaded by its next stage.

    vprop is held at vbp by a source (vprop_source gives its waveform), so the ring runs
    as with the pump idle and the proportional path at rest.
    """
    counter_line = "Xdivcnt   vdd vss q m2 m1 m0 fb divcnt" if counter else "Cfb       fb vss {1f*wscale}"
    wires = ["nbias", "pbias", "nring", "vbp", "idac", "vprop", "osc", "q", "qb", "fb", "clk_out"]
    return f""".subckt model_osc vdd vss pd fast_start en {bits('band', BAND_BITS)} {bits('code', CODE_BITS)}
+ {bits('fine', FINE_UNITS)} m2 m1 m0 osc clk_out fb
Xbias     vdd vss pd fast_start nbias pbias nring vbp bias
Xidac     vdd vss nring {bits('code', CODE_BITS)} {bits('fine', FINE_UNITS)} idac idac
Xring     vdd vss pd nring {bits('band', BAND_BITS)} idac vprop osc ring
Xoutbuf   vdd vss en osc clk_out outbuf
Cspine    clk_out vss 150f
Xdiv2     vdd vss osc q qb div2
{counter_line}
Vprop     vprop vbp {vprop_source}
{chr(10).join(f"Cw_{name:<8} {name:<8} vss {{1f*wscale}}" for name in wires)}
.ends model_osc"""


# Tying a bit that never moves to its rail was tried: the stall at ff moved to another
# node, and the lower sweep at tt, which ran at 8 ps with its drivers, stalled at 0.69 ns.
def bit_sources(windows, prefix, count, field):
    """One PWL source and kit inverter a bit; the source is the bit's complement."""
    lines = []
    for index in range(count - 1, -1, -1):
        level = lambda window: 0 if (window[field] >> index) & 1 else 1
        points = [f"0 {{{level(windows[0])}*vdd}}"]
        for previous, window in zip(windows, windows[1:]):
            if level(window) != level(previous):
                start = window[0]
                points.append(f"{start:.6e} {{{level(previous)}*vdd}} {start + EDGE:.6e} {{{level(window)}*vdd}}")
        lines.append(f"V{prefix}{index:<6} {prefix}in{index} 0 pwl({' '.join(points)})")
        lines.append(f"X{prefix}{index:<6} 0 vstim {prefix}in{index} {prefix}{index} INVx1_ASAP7_75t_R")
        lines.append(f"Cw_{prefix}{index:<4} {prefix}{index} 0 {{1f*wscale}}")
    return "\n".join(lines)


def split_code(code):
    """(coarse code, thermometer of the fine units) of a nominal DAC value outside lock."""
    coarse, count = segment.split_code(code)
    return coarse, segment.thermometer(count)


def oscillator_deck(header, setup, windows, stop, max_step, counter=False, vprop_source="0", m_value=8,
                    saved=("v(osc)",)):
    """windows: (start time, band, code) in time order, the code a nominal DAC value."""
    split = [(start, band, *split_code(code)) for start, band, code in windows]
    # static controls tied to the rails; a kit driver on a pin that never moves only
    # adds a node on which ASAP7 can stall the time step
    statics = {"pd": "0", "fast_start": "vdd", "en": "en"}
    statics |= {f"m{index}": "vdd" if ((m_value - 1) >> index) & 1 else "0" for index in (2, 1, 0)}
    return f"""model bench: oscillator path at set bands and codes
.include {header}
.include {setup.netlist}
.include {setup.kit}
* The operating point needs the shunt and the longer iteration limit for the kit
* flip-flops of outbuf and divcnt. It puts the bias, DAC and mirrors at their DC
* values, and osc held low there starts the ring at once; a start from zero leaves
* nring a few mV low for tens of nanoseconds while the bias refills its filter.
* Plain Newton never converged here (500 iterations lost before gmin stepping),
* so noopiter starts with gmin stepping, which gives the same operating point.
.option klu method=trap abstol=1e-11 itl1=500 rshunt=1e10 noopiter
.ic v(osc)=0

{oscillator_subckt(counter, vprop_source)}

* ---- supplies ---------------------------------------------------------------
Vdd       vdd     0  {{vdd}}
Vstim     vstim   0  {{vdd}}

* en is low at the operating point, as the logic holds it at reset, and rises at
* once, so outbuf's self-bias closes while the ring starts. A kit driver here
* failed the operating point at 0.665 V, so a source drives the pin.
Ven       en      0  pwl(0 0 20p 0 40p {{vdd}})

* ---- band and code schedule -------------------------------------------------
{bit_sources(split, "band", BAND_BITS, 1)}
{bit_sources(split, "code", CODE_BITS, 2)}
{bit_sources(split, "fine", FINE_UNITS, 3)}

* The bias filters stay bypassed (fast_start high), which moves no DC level.
Xcore     vdd 0 {statics['pd']} {statics['fast_start']} {statics['en']} {bits('band', BAND_BITS)} {bits('code', CODE_BITS)}
+         {bits('fine', FINE_UNITS)} {statics['m2']} {statics['m1']} {statics['m0']} osc clk_out fb model_osc

{transient(saved, stop, max_step)}"""


def transient(saved, stop, max_step, first_step="1p"):
    """The analysis and the waveform file that run_wave reads."""
    return f""".save {' '.join(saved)}
.tran {first_step} {stop:.6e} 0 {max_step:.3e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.dat {' '.join(saved)}
.endc
.end
"""


OPERATING_POINT = "Initial Transient Solution"


def operating_point(log):
    """Node voltages of a transient's operating point, as ngspice prints it in batch mode."""
    if OPERATING_POINT not in log:
        return {}
    found, started = {}, False
    for line in log.split(OPERATING_POINT, 1)[1].split("\n"):
        fields = line.split()
        if not started:
            started = bool(fields) and fields[0] == "----"
            continue
        if len(fields) != 2:
            break
        try:
            value = float(fields[1])
        except ValueError:
            break
        if not fields[0].endswith("#branch"):
            found[fields[0]] = value
    return found


def seeded(text, points):
    """The deck with an earlier attempt's operating point as .nodeset, and plain Newton first.

    The retry of a stalled run has the same operating point, which took 34 s of the 51 s
    that the stalled nominal run at ff cost; from the nodeset Newton needs some 40
    iterations. Nodes that the deck sets by .ic keep their .ic.
    """
    if not points:
        return text
    fixed = set(re.findall(r"^\.ic v\((\S+?)\)", text, re.M))
    lines = [f".nodeset v({name})={value:.9g}" for name, value in points.items() if name not in fixed | {"0"}]
    text = re.sub(r"^(\.option .*?) noopiter$", r"\1", text, flags=re.M)
    return re.sub(r"^(\.save )", lambda match: "\n".join(lines) + "\n" + match[1], text, count=1, flags=re.M)


# A retry at 3/4 of the step was tried: the lower sweep at ff then stalled again at 6 ps
# after 86 s of CPU and cost more than going to half at once.
RETRY_STEPS = (0.5, 0.25)     # of the first step limit


def run_wave(text, folder, minutes=20):
    """Run a deck that writes wave.dat and read it back.

    A run that aborts with a time step too small is run again with half the step limit,
    twice at most, because the kit cells stall now and then on an edge at a coarse step.
    """
    transient_line = re.compile(r"^(\.tran \S+ \S+ 0 )(\S+)$", re.M)
    first = float(transient_line.search(text)[2])
    attempts = []
    for attempt in range(len(RETRY_STEPS) + 1):
        log, bad = spicerun.run(text, folder, minutes, stop_on_failure=False)
        attempts.append(f"{float(transient_line.search(text)[2]) * 1e12:g} ps "
                        f"{float((Path(folder) / 'cpu_s.txt').read_text()):.1f} s {'stalled' if bad else 'ran'}")
        (Path(folder) / "attempts.txt").write_text("\n".join(attempts) + "\n")
        if not bad:
            break
        if attempt == len(RETRY_STEPS) or not any("Timestep too small" in line for line in bad):
            sys.exit(f"model: ngspice failed in {folder}: {bad[:2]}")
        retry = RETRY_STEPS[attempt] * first
        text = transient_line.sub(lambda match: f"{match[1]}{retry:.3e}", text)
        if attempt == 0:
            text = seeded(text, operating_point(log))
    data = Path(folder) / "wave.dat"
    try:
        wave = edges.read_waveform(data)
    except edges.MeasureError as error:
        sys.exit(f"model: {error}")
    stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.M)[1])
    if wave.time[-1] < 0.999 * stop:
        sys.exit(f"model: the run in {folder} stopped at {wave.time[-1]:.4g} s of {stop:.4g} s")
    return wave


# ----------------------------------------------------------------------------
# Ring frequency over bands and codes
# ----------------------------------------------------------------------------

SETTLE = 0.3e-9               # after a band or code step
START_SETTLE = 0.8e-9         # after the start from the operating point
PERIODS = 2                   # least number of whole periods in a window
SWEEP_STEPS = {"low": 8e-12, "high": 4e-12}
# The lower sweep at ff stalls at 8 ps and the nominal run at 3 ps in every attempt, and
# each then reruns at half the step, so at ff they start there.
STALLED_STEPS = {"ff": {"sweep_low": 4e-12, "nominal": 1.5e-12}}


# Lowest frequency and band step below the ring bench's figures at each corner and its
# crossings, since the ring's current follows 1/rscale and its band step grows from ss to ff
LOW_RING = {"ss": (0.80e9, 0.16e9), "tt": (1.00e9, 0.22e9), "ff": (1.30e9, 0.30e9)}


def low_estimate(band, code, corner="ss"):
    """A frequency that the ring exceeds at the corner, which sizes each window."""
    bottom, step = LOW_RING.get(corner, LOW_RING["ss"])
    return bottom + step * (band + 2.5 * code / CODES[-1])


def schedule(points, corner="ss"):
    windows, start = [], 0.0
    for index, (band, code) in enumerate(points):
        windows.append((start, band, code))
        settle = START_SETTLE if index == 0 else SETTLE
        start += settle + (PERIODS + 1) / low_estimate(band, code, corner)
    return windows, start


def window_frequencies(rising, windows, stop, corner="ss"):
    """Mean frequency over the whole periods inside each window, after its settling time."""
    found = {}
    for index, (start, band, code) in enumerate(windows):
        begin = start + (START_SETTLE if index == 0 else SETTLE)
        end = windows[index + 1][0] if index + 1 < len(windows) else stop
        inside = rising[(rising >= begin) & (rising < end)]
        if inside.size < PERIODS + 1:
            sys.exit(f"model: band {band} code {code} gave {inside.size} ring edges in its window; "
                     f"the ring runs below {low_estimate(band, code, corner) / 1e9:.2f} GHz or stopped")
        found[(band, code)] = (inside.size - 1) / float(inside[-1] - inside[0])
    return found


def sweep(setup, half):
    """Ring frequency at every band of one half and every table code, vprop at vbp."""
    bands = range(0, BANDS // 2) if half == "low" else range(BANDS // 2, BANDS)
    windows, stop = schedule([(band, code) for band in bands for code in CODES], setup.corner)
    folder = setup.folder / f"sweep_{half}"
    step = STALLED_STEPS.get(setup.corner, {}).get(folder.name, SWEEP_STEPS[half])
    wave = run_wave(oscillator_deck(setup.header, setup, windows, stop, step), folder)
    rising = edges.rising_edges(wave.time, wave["v(osc)"], setup.vdd / 2)
    return window_frequencies(rising, windows, stop, setup.corner)


def lock_point(table, target=TARGET_HZ):
    """(band, code) nearest mid code that reaches the target, linear between table codes."""
    best = None
    for band in range(BANDS):
        row = [table[(band, code)] for code in CODES]
        if not row[0] <= target <= row[-1]:
            continue
        code = float(np.interp(target, row, CODES))
        if best is None or abs(code - CODES[1]) < abs(best[1] - CODES[1]):
            best = (band, code)
    if best is None:
        sys.exit(f"model: no band reaches {target / 1e9:.2f} GHz between codes 0 and {CODES[-1]}")
    return best[0], int(round(best[1]))


# ----------------------------------------------------------------------------
# Proportional gain, its pole, the divider delay and the drift
# ----------------------------------------------------------------------------

# outbuf's self-bias settles for 3 to 5 ns after en rises (slowest at ss) and moves the ring's load,
# so the step run's fit starts after it.
STEP_SETTLE = 5.0e-9
STEP_AT = STEP_SETTLE + 2.4e-9   # eight ring cycles after the start settles, as the fit needs
STEP_RUN = 4.2e-9             # one reference cycle and more after the step
STEP_VOLTS = 0.02
STEP_RISE = 10e-12
DIVIDER_M = 4                 # the fb edge path is the same at every modulus
DIVIDER_SETTLE = SETTLE       # the divider delay needs normal ring edges only
DIVIDER_RUN = DIVIDER_SETTLE + 2.3e-9   # one fb period at 4 GHz and its delay
DRIFT_RUN = START_SETTLE + 1.2e-9
DRIFT_TEMPS = (-40.0, 125.0)
DRIFT_SUPPLIES = (0.665, 0.735)


def divider_delay(rising_osc, rising_q, rising_fb):
    """Ring edge to fb edge, through the q edge that clocked the fb edge.

    Each stage's output edge is paired with the latest input edge before it, which holds
    while each stage's delay is below its input period.
    """
    delays = []
    for fb_time in rising_fb[rising_fb > DIVIDER_SETTLE]:
        q_time = rising_q[rising_q < fb_time]
        if q_time.size == 0:
            continue
        osc_time = rising_osc[rising_osc < q_time[-1]]
        if osc_time.size == 0:
            continue
        delays.append(fb_time - osc_time[-1])
    if not delays:
        sys.exit("model: no fb edge with its q and ring edges in the divider run")
    return float(np.median(delays))


def step_run(setup, band, code):
    """Kp, its pole and the share of it within one reference cycle, from a vprop step."""
    ramp = f"pwl(0 0 {STEP_AT:.6e} 0 {STEP_AT + STEP_RISE:.6e} {STEP_VOLTS})"
    text = oscillator_deck(setup.header, setup, [(0.0, band, code)], STEP_AT + STEP_RUN, 4e-12, vprop_source=ramp)
    wave = run_wave(text, setup.folder / "step")
    rising = edges.rising_edges(wave.time, wave["v(osc)"], setup.vdd / 2)
    try:
        fit = stepfit.fit_step(rising, STEP_AT + STEP_RISE / 2, STEP_VOLTS, before=STEP_AT - STEP_SETTLE)
    except edges.MeasureError as error:
        sys.exit(f"model: vprop step run: {error}")
    return {"kp": fit.kp, "pole": fit.pole, "cycle_ratio": fit.cycle_ratio, "lock_hz": fit.f0}


def drift_run(setup, band, code, name, temp=None, vdd=None):
    """Ring frequency at the lock code with the temperature or supply moved."""
    folder = setup.folder / f"drift_{name}"
    header = variant_header(setup, folder, temp, vdd)
    wave = run_wave(oscillator_deck(header, setup, [(0.0, band, code)], DRIFT_RUN, 3e-12), folder)
    rising = edges.rising_edges(wave.time, wave["v(osc)"], (vdd or setup.vdd) / 2)
    return window_frequencies(rising, [(0.0, band, code)], DRIFT_RUN)[(band, code)]


def nominal_run(setup, band, code):
    """Ring frequency at the lock code and the divider delay, with divcnt as div2's load."""
    step = STALLED_STEPS.get(setup.corner, {}).get("nominal", 3e-12)
    text = oscillator_deck(setup.header, setup, [(0.0, band, code)], DIVIDER_RUN, step, counter=True,
                           m_value=DIVIDER_M, saved=("v(osc)", "v(xcore.q)", "v(fb)"))
    wave = run_wave(text, setup.folder / "nominal")
    level = setup.vdd / 2
    rising = edges.rising_edges(wave.time, wave["v(osc)"], level)
    frequency = window_frequencies(rising, [(0.0, band, code)], DIVIDER_RUN)[(band, code)]
    delay = divider_delay(rising, edges.rising_edges(wave.time, wave["v(xcore.q)"], level),
                          edges.rising_edges(wave.time, wave["v(fb)"], level))
    return frequency, delay


# ----------------------------------------------------------------------------
# Pump currents, leakage and vbp at DC
# ----------------------------------------------------------------------------

PUMP_CODES = (5, 10, 20)
PUMP_PINS = ["up", "upb", "dn", "dnb", "fup", "fdn", "en"] + [f"icp{index}" for index in range(4, -1, -1)]


def pump_deck(setup):
    """Bias and pump at DC, vprop held at vbp; the pump's current into vprop at each state."""
    # each source is the complement of its pin; up and dn stay idle at DC
    idle = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    drivers = []
    for pin in PUMP_PINS:
        drivers.append(f"V{pin}_in  {pin}_in 0 {'0' if idle.get(pin, 0) else '{vdd}'}")
        drivers.append(f"X{pin:<6} 0 vstim {pin}_in {pin} INVx1_ASAP7_75t_R")
        drivers.append(f"Cw_{pin:<6} {pin} 0 {{1f*wscale}}")

    def state(en, force, code):
        lines = [f"alter Ven_in dc = {0 if en else '$&supply'}",
                 f"alter Vfup_in dc = {0 if force == 'up' else '$&supply'}",
                 f"alter Vfdn_in dc = {0 if force == 'dn' else '$&supply'}"]
        lines += [f"alter Vicp{index}_in dc = {0 if (code >> index) & 1 else '$&supply'}" for index in range(5)]
        return lines

    control = []
    for code in PUMP_CODES:
        for force in ("up", "dn"):
            control += state(True, force, code) + ["op", f"let i_{force}_{code} = i(Vhold)",
                                                   f'echo "i_{force}_{code} = $&i_{force}_{code}"']
    control += state(False, None, 10) + ["op", "let i_off = i(Vhold)", 'echo "i_off = $&i_off"',
                                         "let vbp_level = v(vbp)", 'echo "vbp_level = $&vbp_level"']
    return f"""model bench: pump current over codes, leakage and vbp
.include {setup.header}
.include {setup.netlist}
.include {setup.kit}
.option klu rshunt=1e10 itl1=500

Vdd       vdd     0  {{vdd}}
Vstim     vstim   0  {{vdd}}
Vfast     fast    0  {{vdd}}
Xbias     vdd 0 0 fast nbias pbias nring vbp bias
Xcp       vdd 0 up upb dn dnb fup fdn en {' '.join(f'icp{index}' for index in range(4, -1, -1))}
+         nbias pbias vbp vprop cp
Vhold     vprop   vbp  0
{chr(10).join(f"Cw_{name:<6} {name} 0 {{1f*wscale}}" for name in ("nbias", "pbias", "nring", "vbp", "vprop"))}
{chr(10).join(drivers)}

.csparam supply={{vdd}}
.control
{chr(10).join(control)}
.endc
.end
"""


def printed(log, name, source):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        sys.exit(f"model: {source} printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        sys.exit(f"model: {source} printed {name} = {found[0]!r}")
    if not math.isfinite(value):
        sys.exit(f"model: {source} printed {name} = {value}")
    return value


def pump_units(figures):
    """Unit currents as least-squares slopes through zero, with the leakage and vbp.

    Vhold carries the current out of vprop into vbp, so up reads positive and dn negative.
    """
    codes = np.array(PUMP_CODES, dtype=float)
    up = np.array([figures[f"i_up_{code}"] for code in PUMP_CODES])
    down = -np.array([figures[f"i_dn_{code}"] for code in PUMP_CODES])
    if np.any(up <= 0) or np.any(down <= 0):
        sys.exit(f"model: pump currents have the wrong sign: up {up}, dn {down}")
    return {"unit_up": float(codes @ up / (codes @ codes)), "unit_dn": float(codes @ down / (codes @ codes)),
            "leak": figures["i_off"], "vbp": figures["vbp_level"], "up": up, "dn": down}


def pump(setup):
    log = spicerun.run(pump_deck(setup), setup.folder / "pump", 10)
    names = [f"i_{force}_{code}" for code in PUMP_CODES for force in ("up", "dn")] + ["i_off", "vbp_level"]
    return pump_units({name: printed(log, name, "pump deck") for name in names})


# ----------------------------------------------------------------------------
# PFD into the pump and the BBPD at zero skew
# ----------------------------------------------------------------------------

FIRST_EDGE = 0.3e-9           # a short first cycle clears the detectors' start state
MEASURED_EDGE = 1.3e-9
PFD_STOP = MEASURED_EDGE + T_REF + 0.1e-9
PUMP_CODE = 10


def clock_source(name):
    """Falling source edges at the first and measured edges, so the kit inverter gives rising ones."""
    points = [(0, 1), (FIRST_EDGE, 1), (FIRST_EDGE + EDGE, 0), (FIRST_EDGE + 0.5e-9, 0),
              (FIRST_EDGE + 0.5e-9 + EDGE, 1), (MEASURED_EDGE, 1), (MEASURED_EDGE + EDGE, 0),
              (MEASURED_EDGE + T_REF / 2, 0), (MEASURED_EDGE + T_REF / 2 + EDGE, 1)]
    text = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
    return f"V{name}src {name}src 0 pwl({text})"


def detector_deck(setup, enabled=True):
    pins = {"en": int(enabled), "fup": 0, "fdn": 0} | {f"icp{index}": (PUMP_CODE >> index) & 1 for index in range(5)}
    drivers = []
    for pin, level in pins.items():
        drivers.append(f"X{pin:<6} 0 vstim {'0' if level else 'vstim'} {pin} INVx1_ASAP7_75t_R")
        drivers.append(f"Cw_{pin:<6} {pin} 0 {{1f*wscale}}")
    wires = ["ref", "fb", "up", "upb", "dn", "dnb", "early", "pfd_early", "nbias", "pbias", "nring", "vbp", "vprop"]
    saved = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vhold)"]
    title = "PFD into the pump at zero skew" if enabled else "PFD into the disabled pump"
    return f"""model bench: {title}
.include {setup.header}
.include {setup.netlist}
.include {setup.kit}
* The default solver, because KLU needs some 30 Newton steps a point with the pump
* as load; the shunt and abstol keep the pump's off stacks solvable at every corner.
* The operating point goes straight to gmin stepping, where plain Newton always ended.
.option method=trap rshunt=1e10 abstol=1e-10 itl1=500 noopiter

Vdd       vdd     0  {{vdd}}
Vstim     vstim   0  {{vdd}}
Vfast     fast    0  {{vdd}}
Xbias     vdd 0 0 fast nbias pbias nring vbp bias

* ---- ref and fb through kit inverters at zero skew ----------------------------
{clock_source("ref")}
{clock_source("fb")}
Xrefdrv   0 vstim refsrc ref INVx1_ASAP7_75t_R
Xfbdrv    0 vstim fbsrc fb INVx1_ASAP7_75t_R

* ---- detectors and pump, vprop held at vbp -------------------------------------
Xpfd      vdd 0 ref fb up upb dn dnb pfd
Xbbpd     vdd 0 ref fb dn early pfd_early bbpd
Xearly    0 vdd early early_b INVx1_ASAP7_75t_R
Xpearly   0 vdd pfd_early pfd_early_b INVx1_ASAP7_75t_R
Xcp       vdd 0 up upb dn dnb fup fdn en {' '.join(f'icp{index}' for index in range(4, -1, -1))}
+         nbias pbias vbp vprop cp
Vhold     vprop   vbp  0
{chr(10).join(drivers)}
{chr(10).join(f"Cw_{name:<9} {name} 0 {{1f*wscale}}" for name in wires)}

{transient(saved, PFD_STOP, 2e-12)}"""


def pfd_figures(wave, vdd):
    """Reset overlap, edge delays and net charge of the measured cycle."""
    level = vdd / 2
    begin = MEASURED_EDGE - 0.1e-9
    first = lambda found, name: found[found > begin][0] if np.any(found > begin) else sys.exit(
        f"model: no {name} edge in the measured cycle of the detector run")
    ref = first(edges.rising_edges(wave.time, wave["v(ref)"], level), "ref")
    fb = first(edges.rising_edges(wave.time, wave["v(fb)"], level), "fb")
    up_rise = first(edges.rising_edges(wave.time, wave["v(up)"], level), "up")
    dn_rise = first(edges.rising_edges(wave.time, wave["v(dn)"], level), "dn")
    up_fall = first(edges.falling_edges(wave.time, wave["v(up)"], level), "up falling")
    dn_fall = first(edges.falling_edges(wave.time, wave["v(dn)"], level), "dn falling")
    overlap = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if overlap <= 0:
        sys.exit("model: up and dn did not overlap at zero skew")

    # one whole reference cycle from just before the measured edge
    window = (wave.time >= begin) & (wave.time <= begin + T_REF)
    charge = float(np.trapezoid(wave["i(vhold)"][window], wave.time[window]))
    if wave.time[-1] < begin + T_REF:
        sys.exit("model: the detector run ended before its cycle")
    return {"reset": overlap, "delay": 0.5 * ((up_rise - ref) + (dn_rise - fb)), "charge": charge,
            "fb_to_dn": dn_rise - fb}


# The disabled pump's leakage is taken with the PFD running. Its switches then take
# about 0.19 fC a cycle out of vprop at tt, some 250 times the leakage at DC.
def detector(setup, enabled=True):
    folder = setup.folder / ("detector" if enabled else "detector_off")
    return pfd_figures(run_wave(detector_deck(setup, enabled), folder), setup.vdd)


# ----------------------------------------------------------------------------
# BBPD flips: early against fb, pfd_early against dn
# ----------------------------------------------------------------------------

PFD_EARLY_EDITS = (
    ("Vfbsrc   fbpulse  0 pulse(0 {vdd} {50p+skew} 15p 15p 1.985n 4n)", "Vfbsrc   fbpulse  0 0"),
    ("Vdnsrc   dnsrc  0 {vdd}", "Vdnsrc   dnsrc  0 pulse({vdd} 0 {50p+skew} 15p 15p 1.985n 4n)"),
    ("meas tran talign_fb when v(fb)=", "meas tran talign_fb when v(dn)="),
    ("meas tran tfb when v(fb)=", "meas tran tfb when v(dn)="),
    ("let level = v(early)[length(v(early)) - 1]", "let level = v(pfd_early)[length(v(pfd_early)) - 1]"),
)


# pfd_early comes through the PFD and resolves later than early: it keeps the offset
# bench's earlier window of +-20 ps, 9 halvings and 0.45 ns runs (0.30 ns left it
# unresolved at ss in the CI run of commit 12395a5).
PFD_EARLY_WINDOW_PS = 20.0
PFD_EARLY_STEPS = 9
PFD_EARLY_STOP_NS = 0.45


def pfd_early_deck(header_text, netlist_path):
    """The early offset bench's bisection, moved from fb's edge to dn's and read on pfd_early."""
    text = bbpd_offset.deck(header_text, netlist_path, PFD_EARLY_WINDOW_PS, PFD_EARLY_STEPS, PFD_EARLY_STOP_NS)
    text = text.replace("bbpd offset probe", "model bench: pfd_early threshold", 1)
    for old, new in PFD_EARLY_EDITS:
        if text.count(old) != 1:
            sys.exit(f"model: the offset bench's deck no longer holds {old!r} once")
        text = text.replace(old, new)
    return text


def pfd_early_threshold(setup):
    """dn-minus-ref skew at the BBPD pins at which pfd_early flips, in seconds."""
    folder = setup.folder / "pfd_early"
    folder.mkdir(parents=True, exist_ok=True)
    # The offset bench's drivers are kit cells that the blocks' own netlist need not hold.
    cells = folder / "cells_and_kit.spice"
    cells.write_text(setup.netlist.read_text() + "\n" + setup.kit.read_text())
    log = spicerun.run(pfd_early_deck(setup.header.read_text(), cells), folder, 10)
    if "failed!" in log:
        sys.exit(f"model: a measure failed in {folder}")
    try:
        rows = bbpd_offset.parse_probes(log, PFD_EARLY_STOP_NS)
        if len(rows) != PFD_EARLY_STEPS + 2:
            raise bbpd_offset.OffsetError(f"{len(rows)} probes, expected {PFD_EARLY_STEPS + 2}")
        pairs = [((dn_time - ref_time) * 1e12, level) for _, level, ref_time, dn_time, _, _ in rows]
        return bbpd_offset.find_flip(pairs, rows[0][4]) * 1e-12
    except bbpd_offset.OffsetError as error:
        sys.exit(f"model: pfd_early threshold: {error}")


# the bisection's last bracket of earlier runs, kept as the model's detector window
EARLY_SWEEP = bbpd_offset.Sweep(step_ps=2 * bbpd_offset.WINDOW_PS / 2 ** bbpd_offset.STEPS)


def early_offset(setup):
    """(offset, skew step of the sweep) of early at the pins, in seconds, without mismatch."""
    try:
        offset = bbpd_offset.run_seed(setup.header.read_text(),
                                      setup.netlist.read_text() + "\n" + setup.kit.read_text(),
                                      setup.folder / "early", 0, 0.0, EARLY_SWEEP)
    except bbpd_offset.OffsetError as error:
        sys.exit(f"model: early offset: {error}")
    return offset * 1e-12, EARLY_SWEEP.step_ps * 1e-12


# ----------------------------------------------------------------------------
# Bias start
# ----------------------------------------------------------------------------

BIAS_RELEASE = 1e-9
BIAS_STOP = 110e-9            # 20 ns past the slowest settling (62 ns at ss) and its 10 ns mean
BIAS_SETTLED = 0.01


def bias_deck(setup):
    return f"""model bench: bias start from power-down
.include {setup.header}
.include {setup.netlist}
.include {setup.kit}
* The disabled pump's off stacks leave mid nodes set by leakage alone, and the
* operating point fails at ff cold without the shunt. It goes straight to gmin
* stepping, where plain Newton always ended.
.option method=trap rshunt=1e10 itl1=500 noopiter

Vdd       vdd     0  {{vdd}}
Vstim     vstim   0  {{vdd}}
Vhalf     half    0  {{vdd/2}}

* ---- pd falls with fast_start high, as the sequencer starts the bias -------------
Vpdsrc    pdsrc   0  pwl(0 0 {BIAS_RELEASE:.6e} 0 {BIAS_RELEASE + EDGE:.6e} {{vdd}})
Xpd       0 vstim pdsrc pd INVx1_ASAP7_75t_R
Xfast     0 vstim 0 fast_start INVx1_ASAP7_75t_R
Xringpd   0 vstim 0 ringpd INVx1_ASAP7_75t_R
Xcpen     0 vstim vstim cp_en INVx1_ASAP7_75t_R
Xcode     0 vstim 0 code_high INVx1_ASAP7_75t_R

* ---- bias and the blocks that it feeds -------------------------------------------
* The ring stays in power-down, since a running ring would need a step ten times finer.
Xbias     vdd 0 pd fast_start nbias pbias nring vbp bias
Xidac     vdd 0 nring code_high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 idac idac
Xring     vdd 0 ringpd nring 0 0 0 0 idac vbp osc ring
Xcp       vdd 0 0 vdd 0 vdd 0 0 cp_en 0 0 0 0 0 nbias pbias vbp vbp cp
Vsense    sense   half 0
* sense copy of the ring's interface stack
Nsensea   sense   nring xsense 0 nmos_lvt L=20n nfin=20
Nsenseb   xsense  nring 0 0 nmos_lvt L=20n nfin=20
{chr(10).join(f"Cw_{name:<9} {name} 0 {{1f*wscale}}" for name in
              ("pd", "fast_start", "ringpd", "cp_en", "code_high", "nbias", "pbias", "nring", "vbp", "idac", "osc"))}

{transient(["i(vsense)"], BIAS_STOP, 50e-12, "10p")}"""


def settling_time(time, current, release, stop):
    """Release to the last time the current leaves 1 % of its mean over the last 10 ns."""
    current = np.abs(current)
    final = float(np.mean(current[time > stop - 10e-9]))
    if final < 1e-6:
        sys.exit(f"model: the bias did not start ({final:.3g} A in the nring mirror)")
    outside = np.nonzero(np.abs(current / final - 1) > BIAS_SETTLED)[0]
    if outside.size == 0 or time[outside[-1]] > stop - 20e-9:
        sys.exit("model: the nring mirror current did not settle within the bias run")
    return float(time[outside[-1]] - release), final


def bias_start(setup):
    """pd release to the settled current of a 20-fin mirror on nring, and that current."""
    wave = run_wave(bias_deck(setup), setup.folder / "bias")
    return settling_time(wave.time, wave["i(vsense)"], BIAS_RELEASE + EDGE / 2, BIAS_STOP)


# ----------------------------------------------------------------------------
# Passives of the proportional path, read from the pump's netlist
# ----------------------------------------------------------------------------

SCALED = re.compile(r"\{\s*([0-9.]+(?:e[-+]?\d+)?)\s*([a-zA-Z]*)\s*\*\s*(rscale|cscale)\s*\}")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def corner_scale(setup, name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    return float(value) if value else float(spicerun.corners()[setup.corner]["params"][name])


def proportional_passives(setup):
    """(R from vprop to vbp, C from vprop to vss) of .subckt cp at the corner's scales."""
    text = setup.netlist.read_text()
    body = re.search(r"(?ims)^\.subckt\s+cp\s.*?^\.ends\b", text)
    if not body:
        sys.exit(f"model: {setup.netlist} holds no .subckt cp")
    found = {}
    for line in body.group(0).split("\n"):
        fields = line.split()
        if len(fields) < 4 or fields[0][0].upper() not in "RC":
            continue
        kind, nodes = fields[0][0].upper(), set(fields[1:3])
        wanted = {"R": {"vprop", "vbp"}, "C": {"vprop", "vss"}}[kind]
        match = SCALED.match(fields[3])
        if nodes != wanted:
            continue
        if not match or match[2].lower() not in SUFFIX:
            sys.exit(f"model: cannot read the value of {fields[0]} in .subckt cp: {fields[3]}")
        if kind in found:
            sys.exit(f"model: .subckt cp has more than one {kind} on vprop")
        found[kind] = float(match[1]) * SUFFIX[match[2].lower()] * corner_scale(setup, match[3])
    if set(found) != {"R", "C"}:
        sys.exit("model: .subckt cp lacks the resistor to vbp or the capacitor to vss on vprop")
    return found["R"], found["C"]


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

JITTER_BUDGET = 3.9e-12       # rms in loop, sum of every source of the jitter budget
CROSSOVER = 4e6


def ring_jitter():
    """Period jitter of one ring cycle that gives the whole budget through the trimmed loop.

    A first-order loop that corrects a fraction 2*pi*f_c/f_out of the time error each ring
    cycle holds a white period jitter s_c at s_c/sqrt(4*pi*f_c/f_out) rms.
    """
    return JITTER_BUDGET * math.sqrt(4 * math.pi * CROSSOVER / TARGET_HZ)


def characterise(setup):
    """Every block figure that the model takes, as parameter-file values, and the lock point."""
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        low = pool.submit(sweep, setup, "low")
        pump_run = pool.submit(pump, setup)
        bias_run = pool.submit(bias_start, setup)
        detector_run = pool.submit(detector, setup)
        disabled_run = pool.submit(detector, setup, False)
        threshold_run = pool.submit(pfd_early_threshold, setup)
        early_run = pool.submit(early_offset, setup)
        high = pool.submit(sweep, setup, "high")
        table = low.result() | high.result()

        band, code = lock_point(table)
        step_future = pool.submit(step_run, setup, band, code)
        nominal_future = pool.submit(nominal_run, setup, band, code)
        drift_runs = {}
        for temp in DRIFT_TEMPS:
            drift_runs[f"t{temp:g}"] = pool.submit(drift_run, setup, band, code, f"t{temp:g}", temp=temp)
        for vdd in DRIFT_SUPPLIES:
            drift_runs[f"v{vdd:g}"] = pool.submit(drift_run, setup, band, code, f"v{vdd:g}", vdd=vdd)
        pumped, (start, iring), pfd = pump_run.result(), bias_run.result(), detector_run.result()
        disabled = disabled_run.result()
        threshold, (offset, window) = threshold_run.result(), early_run.result()
        step, (lock_hz, div_delay) = step_future.result(), nominal_future.result()
        drift = {"nominal": lock_hz} | {name: run.result() for name, run in drift_runs.items()}

    nominal = drift["nominal"]
    resistor, capacitor = proportional_passives(setup)
    values = {"vdd_v": setup.vdd, "temp_c": setup.temp}
    values |= {modelparams.ring_key(b, c): frequency for (b, c), frequency in table.items()}
    values |= proportional_values(step, pumped, resistor, capacitor)
    values |= {
        "cp_charge_c":        pfd["charge"],
        "cp_leak_a":          disabled["charge"] / T_REF,
        "pfd_reset_s":        pfd["reset"],
        "pfd_delay_s":        pfd["delay"],
        "bbpd_offset_s":      offset,
        "bbpd_window_s":      window,
        "pfd_early_offset_s": threshold - pfd["fb_to_dn"],
        "div_delay_s":        div_delay,
        "bias_start_s":       start,
        "drift_temp_per_k":   (drift["t125"] - drift["t-40"]) / (165.0 * nominal),
        "drift_vdd_per_v":    (drift["v0.735"] - drift["v0.665"]) / (0.07 * nominal),
        "ring_jitter_s":      ring_jitter(),
    }
    extra = {"lock_band": band, "lock_code": code, "lock_hz": nominal, "step_lock_hz": step["lock_hz"],
             "kp_cycle_ratio": step["cycle_ratio"],
             "iring_a": iring, "pump_up": pumped["up"], "pump_dn": pumped["dn"], "leak_dc_a": pumped["leak"],
             "pfd_early_threshold_s": threshold, "drift": drift,
             "dac_lsb_hz": (table[(band, CODES[-1])] - table[(band, 0)]) / CODES[-1]}
    return values, extra


def proportional_values(step, pumped, resistor, capacitor):
    """Parameter-file values of the proportional path: the ring's Kp and pole, pump and passives."""
    return {
        "kp_hz_per_v":        step["kp"],
        "kp_pole_hz":         step["pole"],
        "vbp_v":              pumped["vbp"],
        "r_prop_ohm":         resistor,
        "c_ripple_f":         capacitor,
        "icp_unit_up_a":      pumped["unit_up"],
        "icp_unit_dn_a":      pumped["unit_dn"],
    }


PROPORTIONAL_KEYS = ("kp_hz_per_v", "kp_pole_hz", "vbp_v", "r_prop_ohm", "c_ripple_f", "icp_unit_up_a",
                     "icp_unit_dn_a")


def characterise_proportional(setup, base):
    """The proportional path's figures (pump, its passives, the ring's Kp and pole), the rest from base.

    A phase step's decay depends on the proportional path alone, so a comparison of decays
    needs only these measured again; base is a parameter file of the same corner.
    """
    if abs(base["vdd_v"] - setup.vdd) > 1e-6 or abs(base["temp_c"] - setup.temp) > 1e-6:
        sys.exit(f"model: the base parameters are for {base['vdd_v']:g} V and {base['temp_c']:g} C, "
                 f"not for corner {setup.corner} ({setup.vdd:g} V, {setup.temp:g} C)")
    table = {(band, code): base[modelparams.ring_key(band, code)] for band in range(BANDS) for code in CODES}
    band, code = lock_point(table)
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        pump_run = pool.submit(pump, setup)
        step_future = pool.submit(step_run, setup, band, code)
        pumped, step = pump_run.result(), step_future.result()
    measured = proportional_values(step, pumped, *proportional_passives(setup))
    return dict(base) | measured, {"lock_band": band, "lock_code": code}


def write_params(path, setup, values, extra):
    comments = [f"corner {setup.corner}: {setup.vdd:g} V, {setup.temp:g} C, schematic with estimated wire loads",
                f"lock point {TARGET_HZ / 1e9:g} GHz at band {extra['lock_band']}, code {extra['lock_code']}",
                f"ring_jitter_s is assumed, not measured: it carries the whole {JITTER_BUDGET * 1e12:g} ps rms "
                f"jitter budget as white period jitter of the ring through a {CROSSOVER / 1e6:g} MHz first-order loop, "
                f"until the noise bench measures the ring"]
    modelparams.write(path, values, f"benches/model.py at corner {setup.corner}", comments)


def print_run_costs(folder):
    """CPU time of each characterisation run, every attempt of a retried run included."""
    for run in sorted(path for path in folder.iterdir() if (path / "cpu_s.txt").is_file()):
        attempts = run / "attempts.txt"
        if attempts.is_file():
            lines = attempts.read_text().split("\n")[:-1]
            total = sum(float(line.split()[2]) for line in lines)
            print(f"note: run {run.name} took {total:.1f} s of CPU ({', '.join(lines)})")
        else:
            print(f"note: run {run.name} took {float((run / 'cpu_s.txt').read_text()):.1f} s of CPU")


def print_characterisation(values, extra):
    print("note: the figures below up to the model runs come from the schematic at this corner")
    figures = [
        ("lock_band",              extra["lock_band"],                      "{:d}"),
        ("lock_code",              extra["lock_code"],                      "{:d}"),
        ("ring_fmin_ghz",          values[modelparams.ring_key(0, 0)] / 1e9, "{:.4f}"),
        ("ring_fmax_ghz",          values[modelparams.ring_key(BANDS - 1, CODES[-1])] / 1e9, "{:.4f}"),
        ("lock_frequency_ghz",     extra["lock_hz"] / 1e9,                  "{:.4f}"),
        ("dac_lsb_mhz",            extra["dac_lsb_hz"] / 1e6,               "{:.4f}"),
        ("kp_ghz_per_v",           values["kp_hz_per_v"] / 1e9,             "{:.4f}"),
        ("kp_pole_mhz",            values["kp_pole_hz"] / 1e6,              "{:.1f}"),
        ("kp_cycle_ratio",         extra["kp_cycle_ratio"],                 "{:.4f}"),
        ("vbp_v",                  values["vbp_v"],                         "{:.4f}"),
        ("icp_unit_up_ua",         values["icp_unit_up_a"] * 1e6,           "{:.4f}"),
        ("icp_unit_dn_ua",         values["icp_unit_dn_a"] * 1e6,           "{:.4f}"),
        ("cp_charge_fc",           values["cp_charge_c"] * 1e15,            "{:.4f}"),
        ("cp_leak_na",             values["cp_leak_a"] * 1e9,               "{:.4f}"),
        ("cp_leak_dc_na",          extra["leak_dc_a"] * 1e9,                "{:.4f}"),
        ("pfd_reset_ps",           values["pfd_reset_s"] * 1e12,            "{:.2f}"),
        ("pfd_delay_ps",           values["pfd_delay_s"] * 1e12,            "{:.2f}"),
        ("bbpd_offset_ps",         values["bbpd_offset_s"] * 1e12,          "{:.3f}"),
        ("pfd_early_offset_ps",    values["pfd_early_offset_s"] * 1e12,     "{:.2f}"),
        ("div_delay_ps",           values["div_delay_s"] * 1e12,            "{:.2f}"),
        ("bias_start_ns",          values["bias_start_s"] * 1e9,            "{:.2f}"),
        ("drift_temp_ppm_per_k",   values["drift_temp_per_k"] * 1e6,        "{:.1f}"),
        ("drift_vdd_pct_per_v",    values["drift_vdd_per_v"] * 100,         "{:.2f}"),
        ("ring_cold_ghz",          extra["drift"]["t-40"] / 1e9,            "{:.4f}"),
        ("ring_hot_ghz",           extra["drift"]["t125"] / 1e9,            "{:.4f}"),
        ("ring_low_supply_ghz",    extra["drift"]["v0.665"] / 1e9,          "{:.4f}"),
        ("ring_high_supply_ghz",   extra["drift"]["v0.735"] / 1e9,          "{:.4f}"),
    ]
    for code in PUMP_CODES:
        index = PUMP_CODES.index(code)
        figures.append((f"icp_up_c{code}_ua", extra["pump_up"][index] * 1e6, "{:.3f}"))
        figures.append((f"icp_dn_c{code}_ua", extra["pump_dn"][index] * 1e6, "{:.3f}"))
    width = max(len(name) for name, _, _ in figures)
    for name, value, form in figures:
        print(f"{name:<{width}} = {form.format(value)}")


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

DIVIDES = (4, 5, 6, 7, 8)
RING_PHASES_PS = tuple(500.0 * index for index in range(8))
LOCK_SEEDS = {"s1": 11, "s2": 23, "s3": 37, "s4": 41}
LOCK_STOP_US = 6.0
LOCKED_AFTER_US = 5.0         # every run that measures in lock starts its event here
MODULATIONS = tuple(float(value) for value in np.geomspace(0.3e6, 30e6, 12))
MODULATION_PS = 5.0
MODULATION_SETTLE_US = 2.0
MODULATION_LEAST_US = 3.0
DIVIDE_RELOCK_US = 2.0
PRESET_MODULATION_US = 2.0
PRESET_GEAR = 16           # finest integral step
CROSSOVER_TARGET = 4e6
RELOCK_CHANGE = (8, 6)
DIVIDE_CHANGES = ((4, 5), (5, 6), (6, 7), (7, 8), (4, 6), (6, 8), (4, 8))
DIVIDE_RUN_US = 10.0          # after the write, for the slowest raise to relock
SUPPLY_STEP = 0.05
SUPPLY_RAMP_US = 1.0
TEMP_RAMP_K = 165.0
TEMP_RAMP_US = 1000.0
NOISE_US = 100.0
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
ASSERTION_LINE = re.compile(r"^assert (\w+) failed at ", re.M)


@dataclass
class ModelRun:
    name: str
    plusargs: dict
    edges: bool = False


def run_model(binary, params, folder, run):
    """One model run in its own folder: (folder, printed figures).

    A run that fails its own assertions still gives its figures, and the count is kept
    in assert_failures. Any other non-zero exit, or a run that prints no count, fails.
    """
    folder = folder / run.name
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = {"params": params} | run.plusargs
    if run.edges:
        plusargs["edges"] = folder / "edges.txt"
    command = [str(binary), "+verilator+quiet"] + [f"+{key}={value}" for key, value in plusargs.items()]
    (folder / "command.txt").write_text(" ".join(command) + "\n")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    figures = {}
    for name, value in FIGURE_LINE.findall(done.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    failures = figures.get("assert_failures")
    if failures is None or (done.returncode != 0) != (failures > 0):
        tail = (done.stdout + done.stderr).strip().split("\n")[-3:]
        sys.exit(f"model: run {run.name} failed (exit {done.returncode}): {' | '.join(tail)}")
    return folder, figures


def failed_assertions(folder):
    """Names of the assertions that a model run printed as failed, one entry a failure."""
    return ASSERTION_LINE.findall((folder / "run.log").read_text())


def figure_of(result, name, run):
    folder, figures = result
    if name not in figures:
        sys.exit(f"model: run {run} printed no {name} (see {folder / 'run.log'})")
    return figures[name]


def transfer_point(results, modulation, divide, begin_us, stop_us):
    """Transfer from the runs of opposite modulation, which share their noise."""
    runs = [(edgephase.read_edges(folder / "edges.txt.ref"), edgephase.read_edges(folder / "edges.txt"))
            for folder, _ in results]
    return edgephase.transfer_pair(*runs, 2 * divide, F_REF, modulation, begin_us * 1e-6,
                                   (begin_us + MODULATION_SETTLE_US) * 1e-6, stop_us * 1e-6)


@dataclass
class TransferCase:
    label: str
    first_m: int
    final_m: int
    preset: bool = False

    @property
    def start_us(self):
        """Modulation start; after a divide change the loop gets time to relock first."""
        if self.preset:
            return PRESET_MODULATION_US
        return LOCKED_AFTER_US + (DIVIDE_RELOCK_US if self.final_m != self.first_m else 0.0)


TRANSFER_CASES = (TransferCase("n16", 8, 8), TransferCase("n8", 4, 4),
                  TransferCase("n8_after_change", 8, 4), TransferCase("n16_after_change", 4, 8))
PRESET_CASES = (TransferCase("preset_n16", 8, 8, True), TransferCase("preset_n8", 4, 4, True))


def crossover(icp, values, divide):
    """Proportional crossover Icp*R*Kp/(2*pi*N) of a pump code."""
    unit = 0.5 * (values["icp_unit_up_a"] + values["icp_unit_dn_a"])
    return icp * unit * values["r_prop_ohm"] * values["kp_hz_per_v"] / (2 * math.pi * 2 * divide)


def preset_state(values, divide):
    """Override state at the lock point of N = 2*divide, with the pump code that gives a 4 MHz crossover."""
    table = {(band, code): values[modelparams.ring_key(band, code)] for band in range(BANDS) for code in CODES}
    band, code = lock_point(table, 2 * divide * F_REF)
    icp = min(31, max(1, round(CROSSOVER_TARGET / crossover(1, values, divide))))
    return {"preset": 1, "band": band, "code": code, "fraction": 0, "icp": icp, "gear": PRESET_GEAR}


def modulation_runs(case, modulation, values):
    """Two runs with the same noise and opposite modulation, their start and stop in us."""
    start = case.start_us
    stop = start + MODULATION_SETTLE_US + max(MODULATION_LEAST_US, 3e6 / modulation)
    # The ring's budgeted jitter stays on: without it the BBPD gives long runs of one sign
    # under any modulation, the gear rises, and the peaking is the gear's, not the loop's.
    # The modulation stays below that jitter, and the pair cancels the jitter's own share.
    plusargs = {"m": case.first_m, "stop_us": f"{stop:.4f}", "mod_hz": f"{modulation:.6g}",
                "mod_start_us": start, "noise": 1, "seed": 1}
    if case.final_m != case.first_m:
        plusargs |= {"divide_m": case.final_m, "divide_us": LOCKED_AFTER_US}
    if case.preset:
        plusargs |= preset_state(values, case.first_m)
    name = f"transfer_{case.label}_{modulation / 1e6:.3f}mhz"
    runs = [ModelRun(f"{name}_{sign}", plusargs | {"mod_ps": f"{factor * MODULATION_PS:g}"}, edges=True)
            for sign, factor in (("plus", 1), ("minus", -1))]
    return runs, start, stop


def lock_runs():
    """Starts from reset at every M and ring phase, without noise and under each named seed."""
    runs = []
    for divide in DIVIDES:
        for phase in RING_PHASES_PS:
            base = {"m": divide, "ring_phase_ps": f"{phase:g}", "stop_us": LOCK_STOP_US}
            quiet = base | {"seed": 1}
            if divide == 8 and phase == 0:
                quiet["trace"] = "trace.txt"
            runs.append(ModelRun(f"lock_m{divide}_r{phase:g}_quiet", quiet))
            runs += [ModelRun(f"lock_m{divide}_r{phase:g}_{name}", base | {"noise": 1, "seed": seed})
                     for name, seed in LOCK_SEEDS.items()]
    return runs


def divide_runs():
    """Every change between adjacent ratios and between N = 8, 12 and 16, both ways, without noise."""
    changes = [change for pair in DIVIDE_CHANGES for change in (pair, pair[::-1])]
    return [ModelRun(f"divide_m{first}_to_m{final}", {"m": first, "divide_m": final, "divide_us": LOCKED_AFTER_US,
                                                      "stop_us": LOCKED_AFTER_US + DIVIDE_RUN_US, "seed": 1},
                     edges=True)
            for first, final in changes]


def divide_excess(result, run):
    """Excess of the shortest clk_out period from the DIVIDE write on, over the higher frequency."""
    folder, figures = result
    first, final = run.plusargs["m"], run.plusargs["divide_m"]
    written = figure_of(result, "divide_at_us", run.name)
    if written < 0:
        raise edgephase.PhaseError(f"run {run.name} never wrote DIVIDE")
    times = edgephase.read_edges(folder / "edges.txt")
    return edgephase.period_excess_pct(times, 2 * max(first, final) * F_REF, written * 1e-6)


def model_figures(binary, params, folder, carry_params):
    """Run every case of the model, side by side, and return the row figures and the failures.

    carry_params is the parameter file with the worst DAC seed's weights, for the carry runs.
    """
    locks = lock_runs()
    values = modelparams.read(params)
    modulated_runs = [(case, modulation) + modulation_runs(case, modulation, values)
                      for case in TRANSFER_CASES + PRESET_CASES for modulation in MODULATIONS]
    changes = divide_runs()
    relock = next(run for run in changes if (run.plusargs["m"], run.plusargs["divide_m"]) == RELOCK_CHANGE)
    supply = [ModelRun(f"supply_{sign}", {"m": 8, "vdd_step": f"{factor * SUPPLY_STEP:g}", "vdd_ramp_us": SUPPLY_RAMP_US,
                                          "vdd_at_us": LOCKED_AFTER_US, "stop_us": LOCKED_AFTER_US + 5.0, "seed": 1})
              for sign, factor in (("down", -1), ("up", 1))]
    heat = [ModelRun(f"temperature_{sign}", {"m": 8, "temp_ramp_k": f"{factor * TEMP_RAMP_K:g}",
                                             "temp_ramp_us": TEMP_RAMP_US, "temp_at_us": LOCKED_AFTER_US,
                                             "stop_us": LOCKED_AFTER_US + TEMP_RAMP_US + 5.0, "seed": 1})
            for sign, factor in (("up", 1), ("down", -1))]
    noise = ModelRun("noise", {"m": 8, "noise": 1, "stop_us": LOCKED_AFTER_US + NOISE_US, "seed": 7})
    try:
        carries = ramp_runs() + carry_runs(modelparams.read(carry_params))
    except (TraceError, modelparams.ParamsError) as error:
        sys.exit(f"model: carry runs: {error}")

    # long runs first, so that the pool ends on short ones
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        submit = lambda run: pool.submit(run_model, binary, params, folder, run)
        futures = {run.name: submit(run) for run in heat + [noise] + changes + locks + supply}
        futures |= {run.name: pool.submit(run_model, binary, carry_params, folder, run) for run in carries}
        modulated = [(case, modulation, start, stop, [submit(run) for run in runs])
                     for case, modulation, runs, start, stop in modulated_runs]
        results = {name: future.result() for name, future in futures.items()}
        results |= {future.result()[0].name: future.result() for entry in modulated for future in entry[4]}

    # A late lock is judged by lock_time_us and by the event runs' own check below, and a
    # loss of lock in a supply or temperature run by lock_losses. Any other failed assertion
    # stops the bench.
    carried = {name: {"lock_time"} for name in results}
    carried |= {run.name: {"lock_time", "lock_lost"} for run in supply + heat + carries}
    problems = [f"run {name} failed the assertion {failed}"
                for name, result in results.items() for failed in failed_assertions(result[0])
                if failed not in carried[name]]
    problems += [f"run {name} counted {int(result[1]['assert_failures'])} failed assertions but named "
                 f"{len(failed_assertions(result[0]))}" for name, result in results.items()
                 if len(failed_assertions(result[0])) != result[1]["assert_failures"]]
    notes = []
    for name, result in results.items():
        failures = failed_assertions(result[0])
        for failed in sorted(set(failures) & carried[name]):
            count = failures.count(failed)
            notes.append(f"run {name} failed the assertion {failed}" + (f" {count} times" if count > 1 else "")
                         + ", carried by its figures")
    lock_times = {run.name: figure_of(results[run.name], "lock_time_us", run.name) for run in locks}
    figures = {"lock_times": lock_times, "lock_time_us": edgephase.worst_highest(lock_times.values()),
               "bands": {}, "transfers": {}, "transfer_gear_raises": {}}

    # closed-loop transfer of each case
    for case in TRANSFER_CASES + PRESET_CASES:
        points = []
        for entry_case, modulation, start, stop, futures in modulated:
            if entry_case is not case:
                continue
            try:
                points.append(transfer_point([future.result() for future in futures], modulation, case.final_m,
                                             start, stop))
            except edgephase.PhaseError as error:
                problems.append(f"transfer {case.label} at {modulation / 1e6:.3g} MHz: {error}")
                break
        else:
            figures["transfers"][case.label] = points
            figures["transfer_gear_raises"][case.label] = sum(
                figure_of(future.result(), "gear_raises", case.label)
                for entry in modulated if entry[0] is case for future in entry[4])
            try:
                figures["bands"][case.label] = edgephase.bandwidth_peaking(MODULATIONS, points)
            except edgephase.PhaseError as error:
                problems.append(f"closed-loop transfer {case.label}: {error}")
    trimmed = [figures["bands"][case.label] for case in TRANSFER_CASES if case.label in figures["bands"]]
    if len(trimmed) == len(TRANSFER_CASES):
        figures["bandwidth_mhz"] = edgephase.worst_in_band([value[0] / 1e6 for value in trimmed], 3.0, 8.0)
        figures["peaking_db"] = max(value[1] for value in trimmed)

    # trimmed pump code against the crossover that it gives
    figures["crossovers"] = {}
    for divide in (8, 4):
        name = f"lock_m{divide}_r0_quiet"
        icp = figure_of(results[name], "icp", name)
        figures["crossovers"][divide] = (icp, crossover(icp, values, divide))

    # runs whose event must find the loop in lock
    figures["events"] = {}
    for run in changes + supply + heat + [noise]:
        locked = figure_of(results[run.name], "lock_time_us", run.name)
        figures["events"][run.name] = {name: figure_of(results[run.name], name, run.name)
                                       for name in ("lock_time_us", "relock_ns", "lock_losses", "gear_raises",
                                                    "lock_drops")}
        if not 0 <= locked <= LOCKED_AFTER_US:
            problems.append(f"run {run.name} was not in lock when its event began at {LOCKED_AFTER_US:g} us "
                            f"(lock_time_us = {locked:g})")

    # single clk_out periods through each divide change
    figures["excess"] = {}
    for run in changes:
        if figures["events"][run.name]["relock_ns"] < 0:
            problems.append(f"run {run.name} did not relock within {DIVIDE_RUN_US:g} us of the change")
        try:
            figures["excess"][run.name] = divide_excess(results[run.name], run)
        except edgephase.PhaseError as error:
            problems.append(f"divide change {run.name}: {error}")
    if len(figures["excess"]) == len(changes):
        figures["divide_overshoot_pct"] = edgephase.overshoot_pct(figures["excess"].values())

    # falls of the lock flag that no loss of lock or divide change explains, in every run
    figures["drops"] = {name: figure_of(result, "lock_drops", name) for name, result in results.items()}
    figures["relock_ns"] = figures["events"][relock.name]["relock_ns"]
    figures["lock_losses"] = sum(figures["events"][run.name]["lock_losses"] for run in supply + heat)
    figures["gear_raises"] = figures["events"]["noise"]["gear_raises"]
    figures["lock_drops"] = sum(figures["drops"].values())
    figures["ring_jitter_s"] = values["ring_jitter_s"]

    # the worst DAC seed beside its carries and through the 165 K ramps
    figures["carries"], carry_problems = carry_figures(results, carries)
    problems += carry_problems
    if len(figures["carries"]) == len(carries):
        figures["carry_lock_losses"] = sum(row["losses"] for row in figures["carries"].values())
        figures["carry_period_excess_pct"] = max(row["excess_pct"] for row in figures["carries"].values())
    figures["notes"] = notes
    return figures, problems


# ----------------------------------------------------------------------------
# DAC under mismatch and the carry runs
# ----------------------------------------------------------------------------

LOCKED_STATE = 9              # STATUS[7:4] in LOCKED
LOSS_GEAR = 4                 # four LSB a cycle, as the logic flags it, and every coarser gear
CARRY_BIT = 7                 # upper carries, at every multiple of 128
CARRY_STEP = 1 << CARRY_BIT
CARRY_COARSE_BELOW = 7        # coarse code at the lock, below the carry
CARRY_SWING_LSB = 14          # drift of the lock code each way, two re-centres and a margin
CARRY_SETTLE_US = LOCKED_AFTER_US   # from the preset start to the drift, as the other event runs
CARRY_TAIL_US = 2.0
# The drift stays within what the finest gear follows (1/1024 LSB a cycle, 0.244 LSB/us),
# so that a gear run in these locks comes from a carry and not from the drift.
CARRY_RATE_LSB_PER_US = 0.2
TRACE_COLUMNS = ("time_ns", "state", "gear", "lock", "coarse", "period_ps")


def read_trace(path, columns=TRACE_COLUMNS):
    return modeltrace.read_trace(path, columns)


def gear_runs(trace, gear=LOSS_GEAR):
    """Entries into gear `gear` or coarser while LOCKED, each counted once."""
    coarse = (trace["state"] == LOCKED_STATE) & (trace["gear"] <= gear)
    return int(np.count_nonzero(coarse[1:] & ~coarse[:-1]) + int(coarse[0]))


def period_excess_after_lock(trace, nominal_hz):
    """Excess in percent of the shortest clk_out period's frequency over nominal_hz, from the first lock on."""
    if not nominal_hz > 0:
        raise TraceError(f"nominal frequency {nominal_hz} is not positive")
    locked = np.flatnonzero(trace["lock"] > 0)
    if locked.size == 0:
        raise TraceError("the lock flag never rose")
    periods = trace["period_ps"][locked[0]:]
    periods = periods[periods > 0]
    if periods.size == 0:
        raise TraceError("no clk_out period after the first lock")
    return 100.0 * (1e12 / (float(np.min(periods)) * nominal_hz) - 1.0)


def carries_crossed(trace, step=CARRY_STEP):
    """{(carry, +1 or -1)} of every multiple of step that the coarse code crossed in LOCKED."""
    coarse, state = trace["coarse"].astype(int), trace["state"]
    moves = np.flatnonzero((coarse[1:] != coarse[:-1]) & (state[1:] == LOCKED_STATE) & (state[:-1] == LOCKED_STATE))
    crossed = set()
    for index in moves:
        before, after = coarse[index], coarse[index + 1]
        for carry in range(step * (min(before, after) // step + 1), max(before, after) + 1, step):
            crossed.add((carry, 1 if after > before else -1))
    return crossed


def dac_values(weights, nominal):
    """Parameter-file keys of one DAC copy in the model's LSB, its offset against the nominal zero code.

    The model's LSB is the nominal copy's mean step from (0, 0) to the top table point,
    because the ring table's codes were driven through that copy. Bit 0 alone would
    stretch the table, since the nominal copy's upper bits fall short of 2^k.
    """
    for copy in (weights, nominal):
        if len(copy.bits_lsb) != modelparams.DAC_BITS or len(copy.units_lsb) != modelparams.DAC_UNITS:
            raise TraceError(f"weights hold {len(copy.bits_lsb)} bits and {len(copy.units_lsb)} units")
    top, top_count = segment.split_code(CODES[-1])
    mean = (nominal.current_lsb(top, top_count) - nominal.current_lsb(0, 0)) / CODES[-1]
    if not mean > 0:
        raise TraceError(f"the nominal DAC's mean step is {mean:g} LSB")
    values = {modelparams.DAC_OFFSET_KEY: (weights.offset_lsb - nominal.offset_lsb) / mean}
    values |= {modelparams.bit_key(bit): weight / mean for bit, weight in enumerate(weights.bits_lsb)}
    values |= {modelparams.unit_key(unit): weight / mean for unit, weight in enumerate(weights.units_lsb)}
    return values


def worst_carry_seed(table, recentre_errors, carry_bit):
    """(seed, (coarse, direction, error)) of the largest |error| of a re-centre across an upper carry.

    table maps seed names to weights and may hold the nominal copy under None, which
    takes no part. A seed with no finite error fails.
    """
    worst = None
    for name, weights in table.items():
        if name is None:
            continue
        moves = [move for move in recentre_errors(weights) if carry_bit(move[0], move[1]) >= CARRY_BIT]
        if not moves or not all(math.isfinite(move[2]) for move in moves):
            raise TraceError(f"seed {name} gives no finite re-centre error at an upper carry")
        move = max(moves, key=lambda item: abs(item[2]))
        if worst is None or abs(move[2]) > abs(worst[1][2]):
            worst = (name, move)
    if worst is None:
        raise TraceError("no DAC seed to pick from")
    return worst


def table_frequency(values, band, level):
    """Ring frequency at a DAC level, linear between the table codes as the model takes it."""
    low, middle, high = (values[modelparams.ring_key(band, code)] for code in CODES)
    if level <= CODES[1]:
        return low + (middle - low) * level / CODES[1]
    return middle + (high - middle) * (level - CODES[1]) / (CODES[2] - CODES[1])


def carry_runs(values, stop_margin_us=CARRY_TAIL_US):
    """One preset lock beside each upper carry in reach, with a drift across it and back.

    The lock is placed by scaling the ring table, so that the DAC level of the coarse
    code CARRY_COARSE_BELOW below the carry with four units gives the target at the
    modulus and band that need the least scale. A temperature ramp then moves the
    lock code CARRY_SWING_LSB up and back at CARRY_RATE_LSB_PER_US.
    """
    held = values["kp_hz_per_v"] * values["cp_charge_c"] * values["r_prop_ohm"] * F_REF
    drift = values["drift_temp_per_k"]
    if drift == 0:
        raise TraceError("drift_temp_per_k is zero, so no temperature ramp moves the lock code")
    runs = []
    for carry in range(CARRY_STEP, 1 << CODE_BITS, CARRY_STEP):
        coarse = carry - CARRY_COARSE_BELOW
        level = modelparams.dac_level(values, coarse, FINE_UNITS // 2)
        choices = []
        for divide in DIVIDES:
            for band in range(BANDS):
                scale = (2 * divide * F_REF - held) / table_frequency(values, band, level)
                choices.append((abs(math.log(scale)), divide, band, scale))
        _, divide, band, scale = min(choices)
        slope = (table_frequency(values, band, level + 1) - table_frequency(values, band, level)) * scale
        kelvin = -CARRY_SWING_LSB * slope / (2 * divide * F_REF * drift)
        ramp_us = CARRY_SWING_LSB / CARRY_RATE_LSB_PER_US
        if abs(kelvin) > TEMP_RAMP_K:
            raise TraceError(f"carry {carry} needs {kelvin:.0f} K to move the code {CARRY_SWING_LSB} LSB")
        icp = min(31, max(1, round(CROSSOVER_TARGET / crossover(1, values, divide))))
        plusargs = {"m": divide, "preset": 1, "band": band, "code": coarse + FINE_UNITS // 2, "fraction": 0,
                    "icp": icp, "gear": PRESET_GEAR, "ring_scale": f"{scale:.9f}",
                    "temp_ramp_k": f"{kelvin:.6g}", "temp_ramp_us": f"{ramp_us:.4f}", "temp_back": 1,
                    "temp_at_us": CARRY_SETTLE_US, "seed": 1, "trace": "trace.txt",
                    "stop_us": f"{CARRY_SETTLE_US + 2 * ramp_us + stop_margin_us:.4f}"}
        runs.append(ModelRun(f"carry_{carry}", plusargs))
    return runs


def ramp_runs():
    """The 165 K ramps of the temperature runs, on the worst seed's DAC."""
    return [ModelRun(f"carry_temperature_{sign}", {"m": 8, "temp_ramp_k": f"{factor * TEMP_RAMP_K:g}",
                                                   "temp_ramp_us": TEMP_RAMP_US, "temp_at_us": LOCKED_AFTER_US,
                                                   "stop_us": LOCKED_AFTER_US + TEMP_RAMP_US + 5.0, "seed": 1,
                                                   "trace": "trace.txt"})
            for sign, factor in (("up", 1), ("down", -1))]


def measure_dac(setup):
    """{seed: weights} of the nominal DAC (None) and the named seeds, on transistors at the corner."""
    try:
        return dac.seed_weights(setup.header.read_text(), setup.netlist, setup.vdd, setup.folder / "dac",
                                (None,) + tuple(dac.SEEDS))
    except dac.StepError as error:
        sys.exit(f"model: DAC seeds: {error}")


def write_carry_params(path, values, table, source, corner):
    """The parameter file with the worst seed's DAC; returns (seed, its worst upper re-centre)."""
    try:
        seed, move = worst_carry_seed(table, dac.recentre_errors, dac.dacsteps.carry_bit)
        weights = values | dac_values(table[seed], table[None])
    except (TraceError, dac.StepError) as error:
        sys.exit(f"model: DAC seeds: {error}")
    comments = [f"{source} with the DAC weights of seed {seed}, the worst of {len(table) - 1} at an upper carry",
                f"DAC weights from the schematic at corner {corner}, in the nominal DAC's mean step"]
    modelparams.write(path, weights, "benches/model.py", comments)
    return seed, move


def carry_figures(results, runs):
    """Per run (carry, losses, gear raises, worst period) and the problems of runs that show nothing."""
    rows, problems = {}, []
    for run in runs:
        folder, _ = results[run.name]
        losses = (figure_of(results[run.name], "lock_losses", run.name)
                  + figure_of(results[run.name], "lock_drops", run.name))
        locked = figure_of(results[run.name], "lock_time_us", run.name)
        event = float(run.plusargs["temp_at_us"])
        try:
            trace = read_trace(folder / "trace.txt")
            runs_in_lock = gear_runs(trace)
            excess = period_excess_after_lock(trace, 2 * run.plusargs["m"] * F_REF)
            crossed = carries_crossed(trace)
        except TraceError as error:
            problems.append(f"carry run {run.name}: {error}")
            continue
        carry = int(run.name.split("_")[1]) if run.name.split("_")[1].isdigit() else None
        rows[run.name] = {"carry": carry, "losses": losses + runs_in_lock, "gear_runs": runs_in_lock, "late": False,
                          "gear_raises": figure_of(results[run.name], "gear_raises", run.name),
                          "excess_pct": excess, "crossed": crossed}
        # A lock that comes late or never beside a carry is the DAC's doing, so it counts
        # as a loss of the run and leaves the other runs' figures standing.
        if not 0 <= locked <= event:
            rows[run.name]["losses"] += 1
            rows[run.name]["late"] = True
        elif carry is not None and rows[run.name]["losses"] == 0 and not {(carry, 1), (carry, -1)} <= crossed:
            problems.append(f"run {run.name} did not cross code {carry} both ways in lock "
                            f"(crossed {sorted(crossed)})")
    return rows, problems


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def own_cpu():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def build_model(folder):
    """The model testbench under Verilator, built in the run folder."""
    build = folder / "model_build"
    binary = build / "verilator" / "nukcore_model_tb"
    done = subprocess.run(["make", "-s", f"MODEL_BUILD={build}", str(binary)], cwd=ROOT, capture_output=True,
                          text=True)
    if done.returncode != 0 or not binary.is_file():
        sys.exit(f"model: the model did not build:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return binary


def print_lock_times(lock_times):
    """Worst start a modulus and noise setting, and every start that never locked."""
    for divide in DIVIDES:
        for kind, label in (("quiet", "without noise"), ("noisy", f"with noise, {len(LOCK_SEEDS)} seeds")):
            group = {name: value for name, value in lock_times.items()
                     if name.startswith(f"lock_m{divide}_") and name.endswith("_quiet") == (kind == "quiet")}
            worst = max(group, key=lambda name: (group[name] < 0, group[name]))
            value = "never locked" if group[worst] < 0 else f"locked at {group[worst]:.3f} us"
            print(f"note: lock at M = {divide} {label}: {len(group)} runs, worst {worst} {value}")
    for name, value in sorted(lock_times.items()):
        if value < 0:
            print(f"note: {name} never locked")


def print_model(figures):
    print("note: the figures below come from the real-number model with the real logic, fed by the "
          "characterisation above")
    print(f"note: the ring jitter of the noisy runs is assumed, not measured: ring_jitter_s puts the whole "
          f"{JITTER_BUDGET * 1e12:g} ps rms jitter budget on the ring until the noise bench exists")
    print(f"ring_jitter_ps = {figures['ring_jitter_s'] * 1e12:.4f} (assumed)")
    print_lock_times(figures["lock_times"])
    frequencies = " ".join(f"{value / 1e6:.3g}" for value in MODULATIONS)
    for label, points in figures["transfers"].items():
        gains = " ".join(f"{20 * math.log10(abs(point)):.2f}" for point in points)
        print(f"note: transfer {label}, gain in dB at {frequencies} MHz: {gains}")
    for name, event in figures["events"].items():
        print(f"note: {name}: " + ", ".join(f"{key} {value:g}" for key, value in event.items()))
    for label, raises in figures["transfer_gear_raises"].items():
        print(f"note: transfer {label} raised the gear {raises:g} times over its runs")
    for name, drops in sorted(figures["drops"].items()):
        if drops:
            print(f"note: {name} dropped the lock flag {drops:g} times")
    for divide, (icp, frequency) in sorted(figures["crossovers"].items()):
        print(f"trim_icp_n{2 * divide} = {icp:g} (model)")
        print(f"trim_error_n{2 * divide}_pct = {100 * (frequency / CROSSOVER_TARGET - 1):.2f} (model)")
    for label, (bandwidth, peaking) in figures["bands"].items():
        start = "preset start" if label.startswith("preset") else "start from reset"
        print(f"bandwidth_{label}_mhz = {bandwidth / 1e6:.4f} (model, {start})")
        print(f"peaking_{label}_db = {peaking:.4f} (model, {start})")
    for name, excess in figures["excess"].items():
        print(f"{name.replace('divide_', 'divide_overshoot_')}_pct = {excess:.4f} (model, without noise)")
    print(f"lock_time_us = {figures['lock_time_us']:.4f} (model, ring jitter assumed)")
    if "bandwidth_mhz" in figures:
        print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.4f} (model)")
        print(f"peaking_db = {figures['peaking_db']:.4f} (model)")
    print(f"relock_ns = {figures['relock_ns']:.2f} (model)")
    if "divide_overshoot_pct" in figures:
        print(f"divide_overshoot_pct = {figures['divide_overshoot_pct']:.4f} (model, without noise)")
    print(f"lock_losses = {figures['lock_losses']:g} (model)")
    print(f"gear_raises = {figures['gear_raises']:g} (model)")
    print(f"lock_drops = {figures['lock_drops']:g} (model, {len(figures['drops'])} runs)")


def print_dac(seed, move, count):
    coarse, direction, error = move
    print(f"note: DAC weights of the nominal copy and {count} named delvtrand seeds, schematic at this corner")
    print(f"note: worst seed {seed}: re-centre from coarse code {coarse} {'up' if direction > 0 else 'down'} "
          f"across carry bit {dac.dacsteps.carry_bit(coarse, direction)}, {error:+.2f} LSB")
    print(f"carry_error_worst_lsb = {abs(error):.3f} (schematic, {seed})")


def print_carries(figures, seed):
    for name, row in figures["carries"].items():
        where = f"carry {row['carry']}" if row["carry"] is not None else "165 K ramp"
        late = ", not in lock when its ramp began (one loss)" if row["late"] else ""
        print(f"note: {name} ({seed}, {where}): losses {row['losses']:g} ({row['gear_runs']} gear runs in LOCKED{late}), "
              f"gear raises {row['gear_raises']:g}, worst period {row['excess_pct']:+.4f} %")
    runs = len(figures["carries"])
    if "carry_lock_losses" in figures:
        print(f"carry_lock_losses = {figures['carry_lock_losses']:g} (model, {seed}, {runs} runs)")
        print(f"carry_period_excess_pct = {figures['carry_period_excess_pct']:.4f} (model, {seed}, {runs} runs)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", help="run folder (default build/model/CORNER, or $SIGNOFF_DIR)")
    parser.add_argument("--write-params", metavar="FILE", help="characterise, write FILE and stop")
    parser.add_argument("--params", metavar="FILE", help="run the model from FILE without characterising")
    parser.add_argument("--proportional", metavar="BASE",
                        help="with --write-params, measure the proportional path alone and take the rest from BASE")
    args = parser.parse_args()
    if args.proportional and not args.write_params:
        parser.error("--proportional needs --write-params")
    known = spicerun.corners()
    for corner in (args.corner, os.environ.get("SIGNOFF_CORNER")):
        if corner is not None and corner not in known:
            sys.exit(f"model: no corner {corner}; the corners are {', '.join(known)}")

    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build/model" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()

    # block characterisation
    if args.proportional:
        try:
            base = modelparams.read(args.proportional)
        except modelparams.ParamsError as error:
            sys.exit(f"model: {error}")
        setup = corner_setup(args, folder)
        values, extra = characterise_proportional(setup, base)
        comments = [f"corner {setup.corner}: {setup.vdd:g} V, {setup.temp:g} C, schematic with estimated wire loads",
                    f"{', '.join(PROPORTIONAL_KEYS)} measured here; every other value from {args.proportional}",
                    f"Kp and its pole at band {extra['lock_band']}, code {extra['lock_code']}"]
        modelparams.write(Path(args.write_params), values, f"benches/model.py at corner {setup.corner}", comments)
        for key in PROPORTIONAL_KEYS:
            print(f"{key} = {values[key]:.6g}")
        print(f"characterisation_cpu_s = {own_cpu():.1f}")
        return
    if args.params:
        params = Path(args.params).resolve()
        try:
            given = modelparams.read(params)
        except modelparams.ParamsError as error:
            sys.exit(f"model: {error}")
        print(f"note: no characterisation; the model runs from {args.params}")
    else:
        setup = corner_setup(args, folder)
        values, extra = characterise(setup)
        params = Path(args.write_params).resolve() if args.write_params else folder / "model.params"
        write_params(params, setup, values, extra)
        print_characterisation(values, extra)
        print_run_costs(folder)
        print(f"characterisation_cpu_s = {own_cpu():.1f}")
        print(f"characterisation_wall_s = {time.time() - began:.1f}")
        if args.write_params:
            return

    # DAC seeds, unless the file brings its own weights
    carry_params, seed = folder / "model_carry.params", "file"
    if args.params and modelparams.DAC_OFFSET_KEY in given:
        carry_params = params
        print(f"note: the carry runs take the DAC weights of {args.params}")
    else:
        if args.params:
            setup = corner_setup(args, folder)
        table = measure_dac(setup)
        seed, move = write_carry_params(carry_params, modelparams.read(params), table, params.name, setup.corner)
        print_dac(seed, move, len(table) - 1)

    # model runs
    figures, problems = model_figures(build_model(folder), params, folder / "runs", carry_params)
    print_model(figures)
    print_carries(figures, seed)
    print(f"wall_s = {time.time() - began:.1f}")
    print(f"cpu_s = {own_cpu():.1f}")
    for note in figures["notes"]:
        print(f"note: {note}")
    if problems:
        for problem in problems:
            print(f"note: {problem}")
        sys.exit(f"model: {len(problems)} model runs or measurements failed")


if __name__ == "__main__":
    main()
