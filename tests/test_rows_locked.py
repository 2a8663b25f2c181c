# ----------------------------------------------------------------------------
# test_rows_locked.py   lock flag, drift and the model's pre-step rest
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from nukmeasure import edges, rows
from test_edges import FOUT, START, TREF, VDD, write_wrdata
from test_rows import alternating, settling_file

CYCLES = 40
FLIP   = -2.2e-12


# ----------------------------------------------------------------------------
# Settling runs
# ----------------------------------------------------------------------------

def dithering(drift_per_cycle=0.0):
    """Offsets dithering 0.02 ps about the flip, moving drift_per_cycle a cycle through it over the window."""
    cycle = np.arange(CYCLES)
    offsets = FLIP + 0.02e-12 * np.where(alternating(CYCLES), 1, -1) + drift_per_cycle * (cycle - (CYCLES - 8.5))
    return offsets, (offsets > FLIP).astype(int)


def figures(tmp_path, offsets, decisions, flag_edge=20, flag_falls=()):
    wave = settling_file(tmp_path / "run.txt", offsets, decisions, flag_edge, flag_falls)
    return rows.settling_figures(wave, VDD, 1 / TREF, START, START)


def test_flat_dithering_run_with_the_flag_held_locks(tmp_path):
    found = figures(tmp_path, *dithering())
    assert found["locked"] == 1
    assert found["lock_flag_held"] == 1 and found["lock_flag_cycle"] == 20
    assert found["offset_drift_ps"] == pytest.approx(0.0, abs=1e-3)
    assert rows.unlocked_reason(found) == "locked"


@pytest.mark.parametrize("drift", [0.13e-12, -0.13e-12])
def test_run_drifting_through_the_flip_does_not_lock(tmp_path, drift):
    # within +-1 ps of the mean with both signs, which alone read locked before
    found = figures(tmp_path, *dithering(drift))
    assert found["settled"] == 1 and found["both_signs"] == 1 and found["lock_flag_held"] == 1
    assert found["offset_drift_ps"] == pytest.approx(8 * drift * 1e12, abs=1e-3)
    assert found["steady"] == 0 and found["locked"] == 0
    assert "drift" in rows.unlocked_reason(found)


def test_flag_never_risen_does_not_lock(tmp_path):
    found = figures(tmp_path, *dithering(), flag_edge=None)
    assert found["settled"] == 1 and found["steady"] == 1 and found["both_signs"] == 1
    assert found["lock_flag"] == 0 and found["lock_flag_held"] == 0 and found["locked"] == 0
    assert "did not rise" in rows.unlocked_reason(found)


@pytest.mark.parametrize("fall, rise", [
    (30.5, None),       # fell within the window
    (CYCLES - 0.5, None),   # fell after the last paired edge, before the run's end
    (33.2, 33.5),       # low between two readings of the flag
])
def test_flag_that_falls_after_its_rise_does_not_lock(tmp_path, fall, rise):
    falls = [(START + fall * TREF, None if rise is None else START + rise * TREF)]
    found = figures(tmp_path, *dithering(), flag_falls=falls)
    assert found["lock_flag"] == 1 and found["lock_flag_cycle"] == 20
    assert found["lock_flag_held"] == 0 and found["locked"] == 0
    assert "rose on cycle 20 and fell" in rows.unlocked_reason(found)


@pytest.mark.parametrize("difference, locked", [(0.2e-12, 1), (-0.2e-12, 1), (0.3e-12, 0), (-0.3e-12, 0)])
def test_halves_of_the_window(difference, locked):
    offsets = np.r_[np.full(12, FLIP), np.full(8, FLIP), np.full(8, FLIP + difference)]
    signs = alternating(offsets.size)
    found = rows.settled_lock(offsets, np.ones(offsets.size), signs, 1)
    assert found["drift"] == pytest.approx(difference, abs=1e-18)
    assert found["settled"] == 1 and found["steady"] == locked and found["locked"] == locked


def test_drift_is_taken_over_the_last_cycles_alone():
    offsets = np.r_[FLIP + 5e-12 * np.arange(10), np.full(16, FLIP)]
    found = rows.settled_lock(offsets, np.ones(offsets.size), alternating(offsets.size), 1)
    assert found["drift"] == 0 and found["locked"] == 1


@pytest.mark.parametrize("held", [None, 2, -1, 0.5, "1", True])
def test_flag_state_that_is_not_0_or_1_fails(held):
    with pytest.raises(edges.MeasureError, match="lock flag"):
        rows.settled_lock(np.full(20, FLIP), np.ones(20), alternating(20), held)


