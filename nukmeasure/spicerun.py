#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spicerun.py   one ngspice deck at one corner
# ----------------------------------------------------------------------------
"""Run a bench deck at a corner of the locked limits, as signoff would.

The deck's own model include is dropped and the corner's header is put in front:
models, temperature, vdd and the corner's rscale, cscale and wscale. The kit cells
come from build/kit/cells.spice. The run fails on any ngspice error or abort,
because ASAP7 can leave ngspice with exit code 0 after a time-step abort.
"""

import argparse
import math
import os
import re
import signal
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/nukcoreclock.limits.toml"
KIT_CELLS = ROOT / "build/kit/cells.spice"
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|^Undefined parameter|Unable to open input file|doAnalyses: .*failed", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$", re.I)


def corners():
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


def known_corner(name, known=None):
    """The corner's entry of the locked limits; any other name, or one outside known, ends the run with one line."""
    table = corners()
    names = [key for key in table if known is None or key in known]
    if name not in names:
        sys.exit(f"spicerun: no corner {name}; there are {', '.join(names)}")
    return table[name]


def corner_values(name, extra=None):
    entry = known_corner(name)
    return entry, dict(entry.get("params", {})) | dict(extra or {})


def header(name, extra=None, temp=None):
    """The lines that set a corner, as signoff's header does. temp replaces the corner's own."""
    corner, params = corner_values(name, extra)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {root}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             f".temp {corner['temp'] if temp is None else temp}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def trailer(name, extra=None):
    """The corner's parameters again, after the deck's own defaults, since the last .param wins."""
    corner, params = corner_values(name, extra)
    return "\n".join([f".param vdd={corner['vdd']}"] + [f".param {key}={value}" for key, value in params.items()]) + "\n"


def spiceinit(folder):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
            f"osdi {root}/asap7/models/osdi/bsimcmg.osdi", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
    Path(folder, ".spiceinit").write_text("\n".join(text) + "\n")


def strip_models(text):
    return "\n".join(line for line in text.split("\n") if not re.match(r"(?i)^\s*\.(inc\w*|lib)\s.*asap7/models/", line))


def run(deck_text, folder, minutes=30, stop_on_failure=True):
    """Write and run a deck in folder; return the log. Exits non-zero on any error, or
    returns (log, failures) when stop_on_failure is false."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OPENBLAS_NUM_THREADS="1")

    # waited for by wait4, so that this run's own CPU time is known when runs overlap
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(minutes * 60, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
    returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_s.txt").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    if returncode == -signal.SIGKILL:
        sys.exit(f"spicerun: ngspice ran past {minutes} minutes in {folder}")
    log = (folder / "run.log").read_text(errors="replace")
    bad = failures(log, returncode)
    if not stop_on_failure:
        return log, bad
    if bad:
        sys.exit(f"spicerun: ngspice failed in {folder}: {bad[:2]}")
    return log


def failures(log, returncode):
    """What makes a run worthless: a non-zero exit, or an error or abort in the log even at exit 0."""
    found = [match.group(0).strip() for match in ERRORS.finditer(log)]
    return found + [f"exit code {returncode}"] * (returncode != 0)


def absolute_includes(text, folder):
    """Relative .include paths are taken from the deck's own folder, not the run folder."""
    def resolve(match):
        name = match.group(2)
        if os.path.isabs(name):
            return match.group(0)
        return f"{match.group(1)}{(Path(folder) / name).resolve()}"
    return re.sub(r"""(?im)^(\s*\.inc\w*\s+['"]?)([^'"\s]+)""", resolve, text)


def build_deck(path, corner, extra=None, temp=None):
    path = Path(path).resolve()
    text = path.read_text()
    title, _, body = text.partition("\n")
    body = absolute_includes(body.replace("$ROOT", str(ROOT)), path.parent)
    body = re.sub(r"(?im)^\s*\.end\s*$", "", strip_models(body))
    kit = f".include {KIT_CELLS}\n" if KIT_CELLS.exists() else ""
    return f"{title}\n{header(corner, extra, temp)}{kit}{body}\n{trailer(corner, extra)}.end\n"


def figures(log, names=None):
    """The "name = number" lines of a log as a dict; with names, every one must be there exactly once."""
    found = {}
    for line in log.split("\n"):
        match = FIGURE.match(line)
        if match and "bytes" not in line:
            if names is not None and match.group(1) in found and match.group(1) in names:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    if names is not None:
        missing = [name for name in names if name not in found]
        if missing:
            raise ValueError(f"no figure {', '.join(missing)} in the log")
        bad = [name for name in names if not math.isfinite(found[name])]
        if bad:
            raise ValueError(f"figure {', '.join(bad)} is not finite")
    return found


def parameter(item):
    name, equals, value = item.partition("=")
    if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name) or not value:
        raise argparse.ArgumentTypeError(f"{item!r} is not NAME=VALUE")
    return name, value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True, help="run folder, one a worker")
    parser.add_argument("--param", action="append", default=[], type=parameter, help="NAME=VALUE after the corner's")
    parser.add_argument("--temp", type=float, help="temperature in degrees C in place of the corner's")
    parser.add_argument("--minutes", type=float, default=30)
    args = parser.parse_args()
    known_corner(args.corner)
    if not Path(args.deck).is_file():
        sys.exit(f"spicerun: no deck {args.deck}")
    log = run(build_deck(args.deck, args.corner, dict(args.param), args.temp), args.dir, args.minutes)
    for line in log.split("\n"):
        if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.]", line) and "bytes" not in line:
            print(line.strip())


if __name__ == "__main__":
    main()
