# Behavioural stand-ins

The stand-ins in `benches/behavioural.spice` replace the analog blocks of nukcoreclock in the loop bench. Each one keeps the name and the ports of its block, so a deck that includes it ahead of the circuits runs the stand-in, because ngspice keeps the first definition of a subcircuit. They serve two purposes. The loop is closed on stand-ins first and the blocks are then swapped for transistors one at a time. In the two-run form of the loop, the settling run uses a behavioural ring and dividers fitted at its corner.

## 1. Design

Timing blocks are XSPICE digital models behind `adc_bridge` inputs (threshold vdd/2) and `dac_bridge` outputs (10 ps edges). Analog blocks are B-sources that read every logic input as its level over vdd. That reading is exact at the rails and linear through an edge, so Newton never meets a step. The stand-ins are listed in the table below.

| Block | Stand-in | Fitted values |
|---|---|---|
| bias | nbias, pbias and nring as Thevenin equivalents of their reference diodes (10 uA on one fin, 200 uA on twenty), vbp from a source behind 100 Ohm, all scaled down by pd | diode voltages and 1/gm, vbp |
| pfd | two `d_dff` with an AND reset that rises after 30 ps | none |
| cp | current of code times unit, steered by (up or force_up) minus (dn or force_dn) and gated by en, into 5 kOhm·rscale to vbp and 0.8 pF·cscale | unit current |
| bbpd | `d_dff` samplers of fb and of dn on the ref edge, answering 100 ps after it | none |
| idac | sink from iout, linear in the nominal value (coarse code plus the fine units on) between the two end points | currents at codes 0 and 2047 |
| ring | frequency (node ctl, in GHz) on the band's line between codes 0 and 2047, set by the current drawn from the summing node, plus Kp·(vprop − vbp) through the ring's pole. The summing node is held at a fixed drop below vdd. The excess over 4.0 GHz is integrated on 1 pF, one volt a ring cycle, and that excess phase is put on osc | 16 band lines, Kp, pole |
| div2 | passes the excess phase on | none |
| divcnt | fb_q from u = (4.0 GHz·t + excess phase)/2M with m[2:0] = M − 1, rising where u passes a whole number and high for floor(M/2) of M, through a tanh edge of 10 ps (10 to 90 %) in time, then divcnt's own output stage on kit cells (an INVx1 for the retiming flip-flop's QN and the NAND2x1) | none |
| outbuf | clk_out held low, since no 4 GHz clock exists in a deck with these stand-ins | none |

Note that the ring's band lines hold at vprop = vbp, the rest point of the ring bench, and that the stand-in is a straight line in DAC current between the two measured codes.

The ring, div2 and divcnt stand-ins carry phase, not edges, and have no 4 GHz edge, so a run's step limit is set by the detectors' and pump's edges. Only the excess frequency is integrated, so the phase node stays within a few cycles and its accuracy is set by vntol (1 uV, 0.25 fs of a 4 GHz cycle), not by reltol on a phase of thousands of cycles. The edge of fb_q is scaled by the ring's rate (the time derivative of the excess phase over 4.0 GHz), because an edge that followed u alone was 10 % faster within a 0.4 GHz kick and moved INVx1's delay by 0.24 ps. A change of M moves u at once, so these stand-ins serve runs at one modulus. They replaced an XSPICE `d_osc`, which reads its control once a half period (finding H6 of the design review).

The kit cells of the top level (BUFx2 control drivers, the BUFx4 reference buffer) and of the loop bench (INVx2, INVx4 on the reference and start nets) get linear stand-ins as well, a follower behind an RC of 5 ps. They are included when every block is behavioural, or when `kitcells` is named, but never for a cell that a block left on transistors still instantiates.

## 2. Fit

`python3 benches/behavioural_fit.py --corner tt` writes `benches/behavioural_fit_tt.spice`, whose first line names the runs that it comes from. It runs the benches below at the corner through `spicerun`, and a small deck of its own with the reference diodes at 1.0 and 1.1 times their current and the DAC at codes 0 and 2047 (iout held 0.30 V below vdd, code pins driven by kit inverters, fine units off). A block whose circuit or bench does not exist keeps the architecture's target, which the file marks as such beside the value. `--figures BENCH=FILE` reads a bench's printed figures instead of running it, and `--pole FILE` reads the pole of the ring's proportional path from a model parameter file that the model bench wrote at the corner. The committed files were written from the benches of commit 5f8923f's circuits and the model parameter files of the CI run of commit 3cb34e3 (pole 1.553, 1.334 and 1.720 GHz at tt, ss and ff).

The parameters and their sources are given in the following table.