def test_offset_that_is_not_a_number_fails():
    offsets = np.full(20, FLIP)
    offsets[-3] = np.nan
    with pytest.raises(edges.MeasureError, match="finite"):
        rows.settled_lock(offsets, np.ones(20), alternating(20), 1)


def test_run_without_the_flag_fails(tmp_path):
    wave = settling_file(tmp_path / "run.txt", *dithering(), flag_edge=20)
    wave.names = ["v(nolock)" if name == "v(lock)" else name for name in wave.names]
    with pytest.raises(edges.MeasureError, match="v\\(lock\\)"):
        rows.settling_figures(wave, VDD, 1 / TREF, START, START)


def test_flag_between_the_rails_at_the_end_fails(tmp_path):
    wave = settling_file(tmp_path / "run.txt", *dithering(), flag_edge=20)
    column = [name.lower() for name in wave.names].index("v(lock)")
    wave.data[-1, column] = 0.5 * VDD
    with pytest.raises(edges.MeasureError, match="neither 0 nor 1"):
        rows.settling_figures(wave, VDD, 1 / TREF, START, START)


# ----------------------------------------------------------------------------
# The model's rest before its step
# ----------------------------------------------------------------------------

STEP_AT = START + 11.5 * TREF


def model_edges(rest, step, creep=0.0, cycles_after=10):
    """Reference edges and clk_out edges resting at rest before STEP_AT, then rest + step decaying by 0.9."""
    ref = START + np.arange(12 + cycles_after) * TREF
    before = ref <= STEP_AT
    wanted = np.where(before, rest + creep * np.arange(ref.size),
                      rest + step * 0.9 ** np.cumsum(~before) / 0.9)
    out = np.concatenate([r + w + np.arange(-8, 8) / FOUT for r, w in zip(ref, wanted)])
    out = np.unique(np.round(out, 16))
    out = out[np.r_[True, np.diff(out) > 0.5 / FOUT]]
    return ref, out, wanted


@pytest.mark.parametrize("rest, turns", [(114e-12, 0), (-2.2e-12, 0), (-110e-12, 1)])
def test_rest_before_the_step_in_the_stepped_frame(rest, turns):
    # from -110 ps the 100 ps step crosses half an output period, so the stepped offsets
    # read one period later than the run before the step
    ref, out, wanted = model_edges(rest, -100e-12)
    stepped = rows.edge_offsets(ref[ref > STEP_AT], out, 10)
    assert stepped[0] == pytest.approx(wanted[12] + turns / FOUT, abs=1e-15)
    assert rows.rest_before_step(ref, out, STEP_AT, stepped) == pytest.approx(rest + turns / FOUT, abs=1e-15)


def test_rest_is_the_mean_of_the_cycles_before_the_step():
    ref, out, wanted = model_edges(10e-12, -100e-12, creep=0.05e-12)
    stepped = rows.edge_offsets(ref[ref > STEP_AT], out, 10)
    expected = wanted[4:12].mean()
    assert rows.rest_before_step(ref, out, STEP_AT, stepped) == pytest.approx(expected, abs=1e-15)
    assert rows.rest_before_step(ref, out, STEP_AT, stepped, cycles=4) == pytest.approx(wanted[8:12].mean(), abs=1e-15)


def test_rest_that_still_moves_fails():
    ref, out, _ = model_edges(10e-12, -100e-12, creep=0.3e-12)
    stepped = rows.edge_offsets(ref[ref > STEP_AT], out, 10)
    with pytest.raises(edges.MeasureError, match="before the step"):
        rows.rest_before_step(ref, out, STEP_AT, stepped)


def test_rest_inputs_that_fail():
    ref, out, _ = model_edges(10e-12, -100e-12)
    stepped = rows.edge_offsets(ref[ref > STEP_AT], out, 10)
    with pytest.raises(edges.MeasureError, match="before the step"):
        rows.rest_before_step(ref[5:], out, STEP_AT, stepped)
    with pytest.raises(edges.MeasureError, match="after the step"):
        rows.rest_before_step(ref[:-2], out, STEP_AT, stepped)
    with pytest.raises(edges.MeasureError, match="same edges"):
        rows.rest_before_step(ref, out, STEP_AT, stepped + 10e-12)
    with pytest.raises(edges.MeasureError, match="finite"):
        rows.rest_before_step(ref, out, STEP_AT, np.r_[stepped[:3], np.nan, stepped[4:]])
    with pytest.raises(edges.MeasureError, match="span"):
        rows.rest_before_step(ref, out[out > ref[6]], STEP_AT, stepped)
