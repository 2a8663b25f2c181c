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
    found = rows.settled_lock(np.full(20, -3e-12), np.ones(20), alternating(20), 1)
    assert found["locked"] == 1
    assert found["offset"] == pytest.approx(-3e-12)
    assert found["early_share"] == pytest.approx(0.5)


@pytest.mark.parametrize("sign", [0, 1])
def test_one_sign_does_not_lock(sign):
    found = rows.settled_lock(np.full(20, -3e-12), np.ones(20), np.full(20, sign), 1)
    assert found["settled"] == 1
    assert found["both_signs"] == 0
    assert found["locked"] == 0


def test_early_share_of_the_last_cycles():
    signs = np.r_[np.ones(30), alternating(16)]
    assert rows.settled_lock(np.zeros(46), np.ones(46), signs, 1)["early_share"] == pytest.approx(0.5)


def test_signs_count_only_in_the_last_cycles():
    signs = np.zeros(20)
    signs[3] = 1
    assert rows.settled_lock(np.zeros(20), np.ones(20), signs, 1)["both_signs"] == 0
    signs[-1] = 1
    assert rows.settled_lock(np.zeros(20), np.ones(20), signs, 1)["both_signs"] == 1


@pytest.mark.parametrize("position", [4, 19])
@pytest.mark.parametrize("step", [1.3e-12, -1.3e-12])
def test_offset_outside_one_picosecond_does_not_lock(position, step):
    offsets = np.full(20, 5e-12)
    offsets[position] += step
    found = rows.settled_lock(offsets, np.ones(20), alternating(20), 1)
    assert found["settled"] == 0 and found["locked"] == 0


def test_offset_within_one_picosecond_locks():
    offsets = 5e-12 + 0.9e-12 * np.where(alternating(20), 1, -1)
    assert rows.settled_lock(offsets, np.ones(20), alternating(20), 1)["locked"] == 1


@pytest.mark.parametrize("count", [0, 2])
def test_slip_anywhere_does_not_lock(count):
    counts = np.ones(40)
    counts[2] = count
    found = rows.settled_lock(np.zeros(40), counts, alternating(40), 1)
    assert found["slips"] == 1 and found["locked"] == 0


def test_settling_inputs_that_fail():
    with pytest.raises(edges.MeasureError):
        rows.settled_lock(np.zeros(20), np.ones(19), alternating(20), 1)
    with pytest.raises(edges.MeasureError):
        rows.settled_lock(np.zeros(10), np.ones(10), alternating(10), 1)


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


@pytest.mark.parametrize("share, level", [(0.19, 0), (0.81, 1)])
def test_level_just_outside_the_band_resolves(share, level):
    time = np.array([0.0, 1e-9])
    assert list(rows.sample_levels(time, np.full(2, share * VDD), [0.5e-9], VDD)) == [level]


@pytest.mark.parametrize("share", [0.21, 0.79])
def test_level_just_inside_the_band_fails(share):
    time = np.array([0.0, 1e-9])
    with pytest.raises(edges.MeasureError, match="neither 0 nor 1"):
        rows.sample_levels(time, np.full(2, share * VDD), [0.5e-9], VDD)


@pytest.mark.parametrize("instant", [-0.1e-9, 1.1e-9])
@pytest.mark.parametrize("first", [True, False])
def test_sample_outside_the_run_fails(instant, first):
    time = np.array([0.0, 1e-9])
    instants = [instant, 0.5e-9] if first else [0.5e-9, instant]
    with pytest.raises(edges.MeasureError, match="outside the run"):
        rows.sample_levels(time, np.zeros(2), instants, VDD)


def test_early_is_read_late_in_the_cycle():
    # a decision that settles 0.6 of a period after its edge is read at 0.75, not at 0.5
    ref = START + np.arange(8) * TREF
    decisions = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    before = np.r_[0, decisions[:-1]]
    time, early = clock(ref[(decisions == 1) & (before == 0)] + 0.6 * TREF,
                        ref[(decisions == 0) & (before == 1)] + 0.6 * TREF)
    time, early = np.r_[time, ref[-1] + TREF], np.r_[early, early[-1]]
    assert list(rows.early_signs(ref, time, early, VDD, TREF)) == list(decisions)


