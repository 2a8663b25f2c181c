# Model bench

## 1. Design

The model bench (`benches/model.py`) is the command bench `model` of the sign-off configuration. At its corner it characterises the analog blocks on transistors, writes the parameter file of the real-number model, and runs the model with the real logic under Verilator. Under signoff the corner header and the block netlists come from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and the runs go to `$SIGNOFF_DIR`. By hand the same decks are built from `circuits/` and the locked corners:

    build/venv/bin/python benches/model.py --corner tt [--dir RUNDIR]
    build/venv/bin/python benches/model.py --corner tt --write-params model/params/tt.params
    build/venv/bin/python benches/model.py --params FILE --dir RUNDIR

The second form stops after the parameter file (`make model-params` calls it). The third runs the model from a given file without characterising. Each characterisation figure comes from the schematic with estimated wire loads and no mismatch, and each row figure from the model. The bench prints a `note:` line before each group that says which, and a `note:` line with the CPU time of each characterisation run, every attempt of a retried run included.

## 2. Characterisation

At most two ngspice processes run at once, each on one thread. The runs are listed below with the parameters that they give.

| Run | Blocks and loads | Stimulus | Parameters |
|---|---|---|---|
| sweep_low, sweep_high | bias, DAC, ring, div2, outbuf into 150 fF | bands 0 to 7 and 8 to 15, each at codes 0, 1024 and 2047, through kit inverters, vprop held at vbp | `ring_hz_bBB_cCCCC` |
| step | as the sweep | 20 mV step of vprop in 10 ps at the 4.0 GHz lock code | `kp_hz_per_v`, `kp_pole_hz` |
| nominal | as the sweep with divcnt at M = 4 on div2 | lock code at the corner, 2.6 ns | `div_delay_s`, the frequency that the drift is taken against |
| drift | as the sweep | lock code at -40 and 125 °C, and at 0.665 and 0.735 V | `drift_temp_per_k`, `drift_vdd_per_v` |
| pump | bias and pump at DC, vprop held at vbp | codes 5, 10 and 20 forced up and down, then cp_en low | `icp_unit_up_a`, `icp_unit_dn_a`, `vbp_v` |
| detector | bias, PFD into the pump at code 10, BBPD on dn | ref and fb at zero skew through kit inverters | `pfd_reset_s`, `pfd_delay_s`, `cp_charge_c` |
| detector_off | as the detector run with cp_en low | as the detector run | `cp_leak_a` |
| early | BBPD (the BBPD offset bench without mismatch) | bisection of fb's edge, 11 runs | `bbpd_offset_s`, `bbpd_window_s` |
| pfd_early | BBPD | the same bisection on dn's edge, read at pfd_early | `pfd_early_offset_s` with the detector run |
| bias | bias with DAC, ring (held in power-down) and disabled pump as loads | pd falls with fast_start high, 110 ns | `bias_start_s` |

The lock point is the band and code that give 4.0 GHz nearest to mid code, linear between the table's codes. Every oscillator run starts from its operating point with osc held low, so the ring runs from the first picosecond with the bias, DAC and mirrors at their DC values. The operating points of the oscillator, detector and bias decks go straight to gmin stepping (`noopiter`), because plain Newton failed after its 500 iterations in every one of them. The operating point is the same to the printed digits at tt (0 V of difference in the oscillator decks, 0.28 mV on one node of the detector deck), and each deck saves about 500 Newton iterations. A run that stops on a time step too small is run again at half its step limit, twice at most. Frequencies are taken over the whole periods in each window, 0.3 ns after a band or code step (0.8 ns after the start). A window is sized for three periods at 0.8 times a generic estimate of the band's frequency, and a window with fewer than three edges fails the run.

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
| Every run | 363 | | `lock_drops`, the sum |

The transfer runs keep the ring's budgeted jitter on (`+noise=1`). Without it the BBPD gives one sign for as long as the modulation holds the phase to one side, the gear rises (73 raises in one noiseless run at 1 MHz), and the measured peaking belongs to the raised gear instead of the trimmed loop. The modulation is 5 ps, about the size of that jitter, for the same reason. Each frequency is run twice with the same seed and opposite modulation. The two runs are identical up to the modulation's start, so their edges pair one for one, and half the difference of each pair is the response to the modulation with the jitter's own share removed. A single run at 20 ps gave gains that scattered by ±0.4 dB below 1 MHz, where the pair gives a smooth curve.

