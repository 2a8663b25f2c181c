# ----------------------------------------------------------------------------
# test_model_bench.py   known answers of the model bench's measurements
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

import model
from nukmeasure import edges, modelparams


# ----------------------------------------------------------------------------
# Ring table
# ----------------------------------------------------------------------------

def clock_edges(frequency, start, stop, offset=0.0):
    return start + offset + np.arange(int((stop - start - offset) * frequency) + 1) / frequency


def test_window_frequencies_known_answer():
    windows, stop = model.schedule([(0, 0), (15, 2047)])
    slow = clock_edges(1.07e9, 0.0, windows[1][0], offset=0.123e-9)
    fast = clock_edges(5.44e9, windows[1][0] + 0.01e-9, stop)
    found = model.window_frequencies(np.concatenate([slow, fast]), windows, stop)
    assert found[(0, 0)] == pytest.approx(1.07e9, rel=1e-6)
    assert found[(15, 2047)] == pytest.approx(5.44e9, rel=1e-6)


def test_window_edges_after_the_step_only():
    # edges of the old band inside the settling time must not count
    windows, stop = model.schedule([(0, 0), (8, 1024)])
    old = clock_edges(1.0e9, 0.0, windows[1][0] + 0.25e-9)
    new = clock_edges(3.4e9, windows[1][0] + 0.26e-9, stop)
    found = model.window_frequencies(np.concatenate([old, new]), windows, stop)
    assert found[(8, 1024)] == pytest.approx(3.4e9, rel=1e-6)


def test_window_without_enough_edges_fails():
    windows, stop = model.schedule([(4, 0), (5, 0)])
    edges_only_first = clock_edges(2.1e9, 0.0, windows[1][0])
    with pytest.raises(SystemExit, match="band 5 code 0"):
        model.window_frequencies(edges_only_first, windows, stop)


def table(shift=0.0):
    return {(band, code): 1.0e9 + 0.25e9 * band + 0.33e9 * code / 1024 + shift
            for band in range(16) for code in model.CODES}


def test_lock_point_nearest_mid_code():
    # band 12 reaches 4.0 GHz at code 1024, band 11 at 1800 and band 13 at 248
    assert model.lock_point(table(-0.33e9)) == (12, 1024)

    # 100 MHz faster: band 12 at code 714 is nearer mid code than band 11 at 1489
    assert model.lock_point(table(-0.23e9)) == (12, round(1024 - 0.1 / 0.33 * 1024))


def test_lock_point_out_of_reach_fails():
    with pytest.raises(SystemExit, match="no band reaches"):
        model.lock_point(table(), target=20e9)


# ----------------------------------------------------------------------------
# Divider delay
# ----------------------------------------------------------------------------

def test_divider_delay_known_answer():
    osc = np.arange(1, 200) * 250e-12
    q = osc[::2] + 37e-12
    fb = q[::4] + 98e-12
    assert model.divider_delay(osc, q, fb) == pytest.approx(135e-12, abs=1e-15)


def test_divider_delay_without_fb_fails():
    osc = np.arange(1, 20) * 250e-12
    with pytest.raises(SystemExit):
        model.divider_delay(osc, osc[::2] + 37e-12, np.array([]))


# ----------------------------------------------------------------------------
# PFD, pump and bias figures
# ----------------------------------------------------------------------------

def ramp(times, rises, falls, vdd=0.7, slew=5e-12):
    level = np.zeros_like(times)
    for rise in rises:
        level = np.where(times >= rise - slew / 2, np.clip((times - rise + slew / 2) / slew, 0, 1) * vdd, level)
    for fall in falls:
        level = np.where(times >= fall - slew / 2, np.clip(1 - (times - fall + slew / 2) / slew, 0, 1) * vdd, level)
    return level


