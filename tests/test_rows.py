# ----------------------------------------------------------------------------
# test_rows.py   known-answer tests of the loop bench's row figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nukmeasure import edges, rows
from test_edges import FOUT, START, TREF, VDD, clock, write_wrdata


# ----------------------------------------------------------------------------
# Settling criterion
# ----------------------------------------------------------------------------

def alternating(count):
    return np.arange(count) % 2


def test_settled_run_with_both_signs_locks():
    found = rows.settled_lock(np.full(20, -3e-12), np.ones(20), alternating(20))
    assert found["locked"] == 1
    assert found["offset"] == pytest.approx(-3e-12)
    assert found["early_share"] == pytest.approx(0.5)


@pytest.mark.parametrize("sign", [0, 1])
def test_one_sign_does_not_lock(sign):
    found = rows.settled_lock(np.full(20, -3e-12), np.ones(20), np.full(20, sign))
    assert found["settled"] == 1
    assert found["both_signs"] == 0
    assert found["locked"] == 0


def test_signs_count_only_in_the_last_cycles():
    signs = np.zeros(20)
    signs[3] = 1
    assert rows.settled_lock(np.zeros(20), np.ones(20), signs)["both_signs"] == 0
    signs[-1] = 1
    assert rows.settled_lock(np.zeros(20), np.ones(20), signs)["both_signs"] == 1


@pytest.mark.parametrize("position", [4, 19])
@pytest.mark.parametrize("step", [1.3e-12, -1.3e-12])
def test_offset_outside_one_picosecond_does_not_lock(position, step):
    offsets = np.full(20, 5e-12)
    offsets[position] += step
    found = rows.settled_lock(offsets, np.ones(20), alternating(20))
    assert found["settled"] == 0 and found["locked"] == 0


def test_offset_within_one_picosecond_locks():
    offsets = 5e-12 + 0.9e-12 * np.where(alternating(20), 1, -1)
    assert rows.settled_lock(offsets, np.ones(20), alternating(20))["locked"] == 1


@pytest.mark.parametrize("count", [0, 2])
def test_slip_anywhere_does_not_lock(count):
    counts = np.ones(40)
    counts[2] = count
    found = rows.settled_lock(np.zeros(40), counts, alternating(40))
    assert found["slips"] == 1 and found["locked"] == 0


def test_settling_inputs_that_fail():
    with pytest.raises(edges.MeasureError):
        rows.settled_lock(np.zeros(20), np.ones(19), alternating(20))
    with pytest.raises(edges.MeasureError):
        rows.settled_lock(np.zeros(10), np.ones(10), alternating(10))


def test_signs_and_flag_from_waveforms():
    ref = START + np.arange(12) * TREF
    decisions = np.array([1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 1])
    rises = [t + 100e-12 for t, value, before in zip(ref, decisions, np.r_[0, decisions[:-1]]) if value and not before]
    falls = [t + 100e-12 for t, value, before in zip(ref, decisions, np.r_[0, decisions[:-1]]) if before and not value]
    time, early = clock(rises, falls)
    time = np.r_[time, ref[-1] + TREF]
    early = np.r_[early, early[-1]]
    assert list(rows.early_signs(ref, time, early, VDD, TREF)) == list(decisions)

    flag_time, flag = clock([ref[7] + 150e-12], [])
    flag_time, flag = np.r_[flag_time, ref[-1] + TREF], np.r_[flag, VDD]
    assert rows.flag_cycle(ref, flag_time, flag, VDD, ref[2], TREF) == 5
    assert rows.flag_cycle(ref, flag_time, np.zeros_like(flag), VDD, ref[2], TREF) is None


def test_level_between_the_rails_fails():
    time = np.array([0.0, 1e-9])
    with pytest.raises(edges.MeasureError):
        rows.sample_levels(time, np.array([0.35, 0.35]), [0.5e-9], VDD)


