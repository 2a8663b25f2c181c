# Model bench

## 1. Design

The model bench (`benches/model.py`) is the command bench `model` of the sign-off configuration. At its corner it characterises the analog blocks on transistors, writes the parameter file of the real-number model, and runs the model with the real logic under Verilator. Under signoff the corner header and the block netlists come from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and the runs go to `$SIGNOFF_DIR`. By hand the same decks are built from `circuits/` and the locked corners:

    build/venv/bin/python benches/model.py --corner tt [--dir RUNDIR]
    build/venv/bin/python benches/model.py --corner tt --write-params model/params/tt.params
    build/venv/bin/python benches/model.py --params FILE --dir RUNDIR

The second form stops after the parameter file (`make model-params` calls it). The third runs the model from a given file without characterising. The corner must be tt, ss or ff, here and in `$SIGNOFF_CORNER`, and any other name (`make model-bench CORNER=nokit`) stops the bench with one line that names them. Each characterisation figure comes from the schematic with estimated wire loads and no mismatch, and each row figure from the model. The bench prints a `note:` line before each group that says which, and a `note:` line with the CPU time of each characterisation run, every attempt of a retried run included.

## 2. Characterisation

At most two ngspice processes run at once, each on one thread. The runs are listed below with the parameters that they give.

| Run | Blocks and loads | Stimulus | Parameters |
|---|---|---|---|
| sweep_low, sweep_high | bias, DAC, ring, div2, outbuf (disabled) into 150 fF | bands 0 to 7 and 8 to 15, each at codes 0, 1024 and 2047, through kit inverters, vprop held at vbp | `ring_hz_bBB_cCCCC` |
| step | as the sweep | 20 mV step of vprop in 10 ps at the 4.0 GHz lock code | `kp_hz_per_v`, `kp_pole_hz` |
| nominal | as the sweep with divcnt at M = 4 on div2 | lock code at the corner, 2.6 ns | `div_delay_s`, the frequency that the drift is taken against |
| drift | as the sweep | lock code at -40 and 125 °C, and at 0.665 and 0.735 V | `drift_temp_per_k`, `drift_vdd_per_v` |
| pump | bias and pump at DC, vprop held at vbp | codes 5, 10 and 20 forced up and down, then cp_en low | `icp_unit_up_a`, `icp_unit_dn_a`, `vbp_v` |
| detector | bias, PFD into the pump at code 10, BBPD on dn | ref and fb at zero skew through kit inverters | `pfd_reset_s`, `pfd_delay_s`, `cp_charge_c` |
| detector_off | as the detector run with cp_en low | as the detector run | `cp_leak_a` |
| early | BBPD (the BBPD offset bench without mismatch) | one transient sweeping fb's skew by 0.078 ps a cycle | `bbpd_offset_s`, `bbpd_window_s` |
| pfd_early | BBPD | a bisection on dn's edge, read at pfd_early | `pfd_early_offset_s` with the detector run |
| bias | bias with DAC, ring (held in power-down) and disabled pump as loads | pd falls with fast_start high, 110 ns | `bias_start_s` |

The DAC's fine units are driven by a kit inverter each, as the code bits are. Every code of an oscillator deck is a nominal value, driven as the logic drives it outside lock: the coarse code 4 below it and four units on (below code 4 the coarse code 0 and the code in units). The table's codes 0, 1024 and 2047 are therefore 0 + 0, 1020 + 4 and 2043 + 4, and the lock code is a nominal value too, so the model's DAC LSB and lock point are those of the value that the model's DAC takes. The bias deck holds the units off.