def detector_wave(up_first=True, charge=0.3e-15):
    times = np.arange(0, model.PFD_STOP, 0.5e-12)
    edge = model.MEASURED_EDGE
    up_rise, dn_rise = (edge + 84e-12, edge + 87e-12) if up_first else (edge + 87e-12, edge + 84e-12)
    current = np.where((times > edge) & (times < edge + 100e-12), charge / 100e-12, 0.0)
    columns = [times, ramp(times, [edge], [edge + 2e-9]), ramp(times, [edge], [edge + 2e-9]),
               ramp(times, [up_rise], [edge + 200e-12]), ramp(times, [dn_rise], [edge + 198e-12]), current]
    return edges.Waveform("synthetic", ["time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "i(vhold)"],
                          np.column_stack(columns))


def test_pfd_figures_known_answer():
    found = model.pfd_figures(detector_wave(), 0.7)
    assert found["reset"] == pytest.approx(198e-12 - 87e-12, abs=0.2e-12)
    assert found["delay"] == pytest.approx(85.5e-12, abs=0.2e-12)
    assert found["fb_to_dn"] == pytest.approx(87e-12, abs=0.2e-12)
    assert found["charge"] == pytest.approx(0.3e-15, rel=0.01)
    swapped = model.pfd_figures(detector_wave(up_first=False), 0.7)
    assert swapped["fb_to_dn"] == pytest.approx(84e-12, abs=0.2e-12)


def test_pfd_charge_keeps_its_sign():
    assert model.pfd_figures(detector_wave(charge=-0.2e-15), 0.7)["charge"] == pytest.approx(-0.2e-15, rel=0.01)


def test_disabled_pump_deck_holds_en_low(tmp_path):
    setup = model.Setup("tt", 0.7, 25.0, Path("header"), Path("cells"), Path("kit"), tmp_path)
    # the driver is a kit inverter, so a high input gives en low
    enabled, disabled = model.detector_deck(setup), model.detector_deck(setup, enabled=False)
    assert "Xen     0 vstim 0 en INVx1" in enabled and "Xen     0 vstim vstim en INVx1" in disabled
    assert "disabled pump" in disabled and "disabled pump" not in enabled
    assert disabled.count("vstim vstim icp") == enabled.count("vstim vstim icp")


def pump_log(up_unit, dn_unit):
    lines = [f"i_up_{code} = {up_unit * code:.6e}" for code in model.PUMP_CODES]
    lines += [f"i_dn_{code} = {-dn_unit * code:.6e}" for code in model.PUMP_CODES]
    return "\n".join(lines + ["i_off = -1.9e-10", "vbp_level = 0.3495"]) + "\n"


def read_pump(log):
    names = [f"i_{force}_{code}" for code in model.PUMP_CODES for force in ("up", "dn")] + ["i_off", "vbp_level"]
    return model.pump_units({name: model.printed(log, name, "test") for name in names})


def test_pump_units_known_answer():
    found = read_pump(pump_log(4.1e-6, 4.2e-6))
    assert found["unit_up"] == pytest.approx(4.1e-6) and found["unit_dn"] == pytest.approx(4.2e-6)
    assert found["leak"] == pytest.approx(-1.9e-10) and found["vbp"] == pytest.approx(0.3495)


def test_pump_with_swapped_sides_fails():
    with pytest.raises(SystemExit, match="wrong sign"):
        read_pump(pump_log(-4.1e-6, -4.2e-6))


def test_pump_figure_missing_or_garbled_fails():
    with pytest.raises(SystemExit, match="0 times"):
        read_pump(pump_log(4.1e-6, 4.2e-6).replace("i_off", "i_of"))
    with pytest.raises(SystemExit):
        read_pump(pump_log(4.1e-6, 4.2e-6).replace("vbp_level = 0.3495", "vbp_level = 0.34x"))


def test_settling_time_known_answer():
    times = np.arange(0, 150e-9, 50e-12)
    current = 200e-6 * (1 - np.exp(-np.maximum(times - 1e-9, 0) / 8e-9))
    found, final = model.settling_time(times, current, 1e-9, 150e-9)
    assert found == pytest.approx(8e-9 * math.log(100), abs=0.1e-9)
    assert final == pytest.approx(200e-6, rel=1e-6)


def test_bias_that_never_starts_fails():
    times = np.arange(0, 150e-9, 50e-12)
    with pytest.raises(SystemExit, match="did not start"):
        model.settling_time(times, np.full_like(times, 1e-9), 1e-9, 150e-9)


# ----------------------------------------------------------------------------
# Proportional passives and the jitter per cycle
# ----------------------------------------------------------------------------

CP = """.subckt cp vdd vss up upb dn dnb force_up force_dn en icp4 icp3 icp2 icp1 icp0 nbias pbias vbp vprop
Rother    a       b         {7k*rscale}
Rprop     vprop   vbp       {5k*rscale}                          $ Icp*R*Kp sets the crossover
Cripple   vprop   vss       {0.8p*cscale}                        $ 40 MHz pole with 5 kOhm
.ends cp
"""


def passives(tmp_path, text, monkeypatch, rscale="1.2", cscale="0.8"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_RSCALE", rscale)
    monkeypatch.setenv("SIGNOFF_CSCALE", cscale)
    setup = model.Setup("tt", 0.7, 25.0, Path("header"), netlist, Path("kit"), tmp_path)
    return model.proportional_passives(setup)


def test_passives_at_corner_scales(tmp_path, monkeypatch):
    resistor, capacitor = passives(tmp_path, CP, monkeypatch)
    assert resistor == pytest.approx(6000.0)
    assert capacitor == pytest.approx(0.64e-12)


def test_missing_capacitor_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="lacks"):
        passives(tmp_path, CP.replace("Cripple   vprop   vss", "Cripple   vprop   vbp"), monkeypatch)


def test_garbled_resistor_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="cannot read"):
        passives(tmp_path, CP.replace("{5k*rscale}", "5k"), monkeypatch)