def settling_file(path, offsets, decisions, flag_edge):
    ref = START + np.arange(offsets.size) * TREF
    fb = ref + offsets
    before = np.r_[0, decisions[:-1]]
    rises = ref[(decisions == 1) & (before == 0)] + 100e-12
    falls = ref[(decisions == 0) & (before == 1)] + 100e-12
    out = START + np.arange(offsets.size * 16) / FOUT
    stop = ref[-1] + TREF
    columns = {
        "v(refb)":    clock(ref, ref + TREF / 2),
        "v(fb)":      clock(fb, fb + TREF / 2),
        "v(clk_out)": clock(out, out + 0.5 / FOUT),
        "v(early)":   clock(rises, falls),
        "v(lock)":    clock([ref[flag_edge] + 150e-12], []) if flag_edge is not None else (np.array([0, stop]),
                                                                                              np.zeros(2)),
        "i(vdd)":     (np.array([0.0, stop]), np.array([-1e-3, -1e-3])),
    }
    return edges.read_waveform(write_wrdata(path, stop, columns, digits=10))


@pytest.mark.parametrize("final", [-4e-12, 6e-12])
def test_settling_figures_of_a_decaying_run(tmp_path, final):
    cycles = 60
    offsets = final + (100e-12 - final) * 0.85 ** np.arange(cycles)
    decisions = alternating(cycles)
    wave = settling_file(tmp_path / "run.txt", offsets, decisions, flag_edge=40)
    found = rows.settling_figures(wave, VDD, 1 / TREF, START, START + 20 * TREF)
    assert found["locked"] == 1
    assert found["offset_ps"] == pytest.approx(final * 1e12, abs=0.05)
    assert found["lock_flag"] == 1 and found["lock_flag_cycle"] == 40


def test_settling_figures_too_early_to_settle(tmp_path):
    offsets = 100e-12 * 0.85 ** np.arange(30)
    wave = settling_file(tmp_path / "run.txt", offsets, alternating(30), flag_edge=None)
    found = rows.settling_figures(wave, VDD, 1 / TREF, START, START)
    assert found["settled"] == 0 and found["locked"] == 0
    assert found["lock_flag"] == 0 and found["lock_flag_cycle"] is None


# ----------------------------------------------------------------------------
# Rows of the two runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("settled, count, correction, expected", [
    (1, 1, 1, 1), (0, 1, 1, 0), (1, 0, 1, 0), (1, 1, 0, 0)])
def test_locked_needs_both_runs(settled, count, correction, expected):
    assert rows.loop_locked({"locked": settled}, {"count_ok": count, "correction_ok": correction}) == expected


def test_static_phase_error_known_answer():
    values = rows.static_phase_errors(-10.0, [3.0, -2.0], 0.5)
    assert values == pytest.approx([7.5, 12.5])


def test_static_phase_error_of_a_positive_loop_offset():
    assert rows.static_phase_errors(4.0, [1.0, 9.0], -2.0) == pytest.approx([7.0, 15.0])


def test_static_phase_error_inputs_that_fail():
    with pytest.raises(edges.MeasureError):
        rows.static_phase_errors(1.0, [], 0.0)
    with pytest.raises(edges.MeasureError):
        rows.static_phase_errors(float("nan"), [1.0], 0.0)


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def step_response(gain, first=-50.0, final=-19.0, cycles=10):
    """Offset a cycle of a loop that takes gain of the remaining error each cycle."""
    return final + (first - final) * (1 - gain) ** np.arange(cycles)


def test_correction_known_answer():
    offsets = step_response(0.1)
    expected = offsets[0] - (offsets[-1] + offsets[-2]) / 2
    assert rows.phase_correction(offsets) == pytest.approx(expected)
    assert expected < 0


def test_same_loop_agrees():
    assert rows.model_error_pct(step_response(0.1), step_response(0.1)) == pytest.approx(0, abs=1e-9)


def test_constant_offset_does_not_count():
    assert rows.model_error_pct(step_response(0.1), step_response(0.1) + 7.0) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("gain", [0.05, 0.2])
def test_half_or_twice_the_gain_fails(gain):
    assert rows.model_error_pct(step_response(0.1), step_response(gain)) > 20


def test_error_is_taken_against_the_transistors():
    faster, slower = np.array([-20.0, -10.0, 0.0, 0.0]), np.array([-20.0, -15.0, -10.0, -10.0])
    assert rows.model_error_pct(faster, slower) == pytest.approx(50.0)
    assert rows.model_error_pct(slower, faster) == pytest.approx(100.0)


