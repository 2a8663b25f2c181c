# Buffer bench

## 1. Design

The buffer bench measures the duty cycle at clk_out with the ring at 4.0 GHz driving outbuf into the 150 fF spine, under 30 named mismatch seeds at each corner. It is the command bench `buffer` (`benches/buffer.py`) with a time-out of 30 minutes, and signoff's row `duty_cycle` reads every `buffer.duty_pct` that it prints against 47 to 53 %. The bench exits non-zero when any run fails, when the bias has not started, when the nominal or a seed's frequency cannot be set, and when a waveform cannot give its duty.

The deck holds the ring with both of its loads on the ring node (div2 and outbuf), outbuf into 150 fF, and 1 fF·wscale of wire on every net between blocks. The ring runs in band 8 (band3 alone), and an ideal current sink on the ring's summing node (idac) stands for the DAC, so the bench needs no DAC code search. The bias sets nring and vbp. Its operating point is found once at the corner, and the ring runs are then given sources at those two voltages, because both nodes are filtered below 50 kHz and move by nothing over a few nanoseconds. vprop is returned to vbp through 5 kΩ·rscale with 0.8 pF·cscale, as the pump leaves it at rest. The static pins (pd, band, en) are tied to the rails. The leaves used are bias, ring, div2 and outbuf, and all four are listed as the bench's cells.

The bench runs in the following steps at each corner:

1. The bias's operating point gives nring and vbp, and the bench stops if the bias has not started.
2. The nominal ring (no mismatch) starts from zero with the supply ramped over 50 ps and vprop preset to vbp, and runs 3 ns. The frequency is measured from 1 ns on. Secant steps on the ideal current, starting from 0 and 40 µA, stop within 0.2 % of 4.0 GHz (at most seven runs).
3. The same run is repeated, keeping only its last 5 ps, and the node voltages of its last point are written as `.ic` lines (1256 nodes at tt). Every seed starts from that state.
4. Each seed `buf_s00` to `buf_s29` (generator seeds 0 to 29) gives every transistor of the ring and of outbuf, the transistors inside outbuf's kit cells included, its own delvtrand from `numpy.random.default_rng(seed)` with a sigma of 20 mV, in netlist order. Each kit cell instance of outbuf gets a private copy of its cell for this. div2 and the bias get no mismatch.
5. A seed first runs 1.2 ns at the nominal current. The nominal frequency curve, scaled by the seed's frequency, gives the current for 4.0 GHz, and the seed then runs 2.9 ns at that current. When that run misses 4.0 GHz by more than 2 %, a secant step sets the current again (at most three runs), as the loop would hold the seed's ring at the target.
6. The duty is measured at clk_out at half the supply over every whole period after the first 0.4 ns, at least seven and usually nine, by `nukmeasure/duty.py`. The waveform is noise-free and the periods repeat within 0.01 ps after the first period, so these periods give the same figure as a longer window.

The duty measurement interpolates the crossings linearly between samples, takes the high time over whole periods from one rising crossing to the next, and fails on fewer than the required periods, on crossings that do not alternate, on a period more than 10 % from the median (a lost or extra pulse), on a value that is not a number, on time that does not increase, and on a missing, empty or garbled file. Its tests (`tests/test_duty.py`) check a 40, 50 and 53 % clock to 0.01 %, the inverted clock (60 %), a clock at twice the period, the window's start, the ngspice sample of `tests/cases/wrdata_sample.txt` (40 % at 1 GHz), and every failure above. The same file tests the bench's private copies of kit cells (a copy for each instance, each transistor its own value, the same values for the same seed) and its reading of the saved state (the last point, and a partial point failing).

## 2. Results

The figures of the bench on the present ring (schematic, the ring of the main branch before its ratio mirrors are changed) are listed below. Each row comes from one run of `build/venv/bin/python benches/buffer.py --corner CORNER`, by hand on this machine on 21 December 2026, with other simulations running beside it.

The summary at each corner is listed below. The tt run was made through `signoff sim signoff/nukcoreclock.toml buffer --corner tt`, which read all 30 values and reported the row as missed on the schematic. The CPU time is that of every ngspice run of the bench, summed by the bench (`cpu_s`), against the aim of 6 minutes a corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Ideal DAC current for 4.0 GHz in band 8, nominal (µA) | 38.05 | 51.25 | 27.83 |
| Nominal ring frequency (GHz) | 4.0003 | 3.9999 | 3.9992 |
| duty_nominal_pct, no mismatch (%) | 51.42 | 51.02 | 51.62 |
| Seeds' ring frequency at the nominal current (GHz) | 2.94 to 6.08 | 3.22 to 5.32 | 2.64 to 7.04 |
| Seeds' ring frequency as measured (GHz) | 3.978 to 4.057 | 3.982 to 4.070 | 3.968 to 4.080 |
| duty_pct over the 30 seeds, lowest and highest (%) | 39.87, 57.01 | 40.43, 56.56 | 38.45, 58.60 |
| Mean and standard deviation (%) | 50.53, 3.73 | 49.99, 3.30 | 50.81, 4.51 |
| Seeds outside 47 to 53 % | 10 | 8 | 12 |
| Duty at osc, standard deviation over the seeds (%) | 3.41 | 2.99 | 4.15 |
| Duty at out less duty at osc, mean and standard deviation (%) | 1.04, 0.71 | -0.01, 0.81 | 1.70, 0.69 |
| CPU time of the bench (s) | 294 | 277 | 315 |
| Limit of the row duty_cycle, each seed (%) | 47 to 53 | 47 to 53 | 47 to 53 |

