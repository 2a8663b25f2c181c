#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_deck.py   generator of the ring bench deck
# ----------------------------------------------------------------------------
"""Write benches/ring.sp, the ring bench, from its band and code schedule.

    python3 benches/ring_deck.py                       rewrite benches/ring.sp
    python3 benches/ring_deck.py --slow 2.3 --output F  windows 2.3 times longer
    python3 benches/ring_deck.py --test                 self-test of the schedule
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nukmeasure.segment import FINE_UNITS, split_code, thermometer  # noqa: E402
BANDS = 16
CODES = (2047, 0)
KP_BAND, KP_CODE = 8, 1024
KP_STEP = 0.05
COLD_BANDS = range(BANDS - 1, 2, -1)
COLD_TEMP, COLD_VDD = -40, 0.665

START = 1.0e-9                 # the ring starts from its operating point
SETTLE = 0.3e-9                # after a band or code step
EDGE = 20e-12
MAX_STEP = 4e-12


def low_estimate(band, code):
    """A frequency that the ring exceeds at every signoff corner, which sizes each window."""
    return 0.7 * (0.95e9 + 0.26e9 * (band + 2.5 * code / 2047))


def schedule(slow=1.0):
    """(name, band, code, start, end) in time order: every band from the top, then Kp."""
    points = [(f"b{band}_c{code}", band, code) for band in range(BANDS - 1, -1, -1) for code in CODES]
    points += [("kpmid", KP_BAND, KP_CODE), ("kpup", KP_BAND, KP_CODE)]
    windows, time = [], 0.0
    for index, (name, band, code) in enumerate(points):
        settle = START if index == 0 else SETTLE
        end = time + settle + 3.2 * slow / low_estimate(band, code)
        windows.append((name, band, code, time + settle, end))
        time = end
    return windows


def unit_pwl(windows, level):
    """A 0/1 waveform that steps at the start of every window whose level changes."""
    points = [f"0 {level(windows[0])}"]
    for previous, window in zip(windows, windows[1:]):
        if level(window) != level(previous):
            step = window[3] - (START if window is windows[0] else SETTLE)
            points.append(f"{step:.5e} {level(previous)} {step + EDGE:.5e} {level(window)}")
    return " ".join(points)


def continued(text, width=100):
    """A long PWL broken into ngspice continuation lines."""
    words, lines, line = text.split(" "), [], ""
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def bit_lines(windows, prefix, count, field):
    lines = []
    for index in range(count - 1, -1, -1):
        # the source is the bit's complement, since a kit inverter drives every pin
        shape = unit_pwl(windows, lambda window: 0 if (window[field] >> index) & 1 else 1)
        lines.append(continued(f"V{prefix}{index}s {prefix}shape{index} 0 pwl({shape})"))
        lines.append(f"B{prefix}{index:<6} {prefix}in{index} 0 V = v(vstim)*v({prefix}shape{index})")
        lines.append(f"X{prefix}{index:<6} 0 vstim {prefix}in{index} {prefix}{index} INVx1_ASAP7_75t_R")
        lines.append(f"Cw_{prefix}{index:<5} {prefix}{index} 0 {{1f*wscale}}")
    return lines


def measure_lines(windows, prefix, names):
    """Two periods from the first rising edge after each window's settling time."""
    lines = []
    for name, _, _, begin, end in windows:
        if name not in names:
            continue
        lines.append(f"meas tran {prefix}t1_{name} when v(osc)=$&half rise=1 td={begin:.5e}")
        lines.append(f"meas tran {prefix}t3_{name} when v(osc)=$&half rise=3 td={begin:.5e}")
        lines.append(f"if {prefix}t3_{name} > {end:.5e}")
        lines.append(f"  echo \"Error: window {prefix}{name} holds less than two periods\"")
        lines.append("end")
        lines.append(f"let {prefix}period_{name} = ({prefix}t3_{name} - {prefix}t1_{name})/2")
    return lines