The edge-phase code (`nukmeasure/edgephase.py`) takes half the difference of the paired clk_out edges and of the paired reference edges, fits each at the modulation frequency with an offset and a slope from 2 µs after the modulation starts, over whole modulation periods and at least 3 µs or three periods, and divides the two. A pair that differs before the modulation starts, or whose edges no longer pair (a slip), fails the measurement. The bandwidth is the -3 dB point, interpolated in log frequency, and the peaking the largest gain above 0 dB at the measured frequencies. The lowest frequency must be tracked within 1 dB and 30 degrees, or the measurement fails. Of the four transfer cases, `bandwidth_mhz` is the one with the least margin to the 3 to 8 MHz limits and `peaking_db` the largest. Each case is also printed on its own (`bandwidth_n16_mhz`, `bandwidth_n8_after_change_mhz` and so on).

Two more cases start from the override state (`+preset=1`) at the lock point of their N, with the pump code that gives the 4 MHz crossover from the parameter file and the integral path in its finest gear. They show the loop's own response while the start-up cannot be relied on, and they are printed as `bandwidth_preset_n16_mhz` and so on, apart from the rows.

The lock runs start the ring against the reference over one whole reference period. The bias start ends on a whole nanosecond after a reference edge, so a phase of the reference alone, as the lock case used before, moved the ring's start only on that grid. The worst of the 200 runs is the row figure, and the worst run of each M, with and without noise, is printed as a note.

`lock_drops` counts the falls of the lock flag after its first rise in every run of the bench, lock runs with and without noise included. A fall during a divide change (from the DIVIDE write to the next rise) or within two reference cycles of a loss-of-lock event is explained and not counted. Each run with a drop is named in a note.

`divide_overshoot_pct` is the largest excess of a single clk_out period's frequency over the higher of the two frequencies of a change (2·max(M)·250 MHz), in percent, over every period from the DIVIDE write to the end of the run and over all 14 changes. Each change's own figure is printed as `divide_overshoot_mM_to_mM_pct`, and it is negative when every period of that change is longer than a period of the higher frequency. The row figure has no negative value. A change in which no period exceeds the higher frequency has no excess, so the row figure is zero when no change has one. In practice the zero is not reached, because the loop is locked at the higher frequency either before or after each change, and its delta-sigma alone gives single periods about 0.01 % above it without noise. A change run that does not relock within its 10 µs is a failure of the bench. A gap in clk_out only gives a long period, and the output stays enabled through a change.

The trim is judged from the pump code that the logic holds at the end of the lock runs at N = 16 and N = 8 without noise and with the ring started 0 ps after the bias start. `trim_error_n16_pct` and `trim_error_n8_pct` give the crossover Icp·R·Kp/(2π·N) of that code against the 4 MHz target, with the mean of the up and dn units and the DC gain Kp.

The divide change, supply, temperature and noise runs must be in lock when their event begins at 5 µs. A run that is not counts as a failure, and its figures are printed with it.

A model run that fails its own assertions keeps its figures. The bench prints every figure and then exits non-zero, with each failed run listed. Any other failure of a run or of a measurement stops the bench with a non-zero exit.

## 4. Results

