# Buffer bench

## 1. Design

The buffer bench measures the duty cycle at clk_out with the ring at 4.0 GHz driving outbuf into the 150 fF spine, under 30 named mismatch seeds at each corner. It is the command bench `buffer` (`benches/buffer.py`) with a time-out of 30 minutes, and signoff's row `duty_cycle` reads every `buffer.duty_pct` that it prints against 47 to 53 %. The bench exits non-zero when any run fails, when the bias has not started, when the nominal or a seed's frequency cannot be set, and when a waveform cannot give its duty.

The deck holds the ring with both of its loads on the ring node (div2 and outbuf), outbuf into 150 fF, and 1 fF·wscale of wire on every net between blocks. An ideal current sink on the ring's summing node (idac) stands for the DAC, so the bench needs no DAC code search. The ring runs in band 8 (band3 alone) at tt and ss and in band 4 at ff, where band 8 alone already runs above 4.0 GHz. The summing current at 4.0 GHz is the same in any band, so the band only sets how much of it the ideal sink carries. The bias sets nring and vbp. Its operating point is found once at the corner, and the ring runs are then given sources at those two voltages, because both nodes are filtered below 50 kHz and move by nothing over a few nanoseconds. vprop is returned to vbp through 5 kΩ·rscale with 0.8 pF·cscale, as the pump leaves it at rest. The static pins (pd, band, en) are tied to the rails. The leaves used are bias, ring, div2 and outbuf, and all four are listed as the bench's cells.

The bench runs in the following steps at each corner:

1. The bias's operating point gives nring and vbp, and the bench stops if the bias has not started.
2. The nominal ring (no mismatch) starts from zero with the supply ramped over 50 ps and vprop preset to vbp, and runs 3 ns. The frequency of osc is measured from 1 ns on. Secant steps on the ideal current, starting from 0 and 40 µA, stop within 0.2 % of 4.0 GHz (at most seven runs).
3. The nominal ring runs 3 ns at that current, keeping only its last 5 ps, and the node voltages of its last point are written as `.ic` lines (1419 nodes at tt). Every later run starts from that state.
4. The nominal netlist runs from that state exactly as a seed's final run does (step 6), and gives `duty_nominal_pct`.
5. Each seed `buf_s00` to `buf_s29` (generator seeds 0 to 29) gives every transistor of the ring and of outbuf, the transistors inside outbuf's kit cells included, its own delvtrand from `numpy.random.default_rng(seed)` with a sigma of 20 mV, in netlist order. Each kit cell instance of outbuf gets a private copy of its cell for this. div2 and the bias get no mismatch, and neither do the resistors and capacitors.
6. A seed first runs 0.9 ns at the nominal current, and the period of osc after 0.2 ns gives its frequency. The nominal frequency curve, scaled by that frequency, gives the current for 4.0 GHz, and the seed then runs 1.7 ns at that current. When that run misses 4.0 GHz by more than 2 %, a secant step sets the current again (at most three runs), as the loop would hold the seed's ring at the target.
7. The duty is measured at clk_out at half the supply over every whole period after the first 0.4 ns, at least four and usually five, by `nukmeasure/duty.py`. The self-biased stage of the third attempt needed 8 ns in step 3 and 2.4 ns of settling here (Section 2.2); the plain stage of the netlist needs neither.

With `--devices PATTERN` the same offsets are drawn, but only the transistors whose instance names match the regular expression keep theirs, so a device group's share of a seed can be measured (ring note, Section 11). `--first` sets the first seed.

The duty measurement interpolates the crossings linearly between samples, takes the high time over whole periods from one rising crossing to the next, and fails on fewer than the required periods, on crossings that do not alternate, on a period more than 10 % from the median (a lost or extra pulse), on a value that is not a number, on time that does not increase, and on a missing, empty or garbled file. Its tests (`tests/test_duty.py`) check a 40, 50 and 53 % clock to 0.01 %, the inverted clock (60 %), a clock at twice the period, the window's start, the ngspice sample of `tests/cases/wrdata_sample.txt` (40 % at 1 GHz), and every failure above. The same file tests the bench's private copies of kit cells (a copy for each instance, each transistor its own value, the same values for the same seed), its reading of the saved state (the last point, and a partial point failing), and its device groups (a group keeps exactly its values of the full seed, and a pattern that matches no transistor fails).

## 2. Results

### 2.1 Third attempt

The third attempt keeps the ring's second cut and gives outbuf a self-biased input stage that slices the ring node near its own mean (commit 539e2ea, output buffer note, Section 1.3). That stage is not in the netlist, because the ring testbench's operating point failed with it (output buffer note, Section 7, item 11). The netlist holds the plain stage, on which the present bench gave the figures below (hand runs of `build/venv/bin/python benches/buffer.py --corner CORNER --dir build/plain/CORNER`, schematic, 21 and 22 December 2026). At tt they repeat the second attempt's within 0.01 %, so the shorter window and the longer settling do not move the figure. The row misses at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_mean_pct and duty_sigma_pct (%) | 51.16, 2.08 | 50.74, 2.16 | 51.32, 2.31 |
| duty_worst_pct (%) | 55.42 | 54.73 | 56.31 |
| Seeds outside 47 to 53 % | 7 | 6 | 7 |
| CPU time of the bench, cpu_s (s) | 502 | 476 | 561 |