| Parameter | Source | Figures read |
|---|---|---|
| fit_f_c0_b0 ... fit_f_c2047_b15 (GHz), fit_kp (GHz/V) | ring bench | f_b<band>_c0_ghz, f_b<band>_c2047_ghz, kp_ghz_per_v |
| fit_kp_pole (Hz) | model bench's vprop step run at the corner, a model parameter file given with `--pole` | kp_pole_hz |
| fit_icp_unit (A) | cp bench at code 10 | iup_ua, idn_ua (mean over 10) |
| fit_vbp, fit_vnring (V) | bias bench | vbp_v, nring_final |
| fit_idac_c0, fit_idac_c2047 (A) | own deck | idac_c0_ua, idac_c2047_ua |
| fit_vnbias, fit_vsg_pbias (V), fit_rnbias, fit_rpbias, fit_rnring (Ohm) | own deck | diode voltages at 1.0 and 1.1 times the current |
| fit_vsum_drop (V) | target 0.30 | none |

The fit at tt gave the values below (ring bench 6.5 min of CPU, the other runs a few seconds).

| Parameter | tt |
|---|---|
| Band lines, band 0 at code 0 to band 15 at code 2047 | 1.030 to 5.443 GHz |
| Band 10 at codes 0 and 2047 | 3.569 and 4.237 GHz |
| Kp | 2.006 GHz/V |
| DAC at codes 0 and 2047 | 0.0009 and 25.45 uA |
| Pump unit | 4.013 uA |
| vbp | 0.3495 V |
| nbias gate and 1/gm | 0.4350 V, 11.5 kOhm |
| pbias source-gate voltage and 1/gm | 0.4917 V, 14.0 kOhm |
| nring gate and 1/gm | 0.4392 V (bias bench), 577 Ohm |

A missing figure, a value that is not a finite number or out of its range, a band that does not rise from code 0 to 2047 or from one band to the next, and pump currents up and down that differ by more than 20 % all stop the fit with a message.

## 3. Loop runs

The loop bench calls `stand_ins(names, corner)` and includes the text ahead of the circuits. Its two-run form names ring, div2, divcnt, outbuf and the kit cell BUFx2_ASAP7_75t_R for the settling run, so the control drivers are linear followers and the reference buffer and divcnt's output stage stay kit transistors. A kit cell named on its own gets its stand-in unless a block left on transistors instantiates it. `fit_values(corner)` gives the fitted numbers, which the loop bench reads for Kp. With every block behavioural the whole closed-loop run of the bench (bias operating point, two free runs and the main run of 100 reference cycles) takes 30 s of CPU at tt, and the main run alone about 12 to 15 s (196000 time points of at most 2.5 ps, 2.1 Newton iterations each). The builds of the logic library take most of the wall time.

The runs below were made with the loop bench as it stood before its bias operating point and two-run form were added (two free runs of 26 ns, then the main run), at tt with a 100 ps start error and 100 reference cycles after the start edge, pump code 10. The first group was made with target band lines (preset band 8, code 1334) and the second with the fitted ones (band 10, code 1321). Kit cells stayed behavioural except where a transistor block uses them, so the figures show the cost of the named blocks alone. The rows with fitted lines were run before nring was taken from the bias bench (Section 4). Runs marked abstol used `.option abstol=1e-11` (Section 4). CPU is the main run's ngspice time, followed by the total with the two pre-runs.

| Transistor blocks | Ring fit | abstol | locked | lock_flag | offset_ps | spread_ps | ref_spur_dbc | power_mw | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| none | target | default | 1 | 1 | 1.886 | 0.282 | -82.14 | 0.140 | 14.3 / 15.9 |
| bias | target | default | 1 | 1 | 2.084 | 1.717 | -78.98 | 0.389 | 110.2 / 121.4 |
| bias, pfd | target | default | 1 | 1 | 5.130 | 0.511 | -80.99 | 0.392 | 2065.9 / 2362.6 |
| div2 | target | 1e-11 | 1 | 0 | 2.115 | 2.515 | -84.34 | 0.146 | 74.8 / 85.6 |
| cp | target | 1e-11 | 1 | 0 | -2.647 | 3.022 | -80.67 | 0.182 | 239.6 / 275.3 |
| none | fitted | default | 1 | 1 | 2.325 | 2.042 | -75.05 | 0.012 | 16.6 / 18.7 |
| idac | fitted | 1e-11 | 1 | 0 | -2.852 | 3.002 | -80.15 | 0.069 | 229.5 / 256.0 |
| ring | fitted | 1e-11 | 1 | 1 | 16.962 | 3.694 | -59.08 | 0.745 | 545.3 / 604.0 |
| bbpd | fitted | 1e-11 | no result | | | | | | 33 (aborted) |

