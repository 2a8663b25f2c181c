# ----------------------------------------------------------------------------
# test_duty.py   known-answer tests of the duty measurement
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import buffer
from nukmeasure import duty
from nukmeasure.duty import DutyError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = 250e-12
EDGE = 20e-12


def clock(share, periods=20, period=PERIOD, step=1e-12, delay=30e-12):
    """Trapezoid clock sampled every step, crossing vdd/2 exactly share of each period high."""
    corners_t, corners_v = [0.0], [0.0]
    for index in range(periods + 1):
        for at, level in ((delay + index * period, VDD), (delay + (index + share) * period, 0.0)):
            corners_t += [at - EDGE / 2, at + EDGE / 2]
            corners_v += [VDD - level, level]
    time = np.arange(0.0, corners_t[-1], step)
    return time, np.interp(time, corners_t, corners_v)


# ---- known answers -------------------------------------------------------------

@pytest.mark.parametrize("share", [0.40, 0.50, 0.53])
def test_known_duty(share):
    value, period, periods = duty.duty(*clock(share), VDD / 2)
    assert value == pytest.approx(100 * share, abs=0.01)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert periods >= 18


def test_inverted_clock_reads_the_complement():
    time, volts = clock(0.40)
    value, _, _ = duty.duty(time, VDD - volts, VDD / 2)
    assert value == pytest.approx(60.0, abs=0.01)


def test_period_of_a_slower_clock():
    _, period, _ = duty.duty(*clock(0.5, period=2 * PERIOD), VDD / 2)
    assert period == pytest.approx(2 * PERIOD, rel=1e-6)


def test_window_start_leaves_out_the_early_periods():
    time, volts = clock(0.5)
    short = clock(0.2, periods=4)[1]
    volts[:len(short)] = short
    late, _, _ = duty.duty(time, volts, VDD / 2, start=5 * PERIOD)
    assert late == pytest.approx(50.0, abs=0.01)
    early, _, _ = duty.duty(time[:len(short)], short, VDD / 2, min_periods=3)
    assert early == pytest.approx(20.0, abs=0.01)


def test_ngspice_wrdata_case():
    # clk_out of the sample is 1 GHz at 40 % duty
    value, period, _ = duty.wrdata_duty(CASES / "wrdata_sample.txt", VDD / 2, start=1e-9, column=3)
    assert value == pytest.approx(40.0, abs=0.05)
    assert period == pytest.approx(1e-9, rel=1e-4)


# ---- failures ------------------------------------------------------------------

def test_lost_falling_edge_fails():
    time, volts = clock(0.5)
    gap = (time > 6 * PERIOD) & (time < 7.2 * PERIOD)
    volts[gap] = VDD
    with pytest.raises(DutyError, match="median"):
        duty.duty(time, volts, VDD / 2)


def test_extra_pulse_fails():
    time, volts = clock(0.5)
    glitch = (time > 8 * PERIOD + 0.75 * PERIOD) & (time < 8 * PERIOD + 0.8 * PERIOD)
    volts[glitch] = VDD
    with pytest.raises(DutyError, match="median"):
        duty.duty(time, volts, VDD / 2)


def test_too_few_periods_fails():
    with pytest.raises(DutyError, match="whole periods"):
        duty.duty(*clock(0.5, periods=4), VDD / 2)


def test_flat_line_fails():
    time = np.linspace(0.0, 5e-9, 1000)
    with pytest.raises(DutyError, match="rising"):
        duty.duty(time, np.full_like(time, VDD), VDD / 2)


def test_not_a_number_fails():
    time, volts = clock(0.5)
    volts[100] = np.nan
    with pytest.raises(DutyError, match="not a number"):
        duty.duty(time, volts, VDD / 2)


def test_time_going_back_fails():
    time, volts = clock(0.5)
    time[200] = time[198]
    with pytest.raises(DutyError, match="increase"):
        duty.duty(time, volts, VDD / 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DutyError, match="no waveform"):
        duty.wrdata_duty(tmp_path / "absent.txt", VDD / 2)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(DutyError, match="header"):
        duty.wrdata_duty(path, VDD / 2)


def test_short_line_fails():
    with pytest.raises(DutyError, match="line 6"):
        duty.read_wrdata(CASES / "duty_truncated.txt")


def test_window_after_the_data_fails():
    with pytest.raises(DutyError, match="before the window"):
        duty.wrdata_duty(CASES / "wrdata_sample.txt", VDD / 2, start=1e-6, column=3)


# ---- buffer bench helpers ----------------------------------------------------------

NETLIST = """.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.162
.ends
.subckt outbuf vdd vss en in out
Nin1p n1 in vdd vdd pmos_lvt L=20n nfin=1 $ input
Nin1n n1 in vss vss nmos_lvt L=20n nfin=1
Xa vss vdd en enn INVx1_ASAP7_75t_R
Xb vss vdd enn out INVx1_ASAP7_75t_R
.ends outbuf
"""

RAW = """Title: test
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(osc)\tvoltage
\t2\tv(out)\tvoltage
\t3\tv(n.xring.na#di)\tvoltage
\t4\ti(vdd)\tcurrent
Values:
 0\t0.0
\t0.1
\t0.2
\t0.3
\t-1e-3
 1\t1e-12
\t0.4
\t0.5
\t0.6
\t-2e-3
"""