The lock point is the band and code that give 4.0 GHz nearest to mid code, linear between the table's codes. outbuf's en is held low in every oscillator deck, so its self-bias stays open and its input stage loads the ring without switching. With en tied high the oscillator decks stopped at tt (a singular matrix at outbuf's self-bias node, then a time step too small). With en low at the operating point and rising at 40 ps, the vprop step run failed its drift check at tt, because the self-bias closes over a few nanoseconds after en rises and moves the ring's load through the short windows. Every oscillator run starts from its operating point with osc held low, so the ring runs from the first picosecond with the bias, DAC and mirrors at their DC values. The operating points of the oscillator, detector and bias decks go straight to gmin stepping (`noopiter`), because plain Newton failed after its 500 iterations in every one of them. The operating point is the same to the printed digits at tt (0 V of difference in the oscillator decks, 0.28 mV on one node of the detector deck), and each deck saves about 500 Newton iterations. A run that stops on a time step too small is run again at half its step limit, twice at most. The retry starts from the stalled attempt's operating point, given as `.nodeset` with plain Newton, because its deck differs only in the step limit. At ff that took the nominal run's retry from 92 to 64 s of CPU, with the divider delay unchanged to 0.00001 ps and the frequency to 0.1 ppm. Frequencies are taken over the whole periods in each window, 0.3 ns after a band or code step (0.8 ns after the start). A window is sized for three periods at 0.8 times a generic estimate of the band's frequency, and a window with fewer than three edges fails the run.

The step run is fitted by the shared step fit (`nukmeasure/stepfit.py`), which fits the ring's edges as phase through one pole. The ring's own step testbench (`benches/ring_step.sp`) gives the same figures from a cold start 48 ns before its step, at 370 to 440 s of CPU a run. This bench starts from the operating point and steps at 3.2 ns instead, and its Kp agrees with that testbench within 0.2 % and its pole within 7 % at every corner (Ring oscillator and integral DAC, Section 5.2). The divider delay is the median, over the fb edges of the nominal run from 0.3 ns on, of the time from the ring edge that clocked div2 to the fb edge that it caused. The run lasts one fb period and its delay past that, so it holds one such edge. The drift parameters are the frequency change over the whole range (165 K, 70 mV) divided by the corner's own frequency at the lock code.

The unit pump currents are least-squares slopes through zero over the three codes. The net charge is the integral of the current into vprop over one reference cycle at zero skew, and it is positive when it raises vprop. The leakage is the same integral in the detector_off run divided by the reference period. It is taken with the PFD running, because the switches of the disabled pump then move about 0.19 fC a cycle out of vprop at tt, which the DC state of the pump run does not show (-47.3 nA against -0.19 nA, printed as `cp_leak_na` and `cp_leak_dc_na`). pfd_early flips at the fb-minus-ref skew equal to the dn threshold of the pfd_early bisection less the fb-to-dn delay of the detector run. The bias start ends when the current of a 20-fin mirror on nring stays within 1 % of its final value.

`r_prop_ohm` and `c_ripple_f` are read from `.subckt cp` in the netlist at the corner's rscale and cscale. `ring_jitter_s` is an assumed figure, not a measured one, until the noise bench measures the ring. It puts the whole jitter budget of 3.9 ps rms on the ring as white period jitter and carries it through a first-order loop at the 4 MHz crossover, which corrects a share 2π·f_c/f_out of the time error each ring cycle. The period jitter is then 3.9 ps · √(4π·f_c/f_out) = 0.437 ps. The parameter file's comment and the bench's output (`ring_jitter_ps`, marked assumed) say so.

## 3. Model runs

The model is built with Verilator in the run folder, and its runs go two at a time. The cases are listed below.

| Case | Runs | Settings | Figure |
|---|---|---|---|
| Lock | 200 | M = 4 to 8, ring start 0 to 3500 ps after the bias start in 500 ps steps, each without noise and with noise under seeds 11, 23, 37 and 41 (named s1 to s4), 6 µs | `lock_time_us`, the worst run, where a run that never locks (-1) is worse than any |
| Transfer | 96 | N = 16 and N = 8, and each after a divide change from the other at 5 µs, 12 frequencies from 0.3 to 30 MHz spaced evenly in log, a pair of runs with +5 ps and -5 ps of reference phase from 5 µs (7 µs after a change) | `bandwidth_mhz`, `peaking_db` |
| Divide change | 14 | M 4 to 5, 5 to 6, 6 to 7, 7 to 8, 4 to 6, 6 to 8 and 4 to 8 and each back, written in lock at 5 µs, without noise, 10 µs after the write | `divide_overshoot_pct`, and `relock_ns` from M = 8 to 6 |
| Supply and temperature (case 1) | 4 | ±5 % supply step with a 1 µs ramp at 5 µs, ±165 K over 1 ms from 5 µs | `lock_losses`, the sum |
| Noise (case 2) | 1 | M = 8, `+noise=1`, 100 µs from 5 µs | `gear_raises` |
| Carry ramps | 2 | the temperature runs on the worst DAC seed, traced | `carry_lock_losses`, `carry_period_excess_pct` |
| Carry locks | 15 | a preset lock beside each upper carry 128·k (k = 1 to 15), drifted across it and back (Section 3.1) | `carry_lock_losses`, `carry_period_excess_pct` |
| Every run | 380 | | `lock_drops`, the sum |

The transfer runs keep the ring's budgeted jitter on (`+noise=1`). Without it the BBPD gives one sign for as long as the modulation holds the phase to one side, the gear rises (73 raises in one noiseless run at 1 MHz), and the measured peaking belongs to the raised gear instead of the trimmed loop. The modulation is 5 ps, about the size of that jitter, for the same reason. Each frequency is run twice with the same seed and opposite modulation. The two runs are identical up to the modulation's start, so their edges pair one for one, and half the difference of each pair is the response to the modulation with the jitter's own share removed. A single run at 20 ps gave gains that scattered by ±0.4 dB below 1 MHz, where the pair gives a smooth curve.

The edge-phase code (`nukmeasure/edgephase.py`) takes half the difference of the paired clk_out edges and of the paired reference edges, fits each at the modulation frequency with an offset and a slope from 2 µs after the modulation starts, over whole modulation periods and at least 3 µs or three periods, and divides the two. A pair that differs before the modulation starts, or whose edges no longer pair (a slip), fails the measurement. The bandwidth is the -3 dB point, interpolated in log frequency, and the peaking the largest gain above 0 dB at the measured frequencies. The lowest frequency must be tracked within 1 dB and 30 degrees, or the measurement fails. Of the four transfer cases, `bandwidth_mhz` is the one with the least margin to the 3 to 8 MHz limits and `peaking_db` the largest. Each case is also printed on its own (`bandwidth_n16_mhz`, `bandwidth_n8_after_change_mhz` and so on).

Two more cases start from the override state (`+preset=1`) at the lock point of their N, with the pump code that gives the 4 MHz crossover from the parameter file and the integral path in its finest gear. They show the loop's own response while the start-up cannot be relied on, and they are printed as `bandwidth_preset_n16_mhz` and so on, apart from the rows.

The lock runs start the ring against the reference over one whole reference period. The bias start ends on a whole nanosecond after a reference edge, so a phase of the reference alone, as the lock case used before, moved the ring's start only on that grid. The worst of the 200 runs is the row figure, and the worst run of each M, with and without noise, is printed as a note. The noise-free run at M = 8 with the ring started 0 ps after the bias start also writes its trace (`+trace`, one line a reference cycle) to `runs/lock_m8_r0_quiet/trace.txt`, from which `make plots` draws the start from reset release at tt.

`lock_drops` counts the falls of the lock flag after its first rise in every run of the bench, lock runs with and without noise included. A fall during a divide change (from the DIVIDE write to the next rise) or within two reference cycles of a loss-of-lock event is explained and not counted. Each run with a drop is named in a note.

`divide_overshoot_pct` is the largest excess of a single clk_out period's frequency over the higher of the two frequencies of a change (2·max(M)·250 MHz), in percent, over every period from the DIVIDE write to the end of the run and over all 14 changes. Each change's own figure is printed as `divide_overshoot_mM_to_mM_pct`, and it is negative when every period of that change is longer than a period of the higher frequency. The row figure has no negative value. A change in which no period exceeds the higher frequency has no excess, so the row figure is zero when no change has one. In practice the zero is not reached, because the loop is locked at the higher frequency either before or after each change, and its delta-sigma alone gives single periods about 0.01 % above it without noise. A change run that does not relock within its 10 µs is a failure of the bench. A gap in clk_out only gives a long period, and the output stays enabled through a change.

The trim is judged from the pump code that the logic holds at the end of the lock runs at N = 16 and N = 8 without noise and with the ring started 0 ps after the bias start. `trim_error_n16_pct` and `trim_error_n8_pct` give the crossover Icp·R·Kp/(2π·N) of that code against the 4 MHz target, with the mean of the up and dn units and the DC gain Kp.

The divide change, supply, temperature and noise runs must be in lock when their event begins at 5 µs. A run that is not counts as a failure, and its figures are printed with it.

### 3.1 DAC seeds and carry runs

Before the model runs the bench measures the DAC itself on transistors at the corner, through `seed_weights` of the DAC bench (`benches/dac.py`): the nominal copy with the bias and the 30 named seeds dac_s00 to dac_s29, each with delvtrand of 20 mV on every transistor, one DC run a copy at the weight points (all off, each bit alone, counts 1 to 8 at code 0). The DAC bench's own `recentre_errors` lists every re-centre that the segment logic can make with its error, and the worst seed is the one with the largest |error| of a re-centre that changes bit 7 or above, the upper carries that the carry locks cross both ways. The ramps cross the lower carries too, whose errors are smaller. The bench prints the seed, the re-centre and `carry_error_worst_lsb` (schematic). The seed's weights are written into `model_carry.params`, the corner's parameter file with the 20 DAC keys, in the nominal DAC's mean step (Real-number model, Section 2). With `--params FILE` and a file that holds DAC keys, the carry runs take those and no DAC is simulated.

The carry locks start from the override state, so that the lock is placed where it is wanted. For carry c, the coarse code c − 7 with four units has a DAC level L under the seed's weights. Of every modulus and band, the pair whose table needs the least scale s to give 2·M·250 MHz at L, with the pump's net charge held by the proportional path as the loop holds it, is taken, and the run gets `+ring_scale=s`, the preset band, code c − 3, the pump code of the 4 MHz crossover and the finest gear. From 5 µs, as in every other event run, a temperature ramp moves the lock code 14 LSB up and back (`+temp_back=1`) at 0.2 LSB/µs, with its size and sign from drift_temp_per_k and the table's slope there (about 7 to 15 K at tt and 41 K at ff). That needs two upward re-centres to cross c, at codes c + 2 and c + 7, and takes 70 µs each way. The rate stays below the 0.244 LSB/µs that the finest gear follows (1/1024 LSB a cycle), so that a gear run in these locks comes from a carry and not from the drift, while the 165 K ramps show the faster drift. A carry that would need more than 165 K stops the bench. A run that locks, loses nothing and does not cross its carry both ways in LOCKED fails the bench, as does one that is not in lock when its ramp starts.

Each carry run writes its trace. A run's losses are the logic's losses of lock, its unexplained drops of the flag and its gear runs in LOCKED, each entry into gear 4 or coarser (a step of four LSB a cycle) while the state is LOCKED, the gear at which the logic flags a loss of lock. The gear runs are counted from the trace whether the logic flags them or not, so that a logic that failed to flag one is still caught, and a run of gear raises that the logic also flags counts twice. The row is judged against zero, so the double count moves no verdict. The rows are listed below.

| Row | Figure |
|---|---|
| `carry_lock_losses` | sum of the losses over the 17 carry runs, at most 0 |
| `carry_period_excess_pct` | largest excess of a single clk_out period's frequency over 2·M·250 MHz after the first lock, over the 17 runs, at most 1 % |

A line a run names the seed, the carry (or the ramp), the losses with the gear runs among them, the gear raises and the worst period.

A model run that fails its own assertions keeps its figures. The bench prints every figure and then exits non-zero, with each failed run listed. Any other failure of a run or of a measurement stops the bench with a non-zero exit.

## 4. Results

The characterisation gave the figures below (schematic, no mismatch). Each column comes from the whole bench run at its corner on this branch after the changes of this section, `benches/model.py --corner CORNER --dir build/mb_CORNER` (runs mb_tt, mb_ss and mb_ff). `model/params/tt.params` was written by `make model-params` with the same code and holds the tt column. Against the runs before these changes, only the divider delay moved (by +0.13 to +0.26 ps, since it is now read on the first fb edge after 0.3 ns) and the detector figures in the sixth digit. The ss and ff parameter files are kept as test inputs (`tests/cases/model_ss.params`, `tests/cases/model_ff.params`) for the failing divide changes of Section 4.2.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock point at 4.0 GHz (band, code) | 10, 1320 | 12, 1013 | 9, 1197 |
| ring at the lock point (GHz) | 4.0017 | 4.0052 | 4.0030 |
| ring range, band 0 code 0 to band 15 code 2047 (GHz) | 1.0648 to 5.4433 | 0.9841 to 4.8825 | 1.2036 to 5.9053 |
| DAC LSB in the lock band (MHz) | 0.3265 | 0.2927 | 0.3502 |
| Kp at the lock code (GHz/V) | 2.006 | 1.364 | 2.726 |
| pole from vprop to frequency (GHz) | 2.40 | 2.05 | 2.54 |
| share of the DC phase within one reference cycle | 0.983 | 0.981 | 0.984 |
| vbp (V) | 0.3495 | 0.3322 | 0.3669 |
| pump unit, up and dn (µA) | 4.136, 4.164 | 4.260, 4.326 | 4.224, 4.244 |
| pump at code 10, up and dn (µA) | 41.39, 41.66 | 42.96, 43.42 | 42.25, 42.45 |
| net charge into vprop a cycle at zero skew (fC) | +0.299 | +0.490 | +0.154 |
| leakage into vprop with cp_en low, PFD running (nA) | -47.3 | -21.4 | -51.7 |
| leakage into vprop with cp_en low, at DC (nA) | -0.19 | -0.17 | -0.21 |
| PFD reset overlap (ps) | 110.9 | 155.5 | 79.9 |
| ref or fb edge to up or dn (ps) | 85.6 | 121.9 | 60.6 |
| early flips at fb minus ref (ps) | -2.224 | -3.393 | -1.445 |
| pfd_early flips at fb minus ref (ps) | -83.2 | -119.7 | -58.0 |
| divider delay, ring edge to fb (ps) | 135.3 | 187.0 | 99.2 |
| bias start to 1 % of the nring mirror current (ns) | 45.9 | 61.9 | 30.2 |
| ring at the lock code, -40 °C and 125 °C (GHz) | 3.300, 4.909 | 2.832, 4.005 | 4.002, 6.084 |
| ring at the lock code, 0.665 V and 0.735 V (GHz) | 4.045, 3.939 | 4.005, 4.116 | 4.204, 4.002 |
| drift_temp_per_k (ppm/K) | +2436 | +1775 | +3152 |
| drift_vdd_per_v (%/V) | -37.9 | +39.5 | -72.0 |

The early sweep's step is 0.078 ps at every corner, which is the value of `bbpd_window_s`, and `ring_jitter_s` is 0.437 ps (assumed) at every corner.

The ring runs about 0.5 % faster here than in the ring bench at tt (3.983 GHz at band 10, code 1336 there), because the ring bench starts from zero and its bias is still settling when the lower bands are measured. The pump reads 3.5 % above the pump bench, which feeds the pump from ideal 10 µA diodes, where this bench uses the real bias. At tt and ff the ring slows as the supply rises, because its current is set by the bias while its swing follows the supply, and at ss it speeds up. Over the full temperature range the ring moves by 29 to 52 % at a fixed code (F7), which is far beyond the DAC's span of 2.5 band steps, so the model's temperature ramp needs band steps in lock. pfd_early and early flip 57 to 118 ps apart, which is the distance that the hand-over from the PFD's sign to the BBPD must cross.

### 4.1 CPU time of the bench

The CPU time of every characterisation run is listed below, before and after the changes, in seconds. Each run is one ngspice process on one thread, and `early` (11 probes in one process of the offset bench) is counted only in the total. The machine was shared with two other benches' simulations throughout, at a load of 2 to 7 on 8 cores, and the same deck took up to 1.9 times as long from one hour to the next (sweep_high at tt: 68 s at 16:41, 141 s at 17:30). The before columns therefore come from the earlier code (`benches/model.py` of the branch's start, characterisation only, one process). At tt it ran at the same time as the after run, at ss right after the after run, and the first tt column and the ff column come from runs on the quieter machine at 16:38 and 16:50. A run that stalled lists its attempts, and a CPU time of a stalled attempt before the changes is not known, because that attempt's time was overwritten.

