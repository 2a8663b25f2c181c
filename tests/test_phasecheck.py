# ----------------------------------------------------------------------------
# test_phasecheck.py   known-answer tests of the kicked phase integral
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nukmeasure import phasecheck
from nukmeasure.phasecheck import Kick, PhaseCheckError

F0     = 4.0e9
RATIO  = 16
T_FB   = RATIO / F0
EXCESS = 0.4e9
WIDTH  = 100e-12
RAMP   = 5e-12
START  = 10.3e-9
DELAY  = 16.6e-12


# ----------------------------------------------------------------------------
# Exact integral
# ----------------------------------------------------------------------------

def test_phase_of_one_kick_known_answer():
    kick = [Kick(START, WIDTH, RAMP, EXCESS)]
    times = [START - 1e-12, START + RAMP / 2, START + 50e-12, START + WIDTH + RAMP, START + 1e-9]
    expected = [0.0, EXCESS * RAMP / 8, EXCESS * (50e-12 - RAMP / 2), EXCESS * WIDTH, EXCESS * WIDTH]
    assert phasecheck.excess_phase(times, kick) == pytest.approx(expected, rel=1e-12, abs=1e-15)


def test_square_kick_known_answer():
    kick = [Kick(START, WIDTH, 0.0, EXCESS)]
    times = [START + 30e-12, START + 2 * WIDTH]
    assert phasecheck.excess_phase(times, kick) == pytest.approx([EXCESS * 30e-12, EXCESS * WIDTH], rel=1e-12)


@pytest.mark.parametrize("excess, shift", [(EXCESS, -10e-12), (-EXCESS, 10e-12), (2 * EXCESS, -20e-12)])
def test_one_kick_moves_later_edges_by_its_phase(excess, shift):
    kicks = [Kick(START, WIDTH, RAMP, excess)]
    found = phasecheck.exact_edges(F0, RATIO, kicks, 30e-9)
    nominal = T_FB * np.arange(1, 8)
    assert len(found) == 7
    assert found[:2] == pytest.approx(nominal[:2], abs=1e-18)
    assert found[2:] == pytest.approx(nominal[2:] + shift, abs=1e-18)


def test_edge_inside_a_kick_known_answer():
    # the flat top holds the edge at 12 ns, so f0*t + excess*(t - start - ramp/2) = 3*ratio
    start = 3 * T_FB - 40e-12
    kicks = [Kick(start, WIDTH, RAMP, EXCESS)]
    expected = (3 * RATIO + EXCESS * (start + RAMP / 2)) / (F0 + EXCESS)
    found = phasecheck.exact_edges(F0, RATIO, kicks, 14e-9)
    assert found[2] == pytest.approx(expected, abs=1e-18)
    assert start + RAMP < found[2] < start + WIDTH


def test_train_of_kicks_adds_up():
    kicks = phasecheck.kick_train(START, 4e-9, 26, WIDTH, RAMP, EXCESS)
    found = phasecheck.exact_edges(F0, RATIO, kicks, 121e-9)
    assert found[-1] == pytest.approx(30 * T_FB - 26 * 10e-12, abs=1e-18)
    assert len(kicks) == 26 and kicks[-1].start == pytest.approx(START + 100e-9)


def test_kick_corners_give_the_half_height_width():
    corners = Kick(START, WIDTH, RAMP, EXCESS).corners()
    assert corners == [(START, 0.0), (START + RAMP, EXCESS), (START + WIDTH, EXCESS), (START + WIDTH + RAMP, 0.0)]


@pytest.mark.parametrize("period, width, ramp", [(4e-9, 5e-12, 10e-12), (50e-12, WIDTH, RAMP), (4e-9, 0.0, 0.0)])
def test_malformed_kicks_fail(period, width, ramp):
    with pytest.raises(PhaseCheckError):
        phasecheck.kick_train(START, period, 3, width, ramp, EXCESS)


def test_kick_that_stops_the_oscillator_fails():
    with pytest.raises(PhaseCheckError, match="take the frequency down"):
        phasecheck.exact_edges(F0, RATIO, [Kick(START, WIDTH, RAMP, -F0)], 30e-9)


# ----------------------------------------------------------------------------
# Pairing and errors
# ----------------------------------------------------------------------------