def control(slow=1.0):
    """The analyses and figures, which read v(osc), v(vdd) and v(vprop) only."""
    windows = schedule(slow)
    stop = windows[-1][4]
    cold = [window for window in windows if window[1] in COLD_BANDS and window[0].startswith("b")]
    cold_stop = cold[-1][4]
    sweep = [name for name, *_ in windows if name.startswith("b")]
    out = []
    w = out.append
    w(".control")
    w("set num_threads=1")
    w(f"tran 1p {stop:.5e} 0 {MAX_STEP:.0e}")
    w("let half = v(vdd)[length(v(vdd)) - 1]/2")
    out.extend(measure_lines(windows, "", set(sweep) | {"kpmid", "kpup"}))
    for name in sweep:
        w(f"let f_{name}_ghz = 1e-9/period_{name}")
        w(f"echo \"f_{name}_ghz = $&f_{name}_ghz\"")
    w("let fmin_ghz = f_b0_c0_ghz")
    w("let fmax_ghz = f_b15_c2047_ghz")
    w("echo \"fmin_ghz = $&fmin_ghz\"")
    w("echo \"fmax_ghz = $&fmax_ghz\"")
    w("")
    w("* overlap of each pair as a share of the wider band")
    w("let overlap_pct = 1e3")
    for band in range(BANDS - 1):
        upper = band + 1
        w(f"let width = max(f_b{band}_c2047_ghz - f_b{band}_c0_ghz, f_b{upper}_c2047_ghz - f_b{upper}_c0_ghz)")
        w(f"let share = 100*(f_b{band}_c2047_ghz - f_b{upper}_c0_ghz)/width")
        w("if share < overlap_pct")
        w("  let overlap_pct = share")
        w("end")
    w("echo \"overlap_pct = $&overlap_pct\"")
    w("")
    w(f"* Kp at band {KP_BAND}, code {KP_CODE}, from the measured vprop step")
    kpmid = [window for window in windows if window[0] == "kpmid"][0]
    kpup = [window for window in windows if window[0] == "kpup"][0]
    w(f"meas tran vprop_kpmid avg v(vprop) from={kpmid[3]:.5e} to={kpmid[4]:.5e}")
    w(f"meas tran vprop_kpup avg v(vprop) from={kpup[3]:.5e} to={kpup[4]:.5e}")
    w("let kp_ghz_per_v = 1e-9*(1/period_kpup - 1/period_kpmid)/(vprop_kpup - vprop_kpmid)")
    w("echo \"kp_ghz_per_v = $&kp_ghz_per_v\"")
    w("")
    w(f"* The same deck again at {COLD_VDD} V and {COLD_TEMP} C over the upper bands. The")
    w("* best band is the one that holds 4.0 GHz farthest from both ends of its DAC")
    w("* span, and cold_margin_mhz is that least distance (negative where no band")
    w("* holds 4.0 GHz).")
    w(f"option temp={COLD_TEMP}")
    w(f"alter vdd dc={COLD_VDD}")
    w(f"alter vstim dc={COLD_VDD}")
    w(f"tran 1p {cold_stop:.5e} 0 {MAX_STEP:.0e}")
    w("let half = v(vdd)[length(v(vdd)) - 1]/2")
    cold_names = [window[0] for window in cold]
    out.extend(measure_lines(cold, "cold_", set(cold_names)))
    w("let cold_margin_mhz = -1e6")
    w("let cold_band = -1")
    for band in COLD_BANDS:
        w(f"let low = 1e-6/cold_period_b{band}_c0")
        w(f"let high = 1e-6/cold_period_b{band}_c2047")
        w("let margin = min(4000 - low, high - 4000)")
        w("if margin > cold_margin_mhz")
        w("  let cold_margin_mhz = margin")
        w(f"  let cold_band = {band}")
        w("end")
    w(f"let fmax_cold_ghz = 1e-9/cold_period_b{BANDS - 1}_c2047")
    w("echo \"fmax_cold_ghz = $&fmax_cold_ghz\"")
    w("echo \"cold_margin_mhz = $&cold_margin_mhz\"")
    w("echo \"cold_band = $&cold_band\"")
    w("quit")
    w(".endc")
    w(".end")
    return out