| Run | tt before, 16:38 | tt before, 17:35 | tt after, 17:35 | ss before, 17:50 | ss after, 17:42 | ff before, 16:50 | ff after, 17:52 |
|---|---|---|---|---|---|---|---|
| sweep_low | 80.7 | 85.3 | 91.9 | 173.8 | 163.9 | 140.2 (4 ps after a stall at 8 ps) | 6.8 + 164.3 (stall at 8 ps, then 4 ps) |
| sweep_high | 68.4 | 94.7 | 77.0 | 118.3 | 114.7 | 79.6 | 110.6 |
| step | 23.4 | 28.9 | 20.6 | 28.8 | 36.6 | 18.7 | 38.5 |
| nominal | 38.2 | 48.5 | 38.5 | 88.1 | 75.8 | 62.2 (1.5 ps after a stall at 3 ps) | 53.8 + 103.0 (stall at 3 ps, then 1.5 ps) |
| drift, four runs | 34.0 | 48.8 | 40.7 | 63.4 | 55.6 | 30.8 | 66.9 |
| pump | 6.6 | 4.8 | 4.9 | 3.3 | 3.8 | 3.2 | 4.8 |
| detector | 19.4 | 27.0 | 23.2 | 32.2 | 32.8 | 28.5 | 24.2 |
| detector_off | 25.1 | 25.4 | 23.2 | 36.7 | 35.4 | 28.6 | 20.5 |
| pfd_early | 15.9 | 18.1 | 22.4 | 16.3 | 26.5 | 22.2 | 23.4 |
| bias | 17.2 | 19.2 | 10.6 | 26.2 | 10.3 | 19.2 | 15.2 |
| characterisation, CPU | 343.1 | 414.5 | 370.3 | 600.5 | 575.1 | 480.1 | 648.6 |
| characterisation, wall | 202.0 | 419.0 (one process) | 226.5 | 601.2 (one process) | 336.4 | 285.5 | 372.0 |
| model build and runs, CPU | 66 (190 runs) | | 98.4 (363 runs) | | 110.1 | | 113.7 |
| whole bench, CPU | 409.5 | | 468.7 | | 685.2 | | 762.3 |
| whole bench, wall | 248.4 | | 291.6 | | 410.2 | | 449.5 |