def exact_train():
    kicks = phasecheck.kick_train(START, 4e-9, 6, WIDTH, RAMP, EXCESS)
    return phasecheck.exact_edges(F0, RATIO, kicks, 38e-9)


@pytest.mark.parametrize("bad", [(0.05e-12, -0.08e-12), (-0.08e-12, 0.05e-12)])
def test_errors_after_the_constant_delay(bad):
    exact = exact_train()
    measured = exact + DELAY
    measured[4] += bad[0]
    measured[6] += bad[1]
    errors, delay = phasecheck.fb_errors(measured, exact, START, T_FB)
    assert delay == pytest.approx(DELAY, abs=1e-18)
    assert abs(errors).max() == pytest.approx(0.08e-12, abs=1e-18)
    assert errors[4] == pytest.approx(bad[0], abs=1e-18)


def test_delay_comes_from_the_edges_before_the_first_kick():
    exact = exact_train()
    measured = exact + DELAY
    measured[:2] += np.array([0.02e-12, -0.04e-12])
    errors, delay = phasecheck.fb_errors(measured, exact, START, T_FB)
    assert delay == pytest.approx(DELAY - 0.01e-12, abs=1e-18)
    assert errors[5] == pytest.approx(0.01e-12, abs=1e-18)


def test_start_up_edge_is_left_out():
    exact = exact_train()
    measured = np.concatenate([[3e-12], exact + DELAY])
    assert phasecheck.pair_edges(measured, exact, T_FB) == pytest.approx(exact + DELAY, abs=1e-18)


@pytest.mark.parametrize("damage", ["missing", "extra", "late"])
def test_missing_extra_or_late_edge_fails(damage):
    exact = exact_train()
    measured = exact + DELAY
    if damage == "missing":
        measured = np.delete(measured, 5)
    elif damage == "extra":
        measured = np.sort(np.append(measured, exact[5] + 1.7e-9))
    else:
        measured[5] += 1.5e-9
    with pytest.raises(PhaseCheckError):
        phasecheck.fb_errors(measured, exact, START, T_FB)


def test_one_reference_edge_is_not_enough():
    exact = exact_train()
    with pytest.raises(PhaseCheckError, match="at least 2"):
        phasecheck.fb_errors(exact + DELAY, exact, 5e-9, T_FB)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_both_orders(order):
    first = T_FB * np.arange(1, 6)
    second = first + order * np.array([0.01e-12, -0.07e-12, 0.03e-12, 0.0, 0.02e-12])
    assert phasecheck.largest_difference(first, second, T_FB) == pytest.approx(0.07e-12, abs=1e-18)
    assert phasecheck.largest_difference(second, first, T_FB) == pytest.approx(0.07e-12, abs=1e-18)


def test_runs_with_different_edge_counts_fail():
    with pytest.raises(PhaseCheckError):
        phasecheck.largest_difference(T_FB * np.arange(1, 6), T_FB * np.arange(1, 5), T_FB)


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def write_wave(path, rises, vdd=0.7, slew=10e-12):
    times, values = [0.0], [0.0]
    for rise in rises:
        times += [rise - slew / 2, rise + slew / 2, rise + 1e-9 - slew / 2, rise + 1e-9 + slew / 2]
        values += [0.0, vdd, vdd, 0.0]
    rows = "".join(f" {time:.12e} {value:.9e}\n" for time, value in zip(times, values))
    path.write_text(" time v(fb)\n" + rows)


def test_waveform_edges_known_answer(tmp_path):
    rises = [4e-9 + DELAY, 8e-9 + DELAY]
    write_wave(tmp_path / "wave.dat", rises)
    found = phasecheck.measured_edges(tmp_path / "wave.dat", "v(fb)", 0.35)
    assert found == pytest.approx(rises, abs=1e-18)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "column", "flat"])
def test_missing_or_garbled_waveform_fails(tmp_path, damage):
    path = tmp_path / "wave.dat"
    if damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        write_wave(path, [4e-9])
        path.write_text(path.read_text() + " 9e-9 junk\n")
    elif damage == "column":
        path.write_text(" time v(osc)\n 0 0\n 1e-9 0.1\n")
    elif damage == "flat":
        path.write_text(" time v(fb)\n 0 0\n 1e-9 0.1\n 2e-9 0.2\n")
    with pytest.raises(PhaseCheckError):
        phasecheck.measured_edges(path, "v(fb)", 0.35)