The figures of the self-biased stage are listed below. The figures of the bench on it are listed below (schematic, 18 PMOS fins in the input stage). Each corner is one run of `build/venv/bin/python benches/buffer.py --corner CORNER --dir build/buffer/CORNER` by hand on 21 December 2026 with the three corners running side by side on a shared machine. The CPU time is that of every ngspice run, summed by the bench (`cpu_s`), and the wall time is that of the whole bench.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band | 8 | 8 | 4 |
| Ideal DAC current for 4.0 GHz, nominal (µA) | 21.67 | 61.83 | 31.99 |
| duty_nominal_pct, no mismatch (%) | 50.65 | 49.81 | 51.22 |
| Duty at osc, no mismatch (%) | 49.85 | 50.50 | 49.30 |
| Seeds' ring frequency at the nominal current (GHz) | 3.24 to 4.65 | 3.49 to 4.43 | 2.90 to 4.98 |
| Seeds' ring frequency as measured (GHz) | 3.998 to 4.060 | 3.998 to 4.047 | 3.994 to 4.071 |
| duty_pct over the 30 seeds, lowest and highest (%) | 48.91, 51.78 | 47.45, 51.41 | 49.92, 52.55 |
| duty_mean_pct and duty_sigma_pct (%) | 50.65, 0.73 | 49.78, 0.96 | 51.25, 0.68 |
| duty_worst_pct (%) | 51.78 | 47.45 | 52.55 |
| Seeds outside 47 to 53 % | 0 | 0 | 0 |
| Duty at osc, standard deviation over the seeds (%) | 1.85 | 1.79 | 2.19 |
| Duty at out less duty at osc, mean and standard deviation (%) | 0.86, 1.35 | -0.55, 1.30 | 1.88, 1.66 |
| CPU time of the bench, cpu_s (s) | 555 | 501 | 610 |
| Wall time (min:s) | 9:20 | 8:26 | 10:15 |
| Limit of the row duty_cycle, each seed (%) | 47 to 53 | 47 to 53 | 47 to 53 |

Every seed lies within 47 to 53 % at tt, ss and ff, so the row `duty_cycle` is met on the schematic at the three corners with that stage, with 0.45 % to spare at ss (buf_s10, 47.45 %) and at ff (52.55 %). The spread at osc is still 1.8 to 2.2 %, and the input stage takes out most of it, which the negative correlation of out less osc shows. The corner moves the nominal duty from 49.81 % (ss) to 51.22 % (ff), because the stage's threshold now sets the mean of n1, and that range uses most of the margin. These runs were not made through signoff.

The duty at out and at osc of every seed is listed below (out first, then osc, in %).

| Seed | tt | ss | ff |
|---|---|---|---|
| buf_s00 | 51.78, 52.24 | 51.41, 53.34 | 52.33, 51.60 |
| buf_s01 | 51.01, 51.39 | 50.22, 52.10 | 51.61, 50.84 |
| buf_s02 | 50.30, 48.33 | 49.48, 49.94 | 50.79, 46.91 |
| buf_s03 | 50.87, 50.18 | 49.76, 50.05 | 51.80, 50.64 |
| buf_s04 | 50.30, 50.61 | 48.97, 50.37 | 51.14, 50.80 |
| buf_s05 | 51.13, 50.60 | 50.60, 51.72 | 51.50, 49.69 |
| buf_s06 | 51.15, 50.64 | 50.59, 51.92 | 51.63, 49.62 |
| buf_s07 | 49.91, 48.64 | 48.92, 49.08 | 50.33, 48.13 |
| buf_s08 | 51.75, 53.47 | 51.32, 53.55 | 51.96, 53.62 |
| buf_s09 | 50.79, 51.07 | 49.78, 51.34 | 51.56, 51.17 |
| buf_s10 | 48.91, 46.78 | 47.45, 48.37 | 49.92, 45.24 |
| buf_s11 | 50.77, 49.87 | 49.79, 49.69 | 51.39, 50.11 |
| buf_s12 | 50.49, 48.69 | 49.75, 49.19 | 50.88, 48.28 |
| buf_s13 | 51.03, 48.12 | 50.45, 49.22 | 51.41, 47.07 |
| buf_s14 | 50.67, 48.15 | 50.02, 48.78 | 50.96, 47.59 |
| buf_s15 | 51.52, 51.58 | 50.81, 51.85 | 52.13, 51.61 |
| buf_s16 | 49.88, 47.11 | 48.90, 48.12 | 50.46, 45.67 |
| buf_s17 | 51.78, 53.05 | 51.04, 52.56 | 52.27, 53.65 |
| buf_s18 | 50.34, 51.25 | 49.13, 51.78 | 51.31, 51.08 |
| buf_s19 | 51.11, 49.59 | 50.49, 49.91 | 51.51, 49.38 |
| buf_s20 | 51.45, 51.44 | 50.86, 52.34 | 51.91, 50.61 |
| buf_s21 | 49.85, 48.91 | 48.71, 49.44 | 50.63, 48.34 |
| buf_s22 | 50.44, 51.48 | 49.36, 52.40 | 51.33, 50.85 |
| buf_s23 | 49.72, 46.92 | 48.82, 47.39 | 50.23, 46.54 |
| buf_s24 | 51.58, 51.54 | 50.61, 51.66 | 52.55, 52.01 |
| buf_s25 | 50.43, 47.93 | 49.57, 48.24 | 50.96, 47.33 |
| buf_s26 | 49.60, 47.80 | 48.11, 47.35 | 50.38, 47.95 |
| buf_s27 | 49.71, 47.62 | 48.64, 48.10 | 50.37, 47.11 |
| buf_s28 | 51.02, 48.61 | 50.34, 49.02 | 51.48, 48.36 |
| buf_s29 | 50.22, 50.09 | 49.37, 51.02 | 50.67, 49.23 |