The characterisation gave the figures below (schematic, no mismatch). The tt column comes from the run that wrote `model/params/tt.params`, made after the disabled pump's leakage moved to the detector_off run and after the offset bench took the core's own ref and fb drivers, which moved the flip of early at tt from -0.039 ps to -2.224 ps. The ss and ff columns come from one run each, made before the static controls of the oscillator decks were tied to the rails (kit inverters on them, 6 ps step in the lower sweep). At tt that change moved the fitted pole by 0.26 % and every other figure by less than 0.02 %. The ss and ff parameter files are not committed.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock point at 4.0 GHz (band, code) | 10, 1320 | 12, 1013 | 9, 1197 |
| ring at the lock point (GHz) | 4.0017 | 4.0052 | 4.0030 |
| ring range, band 0 code 0 to band 15 code 2047 (GHz) | 1.0648 to 5.4433 | 0.9842 to 4.8825 | 1.2036 to 5.9053 |
| DAC LSB in the lock band (MHz) | 0.3265 | 0.2927 | 0.3502 |
| Kp at the lock code (GHz/V) | 2.006 | 1.364 | 2.727 |
| pole from vprop to frequency (GHz) | 2.40 | 2.06 | 2.49 |
| share of the DC phase within one reference cycle | 0.983 | 0.981 | 0.984 |
| vbp (V) | 0.3495 | 0.3322 | 0.3669 |
| pump unit, up and dn (µA) | 4.136, 4.164 | 4.260, 4.326 | 4.224, 4.244 |
| pump at code 10, up and dn (µA) | 41.39, 41.66 | 42.96, 43.42 | 42.25, 42.45 |
| net charge into vprop a cycle at zero skew (fC) | +0.299 | +0.490 | +0.154 |
| leakage into vprop with cp_en low, PFD running (nA) | -47.3 | not run | not run |
| leakage into vprop with cp_en low, at DC (nA) | -0.19 | -0.17 | -0.21 |
| PFD reset overlap (ps) | 110.9 | 155.5 | 79.9 |
| ref or fb edge to up or dn (ps) | 85.6 | 121.9 | 60.6 |
| early flips at fb minus ref (ps) | -2.224 | -0.038 | -0.041 |
| pfd_early flips at fb minus ref (ps) | -83.2 | -118.2 | -57.5 |
| divider delay, ring edge to fb (ps) | 135.1 | 186.9 | 99.1 |
| bias start to 1 % of the nring mirror current (ns) | 45.9 | 62.0 | 30.2 |
| ring at the lock code, -40 °C and 125 °C (GHz) | 3.300, 4.909 | 2.832, 4.005 | 4.002, 6.084 |
| ring at the lock code, 0.665 V and 0.735 V (GHz) | 4.045, 3.939 | 4.005, 4.116 | 4.204, 4.002 |
| drift_temp_per_k (ppm/K) | +2436 | +1775 | +3152 |
| drift_vdd_per_v (%/V) | -37.9 | +39.5 | -72.0 |
| CPU time, wall time (s) | 366, 220 | 623, 378 | 726, 396 |

The early bisection's last bracket is 0.078 ps at every corner, which is the value of `bbpd_window_s`, and `ring_jitter_s` is 0.437 ps at every corner.

The ring runs about 0.5 % faster here than in the ring bench at tt (3.983 GHz at band 10, code 1336 there), because the ring bench starts from zero and its bias is still settling when the lower bands are measured. The pump reads 3.5 % above the pump bench, which feeds the pump from ideal 10 µA diodes, where this bench uses the real bias. At tt and ff the ring slows as the supply rises, because its current is set by the bias while its swing follows the supply, and at ss it speeds up. Over the full temperature range the ring moves by 29 to 52 % at a fixed code (F7), which is far beyond the DAC's span of 2.5 band steps, so the model's temperature ramp needs band steps in lock. pfd_early and early flip 57 to 118 ps apart, which is the distance that the hand-over from the PFD's sign to the BBPD must cross.

The whole bench, run by `signoff sim signoff/nukcoreclock.toml model`, took 506 s of CPU and 330 s of wall time at tt (with single transfer runs, before they were paired), 597 s and 337 s at ss, and 704 s and 415 s at ff, against the 15 minutes of CPU allowed a corner. The model's build and its runs take about 35 s and 90 s of that. The bench's time-out in the configuration is 60 minutes. The machine was loaded by other simulations during every run (a load of 5 to 8 on 8 cores), which raises each CPU figure. At tt the two sweep runs took 190 s, the nominal run with divcnt 58 s, the step run 31 s and the detector run 29 s. The characterisation stays above the aim of about 5 CPU minutes a corner at every corner.

### 4.1 Model figures

The model runs at tt were made with `model/params/tt.params` and the logic and model as merged on this branch, under Verilator, with `benches/model.py --params`. No run from reset locked within its 6 µs, so `lock_time_us` is -1 and the rows lock time, bandwidth, peaking and relock have no passing figure. The transfer cases from reset have no clk_out edges, because the output stays disabled until the first lock. The figures are listed below.

| Figure | Value | Run |
|---|---|---|
| lock_time_us | -1 (40 of 40 runs without lock in 6 µs) | lock, start from reset |
| trim code at N = 16 and N = 8 (crossover error) | 9 (-6.8 %), 5 (+3.5 %) | lock runs at zero phase, last code |
| bandwidth, peaking at N = 16 | 4.60 MHz, 0.02 dB | preset start, pump code 10 |
| bandwidth, peaking at N = 8 | 4.63 MHz, 0.12 dB | preset start, pump code 5 |
| relock_ns | -1 (never in lock before the change) | relock |
| lock time in the 1 ms temperature runs (rising, falling) | 30.9 µs, 26.0 µs | case 1 |
| gear raises, lock drops, lock losses over the rising ramp | 7957, 158, 0 | case 1 |
| gear raises, lock drops, lock losses over the falling ramp | 6780, 5, 2 | case 1 |
| supply steps | never in lock before the step | case 1 |
| lock time, then gear raises and lock drops with noise | 46.1 µs, 0, 0 over the 59 µs left | case 2 |

