# Buffer bench

## 1. Design

The buffer bench measures the duty cycle at clk_out with the ring at 4.0 GHz driving outbuf into the 150 fF spine, under 30 named mismatch seeds at each corner. It is the command bench `buffer` (`benches/buffer.py`) with a time-out of 30 minutes, and signoff's row `duty_cycle` reads every `buffer.duty_pct` that it prints against 47 to 53 %. The bench exits non-zero when any run fails, when the bias has not started, when the nominal or a seed's frequency cannot be set, and when a waveform cannot give its duty.

The deck holds the ring with both of its loads on the ring node (div2 and outbuf), outbuf into 150 fF, and 1 fF·wscale of wire on every net between blocks. An ideal current sink on the ring's summing node (idac) stands for the DAC, so the bench needs no DAC code search. The ring runs in band 8 (band3 alone) at tt and ss and in band 4 at ff, where band 8 alone already runs above 4.0 GHz. The summing current at 4.0 GHz is the same in any band, so the band only sets how much of it the ideal sink carries. The bias sets nring and vbp. Its operating point is found once at the corner, and the ring runs are then given sources at those two voltages, because both nodes are filtered below 50 kHz and move by nothing over a few nanoseconds. vprop is returned to vbp through 5 kΩ·rscale with 0.8 pF·cscale, as the pump leaves it at rest. The static pins (pd and band) are tied to the rails. en comes through a kit inverter. It is low at the start of every run from zero, as the logic holds it at reset, so outbuf's self-bias starts opened and pulled to vss, and it rises at 0.1 ns. Runs from a saved state keep it high, as it was saved. The leaves used are bias, ring, div2 and outbuf, and all four are listed as the bench's cells.

The bench runs in the following steps at each corner:

