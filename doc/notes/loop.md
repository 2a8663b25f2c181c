# Closed loop: notes on the loop bench

## 1. Design of the runs

The loop bench (`benches/loop.py`) runs the nine leaves through `circuits/nukcore.spice` with the whole logic in `d_cosim` (Verilator), started in its override mode from a converged state. The logic takes five inputs (refb, rst_n, fb, early, pfd_early) and drives 38 outputs (the coarse code, the eight fine units, band, pump code, modulus and the control lines), bias_pd and fast_start among them, so the bench has no start-up source of its own. The bias alone is solved for its operating point and every loop run starts from that state with every other node at 0 V (`uic`).

The converged state is found at the corner by short runs before each loop run:

1. The nominal detector, driven as in the core (Section 3), gives the fb-minus-refb skew at which early flips. The loop balances there.
2. A free run with the logic held in reset (pump off) at the preset code gives the ring's frequency, the feedback edges on which the main run places its reference, and the delay from the reference source to refb. The transistor run starts at its own preset code (`transistor_code`, 9 codes above the settling run's at tt, where the ring on transistors ran within half a step of 4.0 GHz in CI). When its free run is off by half a DAC step or more, a second free run at the corrected code gives the DAC's mean step and the anchor; otherwise the preset's mean step serves.
3. For the settling run, three open-loop runs measure the balance itself (Section 1.1). The transistor run has no stand-in ring to read, so it takes from them the ring's move when the pump comes on at the flip skew (the balance frequency less the free run's at the same code; pump, PFD, bias and DAC are the same transistors, and the stand-in's Kp is the ring bench's), and places its code with its fraction where its own free runs, moved by that shift, meet 4.0 GHz. The whole form, which has neither, takes the code for 4.0 GHz at vprop = vbp less Kp·(R·Q·f_ref + ΔV_bp) over the DAC step, with Q and ΔV_bp from a pump run that holds vprop at vbp at the flip skew.
4. The main run's code differs from the free run's, so until the pump comes on its feedback edges drift from the free run's. The reference edge is placed on the free run's anchor edge scaled by that difference in frequency, which at tt moved it by about 5 ps in the transistor run.

The pump code is the trimmed one from `benches/loop_presets.toml` and the integral path starts in its finest gear (16), which the logic holds from the lock flag on. The main run places a reference edge the chosen phase error after a free-running feedback edge at the detectors. The logic loads the override state and enables the pump on the third reference edge after reset, one cycle before that edge.

### 1.1 Balance runs

The settling run's core is the one of the main run, with divcnt's counter replaced by a clean source at the reference rate behind divcnt's own output cells and the logic's outputs fixed at the preset code with the pump enabled. The pump, PFD, BBPD, bias, DAC and reference path stay on transistors, so vprop carries its real mean and ripple, and the stand-in ring's control node (1 GHz a volt) gives the ring's mean frequency over the last two of eight cycles. Two runs put fb 2 ps either side of the flip skew at the preset code, the second placed by the output cells' delay that the first one measured, and a third runs the next code at the second run's skew. All three hold the coarse code that the logic holds in lock, the preset code less 4, so the preset code has four fine units on and the next code five, and the step measured is one fine unit, the step that the delta-sigma takes in lock. The frequency is a plane in code and skew through the three, and the level at which it meets 4.0 GHz at the flip skew is the start code with its 10-bit fraction. The third run is needed because the DAC's step at a code differs from its mean slope (0.370 MHz from code 1322 to 1323 at tt, against 0.340 MHz over 63 codes), and a tenth of a step moves the loop's rest by about 0.35 ps.

### 1.2 Fine segment

The DAC takes the coarse code and eight fine units of one LSB (thermometer coded), and the logic drives both (logic note, Section 1.1). The presets in `benches/loop_presets.toml` are nominal values, coarse code plus units, applied through the override registers, and the logic splits them: after reset and outside lock the coarse code is the nominal value less 4 with four units on, and in the finest gear of ACQUIRE, where every run of this bench starts, and in LOCKED the coarse code is held and the delta-sigma moves the units. The held levels of the logic's outputs, the fixed controls of the balance runs and the free runs follow the same split. The transistor run's DAC codes, which its decay fit removes, are read from the pins as the coarse code plus the units on.

