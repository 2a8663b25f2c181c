# ----------------------------------------------------------------------------
# test_logic_bench.py   log parsing of the logic bench
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parent.parent

LOG = """\
FAIL  lock_n16                         lock -1 ns after the start, band 10 code 1056 icp 9
pass  register_divide_n16              DIVIDE 07
pass  trim_ss_n16                      icp 12 from a count difference of 11, crossover 4.17 MHz
FAIL  slip_setup                       no lock 20000 ns after the start, the case did not run
pass  no_unknown_outputs               outputs unknown in 0 cycles after the first release
checks = 5
failures = 2
- rtl/tb/nukcore_loop_bench.sv:869: Verilog $finish
"""

CLEAN = """\
pass  lock_n16                         lock 2400 ns after the start
pass  no_unknown_outputs               outputs unknown in 0 cycles after the first release
checks = 2
failures = 0
"""


def test_known_log():
    assert logic.bench_result(LOG) == (2, ["lock_n16", "slip_setup"])
    assert logic.bench_result(CLEAN) == (0, [])


def test_reset_figure():
    text = "unknown after release: product en\nunknown_outputs = 3\nrtl/tb/x.sv:1: $finish called\n"
    assert logic.figure(text, "unknown_outputs") == 3


@pytest.mark.parametrize("cut", ["failures = 2\n", "checks = 5\n"])
def test_missing_line_fails(cut):
    with pytest.raises(logic.BenchError):
        logic.bench_result(LOG.replace(cut, ""))


def test_missing_reset_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.figure("unknown after release: product en\n", "unknown_outputs")


@pytest.mark.parametrize("line", ["failures = two", "failures = -1", "failures = 2.0", "failures=2 x"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.BenchError):
        logic.bench_result(LOG.replace("failures = 2", line))


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.figure("unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs")


def test_count_must_match_fail_lines():
    with pytest.raises(logic.BenchError):
        logic.bench_result(LOG.replace("failures = 2", "failures = 1"))
    with pytest.raises(logic.BenchError):
        logic.bench_result(LOG.replace("FAIL  slip_setup", "pass  slip_setup"))


def test_no_check_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_result("checks = 0\nfailures = 0\n")


def test_worst_in_both_orders():
    fewer = (1, ["lock_n16"])
    more = (3, ["lock_n16", "lock_n8", "slip_setup"])
    assert logic.worst([fewer, more]) == 3
    assert logic.worst([more, fewer]) == 3
    with pytest.raises(logic.BenchError):
        logic.worst([])


def test_source_lists_come_from_the_makefiles():
    rtl, model = logic.sources()
    assert any(path.endswith("rtl/nukcore_logic.sv") for path in rtl)
    assert any(path.endswith("model/nukcore_model_ring.sv") for path in model)
    assert any(path.endswith("model/nukcore_model.sv") for path in model)
    assert not any(path.endswith("nukcore_model_tb.sv") for path in model)


def test_missing_parameter_file_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "--dir", str(tmp_path),
                           "--params", str(tmp_path / "absent.params")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "no model parameter file" in done.stderr
    assert "failures =" not in done.stdout


def test_unknown_corner_exits_with_one_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "--dir", str(tmp_path), "--corner", "nokit"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stderr.strip().splitlines() == ["logic: unknown corner 'nokit', known: tt"]
    assert "failures =" not in done.stdout
    assert not any(tmp_path.iterdir())


def test_unknown_option_exits_with_one_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "--dir", str(tmp_path), "--cornr", "tt"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert len(done.stderr.strip().splitlines()) == 1
    assert done.stderr.startswith("logic: ")


def test_known_corner_names_its_file():
    assert logic.parameter_file("tt", None) == ROOT / "model/params/tt.params"
    with pytest.raises(logic.BenchError):
        logic.parameter_file("nokit", None)


@pytest.mark.parametrize("setting", ["COSIM_BAND=16", "COSIM_M=2", "COSIM_CODE=12x", "COSIM_GEAR="])
def test_cosim_preset_out_of_range_is_refused(tmp_path, setting):
    done = subprocess.run(["make", "-s", "-f", str(ROOT / "rtl/rtl.mk"), "cosim", f"COSIM_DIR={tmp_path}", setting],
                          capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert done.returncode != 0
    name = setting.split("=")[0]
    assert f"rtl.mk: {name} must be a whole number" in done.stdout
    assert not (tmp_path / "nukcore_cosim.presets").exists()