def test_ring_jitter_from_the_budget():
    assert model.ring_jitter() == pytest.approx(0.437e-12, abs=0.001e-12)


# ----------------------------------------------------------------------------
# Crossover and preset state of the model runs
# ----------------------------------------------------------------------------

def params(kp=2e9):
    values = {modelparams.ring_key(band, code): 1.0e9 + 0.25e9 * band + 0.33e9 * code / 1024 - 0.33e9
              for band in range(16) for code in modelparams.CODES}
    return values | {"icp_unit_up_a": 3.9e-6, "icp_unit_dn_a": 4.1e-6, "r_prop_ohm": 5e3, "kp_hz_per_v": kp}


def test_crossover_known_answer():
    assert model.crossover(10, params(), 8) == pytest.approx(10 * 4e-6 * 5e3 * 2e9 / (2 * math.pi * 16))
    assert model.crossover(10, params(), 4) == pytest.approx(2 * model.crossover(10, params(), 8))


def test_preset_state_at_the_lock_point():
    state = model.preset_state(params(), 8)
    assert (state["band"], state["code"], state["icp"]) == (12, 1024, 10)
    assert model.preset_state(params(), 4)["icp"] == 5
    assert model.preset_state(params(kp=4e9), 8)["icp"] == 5


# ----------------------------------------------------------------------------
# Failed assertions of a model run
# ----------------------------------------------------------------------------

def test_failed_assertions_named_in_order(tmp_path):
    (tmp_path / "run.log").write_text("assert lock_lost failed at 664474.000 ns: loss of lock flagged\n"
                                      "lock_time_us = 2.75\n"
                                      "assert enable_in_search failed at 900.000 ns: en high\n"
                                      "assert_failures = 2\n")
    assert model.failed_assertions(tmp_path) == ["lock_lost", "enable_in_search"]


def test_no_failed_assertion_in_a_clean_run(tmp_path):
    (tmp_path / "run.log").write_text("lock_time_us = 2.75\nassert_failures = 0\n")
    assert model.failed_assertions(tmp_path) == []


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.failed_assertions(tmp_path)


# ----------------------------------------------------------------------------
# Lock starts and divide changes
# ----------------------------------------------------------------------------

def test_lock_runs_cover_every_modulus_phase_and_seed():
    runs = model.lock_runs()
    assert len(runs) == len(model.DIVIDES) * len(model.RING_PHASES_PS) * (1 + len(model.LOCK_SEEDS))
    assert len({run.name for run in runs}) == len(runs)
    quiet = [run for run in runs if "noise" not in run.plusargs]
    assert len(quiet) == len(model.DIVIDES) * len(model.RING_PHASES_PS)
    phases = {float(run.plusargs["ring_phase_ps"]) for run in runs}
    assert min(phases) == 0.0 and max(phases) < 4000.0 and len(phases) == 8
    noisy = {(run.plusargs["m"], run.plusargs["ring_phase_ps"], run.plusargs["seed"]) for run in runs
             if run.plusargs.get("noise") == 1}
    assert len(noisy) == len(runs) - len(quiet)


def test_divide_runs_go_both_ways():
    pairs = [(run.plusargs["m"], run.plusargs["divide_m"]) for run in model.divide_runs()]
    assert len(pairs) == len(set(pairs)) == 14
    for first, final in pairs:
        assert (final, first) in pairs
    assert {(4, 5), (5, 6), (6, 7), (7, 8), (4, 6), (6, 8), (4, 8)} <= set(pairs)
    assert model.RELOCK_CHANGE in pairs
    assert all("noise" not in run.plusargs and run.edges for run in model.divide_runs())


def divide_result(folder, first, final, short_ps, written_us=5.0):
    """Edges at the first ratio up to 5 us, one period of short_ps, then the final ratio."""
    folder.mkdir(exist_ok=True)
    before, after = (2 * first * model.F_REF, 2 * final * model.F_REF)
    times = list(5e-6 - np.arange(40, -1, -1) / before)
    times += [times[-1] + short_ps * 1e-12]
    times += list(times[-1] + np.arange(1, 400) / after)
    (folder / "edges.txt").write_text("\n".join(f"{time:.15e}" for time in times) + "\n")
    run = model.ModelRun(f"divide_m{first}_to_m{final}", {"m": first, "divide_m": final}, edges=True)
    return (folder, {"divide_at_us": written_us}), run