def deck(slow=1.0):
    windows = schedule(slow)
    stop = windows[-1][4]
    kp_step_at = windows[-1][3] - SETTLE
    out = []
    w = out.append
    w("ring bench: every band at DAC codes 0 and 2047, Kp, and the reach at 0.665 V and -40 C")
    w("* ----------------------------------------------------------------------------")
    w("* ring.sp   ring tuning curves with bias, DAC and loads")
    w("* ----------------------------------------------------------------------------")
    w(f"* Generated by benches/ring_deck.py{f' --slow {slow:g}' if slow != 1.0 else ''}; edit the generator, not this deck.")
    w(".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm")
    w(".param vdd=0.7 rscale=1 cscale=1 wscale=1")
    w("")
    w(".include ../circuits/bias.spice")
    w(".include ../circuits/idac.spice")
    w(".include ../circuits/ring.spice")
    w(".include ../circuits/div2.spice")
    w(".include ../circuits/outbuf.spice")
    w("")
    w("* The operating point needs the shunt and the longer iteration limit for the kit")
    w("* flip-flops of outbuf. It puts the bias and DAC at their DC values, so the ring")
    w("* starts at once with osc held low there, and noopiter starts with gmin stepping,")
    w("* since plain Newton does not converge on the ring's metastable point.")
    w(".option klu method=trap abstol=1e-11 itl1=500 rshunt=1e10 noopiter")
    w(".ic v(osc)=0")
    w("")
    w("* ----------------------------------------------------------------------------")
    w("* supplies and static controls")
    w("* ----------------------------------------------------------------------------")
    w("* Controls that never move are tied to their rails. The bias filters stay")
    w("* bypassed (fast_start high), which moves no DC level.")
    w("Vdd       vdd       0         {vdd}")
    w("Vstim     vstim     0         {vdd}")
    w("")
    w("* en is low at the operating point, as the logic holds it at reset, and rises at")
    w("* once, so the ring runs with outbuf's self-bias closed as in lock.")
    w("Venshape  enshape   0         pwl(0 1 20p 1 40p 0)")
    w("Benin     enin      0         V = v(vstim)*v(enshape)")
    w("Xen       0 vstim enin en INVx1_ASAP7_75t_R")
    w("Cw_en     en        0         {1f*wscale}")
    w("")
    w("* ----------------------------------------------------------------------------")
    w("* bias, DAC, ring and their loads")
    w("* ----------------------------------------------------------------------------")
    w("Xbias     vdd 0 0 vdd nbias pbias nring vbp bias")
    fine = " ".join(f"fine{index}" for index in range(FINE_UNITS - 1, -1, -1))
    w(f"Xdac      vdd 0 nring code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 {fine} idac idac")
    w("Xring     vdd 0 0 nring band3 band2 band1 band0 idac vprop osc ring")
    w("Xdiv      vdd 0 osc q qb div2")
    w("Xbuf      vdd 0 en osc out outbuf")
    w("Cspine    out       0         150f")
    w("")
    w("* vprop at vbp, stepped for Kp through the pump resistor's share of the drive")
    w(f"Vstep     vstep     vbp       pwl(0 0 {kp_step_at:.5e} 0 {kp_step_at + EDGE:.5e} {KP_STEP})")
    w("Rdrive    vstep     vprop     {100*rscale}")
    w("")
    w("* wires between blocks")
    for net in ("nbias", "pbias", "nring", "vbp", "idac", "vprop", "osc", "q", "qb"):
        w(f"Cw_{net:<6} {net:<9} 0         {{1f*wscale}}")
    w("")
    w("* ----------------------------------------------------------------------------")
    w("* band and code steps through kit inverters")
    w("* ----------------------------------------------------------------------------")
    w("* Unit waveforms scaled by the driver supply, which the cold run lowers.")
    out.extend(bit_lines([(n, b, c, s, e) for n, b, c, s, e in windows], "band", 4, 1))
    w("* The codes are nominal DAC values: the coarse code and the fine units' count")
    w("* that the logic drives outside lock.")
    out.extend(bit_lines([(n, b, split_code(c)[0], s, e) for n, b, c, s, e in windows], "code", 11, 2))
    out.extend(bit_lines([(n, b, thermometer(split_code(c)[1]), s, e) for n, b, c, s, e in windows], "fine",
                         FINE_UNITS, 2))
    w("")
    w("* ----------------------------------------------------------------------------")
    w("* runs and figures")
    w("* ----------------------------------------------------------------------------")
    w("* The windows are sized for the ring's lowest frequencies over the signoff")
    w("* corners, and a window that ends before its third edge fails the run. The time")
    w(f"* step is at most {MAX_STEP * 1e12:g} ps.")
    out.extend(control(slow))
    return "\n".join(out) + "\n"


def self_test():
    windows = schedule()
    assert windows[0][1:3] == (15, 2047) and windows[31][1:3] == (0, 0), "sweep order"
    assert [w[0] for w in windows[-2:]] == ["kpmid", "kpup"], "Kp windows last"
    assert all(a[4] <= b[3] - SETTLE + 1e-18 for a, b in zip(windows, windows[1:])), "windows overlap"
    for name, band, code, begin, end in windows:
        assert end - begin >= 3.2 / low_estimate(band, code) - 1e-15, f"{name} too short"
    slower = schedule(2.0)
    assert slower[-1][4] > 1.8 * windows[-1][4] - 2 * START, "slow factor not applied"
    level = lambda window: 1 if window[1] >= 8 else 0
    shape = unit_pwl(windows, level).split()
    assert len(shape) == 10 and shape[:2] == ["0", "1"] and shape[-1] == "1", "band3 falls at band 7, rises for Kp"
    assert abs(float(shape[2]) - (windows[16][3] - SETTLE)) < 1e-12, "band3 steps at band 7's window"
    assert [split_code(code) for code in (0, 3, 1024, 2047)] == [(0, 0), (0, 3), (1020, 4), (2043, 4)], "DAC split"
    text = deck()
    assert text.count("f_b") >= 64 and "cold_margin_mhz" in text and "kp_ghz_per_v" in text
    print("ring_deck: self-test passed")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--slow", type=float, default=1.0, help="window length factor for slower runs")
    parser.add_argument("--output", default=str(ROOT / "benches/ring.sp"))
    parser.add_argument("--test", action="store_true")
    args = parser.parse_args()
    if args.test:
        self_test()
        return
    Path(args.output).write_text(deck(args.slow))
    print(f"ring_deck: {args.output}, {schedule(args.slow)[-1][4] * 1e9:.1f} ns")


if __name__ == "__main__":
    sys.exit(main())
