# ----------------------------------------------------------------------------
# test_edgephase.py   known answers of the edge-phase extractor
# ----------------------------------------------------------------------------
import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nukmeasure import edgephase

ROOT = Path(__file__).resolve().parent.parent

F_REF = 250e6
RATIO = 16
SPAN = 20e-6
DEPTH = 10e-12
GRID = np.geomspace(0.3e6, 30e6, 14)


# ----------------------------------------------------------------------------
# Signal builders
# ----------------------------------------------------------------------------

def modulated_clock(frequency, peak_rad, pattern_hz, count):
    """Rising edges of a clock whose phase carries peak_rad*sin(2*pi*pattern_hz*t)."""
    cycles = np.arange(count, dtype=float)
    times = cycles / frequency
    for _ in range(30):
        times = (cycles - peak_rad * np.sin(2 * math.pi * pattern_hz * times) / (2 * math.pi)) / frequency
    return times


def loop_edges(response, modulation, depth=DEPTH):
    """Reference and output edges of a loop with the given transfer at one modulation frequency."""
    ref = np.arange(int(SPAN * F_REF)) / F_REF
    out = np.arange(int(SPAN * F_REF * RATIO)) / (F_REF * RATIO)
    ref = ref + depth * np.cos(2 * math.pi * modulation * ref)
    gain = response(modulation)
    out = out + depth * abs(gain) * np.cos(2 * math.pi * modulation * out + cmath.phase(gain))
    return ref, out


def first_order(bandwidth):
    return lambda frequency: 1 / (1 + 1j * frequency / bandwidth)


def second_order(natural, damping):
    def response(frequency):
        s = 2j * math.pi * frequency
        omega = 2 * math.pi * natural
        return (2 * damping * omega * s + omega ** 2) / (s ** 2 + 2 * damping * omega * s + omega ** 2)
    return response


def measured(response, grid=GRID):
    points = []
    for modulation in grid:
        ref, out = loop_edges(response, modulation)
        points.append(edgephase.transfer(ref, out, RATIO, F_REF, modulation, 0.0, SPAN))
    return edgephase.bandwidth_peaking(grid, points)


def exact(response):
    dense = np.geomspace(0.1e6, 100e6, 20001)
    gain = 20 * np.log10(np.abs([response(frequency) for frequency in dense]))
    return dense[np.nonzero(gain < -3)[0][0]], max(0.0, gain.max())


# ----------------------------------------------------------------------------
# Known answers of the specification
# ----------------------------------------------------------------------------

def test_divided_clock_keeps_a_quarter_of_the_phase():
    clock = modulated_clock(1e6, 0.1, 40e3, 2000)
    divided = clock[::4]
    assert abs(edgephase.component(clock, edgephase.excess_phase(clock, 1e6), 40e3)) == pytest.approx(0.1, rel=0.05)
    amplitude = abs(edgephase.component(divided, edgephase.excess_phase(divided, 250e3), 40e3))
    assert amplitude == pytest.approx(0.025, rel=0.05)


def test_290_khz_pattern_aliases_to_40_khz():
    clock = modulated_clock(1e6, 0.1, 290e3, 2000)
    divided = clock[::4]
    phase = edgephase.excess_phase(divided, 250e3)
    assert abs(edgephase.component(divided, phase, 40e3)) == pytest.approx(0.025, rel=0.05)

    # undivided, the 290 kHz pattern is still there and nothing sits at 40 kHz
    full = edgephase.excess_phase(clock, 1e6)
    assert abs(edgephase.component(clock, full, 290e3)) == pytest.approx(0.1, rel=0.05)
    assert abs(edgephase.component(clock, full, 40e3)) < 0.002


# ----------------------------------------------------------------------------
# Closed-loop transfer
# ----------------------------------------------------------------------------

def test_transfer_of_a_flat_loop_is_one():
    ref, out = loop_edges(lambda frequency: 1.0, 1e6)
    assert edgephase.transfer(ref, out, RATIO, F_REF, 1e6, 0.0, SPAN) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("bandwidth", [2.5e6, 5e6, 10e6])
def test_first_order_bandwidth(bandwidth):
    found, peaking = measured(first_order(bandwidth))
    assert found == pytest.approx(bandwidth, rel=0.05)
    assert peaking == pytest.approx(0.0, abs=0.05)


def test_second_order_bandwidth_and_peaking():
    response = second_order(2.5e6, 0.5)
    bandwidth, peaking = exact(response)
    found, found_peaking = measured(response)
    assert found == pytest.approx(bandwidth, rel=0.05)

    # peaking is read at the measured frequencies, which straddle the true peak
    on_grid = max(20 * math.log10(abs(response(frequency))) for frequency in GRID)
    assert found_peaking == pytest.approx(on_grid, abs=0.05)
    assert peaking - 0.4 < found_peaking <= peaking


