# ----------------------------------------------------------------------------
# test_standin_bench.py   oscillator stand-in bench at tt
# ----------------------------------------------------------------------------
import pytest

import standin
from loop import MAX_STEP
from nukmeasure import behavioural_fit
from nukmeasure.phasecheck import PhaseCheckError


# ----------------------------------------------------------------------------
# DC point
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_dc_current_puts_ctl_at_the_nominal_frequency(corner):
    fit = behavioural_fit.fit_values(corner)
    band = standin.BANDS[corner]
    current, per_hertz = standin.dc_current(fit, band)
    low, high = fit[f"f_c0_b{band}"], fit[f"f_c2047_b{band}"]
    ctl = low + (high - low) * (current - fit["idac_c0"]) / (fit["idac_c2047"] - fit["idac_c0"])
    kicked = low + (high - low) * (current + standin.KICK_EXCESS * per_hertz - fit["idac_c0"]) \
        / (fit["idac_c2047"] - fit["idac_c0"])
    assert ctl == pytest.approx(4.0, abs=1e-12)
    assert kicked - ctl == pytest.approx(0.4, abs=1e-12)


def test_band_that_misses_the_nominal_frequency_fails():
    with pytest.raises(PhaseCheckError):
        standin.dc_current(behavioural_fit.fit_values("tt"), 0)


# ----------------------------------------------------------------------------
# Run at tt
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin_tt")
    return standin.run(folder, "tt", standin.BANDS["tt"], standin.KICK_COUNT, MAX_STEP)


def test_every_edge_is_paired(tt_run):
    figures, _ = tt_run
    assert len(figures["fb"][0]) == len(figures["fb_q"][0]) == 30


def test_counter_edge_follows_the_exact_integral(tt_run):
    figures, _ = tt_run
    _, errors, delay = figures["fb_q"]
    assert abs(delay) < 0.1e-12
    assert abs(errors).max() <= standin.TOLERANCE


def test_fb_edge_follows_the_exact_integral(tt_run):
    figures, _ = tt_run
    assert abs(figures["fb"][1]).max() <= standin.TOLERANCE


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_unknown_corner_ends_in_one_line(capsys):
    with pytest.raises(SystemExit) as stop:
        standin.main(["--corner", "nokit"])
    assert stop.value.code == "spicerun: no corner nokit; there are tt, ss, ff"
