#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_plot.py   cold start of the real-number model
# ----------------------------------------------------------------------------
"""Plot a model run from reset release through lock from its trace file.

Generates the cold-start PNG in doc/ from the trace that the model testbench
writes with +trace=FILE, one line a reference cycle under a '#' header that
names the columns.

    python3 benches/model_plot.py RUN/model/tt/runs/lock_m8_r0_quiet/trace.txt doc/model_start_tt.png --title "..."
"""

import argparse
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nukmeasure import modeltrace  # noqa: E402
from nukmeasure.modeltrace import TraceError  # noqa: E402

COLUMNS = ("time_ns", "ring_mhz", "band", "code", "level", "state", "lock", "en")

# sequencer states (nukcore_map) grouped into the steps of a start
STEPS = (("bias", (2,)), ("search", (3, 4)), ("trim", (5, 6)), ("approximation", (7, 12)), ("acquisition", (8,)),
         ("lock", (9,)))


def read_trace(path):
    """{column: values} of the columns that the plot needs, at least two cycles."""
    data = modeltrace.read_trace(path, COLUMNS)
    if len(data["time_ns"]) < 2:
        raise TraceError(f"{path}: fewer than two cycles")
    return {name: list(values) for name, values in data.items()}


def step_spans(time_us, states):
    """(step, first, last time) of each run of cycles in one step of the start."""
    step_of = {state: name for name, members in STEPS for state in members}
    spans = []
    for time, state in zip(time_us, states):
        name = step_of.get(int(state))
        if spans and spans[-1][0] == name:
            spans[-1][2] = time
        else:
            spans.append([name, time, time])
    return [tuple(span) for span in spans if span[0] is not None]


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("trace")
    parser.add_argument("output")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    try:
        data = read_trace(args.trace)
    except TraceError as error:
        sys.exit(f"model_plot: {error}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = [value / 1000 for value in data["time_ns"]]
    spans = step_spans(time_us, data["state"])
    figure, axes = plt.subplots(4, 1, figsize=(7, 7.5), sharex=True)
    axes[0].plot(time_us, [value / 1000 for value in data["ring_mhz"]], linewidth=0.7)
    axes[0].set_ylabel("ring (GHz)")
    axes[1].step(time_us, data["band"], where="post", linewidth=0.8)
    axes[1].set_ylabel("band")
    axes[2].plot(time_us, data["code"], linewidth=0.5, label="DAC code")
    axes[2].plot(time_us, data["level"], linewidth=0.8, label="integral level")
    axes[2].set_ylabel("DAC (LSB)")
    axes[2].legend(fontsize=7, loc="lower right")
    axes[3].step(time_us, data["lock"], where="post", linewidth=0.8, label="lock")
    axes[3].step(time_us, [0.5 * value for value in data["en"]], where="post", linewidth=0.8, label="en (x0.5)")
    axes[3].set_ylabel("flags")
    axes[3].set_ylim(-0.1, 1.1)
    axes[3].legend(fontsize=7, loc="upper left")
    axes[3].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        for index, (name, begin, end) in enumerate(spans):
            axis.axvspan(begin, end, color="0.93" if index % 2 else "0.85", zorder=0)
    locked = [begin for name, begin, _ in spans if name == "lock"]
    shown = locked[0] + 1.0 if locked else time_us[-1]
    axes[0].set_xlim(0, shown)
    for name, begin, end in spans:
        end = min(end, shown)
        axes[0].text((begin + end) / 2, 0.03, name, transform=axes[0].get_xaxis_transform(), fontsize=6,
                     ha="center", rotation=90 if end - begin < 0.4 else 0)
    axes[0].set_title(textwrap.fill(args.title, 80), fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    print(f"model_plot: wrote {args.output}")


if __name__ == "__main__":
    main()
