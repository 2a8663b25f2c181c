# ----------------------------------------------------------------------------
# test_edges.py   known-answer tests of the loop-run measurement
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nukmeasure import edges

ROOT = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "tests/cases/wrdata_sample.txt"

VDD   = 0.7
FREF  = 250e6
TREF  = 1 / FREF
RATIO = 16
FOUT  = RATIO * FREF
SLEW  = 10e-12
START = 1e-9


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def clock(rises, falls):
    """Piecewise-linear clock that crosses vdd/2 exactly at the given times, starting low."""
    transitions = sorted([(t, VDD) for t in rises] + [(t, 0.0) for t in falls])
    times, values = [0.0], [0.0]
    for t, level in transitions:
        times += [t - SLEW / 2, t + SLEW / 2]
        values += [VDD - level, level]
    return np.array(times), np.array(values)


def modulated_edges(count, peaks, first=START):
    """Rising edges of a clock at FOUT whose phase carries peaks[h] radians at h*FREF."""
    index = np.arange(count)
    times = first + index / FOUT
    for _ in range(20):
        phase = sum(peak * np.sin(2 * np.pi * harmonic * FREF * (times - first) + 0.3 * harmonic)
                    for harmonic, peak in peaks.items())
        times = first + (index - phase / (2 * np.pi)) / FOUT
    return times