1. The bias's operating point gives nring and vbp, and the bench stops if the bias has not started.
2. The nominal ring (no mismatch) starts from zero with the supply ramped over 50 ps, vprop preset to vbp and en low until 0.1 ns, and runs 3 ns. The frequency of osc is measured from 1 ns on. Secant steps on the ideal current, starting from 0 and 40 µA, stop within 0.2 % of 4.0 GHz (at most seven runs).
3. The nominal ring runs 6 ns from zero at that current, keeping only its last 5 ps, and the node voltages of its last point are written as `.ic` lines (1354 nodes at tt). By then outbuf's enable delay has passed (3.2 ns at ss) and the self-bias has settled. Every later run starts from that state.
4. The nominal netlist runs from that state exactly as a seed's final run does (step 6), and gives `duty_nominal_pct`.
5. Each seed `buf_s00` to `buf_s29` (generator seeds 0 to 29) gives every transistor of the ring and of outbuf, the transistors inside outbuf's kit cells included, its own delvtrand from `numpy.random.default_rng(seed)` with a sigma of 20 mV, in netlist order. Each kit cell instance of outbuf gets a private copy of its cell for this. div2 and the bias get no mismatch, and neither do the resistors and capacitors. A transistor written with `m=N` is first written out as its N instances by `nukmeasure/mismatch.py`, each taking its own value. Consecutive statements with the same `m=` that are joined by a node used nowhere else are a merged stack, and they are written out stack by stack, each stack with its own copy of that node. This gives back the ring's netlist of repeated stacks in its order, so a seed draws the same offsets on the merged ring as on the repeated one.
6. A seed first runs 0.9 ns at the nominal current from the nominal state (the probe), and the period of osc after 0.2 ns gives its frequency. The probe writes its whole run, and its last point becomes the seed's own state. The nominal frequency curve, scaled by the probe's frequency, gives the current for 4.0 GHz, and the seed then runs 2.5 ns at that current from its own state. When that run misses 4.0 GHz by more than 2 %, a secant step sets the current again (at most three runs, each from the seed's state), as the loop would hold the seed's ring at the target.
7. The duty is measured at clk_out at half the supply over every whole period after the first 1.2 ns, at least four and usually five, by `nukmeasure/duty.py`. The self-bias has then followed the seed's offsets for 2.1 ns, the probe included (Section 2.2).

With `--devices PATTERN` the same offsets are drawn, but only the transistors whose instance names match the regular expression keep theirs, so a device group's share of a seed can be measured (ring note, Section 11). `--first` sets the first seed.

The duty measurement interpolates the crossings linearly between samples, takes the high time over whole periods from one rising crossing to the next, and fails on fewer than the required periods, on crossings that do not alternate, on a period more than 10 % from the median (a lost or extra pulse), on a value that is not a number, on time that does not increase, and on a missing, empty or garbled file. Its tests (`tests/test_duty.py`) check a 40, 50 and 53 % clock to 0.01 %, the inverted clock (60 %), a clock at twice the period, the window's start, the ngspice sample of `tests/cases/wrdata_sample.txt` (40 % at 1 GHz), and every failure above. The same file tests the bench's private copies of kit cells (a copy for each instance, each transistor its own value, the same values for the same seed), its reading of the saved state (the last point, the enable source left out, and a partial point failing), its device groups (a group keeps exactly its values of the full seed, and a pattern that matches no transistor fails), the enable in its decks (low at the start of a run from zero and rising at 0.1 ns, high in a run from a state, the probe writing its whole run after its waveform), and the one-line failure of this bench and of the loop bench on an unknown corner or form (`nokit`). The expansion has its own tests (`tests/test_mismatch.py`): every instance is kept (the count of instances equals the sum of `m=`), stacks come back in the order and with the midpoints of the repeated netlist, a merged and a repeated netlist draw the same offsets, each instance gets its own value, the same seed gives the same values, and a garbled or repeated `m=`, a missing subcircuit and a subcircuit without a transistor fail.

## 2. Results

### 2.1 Fourth attempt

The fourth attempt puts the self-biased input stage back into outbuf with its self-bias opened and sl pulled to vss during the synchroniser's clear, and with the enable held back about 2 ns so that the bias settles before the gate opens (output buffer note, Section 1.3). Its stage has 16 PMOS and 17 NMOS fins. Each corner is one run of `signoff sim signoff/nukcoreclock.toml buffer --corner CORNER -j 1 --out build/outbuf/sig2_buffer_CORNER` (schematic, 22 December 2026), with the three corners running side by side on a shared machine. The results are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band | 8 | 8 | 4 |
| Ideal DAC current for 4.0 GHz, nominal (µA) | 21.64 | 61.82 | 31.96 |
| duty_nominal_pct, no mismatch (%) | 50.89 | 49.99 | 51.50 |
| Duty at osc, no mismatch (%) | 49.86 | 50.51 | 49.31 |
| Seeds' ring frequency at the nominal current (GHz) | 3.24 to 4.66 | 3.50 to 4.43 | 2.90 to 4.98 |
| Seeds' ring frequency as measured (GHz) | 3.999 to 4.060 | 3.998 to 4.045 | 3.994 to 4.071 |
| duty_pct over the 30 seeds, lowest and highest (%) | 49.50, 52.05 | 47.84, 51.82 | 50.41, 52.49 |
| duty_mean_pct and duty_sigma_pct (%) | 50.81, 0.65 | 49.86, 0.94 | 51.47, 0.59 |
| duty_worst_pct (%) | 52.05 | 47.84 | 52.49 |
| Seeds outside 47 to 53 % | 0 | 0 | 0 |
| Margin of the worst seed to the limit (%) | 0.95 | 0.84 | 0.51 |
| Duty at osc, standard deviation over the seeds (%) | 1.85 | 1.79 | 2.19 |
| Duty at out less duty at osc, mean and standard deviation (%) | 1.01, 1.77 | -0.47, 1.82 | 2.09, 1.96 |
| CPU time of the bench, cpu_s (s) | 474 | 446 | 514 |
| Limit of the row duty_cycle, each seed (%) | 47 to 53 | 47 to 53 | 47 to 53 |

Every seed lies within 47 to 53 % at tt, ss and ff, so the row `duty_cycle` is met on the schematic at the three corners, with at least 0.51 % to spare on either side (ff, buf_s24, 52.49 %). buf_s26 is the lowest seed at every corner. The nominal duty still moves with the corner, from 49.99 % at ss to 51.50 % at ff, because the self-bias only halves the error of the stage's threshold against half the supply, and the fins were chosen to share the remaining margin between ss and ff. signoff's summary at ff reports 29 values, because buf_s15 and buf_s18 both print 51.921 %. The bench still prints 30 values.

The same runs with 18 PMOS and 16 NMOS fins (`--out build/outbuf/sig_buffer_CORNER`, 22 December 2026) gave a nominal duty of 50.31, 49.29 and 50.97 % and seeds from 48.88 to 51.55, 47.08 to 51.23 and 49.84 to 51.93 % at tt, ss and ff (standard deviations 0.66, 0.94 and 0.60 %, 456, 432 and 493 s of CPU), which left only 0.08 % at ss. The fins moved every corner up by 0.5 to 0.7 %. The offsets of a named seed differ from those of the third attempt, because the new devices of outbuf take their own values from the same generator and shift the values of every device after them.

### 2.2 Third attempt

The third attempt keeps the ring's second cut and gives outbuf a self-biased input stage that slices the ring node near its own mean (commit 539e2ea, output buffer note, Section 1.3). That stage was taken out again, because the ring testbench's operating point failed with it (output buffer note, Section 7, item 12), and the fourth attempt (Section 2.1) puts it back with an enable-gated self-bias. Until then the netlist held the plain stage, on which the bench of that time gave the figures below (hand runs of `build/venv/bin/python benches/buffer.py --corner CORNER --dir build/plain/CORNER`, schematic, 21 and 22 December 2026). At tt they repeat the second attempt's within 0.01 %, so the shorter window and the longer settling do not move the figure. The row misses at every corner.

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

### 2.3 Settling and run length

The self-bias follows a seed's offsets with a time constant of 0.44 to 0.84 ns (a fit to the first eight periods of each seed in the third attempt's runs with 20 PMOS fins). The third attempt started each seed's last run from the nominal state and let it settle 2.4 ns before its window, which took 454 to 610 s of CPU a corner with an 8 ns state run. The fourth attempt starts the seed's runs from the last point of its own probe instead, so the bias follows the seed's offsets through the probe's 0.9 ns and then for 1.2 ns more before the window, 2.1 ns in all, and the state run lasts 6 ns from a start with en low. In the runs of Section 2.1 the duty of the window's last two periods differed from that of its first two by at most 0.076 % at tt, 0.095 % at ss and 0.040 % at ff, with a mean over the seeds within 0.002 %, so a seed's reading lies within about 0.1 % of its settled value. The window of 1.3 ns (four or five periods) gives the same duty as the earlier 2.5 ns within 0.005 %, checked on the waveforms of the device-group runs (ring note, Section 11).