def test_divide_excess_against_the_higher_ratio_both_ways(tmp_path):
    # 246.4 ps against 4.0 GHz is +1.461 % whichever way the change goes
    result, run = divide_result(tmp_path / "up", 6, 8, 246.4)
    assert model.divide_excess(result, run) == pytest.approx(1.461, abs=0.001)
    result, run = divide_result(tmp_path / "down", 8, 6, 246.4)
    assert model.divide_excess(result, run) == pytest.approx(1.461, abs=0.001)


def test_divide_excess_ignores_periods_before_the_write(tmp_path):
    result, run = divide_result(tmp_path, 6, 8, 246.4, written_us=5.001)
    assert model.divide_excess(result, run) == pytest.approx(0.0, abs=1e-6)


def test_divide_excess_without_a_write_fails(tmp_path):
    result, run = divide_result(tmp_path, 6, 8, 246.4, written_us=-1.0)
    with pytest.raises(model.edgephase.PhaseError, match="never wrote"):
        model.divide_excess(result, run)


def test_divide_excess_with_garbled_edges_fails(tmp_path):
    result, run = divide_result(tmp_path, 6, 8, 246.4)
    (tmp_path / "edges.txt").write_text((tmp_path / "edges.txt").read_text().replace("e-06\n", "e-06x\n", 1))
    with pytest.raises(model.edgephase.PhaseError, match="not a time"):
        model.divide_excess(result, run)


# ----------------------------------------------------------------------------
# Oscillator decks and their retries
# ----------------------------------------------------------------------------

def test_every_bit_has_its_driver():
    text = model.bit_sources([(0.0, 10, 1320)], "band", model.BAND_BITS, 1)
    assert text.count("INVx1_ASAP7_75t_R") == model.BAND_BITS
    assert "Vband3      bandin3 0 pwl(0 {0*vdd})" in text and "Vband2      bandin2 0 pwl(0 {1*vdd})" in text


@pytest.mark.parametrize("code, coarse, units", [(1024, 1020, 0b1111), (2047, 2043, 0b1111), (5, 1, 0b1111),
                                                 (3, 0, 0b111), (0, 0, 0)])
def test_nominal_code_splits_with_four_units(code, coarse, units):
    assert model.split_code(code) == (coarse, units)


def test_fine_units_driven_as_a_thermometer():
    windows = [(0.0, 10, 1320), (1e-9, 10, 2)]
    text = model.oscillator_deck("header.spice", type("Setup", (), {"netlist": "n", "kit": "k"}), windows, 2e-9, 4e-12)
    assert text.count("INVx1_ASAP7_75t_R") == model.BAND_BITS + model.CODE_BITS + model.FINE_UNITS
    # en low at the operating point, high from 40 ps
    assert "Ven       en      0  pwl(0 0 20p 0 40p {vdd})" in text
    # the source is the complement: units 0 to 3 on, then units 0 and 1 alone
    assert "Vfine3      finein3 0 pwl(0 {0*vdd} 1.000000e-09 {0*vdd} " in text
    assert "Vfine1      finein1 0 pwl(0 {0*vdd})" in text
    assert "Vfine4      finein4 0 pwl(0 {1*vdd})" in text
    # coarse code 1316 has bit 2 set, where 1320 has not
    assert "Vcode2      codein2 0 pwl(0 {0*vdd} 1.000000e-09 {0*vdd} " in text
    assert "fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 idac idac" in text


DECK = "title\n.option klu rshunt=1e10 noopiter\n.ic v(osc)=0\n.save v(osc)\n.tran 1p 5.000000e-08 0 8.000e-12\n.end\n"

OP_LOG = """Circuit: model bench

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
osc                                          0
xcore.xbias.fsb                    4.56254e-07
vprop#branch                      -3.49246e-11

doAnalyses: TRAN:  Timestep too small; time = 6.00463e-10
"""


def fake_runs(monkeypatch, tmp_path, outcomes):
    """spicerun.run stand-in that stalls or runs as listed and writes a waveform when it runs."""
    steps, texts = [], []

    def run(text, folder, minutes, stop_on_failure=True):
        steps.append(float(text.split("\n")[-3].split()[4]))
        texts.append(text)
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "cpu_s.txt").write_text("1.5\n")
        outcome = outcomes[len(steps) - 1]
        if outcome == "ran":
            (Path(folder) / "wave.dat").write_text("time v(osc)\n0 0\n2.5e-8 0.7\n5e-8 0\n")
            return "", []
        return OP_LOG, ["doAnalyses: TRAN:  Timestep too small" if outcome == "stall" else "exit code 1"]

    monkeypatch.setattr(model.spicerun, "run", run)
    return steps, texts


