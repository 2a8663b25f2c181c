# ----------------------------------------------------------------------------
# test_behavioural_fit.py   known-answer tests of the stand-in fit
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from nukmeasure import behavioural_fit as fit

ROOT = Path(__file__).resolve().parent.parent

VDD = 0.7


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def ring_output(low=lambda band: 1.5 + 0.25 * band, span=0.6, kp=1.8):
    lines = ["Circuit: ring bench", "Total analysis time (seconds) = 3.1"]
    for band in range(16):
        lines.append(f"f_b{band}_c0_ghz = {low(band):.6f}")
        lines.append(f"f_b{band}_c2047_ghz = {low(band) + span:.6f}")
    lines.append(f"kp_ghz_per_v = {kp}")
    return "\n".join(lines) + "\n"


MIRROR_OUTPUT = """vnbias_v = 0.43
rnbias_ohm = 11500
vsg_pbias_v = 0.49
rpbias_ohm = 14000
vnring_v = 0.44
rnring_ohm = 580
idac_c0_ua = 1.5
idac_c2047_ua = 310.5
"""


BIAS_OUTPUT = "vbp_v = 0.3495\nnring_final          =  4.391766e-01\n"


def params(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"^\.param fit_(\w+)\s*=\s*(\S+)", text, re.M)}


def test_ngspice_meas_line_gives_its_first_number():
    table = fit.read_figures("vbp_v               =  3.495064e-01 from=  3.8e-07 to=  3.95e-07\n", "bias")
    assert fit.figure(table, "vbp_v", "bias", 0, 1) == pytest.approx(0.3495064, rel=1e-12)


@pytest.mark.parametrize("text", ["", "no figures here\n", "Total analysis time (seconds) = 1\n"])
def test_output_without_figures_fails(text):
    with pytest.raises(fit.FitError):
        fit.read_figures(text, "bench")


@pytest.mark.parametrize("value", ["nan", "inf", "0.35.1", "-"])
def test_garbled_figure_fails(value):
    table = fit.read_figures(f"vbp_v = {value}\n", "bias")
    with pytest.raises(fit.FitError):
        fit.fit_bias(table, VDD)


def test_missing_figure_names_it():
    with pytest.raises(fit.FitError, match="f_b7_c2047_ghz"):
        fit.fit_ring(fit.read_figures(ring_output().replace("f_b7_c2047_ghz", "f_b7_c2074_ghz"), "ring"))


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def test_ring_fit_known_lines():
    values = fit.fit_ring(fit.read_figures(ring_output(), "ring"))
    assert values["f_c0_b0"] == pytest.approx(1.5, rel=1e-9)
    assert values["f_c0_b9"] == pytest.approx(3.75, rel=1e-9)
    assert values["f_c2047_b9"] == pytest.approx(4.35, rel=1e-9)
    assert values["f_c2047_b15"] == pytest.approx(5.85, rel=1e-9)
    assert values["kp"] == pytest.approx(1.8, rel=1e-9)


def test_ring_fit_catches_swapped_codes():
    text = ring_output()
    swapped = re.sub(r"_c0_ghz", "_cTMP_ghz", text).replace("_c2047_ghz", "_c0_ghz").replace("_cTMP_ghz", "_c2047_ghz")
    with pytest.raises(fit.FitError, match="code 2047"):
        fit.fit_ring(fit.read_figures(swapped, "ring"))


def test_ring_fit_catches_bands_out_of_order():
    with pytest.raises(fit.FitError, match="band"):
        fit.fit_ring(fit.read_figures(ring_output(low=lambda band: 5.0 - 0.2 * band), "ring"))


def test_pump_unit_is_bench_current_over_its_code():
    values = fit.fit_cp(fit.read_figures("iup_ua = 40.4\nidn_ua = 39.6\n", "cp"))
    assert values["icp_unit"] == pytest.approx(4.0e-6, rel=1e-9)


def test_pump_fit_catches_up_down_factor_of_two():
    with pytest.raises(fit.FitError, match="differ"):
        fit.fit_cp(fit.read_figures("iup_ua = 40\nidn_ua = 20\n", "cp"))


def test_vbp_in_volts_and_millivolts_caught():
    values = fit.fit_bias(fit.read_figures(BIAS_OUTPUT, "bias"), VDD)
    assert values["vbp"] == pytest.approx(0.3495)
    assert values["vnring"] == pytest.approx(0.4391766)
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_bias(fit.read_figures(BIAS_OUTPUT.replace("0.3495", "349.5"), "bias"), VDD)
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_bias(fit.read_figures(BIAS_OUTPUT.replace("0.3495", "0.1"), "bias"), VDD)


def test_dac_end_points_in_amperes_and_swapped_caught():
    values = fit.fit_idac(fit.read_figures(MIRROR_OUTPUT, "mirror"))
    assert values["idac_c0"] == pytest.approx(1.5e-6, rel=1e-9)
    assert values["idac_c2047"] == pytest.approx(310.5e-6, rel=1e-9)
    swapped = MIRROR_OUTPUT.replace("idac_c0_ua = 1.5", "idac_c0_ua = 310.5").replace(
        "idac_c2047_ua = 310.5", "idac_c2047_ua = 1.5")
    with pytest.raises(fit.FitError, match="code 2047"):
        fit.fit_idac(fit.read_figures(swapped, "mirror"))


