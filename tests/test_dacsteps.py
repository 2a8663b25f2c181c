# ----------------------------------------------------------------------------
# test_dacsteps.py   known-answer tests of the DAC step figures
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

import dac
from nukmeasure import dacsteps
from nukmeasure.dacsteps import StepError

LSB    = 12e-9
CASES  = Path(__file__).resolve().parent / "cases"


def synthetic(units_by_copy, codes, carry=None):
    """Points of ideal binary copies with the given fine units in LSB; carry adds an error above a code."""
    points = {}
    powers = {1 << bit for bit in range(11)} | {dac.TOP[0]}
    for code in sorted(set(codes) | {0, 1} | powers | {c + m for c in codes for m in (-5, 5) if c + m >= 0}):
        for count in dacsteps.COUNTS:
            values = []
            for units in units_by_copy:
                level = code * LSB + LSB * sum(units[:count])
                if carry is not None and code >= carry[0]:
                    level += carry[1] * LSB
                values.append(level)
            points[(code, count)] = np.array(values)
    return points


def table(points, order):
    lines = [" v-sweep  sunk0  sunk1"]
    for index, key in enumerate(order):
        lines.append(f" {index:.10e} " + " ".join(f"{value:.10e}" for value in points[key]))
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

EXACT = [1.0] * 8


@pytest.mark.parametrize("units, worst", [
    ([1, 1, 1, 2.5, 1, 1, 1, 0.2], 1.5),
    ([1, 0.2, 1, 1, 1, 1, 2.5, 1], 1.5),
    ([1.6, 1, 1, 1, 1, 1, 1, 0.1], 0.9),
    ([0.1, 1, 1, 1, 1, 1, 1, 1.6], 0.9),
])
def test_worst_step_error_is_the_largest_distance_either_side(units, worst):
    points = synthetic([EXACT, units], [3, 1020])
    errors = dacsteps.step_errors(points, [3, 1020], dacsteps.lsb(points))
    assert dacsteps.worst(errors[0]) == pytest.approx(0.0, abs=1e-9)
    assert dacsteps.worst(errors[1]) == pytest.approx(worst, rel=1e-6)


def test_steps_are_in_the_order_of_the_units():
    units = [0.5, 1, 1.5, 2, 1, 1, 1, 3]
    steps = dacsteps.fine_steps(synthetic([units], [1350]), [1350])
    assert steps.shape == (1, 1, 8)
    assert np.allclose(steps[0, 0] / LSB, units)


def test_lsb_is_the_bit_zero_step_of_the_chosen_copy():
    points = synthetic([EXACT, EXACT], [3])
    points[(1, 0)] = points[(1, 0)] + np.array([0.0, LSB])
    assert dacsteps.lsb(points) == pytest.approx(LSB)
    assert dacsteps.lsb(points, copy=1) == pytest.approx(2 * LSB)


def test_falling_bit_zero_fails():
    points = synthetic([EXACT], [3])
    points[(1, 0)] = points[(0, 0)] - LSB
    with pytest.raises(StepError):
        dacsteps.lsb(points)


def test_recentre_sees_a_carry_error_once_a_direction():
    # A carry 7 LSB high at code 1024 shows on the rising re-centre from 1020 and on
    # the falling one into 1020 - 5 from 1020's count 0, which does not cross it.
    points = synthetic([EXACT], [1020], carry=(1024, 7.0))
    steps = dacsteps.recentre_steps(points, [1020]) / LSB
    assert steps.shape == (1, 2)
    assert np.allclose(sorted(steps[0]), [1.0, 8.0])


def test_worst_of_nan_or_nothing_fails():
    with pytest.raises(StepError):
        dacsteps.worst([0.5, float("nan")])
    with pytest.raises(StepError):
        dacsteps.worst([])


def test_missing_point_fails():
    points = synthetic([EXACT], [3])
    del points[(3, 6)]
    with pytest.raises(StepError, match="count 6"):
        dacsteps.fine_steps(points, [3])


# ----------------------------------------------------------------------------
# Reading the table
# ----------------------------------------------------------------------------

def test_table_reads_back():
    order = dac.points()
    points = synthetic([EXACT, [1, 1, 1, 2, 1, 1, 1, 1]], dac.COARSE)
    found = dacsteps.read_points(table(points, order), order, 2)
    assert set(found) == set(order)
    assert np.allclose(found[(1020, 4)], points[(1020, 4)])


def test_sub_steps_between_points_are_passed_over():
    order = dac.points()
    points = synthetic([EXACT, [1, 1, 3, 1, 1, 1, 1, 1]], dac.COARSE)
    lines = [" v-sweep  sunk0  sunk1"]
    for index, key in enumerate(order):
        lines.append(f" {index:.10e} " + " ".join(f"{value:.10e}" for value in points[key]))
        if index < len(order) - 1:
            for step in range(1, 10):
                lines.append(f" {index + step / 10:.10e} 9.9e-06 9.9e-06")
    found = dacsteps.read_points("\n".join(lines) + "\n", order, 2)
    assert np.allclose(found[(1020, 3)], points[(1020, 3)])
    errors = dacsteps.step_errors(found, dac.COARSE, dacsteps.lsb(found))
    assert dacsteps.worst(errors[1]) == pytest.approx(2.0, rel=1e-6)


