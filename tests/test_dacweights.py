# ----------------------------------------------------------------------------
# test_dacweights.py   DAC weights, re-centres and mismatch copies
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

import dac
from nukmeasure import dacsteps
from nukmeasure.dacsteps import StepError, Weights

LSB    = 16e-9
BINARY = tuple(float(1 << bit) for bit in range(11))
EXACT  = (1.0,) * 8


def weights_of(bits=BINARY, units=EXACT, offset=0.0):
    return Weights(lsb_a=LSB, offset_lsb=offset, bits_lsb=tuple(bits), units_lsb=tuple(units))


def points_of(copies, order):
    """Points of copies given as Weights, at every (code, count) of order."""
    return {(code, count): np.array([copy.current_lsb(code, count) * LSB for copy in copies])
            for code, count in order}


# ----------------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------------

def test_weights_read_back_from_their_points():
    bits = [1.1, 2.0, 3.9, 8.2, 16, 31, 64.5, 125, 250, 500, 1000]
    units = [0.9, 1.0, 1.2, 0.8, 1.0, 1.1, 0.95, 1.05]
    copies = [weights_of(), weights_of(bits, units, offset=0.25)]
    points = points_of(copies, dacsteps.weight_points())
    found = dacsteps.weights(points, 1, LSB)
    assert found.lsb_a == LSB and found.offset_lsb == pytest.approx(0.25)
    assert np.allclose(found.bits_lsb, bits) and np.allclose(found.units_lsb, units)
    assert found.current_lsb(0b10000000011, 3) == pytest.approx(0.25 + 1000 + 2.0 + 1.1 + 0.9 + 1.0 + 1.2)


def test_weights_are_in_the_nominal_lsb():
    copies = [weights_of(), weights_of([2 * bit for bit in BINARY], [2.0] * 8)]
    points = points_of(copies, dacsteps.weight_points())
    assert dacsteps.weights(points, 1, dacsteps.lsb(points)).bits_lsb[10] == pytest.approx(2048)
    assert dacsteps.weights(points, 1).bits_lsb[10] == pytest.approx(1024)


def test_missing_or_garbled_weight_point_fails():
    points = points_of([weights_of()], dacsteps.weight_points())
    del points[(256, 0)]
    with pytest.raises(StepError, match="code 256"):
        dacsteps.weights(points, 0, LSB)
    points = points_of([weights_of()], dacsteps.weight_points())
    points[(0, 5)] = np.array([float("nan")])
    with pytest.raises(StepError):
        dacsteps.weights(points, 0, LSB)
    with pytest.raises(StepError):
        dacsteps.weights(points_of([weights_of()], dacsteps.weight_points()), 0, 0.0)


def test_state_outside_the_dac_fails():
    with pytest.raises(StepError):
        weights_of().current_lsb(2048, 0)
    with pytest.raises(StepError):
        weights_of().current_lsb(5, 9)


# ----------------------------------------------------------------------------
# Re-centres
# ----------------------------------------------------------------------------

def test_exact_dac_recentres_without_error():
    moves = dacsteps.recentre_errors(weights_of())
    assert all(error == pytest.approx(0, abs=1e-9) for _, _, error in moves)
    ups = {coarse for coarse, direction, _ in moves if direction > 0}
    downs = {coarse for coarse, direction, _ in moves if direction < 0}
    assert ups == set(range(2039)) and downs == set(range(1, 2048))


def test_planted_carry_error_at_128_has_its_sign_and_size():
    bits = list(BINARY)
    bits[7] += 7.0
    moves = dacsteps.recentre_errors(weights_of(bits))
    around = {(coarse, direction): error for coarse, direction, error in moves if 100 <= coarse <= 150}
    for coarse in range(123, 128):
        assert around[(coarse, 1)] == pytest.approx(7.0)
        assert dacsteps.carry_bit(coarse, 1) == 7
    for coarse in range(128, 133):
        assert around[(coarse, -1)] == pytest.approx(-7.0)
        assert dacsteps.carry_bit(coarse, -1) == 7
    crossing = {key for key, error in around.items() if abs(error) > 1e-9}
    assert crossing == {(coarse, 1) for coarse in range(123, 128)} | {(coarse, -1) for coarse in range(128, 133)}
    assert abs(dacsteps.worst_recentre(moves)[2]) == pytest.approx(7.0)


def test_short_fine_units_show_at_every_recentre():
    moves = dacsteps.recentre_errors(weights_of(units=[0.9] * 8))
    assert {round(error, 9) for coarse, _, error in moves if coarse > 20} == {0.4, -0.4}
    rising = [error for coarse, direction, error in moves if direction > 0 and coarse == 600]
    assert rising == [pytest.approx(0.4)]


@pytest.mark.parametrize("moves", [
    [(500, 1, 3.0), (1020, -1, -5.0), (7, 1, 4.9)],
    [(7, 1, 4.9), (1020, -1, -5.0), (500, 1, 3.0)],
])
def test_worst_recentre_is_the_largest_distance_either_order(moves):
    assert dacsteps.worst_recentre(moves) == (1020, -1, -5.0)


def test_worst_recentre_of_nothing_or_nan_fails():
    with pytest.raises(StepError):
        dacsteps.worst_recentre([])
    with pytest.raises(StepError):
        dacsteps.worst_recentre([(5, 1, 1.0), (6, 1, float("nan"))])


