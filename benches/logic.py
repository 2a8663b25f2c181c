#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   logic bench around the model and the reset test
# ----------------------------------------------------------------------------
"""Build and run the loop bench (Verilator and Icarus) and the Icarus reset test."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS_DIR = ROOT / "model/params"
BENCH = ROOT / "rtl/tb/nukcore_loop_bench.sv"
RESET_TEST = ROOT / "rtl/tb/nukcore_reset_test.sv"

# The model's own testbench, which the loop bench replaces
MODEL_TESTBENCH = "nukcore_model_tb.sv"

BUILD_TIMEOUT = 300
RUN_TIMEOUT = 600


class BenchError(Exception):
    """A build, a run or a log that gives no figure."""


class Parser(argparse.ArgumentParser):
    """Argument errors in one line, like every other refusal of the bench."""

    def error(self, message):
        sys.exit(f"logic: {message}")


def known_corners():
    """Corners with a committed model parameter file."""
    return sorted(path.stem for path in PARAMS_DIR.glob("*.params"))


def parameter_file(corner, given):
    """The parameter file of a known corner, or the file given instead."""
    if given:
        return Path(given).resolve()
    corners = known_corners()
    if corner not in corners:
        raise BenchError(f"unknown corner {corner!r}, known: {' '.join(corners) or 'none'}")
    return PARAMS_DIR / f"{corner}.params"


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------
def figure(text, name):
    """The whole number printed once as 'name = N'."""
    values = []
    for line in text.splitlines():
        if line.split("=")[0].strip() != name:
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"garbled line {line.strip()!r}")
        values.append(int(match.group(1)))
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"'{name}' printed {len(values)} times")
    return values[0]


def bench_result(text):
    """Failure count and failed check names of a loop bench log.

    The count must agree with the FAIL lines, so that a log cut short or
    mixed up cannot pass.
    """
    failures = figure(text, "failures")
    checks = figure(text, "checks")
    names = [line.split()[1] for line in text.splitlines() if re.match(r"FAIL\s+\S", line)]
    passes = [line for line in text.splitlines() if re.match(r"pass\s+\S", line)]
    if len(names) != failures:
        raise BenchError(f"failures = {failures} but {len(names)} FAIL lines")
    if len(names) + len(passes) != checks:
        raise BenchError(f"checks = {checks} but {len(names) + len(passes)} check lines")
    if checks == 0:
        raise BenchError("no check ran")
    return failures, names


def worst(results):
    """The larger failure count of the runs."""
    if not results:
        raise BenchError("no bench run")
    return max(failures for failures, _ in results)


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------
def make_list(makefile, variable):
    """File names of an 'X := $(addprefix DIR/,a.sv b.sv ...)' assignment."""
    text = makefile.read_text().replace("\\\n", " ")
    match = re.search(rf"^{variable}\s*:=\s*\$\(addprefix [^,]+,([^)]*)\)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"no {variable} list in {makefile}")
    return match.group(1).split()


def sources():
    rtl = [ROOT / "rtl" / name for name in make_list(ROOT / "rtl/rtl.mk", "RTL_SOURCES")]
    model = [ROOT / "model" / name for name in make_list(ROOT / "model/model.mk", "MODEL_SOURCES")
             if name != MODEL_TESTBENCH]
    missing = [str(path) for path in rtl + model if not path.is_file()]
    if missing:
        raise BenchError(f"missing sources: {' '.join(missing)}")
    return [str(path) for path in rtl], [str(path) for path in model]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(command, log, timeout, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} passed its {timeout} s limit, see {log}") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-15:])
        raise BenchError(f"{' '.join(command[:2])} exited with {done.returncode}, see {log}\n{tail}")
    return done.stdout


def loop_verilator(folder, rtl, model, params):
    build = folder / "verilator"
    build.mkdir(parents=True, exist_ok=True)
    run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-Wno-WAITCONST", "--Mdir", str(build),
         "-o", "nukcore_loop_bench", "--top-module", "nukcore_loop_bench", *rtl, *model, str(BENCH)],
        folder / "verilator_build.log", BUILD_TIMEOUT, folder)
    return run([str(build / "nukcore_loop_bench"), "+verilator+quiet", f"+params={params}"],
               folder / "loop_verilator.log", RUN_TIMEOUT, folder)


def loop_icarus(folder, rtl, model, params):
    binary = folder / "nukcore_loop_bench.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), "-s", "nukcore_loop_bench", *rtl, *model, str(BENCH)],
        folder / "icarus_build.log", BUILD_TIMEOUT, folder)
    return run(["vvp", "-n", str(binary), f"+params={params}"], folder / "loop_icarus.log", RUN_TIMEOUT, folder)


def reset_icarus(folder, rtl):
    binary = folder / "nukcore_reset_test.vvp"
    run(["iverilog", "-g2012", "-o", str(binary), "-s", "nukcore_reset_test", *rtl, str(RESET_TEST)],
        folder / "reset_build.log", BUILD_TIMEOUT, folder)
    return run(["vvp", "-n", str(binary)], folder / "reset_test.log", RUN_TIMEOUT, folder)


def main():
    parser = Parser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default build/logic, or $SIGNOFF_DIR)")
    parser.add_argument("--corner", default="tt", help="corner of the committed model parameters (tt)")
    parser.add_argument("--params", help="model parameter file instead of the corner's")
    args = parser.parse_args()

    try:
        params = parameter_file(args.corner, args.params)
    except BenchError as error:
        sys.exit(f"logic: {error}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()

    try:
        if not params.is_file():
            raise BenchError(f"no model parameter file {params}")
        rtl, model = sources()
        with ThreadPoolExecutor(max_workers=2) as pool:
            verilator = pool.submit(loop_verilator, folder, rtl, model, params)
            icarus = pool.submit(loop_icarus, folder, rtl, model, params)
            runs = {"verilator": bench_result(verilator.result()), "icarus": bench_result(icarus.result())}
        unknown = figure(reset_icarus(folder, rtl), "unknown_outputs")
    except BenchError as error:
        sys.exit(f"logic: {error}")

    failures = worst(list(runs.values()))
    for simulator, (count, failed) in runs.items():
        for name in failed:
            print(f"logic: {simulator} failed {name}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"failures = {failures}")
    print(f"failures_verilator = {runs['verilator'][0]}")
    print(f"failures_icarus = {runs['icarus'][0]}")
    print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    main()