The top level drives the eight units through eight more BUFx2 control drivers, each with its 1 fF wire load. In the transistor run they add 48 BSIM-CMG devices (six a buffer) to the loop deck. In the settling run the drivers are linear followers (Section 5, item 10), so they add eight stand-ins and no BSIM-CMG device. The DAC's own fine segment (its commit 34507b7: 95 device lines before, 167 after) is on transistors in both runs.

## 2. The two-run form

The settling run keeps bias, PFD, pump, BBPD, DAC, the reference path (the bench's INVx2 and INVx4 and the core's BUFx4) and divcnt's output stage on transistors. The ring with its output buffer, div2 and the counter of divcnt are fitted stand-ins (`benches/behavioural.spice`, fitted by `nukmeasure/behavioural_fit.py`), and so are the 37 BUFx2 control drivers (Section 5, item 10). It runs a fixed number of reference cycles from a 100 ps phase error, because ngspice cannot stop on a criterion: 80 at tt, where the BBPD gave both signs from about cycle 65 in the hand runs, 48 at ss and 20 at ff. At ss and ff the present stand-in ring keeps the run from the detector's flip (Section 5, item 14), and ff stalls at the 2.5 ps step limit and runs at 1.25 ps, at twice the CPU a cycle. The CI run of commit c4c2e4f ran 80 cycles at ss and 40 at ff and took 370 CPU minutes on a slower day for this machine than the run before it (291 minutes on the same simulations), so the runs that cannot settle were cut to keep CI within 300 CPU minutes (`cycles` in `benches/loop_presets.toml`). It is locked when every reference window from the start edge holds one fb edge, the offset of the last 16 cycles stays within ±1 ps of its mean, and the BBPD gives both signs within those 16 cycles. The logic's lock flag is printed with the reference edge on which it rose, or a note says that it has not risen.

The transistor run starts every block on transistors from its own converged state 100 ps from lock and runs ten reference cycles. It must show one feedback edge for every reference edge and an offset that shrinks to less than 0.8 of its first value. The reference spur and power come from its last five cycles. CI makes it at tt alone, because it takes about 30 minutes of CPU there and twice that at ff; `loop.py --all-corners` makes it at every corner.

The model is then run at its own converged code with the corner's parameters. Where the model's committed parameter file of the corner exists (tt), the model bench measures only the proportional path for it (pump currents, R, ripple C, the ring's Kp and pole, about 50 s of CPU) and takes every other value from that file, since the decay depends on that path alone; elsewhere it characterises every block (about 12 minutes of CPU). At tt the two forms gave the same file to the last digit in a hand run. It settles for 0.6 µs, the reference steps by the same 100 ps, and each run's offsets over cycles 1 to 9 after the step are fitted to a rest, an amplitude and a decay factor a a cycle, with the loop's response to the DAC codes of the run (the delta-sigma's dither) taken out. `model_error_pct` compares the model's decay rate 1 - a with the transistors' own. The rest is a fitted term of each run, so the comparison does not depend on where either loop comes to rest, and a model of half or twice the proportional gain misses by about 50 % or 100 % (Loop-run measurement, Sections 7.1 and 7.2). Without `--model-params FILE` the bench writes the parameters with `benches/model.py --write-params` first.

The ten cycles do not settle either run. The proportional path takes out about a tenth of the step a cycle, so about 40 % of it is left at cycle 9, and the integral path, in its finest gear, moves by 1/1024 LSB a cycle, about 0.01 LSB over the run. The decay rate is the proportional path's alone, and it is what the row compares. The integral path of the transistor run stays at the level placed from the balance runs, and that of the model stays near its own converged code, which holds the model's loop about 2 ps late of its detector's flip before the step with early at 0 (tt).

The row figures and their arithmetic are described in Loop-run measurement, Section 7. The bench prints each figure with the run that it comes from, as listed below.

| Figure | Run |
|---|---|
| locked | settling and transistor runs |
| static_phase_error_ps | settling run and detector seeds, one line a seed, only when the settling run is locked |
| ref_spur_dbc, power_mw | transistor run |
| model_error_pct, decay_*, dac_lsb_* | transistor run and model |
| *_settling, *_transistors | the named run |
| detector_offset_nominal_ps | short run of Section 1 |
| pump_charge_fc, vbp_shift_mv, vprop_shift_mv, charge_shift_lsb | the whole form's pump run and estimate (Section 1, item 3); the two-run form makes no pump run since the CI run of commit c4c2e4f |