# ----------------------------------------------------------------------------
# Command line, from printed figures only
# ----------------------------------------------------------------------------

@pytest.fixture
def figure_files(tmp_path):
    files = {"ring": ring_output(), "cp": "iup_ua = 40.4\nidn_ua = 39.6\n", "bias": BIAS_OUTPUT,
             "mirror": MIRROR_OUTPUT}
    paths = {}
    for name, text in files.items():
        paths[name] = tmp_path / f"{name}.out"
        paths[name].write_text(text)
    return paths


def run_main(figure_files, output):
    return fit.main(["--corner", "tt", "--output", str(output)]
                    + sum((["--figures", f"{name}={path}"] for name, path in figure_files.items()), []))


def test_command_line_writes_fitted_file(figure_files, tmp_path):
    output = tmp_path / "fit.spice"
    pole = tmp_path / "model.params"
    pole.write_text(Path(fit.ROOT / "model/params/tt.params").read_text())
    assert fit.main(["--corner", "tt", "--output", str(output), "--pole", str(pole), "--pole-run", "test run"]
                    + sum((["--figures", f"{name}={path}"] for name, path in figure_files.items()), [])) == 0
    text = output.read_text()
    assert text.startswith("* generated by nukmeasure/behavioural_fit.py at corner tt from ")
    assert "ring.out" in text.split("\n")[0]
    values = params(text)
    assert values["icp_unit"] == pytest.approx(4.0e-6, rel=1e-6)
    assert values["f_c2047_b9"] == pytest.approx(4.35, rel=1e-6)
    assert values["idac_c2047"] == pytest.approx(310.5e-6, rel=1e-6)
    assert values["vbp"] == pytest.approx(0.3495, rel=1e-6)
    assert values["vnring"] == pytest.approx(0.4391766, rel=1e-6)
    assert values["vnbias"] == pytest.approx(0.43, rel=1e-6)
    assert values["kp_pole"] == pytest.approx(1.55345923e9, rel=1e-6)

    # every value names its source, and only the summing-node drop is a target
    marks = dict(re.findall(r"^\.param fit_(\w+)\s*=.*\$ [^,]+, (.*)$", text, re.M))
    assert set(marks) == set(values)
    assert [name for name, source in marks.items() if source == "target"] == ["vsum_drop"]
    assert marks["vnring"].endswith("bias.out")
    assert "targets in place of fits: summing-node drop" in text


def test_command_line_marks_targets_without_ring(figure_files, tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "bench_ready", lambda name: False)
    del figure_files["ring"]
    output = tmp_path / "fit.spice"
    assert run_main(figure_files, output) == 0
    text = output.read_text()
    assert re.search(r"^\.param fit_f_c0_b0\s*=\s*1\.4\s.*target$", text, re.M)
    assert re.search(r"^\.param fit_kp\s*=\s*2\s.*target$", text, re.M)
    assert "ring band lines, ring Kp" in text


@pytest.mark.parametrize("bench, text", [("ring", "f_b0_c0_ghz = 1.5\n"), ("cp", "iup_ua = forty\nidn_ua = 40\n"),
                                         ("bias", ""), ("mirror", "vnbias_v = 0.43\n")])
def test_command_line_fails_on_missing_or_garbled_output(figure_files, tmp_path, bench, text):
    figure_files[bench].write_text(text)
    output = tmp_path / "fit.spice"
    assert run_main(figure_files, output) == 1
    assert not output.exists()


def test_command_line_fails_on_missing_file(figure_files, tmp_path):
    figure_files["cp"] = tmp_path / "absent.out"
    assert run_main(figure_files, tmp_path / "fit.spice") == 1


# ----------------------------------------------------------------------------
# Stand-ins
# ----------------------------------------------------------------------------

@pytest.fixture
def fitted(tmp_path, monkeypatch):
    path = tmp_path / "behavioural_fit_tt.spice"
    path.write_text(fit.fit_text("tt", dict(fit.TARGETS, vnbias=0.43, rnbias=1e4, vsg_pbias=0.49, rpbias=1e4,
                                            vnring=0.43, rnring=600.0),
                                 {name: "target" for name in list(fit.TARGETS) + list(fit.UNITS)}))
    monkeypatch.setattr(fit, "fit_path", lambda corner: tmp_path / f"behavioural_fit_{corner}.spice")
    return path


def defined(text):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


@pytest.mark.parametrize("names", [["ring"], ["div2", "ring"], ["bias", "pfd", "cp", "bbpd"], ["outbuf"]])
def test_stand_ins_define_exactly_the_named_blocks(fitted, names):
    text = fit.stand_ins(names, "tt")
    assert sorted(defined(text)) == sorted(names)
    assert ".param fit_vbp" in text


def test_every_block_brings_the_kit_cells(fitted):
    assert sorted(defined(fit.stand_ins(fit.BLOCKS, "tt"))) == sorted(fit.BLOCKS + fit.KIT_CELLS)