def test_committed_case_reads():
    order = [(0, 0), (1, 0)] + [(3, count) for count in dacsteps.COUNTS]
    found = dacsteps.read_points((CASES / "dac_points.txt").read_text(), order, 2)
    errors = dacsteps.step_errors(found, [3], dacsteps.lsb(found))
    assert dacsteps.worst(errors[1]) == pytest.approx(1.25, rel=1e-6)


@pytest.mark.parametrize("damage", ["header", "short", "garbled", "nan", "index", "column"])
def test_damaged_table_fails(damage):
    order = dac.points()
    text = table(synthetic([EXACT, EXACT], dac.COARSE), order)
    lines = text.strip().split("\n")
    if damage == "header":
        lines = lines[1:]
    elif damage == "short":
        lines = lines[:-1]
    elif damage == "garbled":
        lines[5] = lines[5].replace("e-", "x-", 1)
    elif damage == "nan":
        lines[5] = re.sub(r"\S+$", "nan", lines[5])
    elif damage == "index":
        lines[3], lines[4] = lines[4], lines[3]
    elif damage == "column":
        lines[7] = lines[7].rsplit(" ", 1)[0]
    with pytest.raises(StepError):
        dacsteps.read_points("\n".join(lines) + "\n", order, 2)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl_levels(line, count):
    """Values of a deck's pwl source at each point index."""
    numbers = [float(value) for value in re.search(r"pwl\(v\(idx\),(.*)\)", line).group(1).split(",")]
    return np.interp(np.arange(count), numbers[0::2], numbers[1::2])


def test_sources_give_each_point_its_code_and_count():
    order = dac.points()
    vdd = 0.7
    sources = {line.split()[1]: pwl_levels(line, len(order)) for line in dac.sources(vdd)}
    for index, (code, count) in enumerate(order):
        read_code = sum(int(sources[f"c{bit}"][index] > vdd / 2) << bit for bit in range(11))
        read_count = sum(int(sources[f"f{unit}"][index] > vdd / 2) for unit in range(8))
        assert (read_code, read_count) == (code, count)
        assert all(sources[f"f{unit}"][index] > vdd / 2 for unit in range(read_count))


def test_points_cover_lock_codes_both_rails_and_recentres():
    order = dac.points()
    codes = {code for code, _ in order}
    assert min(codes) == 0 and max(code for code, count in order if count == 8) > 2000
    assert any(1000 <= code <= 1350 for code in dac.COARSE)
    assert set(dacsteps.weight_points()) <= set(order)
    assert (1020 + 5, 4) in order and (1020 - 5, 4) in order
    assert len(order) == len(set(order))


NETLIST = """* banner
.subckt idac vdd vss a b
N1 a b vss vss nmos_lvt L=20n nfin=1 $ unit
N2 a b
+ vss vss nmos_lvt L=20n nfin=2 delvtrand=0.5
Cw a vss {0.15f*wscale}
.ends idac
.subckt other a
N9 a a 0 0 nmos_lvt L=20n nfin=1
.ends other
"""


def delvt(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_every_transistor_of_a_seed_copy_gets_its_named_offset():
    lines = dac.subckt_lines(NETLIST)
    text, devices = dac.mismatched_copy(lines, "idac_copy1", "dac_s00")
    assert devices == 2 and len(delvt(text)) == 2
    assert text.startswith(".subckt idac_copy1 ")
    assert "$ unit" in text.split("\n")[1] and "delvtrand=" in text.split("\n")[1].split("$")[0]
    assert "delvtrand=" not in text.split("\n")[2] and "delvtrand=" in text.split("\n")[3]
    again, _ = dac.mismatched_copy(lines, "idac_copy1", "dac_s00")
    other, _ = dac.mismatched_copy(lines, "idac_copy2", "dac_s01")
    assert delvt(again) == delvt(text) != delvt(other)
    assert all(abs(value) < 0.2 for value in delvt(text))


def test_nominal_copy_has_no_offset_and_the_rest_stays():
    lines = dac.subckt_lines(NETLIST)
    text, _ = dac.mismatched_copy(lines, "idac_copy0", None)
    assert delvt(text) == []
    assert ".subckt other" in dac.without_subckt(NETLIST)
    assert ".subckt idac " not in dac.without_subckt(NETLIST)


def test_seed_names_are_fixed_and_distinct():
    keys = [dacsteps.seed_key(name) for name in dac.SEEDS]
    assert len(dac.SEEDS) == 30 and len(set(keys)) == 30
    assert dacsteps.seed_key("dac_s00") == int.from_bytes(b"dac_s00", "big")
    with pytest.raises(StepError):
        dacsteps.seed_key("dac s00")


def test_netlist_without_idac_fails():
    with pytest.raises(StepError):
        dac.subckt_lines(NETLIST.replace("idac", "other2"))
