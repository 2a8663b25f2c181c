# Model bench

## 1. Design

The model bench (`benches/model.py`) is the command bench `model` of the sign-off configuration. At its corner it characterises the analog blocks on transistors, writes the parameter file of the real-number model, and runs the model with the real logic under Verilator. Under signoff the corner header and the block netlists come from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and the runs go to `$SIGNOFF_DIR`. By hand the same decks are built from `circuits/` and the locked corners:

    build/venv/bin/python benches/model.py --corner tt [--dir RUNDIR]
    build/venv/bin/python benches/model.py --corner tt --write-params model/params/tt.params
    build/venv/bin/python benches/model.py --params FILE --dir RUNDIR

The second form stops after the parameter file (`make model-params` calls it). The third runs the model from a given file without characterising. Each characterisation figure comes from the schematic with estimated wire loads and no mismatch, and each row figure from the model. The bench prints a `note:` line before each group that says which.

## 2. Characterisation

At most two ngspice processes run at once, each on one thread. The runs are listed below with the parameters that they give.

| Run | Blocks and loads | Stimulus | Parameters |
|---|---|---|---|
| sweep_low, sweep_high | bias, DAC, ring, div2, outbuf into 150 fF | bands 0 to 7 and 8 to 15, each at codes 0, 1024 and 2047, through kit inverters, vprop held at vbp | `ring_hz_bBB_cCCCC` |
| step | as the sweep | 20 mV step of vprop in 10 ps at the 4.0 GHz lock code | `kp_hz_per_v`, `kp_pole_hz` |
| nominal | as the sweep with divcnt at M = 4 on div2 | lock code at the corner | `div_delay_s`, the frequency that the drift is taken against |
| drift | as the sweep | lock code at -40 and 125 °C, and at 0.665 and 0.735 V | `drift_temp_per_k`, `drift_vdd_per_v` |
| pump | bias and pump at DC, vprop held at vbp | codes 5, 10 and 20 forced up and down, then cp_en low | `icp_unit_up_a`, `icp_unit_dn_a`, `cp_leak_a`, `vbp_v` |
| detector | bias, PFD into the pump at code 10, BBPD on dn | ref and fb at zero skew through kit inverters | `pfd_reset_s`, `pfd_delay_s`, `cp_charge_c` |
| early | BBPD (the BBPD offset bench without mismatch) | bisection of fb's edge, 11 runs | `bbpd_offset_s`, `bbpd_window_s` |
| pfd_early | BBPD | the same bisection on dn's edge, read at pfd_early | `pfd_early_offset_s` with the detector run |
| bias | bias with DAC, ring (held in power-down) and disabled pump as loads | pd falls with fast_start high | `bias_start_s` |

The lock point is the band and code that give 4.0 GHz nearest to mid code, linear between the table's codes. Every oscillator run starts from its operating point with osc held low, so the ring runs from the first picosecond with the bias, DAC and mirrors at their DC values. Frequencies are taken over the whole periods in each window, 0.3 ns after a band or code step (0.8 ns after the start). A window is sized for three periods at 0.8 times a generic estimate of the band's frequency, and a window with fewer than three edges fails the run.

The step run is fitted by the shared step fit (`nukmeasure/stepfit.py`), which fits the ring's edges as phase through one pole. The divider delay is the median, over the fb edges of the nominal run, of the time from the ring edge that clocked div2 to the fb edge that it caused. The drift parameters are the frequency change over the whole range (165 K, 70 mV) divided by the corner's own frequency at the lock code.

The unit pump currents are least-squares slopes through zero over the three codes. The net charge is the integral of the current into vprop over one reference cycle at zero skew, and it is positive when it raises vprop. pfd_early flips at the fb-minus-ref skew equal to the dn threshold of the pfd_early bisection less the fb-to-dn delay of the detector run. The bias start ends when the current of a 20-fin mirror on nring stays within 1 % of its final value.

`r_prop_ohm` and `c_ripple_f` are read from `.subckt cp` in the netlist at the corner's rscale and cscale. `ring_jitter_s` puts the whole jitter budget of 3.9 ps rms on the ring as white period jitter and carries it through a first-order loop at the 4 MHz crossover, which corrects a share 2π·f_c/f_out of the time error each ring cycle. The period jitter is then 3.9 ps · √(4π·f_c/f_out) = 0.437 ps.

## 3. Model runs

The model is built with Verilator in the run folder, and its runs go two at a time. The cases are listed below.

| Case | Runs | Settings | Figure |
|---|---|---|---|
| Lock | 40 | M = 4 to 8, reference phase 0 to 3500 ps in 500 ps steps, 6 µs | `lock_time_us`, the worst run, where a run that never locks (-1) is worse than any |
| Transfer | 48 | N = 16 and N = 8, and each after a divide change from the other at 5 µs, 12 frequencies from 0.3 to 30 MHz spaced evenly in log, 20 ps of reference phase from 5 µs (7 µs after a change) | `bandwidth_mhz`, `peaking_db` |
| Relock | 1 | M = 8, divide register to M = 6 at 5 µs | `relock_ns` |
| Supply and temperature (case 1) | 4 | ±5 % supply step with a 1 µs ramp at 5 µs, ±165 K over 1 ms from 5 µs | `lock_losses`, the sum |
| Noise (case 2) | 1 | M = 8, `+noise=1`, 100 µs from 5 µs | `gear_raises`, `lock_drops` |

