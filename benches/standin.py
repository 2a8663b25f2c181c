#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standin.py   oscillator stand-in against the exact phase integral
# ----------------------------------------------------------------------------
"""Kick the ring's stand-in through its idac port and compare every fb edge with
the edge of the exactly integrated frequency.

The ring, div2 and divcnt stand-ins run at a corner with the corner's fitted
values, vprop at fit_vbp and M = 8. A DC current at the idac port puts the ring at
4.0 GHz, and pulses of current add 0.4 GHz for 100 ps every 4 ns. The fb edges
before the first kick give the constant delay of divcnt's kit cells. The edge of
divcnt's fb_q, ahead of those cells, is measured the same way and printed beside it.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import MAX_STEP, options, transient  # noqa: E402
from nukmeasure import behavioural_fit, phasecheck, spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_NOMINAL     = 4.0e9
M_VALUE       = 8
RATIO         = 2 * M_VALUE
T_FB          = RATIO / F_NOMINAL
BANDS         = {"tt": 9, "ss": 15, "ff": 5}
KICK_EXCESS   = 0.4e9
KICK_WIDTH    = 100e-12     # at half height
KICK_RAMP     = 5e-12
KICK_PERIOD   = 4e-9
KICK_COUNT    = 26
FIRST_KICK    = 15.9e-9     # the kicks walk through the fb edge at 16 ns, 10 ps a kick
TAIL          = 5e-9
TOLERANCE     = 0.1e-12
COLUMNS       = {"fb": "v(fb)", "fb_q": "v(xdivcnt.fb_q)"}
SAVED         = [*COLUMNS.values(), "v(osc)"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def dc_current(fit, band):
    """Current out of the idac port that puts ctl at F_NOMINAL, and the current a Hz above it."""
    low, high = fit[f"f_c0_b{band}"] * 1e9, fit[f"f_c2047_b{band}"] * 1e9
    if not low <= F_NOMINAL <= high:
        raise phasecheck.PhaseCheckError(f"band {band} spans {low / 1e9:g} to {high / 1e9:g} GHz, "
                                         f"not {F_NOMINAL / 1e9:g} GHz")
    span = fit["idac_c2047"] - fit["idac_c0"]
    return fit["idac_c0"] + (F_NOMINAL - low) / (high - low) * span, span / (high - low)


def idac_source(kicks, current, per_hertz):
    points = [(0.0, current)]
    for kick in kicks:
        points += [(time, current + excess * per_hertz) for time, excess in kick.corners()]
    values = " ".join(f"{time:.12e} {value:.12e}" for time, value in points)
    return f"Iload     idac 0  pwl({values})"


def deck(folder, corner, band, kicks, stop, step):
    fit = behavioural_fit.fit_values(corner)
    current, per_hertz = dc_current(fit, band)
    header = folder / "header.spice"
    header.write_text(spicerun.header(corner))
    stand_ins = folder / "stand_ins.spice"
    stand_ins.write_text(behavioural_fit.stand_ins(["ring", "div2", "divcnt"], corner))
    if not spicerun.KIT_CELLS.is_file():
        raise phasecheck.PhaseCheckError(f"{spicerun.KIT_CELLS} does not exist; run make kit")

    # band and m pins tied to the rails
    band_pins = " ".join("vdd" if band >> bit & 1 else "0" for bit in (3, 2, 1, 0))
    m_pins = " ".join("vdd" if (M_VALUE - 1) >> bit & 1 else "0" for bit in (2, 1, 0))
    return f"""* excess-phase ring stand-in under frequency kicks
.include {header}
.include {stand_ins}
.include {spicerun.KIT_CELLS}
{options(True)}

Vdd       vdd     0  {{vdd}}
Vprop     vprop   0  {{fit_vbp}}
{idac_source(kicks, current, per_hertz)}
Xring     vdd 0 0 0 {band_pins} idac vprop osc ring
Xdiv2     vdd 0 osc q qb div2
Xdivcnt   vdd 0 q {m_pins} fb divcnt

{transient(stop, SAVED, step)}
.end
"""


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(folder, corner, band, kick_count, step):
    """Figures of one run: name -> (paired edges, errors, delay) for fb and fb_q, and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kicks = phasecheck.kick_train(FIRST_KICK, KICK_PERIOD, kick_count, KICK_WIDTH, KICK_RAMP, KICK_EXCESS)
    stop = FIRST_KICK + kick_count * KICK_PERIOD + TAIL
    spicerun.run(deck(folder, corner, band, kicks, stop, step), folder, minutes=20)
    cpu = float((folder / "cpu_s.txt").read_text())

    vdd = spicerun.corners()[corner]["vdd"]
    exact = phasecheck.exact_edges(F_NOMINAL, RATIO, kicks, stop - T_FB / 2)
    figures = {}
    for name, column in COLUMNS.items():
        measured = phasecheck.measured_edges(folder / "wave.dat", column, vdd / 2)
        errors, delay = phasecheck.fb_errors(measured, exact, FIRST_KICK, T_FB)
        figures[name] = (phasecheck.pair_edges(measured, exact, T_FB), errors, delay)
    return figures, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, help="ring band (default: the corner's band at 4.0 GHz)")
    parser.add_argument("--kicks", type=int, default=KICK_COUNT)
    parser.add_argument("--step", type=float, default=MAX_STEP * 1e12, help="step limit in ps")
    parser.add_argument("--compare", type=float, metavar="STEP", help="second run at this step limit in ps")
    parser.add_argument("--dir", help="run folder (default build/standin/CORNER)")
    args = parser.parse_args(argv)
    spicerun.known_corner(args.corner, BANDS)
    band = BANDS[args.corner] if args.band is None else args.band
    folder = Path(args.dir or ROOT / "build/standin" / args.corner)

    try:
        steps = [args.step] + ([args.compare] if args.compare is not None else [])
        results = []
        for step in steps:
            figures, cpu = run(folder / f"step_{step:g}ps", args.corner, band, args.kicks, step * 1e-12)
            results.append(figures)
            paired, errors, delay = figures["fb"]
            print(f"step_ps           = {step:g}")
            print(f"fb_edges          = {len(paired)}")
            print(f"fb_delay_ps       = {delay * 1e12:.4f}")
            print(f"fb_error_max_ps   = {abs(errors).max() * 1e12:.4f}")
            print(f"fbq_error_max_ps  = {abs(figures['fb_q'][1]).max() * 1e12:.4f}")
            print(f"cpu_s             = {cpu:.1f}")
        if len(results) == 2:
            difference = phasecheck.largest_difference(results[0]["fb"][0], results[1]["fb"][0], T_FB)
            print(f"fb_step_difference_ps = {difference * 1e12:.4f}")
    except (phasecheck.PhaseCheckError, behavioural_fit.FitError) as error:
        print(f"standin FAIL: {error}", file=sys.stderr)
        return 1

    worst = abs(results[0]["fb"][1]).max()
    verdict = "PASS" if worst <= TOLERANCE else "FAIL"
    print(f"standin {verdict}: corner {args.corner}, band {band}, step {args.step:g} ps, "
          f"fb_error_max_ps {worst * 1e12:.4f} against {TOLERANCE * 1e12:g} ps")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