The bench took 446 to 514 s of CPU a corner in the runs of Section 2.1, with three corners side by side on a shared machine. A hand run of two seeds at tt on the same bench took 11.3 s a seed and 52 s for the bias, search and state runs, which gives about 390 s for 30 seeds. The plain stage's bench took 335 s at ff through `signoff sim` (22 December 2026, schematic), so the bench costs 100 to 180 s a corner more than the aim of 350 to 360 s. Each seed now simulates 3.4 ns against 2.6 ns on the plain stage, the 0.8 ns that the self-bias needs beyond the plain stage's 0.4 ns of settling. The CI run's figures and CPU are in the README.

### 2.4 Earlier attempts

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

### 2.5 Merged ring netlist

The ring's netlist writes its identical stacks with `m=` (ring note, Section 1). The bench's nominal runs use it as written, and every seed writes the stacks back out (Section 1, step 5), which gives the same 464 transistors as the repeated ring in the same order, so each seed draws the offsets of Section 2.1. The nominal state holds one midpoint for a merged stack, and the seed's probe sets each stack's own midpoint to its voltage. The bench was run at tt as `signoff sim signoff/nukcoreclock.toml buffer --corner tt --out build/merge/sim2_buffer_tt` (schematic, 22 December 2026). Its figures are listed below against those of Section 2.1.

| Figure | Repeated ring (Section 2.1) | Merged ring |
|---|---|---|
| duty_nominal_pct (%) | 50.888 | 50.888 |
| duty_pct over the 30 seeds, lowest and highest (%) | 49.495, 52.046 | 49.495, 52.046 |
| Largest change of one seed's duty_pct (%) | | 0.001 |
| duty_mean_pct and duty_sigma_pct (%) | 50.810, 0.654 | 50.810, 0.654 |
| Nodes in the nominal state | 1497 | 1354 |
| CPU of the bias, search and state runs (s) | 62.7 | 29.2 |
| CPU of one seed, lowest, highest and mean (s) | 11.3, 22.8, 13.7 | 11.5, 29.0, 14.3 |
| cpu_s (s) | 474.4 | 458.6 |

The merge shortens only the nominal runs, because each seed must run every instance with its own offset. The bench saves about 35 s a corner, and the seeds' CPU moves with the machine's load (4 to 6 on 8 cores during these runs). A first run of the same bench left the stacks' midpoints out of the probe's start, and ngspice ignored the merged nodes' `.ic` lines and solved the midpoints at the operating point. Its seeds read within 0.007 % of Section 2.1 (`--out build/merge/sim_buffer_tt`, 702 s of CPU at a load of 5 to 6).

## 3. Failures met

1. The first seeds started from the nominal state drifted from 247 to 240 ps a period over 3 ns, even without mismatch. The nominal run started vprop at 0 V, and vprop settles with the 4 ns time constant of 5 kΩ and 0.8 pF, so the saved state was not at rest. The nominal run now presets vprop to vbp, and a seed without mismatch then continues at 249.99 ps.
2. At the nominal current the seeds ran from 2.94 to 6.08 GHz at tt. A single step by the nominal slope left seeds up to 5.6 % off 4.0 GHz, so each seed now uses the nominal curve scaled by its own frequency and a secant step when that misses by more than 2 %.
3. With outbuf's self-biased input, the seed's probe failed ("out and osc periods differ"), because out still moved with the settling bias during its one period. The probe now reads osc alone.
4. At ff the second-cut ring runs at 4.65 GHz in band 8 with no DAC current, so the search asked for a negative current. ff now runs in band 4.
5. With 100 kΩ in outbuf's self-bias, the search's 3 ns runs from a cold start failed the same check, because the bias takes several nanoseconds to settle from the start. The search now reads osc alone, the state run lasts 8 ns, and the nominal duty comes from a run from that state like a seed's.
6. With 18 PMOS and 16 NMOS fins in the fourth attempt's stage, buf_s26 read 47.08 % at ss, 0.08 % inside the limit, because the nominal duty runs from 49.29 % at ss to 50.97 % at ff. The stage went to 16 PMOS and 17 NMOS fins, which leaves at least 0.51 % at every corner (Section 2.1).
7. The self-bias made each seed settle 2.4 ns from the nominal state, which raised the bench's CPU from about 350 s to 454 to 610 s a corner. Each seed now starts its runs from its own probe's last point, so the probe counts as settling, and the state run went from 8 to 6 ns with en low at its start. The bench still takes 446 to 514 s a corner with three corners side by side (Section 2.3).
