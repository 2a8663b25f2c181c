# ----------------------------------------------------------------------------
# test_loop_bench.py   known answers of the loop bench's DAC split and codes
# ----------------------------------------------------------------------------
import numpy as np
import pytest

import loop
from nukmeasure import edges

VDD = 0.7


# ----------------------------------------------------------------------------
# Coarse code and fine units
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code, coarse, expected", [(1322, None, (1318, 4)), (3, None, (0, 3)),
                                                    (1323, 1318, (1318, 5)), (1318, 1318, (1318, 0))])
def test_split_known_answer(code, coarse, expected):
    assert loop.split_code(code, coarse) == expected


@pytest.mark.parametrize("code, coarse", [(1327, 1318), (1317, 1318)])
def test_split_outside_the_segment_fails(code, coarse):
    with pytest.raises(SystemExit):
        loop.split_code(code, coarse)


def test_levels_of_the_next_code_switch_one_more_unit():
    at_code = loop.output_levels(10, 1322, 10, 1318)
    next_code = loop.output_levels(10, 1323, 10, 1318)
    assert sum(at_code[f"code{index}"] << index for index in range(11)) == 1318
    assert [at_code[f"fine{index}"] for index in range(8)] == [1, 1, 1, 1, 0, 0, 0, 0]
    assert [next_code[f"fine{index}"] for index in range(8)] == [1, 1, 1, 1, 1, 0, 0, 0]
    assert {name for name in at_code if at_code[name] != next_code[name]} == {"fine4"}
    assert set(at_code) == set(loop.LOGIC_OUTPUTS.split())


# ----------------------------------------------------------------------------
# Nominal value read from the pins
# ----------------------------------------------------------------------------

def pin_wave(coarse, counts, fine_level=None):
    """Two reference cycles a code, each pin at its rail or at fine_level for unit 2."""
    time = np.linspace(0, 2 * loop.T_REF, 801)
    names, columns = ["time"], [time]
    for bit in range(11):
        names.append(f"v(code{bit})")
        columns.append(np.full(time.size, VDD * ((coarse >> bit) & 1)))
    for unit in range(8):
        level = np.where(time < loop.T_REF, VDD * (unit < counts[0]), VDD * (unit < counts[1]))
        if fine_level is not None and unit == 2:
            level = np.full(time.size, fine_level)
        names.append(f"v(fine{unit})")
        columns.append(level)
    return edges.Waveform("test", names, np.column_stack(columns))


def test_nominal_codes_known_answer():
    wave = pin_wave(1318, (4, 7))
    codes = loop.nominal_codes(wave, [0.0, loop.T_REF], VDD)
    assert list(codes) == [1322, 1325]


def test_nominal_codes_with_an_unresolved_unit_fail():
    with pytest.raises(edges.MeasureError):
        loop.nominal_codes(pin_wave(1318, (4, 4), fine_level=0.35), [0.0, loop.T_REF], VDD)


def test_nominal_codes_without_the_fine_pins_fail():
    wave = pin_wave(1318, (4, 4))
    wave.names = [name for name in wave.names if not name.startswith("v(fine")]
    with pytest.raises(edges.MeasureError):
        loop.nominal_codes(wave, [0.0, loop.T_REF], VDD)


# ----------------------------------------------------------------------------
# Step limits of a run that stops
# ----------------------------------------------------------------------------

STALL = "doAnalyses: TRAN:  Timestep too small; time = 4.13e-09, timestep = 3.125e-24: cause unrecorded."
DECK = "* test deck\n.tran 1p 1.000000e-09 0 2.500e-12 uic\n.end\n"


def fake_runs(folder, failures):
    """spicerun.run stand-in: the step limit of every call, failing with the given lines first."""
    limits = []

    def run(text, where, minutes, stop_on_failure=True):
        limits.append(float(text.split(" 0 ")[1].split()[0]))
        if len(limits) <= len(failures):
            return "", [failures[len(limits) - 1]]
        (folder / "wave.dat").write_text("time v(fb)\n0 0\n5e-10 0.7\n1e-9 0\n")
        return "log", []
    return run, limits


def test_a_stalled_run_tries_close_limits_before_half(tmp_path, monkeypatch):
    run, limits = fake_runs(tmp_path, [STALL, STALL])
    monkeypatch.setattr(loop.spicerun, "run", run)
    wave = loop.simulate(tmp_path, DECK, 1)
    assert limits == [2.5e-12, 2.4e-12, 2.3e-12]
    assert float((tmp_path / "step.txt").read_text()) == pytest.approx(2.3e-12)
    assert wave.time[-1] == pytest.approx(1e-9)


def test_half_the_limit_comes_last(tmp_path, monkeypatch):
    run, limits = fake_runs(tmp_path, [STALL] * 3)
    monkeypatch.setattr(loop.spicerun, "run", run)
    loop.simulate(tmp_path, DECK, 1)
    assert limits == [2.5e-12, 2.4e-12, 2.3e-12, 1.25e-12]


def test_a_run_that_stalls_at_every_limit_fails(tmp_path, monkeypatch):
    run, limits = fake_runs(tmp_path, [STALL] * 4)
    monkeypatch.setattr(loop.spicerun, "run", run)
    with pytest.raises(SystemExit, match="ngspice failed"):
        loop.simulate(tmp_path, DECK, 1)
    assert len(limits) == 4


def test_another_failure_is_not_retried(tmp_path, monkeypatch):
    run, limits = fake_runs(tmp_path, ["Error: no such vector v(fb)"])
    monkeypatch.setattr(loop.spicerun, "run", run)
    with pytest.raises(SystemExit, match="ngspice failed"):
        loop.simulate(tmp_path, DECK, 1)
    assert limits == [2.5e-12]


def test_a_run_started_at_half_the_limit_is_not_retried(tmp_path, monkeypatch):
    run, limits = fake_runs(tmp_path, [STALL])
    monkeypatch.setattr(loop.spicerun, "run", run)
    with pytest.raises(SystemExit, match="ngspice failed"):
        loop.simulate(tmp_path, DECK.replace("2.500e-12", "1.250e-12"), 1)
    assert limits == [1.25e-12]