## 3. Detector offset in the loop

The offset bench (`benches/bbpd_offset.py`) drives refb from the core's BUFx4 behind the bench's input inverters and fb from divcnt's NAND2, loaded as in the core. Its nominal run gives the skew at which the loop balances, and its 30 seeds give the static phase error: the settling run's offset plus each seed's offset less the nominal one.

## 4. Results

The settling runs below were made by hand with `benches/loop.py --settling-only --seeds 0 --cycles 100` on a machine loaded by other simulations (schematic with estimated wire loads, stand-in ring and dividers). Runs 1 took the level from two balance runs at a code about three steps away and the DAC's mean step, runs 2 from the three balance runs of Section 1.1 at the preset code, as the bench now does. Run ff1 is the bench of runs 1 at ff.

| Figure | tt1 | tt2 | ss1 | ss2 | ff1 |
|---|---|---|---|---|---|
| start code and fraction | 1322 + 349/1024 | 1322 + 566/1024 | 1027 + 259/1024 | 1027 + 164/1024 | 1195 + 432/1024 |
| DAC step at the code (MHz) | (mean 0.340) | 0.370 | (mean 0.335) | 0.357 | (mean 0.387) |
| pump gain at the flip skew (MHz a ps) | 0.107 | 0.106 | 0.109 | 0.114 | 0.105 |
| detector's flip skew (ps) | -2.22 | -2.22 | -3.39 | -3.39 | -1.45 |
| offset over the last 16 cycles (ps) | -1.72 | -2.60 | -5.93 | -4.46 | -42.48 |
| spread over the last 16 cycles (ps) | 0.57 | 1.20 | 1.56 | 2.97 | 5.72 |
| both BBPD signs in the last 16 cycles | no (early = 0) | yes (early share 0.75) | no (early = 1) | yes (early share 0.94) | no |
| locked | 0 | 1 | 0 | 0 | 0 |
| lock flag | cycle 67 | cycle 67 | not risen | not risen | not risen |
| step limit (ps) | 2.5 | 2.5 | 2.5 | 2.5 | 1.25 |
| CPU of the settling run with its short runs (s) | 2012 | 2433 | 2003 | 2530 | 3533 |

Run tt2 is locked by the criterion. The BBPD gave both signs from cycle 65 on, and the lock flag rose on cycle 67. Run tt1 settled 0.5 ps late of the flip, which the DAC's step at the code (0.370 MHz, against the mean 0.340 MHz) accounts for, and so gave early = 0 in every cycle after cycle 52. At ss the loop comes within 1 ps of the flip and gives both signs, but its offset steps by about 1.3 ps from cycle to cycle, so its spread stays over the ±1 ps criterion (Section 5, item 14). At ff the loop held about 42 ps early of the flip (Section 5, item 14).

The earlier form of the bench, with the code estimated from a pump run that held vprop at vbp, settled at -7.8 ps at tt (flip -2.2 ps) and -22.9 ps at ss (flip -3.4 ps) with early = 1 in every cycle, in the finest gear over 72 cycles, and hunted about the flip with a period of about 60 cycles when started in gear 12 (Section 6).

The model comparison of the earlier ten-cycle transistor runs with a 50 ps step is described in the model's notes, Section 6.

### 4.1 The bench at tt

The bench was run whole at tt on commit 621b6af with `benches/loop.py --corner tt --dir build/loop/tt --workers 3` (schematic with estimated wire loads, stand-in ring and dividers in the settling run, every block on transistors in the transistor run, model parameters written by the model bench at tt in the same run). It took 1896 s of wall time and 4989 s of CPU in all. Its figures are listed below.