def test_every_kit_cell_instance_gets_its_own_copy():
    text, copies = buffer.private_kit_cells(NETLIST, "outbuf")
    assert copies == ["INVx1_ASAP7_75t_R_outbuf_xa", "INVx1_ASAP7_75t_R_outbuf_xb"]
    assert "Xa vss vdd en enn INVx1_ASAP7_75t_R_outbuf_xa" in text
    mismatched, count = buffer.apply_mismatch(text, 3, 0.02, ["outbuf"] + copies)
    values = [float(value) for value in re.findall(r"delvtrand=(\S+)", mismatched)]
    assert count == 6 and len(values) == 6 and len(set(values)) == 6
    assert "$X=0.071" in mismatched


def test_mismatch_repeats_by_seed():
    text, copies = buffer.private_kit_cells(NETLIST, "outbuf")
    first, _ = buffer.apply_mismatch(text, 5, 0.02, ["outbuf"] + copies)
    again, _ = buffer.apply_mismatch(first, 5, 0.02, ["outbuf"] + copies)
    other, _ = buffer.apply_mismatch(text, 6, 0.02, ["outbuf"] + copies)
    assert first == again and first != other


def test_state_is_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW)
    assert buffer.read_state(path) == {"osc": 0.4, "out": 0.5}


def test_partial_state_fails(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW.rsplit("\t", 1)[0])
    with pytest.raises(buffer.BufferError):
        buffer.read_state(path)


def test_device_group_keeps_its_share_of_the_seed():
    text, copies = buffer.private_kit_cells(NETLIST, "outbuf")
    every, _ = buffer.apply_mismatch(text, 4, 0.02, ["outbuf"] + copies)
    group, count = buffer.apply_mismatch(text, 4, 0.02, ["outbuf"] + copies, r"Nin1[pn]")
    assert count == 2
    full = dict(re.findall(r"^(Nin1[pn]) .*delvtrand=(\S+)", every, re.M))
    part = dict(re.findall(r"^(\S+) .*delvtrand=(\S+)", group, re.M))
    assert part == full and set(part) == {"Nin1p", "Nin1n"}


def test_device_group_without_a_match_fails():
    text, copies = buffer.private_kit_cells(NETLIST, "outbuf")
    with pytest.raises(buffer.BufferError, match="no transistor"):
        buffer.apply_mismatch(text, 4, 0.02, ["outbuf"] + copies, r"Ncore\d")


def test_seed_start_sets_every_copy_of_a_merged_midpoint():
    lines = [".ic v(xring.xdiode)=0.61", ".ic v(xring.idac)=0.4", ".ic v(osc)=0.1"]
    copies = {"xdiode": ["xdiode_1", "xdiode_2"]}
    assert buffer.seed_start(lines, copies) == [".ic v(xring.xdiode_1)=0.61", ".ic v(xring.xdiode_2)=0.61",
                                                ".ic v(xring.idac)=0.4", ".ic v(osc)=0.1"]
    assert buffer.seed_start(lines, {}) == lines


# ---- enable in the ring decks --------------------------------------------------

def test_fresh_run_starts_with_en_low_and_raises_it():
    text = buffer.ring_deck("* header", Path("cells.spice"), 0.5, 0.35, 20e-6, 3e-9, 8)
    source = re.search(r"^Ven\s+ensrc\s+0\s+pwl\((.*)\)$", text, re.M)
    assert source, "no enable source"
    values = source.group(1).split()
    assert values[:2] == ["0", "{vdd}"] and values[-1] == "0"
    assert float(values[2]) == pytest.approx(buffer.ENABLE_AT)
    assert "Xen       0 vdd ensrc en INVx1_ASAP7_75t_R" in text
    assert re.search(r"^Xbuf\s+vdd 0 en osc out outbuf$", text, re.M)
    assert " uic" in text and "write state.raw" not in text


def test_run_from_a_state_keeps_en_high():
    text = buffer.ring_deck("* header", Path("cells.spice"), 0.5, 0.35, 20e-6, 3e-9, 8, [".ic v(osc)=0.1"])
    assert re.search(r"^Ven\s+ensrc\s+0\s+0$", text, re.M)
    assert " uic" not in text and ".ic v(osc)=0.1" in text


def test_probe_writes_its_whole_state():
    text = buffer.ring_deck("* header", Path("cells.spice"), 0.5, 0.35, 20e-6, 0.9e-9, 8, [".ic v(osc)=0.1"],
                            probe_state=True)
    assert "wrdata wave.txt v(out) v(osc)" in text and "write state.raw" in text
    assert text.index("wrdata wave.txt") < text.index("write state.raw")


def test_enable_source_is_not_a_state_node(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(RAW.replace("v(n.xring.na#di)", "v(ensrc)"))
    assert buffer.read_state(path) == {"osc": 0.4, "out": 0.5}


# ---- unknown corner or form ----------------------------------------------------

BENCHES = Path(__file__).resolve().parent.parent / "benches"


@pytest.mark.parametrize("script, arguments, line", [
    ("buffer.py", ["--corner", "nokit"], "buffer: unknown corner nokit; the bench knows tt, ss, ff"),
    ("loop.py", ["--corner", "nokit"], "loop: unknown corner nokit; the bench knows tt, ss, ff"),
    ("loop.py", ["--form", "nokit"], "loop: unknown form nokit; the bench knows two-run, whole"),
])
def test_unknown_name_fails_with_one_line(tmp_path, script, arguments, line):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCHES / script), *arguments, "--dir", str(tmp_path)],
                          capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode != 0
    assert done.stderr.strip().splitlines() == [line]
    assert done.stdout == ""