Every run that finished locked by the bench's criterion. With the bbpd on transistors the second free run aborted with a time step too small at a reference edge (14.04 ns, and 2.04 ns with the default abstol). The cause was not found, and no other block on transistors showed it. With the ring on transistors the free-running ring sat 77 MHz below the stand-in's line at the preset code (Section 4), and after the one code correction of the pre-runs 1.25 MHz remained. The proportional path holds that error with vprop 0.6 mV off vbp, which is a static offset of about 12 ps and the larger spur of that row. The lock flag of the logic stays low when the BBPD keeps one sign through the 64-cycle window. The presets start the integral path in its finest gear, which moves the code by 0.1 LSB in 100 cycles, so a static offset of 2 to 3 ps is not taken out within the run. The offsets and their spread come from the transistor block's own delays and from the time step at which an `adc_bridge` sees an analog edge (at most 2.5 ps).

With the fitted stand-ins of every block and the current presets (band 10, code 1385, corrected to 1321), the loop bench's closed-loop run locked with an offset of 0.22 ps and a spread of 4.69 ps, lock flag low. The spread is close to the ±5 ps of the lock criterion. It probably comes from the time steps at which the `adc_bridge` inputs see analog edges, which was not checked.

Note that the stand-ins leave the ring node without the input load of the transistor div2 and outbuf. With nring from the bias bench, the transistor ring alone ran 42 MHz above the stand-in's line at code 1321 (4.042 GHz), against 77 MHz below with the ideal diode's nring. The missing load and the straight line between codes 0 and 2047 are the likely rest, and neither was checked.

## 4. Design failures

**Twenty Newton iterations a step.** The first draft ran at about 20 iterations a time step, 6 s for 100 ps of the whole loop on stand-ins. The stand-ins were not the cause. The 30 kit buffers of the top level, which were still transistors, make up the cost: 48 idle BUFx2 cells alone took 29243 iterations for 1652 time points over 1 ns (18 a point) and 86 s. Idle BSIM-CMG devices fail the current test of convergence at the default abstol of 1 pA, so Newton runs to its limit and the step is cut. With the kit cells on stand-ins the same 100 ps took 214 iterations for 108 points. The kit cells of the top level and the bench were therefore given stand-ins, every B-source reads its logic inputs linearly (no comparison and no tanh), and the bias references became Thevenin sources in place of diode-connected BSIM-CMG devices fed by ideal currents. Together these took the whole loop on stand-ins from 65 s to 14 s of CPU (load time 32.6 s to 5.6 s).

**abstol on transistor runs.** The same convergence failure slows every transistor run of the loop. The first pre-run of the loop with the pfd on transistors (26 ns) took 82357 iterations for 12088 points (141.6 s) at the default abstol, and 27065 iterations for 11993 points (55.6 s) with `.option abstol=1e-11`. The feedback edges of the two runs agree within 10 fs. The swap runs of Section 3 marked abstol 1e-11 used that option.

**d_osc at the operating point.** A control of 0 at the operating point made `d_osc` report a frequency that is not positive. Its table was made flat at 1 MHz below 1 mV of control. The ring's control still stops at 1 MHz, so that a powered-down ring stand-in never runs backward.

**KLU with the phase stand-ins.** The first free run with the excess-phase stand-ins took 91 s of CPU for 5 ns at tt, against 30 s with `d_osc`, at 10.9 Newton iterations a time point against 2.4. Holding the phase constant, holding the DAC's share of ctl constant, or cutting fb_q from the phase each brought it back to 2.2 a point, and so did the sparse solver in place of KLU with everything connected (28 s). Clamping the tanh's argument or putting an RC between the DAC current and ctl did not help. The cause inside KLU was not found. The loop bench uses the sparse solver for the decks in which the counter's stand-in makes fb from the phase, and KLU elsewhere.

**Corner of the benches.** A bench carries its own default line `.param vdd=0.7 rscale=1 cscale=1 wscale=1`, and ngspice keeps the last value of a parameter, so that line placed after the corner's header sets every corner back to the tt supply and passives. The fit removes the default line before it runs a bench. The benches also include `../circuits/<block>.spice`, which ngspice resolves from the run folder, and the fit makes those includes absolute.

**nring of the bias.** The bias holds nring 4.2 mV above the ideal diode at 10 uA a fin (0.4392 V against 0.4350 V at tt), and the ring bench runs on the real bias. With the diode's value the transistor ring ran 77 MHz below its fitted line at band 10 in the loop deck. The fit therefore takes nring from the bias bench (nring_final), and the DAC end points of its own deck are taken at that gate voltage.