def test_stalled_run_retries_at_half_then_a_quarter(monkeypatch, tmp_path):
    steps, texts = fake_runs(monkeypatch, tmp_path, ["stall", "stall", "ran"])
    model.run_wave(DECK, tmp_path)
    assert steps == pytest.approx([8e-12, 4e-12, 2e-12])
    assert (tmp_path / "attempts.txt").read_text().split("\n")[:3] == [
        "8 ps 1.5 s stalled", "4 ps 1.5 s stalled", "2 ps 1.5 s ran"]


def test_run_that_stalls_three_times_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["stall", "stall", "stall"])
    with pytest.raises(SystemExit, match="ngspice failed"):
        model.run_wave(DECK, tmp_path)


def test_other_failure_is_not_retried(monkeypatch, tmp_path):
    steps, _ = fake_runs(monkeypatch, tmp_path, ["broken", "ran"])
    with pytest.raises(SystemExit, match="exit code 1"):
        model.run_wave(DECK, tmp_path)
    assert len(steps) == 1


def test_retry_starts_from_the_stalled_attempts_operating_point(monkeypatch, tmp_path):
    _, texts = fake_runs(monkeypatch, tmp_path, ["stall", "ran"])
    model.run_wave(DECK, tmp_path)
    assert "nodeset" not in texts[0] and "noopiter" in texts[0]
    assert ".nodeset v(vdd)=0.7\n.nodeset v(xcore.xbias.fsb)=4.56254e-07\n.save v(osc)" in texts[1]
    assert "noopiter" not in texts[1] and "v(osc)=0\n.save" not in texts[1]
    assert ".nodeset v(osc)" not in texts[1] and "#branch" not in texts[1]


def test_operating_point_known_answer():
    found = model.operating_point(OP_LOG)
    assert found == {"vdd": 0.7, "osc": 0.0, "xcore.xbias.fsb": 4.56254e-07}


def test_operating_point_missing_or_garbled():
    assert model.operating_point("no listing here") == {}
    garbled = OP_LOG.replace("4.56254e-07", "4.56x")
    assert model.operating_point(garbled) == {"vdd": 0.7, "osc": 0.0}
    assert model.seeded(DECK, {}) == DECK


def test_windows_sized_for_the_corner():
    # ss has the slowest ring, so its windows are the longest, ff's the shortest
    stops = {corner: model.schedule([(0, 0), (15, 2047)], corner)[1] for corner in ("ff", "tt", "ss")}
    assert stops["ff"] < stops["tt"] < stops["ss"]
    assert model.schedule([(7, 0)], "sf")[1] == model.schedule([(7, 0)], "ss")[1]
    assert model.low_estimate(7, 0, "ss") < 2.24e9 * 0.9


# ----------------------------------------------------------------------------
# Proportional path alone
# ----------------------------------------------------------------------------

def proportional_setup(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "pump", lambda setup: {"vbp": 0.351, "unit_up": 4.1e-6, "unit_dn": 4.3e-6})
    monkeypatch.setattr(model, "step_run", lambda setup, band, code: {"kp": 2.2e9, "pole": 1.6e9, "band": band})
    monkeypatch.setattr(model, "proportional_passives", lambda setup: (5.1e3, 0.79e-12))
    base = modelparams.read(Path(model.ROOT) / "model/params/tt.params")
    setup = model.Setup("tt", base["vdd_v"], base["temp_c"], tmp_path, tmp_path, tmp_path, tmp_path)
    return setup, base


def test_proportional_path_is_measured_and_the_rest_kept(tmp_path, monkeypatch):
    setup, base = proportional_setup(tmp_path, monkeypatch)
    values, extra = model.characterise_proportional(setup, base)
    assert values["kp_hz_per_v"] == 2.2e9 and values["kp_pole_hz"] == 1.6e9
    assert values["icp_unit_up_a"] == 4.1e-6 and values["icp_unit_dn_a"] == 4.3e-6
    assert values["r_prop_ohm"] == 5.1e3 and values["c_ripple_f"] == 0.79e-12 and values["vbp_v"] == 0.351
    kept = set(base) - set(model.PROPORTIONAL_KEYS)
    assert kept and all(values[key] == base[key] for key in kept)
    assert extra["lock_band"] == model.lock_point({(band, code): base[modelparams.ring_key(band, code)]
                                                   for band in range(model.BANDS) for code in model.CODES})[0]


def test_proportional_path_of_another_corner_fails(tmp_path, monkeypatch):
    setup, base = proportional_setup(tmp_path, monkeypatch)
    setup.vdd = 0.665
    with pytest.raises(SystemExit, match="not for corner"):
        model.characterise_proportional(setup, base)


def test_proportional_keys_are_those_of_the_values():
    values = model.proportional_values({"kp": 1, "pole": 2}, {"vbp": 3, "unit_up": 4, "unit_dn": 5}, 6, 7)
    assert tuple(values) == model.PROPORTIONAL_KEYS
    assert [values[key] for key in model.PROPORTIONAL_KEYS] == [1, 2, 3, 6, 7, 4, 5]


