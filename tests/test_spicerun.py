# ----------------------------------------------------------------------------
# test_spicerun.py   run checks and corner decks of the bench runner
# ----------------------------------------------------------------------------
import argparse
import subprocess
import sys
from pathlib import Path

import pytest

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


def test_temperature_replaces_the_corner_one(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\nR1 a 0 1k\n.end\n")
    text = spicerun.build_deck(deck, "ss", {"vdd": "0.665"}, -40)
    assert ".temp -40" in text
    assert ".temp 125" not in text
    assert ".temp 125" in spicerun.build_deck(deck, "ss")


def test_unknown_corner_exits_with_one_line():
    with pytest.raises(SystemExit) as stop:
        spicerun.known_corner("nokit")
    message = str(stop.value)
    assert "\n" not in message
    assert "nokit" in message and "tt, ss, ff" in message


def test_corner_outside_the_known_ones_exits():
    assert spicerun.known_corner("ss")["temp"] == 125
    with pytest.raises(SystemExit):
        spicerun.known_corner("ss", {"tt": {}, "ff": {}})


@pytest.mark.parametrize("command", [
    ["-m", "nukmeasure.spicerun", "benches/bias.sp", "--corner", "nokit"],
    ["benches/ring_temp.py", "--corner", "nokit"],
])
def test_command_with_unknown_corner_fails_in_one_line(tmp_path, command):
    folder = tmp_path / "run"
    result = subprocess.run([sys.executable, *command, "--dir", str(folder)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().split("\n")) == 1
    assert "nokit" in result.stderr and "Traceback" not in result.stderr
    assert not folder.exists()


def test_garbled_parameter_is_refused():
    assert spicerun.parameter("vdd=0.665") == ("vdd", "0.665")
    for item in ("vdd", "vdd=", "=0.665", "v dd=1"):
        with pytest.raises(argparse.ArgumentTypeError):
            spicerun.parameter(item)


def test_figures_known_answer():
    log = CLEAN + "f_m40_ghz = 4.0512\nf_25_ghz = 3.9978E+00\nt1 = 1.2e-09 at=3n\n"
    found = spicerun.figures(log, ("f_m40_ghz", "f_25_ghz"))
    assert found["f_m40_ghz"] == 4.0512
    assert found["f_25_ghz"] == 3.9978
    assert "t1" not in found


@pytest.mark.parametrize("log", [
    "f_m40_ghz = 4.0512\n",
    "f_m40_ghz = 4.0512\nf_25_ghz = \n",
    "f_m40_ghz = 4.0512\nf_25_ghz = 3.99.78\n",
    "f_m40_ghz = 4.0512\nf_25_ghz = nan\n",
    "f_m40_ghz = 4.0512\nf_25_ghz = 3.9978\nf_25_ghz = 3.9978\n",
    "",
])
def test_figures_missing_or_garbled_fail(log):
    with pytest.raises(ValueError):
        spicerun.figures(log, ("f_m40_ghz", "f_25_ghz"))