| Figure | Value |
|---|---|
| settling run start code | 1322 + 566/1024, balance runs at -5.01 and -0.21 ps, DAC step 0.370 MHz |
| settling run offset and spread over the last 16 cycles | -2.611 ps (flip -2.224 ps), 1.198 ps |
| BBPD signs, early share | both, 0.75 |
| settling run locked, lock flag | 1, risen on cycle 67 |
| transistor run start code | 1336 + 234/1024, pump shift 1.61 MHz |
| transistor run offsets, cycles 0 to 9 (ps) | -99.233, -92.503, -84.215, -75.907, -68.860, -61.848, -55.377, -49.573, -45.105, -40.544 |
| transistor run DAC codes | 1336 in every cycle but 3 and 7 (1337) |
| transistors' fit: factor, rate, rest, rms residual | 0.9138, 0.0862, +9.50 ps, 0.233 ps |
| model's fit (offsets from clk_out): factor, rate, rest, rms residual | 0.9159, 0.0841, 134.09 ps, 0.309 ps |
| model_error_pct | 2.34 % |
| correction over ten cycles (first offset less the mean of the last two), transistors and model | -56.41 ps and -60.63 ps |
| locked | 1 |
| ref_spur_dbc, power_mw (transistor run, last five cycles) | -50.07 dBc, 1.5105 mW |
| static_phase_error_ps over 30 seeds | 0.581 to 3.392 ps |
| CPU: settling run, transistor run, detector seeds, model characterisation | 2076 s, 1633 s, 792 s, 395 s |

The settling run is locked by its criterion, so the static phase error is printed. The reference spur is taken over the transistor run's last five cycles, where the offset is still -69 to -41 ps after the 100 ps step, so it reads -50.07 dBc, against -57.93 dBc from the 50 ps step of the CI run of commit 828f880. The decay rates of the transistors and the model agree within 2.34 %. The transistor run's DAC step was taken from the balance runs (0.370 MHz at code 1322), while the run itself sat at code 1336. With the mean step of 0.34 MHz the rate of the fit moves by less than 0.01 %, and with no code removed at all by 1 %.

Over cycles 1 to 9 neither run is a single decay. The correction a cycle grows over the first three cycles (6.7, 8.3, 8.3 ps on transistors, 6.5, 8.6, 8.8 ps in the model) before it falls, so the fitted rate is that of the window and the fitted rest lies beyond the loop's own. The model shows the size of this. Its offset before the step was 114.6 ps (clk_out), and the fit puts the rest at 134.1 ps. In a longer hand run of the model with the same parameters (Icarus, stopped at 1.0 µs), a fit of cycles 10 to 40 gave a rate of 0.114 a cycle with the rest within 0.1 ps of that run's level before the step, while its cycles 1 to 9 gave 0.084 and a rest 19.7 ps beyond it. Both runs of the row are fitted over the same cycles, and the transistors show the same growing correction, so the row compares like with like. The ss and ff rows have no transistor run in CI.

### 4.2 The settling run with the fine segment

The settling run was made once at tt after the logic gained the fine segment and the DAC its first fine segment (the DAC's commit 34507b7 merged), on the old ring and bias: `build/venv/bin/python benches/loop.py --corner tt --dir build/loop/tt --settling-only --workers 2 --seeds 0`, at commit 515fc1c (schematic with estimated wire loads, stand-in ring, buffer, dividers and control drivers). The detector seeds were left out (`--seeds 0`) to hold the run to two processes, so it gives no static phase error. It took 1318 s of CPU (free run 56 s, balance runs 99, 95 and 91 s, main run 978 s, the nominal detector 12 s besides) and 1196 s of wall time, on a machine shared with other simulations. Its figures against the settling run of the CI run of commit 25ac42c (README, Section 2.1) are listed below.

| Figure | CI run of commit 25ac42c | fine segment |
|---|---|---|
| start code and fraction | 1322 + 566/1024 | 1322 + 458/1024 |
| DAC step at the code (MHz) | 0.370 (binary, 1322 to 1323, run of Section 4.1) | 0.338 (one fine unit over coarse code 1318) |
| balance runs' skews (ps) | -5.01, -0.21 (run of Section 4.1) | -5.01, -0.21 |
| offset and spread over the last 16 cycles (ps) | -2.61, 1.20 (flip -2.22) | -2.62, 1.22 (flip -2.22) |
| BBPD signs, early share | both, 0.75 | both, 0.94 |
| slips | 0 | 0 |
| locked, lock flag | 1, risen on cycle 67 | 1, risen on cycle 67 |
| CPU of the settling run (s) | 2201 | 1318 |

The loop still locks at tt with the fine segment, at the same offset from the detector's flip. The balance runs now measure one fine unit, 0.338 MHz, where the binary step from 1322 to 1323 measured 0.370 MHz, because that step is no longer the one that the delta-sigma takes. The deck holds 72 more BSIM-CMG devices than before (the DAC's own, Section 1.2), so the lower CPU is most likely the machine's lighter load. It was not measured against the earlier deck in the same hour. The transistor run and the model comparison were not run.

