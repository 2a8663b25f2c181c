# ----------------------------------------------------------------------------
# test_ring_deck.py   ring bench figures from a synthetic oscillator
# ----------------------------------------------------------------------------
import re

import pytest

import ring_deck
from nukmeasure import spicerun


def known(band, code):
    """GHz: bands 250 MHz apart and 500 MHz wide, band 5 narrowed to 400 MHz at the top."""
    value = 1.0 + 0.25 * band + (0.5 if code == 2047 else 0.0)
    return value - 0.1 if (band, code) == (5, 2047) else value


def synthetic(frequency):
    """A sine whose phase integrates a PWL of the known frequency of every window."""
    windows = ring_deck.schedule()
    ghz = [{"kpmid": 3.0, "kpup": 3.1}.get(name) or frequency(band, code) for name, band, code, _, _ in windows]
    points = [f"0 {ghz[0]}"]
    for index in range(1, len(windows)):
        step = windows[index][3] - ring_deck.SETTLE
        points.append(f"{step:.6e} {ghz[index - 1]} {step + 1e-12:.6e} {ghz[index]}")
    kp_step_at = windows[-1][3] - ring_deck.SETTLE
    return "\n".join([
        "synthetic ring bench",
        ".param vdd=0.7 rscale=1",
        "Vdd    vdd    0  {vdd}",
        "Vstim  vstim  0  {vdd}",
        "Vbp    vbp    0  0.35",
        f"Vstep  vstep  vbp pwl(0 0 {kp_step_at:.6e} 0 {kp_step_at + 20e-12:.6e} {ring_deck.KP_STEP})",
        "Rdrive vstep  vprop {100*rscale}",
        "Cvprop vprop  0  1f",
        ring_deck.continued(f"Vfreq  fctl   0  pwl({' '.join(points)})"),
        "Bphase 0      phase I = v(fctl)",
        "Cphase phase  0  1n",
        "Rphase phase  0  1e15",
        ".ic v(phase)=0",
        "Bosc   osc    0  V = 0.35 + 0.35*sin(6.283185307*v(phase))",
        *ring_deck.control(),
        ".end",
    ]) + "\n"


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_deck")
    log, bad = spicerun.run(synthetic(known), folder, minutes=10, stop_on_failure=False)
    assert bad == [], bad
    return figures(log)


def test_every_point_is_its_known_frequency(printed):
    for band in range(16):
        for code in (0, 2047):
            assert printed[f"f_b{band}_c{code}_ghz"] == pytest.approx(known(band, code), rel=2e-3)


def test_overlap_is_the_narrowed_pair(printed):
    # bands 5 and 6: (1.5 + 1.25 - 0.1 - 2.5) / 0.5 = 30 %, the rest 50 %
    assert printed["overlap_pct"] == pytest.approx(30.0, abs=0.5)
    assert printed["fmin_ghz"] == pytest.approx(1.0, rel=2e-3)
    assert printed["fmax_ghz"] == pytest.approx(5.25, rel=2e-3)


def test_kp_from_the_measured_step(printed):
    # 100 MHz over the 50 mV step, which the 1 fF load passes whole
    assert printed["kp_ghz_per_v"] == pytest.approx(2.0, rel=0.02)


def test_cold_margin_picks_the_centred_band(printed):
    # band 11 spans 3.75 to 4.25 GHz; bands 10 and 12 touch 4.0 GHz at an end
    assert printed["cold_band"] == 11
    assert printed["cold_margin_mhz"] == pytest.approx(250.0, abs=5)
    assert printed["fmax_cold_ghz"] == pytest.approx(5.25, rel=2e-3)


def test_a_ring_too_slow_for_its_window_fails(tmp_path):
    slow = lambda band, code: 0.5 * known(band, code) if band == 9 else known(band, code)
    log, bad = spicerun.run(synthetic(slow), tmp_path, minutes=10, stop_on_failure=False)
    assert bad and "less than two periods" in log


def test_no_band_at_four_gigahertz_gives_a_negative_margin(tmp_path):
    # every band 3.1 GHz higher: band 3, the lowest of the cold run, starts at 4.85 GHz
    log, bad = spicerun.run(synthetic(lambda band, code: known(band, code) + 3.1), tmp_path, minutes=10,
                            stop_on_failure=False)
    assert bad == [], bad
    assert figures(log)["cold_margin_mhz"] == pytest.approx(-850.0, abs=10)