The operating points were the one cut that showed in every deck's Newton iterations, which do not depend on the machine's load: with `noopiter` the tt decks took 1544 instead of 2045 iterations (sweep_low), 1546 instead of 2047 (step), 1714 instead of 2215 (nominal), 660 instead of 1161 (detector), 896 instead of 1396 (detector_off) and 930 instead of 1433 (bias), about 2 s of CPU a deck at tt and more at ss. The bias run is 27 % shorter and the nominal run 13 % shorter. Under the same load the characterisation took 11 % less CPU at tt (370 against 415 s), and at ss 4 % less than the earlier code run minutes later (575 against 601 s), and the whole bench at tt took 469 s against 410 s before on the quieter machine, with 363 model runs in place of 190. The whole bench stayed under 12 CPU minutes at tt and ss on this machine, and took 762 s at ff in an hour in which the same ff decks of the earlier code ran up to 1.5 times slower than at 16:50 (sweep_low 205 s against 140 s, and 734 s for the earlier code's characterisation alone between 18:00 and 18:13). The final runs with the logic after (Section 4.2) took 673 s at tt (all on one core), 708 s at ss and 819 s at ff, of CPU, and 674, 424 and 476 s of wall time, at a load of 4 to 7. With the retry from the stalled attempt's operating point, ff took 760 s of CPU and 444 s of wall time (run mb4_ff, characterisation 640 s, nominal 54 + 61 s), so ff stays above 12 CPU minutes on this machine. At ff two runs stall at their first step limit and are run again at half of it, which costs about 190 s of the ff characterisation, and a retry at 3/4 of the step stalled again (Section 5). The aim of about 5 CPU minutes a corner for the characterisation is not met at any corner.

### 4.2 Model figures

The row figures of the model are listed below, each from the whole bench at its corner. The logic before is that of the branch's start, with the lock flag tied to the finest gear. The logic after is the logic branch up to its commit 3b78e9c merged here (lock flag held in LOCKED, capped raises loaded below the prediction under a ceiling, LOCKED loaded from the running mean, same-ratio DIVIDE ignored), run as mb2_tt, mb2_ss and mb4_ff (the last with the retry from the stalled attempt's operating point, which moved no row's outcome against the run before it, mb2_ff). The before figures at tt come from the model runs with the committed parameter file of the branch's start (`--params`, run mrun1), at ff from run cut2_ff, both with the new cases of this bench. Every figure comes from the model fed by the characterisation at its corner.

| Figure (limit) | tt before | ff before | tt after | ss after | ff after |
|---|---|---|---|---|---|
| lock_time_us (at most 3) | 2.726 | 2.690 | 2.842 | 2.734 | 2.698 |
| bandwidth_mhz (3 to 8) | 4.113 | 3.885 | 4.115 | no figure | no figure |
| peaking_db (at most 1.5) | 0.154 | 0.151 | 0.136 | no figure | no figure |
| relock_ns (stretch, at most 500) | 920 | 932 | 784 | 3660 | 740 |
| lock_drops (at most 0) | 226 | 256 | 0 | 0 | 0 |
| divide_overshoot_pct (at most 1) | 2.418 (M 4 to 5) | 3.363 (M 4 to 5) | 0.777 (M 4 to 6) | 1.455 (M 4 to 6) | 2.083 (M 4 to 8) |
| lock_losses | 1 | 2 | 1 | 1 | 1 |

Before the logic change, every one of the 40 noise-free lock runs at tt dropped the flag once within its 6 µs, as did 8 of the 160 noisy ones, the divide-change runs 27 times, the transfer runs from the preset start 24 times and the supply and temperature runs 127 times (226 in all). At ff the count was 256. Every raise overshot: at tt from 0.55 % (M 4 to 8) to 2.42 % (M 4 to 5), at ff from 2.06 to 3.36 %, and M 6 to 8 at tt gave 1.45 %. Both figures therefore see the faults that they were made for: a lock flag that falls after the first lock, and raises that overclock the spine on their first step.

With the logic after at tt no run drops the flag, the largest overshoot is 0.777 % (M 4 to 6, then 0.766 % for M 4 to 8 and 0.738 % for M 4 to 5), every lowering stays below 0.024 %, and every change relocks through its own approach, in 688 to 812 ns. The worst lock time is 2.842 µs (M = 6, ring started 1500 ps after the bias start, seed s3, with noise), 0.15 µs later than any noise-free start. The worst noise-free run of each M locked between 2.626 and 2.690 µs. The falling temperature ramp still loses lock once at every corner, which is the drift of the ring (F7). An earlier merge of the logic (its commit bc4da29, runs mb_tt, mb_ss and mb_ff) gave the same lock times and 0.861 % at tt, and 11.63 % at ss, where a change timed out into a search and the first search band passed one clk_out period of 358.3 ps through the output enable's retiming.

At ss and ff the divide changes of the logic after still fail, so the overshoot row misses and the bandwidth and peaking rows have no figure (the transfer cases after a change slip, and the bench exits non-zero). The failing cases are listed below. Each is reproduced by `make model-verilator CFG=... PARAMS=tests/cases/model_CORNER.params MODEL_ARGS="+divide_m=M +divide_us=5 +stop_us=10 +seed=1 +trace=FILE"`.

| Corner | Change | What the run and its trace show |
|---|---|---|
| ss | M 6 to 7 | The approximation stops at code 1434 with the ring at 3497.8 MHz, 2.2 MHz short of 3.5 GHz and fb 59 ps late, held by the level's ceiling. Gear 10 then climbs 1/64 LSB a cycle, the lock detector does not assert, and at 6114 ns the change times out into a new search with loss of lock flagged (relock 3656 ns). |
| ss | M 8 to 6 | The approximation ends near code 685 with the DAC part of the ring about 43 MHz fast, held by vprop 35 mV below vbp and fb 500 ps early. Gear 10 moves the code down 1/64 LSB a cycle, and the change times out at 6114 ns into a new search (relock 3660 ns). |
| ss | M 7 to 8, 6 to 8, 4 to 8, 8 to 4 | Loss of lock flagged in the change and a new search (relock 3612 to 3676 ns). |
| ss | M 4 to 5, 5 to 6, 6 to 7, 4 to 6, 6 to 8 | Single periods 1.17, 1.10, 1.003, 1.455 and 1.27 % above the higher frequency. |
| ff | M 4 to 8 | The prediction loads band 10, code 666, and the first clk_out periods after the load are 244.90 ps (+2.08 %). The approximation ends near code 534 with fb about 150 ps early, gear 10 does not reach the balance within the change's 256 cycles, and the change times out into a new search at 6114 ns (relock 3620 ns, 3628 ns in mb4_ff). |
| ff | M 4 to 6, 6 to 8 | Single periods 1.20 and 1.17 % above the higher frequency, without a loss of lock. |

These are faults of the logic's divide change at the slow and fast corners: the ceiling and the prediction do not hold there, and gear 10 cannot close the remaining error within the change's time-out of 256 cycles. They are left to the logic.

The trace of a full start at N = 16 with noise, seed 1, at tt (`make model-verilator CFG=4g0 MODEL_ARGS="+trace=build/trace_n16.txt +noise=1 +seed=1 +stop_us=6"`, merged logic, committed parameter file) locked at 2.654 µs and holds 1500 lines.

### 4.3 With the DAC's fine segment

The bench was run once at tt after the logic gained the fine segment and the DAC its first fine segment of eight units (the DAC's commit 34507b7 merged), on the old ring and bias: `build/venv/bin/python benches/model.py --corner tt --dir build/model/tt`, at commit e8b756c with the notes of this section uncommitted. It took 381 s of CPU and 240 s of wall time (characterisation 313 s and 194 s), on a machine shared with other simulations. Its figures against the run mb2_tt of Section 4.2 are listed below. The characterisation figures come from the schematic, the rows from the model.

| Figure | mb2_tt | fine segment |
|---|---|---|
| lock point (band, code) | 10, 1320 | 10, 1315 |
| DAC LSB in the lock band (MHz) | 0.3265 | 0.3264 |
| Kp at the lock code (GHz/V) | 2.006 | 2.003 |
| lock_time_us (at most 3) | 2.842 | 2.722 (M = 8, ring started 2000 ps after the bias start, seed s1) |
| bandwidth_mhz (3 to 8) | 4.115 | 4.099 |
| peaking_db (at most 1.5) | 0.136 | 0.128 |
| relock_ns (stretch, at most 500) | 784 | 752 |
| lock_drops (at most 0) | 0 | 0 (363 runs) |
| divide_overshoot_pct (at most 1) | 0.777 (M 4 to 6) | 0.782 (M 4 to 8) |
| lock_losses | 1 | 1 (the falling temperature ramp, F7) |
| trim error at N = 8 and 16 (%) | | 3.36, -6.97 |

The lock code moved by 5 LSB (about 1.6 MHz at the lock band). The table's codes 1024 and 2047 are now driven as 1020 + 4 and 2043 + 4 through the new DAC, so a fine unit's weight against the binary part's LSB enters the table there. The move was not traced further. The noise-free starts locked between 2.622 and 2.686 µs for every M, and every divide change relocked in 684 to 812 ns with 0 drops and 0 losses. The row figures stay within the spread of the earlier runs, so the fine segment leaves the model's loop as it was, as a linear DAC should. The committed `model/params/tt.params` was not regenerated here.

After the DAC's later commits were merged (its branch up to dc8ff75, which carries the second cut of the ring and bias), the bench was run once more at tt on the merged tree, commit dfedd5d, `build/venv/bin/python benches/model.py --corner tt --dir build/model/tt_merged`. It passed, in 540 s of CPU and 328 s of wall time (characterisation 461 s and 273 s). Lock point band 9, code 712, DAC LSB 0.387 MHz, ring 1.226 to 6.102 GHz, drift -181 ppm/K, pump unit 6.25 µA up and 6.29 µA down. lock_time_us 2.710, bandwidth_mhz 4.202, peaking_db 0.199, relock_ns 764, divide_overshoot_pct 0.742 (M 4 to 6), lock_drops 0 over 363 runs and lock_losses 0. These figures belong to the new ring and bias, which the loop bench's presets do not yet follow.

### 4.4 Crossings

The model bench was run once at each crossing that the specification's ranges allow, outside CI, on the same tree as Section 4.3 (old ring and bias, the DAC's commit 34507b7, logic with the fine segment). Each run set `SIGNOFF_HEADER` to a header of its own (the process's model file, `.temp`, `vdd`, rscale and cscale), `SIGNOFF_NETLIST` to the netlist of the tt run, `SIGNOFF_CORNER`, `SIGNOFF_VDD`, `SIGNOFF_TEMP`, `SIGNOFF_RSCALE`, `SIGNOFF_CSCALE` and `SIGNOFF_DIR`, and ran `benches/model.py --corner CORNER` with CORNER the process corner. Crossing (a) ran with the bench's two processes cut to one, beside the loop bench, the others with two. (a) and (b) keep the corner's passives. Every run was made on 21 December 2026. The figures come from the schematic (characterisation) and the model (rows).

| Block | Bench | Crossing | Figure | Limit or design target | Result | Run |
|---|---|---|---|---|---|---|
| model (all blocks, logic) | model | (a) ss, 0.665 V, -40 °C, rscale = cscale = 1.2 | no figure: band 0 at code 0 gave 2 ring edges in its window, the ring below 0.8 GHz or stopped | ring table of every band, lock_time at most 3 µs | fail, the bench stopped in the lower sweep | `build/cross/a_ss_0v665_m40`, 213 s of CPU |
| model | model | (b) ff, 0.665 V, 125 °C, rscale = cscale = 0.8 | no figure: the nominal run's operating point failed (time step too small in the transient operating point at 1.5, 0.75 and 0.375 ps) | as above | fail, the bench stopped after the sweeps | `build/cross/b_ff_0v665_125`, 388 s of CPU, 220 s of wall time |
| model | model | (c) ss, 0.70 V, 125 °C, rscale = cscale = 0.8 | ring 1.744 to 7.874 GHz, lock point band 5 code 692, DAC LSB 0.539 MHz; 66 of the 200 starts never locked (15 at M = 4, all 40 at M = 5, 11 at M = 8), so lock_time has no figure, and M = 6 and 7 locked by 2.702 µs; divide_overshoot_pct 75.95 (M 4 to 6); relock 756 ns; lock_drops 0 over 363 runs | lock_time at most 3 µs, divide_overshoot_pct at most 1, lock_drops 0 | fail (lock_time, divide_overshoot_pct), lock_drops met | `build/cross/c1_ss_rc0v8`, 400 s of CPU, 240 s of wall time |
| model | model | (c) ff, 0.70 V, -40 °C, rscale = cscale = 1.2 | no figure: band 0 at code 0 gave 2 ring edges in its window | as above | fail, the bench stopped in the lower sweep | `build/cross/c2_ff_rc1v2`, 256 s of CPU, 141 s of wall time |

At (a) and at ff with the passives 1.2 times high, the old ring at band 0, code 0 runs below the 0.8 GHz that the lower sweep's windows are sized for, so the bench stops there. At ss with the passives 0.8 times low the bias gives more current, the ring spans 1.74 to 7.87 GHz and its DAC LSB is 0.539 MHz, 60 % above the 0.336 MHz that the logic's DAC LSB field assumes at reset. Starts at M = 4, 5 and 8 then fail to lock within the run, and the raises from M = 4 overshoot by up to 76 %. These runs were not made with the logic before the fine segment, so whether the fine segment has a share in them is not known, although the model's DAC is linear and sees only the nominal value. They fall on the ring, bias and the logic's DAC LSB assumption, and were not mended here. The loop bench (the only bench of the top level's drivers) was not run at any crossing, because one settling run costs about 22 CPU minutes.

### 4.5 DAC seeds and carry runs

The bench with the DAC seeds and the carry runs was run on 22 December 2026 from 15:33 by `signoff sim -j 1 signoff/nukcoreclock.toml model --corner tt,ss,ff` (run sig_fin), on commit 88c96ce (the logic with the gear-run loss of lock) with this note's changes to the model and the bench and with the DAC bench's `seed_weights` as it stood uncommitted in the working tree. The circuits are those of the commit, because the working tree's outbuf (self-biased input stage) stopped the oscillator decks at their operating point (singular matrix at `xcore.xoutbuf.rb`, then a time step too small). The DAC weights come from the schematic, the rows from the model. The figures are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| worst seed | dac_s05 | dac_s05 | dac_s05 |
| its worst upper re-centre, from 1024 down across bit 10 (LSB of bit 0) | −460.45 | −372.33 | −521.87 |
| carry_lock_losses (at most 0) | 5333 | 5661 | 1044 |
| carry_period_excess_pct (at most 1) | 11.01 (carry 1024) | 10.63 (carry 1024) | 20.18 (falling ramp) |
| losses in the rising and falling 165 K ramps | 997, 2840 | 1099, 2555 | 444, 438 |
| worst period in those ramps (%) | +5.52, +0.87 | +3.34, +3.41 | +19.64, +20.18 |
| carry locks with a loss | 15 of 15 | 15 of 15 | 15 of 15 |
| lock_losses (supply and ideal-DAC temperature runs) | 2 | 2 | 2 |
| lock_drops (at most 0) | 0 over 380 runs | 0 over 380 runs | 0 over 380 runs |
| whole bench, CPU and wall (s) | 540.5, 339.3 | 537.2, 340.7 | 540.4, 321.0 |
| characterisation, CPU (s) | 398.2 | 412.5 | 409.3 |

Both rows miss by far with the worst seed at every corner. At ff the ramps give the worst periods (about 20 % fast), and carry 1024 gave 10.91 %. Almost every loss is a gear run in LOCKED, and several locks also lost lock as the logic flags it. In dac_s05 bit 10 weighs 1377 of the model's LSB and bit 9 401 (tt), so a re-centre across 1024 steps the ring by about 530 LSB (about 200 MHz at tt), which no fine count can take back. The other carries fail on the same seed's smaller errors of bits 7 to 9, and the ramps cross many of them. With the ideal DAC the same 15 locks lose nothing (Section 5, item 12). The rows will stay missed until every step that the loop takes in lock stays small under mismatch, which is a change of the DAC or of the re-centre, outside the model.

The two losses of `lock_losses` are the ±5 % supply steps (1 µs ramps from 5 µs), which with the logic of commit 88c96ce flag a loss of lock at 6.73 µs at tt. Before that commit (runs sig_mix_tt, sig_mix_ss and sig_mix_ff, an earlier state of this bench) they lost nothing, so the new gear-run rule of the logic takes them as losses. That figure is not a row.

A trial of the DAC seeds on the working tree's R-2R idac (not committed, not in sig_fin), with the bias of the commit at tt, gave dac_s19 as the worst seed with a re-centre error of −6.11 LSB of bit 0 (from 1028 down across bit 10), against −460.45 LSB on the committed idac. Its 31 DC runs took 347 s of CPU against 24.8 s on the committed idac, so on that DAC the seeds alone would add about 5.5 CPU minutes a corner to this bench. The carry rows were not run on it.

The CPU against the same bench without the carry runs (sig_base_tt, 14:10, the commit before the logic change) is listed below at tt. The machine was shared with other benches throughout, so the characterisation, which did not change, moved by 91 s between the runs.

| Part | sig_base_tt | sig_fin, tt |
|---|---|---|
| characterisation | 489.4 s | 398.2 s |
| DAC seeds, Verilator build and model runs | 76.2 s | 142.3 s |
| whole bench | 565.6 s | 540.5 s |

The new part costs about 66 s a corner: the 31 DAC copies (24.8 s in a run of their own at tt), the two 1 ms ramps with their traces (about 12 s each) and the 15 carry locks (about 1.2 s each), less about 10 s that the -O3 build saves on every model run. No cut of simulated time elsewhere was found that keeps every figure, because the model runs that the bench had before take about 55 s of which the two 1 ms ideal-DAC ramps are 20 s, and every characterisation run already sits at the least time that its figure needs (Sections 2 and 5). The bench's CPU therefore grows by about 66 s a corner, about 12 % of its own, and CI's total CPU grows by that amount at each corner.

## 5. Failures met

1. A ring started from zero node voltages with the bias preset by `.ic` ran 4 % slow at first and was still rising by 0.4 % a nanosecond after 8 ns (3.65 to 3.80 GHz against 3.903 GHz settled), because charge sharing left nring 5 mV low and the bias had to refill its 8 pF filter. The oscillator decks now start from the operating point with osc held low.
2. That operating point failed in ngspice's transient op (time step too small) with the kit flip-flops of outbuf and divcnt. `.option rshunt=1e10 itl1=500` lets it converge. The shunt takes 0.04 nA from nring, which is bypassed to its diode while fast_start is high.
3. The step fit needs eight ring edges before the step and one reference period after it, so the step is placed at 3.2 ns and the run lasts 7.4 ns. divcnt nearly triples the cost of a nanosecond, so it was moved from the step run to the shorter nominal run.
4. The lower sweep at an 8 ps step limit aborted with a time step too small at ss (20.2 ns) and at ff (0.15 ns), both times on the inner node of the kit inverter that held pd low. The static controls of the oscillator decks are now tied to the rails, and the lower sweep ran at 8 ps at ff without a stall. A run that still stalls is run again at half the step limit, twice at most.
5. The operating point of the bias start deck failed at ff (-40 °C), because the disabled pump's off stacks leave nodes set by leakage alone. The deck now uses `.option rshunt=1e10 itl1=500`, as the pump bench does.
6. At ff the lower sweep still stalls at 8 ps (within its first nanosecond, on the inner node of the band2 or band3 driver) and the nominal run at 3 ps (at 0.15 ns, on an inner node of the bias), so both run again at half the step. Because they stall in every attempt, at ff both now start at the step that their retry used (4 ps and 1.5 ps). In a hand run of the bench at ff (`benches/model.py --corner ff`, loaded by a loop bench run) that took the nominal run to 89 s and the whole bench to 724 s of CPU, against 760 s for the same machine's run mb4_ff, with every row figure the same to its printed digits and the parameters the same within 1e-5. A lower sweep at 5 ps ran at ff without a stall but took 166 s, about what 4 ps takes, so 4 ps was kept. Tying the band and code bits that never move to their rails moved the ff stall to the bias's own inverter (`xcore.xbias.pdb`) and made the lower sweep at tt stall at 0.69 ns at 8 ps, where it ran with its drivers, so the drivers were kept. Raising itl4 to 50, abstol to 1e-10, vntol to 1e-5, xmu to 0.45, gear integration and the default solver left the ff stall in place. A retry at 3/4 of the step passed the first 3 ns at ff but stalled later in the run, after 86 s of CPU, so the retry stays at half the step.
7. A `.nodeset` from another run's operating point only helped at the same band, code and temperature (42 instead of about 2000 Newton iterations at tt). From another band or temperature it took 1660 to 6100 iterations, seeding the nominal run without its divcnt nodes took 147 s, and with `noopiter` a nodeset gives nothing, since gmin stepping starts afresh. A start with `uic` from the step run's operating point gave the nominal run a ring 6 % slow. None of these is used, and a nodeset serves only the retry of a stalled run, from that run's own operating point (item 6).
8. A larger step limit in the sweeps moved the ring table: 5 ps in the upper sweep at tt changed every frequency by 300 to 900 ppm (1 to 3 DAC steps at 4 GHz), and 10 ps in the lower sweep stalled at 0.69 ns. Settling of 0.2 ns after a code step moved the lower sweep's frequencies by up to 0.08 %, because single periods scatter by about 100 ppm after a step. The steps and windows stay as they were.
9. The merged logic drops the lock flag on the edge that takes the DIVIDE write, which the testbench marked as a divide change only after the write had finished, so every change counted as a drop (62 at tt). The testbench now marks the change before its write.
10. The first carry locks began their drift 2 µs after the preset start, and with the worst seed's weights four of them (carries 128, 896, 1152 and 1920 at tt) locked only after 2.0 to 2.5 µs, so the bench stopped on them. The drift now begins at 5 µs, as every other event run's does.
11. The seeds' weights are given by the DAC bench in the LSB of bit 0. The nominal copy's upper bits fall short of 2^k (bit 10 weighs 885 of them), so those weights put the table's point 1020 + 4 at a level of 894 and moved the lock point by about 130 LSB. The bench now divides every weight by the nominal copy's mean step from (0, 0) to 2043 + 4, which puts that point at 1029.4.
12. The carry locks first drifted at the 165 K ramp's rate in kelvin. At ff the ring drifts only -44.6 ppm/K at its lock code, so 14 LSB took 41 K and 250 µs each way, and the ff bench took 728 s of CPU (run sig_mix_ff). The drift is now set in LSB (0.2 LSB/µs, 70 µs each way at every corner). With the ideal DAC the 15 locks at tt and at ff (parameter files of runs sig_mix_tt and sig_mix_ff) crossed every carry both ways with no loss and a worst period 0.035 % fast, so the locks lose nothing by themselves.