The same bench with 20 PMOS fins in the input stage instead of 18 (every fourth device of 2 fins, otherwise the same) gave a mean, standard deviation and worst seed of 50.30, 0.72 and 48.52 % at tt (484 s), 49.35, 0.96 and 46.97 % at ss (454 s, buf_s10 outside), and 50.93, 0.67 and 52.18 % at ff (539 s). Two fins fewer moved every corner up by 0.3 to 0.4 %.

### 2.2 Settling and run length

The self-bias follows a seed's offsets with a time constant of 0.44 to 0.84 ns (a fit to the first eight periods of each seed in the runs with 20 PMOS fins), so each seed's last run settles 2.4 ns before its window. In those runs the duty of the window's first four periods and of its last two differed by at most 0.028 % at tt, 0.049 % at ss and 0.009 % at ff, always towards the seed's own settled value. A seed therefore reads at most a few hundredths of a percent closer to the nominal duty than its settled value. The window of 1.3 ns (four or five periods) gives the same duty as the earlier 2.5 ns within 0.005 %, checked on the waveforms of the device-group runs (ring note, Section 11).

The bench took 454 to 610 s of CPU a corner in the runs of Section 2.1, over the aim of 6 minutes (the second attempt took 433 s at tt), because of the 2.4 ns of settling and the 8 ns state run that the self-bias needed. With the plain stage the state run went back to 3 ns and the settling to 0.4 ns, keeping the shorter window and probe. On that bench `signoff sim signoff/nukcoreclock.toml buffer --corner ff` (22 December 2026, schematic) took 335 s of CPU and gave a mean, standard deviation and worst seed of 51.32, 2.31 and 56.31 % with 7 seeds outside, the figures of the longer run of Section 2.1 at ff. The CI run's figures and CPU are in the README.

### 2.3 Earlier attempts

The first attempt ran the first-cut ring (ratio mirrors of 8 instances) and the outbuf with a plain input stage, as hand runs of `build/venv/bin/python benches/buffer.py --corner CORNER` on 21 December 2026 (the tt run also through `signoff sim signoff/nukcoreclock.toml buffer --corner tt`, which read all 30 values and reported the row as missed). Its summary is listed below.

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

The ring node carried most of the spread (3.0 to 4.2 % at osc), and outbuf added 0.7 to 0.8 % of its own. The same seeds missed at every corner (seeds 0, 3, 4, 17 and 25 by more than 3.5 %), because each seed draws the same offsets at each corner.

The second attempt ran the ring's second cut (ratio mirrors of 16 instances) with the same outbuf, through `signoff sim signoff/nukcoreclock.toml buffer --corner tt` only. It gave a mean of 51.16 %, a standard deviation of 2.08 % and a worst seed of 55.42 % at tt, in 433 s of CPU, so the row still missed. Its per-seed values are not repeated here, and ss and ff were not run on it.

## 3. Failures met

1. The first seeds started from the nominal state drifted from 247 to 240 ps a period over 3 ns, even without mismatch. The nominal run started vprop at 0 V, and vprop settles with the 4 ns time constant of 5 kΩ and 0.8 pF, so the saved state was not at rest. The nominal run now presets vprop to vbp, and a seed without mismatch then continues at 249.99 ps.
2. At the nominal current the seeds ran from 2.94 to 6.08 GHz at tt. A single step by the nominal slope left seeds up to 5.6 % off 4.0 GHz, so each seed now uses the nominal curve scaled by its own frequency and a secant step when that misses by more than 2 %.
3. With outbuf's self-biased input, the seed's probe failed ("out and osc periods differ"), because out still moved with the settling bias during its one period. The probe now reads osc alone.
4. At ff the second-cut ring runs at 4.65 GHz in band 8 with no DAC current, so the search asked for a negative current. ff now runs in band 4.
5. With 100 kΩ in outbuf's self-bias, the search's 3 ns runs from a cold start failed the same check, because the bias takes several nanoseconds to settle from the start. The search now reads osc alone, the state run lasts 8 ns, and the nominal duty comes from a run from that state like a seed's.