def test_kit_cells_of_transistor_blocks_stay(fitted, monkeypatch):
    monkeypatch.setattr(fit, "kit_cells_used", lambda blocks: {"INVx2_ASAP7_75t_R"} if "pfd" in list(blocks) else set())
    text = fit.stand_ins(["ring", "kitcells"], "tt")
    assert sorted(defined(text)) == sorted(["ring"] + [cell for cell in fit.KIT_CELLS if cell != "INVx2_ASAP7_75t_R"])


def test_one_named_kit_cell(fitted):
    text = fit.stand_ins(["ring", "divcnt", "BUFx2_ASAP7_75t_R"], "tt")
    assert sorted(defined(text)) == sorted(["ring", "divcnt", "BUFx2_ASAP7_75t_R"])


def test_divider_stand_in_keeps_the_kit_output_stage(fitted):
    text = fit.stand_ins(["divcnt"], "tt")
    assert re.search(r"(?m)^X\S+\s+vss vdd pn vdd fb NAND2x1_ASAP7_75t_R", text)


def test_fit_values_are_numbers(fitted):
    values = fit.fit_values("tt")
    assert values["kp"] == pytest.approx(fit.TARGETS["kp"])
    assert values["vnring"] == pytest.approx(0.43)


def test_unknown_block_fails(fitted):
    with pytest.raises(fit.FitError, match="vco"):
        fit.stand_ins(["ring", "vco"], "tt")


def test_missing_or_foreign_fit_file_fails(fitted):
    fitted.unlink()
    with pytest.raises(fit.FitError, match="does not exist"):
        fit.stand_ins(["ring"], "tt")
    fitted.write_text(".param fit_vbp = 0.35\n")
    with pytest.raises(fit.FitError, match="not written"):
        fit.stand_ins(["ring"], "tt")


def test_fit_file_lacking_a_value_fails(fitted):
    fitted.write_text(re.sub(r"(?m)^\.param fit_kp .*\n", "", fitted.read_text()))
    with pytest.raises(fit.FitError, match="kp"):
        fit.stand_ins(["ring"], "tt")


def test_bench_waits_for_every_included_circuit(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches/ring.sp").write_text("ring bench\n.include ../circuits/ring.spice\n.include ../circuits/idac.spice\n")
    (tmp_path / "circuits/ring.spice").write_text("* ring\n")
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    assert not fit.bench_ready("ring")
    (tmp_path / "circuits/idac.spice").write_text("* idac\n")
    assert fit.bench_ready("ring")
    assert not fit.bench_ready("cp")


def test_bench_defaults_give_way_to_the_corner():
    bench = "cp bench\n.param vdd=0.7 rscale=1 cscale=1 wscale=1\n.param rload=5k\n.include ../circuits/cp.spice\n"
    text = fit.corner_deck(bench, "ss")
    corner = fit.spicerun.corners()["ss"]
    assert re.findall(r"(?m)^\.param vdd=(\S+)$", text) == [str(corner["vdd"])]
    assert ".param rload=5k" in text
    assert f".include {fit.ROOT}/circuits/cp.spice" in text
    assert text.startswith("cp bench\n")


def subckt_ports(text, name):
    """Port names of .subckt name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", joined)
    assert found, f"no .subckt {name}"
    return found[1].split()


def test_dac_instances_match_the_dac_ports():
    ports = subckt_ports((ROOT / "circuits/idac.spice").read_text(), "idac")
    assert ports[-9:-1] == [f"fine{index}" for index in range(7, -1, -1)]
    deck = fit.mirror_deck(True)
    for count in ("c0", "c2047"):
        line = next(line for line in deck.split("\n") if line.startswith(f"Xdac_{count}"))
        assert len(line.split()) == len(ports) + 2
        assert line.split()[-10:-2] == ["0"] * 8
    stand_in = subckt_ports((ROOT / "benches/behavioural.spice").read_text(), "idac")
    assert stand_in == ports


def test_pole_from_a_model_parameter_file(monkeypatch):
    monkeypatch.setattr(fit.modelparams, "check", lambda values: None)
    assert fit.fit_pole("kp_hz_per_v 2.0e9\nkp_pole_hz 1.55e9\n", "model.params") == {"kp_pole": 1.55e9}


def test_pole_missing_or_out_of_range_fails(monkeypatch):
    monkeypatch.setattr(fit.modelparams, "check", lambda values: None)
    with pytest.raises(fit.FitError, match="no kp_pole_hz"):
        fit.fit_pole("kp_hz_per_v 2.0e9\n", "model.params")
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_pole("kp_pole_hz 1.55e3\n", "model.params")
    with pytest.raises(fit.FitError, match="not a number"):
        fit.fit_pole("kp_pole_hz fast\n", "model.params")


def test_unknown_corner_ends_in_one_line():
    with pytest.raises(SystemExit) as stop:
        fit.main(["--corner", "nokit"])
    assert stop.value.code == "spicerun: no corner nokit; there are tt, ss, ff"