def test_factor_of_two_in_gain_is_seen():
    slow, _ = measured(first_order(4e6))
    fast, _ = measured(first_order(8e6))
    assert fast / slow == pytest.approx(2.0, rel=0.05)


def test_inverted_output_phase_fails():
    with pytest.raises(edgephase.PhaseError, match="does not track"):
        measured(lambda frequency: -first_order(5e6)(frequency))


def test_output_that_lags_by_a_quarter_turn_fails():
    with pytest.raises(edgephase.PhaseError, match="does not track"):
        measured(lambda frequency: 1j * first_order(5e6)(frequency))


def noisy_pair(response, modulation, depth=2e-12, seed=3):
    """Two runs that share one random walk of the output and carry opposite modulation."""
    walk = np.cumsum(np.random.default_rng(seed).normal(0.0, 0.4e-12, int(SPAN * F_REF * RATIO)))
    walk -= np.linspace(0, walk[-1], walk.size)
    start = 2e-6
    runs = []
    for sign in (1, -1):
        ref, out = loop_edges(response, modulation, depth * sign)
        ref = np.where(ref < start, np.arange(ref.size) / F_REF, ref)
        out = np.where(out < start, np.arange(out.size) / (F_REF * RATIO), out) + walk
        runs.append((ref, out))
    return runs, start


def test_paired_runs_remove_common_noise():
    response = second_order(2.5e6, 0.7)
    for modulation in (1e6, 5e6, 20e6):
        (plus, minus), start = noisy_pair(response, modulation)
        found = edgephase.transfer_pair(plus, minus, RATIO, F_REF, modulation, start, start + 1e-6, SPAN)
        assert abs(found - response(modulation)) < 0.02 * abs(response(modulation)) + 0.002

        # the same noise on a single run buries the small modulation
        single = edgephase.transfer(plus[0], plus[1], RATIO, F_REF, modulation, start + 1e-6, SPAN)
        assert abs(single - response(modulation)) > abs(found - response(modulation))


def test_paired_runs_that_differ_before_the_start_fail():
    (plus, minus), start = noisy_pair(first_order(5e6), 1e6)
    with pytest.raises(edgephase.PhaseError, match="differ before"):
        edgephase.transfer_pair(plus, (minus[0], minus[1] + 1e-12), RATIO, F_REF, 1e6, start, start, SPAN)


def test_paired_runs_with_a_slip_fail():
    (plus, minus), start = noisy_pair(first_order(5e6), 1e6)
    slipped = minus[1].copy()
    slipped[slipped > 10e-6] += 1 / (F_REF * RATIO)
    with pytest.raises(edgephase.PhaseError, match="slip"):
        edgephase.transfer_pair(plus, (minus[0], slipped), RATIO, F_REF, 1e6, start, start, SPAN)


def test_bandwidth_beyond_the_grid_fails():
    with pytest.raises(edgephase.PhaseError, match="above -3 dB"):
        measured(first_order(100e6))


# ----------------------------------------------------------------------------
# Worst of several runs, in both orders
# ----------------------------------------------------------------------------

def test_worst_lock_time_both_orders():
    assert edgephase.worst_highest([1.2, 2.7]) == 2.7
    assert edgephase.worst_highest([2.7, 1.2]) == 2.7
    assert edgephase.worst_highest([1.2, -1, 2.7]) == -1
    assert edgephase.worst_highest([2.7, 1.2, -1]) == -1


def test_worst_bandwidth_both_orders():
    assert edgephase.worst_in_band([4.0, 7.5], 3, 8) == 7.5
    assert edgephase.worst_in_band([7.5, 4.0], 3, 8) == 7.5
    assert edgephase.worst_in_band([3.2, 6.0], 3, 8) == 3.2
    assert edgephase.worst_in_band([6.0, 3.2], 3, 8) == 3.2
    assert edgephase.worst_in_band([9.0, 2.5], 3, 8) == 9.0
    assert edgephase.worst_in_band([2.5, 9.0], 3, 8) == 9.0


# ----------------------------------------------------------------------------
# Single periods through a divide change
# ----------------------------------------------------------------------------

def change_edges(low_hz, high_hz, short_ps, raise_first=True):
    """200 periods at one frequency, one period of short_ps, then 200 at the other."""
    first, last = (low_hz, high_hz) if raise_first else (high_hz, low_hz)
    times = np.arange(201) / first
    times = np.append(times, times[-1] + short_ps * 1e-12)
    return np.append(times, times[-1] + np.arange(1, 201) / last)


