#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_plot.py   lock transient of a loop run
# ----------------------------------------------------------------------------
"""Plot the lock transient of one loop run from its waveform file.

Generates the lock transient PNG in doc/ from the wave.dat that benches/loop.py
leaves in a run's main folder: the fb-to-ref offset of every reference cycle,
vprop, and the DAC's nominal value read back from the code and fine pins.

    python3 benches/loop_plot.py build/loop/tt/settling/main/wave.dat doc/lock_transient_tt.png --title "..."
"""

import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nukmeasure import edges  # noqa: E402


def series(wave, vdd):
    ref = edges.rising_edges(wave.time, wave["v(refb)"], vdd / 2)
    fb = edges.rising_edges(wave.time, wave["v(fb)"], vdd / 2)
    times, counts, offsets = edges.pair_edges(ref, fb, ref[0], wave.time[-1])
    # nominal DAC value: the coarse code plus the fine units that are on
    code = sum(2 ** index * (wave[f"v(code{index})"] > vdd / 2) for index in range(11))
    code = code + sum(wave[f"v(fine{index})"] > vdd / 2 for index in range(8))
    return times, offsets, counts, code


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("wave")
    parser.add_argument("output")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="lock transient")
    args = parser.parse_args()

    try:
        wave = edges.read_waveform(Path(args.wave))
        times, offsets, counts, code = series(wave, args.vdd)
    except edges.MeasureError as error:
        sys.exit(f"loop_plot: {error}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)
    axes[0].plot(times * 1e9, offsets * 1e12, ".-", markersize=3)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("fb - ref (ps)")
    axes[1].plot(wave.time * 1e9, wave["v(xcore.vprop)"] * 1e3, linewidth=0.6)
    axes[1].set_ylabel("vprop (mV)")
    # the logic drives code 0 at the first time point, before its outputs reach the presets
    shown = wave.time > 1e-9
    axes[2].plot(wave.time[shown] * 1e9, code[shown], linewidth=0.6)
    axes[2].set_ylabel("DAC value (code + units)")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(textwrap.fill(args.title, 80), fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"loop_plot: wrote {args.output}")


if __name__ == "__main__":
    main()
