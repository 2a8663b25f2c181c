# ----------------------------------------------------------------------------
# test_bbpd_offset.py   mismatch rewrite and flip search of the BBPD
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import bbpd_offset as offset

NETLIST = """* cells
.subckt bbpd_like a b
Nother1 a b vss vss nmos_lvt L=20n nfin=1
.ends bbpd_like
.subckt bbpd vdd vss ref fb dn early pfd_early
Ninp1 dip fbt tail vss nmos_lvt L=20n nfin=2 $ input pair
Ninp2 dip fbt tail vss nmos_lvt L=20n nfin=2 delvtrand=0.5
Nlong outn outp dip vss nmos_lvt
+ L=20n nfin=2 $ continued
Xsample vss vdd clk dn qn DFFHQNx1_ASAP7_75t_R
Cw_dip dip vss {0.15f*wscale}
.ends bbpd
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
.ends
"""
VDD = 0.7


def delvt_values(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# ---- mismatch rewrite ------------------------------------------------------------

def test_rewrite_touches_only_bbpd():
    text, values = offset.apply_mismatch(NETLIST, 3, 0.02)
    before, after = NETLIST.split("\n"), text.split("\n")
    assert len(before) == len(after)
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert [before[index].split()[0] for index in changed] == ["Ninp1", "Ninp2", "+"]
    assert len(values) == 3
    assert "Nother1 a b vss vss nmos_lvt L=20n nfin=1" in after
    assert "NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3" in after


def test_rewrite_gives_every_device_one_value():
    text, values = offset.apply_mismatch(NETLIST, 3, 0.02)
    assert np.allclose(delvt_values(text), values, rtol=1e-5)
    assert 0.5 not in delvt_values(text)
    lines = text.split("\n")
    assert lines[5].endswith("$ input pair") and "delvtrand=" in lines[5].split("$")[0]
    assert "delvtrand=" not in lines[7] and re.match(r"\+ L=20n nfin=2 delvtrand=\S+ \$ continued", lines[8])


def test_rewrite_is_repeatable_per_seed():
    first, _ = offset.apply_mismatch(NETLIST, 7, 0.02)
    again, _ = offset.apply_mismatch(NETLIST, 7, 0.02)
    other, _ = offset.apply_mismatch(NETLIST, 8, 0.02)
    assert first == again
    assert all(a != b for a, b in zip(delvt_values(first), delvt_values(other)))


def test_rewrite_draws_the_requested_sigma():
    devices = "\n".join(f"Nd{index} a b c vss nmos_lvt L=20n nfin=1" for index in range(4000))
    text, values = offset.apply_mismatch(f".subckt bbpd a b c\n{devices}\n.ends\n", 1, 0.02)
    assert np.std(values) == pytest.approx(0.02, rel=0.05)
    assert np.array_equal(values, np.random.default_rng(1).normal(0.0, 0.02, 4000))


@pytest.mark.parametrize("text", [
    "* nothing here\n",
    ".subckt bbpd a b\nNa a b vss vss nmos_lvt\n",
    ".subckt bbpd a b\nCa a b 1f\n.ends\n",
    ".subckt bbpd a b\nNa a b vss vss nmos_lvt\n.ends\n.subckt bbpd c d\nNb c d vss vss nmos_lvt\n.ends\n",
])
def test_rewrite_rejects_bad_netlists(text):
    with pytest.raises(offset.OffsetError):
        offset.apply_mismatch(text, 1, 0.02)


# ---- bisection --------------------------------------------------------------------

def bisect(flip_ps, window=offset.WINDOW_PS, steps=offset.STEPS):
    """Probes that the deck's bisection would print for a detector flipping at flip_ps."""
    def level(skew):
        return VDD if skew < flip_ps else 0.0
    probes = [(-window, level(-window)), (window, level(window))]
    low, high = -window, window
    for _ in range(steps):
        mid = (low + high) / 2
        probes.append((mid, level(mid)))
        low, high = (mid, high) if level(mid) > VDD / 2 else (low, mid)
    return probes


@pytest.mark.parametrize("flip", [3.0, -3.0, 0.37, -7.5])
def test_flip_known_answer(flip):
    assert offset.find_flip(bisect(flip), VDD) == pytest.approx(flip, abs=0.05)


@pytest.mark.parametrize("flip", [-12.5, 12.5])
def test_flip_outside_the_window_fails(flip):
    # The window is +-10 ps about the paths' skew; a detector flipping beyond it
    # must stop the bench rather than give the window's edge as its offset.
    with pytest.raises(offset.OffsetError, match="never flipped"):
        offset.find_flip(bisect(flip), VDD)


def test_flip_sign_is_fb_minus_ref():
    swapped = [(skew, VDD - level) for skew, level in bisect(3.0)]
    with pytest.raises(offset.OffsetError, match="monotonic"):
        offset.find_flip(swapped, VDD)


@pytest.mark.parametrize("probes, reason", [
    ([(-20.0, VDD), (20.0, VDD)], "never flipped"),
    ([(-20.0, 0.0), (20.0, 0.0)], "never flipped"),
    ([(-20.0, VDD), (20.0, 0.0)], "wider"),
    ([(-20.0, VDD), (0.0, 0.35), (20.0, 0.0)], "unresolved"),
    ([(-20.0, VDD), (float("nan"), 0.0)], "not a number"),
    ([], "no probe"),
])
def test_flip_failures(probes, reason):
    with pytest.raises(offset.OffsetError, match=reason):
        offset.find_flip(probes, VDD)


def test_garbled_probe_line_fails():
    with pytest.raises(offset.OffsetError, match="garbled"):
        offset.parse_probes("probe 1.0 high 3.19e-10 3.2e-10 0.7 5e-10\n")


def test_stopped_transient_fails():
    with pytest.raises(offset.OffsetError, match="stopped"):
        offset.parse_probes("probe 1.0 0.7 3.19e-10 3.2e-10 0.7 1.24e-10\n")


# ---- flip from a sweep ---------------------------------------------------------------

RAMP = 10e-12
PERIOD = 150e-12


def pulse_corners(starts, width=60e-12):
    times, values = [0.0], [0.0]
    for start in starts:
        times += [start, start + RAMP, start + RAMP + width, start + 2 * RAMP + width]
        values += [0.0, VDD, VDD, 0.0]
    return times, values


def sweep_waves(flip_ps, low_ps=-8.0, step_ps=0.1, count=91, pin_extra_ps=0.0, decide=None, first=150e-12):
    """Piecewise-linear ref, fb and early of a swept run, exact at every corner.

    Cycle k has fb's edge low_ps + k * step_ps behind ref's at the source and
    pin_extra_ps more at the pins. early takes each cycle's decision 50 ps after ref.
    """
    refs = [first + index * PERIOD for index in range(count + 1)]
    skews = [(low_ps + index * step_ps + pin_extra_ps) * 1e-12 for index in range(count)]
    fbs = [ref + skew for ref, skew in zip(refs, skews)]
    decide = decide or (lambda skew_ps: skew_ps < flip_ps)
    early_times, early_values, level = [0.0], [0.0], 0.0
    for ref, skew in zip(refs, skews):
        new = VDD if decide(skew * 1e12) else 0.0
        early_times += [ref + 50e-12, ref + 50e-12 + RAMP]
        early_values += [level, new]
        level = new
    stop = refs[-1] + 100e-12
    waves = [pulse_corners(refs), pulse_corners(fbs), (early_times + [stop], early_values + [level])]
    time = np.unique(np.concatenate([corners[0] for corners in waves] + [[stop]]))
    time = time[time <= stop]
    return (time, *(np.interp(time, *corners) for corners in waves))


@pytest.mark.parametrize("flip", [-2.35, 0.65, -7.05])
def test_sweep_known_answer(flip):
    cycles = offset.sweep_cycles(*sweep_waves(flip), VDD)
    assert len(cycles) == 91
    assert offset.sweep_flip(cycles, VDD) == pytest.approx(flip, abs=1e-3)


def test_sweep_skew_is_taken_at_the_pins():
    cycles = offset.sweep_cycles(*sweep_waves(-2.35 + 0.5, pin_extra_ps=0.5), VDD)
    assert offset.sweep_flip(cycles, VDD) == pytest.approx(-1.85, abs=1e-3)


def test_sweep_in_the_other_direction():
    cycles = offset.sweep_cycles(*sweep_waves(-2.35, low_ps=1.0, step_ps=-0.1), VDD)
    assert cycles[0][0] > cycles[-1][0]
    assert offset.sweep_flip(cycles, VDD) == pytest.approx(-2.35, abs=1e-3)


@pytest.mark.parametrize("flip", [-12.5, 12.5])
def test_sweep_that_never_flips_fails(flip):
    with pytest.raises(offset.OffsetError, match="never flipped"):
        offset.sweep_flip(offset.sweep_cycles(*sweep_waves(flip), VDD), VDD)


def test_sweep_that_flips_twice_fails():
    waves = sweep_waves(0.0, decide=lambda skew: skew < -3.05 or -1.05 < skew < -0.55)
    with pytest.raises(offset.OffsetError, match="flipped 3 times"):
        offset.sweep_flip(offset.sweep_cycles(*waves, VDD), VDD)
    waves = sweep_waves(0.0, decide=lambda skew: skew < -3.05 or skew > -1.05)
    with pytest.raises(offset.OffsetError, match="flipped 2 times"):
        offset.sweep_flip(offset.sweep_cycles(*waves, VDD), VDD)


def test_sweep_sign_is_fb_minus_ref():
    waves = sweep_waves(0.0, decide=lambda skew: skew > -2.35)
    with pytest.raises(offset.OffsetError, match="fb behind ref"):
        offset.sweep_flip(offset.sweep_cycles(*waves, VDD), VDD)


def test_sweep_flip_at_its_end_fails():
    with pytest.raises(offset.OffsetError, match="end"):
        offset.sweep_flip(offset.sweep_cycles(*sweep_waves(-7.85), VDD), VDD)


def test_sweep_too_fast_fails():
    cycles = offset.sweep_cycles(*sweep_waves(-2.25, step_ps=0.5, count=20), VDD)
    with pytest.raises(offset.OffsetError, match="wider"):
        offset.sweep_flip(cycles, VDD)


def test_sweep_unresolved_early_fails():
    time, ref, fb, early = sweep_waves(-2.35)
    early = np.where(time > 1.5e-9, np.minimum(early, 0.5 * VDD), early)
    with pytest.raises(offset.OffsetError, match="unresolved"):
        offset.sweep_flip(offset.sweep_cycles(time, ref, fb, early, VDD), VDD)


def test_sweep_garbled_waves_fail():
    time, ref, fb, early = sweep_waves(-2.35)
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.sweep_cycles(time, ref, np.where(time > 2e-9, np.nan, fb), early, VDD)
    with pytest.raises(offset.OffsetError, match="length"):
        offset.sweep_cycles(time, ref, fb[:-3], early, VDD)
    with pytest.raises(offset.OffsetError, match="fb edges"):
        offset.sweep_cycles(time, ref, np.where(time > 2e-9, 0.0, fb), early, VDD)
    with pytest.raises(offset.OffsetError, match="not a number"):
        offset.sweep_flip([(-1.0, VDD)] * 3 + [(float("nan"), 0.0)] * 3, VDD)


# ---- one seed with a stand-in simulator ----------------------------------------------

def wave_text(flip_ps, pin_extra_ps, stop=None, columns="time v(refb) v(fb) v(early) v(vdd)", missing=0,
              sweep=offset.Sweep()):
    """The wave file that the sweep deck writes when the pins see the source skew plus pin_extra_ps."""
    count = sweep.edges() - 1 - missing
    time, ref, fb, early = sweep_waves(flip_ps, sweep.low_ps, sweep.step_ps, count, pin_extra_ps,
                                       first=offset.FIRST_EDGE_PS * 1e-12 + 70e-12)
    stop = sweep.stop_ps() * 1e-12 if stop is None else stop
    time, ref, fb, early = (np.append(values, values[-1]) for values in (time, ref, fb, early))
    time[-1] = max(stop, time[-2])
    kept = time <= stop
    rows = np.column_stack([time, ref, fb, early, np.full(time.size, VDD)])[kept]
    return columns + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


@pytest.fixture
def fake_ngspice(monkeypatch):
    def install(wave, log="", code=0):
        def run(args, cwd, **kwargs):
            if wave is not None:
                (Path(cwd) / "wave.txt").write_text(wave)
            return subprocess.CompletedProcess(args, code, stdout=log, stderr="")
        monkeypatch.setattr(offset.subprocess, "run", run)
    return install


def test_seed_offset_is_taken_at_the_pins(tmp_path, fake_ngspice):
    fake_ngspice(wave_text(-2.4, 0.5))
    result = offset.run_seed(".temp 25\n", NETLIST, tmp_path / "seed", 1, 0.02)
    assert result == pytest.approx(-2.4, abs=1e-3)
    assert "delvtrand=" in (tmp_path / "seed" / "cells.spice").read_text()


def test_seed_takes_the_sweep_rate(tmp_path, fake_ngspice):
    slow = offset.Sweep(step_ps=0.05)
    fake_ngspice(wave_text(-2.325, 0.5, sweep=slow))
    assert offset.run_seed(".temp 25\n", NETLIST, tmp_path / "seed", 1, 0.02, slow) == pytest.approx(-2.325, abs=1e-3)
    assert "alterparam step = 0.05e-12" in (tmp_path / "seed" / "deck.sp").read_text()
    with pytest.raises(offset.OffsetError, match="reference edges"):
        offset.run_seed(".temp 25\n", NETLIST, tmp_path / "seed", 1, 0.02)


def test_seed_rejects_a_stale_wave_file(tmp_path, fake_ngspice):
    (tmp_path / "seed").mkdir()
    (tmp_path / "seed" / "wave.txt").write_text(wave_text(-2.35, 0.0))
    fake_ngspice(None)
    with pytest.raises(offset.OffsetError, match="no such file"):
        offset.run_seed(".temp 25\n", NETLIST, tmp_path / "seed", 1, 0.02)


@pytest.mark.parametrize("wave, log, code, reason", [
    (wave_text(-2.35, 0.0), "Error: no such vector\n", 0, "ngspice failed"),
    (wave_text(-2.35, 0.0), " meas tran talign_fb when v(fb)=0.35 rise=1 td=150p failed!\n", 0, "measure"),
    (wave_text(-2.35, 0.0), "", 1, "ngspice failed"),
    (wave_text(-2.35, 0.0, stop=5e-9), "", 0, "stopped"),
    (wave_text(-2.35, 0.0, columns="time v(refb) v(fb) v(pfd_early) v(vdd)"), "", 0, "no column"),
    (wave_text(-2.35, 0.0).replace("e-", "x-", 1), "", 0, "not a number"),
    ("\n".join(wave_text(-2.35, 0.0).split("\n")[:-40]) + "\n1e-9 0.7\n", "", 0, "fields"),
    (wave_text(-30.0, 0.0), "", 0, "never flipped"),
    (wave_text(-2.35, 0.0, missing=5), "", 0, "reference edges"),
])
def test_seed_failures(tmp_path, fake_ngspice, wave, log, code, reason):
    fake_ngspice(wave, log, code)
    with pytest.raises(offset.OffsetError, match=reason):
        offset.run_seed(".temp 25\n", NETLIST, tmp_path / "seed", 1, 0.02)


# ---- command line --------------------------------------------------------------------

def test_missing_inputs_fail(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    with pytest.raises(SystemExit) as stop:
        offset.main(["--header", str(header), "--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)])
    assert stop.value.code not in (0, None)
    with pytest.raises(SystemExit) as stop:
        offset.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(header), "--dir", str(tmp_path)])
    assert stop.value.code not in (0, None)


@pytest.mark.parametrize("step", ["0", "-0.1", "2"])
def test_bad_sweep_step_fails(tmp_path, step):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(SystemExit) as stop:
        offset.main(["--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path), "--step-ps", step])
    assert stop.value.code not in (0, None)


def test_netlist_without_bbpd_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd a b\nNa a b vss vss nmos_lvt\n.ends\n")
    with pytest.raises(SystemExit) as stop:
        offset.main(["--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path)])
    assert stop.value.code not in (0, None)


def test_failed_seed_exits_non_zero(tmp_path, fake_ngspice, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    fake_ngspice(None, "nothing useful\n")
    with pytest.raises(SystemExit) as stop:
        offset.main(["--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path / "runs"),
                     "--seeds", "2"])
    assert stop.value.code not in (0, None)
    assert "offset_worst_ps" not in capsys.readouterr().out


@pytest.mark.parametrize("values, worst", [([1.5, -4.25, 3.0], "4.250"), ([-3.0, 1.25, 4.5], "4.500")])
def test_worst_is_largest_magnitude(tmp_path, monkeypatch, capsys, values, worst):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    results = iter(values)
    monkeypatch.setattr(offset, "run_seed", lambda *args: next(results))
    offset.main(["--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path), "--seeds", "3"])
    out = capsys.readouterr().out
    assert [float(value) for value in re.findall(r"^offset_ps = (\S+)$", out, re.M)] == values
    assert re.findall(r"^offset_worst_ps = (\S+)$", out, re.M) == [worst]


# ---- chip's own drivers --------------------------------------------------------------

def driver_of(text, net):
    """Kit cell whose output pin (last node before the cell name) is net."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and len(fields) > 2 and fields[-2] == net:
            return fields[-1]
    return None


@pytest.mark.parametrize("build", [offset.deck, offset.sweep_deck])
def test_deck_drives_the_pins_as_the_core_does(build):
    text = build(".temp 25\n", Path("/cells.spice"))
    assert driver_of(text, "refb") == "BUFx4_ASAP7_75t_R"
    assert driver_of(text, "fb") == "NAND2x1_ASAP7_75t_R"


def test_netlists_are_read_together(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n")
    blocks, cells = tmp_path / "blocks.spice", tmp_path / "bench.spice"
    blocks.write_text(NETLIST)
    cells.write_text(".subckt BUFx4_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    seen = []
    monkeypatch.setattr(offset, "run_seed", lambda header_text, netlist_text, *args: seen.append(netlist_text) or 1.0)
    offset.main(["--header", str(header), "--netlist", str(blocks), "--netlist", str(cells), "--dir", str(tmp_path),
                 "--seeds", "1"])
    assert ".subckt bbpd " in seen[0] and "BUFx4_ASAP7_75t_R" in seen[0]


def test_sweep_starts_from_a_supply_ramp():
    text = offset.sweep_deck(".temp 25\n", Path("/cells.spice"))
    runs = re.findall(r"^tran .*$", text, re.M)
    assert len(runs) == 2 and all(run.endswith(" uic") for run in runs)
    assert re.search(r"^Vdd\s+vdd\s+0\s+pwl\(0 0 \S+ \{vdd\}\)$", text, re.M)
    assert f" 0 {offset.STEP_LIMIT_PS:g}p uic" in runs[1]


def test_sweep_deck_steps_fb_every_cycle():
    text = offset.sweep_deck(".temp 25\n", Path("/cells.spice"), offset.Sweep(step_ps=0.05, period_ps=200.0))
    ref = re.search(r"^Vrefsrc .*pulse\((.*)\)$", text, re.M).group(1).split()
    fb = re.search(r"^Vfbsrc .*pulse\((.*)\)$", text, re.M).group(1).split()
    assert ref[-1] == "200p" and fb[-1] == "{200p+step}" and ref[4] == fb[4]
    assert "alterparam step = 0.05e-12" in text
    assert offset.Sweep(-8.0, 1.0, 0.05).edges() == 182