def test_weights_of_the_wrong_length_fail():
    with pytest.raises(StepError):
        dacsteps.recentre_errors(weights_of(bits=BINARY[:10]))
    with pytest.raises(StepError):
        dacsteps.recentre_errors(weights_of(units=EXACT[:7]))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_carry_lines_take_the_worst_seed_in_either_order(order):
    small, large = list(BINARY), list(BINARY)
    small[9] += 3.0
    large[9] -= 11.0
    seeds = {1: weights_of(small), 2: weights_of(large)}
    table = [weights_of()] + [seeds[index] for index in order]
    names = [f"dac_s{index:02d}" for index in order]
    lines, nominal, worst = dac.carry_lines(table, names)
    assert nominal == pytest.approx(0, abs=1e-9) and worst == pytest.approx(11.0)
    line = next(line for line in lines if "bit  9" in line)
    assert "dac_s02" in line and "-11.000" in line and "coarse 507 up" in line


def test_superposition_error_finds_a_point_off_the_weights():
    copies = [weights_of(), weights_of(units=[1.1] * 8)]
    points = points_of(copies, dac.points())
    assert dac.superposition_error(points, copies) == pytest.approx(0, abs=1e-9)
    points[(1020, 6)] = points[(1020, 6)] + np.array([0.0, 0.3 * LSB])
    assert dac.superposition_error(points, copies) == pytest.approx(0.3)


# ----------------------------------------------------------------------------
# Seed weights without ngspice
# ----------------------------------------------------------------------------

def test_seed_weights_name_each_seed_and_scale_by_the_nominal_lsb(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    copies = {"nominal": weights_of(), "dac_s03": weights_of([bit * 1.5 for bit in BINARY]),
              "dac_s07": weights_of(units=[0.5] * 8, offset=2.0)}

    def fake_copy(header, cells_text, vdd, folder, nring=None, order=None):
        copy = copies[folder.name]
        return {key: copy.current_lsb(*key) * LSB for key in order}, 0.3

    monkeypatch.setattr(dac, "run_copy", fake_copy)
    table = dac.seed_weights("* header", netlist, 0.7, tmp_path, ["dac_s07", "dac_s03", None])
    assert set(table) == {"dac_s03", "dac_s07", None}
    assert table["dac_s03"].bits_lsb[10] == pytest.approx(1536)
    assert table["dac_s07"].units_lsb == pytest.approx((0.5,) * 8) and table["dac_s07"].offset_lsb == pytest.approx(2)
    assert table[None].bits_lsb == pytest.approx(BINARY) and table[None].lsb_a == pytest.approx(LSB)


def test_seed_weights_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(StepError):
        dac.seed_weights("* header", tmp_path / "absent.spice", 0.7, tmp_path, ["dac_s00"])


# ----------------------------------------------------------------------------
# Mismatch copies with multipliers
# ----------------------------------------------------------------------------

NETLIST = """* banner
.subckt idac vdd vss a b
N1 a b vss vss nmos_lvt L=20n nfin=1 $ unit
N2 a b
+ vss vss nmos_lvt L=20n nfin=2 m=3 $ group
N3 a b vss vss nmos_lvt L=20n nfin=2 M=1
R1 a b {5k*rscale}
.ends idac
.subckt bias a
N9 a a 0 0 nmos_lvt L=20n nfin=1
.ends bias
"""


def test_multiplier_becomes_instances_each_with_its_own_offset():
    lines = dac.subckt_lines(NETLIST)
    text, instances = dac.mismatched_copy(lines, "idac_copy", "dac_s04")
    devices = [line for line in text.split("\n") if re.match(r"^N", line)]
    assert instances == 5 and len(devices) == 5
    assert [line.split()[0] for line in devices] == ["N1", "N2_1", "N2_2", "N2_3", "N3_1"]
    assert all(" m=" not in line.lower().split("$")[0] for line in devices)
    assert all("nfin=2" in line and "vss vss nmos_lvt" in line for line in devices[1:4])
    values = [float(re.search(r"delvtrand=(\S+)", line).group(1)) for line in devices]
    assert len(set(values)) == 5
    draw = np.random.default_rng(dacsteps.seed_key("dac_s04")).normal(0.0, dac.SIGMA, 5)
    assert np.allclose(values, draw, rtol=1e-5)
    assert "R1 a b {5k*rscale}" in text


def test_nominal_copy_keeps_its_multipliers():
    text, instances = dac.mismatched_copy(dac.subckt_lines(NETLIST), "idac_copy", None)
    assert instances == 5 and "m=3" in text and "delvtrand" not in text


@pytest.mark.parametrize("value", ["0", "2.5", "x"])
def test_bad_multiplier_fails(value):
    with pytest.raises(StepError):
        dac.mismatched_copy(dac.subckt_lines(NETLIST.replace("m=3", f"m={value}")), "idac_copy", "dac_s00")


# ----------------------------------------------------------------------------
# Corner names
# ----------------------------------------------------------------------------

def test_unknown_corner_exits_with_one_line(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        dac.main(["--corner", "nokit", "--dir", "/nonexistent"])
    message = str(stop.value.code)
    assert "nokit" in message and "tt" in message and "ss" in message and "ff" in message
    assert "\n" not in message