The transfer runs keep the ring's budgeted jitter on (`+noise=1`). Without it the BBPD gives one sign for as long as the modulation holds the phase to one side, the gear rises (73 raises in one noiseless run at 1 MHz), and the measured peaking belongs to the raised gear instead of the trimmed loop. Two more cases start from the override state (`+preset=1`) at the lock point of their N, with the pump code that gives the 4 MHz crossover from the parameter file and the integral path in its finest gear. They show the loop's own response while the start-up cannot be relied on, and they are printed as `bandwidth_preset_n16_mhz` and so on, apart from the rows.

The transfer is measured from 2 µs after the modulation starts, over whole modulation periods and at least 3 µs or three periods. The edge-phase code (`nukmeasure/edgephase.py`) takes the time error of every clk_out edge against the ideal clock at N times the reference and the reference's own, fits each at the modulation frequency with an offset and a slope, and divides the two. The bandwidth is the -3 dB point, interpolated in log frequency, and the peaking the largest gain above 0 dB at the measured frequencies. The lowest frequency must be tracked within 1 dB and 30 degrees, or the measurement fails. Of the four transfer cases, `bandwidth_mhz` is the one with the least margin to the 3 to 8 MHz limits and `peaking_db` the largest. Each case is also printed on its own (`bandwidth_n16_mhz`, `bandwidth_n8_after_change_mhz` and so on).

The trim is judged from the pump code that the logic holds at the end of the lock runs at N = 16 and N = 8 with zero start phase. `trim_error_n16_pct` and `trim_error_n8_pct` give the crossover Icp·R·Kp/(2π·N) of that code against the 4 MHz target, with the mean of the up and dn units and the DC gain Kp.

A model run that fails its own assertions keeps its figures. The bench prints every figure and then exits non-zero, with each failed run listed. Any other failure of a run or of a measurement stops the bench with a non-zero exit.

## 4. Results at tt

The characterisation at tt (schematic, 0.70 V, 25 °C) gave the figures below. They come from the run that wrote `model/params/tt.params`.

| Figure | Value |
|---|---|
| lock point | band 10, code 1320, 4.0017 GHz |
| ring range (band 0 code 0, band 15 code 2047) | 1.0648 to 5.4433 GHz |
| DAC LSB at band 10 | 0.3265 MHz |
| Kp at the lock code | 2.006 GHz/V |
| pole from vprop to frequency | 2.39 GHz (0.98 of the DC phase within the first reference cycle) |
| vbp | 0.3495 V |
| pump unit, up and dn | 4.136 µA, 4.164 µA |
| pump at codes 5, 10, 20, up | 20.71, 41.39, 82.70 µA |
| pump at codes 5, 10, 20, dn | 20.84, 41.66, 83.26 µA |
| net charge a cycle at zero skew | +0.299 fC |
| leakage into vprop with cp_en low | -0.19 nA |
| PFD reset overlap, edge to up or dn | 110.9 ps, 85.6 ps |
| BBPD offset, last bracket | -0.039 ps, 0.078 ps |
| pfd_early flip (fb leads) | -82.2 ps |
| divider delay, ring edge to fb | 135.1 ps |
| bias start to 1 % of the nring mirror current | 45.9 ns |
| ring at the lock code at -40 °C and 125 °C | 3.300 GHz, 4.909 GHz |
| ring at the lock code at 0.665 V and 0.735 V | 4.045 GHz, 3.939 GHz |
| drift | +2436 ppm/K, -37.9 %/V |

The ring runs about 0.5 % faster here than in the ring bench (3.983 GHz at band 10, code 1336 there), because the ring bench starts from zero and its bias is still settling when the lower bands are measured. The pump reads 3.5 % above the pump bench, which feeds the pump from ideal 10 µA diodes, where this bench uses the real bias. The ring slows as the supply rises, because its current is set by the bias while its swing follows the supply. Over the full temperature range the ring moves by 40 % at a fixed code (F7), which is far beyond the DAC's span of 2.5 band steps.

The characterisation took 349 s of CPU and 216 s of wall time, on a machine that other simulations kept at a load of about 7 on 8 cores. The two sweep runs take 171 s of that, the nominal run with divcnt 40 s, the detector run 28 s and the step run 24 s.

## 5. Failures met

1. A ring started from zero node voltages with the bias preset by `.ic` ran 4 % slow at first and was still rising by 0.4 % a nanosecond after 8 ns (3.65 to 3.80 GHz against 3.903 GHz settled), because charge sharing left nring 5 mV low and the bias had to refill its 8 pF filter. The oscillator decks now start from the operating point with osc held low.
2. That operating point failed in ngspice's transient op (time step too small) with the kit flip-flops of outbuf and divcnt. `.option rshunt=1e10 itl1=500` lets it converge. The shunt takes 0.04 nA from nring, which is bypassed to its diode while fast_start is high.
3. The step fit needs eight ring edges before the step and one reference period after it, so the step is placed at 3.2 ns and the run lasts 7.4 ns. divcnt nearly triples the cost of a nanosecond, so it was moved from the step run to the shorter nominal run.