def test_wrong_sign_of_correction_fails():
    assert rows.model_error_pct(step_response(0.1), -step_response(0.1)) > 100


def test_agreement_inputs_that_fail():
    with pytest.raises(edges.MeasureError):
        rows.model_error_pct(np.full(10, -5.0), step_response(0.1))
    with pytest.raises(edges.MeasureError):
        rows.model_error_pct(step_response(0.1), [1.0, 2.0])


@pytest.mark.parametrize("start", [-40e-12, 100e-12])
def test_output_edges_give_the_offsets(start):
    # from 100 ps the path crosses half an output period, where the nearest edge changes
    ref = START + np.arange(12) * TREF
    wanted = start + 10e-12 * np.arange(12)
    out = np.sort(np.concatenate([r + w + np.arange(-3, 13) / FOUT for r, w in zip(ref, wanted)]))
    out = out[np.r_[True, np.diff(out) > 0.5 / FOUT]]
    found = rows.edge_offsets(ref, out, 12)
    assert np.diff(found) == pytest.approx(np.diff(wanted), abs=1e-15)


def test_edge_file(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("1e-9\n1.25e-9\n\n1.5e-9\n")
    assert rows.read_edge_file(path) == pytest.approx([1e-9, 1.25e-9, 1.5e-9])
    for text in ("1e-9\nabc\n", "1e-9\n", "1e-9\n0.5e-9\n", "1e-9\nnan\n"):
        path.write_text(text)
        with pytest.raises(edges.MeasureError):
            rows.read_edge_file(path)
    with pytest.raises(edges.MeasureError):
        rows.read_edge_file(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Converged state
# ----------------------------------------------------------------------------

def test_balance_level_known_answer():
    # a later fb pumps the ring up by 0.1 GHz a ps and a code adds 0.4 MHz: at code 1000
    # the ring runs 4.0 GHz - 0.2 MHz at the flip point -3 ps, so the level is 1000.5
    gain, step = 1e20, 0.4e6

    def frequency(code, skew):
        return 4.0e9 - 0.2e6 + gain * (skew + 3e-12) + step * (code - 1000)

    runs = [(1000, -5e-12, frequency(1000, -5e-12)), (1000, -1e-12, frequency(1000, -1e-12)),
            (1001, -1.2e-12, frequency(1001, -1.2e-12))]
    level, at_flip, found_gain, found_step = rows.balance_level(runs, -3e-12, 4.0e9)
    assert level == pytest.approx(1000.5)
    assert at_flip == pytest.approx(4.0e9 - 0.2e6)
    assert found_gain == pytest.approx(gain)
    assert found_step == pytest.approx(step)


def test_balance_level_in_any_order():
    runs = [(1000, -5e-12, 3.99e9), (1000, -1e-12, 4.01e9), (1001, -1e-12, 4.0104e9)]
    first = rows.balance_level(runs, -2e-12, 4.0e9)
    second = rows.balance_level(runs[::-1], -2e-12, 4.0e9)
    assert first == pytest.approx(second)
    # 4.005 GHz at the flip point, 0.4 MHz a code
    assert first[0] == pytest.approx(1000 - 5e6 / 0.4e6)


@pytest.mark.parametrize("runs", [
    [(1000, -2e-12, 4.0e9), (1000, -2.1e-12, 4.01e9), (1001, -2e-12, 4.0004e9)],     # skews too close
    [(1000, -5e-12, 4.0e9), (1000, -1e-12, 4.01e9), (1000, -3e-12, 4.005e9)],        # one code
    [(1000, -5e-12, 4.01e9), (1000, -1e-12, 3.99e9), (1001, -1e-12, 3.9904e9)],      # later fb slowing the ring
    [(1000, -5e-12, 3.99e9), (1000, -1e-12, 4.01e9), (1001, -1e-12, 4.0096e9)],      # DAC step down
    [(1000, -5e-12, 3.99e9), (1000, float("nan"), 4.01e9), (1001, -1e-12, 4.0104e9)],
    [(1000, -5e-12, 3.99e9), (1000, -1e-12, 4.01e9)],
])
def test_balance_level_inputs_that_fail(runs):
    with pytest.raises(edges.MeasureError):
        rows.balance_level(runs, -2e-12, 4.0e9)
