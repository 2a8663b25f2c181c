#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ring_curves.py   ring tuning curves from the ring bench
# ----------------------------------------------------------------------------
"""Plot the ring's tuning curves from the figures that the ring bench prints.

Generates doc/ring_tuning_tt.png from the lines f_b<band>_c<code>_ghz = value
of one run of benches/ring.sp, read from its log or from spicerun's output.
Every one of the 32 points must be present and numeric, and each band must
rise with the DAC code, or the script stops with an error.

    python3 -m nukmeasure.spicerun benches/ring.sp --corner tt --dir RUN > ring_tt.txt
    python3 benches/ring_curves.py ring_tt.txt doc/ring_tuning_tt.png
    python3 benches/ring_curves.py --test
"""

import argparse
import math
import re
import sys
import tempfile
import textwrap
from pathlib import Path

BANDS = 16
CODES = (0, 2047)
POINT = re.compile(r"^\s*f_b(\d+)_c(\d+)_ghz\s*=\s*(\S+)", re.M)
FIGURE = re.compile(r"^\s*(fmin_ghz|fmax_ghz|overlap_pct|kp_ghz_per_v)\s*=\s*(\S+)", re.M)


class CurveError(Exception):
    pass


def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise CurveError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise CurveError(f"{name} is not finite: {text!r}")
    return value


def read_points(text):
    """Return {(band, code): GHz} with every band at both codes."""
    points = {}
    for band, code, value in POINT.findall(text):
        key = (int(band), int(code))
        points[key] = number(value, f"f_b{band}_c{code}_ghz")
    missing = [f"f_b{b}_c{c}_ghz" for b in range(BANDS) for c in CODES if (b, c) not in points]
    if missing:
        raise CurveError(f"missing {len(missing)} points, first {missing[0]}")
    for band in range(BANDS):
        low, high = points[(band, 0)], points[(band, 2047)]
        if not 0 < low < high:
            raise CurveError(f"band {band} does not rise with the code: {low} GHz at 0, {high} GHz at 2047")
    return points


def read_figures(text):
    return {name: number(value, name) for name, value in FIGURE.findall(text)}


def least_overlap(points):
    """Least overlap of adjacent bands in percent of the wider band, and the lower band of that pair."""
    worst = None
    for band in range(BANDS - 1):
        width = max(points[(band, 2047)] - points[(band, 0)], points[(band + 1, 2047)] - points[(band + 1, 0)])
        share = 100 * (points[(band, 2047)] - points[(band + 1, 0)]) / width
        if worst is None or share < worst[0]:
            worst = (share, band)
    return worst


def plot(points, figures, title, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bands = list(range(BANDS))
    low = [points[(b, 0)] for b in bands]
    high = [points[(b, 2047)] for b in bands]
    figure, axes = plt.subplots(figsize=(7.0, 4.2), dpi=120)
    axes.vlines(bands, low, high, colors="0.75", linewidth=6, label="DAC range of a band")
    axes.plot(bands, low, "o-", color="tab:blue", markersize=4, label="code 0")
    axes.plot(bands, high, "s-", color="tab:red", markersize=4, label="code 2047")
    for edge in (2.0, 4.0):
        axes.axhline(edge, color="0.4", linestyle=":", linewidth=1)
    share, band = least_overlap(points)
    note = f"least overlap {share:.0f} % (bands {band} and {band + 1})"
    if "kp_ghz_per_v" in figures:
        note += f", Kp {figures['kp_ghz_per_v']:.2f} GHz/V at band 8"
    axes.set_title(f"{textwrap.fill(title, 80)}\n{note}", fontsize=10)
    axes.set_xlabel("band")
    axes.set_ylabel("frequency at osc (GHz)")
    axes.set_xticks(bands)
    axes.grid(True, color="0.9")
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def self_test():
    def text_for(points):
        return "\n".join(f"f_b{b}_c{c}_ghz         =  {points[(b, c)]:.6e}" for b, c in sorted(points))

    known = {(b, c): 1.0 + 0.25 * b + (0.3 if c else -0.3) for b in range(BANDS) for c in CODES}
    parsed = read_points("noise line\n" + text_for(known) + "\nfmin_ghz = 7.0e-01\n")
    assert all(abs(parsed[key] - known[key]) < 1e-6 for key in known), "parsed values differ"
    share, band = least_overlap(parsed)
    assert abs(share - 100 * (0.6 - 0.25) / 0.6) < 1e-6, share

    narrow = dict(known)
    narrow[(5, 2047)] = known[(5, 2047)] - 0.2
    assert least_overlap(narrow)[1] == 5, "worst pair not found below"
    narrow = dict(known)
    narrow[(9, 0)] = known[(9, 0)] + 0.25
    assert least_overlap(narrow)[1] == 8, "worst pair not found above"
    share, band = least_overlap({**known, (3, 2047): known[(3, 2047)] + 0.6})
    assert band == 2 and abs(share - 100 * 0.35 / 1.2) < 1e-6, "share not taken of the wider band"

    for broken, why in ((text_for({k: v for k, v in known.items() if k != (7, 2047)}), "missing point"),
                        (text_for(known).replace("f_b3_c0_ghz         =  1.", "f_b3_c0_ghz         =  x."), "garbled"),
                        (text_for({**known, (4, 0): known[(4, 2047)], (4, 2047): known[(4, 0)]}), "swapped codes"),
                        ("", "empty")):
        try:
            read_points(broken)
        except CurveError:
            continue
        raise AssertionError(f"{why} input was accepted")

    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder, "curves.png")
        plot(parsed, {"kp_ghz_per_v": 2.0}, "test", output)
        assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", "no PNG written"
    print("ring_curves: self-test passed")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("log", nargs="?", help="printed figures of one ring bench run")
    parser.add_argument("output", nargs="?", default="doc/ring_tuning_tt.png")
    parser.add_argument("--title", default="ring tuning curves, tt (0.70 V, 25 C), vprop at vbp")
    parser.add_argument("--test", action="store_true", help="run the self-test and exit")
    args = parser.parse_args()
    if args.test:
        self_test()
        return
    if not args.log:
        parser.error("a log of the ring bench is needed")
    try:
        text = Path(args.log).read_text()
        points = read_points(text)
        plot(points, read_figures(text), args.title, args.output)
    except (OSError, CurveError) as error:
        sys.exit(f"ring_curves: {error}")
    print(f"ring_curves: {args.output}")


if __name__ == "__main__":
    main()