def write_wrdata(path, stop, columns, digits=8):
    """Write columns (name -> (times, values)) on a common time axis, in the wrdata layout."""
    grid = [np.linspace(0, stop, 400)] + [times for times, _ in columns.values()]
    time = np.unique(np.clip(np.concatenate(grid), 0, stop))
    names = ["time"] + list(columns)
    data = [time] + [np.interp(time, times, values) for times, values in columns.values()]
    width = digits + 8
    lines = [" " + "".join(f"{name:<{width}}" for name in names)]
    for row in zip(*data):
        lines.append(" " + "  ".join(f"{value:.{digits}e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def loop_run(path, cycles=24, offset=7e-12, offsets=None, missing=(), extra=(), peaks=None, out_duty=0.5,
             current=None):
    """A loop run: ref at FREF, fb with the given offsets, clk_out at FOUT, i(vdd)."""
    ref = START + np.arange(cycles) * TREF
    shifts = np.full(cycles, offset) if offsets is None else np.asarray(offsets)
    fb = np.delete(ref + shifts, list(missing))
    fb = np.sort(np.concatenate([fb, np.asarray(extra, dtype=float)]))
    out = modulated_edges(cycles * RATIO, peaks or {})
    stop = ref[-1] + TREF
    if current is None:
        current = (np.array([0.0, stop]), np.array([-1e-3, -1e-3]))
    columns = {
        "v(ref)":     clock(ref, ref + 0.5 * TREF),
        "v(fb)":      clock(fb, fb + 0.3 * TREF),
        "v(clk_out)": clock(out, out + out_duty / FOUT),
        "i(vdd)":     current,
    }
    return write_wrdata(path, stop, columns)


def run_cli(*args):
    done = subprocess.run([sys.executable, "-m", "nukmeasure.edges", *map(str, args)], cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def measure(path, **options):
    return edges.measure(edges.read_waveform(path), **options)


def spur_dbc(peak):
    return 20 * math.log10(peak / 2)


# ----------------------------------------------------------------------------
# Reader and edges
# ----------------------------------------------------------------------------

def test_reads_ngspice_file():
    wave = edges.read_waveform(SAMPLE)
    assert wave.names == ["time", "v(ref)", "v(fb)", "v(clk_out)", "i(vdd)"]
    ref = edges.rising_edges(wave.time, wave["V(REF)"], VDD / 2)
    assert ref[:3] == pytest.approx([1.01e-9, 5.01e-9, 9.01e-9], abs=1e-15)


def test_ngspice_file_through_cli():
    code, figures, _ = run_cli(SAMPLE, "--cycles", 8)
    assert code == 0
    assert figures["locked"] == 1
    assert figures["offset_ps"] == pytest.approx(7.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(0.7, abs=1e-3)
    assert figures["out_duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["divide_ratio"] == 4


def test_rising_and_falling_edges_are_told_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 6.0])
    signal = np.array([0.0, 0.2, 0.7, 0.7, 0.1, 0.0])
    assert edges.rising_edges(time, signal, 0.35) == pytest.approx([1.3])
    assert edges.falling_edges(time, signal, 0.35) == pytest.approx([3 + 0.35 / 0.6])


# ----------------------------------------------------------------------------
# Offset and lock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [7e-12, -7e-12])
def test_offset_sign(tmp_path, offset):
    figures = measure(loop_run(tmp_path / "run.txt", offset=offset))
    assert figures["offset_ps"] == pytest.approx(offset * 1e12, abs=0.1)
    assert figures["locked"] == 1


def test_swapped_ref_and_fb_flip_the_sign(tmp_path):
    path = loop_run(tmp_path / "run.txt", offset=7e-12)
    code, straight, _ = run_cli(path)
    assert code == 0 and straight["offset_ps"] == pytest.approx(7.0, abs=0.1)
    code, swapped, _ = run_cli(path, "--ref", "v(fb)", "--fb", "v(ref)")
    assert code == 0 and swapped["offset_ps"] == pytest.approx(-7.0, abs=0.1)


def test_falling_fb_edge_is_not_the_offset(tmp_path):
    wave = edges.read_waveform(loop_run(tmp_path / "run.txt", offset=7e-12))
    ref = edges.rising_edges(wave.time, wave["v(ref)"], VDD / 2)
    rising = edges.lock_figures(ref, edges.rising_edges(wave.time, wave["v(fb)"], VDD / 2), 0, wave.time[-1])
    falling = edges.lock_figures(ref, edges.falling_edges(wave.time, wave["v(fb)"], VDD / 2), 0, wave.time[-1])
    assert rising["offset"] == pytest.approx(7e-12, abs=0.1e-12)
    assert falling["offset"] == pytest.approx(0.3 * TREF + 7e-12, abs=0.1e-12)


def test_clean_run_locks_through_cli(tmp_path):
    code, figures, error = run_cli(loop_run(tmp_path / "run.txt"), "--settle", 10e-9)
    assert code == 0, error
    assert figures["locked"] == 1
    assert figures["slips"] == 0
    assert figures["offset_spread_ps"] == pytest.approx(0, abs=0.01)
    assert figures["ref_cycles"] == 21


@pytest.mark.parametrize("missing, extra", [((5,), ()), ((), (START + 5 * TREF - 1.5e-9,))])
def test_slip_unlocks(tmp_path, missing, extra):
    # Cycle 5 lies after settle and before the last 16 cycles, so only the count can see it
    code, figures, _ = run_cli(loop_run(tmp_path / "run.txt", missing=missing, extra=extra), "--settle", 2e-9)
    assert code == 0
    assert figures["slips"] == 1
    assert figures["locked"] == 0
    assert figures["offset_ps"] == pytest.approx(7.0, abs=0.1)


@pytest.mark.parametrize("direction", [1, -1])
def test_drift_unlocks(tmp_path, direction):
    offsets = np.full(24, 7e-12)
    offsets[-16:] += direction * np.linspace(-10e-12, 10e-12, 16)
    figures = measure(loop_run(tmp_path / "run.txt", offsets=offsets))
    assert figures["locked"] == 0
    assert figures["offset_spread_ps"] == pytest.approx(20.0, abs=0.1)


def test_small_wander_stays_locked(tmp_path):
    offsets = 7e-12 + 4e-12 * np.sin(np.arange(24))
    figures = measure(loop_run(tmp_path / "run.txt", offsets=offsets))
    assert figures["locked"] == 1


@pytest.mark.parametrize("position", [18, 22])
@pytest.mark.parametrize("spike", [6.5e-12, -6.5e-12])
def test_spike_in_either_order(tmp_path, position, spike):
    offsets = np.full(24, 7e-12)
    offsets[position] += spike
    offsets[position + 1] -= spike / 4
    figures = measure(loop_run(tmp_path / "run.txt", offsets=offsets))
    assert figures["offset_spread_ps"] == pytest.approx(1.25 * 6.5, abs=0.01)
    assert figures["locked"] == 0


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("peak", [1e-3, 10e-3])
def test_spur_known_modulation(peak):
    out = modulated_edges(24 * RATIO, {1: peak})
    spur, harmonic_spur, harmonic, ratio = edges.phase_spur(out, START + 4 * TREF, TREF)
    assert ratio == RATIO
    assert spur == pytest.approx(spur_dbc(peak), abs=0.5)
    assert harmonic == 1 and harmonic_spur == spur


def test_spur_doubles_by_six_db():
    single = edges.phase_spur(modulated_edges(24 * RATIO, {1: 3e-3}), START, TREF)[0]
    double = edges.phase_spur(modulated_edges(24 * RATIO, {1: 6e-3}), START, TREF)[0]
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_short_window_with_frequency_error():
    # A line fitted on its own, then a DFT, reads this 0.34 dB low
    out = modulated_edges(24 * RATIO, {1: 5e-3})
    out = START + (out - START) * (1 + 2e-4)
    spur = edges.phase_spur(out, START, TREF, cycles=4)[0]
    assert spur == pytest.approx(spur_dbc(5e-3), abs=0.05)


@pytest.mark.parametrize("peaks, worst", [({1: 0.5e-3, 2: 1e-3, 3: 3e-3}, 3), ({1: 0.5e-3, 2: 3e-3, 3: 1e-3}, 2)])
def test_worst_harmonic_in_either_order(peaks, worst):
    spur, harmonic_spur, harmonic, _ = edges.phase_spur(modulated_edges(24 * RATIO, peaks), START, TREF)
    assert spur == pytest.approx(spur_dbc(0.5e-3), abs=0.1)
    assert harmonic == worst
    assert harmonic_spur == pytest.approx(spur_dbc(3e-3), abs=0.1)


@pytest.mark.parametrize("peak", [1e-3, 10e-3])
def test_spur_through_file_and_cli(tmp_path, peak):
    code, figures, error = run_cli(loop_run(tmp_path / "run.txt", peaks={1: peak}))
    assert code == 0, error
    assert figures["ref_spur_dbc"] == pytest.approx(spur_dbc(peak), abs=0.5)


# ----------------------------------------------------------------------------
# Power and duty
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("amps, milliwatts", [(-1e-3, 0.7), (1e-3, -0.7)])
def test_power_sign(tmp_path, amps, milliwatts):
    current = (np.array([0.0, 1e-6]), np.array([amps, amps]))
    figures = measure(loop_run(tmp_path / "run.txt", current=current))
    assert figures["power_mw"] == pytest.approx(milliwatts, abs=1e-4)


def test_power_on_uneven_steps():
    # -2 mA in the first half of each cycle, where the steps are 100 times as dense
    edge = 1e-12
    corners, values = [], []
    for k in range(20):
        corners += [k * TREF + edge, (k + 0.5) * TREF - edge, (k + 0.5) * TREF + edge, (k + 1) * TREF - edge]
        values += [-2e-3, -2e-3, 0.0, 0.0]
    dense = np.concatenate([np.linspace(k * TREF, (k + 0.5) * TREF, 200) for k in range(20)])
    time = np.unique(np.concatenate([corners, dense, [0.0, 20 * TREF]]))
    current = np.interp(time, corners, values)
    assert current.mean() < -1.9e-3
    power = edges.mean_power(time, current, VDD, 2 * TREF, 18 * TREF)
    assert power == pytest.approx(0.7e-3, rel=1e-6)


@pytest.mark.parametrize("duty", [0.4, 0.55])
def test_duty(tmp_path, duty):
    figures = measure(loop_run(tmp_path / "run.txt", out_duty=duty))
    assert figures["out_duty_pct"] == pytest.approx(duty * 100, abs=0.05)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def good_lines(tmp_path):
    return loop_run(tmp_path / "good.txt").read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


BROKEN = {
    "empty":     lambda lines: [],
    "header":    lambda lines: lines[:1],
    "truncated": lambda lines: lines[:-1] + [lines[-1][:30]],
    "garbled":   lambda lines: lines[:500] + [lines[500].replace("e-", "x-", 1)] + lines[501:],
    "backwards": lambda lines: lines[:500] + [lines[501], lines[500]] + lines[502:],
    "no names":  lambda lines: lines[1:],
    "repeated":  lambda lines: [lines[0].replace("v(fb)", "time ")] + lines[1:],
    "short run": lambda lines: lines[:len(lines) // 3],
}
MESSAGES = {
    "empty": "empty", "header": "fewer than two rows", "truncated": "fields", "garbled": "not a number",
    "backwards": "backwards", "no names": "name the columns", "repeated": "wr_singlescale", "short run": "needed",
}


@pytest.mark.parametrize("case", list(BROKEN))
def test_broken_file_fails(tmp_path, case):
    code, figures, error = run_cli(write(tmp_path, BROKEN[case](good_lines(tmp_path))))
    assert code != 0
    assert figures == {}
    assert MESSAGES[case] in error


def test_missing_file_fails(tmp_path):
    code, figures, error = run_cli(tmp_path / "absent.txt")
    assert code != 0 and figures == {} and "no such file" in error


def test_missing_column_fails(tmp_path):
    code, figures, error = run_cli(loop_run(tmp_path / "run.txt"), "--out", "v(clk)")
    assert code != 0 and figures == {} and "no column 'v(clk)'" in error


def test_wrong_reference_frequency_fails(tmp_path):
    code, figures, error = run_cli(loop_run(tmp_path / "run.txt"), "--fref", 125e6)
    assert code != 0 and figures == {} and "--fref" in error


# ----------------------------------------------------------------------------
# Short run started near lock
# ----------------------------------------------------------------------------

def decaying_run(first_offset, factor, cycles=10, drop=None):
    """Ref edges and fb edges whose offset starts at first_offset and is multiplied by factor each cycle."""
    ref = START + np.arange(cycles + 2) * TREF
    offsets = first_offset * factor ** np.arange(ref.size)
    fb = ref + offsets
    if drop is not None:
        fb = np.delete(fb, drop)
    return ref, fb


def test_correction_toward_zero_is_right():
    ref, fb = decaying_run(-20e-12, 0.9)
    found = edges.correction_figures(ref, fb, START, 10)
    assert found["count_ok"] == 1
    assert found["offset_first"] == pytest.approx(-20e-12, abs=1e-15)
    assert found["offset_last"] == pytest.approx(-20e-12 * (0.9 ** 8 + 0.9 ** 9) / 2, abs=1e-15)
    assert found["correction_ok"] == 1


def test_correction_away_from_zero_is_wrong():
    for first in (-20e-12, 20e-12):
        ref, fb = decaying_run(first, 1.1)
        assert edges.correction_figures(ref, fb, START, 10)["correction_ok"] == 0


def test_correction_too_slow_is_wrong():
    # a factor of 0.98 a cycle leaves 84 % after 9 cycles, short of the 0.8 needed
    ref, fb = decaying_run(20e-12, 0.98)
    assert edges.correction_figures(ref, fb, START, 10)["correction_ok"] == 0


def test_correction_counts_a_missing_fb_edge():
    ref, fb = decaying_run(-20e-12, 0.9, drop=4)
    assert edges.correction_figures(ref, fb, START, 10)["count_ok"] == 0


def test_correction_needs_enough_cycles():
    ref, fb = decaying_run(-20e-12, 0.9, cycles=4)
    with pytest.raises(edges.MeasureError):
        edges.correction_figures(ref, fb, START, 10)


# ----------------------------------------------------------------------------
# Measurement windows
# ----------------------------------------------------------------------------

def two_part_run(path, cycles, boundary, offsets, early_part, late_part):
    """A run whose spur peak, output duty and supply current change at ref edge boundary.

    Each part is (spur peak in rad, duty, supply current in A).
    """
    ref = START + np.arange(cycles) * TREF
    fb = ref + np.asarray(offsets)
    change = ref[boundary]
    count = cycles * RATIO
    index = np.arange(count)
    times = START + index / FOUT
    for _ in range(20):
        peak = np.where(times < change - 0.5 / FOUT, early_part[0], late_part[0])
        times = START + (index - peak * np.sin(2 * np.pi * FREF * (times - START) + 0.3) / (2 * np.pi)) / FOUT
    duty = np.where(times < change - 0.5 / FOUT, early_part[1], late_part[1])
    stop = ref[-1] + TREF
    current = (np.array([0.0, change - 1e-12, change + 1e-12, stop]),
               np.array([early_part[2], early_part[2], late_part[2], late_part[2]]))
    columns = {
        "v(ref)":     clock(ref, ref + 0.5 * TREF),
        "v(fb)":      clock(fb, fb + 0.3 * TREF),
        "v(clk_out)": clock(times, times + duty / FOUT),
        "i(vdd)":     current,
    }
    return edges.read_waveform(write_wrdata(path, stop, columns, digits=10))


EARLY_PART = (10e-3, 0.42, -3e-3)
LATE_PART  = (1e-3, 0.55, -1e-3)


def test_settling_windows_are_the_last_cycles(tmp_path):
    wave = two_part_run(tmp_path / "run.txt", 40, 23, np.full(40, 7e-12), EARLY_PART, LATE_PART)
    figures = edges.measure(wave, ref="v(ref)", vdd=VDD, fref=FREF)
    assert figures["ref_spur_dbc"] == pytest.approx(spur_dbc(1e-3), abs=0.5)
    assert figures["power_mw"] == pytest.approx(0.7, abs=1e-3)
    assert figures["out_duty_pct"] == pytest.approx(55.0, abs=0.05)


def transistor_run(path, first=-50e-12, final=-19e-12):
    """Ten cycles from edge 2 with the offset decaying by 0.9 a cycle; the last five differ in spur and power."""
    offsets = final + (first - final) * 0.9 ** (np.arange(14) - 2.0)
    return two_part_run(path, 14, 6, offsets, EARLY_PART, LATE_PART), offsets


def test_transistor_run_figures(tmp_path):
    wave, offsets = transistor_run(tmp_path / "run.txt")
    found = edges.correction(wave, vdd=VDD, fref=FREF, start=START + 2 * TREF, cycles=10)
    assert found["count_ok"] == 1 and found["correction_ok"] == 1
    assert found["offset_first_ps"] == pytest.approx(-50.0, abs=0.01)
    assert found["offset_last_ps"] == pytest.approx((offsets[10] + offsets[11]) / 2 * 1e12, abs=0.01)
    assert found["ref_spur_dbc"] == pytest.approx(spur_dbc(1e-3), abs=0.5)
    assert found["power_mw"] == pytest.approx(0.7, abs=1e-3)


def test_transistor_run_with_a_positive_step(tmp_path):
    wave, _ = transistor_run(tmp_path / "run.txt", first=40e-12, final=5e-12)
    found = edges.correction(wave, vdd=VDD, fref=FREF, start=START + 2 * TREF, cycles=10)
    assert found["offset_first_ps"] == pytest.approx(40.0, abs=0.01)
    assert found["correction_ok"] == 1


def test_window_mean_known_answer():
    time = np.linspace(0, 4e-9, 401)
    ramp = time / 4e-9
    assert edges.window_mean(time, ramp, 1e-9, 3e-9) == pytest.approx(0.5)
    assert edges.window_mean(time, ramp, 0.5e-9, 1.5e-9) == pytest.approx(0.25)
    pulse = np.where((time > 1e-9) & (time < 2e-9), 2.0, 0.0)
    assert edges.window_mean(time, pulse, 0, 4e-9) == pytest.approx(0.5, rel=0.02)


def test_window_mean_outside_the_run_fails():
    time = np.linspace(0, 4e-9, 41)
    with pytest.raises(edges.MeasureError):
        edges.window_mean(time, time, 1e-9, 5e-9)
    with pytest.raises(edges.MeasureError):
        edges.window_mean(time, time, 3e-9, 1e-9)