# ----------------------------------------------------------------------------
# Carry runs: trace, gear runs, periods and crossings
# ----------------------------------------------------------------------------

TRACE_HEADER = ("# time_ns ring_mhz band code level state icp gear cp_en early pfd_early lock en vprop_v skew_ps"
                " coarse period_ps")


def trace_text(rows):
    """rows of (state, gear, lock, coarse, period_ps), one a reference cycle from 4 ns."""
    lines = [TRACE_HEADER]
    for index, (state, gear, lock, coarse, period) in enumerate(rows):
        lines.append(f"{4 * (index + 1):.3f} 4000.0 9 {coarse + 4} {coarse + 4:.4f} {state} 8 {gear} 1 0 0 "
                     f"{lock} 1 0.350000 -2.000 {coarse} {period:.4f}")
    return "\n".join(lines) + "\n"


def trace_of(tmp_path, rows, name="trace.txt"):
    path = tmp_path / name
    path.write_text(trace_text(rows))
    return model.read_trace(path)


LOCKED = model.LOCKED_STATE
ACQUIRE = 8


def test_period_excess_after_lock_known_answer_both_orders(tmp_path):
    # 247.5 ps at 4.0 GHz is +1.0101 %; the 240 ps period before the lock does not count
    early = [(ACQUIRE, 0, 0, 700, 240.0)] + [(LOCKED, 16, 1, 700, 250.0)] * 3
    first = trace_of(tmp_path, early + [(LOCKED, 16, 1, 700, 247.5), (LOCKED, 16, 1, 700, 249.0)], "a.txt")
    last = trace_of(tmp_path, early + [(LOCKED, 16, 1, 700, 249.0), (LOCKED, 16, 1, 700, 247.5)], "b.txt")
    for trace in (first, last):
        assert model.period_excess_after_lock(trace, 4e9) == pytest.approx(1.0101, abs=1e-4)
    # against 2.0 GHz the same periods are about twice as fast
    assert model.period_excess_after_lock(first, 2e9) == pytest.approx(102.02, abs=0.01)


def test_period_excess_skips_cycles_without_an_edge(tmp_path):
    trace = trace_of(tmp_path, [(LOCKED, 16, 1, 700, 0.0), (LOCKED, 16, 1, 700, 251.0)])
    assert model.period_excess_after_lock(trace, 4e9) == pytest.approx(100 * (250 / 251 - 1), abs=1e-6)


def test_period_excess_without_lock_fails(tmp_path):
    trace = trace_of(tmp_path, [(ACQUIRE, 4, 0, 700, 249.0)] * 3)
    with pytest.raises(model.TraceError, match="never rose"):
        model.period_excess_after_lock(trace, 4e9)


def test_gear_runs_count_each_run_in_locked_once(tmp_path):
    fine = (LOCKED, 16, 1, 700, 250.0)
    run = [(LOCKED, 5, 1, 700, 250.0), (LOCKED, 4, 1, 700, 250.0), (LOCKED, 3, 1, 700, 250.0),
           (LOCKED, 4, 1, 700, 250.0)]
    assert model.gear_runs(trace_of(tmp_path, [fine] * 3 + run + [fine] * 2 + run[1:3] + [fine], "a.txt")) == 2
    assert model.gear_runs(trace_of(tmp_path, run + [fine], "b.txt")) == 1
    # gear 5 alone, and gear 2 outside LOCKED, are no loss
    assert model.gear_runs(trace_of(tmp_path, [fine, (LOCKED, 5, 1, 700, 250.0), fine], "c.txt")) == 0
    assert model.gear_runs(trace_of(tmp_path, [(ACQUIRE, 2, 0, 700, 250.0), fine], "d.txt")) == 0


def test_carries_crossed_in_locked_both_ways(tmp_path):
    coarse = [1015, 1015, 1020, 1025, 1030, 1025, 1020]
    trace = trace_of(tmp_path, [(LOCKED, 16, 1, code, 250.0) for code in coarse])
    assert model.carries_crossed(trace) == {(1024, 1), (1024, -1)}
    # a re-centre onto the carry crosses it, and one outside LOCKED does not count
    trace = trace_of(tmp_path, [(LOCKED, 16, 1, 123, 250.0), (LOCKED, 16, 1, 128, 250.0),
                                (ACQUIRE, 16, 1, 250, 250.0), (ACQUIRE, 16, 1, 260, 250.0)], "b.txt")
    assert model.carries_crossed(trace) == {(128, 1)}