## 5. Design failures met

1. The operating point of the whole loop did not converge (gmin, source stepping and the transient fallback all failed). The kit's flip-flops and the dividers' dynamic nodes leave the matrix singular. A shunt of 1 GOhm on every node rescued one version, but it loads the 10 MOhm nring filter by about 1 % and failed again after the blocks changed. Fix: only the bias is solved, and the runs start from its state with `uic`. The ring, dividers and logic settle within a few nanoseconds.
2. `d_cosim` drives every output low through the operating point, so the blocks started at code 0, band 0 and a modulus of 1 (m = 0). Fix: each logic output passes an XSPICE gate that gives its reset level for the first 10 ps.
3. Idle BSIM-CMG devices (the kit buffers that drive the controls, 29 at the time) failed ngspice's 1 pA current test for many Newton iterations a step. Fix: `abstol=1e-11`, which cut the iterations from about 7 to 2 a step with feedback edges unchanged within 10 fs.
4. With a 5 ps step limit the run aborted at a reference edge (time step too small), in trap and in gear. The aborting node was not recorded; removing the BBPD removed the abort. Fix: a 2.5 ps limit (100 steps a cycle at 4 GHz), which ran clean at tt, and a 2 kOhm, 10 fF source impedance on every stimulus that reaches a kit cell. At ff the run still stalled at the first reference edge with 2.5 ps, so a run that stalls is repeated with half the step limit, twice at most, and the limit used is printed (`step_ps`).
5. The first phase-error setting placed the reference source 100 ps after a feedback edge, which put about 125 ps between them at the detectors. Fix: the free run measures the delay from the source to `refb`, and the main run subtracts it.
6. The whole loop on transistors costs 13 to 19 s of CPU a nanosecond at tt with a 2.5 ps step limit (12 ns test runs and the ten-cycle transistor run), 1.5 to 2 hours a corner for 400 ns, and twice that at ff, where the run needs a 1.25 ps limit. This is over the 30 minutes that the specification allows a corner, so CI runs the two-run form (`make loop-two-run`), and the whole transistor loop is `make loop`.
7. The ring starts from 0 V on its internal nodes and takes about 12 ns to settle after the start (3.905, 3.973, 4.0012 and 4.0016 GHz over successive 4 ns windows at tt). A frequency taken from 8 ns on read 1.9 MHz low, the corrected code left the ring 1.5 MHz fast, and the ten-cycle transistor run moved the offset from -20.6 ps to -29.8 ps. Fix: both free runs last 18.8 ns and the frequency is taken from their last 4.5 ns.
8. The reference buffer gave a spurious edge as it started from 0 V, which put the measured reference delay one period off. Fix: each source crossing is paired with the first refb edge after it.
9. The first settling run started the integral path in its finest gear from a code corrected to within 0.1 MHz, so over 60 cycles the DAC moved by less than 0.06 LSB and the offsets of -10.0 (tt), -17.8 (ss) and -6.3 ps (ff) were the proportional path holding the leftover error and the pump's charge. Fix: the code with its fraction is placed where the loop balances (Section 1), and lock requires both BBPD signs.
10. With the 29 BUFx2 control drivers on transistors beside the stand-ins of ring, buffer and dividers, Newton took 33 iterations a time point from the start (17083 iterations for 518 points over 0.3 ns at tt, 105 s of CPU). The whole loop on transistors took 3.4 a point over the same 0.3 ns, and the stand-ins with follower drivers 3.4. Reading band, pd, m and en from constants inside the stand-ins, or loading those outputs with a kit inverter each, did not change the count. The cause was not found. The control drivers of the settling run stay linear followers, and the reference buffer and divcnt's output stage, which set the detector skew, are kit transistors.
11. The bias was solved for the runs with fast_start high, while the logic holds it low in the override start. nring then sat 0.22 mV high and relaxed through the 10 MOhm filter during the run, which moves the DAC's current by about 0.4 % (near 2 MHz at code 1324). Fix: the bias is solved with fast_start low. The code found at tt moved from 1320.91 to 1324.11, and the settling run's offset did not change (-7.83 and -7.84 ps).
12. The loop settled at -7.8 ps (tt) and -22.9 ps (ss), while the code was placed for a balance at the detector's flip (-2.2 and -3.4 ps). The estimate took the pump's charge with vprop held at vbp, while in the loop vprop swings by R·Icp during each pulse, and it took the DAC's mean step over 60 codes. Fix: the balance is measured with the pump working into its own R at the flip skew and with the DAC's step at the code itself (Section 1.1). A first form of it, with two runs at a code three steps from the level and the mean step, left the loop 0.46 ps late of the flip at tt.
13. The stand-in dividers see the ring stand-in's edges through an `adc_bridge`, which places each edge on the next time step after its crossing, so fb moved in steps of up to 1.7 ps at a 2.5 ps limit (the offsets of the earlier form's run at tt took values such as -7.25, -7.93 and -8.90 ps, and the delay from the ring's edge to fb varied from 40.9 to 43.4 ps). Fix: the ring and div2 stand-ins drive their outputs with 1 ps ramps, the bridge's shortest, so each crossing falls within 0.5 ps of a breakpoint. In run tt1 the delay from the ring's edge to fb then stayed within 35.64 to 35.99 ps over the last 60 cycles.
14. XSPICE's `d_osc` integrates its control with errors at fast steps of it: a 100 ps step of 0.4 GHz every 4 ns left it 0.45 ps a pulse behind the integral of its control in a test deck, and at ff (1.25 ps step limit) single periods came out 4 to 8 ps short about once a reference cycle, which held run ff1 about 42 ps early of the flip. The same error, smaller, is the likely cause of the 1.3 ps steps of the offset at ss. A stand-in that integrates the phase on a capacitor against a 4.0 GHz carrier, with the dividers dividing that phase, placed the feedback edges within 0.02 ps in a test deck, but in the loop its free runs took more than five times the CPU and stalled at 2.5 ps at tt and ff, and the cause was not found. The `d_osc` stand-in stays, and ff and the spread at ss are open.
15. The first settling run with the fine segment was stopped by hand: the wrapper's output vector had grown to 38 bits, and the `vlnggen` shim reads output bits with an int shift, so the DAC saw a wrong coarse code in ngspice while the Verilog simulators passed (logic note, Section 7). Fix: the fine units have their own output vector, listed first in the deck, and rtl.mk checks the library's order.
16. On the second cut the settling run at tt stopped with a time step too small at 24.28 ns at the 2.5 ps limit (CI run of commit 3cb34e3). The stop falls on a reference edge at which fine unit 4 switches off while the stand-in ring's edge falls, and a hand rerun of the same deck stopped at the same point. The bench's retry at 1.25 ps finished in 3085 s of CPU, ended 1.07 ps late of the detector's flip with late signs only, and so did not lock. A hand rerun of the deck with the stand-in control drivers' edge slowed from 5 to 20 ps ran past 24.28 ns to 32 ns without a stop, which points at the fine units' switching edge; that rerun was a test only, the cause inside the step was not found, and nothing was changed.
17. The excess-phase stand-in of finding H6 replaced `d_osc` (behavioural note, Section 1). Its test deck (`benches/standin.py`, 26 kicks of 0.4 GHz for 100 ps every 4 ns) puts fb within 0.096 ps of the exact integral at tt and 0.041 ps at ss at the 2.5 ps limit, and 0.27 ps at ff, where the 2.5 ps steps alone move fb by up to 0.2 ps. Three faults were met on the way into the loop.
    - The counter's edge first followed u, so it was 10 % faster within a kick and INVx1's delay moved by 0.24 ps. Fix: the edge is scaled by the ring's rate.
    - With KLU the free run took 10.9 Newton iterations a time point (91 s of CPU for 5 ns at tt, against 30 s with `d_osc`). Fix: the sparse solver for decks in which fb comes from the phase (2.2 a point, 28 s). With the 29 control drivers on kit cells beside the new stand-in and the sparse solver, the same 5 ns took 2.2 iterations a point and 43 s, so the 33 iterations of item 10 do not return in this form.
    - The free run at tt stopped with a time step too small at 12.0 ns, where the reference source's corner met an fb edge on the stand-in's 4.0 GHz grid, and the main run of a 12-cycle test at 18.06 ns, again on a corner of the source. The same free run ran through at 2.4 and at 2.6 ps, and a smooth reference source did not help (it stopped at 6.08 ns). Fix: the free runs' reference sits 1 ns off that grid, and a run that stops is repeated at 2.4 ps, then 2.3 ps, and only then at 1.25 ps. The cause inside the step was not found.

    - The free runs' reference moved with the fix above, and the transistor run's free run at tt then read 1.97 MHz below 4.0 GHz at code 719, where the CI run of commit 3cb34e3 had read 0.38 MHz above it at code 720, so its reading depends on where the reference edges fall in its window by about 2 MHz. The cause was not looked into. Fix: `transistor_code` is 724 at tt, 0.01 MHz fast in the CI run of commit fb79f0c, so one free run serves again.

    Hand runs of the settling run alone with this stand-in (schematic, 80 cycles, three corners side by side, before the CI run that follows) ended as follows. At tt the run locked with both signs at -2.20 ps against the flip at -2.22 ps (spread 0.76 ps), its lock flag rising on cycle 67, in 2023 s of CPU at the 2.5 ps limit (main run 1531 s). At ss it settled by cycle 40 at -3.97 ps against -3.39 ps (spread 0.61 ps) with early signs only, and did not move toward the flip over the next 40 cycles, in 2030 s. The 1.3 ps steps of the offset at ss with `d_osc` are gone. At ff the run stopped at 2.5, 2.4 and 2.3 ps at the first reference edge, as item 4 describes, and ran at 1.25 ps. It settled by cycle 60 at -2.76 ps against the flip at -1.45 ps (spread 0.83 ps), early signs only, in 3751 s of CPU, so the 42 ps that `d_osc` held it from the flip are gone. The settling run at ff now starts at 1.25 ps (`settling_step_ps` of its presets).