def test_shortest_period_known_answer():
    # 246.4 ps against 4.0 GHz is 4058 MHz, 1.461 % fast
    found = edgephase.period_excess_pct(change_edges(3.0e9, 4.0e9, 246.4), 4.0e9)
    assert found == pytest.approx(100 * (1 / (246.4e-12 * 4.0e9) - 1), abs=1e-6)
    assert found == pytest.approx(1.461, abs=0.001)


def test_excess_is_taken_against_the_higher_frequency():
    # 393.4 ps on a raise to 2.5 GHz: +1.68 %, where 2.0 GHz would read +27 %
    found = edgephase.period_excess_pct(change_edges(2.0e9, 2.5e9, 393.4), 2.5e9)
    assert found == pytest.approx(1.678, abs=0.001)


def test_change_without_a_fast_period_is_negative():
    # every period 1 % slow or slower: the change's own figure stays negative
    found = edgephase.period_excess_pct(change_edges(2.0e9, 3.96e9, 260.0, raise_first=False), 4.0e9)
    assert found == pytest.approx(100 * (1 / (252.525e-12 * 4.0e9) - 1), abs=0.01)
    assert found < 0


def test_periods_before_the_write_do_not_count():
    times = change_edges(3.0e9, 4.0e9, 240.0)
    write = times[201] + 1e-12
    assert edgephase.period_excess_pct(times, 4.0e9, write) == pytest.approx(0.0, abs=1e-6)
    assert edgephase.period_excess_pct(times, 4.0e9) == pytest.approx(100 * (250 / 240 - 1), abs=1e-6)


def test_gap_in_the_output_is_a_long_period():
    times = np.arange(100) / 4.0e9
    times = np.append(times, times[-1] + 50e-9 + np.arange(100) / 4.0e9)
    assert edgephase.period_excess_pct(times, 4.0e9) == pytest.approx(0.0, abs=1e-6)


def test_overshoot_of_several_changes_both_orders():
    assert edgephase.overshoot_pct([0.31, 1.45]) == 1.45
    assert edgephase.overshoot_pct([1.45, 0.31]) == 1.45
    assert edgephase.overshoot_pct([-0.2, 0.01]) == 0.01
    assert edgephase.overshoot_pct([0.01, -0.2]) == 0.01


def test_overshoot_without_any_fast_period_is_zero():
    assert edgephase.overshoot_pct([-0.5, -1.2]) == 0.0


def test_overshoot_of_nothing_or_a_nan_fails():
    with pytest.raises(edgephase.PhaseError):
        edgephase.overshoot_pct([])
    with pytest.raises(edgephase.PhaseError):
        edgephase.overshoot_pct([0.3, float("nan")])


def test_change_with_too_few_edges_fails():
    times = change_edges(3.0e9, 4.0e9, 246.4)
    with pytest.raises(edgephase.PhaseError, match="edges"):
        edgephase.period_excess_pct(times, 4.0e9, times[-5])
    with pytest.raises(edgephase.PhaseError, match="not positive"):
        edgephase.period_excess_pct(times, 0.0)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_edge_file_fails(tmp_path):
    with pytest.raises(edgephase.PhaseError):
        edgephase.read_edges(tmp_path / "none.txt")


def test_garbled_edge_file_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("\n".join(f"{index * 1e-9:.6e}" for index in range(40)) + "\n4.1e-8x\n")
    with pytest.raises(edgephase.PhaseError, match="not a time"):
        edgephase.read_edges(path)


def test_falling_edge_times_fail():
    times = np.arange(40) * 1e-9
    times[20] = times[18]
    with pytest.raises(edgephase.PhaseError, match="do not rise"):
        edgephase.check_edges(times)


def test_missing_edge_is_a_slip():
    times = np.delete(np.arange(100) * 4e-9, 50)
    with pytest.raises(edgephase.PhaseError, match="slip"):
        edgephase.excess_time(times, 250e6)


def test_command_line(tmp_path):
    path = tmp_path / "edges.txt"
    clock = modulated_clock(1e6, 0.1, 40e3, 2000)[::4]
    path.write_text("\n".join(f"{time:.15e}" for time in clock) + "\n")
    done = subprocess.run([sys.executable, "-m", "nukmeasure.edgephase", str(path), "250e3", "40e3"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(0.025, rel=0.05)
    broken = subprocess.run([sys.executable, "-m", "nukmeasure.edgephase", str(tmp_path / "none"), "250e3", "40e3"],
                            cwd=ROOT, capture_output=True, text=True)
    assert broken.returncode != 0