def test_trace_missing_or_garbled_fails(tmp_path):
    with pytest.raises(model.TraceError, match="cannot read"):
        model.read_trace(tmp_path / "none.txt")
    text = trace_text([(LOCKED, 16, 1, 700, 250.0)] * 3)
    cases = {"no_header.txt": text.split("\n", 1)[1],
             "no_column.txt": text.replace(" period_ps", "", 1),
             "short.txt": text.rstrip("\n").rsplit(" ", 1)[0] + "\n",
             "garbled.txt": text.replace("250.0000", "25O.0000", 1),
             "empty.txt": TRACE_HEADER + "\n",
             "nan.txt": text.replace("250.0000", "nan", 1)}
    for name, body in cases.items():
        (tmp_path / name).write_text(body)
        with pytest.raises(model.TraceError):
            model.read_trace(tmp_path / name)


# ----------------------------------------------------------------------------
# DAC weights of the worst seed
# ----------------------------------------------------------------------------

def weights(bits=None, units=None, offset=0.05, lsb=1.6e-8):
    from nukmeasure.dacsteps import Weights
    bits = [float(2 ** bit) for bit in range(11)] if bits is None else bits
    units = [1.0] * 8 if units is None else units
    return Weights(lsb_a=lsb, offset_lsb=offset, bits_lsb=tuple(bits), units_lsb=tuple(units))


def with_bit(bit, error):
    bits = [float(2 ** index) for index in range(11)]
    bits[bit] += error
    return weights(bits)


def test_worst_carry_seed_picks_the_largest_upper_carry_either_order():
    from nukmeasure.dacsteps import carry_bit, recentre_errors
    # bit 9 forty LSB heavy beats bit 7 thirty and bit 8 thirty-five light
    seeds = {None: weights(), "dac_s00": with_bit(7, -30.0), "dac_s01": with_bit(9, 40.0),
             "dac_s02": with_bit(8, -35.0)}
    for order in (list(seeds), list(reversed(seeds))):
        name, (coarse, direction, error) = model.worst_carry_seed({key: seeds[key] for key in order},
                                                                  recentre_errors, carry_bit)
        assert name == "dac_s01" and abs(error) == pytest.approx(40.0)
        assert carry_bit(coarse, direction) == 9
    with pytest.raises(model.TraceError, match="no DAC seed"):
        model.worst_carry_seed({None: weights()}, recentre_errors, carry_bit)


def test_dac_values_in_the_nominal_mean_step():
    # a nominal copy whose every weight is 0.9 LSB of bit 0's unit maps to the ideal DAC
    nominal = weights([0.9 * 2 ** bit for bit in range(11)], [0.9] * 8, offset=0.05)
    ideal = model.dac_values(nominal, nominal)
    assert ideal[modelparams.DAC_OFFSET_KEY] == pytest.approx(0.0, abs=1e-12)
    for key, value in modelparams.ideal_dac().items():
        assert ideal[key] == pytest.approx(value, rel=1e-12), key
    seed = model.dac_values(weights([0.9 * 2 ** bit + (9.0 if bit == 10 else 0.0) for bit in range(11)],
                                    [0.9] * 8, offset=0.95), nominal)
    assert seed[modelparams.bit_key(10)] == pytest.approx(1034.0)
    assert seed[modelparams.DAC_OFFSET_KEY] == pytest.approx(1.0)
    with pytest.raises(model.TraceError):
        model.dac_values(weights(units=[1.0] * 7), nominal)


def carry_params(drift=-180e-6, dac=None):
    values = params() | {"cp_charge_c": 0.3e-15, "drift_temp_per_k": drift}
    return values | (dac or {})


def test_carry_runs_lock_beside_every_upper_carry():
    values = carry_params()
    runs = model.carry_runs(values)
    assert [run.name for run in runs] == [f"carry_{128 * k}" for k in range(1, 16)]
    held = values["kp_hz_per_v"] * values["cp_charge_c"] * values["r_prop_ohm"] * model.F_REF
    for run, carry in zip(runs, range(128, 2048, 128)):
        args = run.plusargs
        assert args["code"] == carry - model.CARRY_COARSE_BELOW + 4 and args["preset"] == 1
        level = modelparams.dac_level(values, carry - model.CARRY_COARSE_BELOW, 4)
        placed = float(args["ring_scale"]) * model.table_frequency(values, args["band"], level) + held
        assert placed == pytest.approx(2 * args["m"] * model.F_REF, rel=1e-8)
        assert 0.9 < float(args["ring_scale"]) < 1.1
        # the ring slows as it warms here, so a rising code needs a rising temperature
        assert float(args["temp_ramp_k"]) > 0 and args["temp_back"] == 1
        assert float(args["stop_us"]) > model.CARRY_SETTLE_US + 2 * float(args["temp_ramp_us"])
        # 14 LSB at 0.2 LSB/us, and the ring's relative LSB over the drift gives the kelvin
        assert float(args["temp_ramp_us"]) == pytest.approx(70.0)
        relative = (model.table_frequency(values, args["band"], level + 1)
                    - model.table_frequency(values, args["band"], level)) * float(args["ring_scale"]) / placed
        assert float(args["temp_ramp_k"]) == pytest.approx(14 * relative / 180e-6, rel=1e-4)
    assert all(float(run.plusargs["temp_ramp_k"]) < 0 for run in model.carry_runs(carry_params(drift=+2e-3)))