The same bench at ss (`signoff sim`, with the ss characterisation) gave these model figures: 4 of the 40 runs from reset locked, all at N = 8 and at 2.878 µs, the trim codes were 12 (+4.8 %) at N = 16 and 6 (+4.8 %) at N = 8, and the preset cases gave 4.40 MHz with 0.03 dB at N = 16 and 4.82 MHz with 0.10 dB at N = 8. The temperature runs at ss first locked at 49 and 89 µs, and the noise run at 12.3 µs.

The same bench at ff (`signoff sim`, with the ff characterisation) gave these model figures: 4 of the 40 runs from reset locked, all at N = 8 and at 2.918 µs, the trim codes were 9 (+3.3 %) at N = 16 and 4 (-8.2 %) at N = 8, and the preset cases gave 4.35 MHz with 0.03 dB at N = 16 and 3.91 MHz with 0.16 dB at N = 8. The temperature runs at ff first locked at 583 and 735 µs.

The preset cases show that the loop itself, trimmed to its 4 MHz crossover, meets the bandwidth and peaking limits at both N. The temperature runs show the F7 drift at work once the loop has locked: the ring moves by 2436 ppm/K, the integral path raises its gear thousands of times, and the lock flag falls again and again. Every lock time from reset that was seen is an order of magnitude above the 3 µs limit. The trace of one run at N = 16 shows the DAC code cycling between about 930 and 1860 during acquisition, so the integral acquisition of the present logic does not converge. The figures must be taken again when the logic is mended.

### 4.2 Model figures with the present parameter file

The leakage of the disabled pump was moved to the detector_off run, and `model/params/tt.params` was written again, which also took the present offset bench's flips of early and pfd_early. The bench was then run whole at tt (`benches/model.py --corner tt`, 426 s of CPU, 262 s of wall time). The model runs were repeated with `--params` on the file as it stood before and on the new file with the leakage at its DC value, to tell the two changes apart. The row figures of the model at tt are listed below.

| Figure | File before | New file, DC leakage | New file |
|---|---|---|---|
| lock_time_us (at most 3) | 2.802 | 2.810 | 2.810 |
| bandwidth_mhz (3 to 8) | 4.111 | 4.110 | 4.110 |
| peaking_db (at most 1.5) | 0.161 | 0.134 | 0.134 |
| relock_ns (stretch, at most 500) | 988 | 1028 | 1024 |
| lock_losses over the supply and temperature runs | 1 | 1 | 1 |
| trim error at N = 16 and N = 8 (%) | -6.84, +3.52 | -6.84, +3.52 | -6.84, +3.52 |

In all three the falling temperature ramp lost lock once, which is the temperature drift still pending, so the bench exits non-zero. With the file before, two of the preset transfer runs at N = 8 also failed their lock-time assertion.

## 5. Failures met

1. A ring started from zero node voltages with the bias preset by `.ic` ran 4 % slow at first and was still rising by 0.4 % a nanosecond after 8 ns (3.65 to 3.80 GHz against 3.903 GHz settled), because charge sharing left nring 5 mV low and the bias had to refill its 8 pF filter. The oscillator decks now start from the operating point with osc held low.
2. That operating point failed in ngspice's transient op (time step too small) with the kit flip-flops of outbuf and divcnt. `.option rshunt=1e10 itl1=500` lets it converge. The shunt takes 0.04 nA from nring, which is bypassed to its diode while fast_start is high.
3. The step fit needs eight ring edges before the step and one reference period after it, so the step is placed at 3.2 ns and the run lasts 7.4 ns. divcnt nearly triples the cost of a nanosecond, so it was moved from the step run to the shorter nominal run.
4. The lower sweep at an 8 ps step limit aborted with a time step too small at ss (20.2 ns) and at ff (0.15 ns), both times on the inner node of the kit inverter that held pd low. The static controls of the oscillator decks are now tied to the rails, and the lower sweep ran at 8 ps at ff without a stall. A run that still stalls is run again at half the step limit, twice at most.
5. The operating point of the bias start deck failed at ff (-40 °C), because the disabled pump's off stacks leave nodes set by leakage alone. The deck now uses `.option rshunt=1e10 itl1=500`, as the pump bench does.
