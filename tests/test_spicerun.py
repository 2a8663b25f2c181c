# ----------------------------------------------------------------------------
# test_spicerun.py   run checks and corner decks of the bench runner
# ----------------------------------------------------------------------------
from pathlib import Path

from nukmeasure import spicerun

ROOT = Path(__file__).resolve().parent.parent

CLEAN = "Circuit: * deck\nDoing analysis at TEMP = 25.000000\nfreq = 4.0e9\n"


def test_clean_log_passes():
    assert spicerun.failures(CLEAN, 0) == []


def test_abort_at_exit_zero_fails():
    log = CLEAN + "doAnalyses: TRAN:  Timestep too small; time = 2.05e-09\ntran simulation(s) aborted\n"
    assert spicerun.failures(log, 0)


def test_error_line_fails():
    assert spicerun.failures(CLEAN + "Error: no such vector v(refb)\n", 0)


def test_nonzero_exit_fails():
    assert spicerun.failures(CLEAN, 1) == ["exit code 1"]


def test_corner_parameters_come_last(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.param vdd=0.7 rscale=1 cscale=1 wscale=1\nR1 a 0 {5k*rscale}\n.end\n")
    text = spicerun.build_deck(deck, "ss")
    own = text.index(".param vdd=0.7 ")
    assert text.rindex(".param rscale=1.2") > own
    assert text.rindex(".param vdd=0.665") > own
    assert text.rstrip().endswith(".end")


def test_relative_include_is_taken_from_the_deck_folder(tmp_path):
    (tmp_path / "sub").mkdir()
    deck = tmp_path / "sub/bench.sp"
    deck.write_text("* bench\n.include ../block.spice\n.end\n")
    text = spicerun.build_deck(deck, "tt")
    assert f".include {tmp_path / 'block.spice'}" in text