def test_carry_runs_follow_the_seed_dac():
    # a heavy bit 10 moves the level of every code above 1024, so the lock needs another scale
    dac = modelparams.ideal_dac() | {modelparams.bit_key(10): 1124.0}
    ideal, heavy = model.carry_runs(carry_params()), model.carry_runs(carry_params(dac=dac))
    assert ideal[7].plusargs == heavy[7].plusargs
    assert ideal[8].plusargs["ring_scale"] != heavy[8].plusargs["ring_scale"]


def test_carry_runs_without_drift_fail():
    with pytest.raises(model.TraceError, match="zero"):
        model.carry_runs(carry_params(drift=0.0))
    with pytest.raises(model.TraceError, match="needs"):
        model.carry_runs(carry_params(drift=-1e-6))


def test_carry_figures_count_losses_gear_runs_and_drops(tmp_path):
    fine = (LOCKED, 16, 1, 1020, 333.0)
    rows = [(ACQUIRE, 16, 0, 1017, 340.0), fine, (LOCKED, 16, 1, 1026, 333.0), (LOCKED, 3, 1, 1031, 330.0),
            (LOCKED, 16, 1, 1021, 333.0)]
    folder = tmp_path / "carry_1024"
    folder.mkdir()
    (folder / "trace.txt").write_text(trace_text(rows))
    run = model.ModelRun("carry_1024", {"m": 6, "temp_at_us": 2.0})
    result = (folder, {"lock_losses": 1.0, "lock_drops": 2.0, "lock_time_us": 0.4, "gear_raises": 11.0})
    figures, problems = model.carry_figures({"carry_1024": result}, [run])
    row = figures["carry_1024"]
    assert (row["carry"], row["losses"], row["gear_runs"], row["gear_raises"]) == (1024, 4, 1, 11)
    assert row["excess_pct"] == pytest.approx(100 * (1e12 / (330.0 * 3e9) - 1))
    assert problems == []


def test_carry_run_that_misses_its_carry_or_trace_fails(tmp_path):
    folder = tmp_path / "carry_1024"
    folder.mkdir()
    (folder / "trace.txt").write_text(trace_text([(LOCKED, 16, 1, 1017, 333.0)] * 4))
    run = model.ModelRun("carry_1024", {"m": 6, "temp_at_us": 2.0})
    result = (folder, {"lock_losses": 0.0, "lock_drops": 0.0, "lock_time_us": 0.4, "gear_raises": 0.0})
    _, problems = model.carry_figures({"carry_1024": result}, [run])
    assert len(problems) == 1 and "did not cross" in problems[0]
    (folder / "trace.txt").unlink()
    figures, problems = model.carry_figures({"carry_1024": result}, [run])
    assert figures == {} and len(problems) == 1 and "cannot read" in problems[0]


def test_carry_run_late_to_lock_counts_one_loss(tmp_path):
    folder = tmp_path / "carry_1024"
    folder.mkdir()
    (folder / "trace.txt").write_text(trace_text([(ACQUIRE, 10, 0, 1017, 333.0)] * 2 + [(LOCKED, 16, 1, 1017, 333.0)] * 2))
    run = model.ModelRun("carry_1024", {"m": 6, "temp_at_us": 2.0})
    for locked in (6.7, -1.0):
        result = (folder, {"lock_losses": 0.0, "lock_drops": 0.0, "lock_time_us": locked, "gear_raises": 0.0})
        figures, problems = model.carry_figures({"carry_1024": result}, [run])
        assert problems == [] and figures["carry_1024"]["losses"] == 1 and figures["carry_1024"]["late"]


# ----------------------------------------------------------------------------
# Unknown corner and configuration
# ----------------------------------------------------------------------------

def test_unknown_corner_exits_with_one_line():
    import subprocess
    import sys
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run([sys.executable, str(root / "benches/model.py"), "--corner", "nokit"], cwd=root,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stderr.strip() == "model: no corner nokit; the corners are tt, ss, ff"


def test_unknown_configuration_exits_with_one_line():
    import subprocess
    root = Path(__file__).resolve().parent.parent
    done = subprocess.run(["make", "-s", "model", "CFG=nokit"], cwd=root, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert "model.mk: CFG must be one of 2g0 2g5 3g0 3g5 4g0" in done.stdout + done.stderr
