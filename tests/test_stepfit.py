# ----------------------------------------------------------------------------
# test_stepfit.py   known-answer tests of the vprop step fit
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nukmeasure import stepfit
from nukmeasure.edges import MeasureError

ROOT = Path(__file__).resolve().parent.parent

VDD     = 0.7
F0      = 3.9e9
KP      = 1.9e9
STEP_V  = 0.02
STEP_AT = 28e-9
START   = 20e-9
STOP    = 38e-9
SLEW    = 10e-12


# ----------------------------------------------------------------------------
# Synthetic ring
# ----------------------------------------------------------------------------

def phase(t, kp, tau, step_v, drift):
    """Ring phase in cycles for the model that the fit assumes."""
    elapsed = t - STEP_AT
    return F0 * elapsed + 0.5 * drift * elapsed**2 + kp * step_v * stepfit.step_phase(elapsed, tau)


def solve_edges(phase_of):
    """Rising edge times at whole cycles of phase_of(t), by fixed-slope iteration."""
    targets = np.arange(math.ceil(phase_of(START)), math.floor(phase_of(STOP)) + 1, dtype=float)
    times = STEP_AT + targets / F0
    for _ in range(40):
        times = times - (phase_of(times) - targets) / F0
    return times


def ring_edges(kp=KP, tau=0.3e-9, step_v=STEP_V, drift=0.0):
    return solve_edges(lambda t: phase(t, kp, tau, step_v, drift))