18. The settling run in the finest gear cannot remove within its cycles the 0.6 to 1.3 ps that the balance runs leave at ss and ff (finding K3), so it was started in gear 13 with the gear free, for 130 cycles, in hand runs of the two-run form's settling run alone at tt, ss and ff (`benches/loop.py --corner CORNER --settling-only --seeds 0 --cycles 130`, with the gear and reference-path presets of commit 75348c2 and the codes below, schematic with the stand-in ring and dividers, 22 December 2026, three corners side by side on a loaded machine). ss started at its balanced code 900 (coarse 896 and four fine units) and ff at 905, and the first balance run was placed with each corner's measured reference path (82.5 ps at ss, 43.6 ps at ff) instead of the 60 ps guess. The figures are listed below, with `locked` by the rule of the measurement note, Section 7 (flag held, halves within 0.25 ps), computed from the runs' waveforms. None locked.

| Corner | Balance skews (flip) | End offset, spread | Signs | Drift of the halves | Lock flag | CPU |
|---|---|---|---|---|---|---|
| tt | -5.01, -0.21 ps (-2.22) | -1.58 ps, 0.85 ps | early 0 only | +0.04 ps | not risen | 2143 s |
| ss | -1.32, +3.11 ps (-3.39) | -3.82 ps, 0.51 ps | early 1 only | +0.02 ps | not risen | 2217 s |
| ff (1.25 ps step) | -9.39, +0.50 ps (-1.45) | -0.97 ps, 1.74 ps | both | +0.66 ps | not risen | 3745 s |

