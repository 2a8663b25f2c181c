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


# ---- flip search -------------------------------------------------------------------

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


# ---- one seed with a stand-in simulator ----------------------------------------------

def fake_log(flip_source_ps, pin_extra_ps, corrupt="", finish=offset.STOP_NS * 1e-9):
    """The log the deck prints when the pins see the source skew plus pin_extra_ps."""
    lines = []
    for skew, level in bisect(flip_source_ps):
        ref_time = 319.1e-12
        fb_time = ref_time + (skew + pin_extra_ps) * 1e-12
        lines.append(f"probe {skew:g} {level:g} {ref_time:g} {fb_time:.12g} {VDD:g} {finish:g}")
    return "\n".join(lines) + "\n" + corrupt


@pytest.fixture
def fake_ngspice(monkeypatch):
    def install(log, code=0):
        def run(*args, **kwargs):
            return subprocess.CompletedProcess(args, code, stdout=log, stderr="")
        monkeypatch.setattr(offset.subprocess, "run", run)
    return install


def test_seed_offset_is_taken_at_the_pins(tmp_path, fake_ngspice):
    fake_ngspice(fake_log(2.0, 0.5))
    result = offset.run_seed(".temp 25\n", NETLIST, tmp_path / "seed", 1, 0.02)
    assert result == pytest.approx(2.5, abs=0.05)
    assert "delvtrand=" in (tmp_path / "seed" / "cells.spice").read_text()


@pytest.mark.parametrize("log, code", [
    (fake_log(2.0, 0.0, "Error: no such vector\n"), 0),
    (fake_log(2.0, 0.0, " meas tran tfb when v(fb)=0.35 rise=1 failed!\n"), 0),
    (fake_log(2.0, 0.0), 1),
    ("\n".join(fake_log(2.0, 0.0).split("\n")[:5]), 0),
    (fake_log(2.0, 0.0, finish=1.24e-10), 0),
])
def test_seed_failures(tmp_path, fake_ngspice, log, code):
    fake_ngspice(log, code)
    with pytest.raises(offset.OffsetError):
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
    fake_ngspice("nothing useful\n")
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


def test_deck_drives_the_pins_as_the_core_does():
    text = offset.deck(".temp 25\n", Path("/cells.spice"))
    assert driver_of(text, "refb") == "BUFx4_ASAP7_75t_R"
    assert driver_of(text, "fb") == "NAND2x1_ASAP7_75t_R"
    assert "echo align" in text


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


def test_operating_point_failure_runs_the_default_solver(tmp_path, monkeypatch):
    decks = []

    def run(args, cwd, **kwargs):
        decks.append((Path(cwd) / "deck.sp").read_text())
        log = ("Error: The operating point could not be simulated successfully.\n" if len(decks) == 1
               else fake_log(2.0, 0.5))
        return subprocess.CompletedProcess(args, 1 if len(decks) == 1 else 0, stdout=log, stderr="")
    monkeypatch.setattr(offset.subprocess, "run", run)
    assert offset.run_seed(".temp 25\n", NETLIST, tmp_path / "seed", 1, 0.02) == pytest.approx(2.5, abs=0.05)
    assert ".option klu " in decks[0] and ".option klu " not in decks[1]


def test_operating_point_failure_tries_a_shunt_last(tmp_path, monkeypatch):
    decks = []

    def run(args, cwd, **kwargs):
        decks.append((Path(cwd) / "deck.sp").read_text())
        log = ("Error: The operating point could not be simulated successfully.\n" if len(decks) < 3
               else fake_log(2.0, 0.5))
        return subprocess.CompletedProcess(args, 1 if len(decks) < 3 else 0, stdout=log, stderr="")
    monkeypatch.setattr(offset.subprocess, "run", run)
    assert offset.run_seed(".temp 25\n", NETLIST, tmp_path / "seed", 1, 0.02) == pytest.approx(2.5, abs=0.05)
    assert "rshunt=1e9" in decks[2] and "rshunt=1e9" not in decks[0] + decks[1]


def test_operating_point_failure_of_every_solver_fails(tmp_path, fake_ngspice):
    fake_ngspice("Error: The operating point could not be simulated successfully.\n", 1)
    with pytest.raises(offset.OffsetError):
        offset.run_seed(".temp 25\n", NETLIST, tmp_path / "seed", 1, 0.02)
