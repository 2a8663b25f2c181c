# ----------------------------------------------------------------------------
# test_duty.py   known-answer tests of the duty measurement
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from nukmeasure import duty
from nukmeasure.duty import DutyError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = 250e-12
EDGE = 20e-12


def clock(share, periods=20, period=PERIOD, step=1e-12, delay=30e-12):
    """Trapezoid clock sampled every step, crossing vdd/2 exactly share of each period high."""
    corners_t, corners_v = [0.0], [0.0]
    for index in range(periods + 1):
        for at, level in ((delay + index * period, VDD), (delay + (index + share) * period, 0.0)):
            corners_t += [at - EDGE / 2, at + EDGE / 2]
            corners_v += [VDD - level, level]
    time = np.arange(0.0, corners_t[-1], step)
    return time, np.interp(time, corners_t, corners_v)


# ---- known answers -------------------------------------------------------------

@pytest.mark.parametrize("share", [0.40, 0.50, 0.53])
def test_known_duty(share):
    value, period, periods = duty.duty(*clock(share), VDD / 2)
    assert value == pytest.approx(100 * share, abs=0.01)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert periods >= 18


def test_inverted_clock_reads_the_complement():
    time, volts = clock(0.40)
    value, _, _ = duty.duty(time, VDD - volts, VDD / 2)
    assert value == pytest.approx(60.0, abs=0.01)


def test_period_of_a_slower_clock():
    _, period, _ = duty.duty(*clock(0.5, period=2 * PERIOD), VDD / 2)
    assert period == pytest.approx(2 * PERIOD, rel=1e-6)


def test_window_start_leaves_out_the_early_periods():
    time, volts = clock(0.5)
    short = clock(0.2, periods=4)[1]
    volts[:len(short)] = short
    late, _, _ = duty.duty(time, volts, VDD / 2, start=5 * PERIOD)
    assert late == pytest.approx(50.0, abs=0.01)
    early, _, _ = duty.duty(time[:len(short)], short, VDD / 2, min_periods=3)
    assert early == pytest.approx(20.0, abs=0.01)


def test_ngspice_wrdata_case():
    # clk_out of the sample is 1 GHz at 40 % duty
    value, period, _ = duty.wrdata_duty(CASES / "wrdata_sample.txt", VDD / 2, start=1e-9, column=3)
    assert value == pytest.approx(40.0, abs=0.05)
    assert period == pytest.approx(1e-9, rel=1e-4)


# ---- failures ------------------------------------------------------------------

def test_lost_falling_edge_fails():
    time, volts = clock(0.5)
    gap = (time > 6 * PERIOD) & (time < 7.2 * PERIOD)
    volts[gap] = VDD
    with pytest.raises(DutyError, match="median"):
        duty.duty(time, volts, VDD / 2)


def test_extra_pulse_fails():
    time, volts = clock(0.5)
    glitch = (time > 8 * PERIOD + 0.75 * PERIOD) & (time < 8 * PERIOD + 0.8 * PERIOD)
    volts[glitch] = VDD
    with pytest.raises(DutyError, match="median"):
        duty.duty(time, volts, VDD / 2)


def test_too_few_periods_fails():
    with pytest.raises(DutyError, match="whole periods"):
        duty.duty(*clock(0.5, periods=4), VDD / 2)


def test_flat_line_fails():
    time = np.linspace(0.0, 5e-9, 1000)
    with pytest.raises(DutyError, match="rising"):
        duty.duty(time, np.full_like(time, VDD), VDD / 2)


def test_not_a_number_fails():
    time, volts = clock(0.5)
    volts[100] = np.nan
    with pytest.raises(DutyError, match="not a number"):
        duty.duty(time, volts, VDD / 2)


def test_time_going_back_fails():
    time, volts = clock(0.5)
    time[200] = time[198]
    with pytest.raises(DutyError, match="increase"):
        duty.duty(time, volts, VDD / 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DutyError, match="no waveform"):
        duty.wrdata_duty(tmp_path / "absent.txt", VDD / 2)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(DutyError, match="header"):
        duty.wrdata_duty(path, VDD / 2)


def test_short_line_fails():
    with pytest.raises(DutyError, match="line 6"):
        duty.read_wrdata(CASES / "duty_truncated.txt")


def test_window_after_the_data_fails():
    with pytest.raises(DutyError, match="before the window"):
        duty.wrdata_duty(CASES / "wrdata_sample.txt", VDD / 2, start=1e-6, column=3)