At tt the offsets passed the flip near cycle 50 (+0.11 ps), swung to -3.55 ps and back to -1.25 ps, a hunt with a period of about 60 cycles such as the earlier gear-12 start showed (Section 6), and the gear did not reach the finest in time for the flag's 64-cycle window. ff hunted about its flip in the same way with both signs. ss stayed 0.43 ps early of its flip with early signs only, against 0.74 ps after 48 cycles from the finest gear in the CI run of commit 83af4fd. The measured reference path put ff's two balance runs either side of the flip, where the guess had put both late (0.51 and 6.98 ps), but put both of ss's late, where the guess had straddled it (-19.39 and -1.33 ps), so the placement of the first run is not yet understood. No corner locks, so the presets keep the finest gear, ss keeps the guess, and ff takes its measured reference path. CI's settling runs stay at 80, 48 and 20 cycles, because 130 cycles at ss and ff would add about 3800 s of CPU (CI note, Section 1).

19. The whole form at ff stopped before its main run with a DAC step of -0.04 MHz against 0.52 MHz (hand run, 22 December 2026). Its free runs sat at the preset 902 and at the corrected 895, either side of the upper carry at 896, whose nominal step of about 8 LSB at ff cancelled the seven codes between them. Fix for that run: a transistor preset of 888, below the carry, from which the run went through (README, Section 2.1). The presets are not changed for it, since CI makes no transistor run at ff.