def settling_file(path, offsets, decisions, flag_edge, flag_falls=()):
    """A settling run: fb at the offsets, early at the decisions, the lock flag rising after flag_edge.

    flag_falls holds (fall, rise) instants of the flag after its first rise, rise None for a fall to the end.
    """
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
        "v(lock)":    clock([ref[flag_edge] + 150e-12] + [rise for _, rise in flag_falls if rise is not None],
                            [fall for fall, _ in flag_falls]) if flag_edge is not None else (np.array([0, stop]),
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


def test_settling_spread_is_twice_the_largest_deviation(tmp_path):
    cycles = 40
    offsets = -3e-12 + 0.4e-12 * np.where(alternating(cycles), 1, -1)
    wave = settling_file(tmp_path / "run.txt", offsets, alternating(cycles), flag_edge=None)
    found = rows.settling_figures(wave, VDD, 1 / TREF, START, START)
    assert found["offset_spread_ps"] == pytest.approx(0.8, abs=0.01)
    assert found["offset_ps"] == pytest.approx(-3.0, abs=0.01)


def test_settling_edges_end_a_period_before_the_run(tmp_path):
    # a reference edge counts when its window ends a period before the run's end
    cycles = 30
    wave = settling_file(tmp_path / "run.txt", np.full(cycles, -3e-12), alternating(cycles), flag_edge=None)
    found = rows.settling_figures(wave, VDD, 1 / TREF, START, START)
    assert found["offsets_ps"].size == cycles - 1


def test_run_ending_within_a_cycle_of_its_last_edge(tmp_path):
    # the run stops 0.6 of a period after its last reference edge, before early's reading of it
    cycles = 30
    wave = settling_file(tmp_path / "run.txt", np.full(cycles, 6e-12), alternating(cycles), flag_edge=5)
    stop = START + (cycles - 1 + 0.6) * TREF
    keep = wave.time <= stop
    short = edges.Waveform(wave.path, wave.names, wave.data[keep])
    found = rows.settling_figures(short, VDD, 1 / TREF, START, START)
    assert found["offsets_ps"].size == cycles - 2
    assert found["locked"] == 1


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


def settling_result(**changes):
    found = {"locked": 1, "settled": 1, "steady": 1, "both_signs": 1, "slips": 0, "offset_ps": -2.6,
             "offset_spread_ps": 1.2, "offset_drift_ps": 0.1, "early_share": 0.75, "lock_flag": 1,
             "lock_flag_cycle": 40, "lock_flag_held": 1}
    return found | changes


def test_static_phase_error_from_a_locked_settling_run():
    values, note = rows.static_phase_row(settling_result(), [1.0, -2.0], -2.2)
    assert values == pytest.approx([0.6, 2.4]) and note is None


@pytest.mark.parametrize("changes, reason", [
    ({"settled": 0, "offset_spread_ps": 2.36}, "spread 2.360 ps"),
    ({"both_signs": 0, "early_share": 1.0}, "early read 1"),
    ({"both_signs": 0, "early_share": 0.0}, "early read 0"),
    ({"slips": 2}, "2 reference windows"),
    ({"steady": 0, "offset_drift_ps": -0.31}, "drift -0.310 ps"),
    ({"lock_flag": 0, "lock_flag_cycle": None, "lock_flag_held": 0}, "did not rise"),
    ({"lock_flag_held": 0}, "rose on cycle 40 and fell"),
])
def test_no_static_phase_error_from_a_run_that_is_not_locked(changes, reason):
    values, note = rows.static_phase_row(settling_result(locked=0, **changes), [1.0, -2.0], -2.2)
    assert values is None
    assert "not locked" in note and reason in note


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

LSB    = 0.37e6
RATIO  = 16
STEP   = -100e-12
RATE   = 0.105


def delta_sigma(level, cycles, residue=0):
    """Codes of the logic's first-order delta-sigma, its level rising 1/1024 LSB a cycle as in the finest gear."""
    codes = []
    for cycle in range(cycles):
        fraction = int(round((level % 1) * 1024))
        total = residue + fraction
        codes.append(int(level) + total // 1024)
        residue = total % 1024
        level += 1 / 1024
    return np.array(codes)


def step_run(rate, rest, codes, noise=0.0, seed=None, lsb=LSB):
    """Offsets of a loop that corrects rate of its error a cycle, with each code's move of the next fb edge.

    The rest is taken at the mean code of the fitted cycles, as the fit takes it.
    """
    kicks = -(codes - codes[1:9].mean()) * lsb * TREF**2 / RATIO
    offsets = np.zeros(codes.size)
    offsets[0] = rest + STEP
    for cycle in range(codes.size - 1):
        offsets[cycle + 1] = (1 - rate) * offsets[cycle] + rate * rest + kicks[cycle]
    if noise:
        offsets += np.random.default_rng(seed).normal(0, noise, codes.size)
    return offsets


def fit(offsets, codes, lsb=LSB, rest=None):
    return rows.decay_fit(offsets, codes, lsb, TREF, RATIO, rest=rest)


def test_code_kick_known_answer():
    # one LSB of 0.37 MHz for 4 ns at N = 16 moves fb 0.37 ps earlier
    kicks = rows.code_kicks([100, 101], LSB, TREF, RATIO)
    assert kicks == pytest.approx([0.185e-12, -0.185e-12], rel=1e-9)


def test_decay_fit_is_exact_with_the_codes_removed():
    codes = delta_sigma(1341.45, 10)
    assert np.ptp(codes) == 1
    found = fit(step_run(RATE, -22e-12, codes), codes)
    assert found["rate"] == pytest.approx(RATE, rel=1e-6)
    assert found["rest"] == pytest.approx(-22e-12, abs=1e-18)
    assert found["residual"] < 1e-17


def test_dither_biases_a_fit_that_ignores_it():
    # the fit without the codes, or with their move of the wrong sign or twice the LSB, reads another rate
    codes = delta_sigma(1341.45, 10)
    offsets = step_run(RATE, -22e-12, codes)
    for wrong in (np.zeros(10), 2 * codes.mean() - codes):
        assert abs(fit(offsets, wrong)["rate"] / RATE - 1) > 0.01
    assert abs(fit(offsets, codes, lsb=2 * LSB)["rate"] / RATE - 1) > 0.01
    assert fit(offsets, codes)["residual"] < 1e-17


def test_fit_leaves_out_the_stepped_cycle():
    # the first cycle of a run can differ from the steady decay (the ring's pole), so it is not fitted
    codes = delta_sigma(1341.45, 10)
    offsets = step_run(RATE, -22e-12, codes)
    offsets[0] += 30e-12
    assert fit(offsets, codes)["rate"] == pytest.approx(RATE, rel=1e-6)


# Ten pairs of runs with fixed seeds: the transistor run rests at -22 ps, the model at -4 ps,
# with the delta-sigma's dither at different levels and 0.1 ps of edge error in each.
PAIRS = range(10)


def pair(ratio_of_gain, index):
    transistor_codes = delta_sigma(1341.55, 10, residue=37 * index)
    model_codes = delta_sigma(1320.3, 10, residue=101 * index)
    transistors = fit(step_run(RATE, -22e-12, transistor_codes, 0.1e-12, seed=2 * index), transistor_codes)
    model = fit(step_run(ratio_of_gain * RATE, -4e-12, model_codes, 0.1e-12, seed=2 * index + 1), model_codes)
    return rows.model_error_pct(transistors, model), transistors, model


@pytest.mark.parametrize("index", PAIRS)
def test_right_model_agrees_with_different_rests(index):
    error, transistors, model = pair(1.0, index)
    assert error < 7
    assert transistors["rest"] == pytest.approx(-22e-12, abs=3e-12)
    assert model["rest"] == pytest.approx(-4e-12, abs=3e-12)


@pytest.mark.parametrize("index", PAIRS)
@pytest.mark.parametrize("ratio_of_gain, lowest", [(0.5, 40), (2.0, 80)])
def test_half_or_twice_the_gain_fails(index, ratio_of_gain, lowest):
    assert pair(ratio_of_gain, index)[0] > lowest


@pytest.mark.parametrize("factor, rest", [(0.9, -2.2e-12), (0.6, 114e-12)])
def test_fixed_rest_fit_known_answer(factor, rest):
    offsets = rest - 95e-12 * factor ** np.arange(10)
    found = fit(offsets, np.full(10, 700), rest=rest)
    assert found["factor"] == pytest.approx(factor, abs=1e-6)
    assert found["rest"] == rest
    assert found["amplitude"] == pytest.approx(-95e-12 * factor, rel=1e-5)
    assert found["residual"] < 1e-17


def test_fixed_rest_fit_with_the_codes_removed():
    codes = delta_sigma(1341.45, 10)
    found = fit(step_run(RATE, -22e-12, codes), codes, rest=-22e-12)
    assert found["rate"] == pytest.approx(RATE, rel=1e-6)
    assert found["residual"] < 1e-17


@pytest.mark.parametrize("error", [-3e-12, 3e-12])
def test_fixed_rest_that_is_off_reads_another_rate(error):
    # the free fit finds the rest, and a fit held 3 ps away from it misses the rate
    offsets = -2.2e-12 - 95e-12 * 0.9 ** np.arange(10)
    codes = np.full(10, 700)
    assert fit(offsets, codes)["rate"] == pytest.approx(0.1, rel=1e-5)
    assert abs(fit(offsets, codes, rest=-2.2e-12 + error)["rate"] / 0.1 - 1) > 0.02


def fixed_pair(ratio_of_gain, index):
    transistor_codes = delta_sigma(1341.55, 10, residue=37 * index)
    model_codes = delta_sigma(1320.3, 10, residue=101 * index)
    transistors = fit(step_run(RATE, -22e-12, transistor_codes, 0.1e-12, seed=2 * index), transistor_codes,
                      rest=-22e-12)
    model = fit(step_run(ratio_of_gain * RATE, -4e-12, model_codes, 0.1e-12, seed=2 * index + 1), model_codes,
                rest=-4e-12)
    return rows.model_error_pct(transistors, model)


@pytest.mark.parametrize("index", PAIRS)
def test_right_model_agrees_with_fixed_rests(index):
    assert fixed_pair(1.0, index) < 2


@pytest.mark.parametrize("index", PAIRS)
@pytest.mark.parametrize("ratio_of_gain, lowest", [(0.5, 45), (2.0, 90)])
def test_half_or_twice_the_gain_fails_with_fixed_rests(index, ratio_of_gain, lowest):
    assert fixed_pair(ratio_of_gain, index) > lowest


@pytest.mark.parametrize("rest", [float("nan"), float("inf"), "-2.2", [1e-12]])
def test_fixed_rest_that_is_not_a_number_fails(rest):
    codes = delta_sigma(1341.45, 10)
    with pytest.raises(edges.MeasureError, match="fixed rest"):
        fit(step_run(RATE, -22e-12, codes), codes, rest=rest)


def test_error_is_taken_against_the_transistors():
    assert rows.model_error_pct({"rate": 0.2}, {"rate": 0.1}) == pytest.approx(50.0)
    assert rows.model_error_pct({"rate": 0.1}, {"rate": 0.2}) == pytest.approx(100.0)


def test_correction_known_answer():
    offsets = step_run(RATE, -19e-12, np.zeros(10))
    expected = offsets[0] - (offsets[-1] + offsets[-2]) / 2
    assert rows.phase_correction(offsets) == pytest.approx(expected)
    assert expected < 0


def test_agreement_inputs_that_fail():
    codes = delta_sigma(1341.45, 10)
    offsets = step_run(RATE, -22e-12, codes)
    cases = [
        (offsets[:9], codes),                                   # too few cycles
        (offsets, codes[:8]),                                   # too few codes
        (np.r_[offsets[:5], np.nan, offsets[6:]], codes),       # offset not finite
        (offsets, np.r_[codes[:3], np.inf, codes[4:]]),         # code not finite
        (np.full(10, -5e-12), codes * 0),                       # no step to decay
        (-22e-12 + STEP * 1.08 ** np.arange(10), codes * 0),    # growing
        (step_run(RATE, -22e-12, codes, noise=3e-12, seed=5), codes),   # no single decay
    ]
    for bad_offsets, bad_codes in cases:
        with pytest.raises(edges.MeasureError):
            fit(bad_offsets, bad_codes)
    with pytest.raises(edges.MeasureError):
        fit(offsets, codes, lsb=-LSB)
    with pytest.raises(edges.MeasureError):
        rows.model_error_pct({"rate": 0.0}, {"rate": 0.1})
    with pytest.raises(edges.MeasureError):
        rows.phase_correction([1.0, 2.0])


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


def code_file(path, codes, change=100e-12):
    """Ten code bits that take codes[k] change after reference edge k, with refb and fb beside them."""
    ref = START + np.arange(len(codes)) * TREF
    stop = ref[-1] + TREF
    columns = {"v(refb)": clock(ref, ref + TREF / 2)}
    for bit in range(11):
        levels = [(code >> bit) & 1 for code in codes]
        before = [0] + levels[:-1]
        rises = [t + change for t, level, old in zip(ref, levels, before) if level and not old]
        falls = [t + change for t, level, old in zip(ref, levels, before) if old and not level]
        columns[f"v(code{bit})"] = clock(rises, falls)
    return edges.read_waveform(write_wrdata(path, stop, columns, digits=10)), ref


def test_codes_from_the_bits(tmp_path):
    codes = [1341, 1342, 1341, 1342, 1342, 1343, 1024, 1023, 2047, 0]
    wave, ref = code_file(tmp_path / "codes.txt", codes)
    assert list(rows.dac_codes(wave, ref, VDD, TREF)) == codes


def test_codes_missing_a_bit_fail(tmp_path):
    wave, ref = code_file(tmp_path / "codes.txt", [5, 6, 7])
    with pytest.raises(edges.MeasureError, match="code11"):
        rows.dac_codes(wave, ref, VDD, TREF, width=12)


def trace_file(path, ref, codes):
    """The model's trace: one line at each reference edge with the code of the cycle that it ends."""
    lines = ["# time_ns ring_mhz band code level state icp gear cp_en early pfd_early lock en vprop_v skew_ps"]
    for time, code in zip(ref, codes):
        lines.append(f"{time * 1e9:.3f} 4000.0000 10 {code} {code + 0.5:.4f} 9 10 16 1 1 0 1 1 0.351000 -3.000")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trace_codes_take_the_line_at_the_end_of_each_cycle(tmp_path):
    ref = 600e-9 + np.arange(12) * TREF
    codes = [1320, 1321, 1320, 1321, 1320, 1320, 1321, 1320, 1321, 1320, 1321, 1322]
    path = trace_file(tmp_path / "trace.txt", ref, codes)
    assert list(rows.trace_codes(path, ref[:10])) == codes[1:11]


def test_trace_inputs_that_fail(tmp_path):
    ref = 600e-9 + np.arange(12) * TREF
    codes = list(range(1320, 1332))
    with pytest.raises(edges.MeasureError, match="no such file"):
        rows.trace_codes(tmp_path / "absent.txt", ref[:10])
    path = trace_file(tmp_path / "trace.txt", np.delete(ref, 6), codes[:11])
    with pytest.raises(edges.MeasureError, match="every cycle"):
        rows.trace_codes(path, ref[:10])
    path = trace_file(tmp_path / "trace.txt", ref, codes)
    path.write_text(path.read_text().replace(" 1325 ", " x "))
    with pytest.raises(edges.MeasureError, match="not a trace line"):
        rows.trace_codes(path, ref[:10])
    path = trace_file(tmp_path / "trace.txt", ref, codes)
    path.write_text(path.read_text().split("\n", 1)[1])
    with pytest.raises(edges.MeasureError, match="no header"):
        rows.trace_codes(path, ref[:10])
    path = trace_file(tmp_path / "trace.txt", ref, codes)
    path.write_text(path.read_text().replace(" code ", " dac "))
    with pytest.raises(edges.MeasureError, match="no header"):
        rows.trace_codes(path, ref[:10])
    path = trace_file(tmp_path / "trace.txt", ref, codes)
    path.write_text(path.read_text().replace(" 4000.0000 10 1325 ", " 4000.0000 1325 "))
    with pytest.raises(edges.MeasureError, match="fields"):
        rows.trace_codes(path, ref[:10])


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


def span_runs(span):
    """Balance runs with a rising pump gain and DAC step, their skews span apart at one code."""
    def frequency(code, skew):
        return 4.0e9 + 1e20 * (skew + 3e-12) + 0.4e6 * (code - 1000)

    skews = (-3e-12 - span / 2, -3e-12 + span / 2)
    return [(1000, skews[0], frequency(1000, skews[0])), (1000, skews[1], frequency(1000, skews[1])),
            (1001, skews[1], frequency(1001, skews[1]))]


def test_balance_span_too_small_fails_alone():
    with pytest.raises(edges.MeasureError, match="do not span"):
        rows.balance_level(span_runs(0.4e-12), -3e-12, 4.0e9)


def test_balance_span_just_enough_passes():
    assert rows.balance_level(span_runs(0.6e-12), -3e-12, 4.0e9)[0] == pytest.approx(1000.0)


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