def write_ring(path, edges, column="v(osc)"):
    """A wrdata file of the ring node, rising at the given edges and falling halfway between them."""
    falls = 0.5 * (edges[1:] + edges[:-1])
    transitions = sorted([(t, VDD) for t in edges] + [(t, 0.0) for t in falls])
    times, values = [START - 1e-9], [0.0]
    for t, level in transitions:
        times += [t - SLEW / 2, t + SLEW / 2]
        values += [VDD - level, level]
    times.append(STOP + 1e-9)
    values.append(values[-1])
    lines = [f" time              {column}"]
    lines += [f" {t:.10e}  {v:.10e}" for t, v in zip(times, values)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    done = subprocess.run([sys.executable, "-m", "nukmeasure.stepfit", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_cycle_ratio_of_a_pole_at_one_reference_period():
    assert stepfit.cycle_ratio(4e-9, 4e-9) == pytest.approx(math.exp(-1), rel=1e-9)
    assert stepfit.cycle_ratio(0.0, 4e-9) == 1.0


@pytest.mark.parametrize("kp, tau", [(KP, 0.3e-9), (2 * KP, 0.3e-9), (KP, 0.6e-9), (KP, 60e-12), (KP, 2e-9)])
def test_gain_and_pole_recovered(kp, tau):
    result = stepfit.fit_step(ring_edges(kp, tau), STEP_AT, STEP_V)
    assert result.kp == pytest.approx(kp, rel=0.01)
    assert result.pole == pytest.approx(1 / (2 * math.pi * tau), rel=0.03)
    assert result.cycle_ratio == pytest.approx(stepfit.cycle_ratio(tau), rel=0.01)
    assert result.f0 == pytest.approx(F0, rel=1e-6)


def test_slight_drift_passes():
    result = stepfit.fit_step(ring_edges(tau=0.3e-9, drift=1e13), STEP_AT, STEP_V)
    assert result.kp == pytest.approx(KP, rel=0.01)
    assert result.drift == pytest.approx(1e13, rel=0.05)


def test_drifting_ring_fails():
    with pytest.raises(MeasureError, match="drifts"):
        stepfit.fit_step(ring_edges(tau=0.3e-9, drift=2e14), STEP_AT, STEP_V)


def test_through_the_command_line(tmp_path):
    wave = write_ring(tmp_path / "ring_step.txt", ring_edges(tau=0.5e-9))
    table = tmp_path / "cycles.txt"
    code, figures, error = run_cli(wave, "--step-v", STEP_V, "--step-at", STEP_AT, "--cycles", table)
    assert code == 0, error
    assert figures["kp_hz_per_v"] == pytest.approx(KP, rel=0.01)
    assert figures["kp_pole_hz"] == pytest.approx(1 / (2 * math.pi * 0.5e-9), rel=0.03)
    assert figures["kp_cycle_ratio"] == pytest.approx(1 - 0.125 * (1 - math.exp(-8)), rel=0.005)

    # cycle frequencies start at f0 and end near f0 + kp * step
    rows = np.loadtxt(table, skiprows=1)
    assert rows[0, 1] == pytest.approx(F0, rel=1e-5)
    assert rows[-1, 1] == pytest.approx(F0 + KP * STEP_V, rel=1e-5)


# ----------------------------------------------------------------------------
# Sign of the step
# ----------------------------------------------------------------------------

def test_falling_step_gives_the_same_gain():
    result = stepfit.fit_step(ring_edges(tau=0.3e-9, step_v=-STEP_V), STEP_AT, -STEP_V)
    assert result.step_hz == pytest.approx(-KP * STEP_V, rel=0.01)
    assert result.kp == pytest.approx(KP, rel=0.01)


@pytest.mark.parametrize("actual, claimed", [(STEP_V, -STEP_V), (-STEP_V, STEP_V)])
def test_swapped_step_sign_fails(tmp_path, actual, claimed):
    wave = write_ring(tmp_path / "ring_step.txt", ring_edges(tau=0.3e-9, step_v=actual))
    code, figures, error = run_cli(wave, "--step-v", claimed, "--step-at", STEP_AT)
    assert code != 0
    assert figures == {}
    assert "sign" in error


# ----------------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    code, figures, error = run_cli(tmp_path / "none.txt", "--step-v", STEP_V, "--step-at", STEP_AT)
    assert code != 0 and figures == {} and "no such file" in error


def test_garbled_file_fails(tmp_path):
    wave = write_ring(tmp_path / "ring_step.txt", ring_edges())
    lines = wave.read_text().splitlines()
    lines[40] = lines[40][:12]
    wave.write_text("\n".join(lines) + "\n")
    code, figures, error = run_cli(wave, "--step-v", STEP_V, "--step-at", STEP_AT)
    assert code != 0 and figures == {} and ":41:" in error


def test_missing_column_fails(tmp_path):
    wave = write_ring(tmp_path / "ring_step.txt", ring_edges(), column="v(out)")
    code, figures, error = run_cli(wave, "--step-v", STEP_V, "--step-at", STEP_AT)
    assert code != 0 and figures == {} and "no column" in error


def test_step_outside_the_run_fails(tmp_path):
    wave = write_ring(tmp_path / "ring_step.txt", ring_edges())
    code, figures, error = run_cli(wave, "--step-v", STEP_V, "--step-at", 37.5e-9)
    assert code != 0 and figures == {} and "edges before" in error


def test_zero_step_fails():
    with pytest.raises(MeasureError, match="other than zero"):
        stepfit.fit_step(ring_edges(), STEP_AT, 0.0)


def test_no_step_fails():
    with pytest.raises(MeasureError, match="moved the ring"):
        stepfit.fit_step(ring_edges(step_v=0.0), STEP_AT, STEP_V)


@pytest.mark.parametrize("shift, message", [(0.2e-9, "leads"), (-2e-9, "single-pole")])
def test_wrong_step_time_fails(shift, message):
    with pytest.raises(MeasureError, match=message):
        stepfit.fit_step(ring_edges(tau=60e-12), STEP_AT + shift, STEP_V)


def test_two_poles_fail():
    def two_poles(t):
        half = 0.5 * KP * STEP_V
        elapsed = t - STEP_AT
        return F0 * elapsed + half * (stepfit.step_phase(elapsed, 50e-12) + stepfit.step_phase(elapsed, 3e-9))

    with pytest.raises(MeasureError, match="single-pole"):
        stepfit.fit_step(solve_edges(two_poles), STEP_AT, STEP_V)


# ----------------------------------------------------------------------------
# Windows and limits of the fit
# ----------------------------------------------------------------------------

def test_drift_is_judged_over_the_whole_fit_window():
    # 8e13 Hz/s moves the ring 1.1 MHz over the 14 ns window, over 2 % of the 38 MHz step,
    # though only 0.3 MHz over the 4 ns before the step
    with pytest.raises(MeasureError, match="drifts"):
        stepfit.fit_step(ring_edges(tau=0.3e-9, drift=8e13), STEP_AT, STEP_V)


def test_drift_is_fitted_on_the_edges_before_the_step():
    result = stepfit.fit_step(ring_edges(tau=0.3e-9, drift=-1e13), STEP_AT, STEP_V)
    assert result.drift == pytest.approx(-1e13, rel=0.05)


def test_window_within_one_period_fails():
    with pytest.raises(MeasureError, match="within one reference period"):
        stepfit.fit_step(ring_edges(tau=0.3e-9), STEP_AT, STEP_V, after=0.9 * stepfit.REFERENCE_PERIOD)


def test_window_of_just_over_one_period_passes():
    result = stepfit.fit_step(ring_edges(tau=0.3e-9), STEP_AT, STEP_V, after=1.1 * stepfit.REFERENCE_PERIOD)
    assert result.kp == pytest.approx(KP, rel=0.01)


@pytest.mark.parametrize("count, fails", [(7, True), (8, False)])
def test_edges_before_the_step(count, fails):
    before = (count + 0.5) / F0
    if fails:
        with pytest.raises(MeasureError, match="8 on each side"):
            stepfit.fit_step(ring_edges(tau=0.3e-9), STEP_AT, STEP_V, before=before)
    else:
        result = stepfit.fit_step(ring_edges(tau=0.3e-9), STEP_AT, STEP_V, before=before)
        assert result.edges_before == count


def test_cycle_midpoints_and_frequencies():
    middles, frequencies = stepfit.cycle_frequencies([0.0, 1e-9, 3e-9])
    assert middles == pytest.approx([0.5e-9, 2e-9])
    assert frequencies == pytest.approx([1e9, 0.5e9])


def test_cycle_table_times_are_midpoints(tmp_path):
    edges = ring_edges(tau=0.5e-9)
    wave = write_ring(tmp_path / "ring_step.txt", edges)
    table = tmp_path / "cycles.txt"
    code, _, error = run_cli(wave, "--step-v", STEP_V, "--step-at", STEP_AT, "--cycles", table)
    assert code == 0, error
    rows = np.loadtxt(table, skiprows=1)
    assert rows[0, 0] == pytest.approx(0.5 * (edges[0] + edges[1]), abs=1e-13)