## 6. Settling starts tried

The settling run's start was tried in four forms, each run by hand (schematic, stand-in ring and dividers, on a loaded machine). The first landing preset the finest gear at a code corrected by free runs, which left the proportional path holding the leftover error (-10.0 ps at tt, -17.8 ps at ss, -6.3 ps at ff over 60 cycles). The second estimated the converged code from a pump run that held vprop at vbp, the free runs and the DAC's mean step. The third measured the balance with two open-loop runs at a code three steps away and used the mean step. The fourth, which the bench now runs, measures it with three open-loop runs at the preset code and the next one. The runs of the second form are listed first.

| Run | Start | Cycles | Offset over the last 16 cycles | Spread | BBPD signs | CPU |
|---|---|---|---|---|---|---|
| tt, finest gear | code 1324 + 113/1024 | 72 | -7.84 ps (flip point -2.22 ps) | 2.32 ps | early only | 1372 s |
| ss, finest gear | code 1031 + 311/1024 | 72 | -22.89 ps (flip point -3.39 ps) | 1.64 ps | early only | 1350 s |
| tt, gear 12 | code 1324 + 113/1024 | 110 | -3.04 ps, still moving | 4.44 ps | both | 2433 s |
| ss, gear 12 | code 1031 + 311/1024 | 110 | -2.91 ps, still moving | 7.99 ps | both | 2318 s |

The runs of the third and fourth forms are listed below, all in the finest gear over 100 cycles.

| Run | Form | Start | Offset over the last 16 cycles | Spread | BBPD signs | Lock flag | CPU |
|---|---|---|---|---|---|---|---|
| tt1 | third | 1322 + 349/1024 | -1.72 ps (flip -2.22 ps) | 0.57 ps | early = 0 only | cycle 67 | 2012 s |
| tt2 | fourth | 1322 + 566/1024 | -2.60 ps | 1.20 ps | both, locked | cycle 67 | 2433 s |
| ss1 | third | 1027 + 259/1024 | -5.93 ps (flip -3.39 ps) | 1.56 ps | early = 1 only | not risen | 2003 s |
| ss2 | fourth | 1027 + 164/1024 | -4.46 ps | 2.97 ps | both | not risen | 2530 s |
| ff1 | third | 1195 + 432/1024 | -42.48 ps (flip -1.45 ps) | 5.72 ps | early = 1 only | not risen | 3533 s (1.25 ps step) |

The fourth form reaches the BBPD's balance at tt. At ss it comes within 1.1 ps of the flip with both signs, but its offset steps by about 1.3 ps from cycle to cycle, over the ±1 ps criterion. At ff the stand-in ring (XSPICE's `d_osc`) gives single periods 4 to 8 ps short about once a reference cycle at the 1.25 ps step limit, which holds the loop about 40 ps early. A stand-in that integrates the ring's phase on a capacitor fixed that in a test deck but ran more than five times slower in the loop and stalled, so it was not kept then (Section 5). The excess-phase stand-in that later replaced `d_osc` (README, Section 2.1) ran at the old cost once the decks with it used the sparse solver, and its settling runs settle within 0.6 ps (ss) and 1.3 ps (ff) of the flip without reaching it (loop note, Section 5, item 17).
