#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_temp.py   ring drift at the lock code, every corner
# ----------------------------------------------------------------------------
"""Run benches/ring_temp.sp at each corner's lock band and code and print the drift.

The band and code come from benches/loop_presets.toml. Its codes are nominal DAC
values with four fine units on, and the deck holds four fine units on as well,
so the deck's coarse code is the preset less four.
"""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nukmeasure import spicerun  # noqa: E402

DECK       = ROOT / "benches/ring_temp.sp"
PRESETS    = ROOT / "benches/loop_presets.toml"
FINE_ON    = 4
CORNERS    = ("tt", "ss", "ff")
FREQUENCY  = ("f_m40_ghz", "f_25_ghz", "f_125_ghz")
CURRENT    = ("iring_m40_ua", "iring_25_ua", "iring_125_ua")


def lock_point(name):
    presets = tomllib.loads(PRESETS.read_text())
    spicerun.known_corner(name, presets)
    entry = presets[name]
    return int(entry["band"]), int(entry["code"]) - FINE_ON


def drift(values):
    """ppm/K over -40 to 125 C, -40 to 25 C and 25 to 125 C, each against the 25 C value."""
    cold, room, hot = values
    return (1e6 * (hot - cold) / (165 * room), 1e6 * (room - cold) / (65 * room), 1e6 * (hot - room) / (100 * room))


def run_corner(name, deck, folder, minutes):
    band, code = lock_point(name)
    text = spicerun.build_deck(deck, name, {"band": band, "code": code})
    log, bad = spicerun.run(text, Path(folder) / name, minutes, stop_on_failure=False)
    if bad:
        raise SystemExit(f"ring_temp: {name} failed in {Path(folder) / name}: {bad[:2]}")
    if log.count("Doing analysis at TEMP") < 3:
        raise SystemExit(f"ring_temp: {name} ran fewer than three temperatures")
    try:
        found = spicerun.figures(log, FREQUENCY + CURRENT)
    except ValueError as error:
        raise SystemExit(f"ring_temp: {name}: {error}")
    frequency = [found[key] for key in FREQUENCY]
    current = [found[key] for key in CURRENT]
    if min(frequency) <= 0 or min(current) <= 0:
        raise SystemExit(f"ring_temp: {name} printed a frequency or current at or below zero")
    cpu = float((Path(folder) / name / "cpu_s.txt").read_text())
    return name, band, code, frequency, current, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="one corner a flag, every corner if none")
    parser.add_argument("--dir", default=str(ROOT / "build/ring_temp"), help="run folder, one subfolder a corner")
    parser.add_argument("--deck", default=str(DECK))
    parser.add_argument("--jobs", type=int, default=1, help="simultaneous ngspice runs")
    parser.add_argument("--minutes", type=float, default=20)
    args = parser.parse_args()
    names = args.corner or list(CORNERS)
    for name in names:
        lock_point(name)
    if not Path(args.deck).is_file():
        sys.exit(f"ring_temp: no deck {args.deck}")

    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        results = list(pool.map(lambda name: run_corner(name, args.deck, args.dir, args.minutes), names))

    print("corner band code   f_m40_ghz  f_25_ghz  f_125_ghz  drift_ppm_per_k  cold_ppm_per_k  hot_ppm_per_k"
          "  iring_ppm_per_k  cpu_s")
    for name, band, code, frequency, current, cpu in results:
        total, cold, hot = drift(frequency)
        print(f"{name:6s} {band:4d} {code:4d}  {frequency[0]:9.4f} {frequency[1]:9.4f} {frequency[2]:10.4f}"
              f"  {total:15.1f} {cold:15.1f} {hot:14.1f} {drift(current)[0]:16.1f} {cpu:6.0f}")


if __name__ == "__main__":
    main()