The row `duty_cycle` misses at every corner on the present ring, by 10, 8 and 12 seeds of 30. The ring node carries most of the spread: the standard deviation at osc is 3.0 to 4.2 %, and outbuf adds 0.7 to 0.8 % of its own, with a mean shift of -0.0 to +1.7 %. The same seeds miss at every corner (seeds 0, 3, 4, 17 and 25 by more than 3.5 %), because each seed draws the same offsets at each corner. This is the ring's duty under mismatch of design review finding F9, with its ratio-setting mirrors of 8 instances against 16 starving devices.

The duty at out and at osc of every seed is listed below (out first, then osc, in %).

| Seed | tt | ss | ff |
|---|---|---|---|
| buf_s00 | 57.01 (miss), 55.50 | 56.08 (miss), 55.76 | 58.12 (miss), 55.81 |
| buf_s01 | 49.82, 48.49 | 49.17, 48.74 | 50.32, 48.40 |
| buf_s02 | 48.94, 47.46 | 48.61, 48.13 | 49.08, 46.93 |
| buf_s03 | 56.76 (miss), 55.19 | 56.56 (miss), 55.75 | 57.40 (miss), 55.34 |
| buf_s04 | 56.56 (miss), 55.81 | 54.54 (miss), 55.17 | 58.60 (miss), 56.97 |
| buf_s05 | 54.95 (miss), 54.36 | 52.97, 53.65 | 56.84 (miss), 55.51 |
| buf_s06 | 53.01 (miss), 51.25 | 52.56, 51.26 | 53.51 (miss), 51.51 |
| buf_s07 | 51.60, 50.53 | 50.86, 51.10 | 52.01, 50.16 |
| buf_s08 | 52.51, 51.09 | 51.92, 51.20 | 52.91, 51.05 |
| buf_s09 | 48.47, 47.51 | 49.12, 49.09 | 47.67, 46.11 |
| buf_s10 | 53.08 (miss), 51.71 | 52.30, 52.35 | 53.74 (miss), 51.47 |
| buf_s11 | 49.04, 48.40 | 48.84, 48.86 | 49.05, 48.04 |
| buf_s12 | 49.91, 49.28 | 49.48, 49.70 | 50.44, 49.31 |
| buf_s13 | 49.32, 48.72 | 48.25, 48.82 | 50.01, 48.73 |
| buf_s14 | 50.93, 48.91 | 50.09, 49.13 | 51.38, 48.71 |
| buf_s15 | 49.42, 48.74 | 49.84, 50.28 | 48.49, 47.00 |
| buf_s16 | 51.69, 51.47 | 51.22, 52.09 | 52.06, 51.16 |
| buf_s17 | 39.87 (miss), 40.08 | 40.43 (miss), 41.73 | 38.45 (miss), 38.06 |
| buf_s18 | 50.13, 48.98 | 50.15, 49.88 | 49.95, 48.26 |
| buf_s19 | 47.99, 48.13 | 48.19, 49.31 | 47.18, 46.70 |
| buf_s20 | 49.98, 49.63 | 48.91, 49.98 | 50.83, 49.51 |
| buf_s21 | 47.40, 46.85 | 48.11, 48.58 | 45.98 (miss), 44.77 |
| buf_s22 | 49.91, 48.69 | 49.43, 49.47 | 50.04, 48.09 |
| buf_s23 | 53.70 (miss), 51.34 | 51.65, 50.14 | 55.71 (miss), 52.85 |
| buf_s24 | 50.40, 50.24 | 49.34, 50.56 | 51.30, 50.30 |
| buf_s25 | 43.03 (miss), 42.76 | 43.74 (miss), 44.39 | 41.50 (miss), 40.69 |
| buf_s26 | 54.36 (miss), 51.70 | 53.54 (miss), 51.73 | 55.39 (miss), 52.14 |
| buf_s27 | 47.21, 46.18 | 46.36 (miss), 46.55 | 47.49, 45.77 |
| buf_s28 | 47.11, 45.80 | 46.62 (miss), 46.50 | 46.92 (miss), 44.88 |
| buf_s29 | 51.65, 49.73 | 50.91, 50.05 | 52.00, 49.28 |

A duty corrector in outbuf was considered and not built. A corrector that measures the duty of out must settle a loop much slower than the clock, tens of nanoseconds a seed, which the bench cannot run from one nominal state within 6 CPU minutes a corner. One that restores the duty without feedback needs a delay of half a period, which only a delay-locked loop or a second phase of the ring gives, and the ring exports one node. The ring's own fix (more instances in the ratio mirrors) is under way, and the bench is to be rerun on it.

## 3. Failures met

1. The first seeds started from the nominal state drifted from 247 to 240 ps a period over 3 ns, even without mismatch. The nominal run started vprop at 0 V, and vprop settles with the 4 ns time constant of 5 kΩ and 0.8 pF, so the saved state was not at rest. The nominal run now presets vprop to vbp, and a seed without mismatch then continues at 249.99 ps.
2. At the nominal current the seeds ran from 2.94 to 6.08 GHz at tt. A single step by the nominal slope left seeds up to 5.6 % off 4.0 GHz, so each seed now uses the nominal curve scaled by its own frequency and a secant step when that misses by more than 2 %.
