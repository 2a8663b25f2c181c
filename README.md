# nukcoreclock

nukcoreclock is a 2.0 to 4.0 GHz hybrid ring PLL for the core clock spine of a many-core accelerator, on ASAP7 at 0.70 V ±5 % from -40 to 125 °C. A 250 MHz reference is multiplied by an even ratio N = 2M (M = 4 to 8). The loop is a hybrid: a tri-state PFD drives a proportional charge pump into a resistor returned to a bias voltage, and a bang-bang detector steps a digital integral accumulator whose current DAC (a binary-weighted coarse part and a fine segment of eight equal units, the only part that moves in lock) replaces the loop-filter capacitor. It is a pre-layout design on the kit's predictive models, simulated as hand-written SPICE with estimated wire loads.

## 1. Block diagram

The blocks are connected as shown below. Every analog block is one subcircuit in `circuits/`, and `circuits/nukcore.spice` connects them.

```
 ref_clk --[buf]--+--------------------------+
                  v                          v
              +-------+  up, dn  +----+   +------+   early, pfd_early   +-------------------+
     fb ----->|  pfd  |--------->| cp |   | bbpd |--------------------->| logic (rtl/)      |
              +-------+          +----+   +------+                      | integral path,    |
                  | dn             | vprop   ^  ^                       | delta-sigma, lock |
                  +----------------|---------+  fb                      +---------+---------+
   +------+   nbias, pbias         v                                      code[10:0], band[3:0],
   | bias |-------------------->+------+<---- idac <---------------------- fine[7:0], icp[4:0], m[2:0], en
   |      |-- nring, vbp ------>| ring |<---- band[3:0]
   +------+                     +------+--> outbuf (en) --> clk_out, 150 fF spine
                                   | osc
                                   v
                                 div2 (TSPC) --> divcnt (/M) --> fb
```

## 2. Results

The tables below list the figures of the runs made so far, against the specification's limits. Each figure names its run and says whether it comes from the schematic (transistors with estimated wire loads) or from the real-number model fed by block benches at the same corner. Nothing is extracted. Misses are shown as misses, and every unmet row stands in `signoff/pending`.

The figures come from the whole CI run of commit f6491cf on this machine (22 December 2026), made as CI runs it on the second cut of the blocks (Section 2.6) and the settling run's excess-phase stand-in. That run ended `SIGNOFF OPEN nukcoreclock (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`, so everything that failed stands in `signoff/pending`. Only SIGNOFF PASS is signed off. The loop bench runs the specification's two-run form.

| Row (limit) | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|
| Lowest frequency (at most 2.0 GHz) | 1.226 GHz | 0.920 GHz | 1.635 GHz | ring bench, schematic | met |
| Highest frequency (at least 4.0 GHz) | 6.102 GHz | 4.294 GHz | 8.373 GHz | ring bench, schematic | met |
| Band overlap (at least 20 %) | 64.7 % | 65.3 % | 63.9 % | ring bench, schematic | met |
| Reach at 0.665 V and -40 °C (at least 4.0 GHz, the project's own row) | 5.977 GHz | 4.469 GHz | 8.045 GHz | ring bench's cold run, schematic | met |
| DAC margin about 4.0 GHz there (at least 100 MHz, the project's own row) | 304 MHz | 238 MHz | 511 MHz | ring bench's cold run, schematic | met |
| Fine DAC step (at most 2 LSB from nominal, the project's own row) | 0.772 LSB | 0.642 LSB | 1.088 LSB | DAC bench, schematic, worst of 30 seeds | met |
| Duty cycle (47 to 53 %, every seed) | 46.8 to 55.4 % | 46.8 to 54.7 % | 46.3 to 56.3 % | buffer bench, schematic, 30 seeds | missed |
| Lock time (at most 3 µs) | 2.750 µs | 2.758 µs | 2.750 µs | model bench, model, worst of 200 starts (40 noise-free, 160 with the assumed ring jitter) | met |
| Bandwidth (3 to 8 MHz) | 3.98 MHz | 3.99 MHz | 4.28 MHz | model bench, model | met |
| Peaking (at most 1.5 dB) | 0.21 dB | 0.14 dB | 0.25 dB | model bench, model | met |
| Relock, stretch (at most 500 ns) | 764 ns | 796 ns | 704 ns | model bench, model, M = 8 to 6 | missed (stretch) |
| Lock-flag drops after the first lock (none, the project's own row) | 0 | 0 | 0 | model bench, model, every one of 363 runs | met |
| Divide overshoot (at most 1 %, the project's own row) | 0.74 % | 0.95 % | 0.51 % | model bench, model, 14 changes without noise | met |
| Losses of lock in the 165 K ramp while locked | 0 | 0 | 0 | model bench, model | met |
| Lock, typical corner (locked = 1) | 1 | | | loop bench, settling and transistor runs, schematic | met |
| Lock, every corner (locked = 1) | 1 | no figure (settling run not locked) | no figure | loop bench, transistor run at tt only | open |
| Model agreement (at most 20 %) | 0.33 % | no figure | no figure | loop bench, transistor run and model, decay rate after a 100 ps step | met at tt, open at ss and ff |
| Reference spur (at most -30 dBc) | -50.54 dBc | no figure | no figure | loop bench, transistor run, schematic | met at tt, open at ss and ff |
| Static phase error (at most 15 ps) | 0.17 to 2.98 ps | no figure (settling run not locked) | no figure | settling run offset plus detector offset over 30 seeds, schematic | met at tt, open at ss and ff |
| Power at 4.0 GHz (at most 12 mW, stretch 8 mW) | 1.58 mW | | | loop bench, transistor run, schematic | met |
| Logic bench (no failure) | 0 | | | logic bench, model | met |
| Jitter, flow slack and violations | | | | benches not built | open |

2.1. The loop bench. The whole loop on transistors costs 13 to 19 s of CPU a nanosecond at tt, 1.5 to 2 hours for a 400 ns run, so the bench runs the specification's two-run form. The settling run keeps bias, PFD, pump, BBPD, DAC, the reference path and divcnt's output cells on transistors with the whole logic co-simulated in Verilator (started from its override registers), and replaces the ring with its output buffer, div2, divcnt's counter and the 37 control drivers by stand-ins fitted at the corner. The ring's stand-in integrates only its excess frequency over 4.0 GHz, through the ring's measured pole on the proportional path, and the counter's stand-in makes fb from that phase divided by N, so no 4 GHz edge is simulated (finding H6). Its test deck (`benches/standin.py`, in `make test` at tt) keeps fb within 0.1 ps of the exact integral of its control under 0.4 GHz kicks. It starts in the finest gear, with the trimmed pump code, 100 ps from lock, at the DAC level that three open-loop balance runs measure at the corner: the pump working into its own resistor with fb at the detector's flip skew, and the DAC's step at the code itself. It runs 80 reference cycles at tt, 48 at ss and 20 at ff, where it does not reach the detector's flip within CI's time and ff needs half the step limit. `locked` needs one fb edge a reference edge, the offset within ±1 ps of its mean over the last 16 cycles and both BBPD signs in those cycles, and the logic's lock flag is printed with the cycle on which it rose. The transistor run starts every block on transistors 100 ps from lock and runs ten reference cycles, at tt only in CI. Its free run is at its own preset code, where the ring on transistors runs within half a step of 4.0 GHz, and it takes the pump's move from the balance runs and places its reference for the drift of its code before the pump comes on. The model then runs the same 100 ps step from its own rest with the corner's parameters, for which the model bench measures only the proportional path again (pump currents, R, ripple C, the ring's Kp and pole) where the model's committed parameter file of the corner exists, and takes the rest from that file. The offsets of each run over cycles 1 to 9 after the step are fitted as r + A·a^k, with the loop's response to the DAC codes of each cycle removed, so the rest r is a fitted term of each run, and `model_error_pct` compares the two decay rates 1 - a as a share of the transistors' own. The static phase error is printed only from a settling run that has locked, and a note says why otherwise. The design of the runs, the hand runs and the failures met are in `doc/notes/loop.md`.

The loop figures of the CI run of commit f6491cf are listed below. The detector's seeds are not run at ss and ff, where the settling run does not reach the detector's flip.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling run start code | 710 + 382/1024 (band 9) | 900 + 484/1024 (band 15) | 904 + 898/1024 (band 5) |
| Settling run cycles and step limit | 80, 2.5 ps | 48, 2.5 ps | 20, 1.25 ps |
| Offset and spread over the last 16 cycles | -2.20 ps, 0.76 ps (flip -2.22 ps) | -4.13 ps, 0.68 ps (flip -3.39 ps) | -39.17 ps, 73.11 ps (not settled) |
| BBPD signs in the last 16 cycles | both (early share 0.63) | early only | early only |
| Settling run locked, lock flag | 1, risen on cycle 67 | 0, not risen | 0, not risen |
| Settling run CPU time | 1697 s | 1269 s | 1107 s |
| Transistor run: count, offset first to last | right, -99.68 to -49.20 ps | no run | no run |
| Transistor run CPU time | 1454 s | | |
| Decay factor a and rate 1 - a, transistors | 0.9289, 0.0711 (rest +12.95 ps, residual 0.22 ps) | | |
| Decay factor a and rate 1 - a, model | 0.9287, 0.0713 (rest 135.9 ps on clk_out, residual 0.26 ps) | | |
| model_error_pct | 0.33 % | | |
| Detector seeds CPU time | 574 s | not run | not run |

At tt the settling run locked at the detector's flip with both signs and a spread of 0.76 ps, and the logic's lock flag rose on cycle 67. The transistor run starts at 720 + 748/1024 in the finest gear, and over its ten cycles the proportional path corrects 53 % of the 100 ps step while the code dithers between 720 and 721. Neither run is a single decay over cycles 1 to 9 (the correction a cycle grows over the first three), so the fitted rate belongs to that window and the fitted rest lies beyond the loop's own, the same for both runs (measurement note, Section 7). Hand runs of 80 cycles on the same stand-in (loop note, Section 5, item 17) settled at ss 0.58 ps and at ff 1.31 ps early of the flip, with early signs only and no movement toward it over their last 40 cycles, so ss and ff do not lock, and CI runs 48 and 20 cycles there to keep within its time. The `d_osc` stand-in that it replaced had held ff about 42 ps early.

2.3. The blocks. The block benches gave the figures below at tt (the notes in `doc/notes/` give every corner). They come from the schematic with estimated wire loads and no mismatch unless stated.

| Block | Figure at tt |
|---|---|
| bias | 242 uA in the ring's 20-fin test mirror (266 uA in its branch, 188.9 uA at ss, 305 uA at ff), +361 ppm/K over -40 to 125 °C (+189 at ss, +479 at ff), vbp 0.350 V, start 38.1 ns, 325 uW (over the plan's 0.25 mW) |
| cp | 39.7 uA at code 10, 0.85 % over vbp +-0.15 V (2.91 % at ss); vprop's drift with the pump disabled over the band search at most 7.7 MHz of ring frequency at any corner |
| pfd | reset pulse 110 ps, fb to dn 81 ps |
| ring and idac | Kp 2.03 GHz/V, band step 265 to 285 MHz, DAC LSB 0.39 MHz (0.26 at ss, 0.52 at ff), 4.0 GHz at band 9, code 711 (model bench at tt); -148 ppm/K at the lock code over -40 to 125 °C (-246 at ss, +12 at ff, ring temperature deck) |
| idac | LSB 16.7 nA, fine units 0.939 of the binary LSB, worst fine step 0.772 LSB from nominal over 30 named seeds (1.088 at ff), DAC bench |
| div2, divcnt | divide right from 0.8 to 9.3 GHz at tt and ff and to 7.0 GHz at ss, fb duty 48.1 to 49.9 % |
| outbuf | duty 50.27 % into 150 fF, 360 uW, shortest pulse at the enable edges 124.3 ps, no pulse at clk_out from power-on with en low |
| logic | unit testbench 178 passed, 0 failed (Icarus and Verilator); 564 flip-flops and 9236 cells in generic Yosys synthesis |

The block figures above come from hand runs of each block's bench on 21 December 2026 on the second cut (Section 2.6), except the ring's, which come from the model bench at tt of that day. The loop's own figures come from the CI run.

`make plots` draws the PNGs in `doc/` from the folder of one whole signoff run, and each title names the run. The present ones come from the CI run of commit f6491cf on the second cut and the excess-phase stand-in (the lock transient's DAC panel shows the coarse code plus the fine units): the tuning curves in `doc/ring_tuning_tt.png` (ring bench at tt, schematic), the lock transient of the settling run at tt in `doc/lock_transient_tt.png` (schematic with the stand-in ring and dividers), and a start from reset release through band search, trim, approximation and lock at N = 16 at tt in `doc/model_start_tt.png` (model, on the parameters that run characterised).

2.4. CI time. The CI run of commit f6491cf took 1616 s (27 minutes) of wall time on this 8-core machine and 11254 s (188 minutes) of CPU summed over everything that `.ci/run` ran, within the 45 minutes of wall time and under the 200 CPU minutes that a 2-core machine needs to land within 120 minutes. The CI run of commit fb79f0c, one commit earlier, took 2956 s and 15482 s (258 minutes) on a machine loaded by a hand run beside it. The cuts between the two were these: the transistor run at tt starts at a code where one free run serves (about 440 s of CPU and 10 minutes on the longest chain), the loop's model comparison measures only the proportional path at tt (58 s against about 700 s), ff's settling run starts at 1.25 ps instead of stalling three times first, and the model, DAC and buffer benches, the loop bench at ss and ff and the detector's seeds run at a lower priority, so the transistor run at tt, the longest chain, keeps its cores. Against the CI run of commit 3cb34e3 (3496 s and 14447 s), the settling run at tt also runs at 2.5 ps again on the excess-phase stand-in (1697 s against 3085 s at 1.25 ps). The benches of the run of commit f6491cf are listed below with the CI run of commit 3cb34e3 beside them.

| Bench | CPU in the run of commit f6491cf | Wall time there | CPU in the run of commit 3cb34e3 | Time-out |
|---|---|---|---|---|
| loop | 3151 s of runs, 574 s of seeds, 58 s of model characterisation (tt); 1269 s (ss); 1107 s (ff) | 1540 s (tt), 1363 s (ss), 1003 s (ff) | 5127 s with 600 s of seeds (tt), settling runs 1412 s (ss) and 1295 s (ff) | 180 minutes |
| model | 619 s, 686 s, 677 s | 1133 s, 1177 s, 1119 s (at low priority) | 620 s, 680 s, 685 s | 75 minutes |
| ring | not printed by the deck | about 530 s a corner, from its files' times | not printed | 60 minutes |
| buffer | 357 s, 350 s, 355 s | 691 s, 669 s, 398 s (at low priority) | 366 s, 351 s, 375 s | 50 minutes |
| dac | 44 s, 42 s, 50 s | 58 s, 45 s, 52 s | 43 s, 40 s, 48 s in hand runs | 6 minutes |
| logic | 133 s | 94 s | 157 s | 15 minutes |

A rerun on commit a0ad2bc, which changed only documents, plots and time-outs, gave the same figures in 1821 s (30 minutes) and 12600 s (210 minutes). Its model and buffer benches took 720 to 798 s and 396 to 458 s of CPU a corner, 12 to 28 % more than above, and its loop bench 3532 s of runs at tt, so CPU varies by more than 10 % from run to run on this machine, and the 200-minute budget is not held with margin. A third run, on commit 9689161 (the buffer bench's time-out raised), gave the same figures in 1886 s (31 minutes) and 12994 s (217 minutes). The last run, on commit 601d03f (the loop and stand-in decks sharing their transient and option lines, and a pending row), made from a fresh clone beside a copy of shared/ with an empty HOME, gave the same figures and `SIGNOFF OPEN` in 1708 s (28 minutes) and 11789 s (196 minutes), within 45 minutes and 200 CPU minutes. The time-outs are at least three times the walls of these runs. The model and buffer benches run longer at their low priority while the loop bench runs (up to 1320 s and 864 s in the rerun), so their time-outs were raised to 75 and 50 minutes, and the loop bench's stays at 180 minutes. The later benches (noise, flow) and the four faults are still to be paid for within the 200 minutes. The record of earlier, slower days follows.

The machine's speed varied by more than two times over the day. Earlier the same day the CI run of commit c4c2e4f took 3870 s of wall time and 22236 s (371 minutes) of CPU, over both limits, with the ring bench taking 1088 s at tt on the same deck as above and the model bench 781 to 1018 s of CPU a corner (15 minutes is the model bench's aim; ff passed it). The simulations of that run were the same as in the run before it (commit 69ab1ee, 2944 s and 17488 s), so the machine, not the design, had slowed. To keep CI within its limits on such a day, the settling runs that the stand-in ring cannot settle were cut to 48 cycles at ss and 20 at ff, the transistor run got its own preset code so that it needs one free run, the two-run form no longer makes the pump run whose figures only the whole form uses, and the detector's bisection runs over ±10 ps in runs of 0.30 ns (the same flips to 1 fs on 24 seeds at three corners). The next run (commit 12395a5) took 3151 s and 17471 s (291 minutes) with the model bench failing at ss, which the next commit mended. The same decks ran 1.7 (loop) to 2.3 times (ring) slower in the slow run than in the run of commit b7f74c3, so on the slowest machine of the day the present CI would take about 290 to 390 minutes of CPU and 55 to 73 minutes of wall time, over the limits. The limits held in the run above, in the run of commit b7f74c3 and in the run of commit 69ab1ee (291 minutes, before the cuts), and the next bench must be paid for before it is added. The ring bench's time-out was raised from 45 to 60 minutes after these runs, because its 17 to 19 minutes a corner in the slow run need up to 57.

2.5. Settling from the converged state. The settling run's start was tried in four forms, each run by hand (schematic, stand-in ring and dividers, on a loaded machine). The first landing preset the finest gear at a code corrected by free runs, which left the proportional path holding the leftover error (-10.0 ps at tt, -17.8 ps at ss, -6.3 ps at ff over 60 cycles). The second estimated the converged code from a pump run that held vprop at vbp, the free runs and the DAC's mean step. The third measured the balance with two open-loop runs at a code three steps away and used the mean step. The fourth, which the bench now runs, measures it with three open-loop runs at the preset code and the next one. The runs of the second form are listed first.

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

The fourth form reaches the BBPD's balance at tt. At ss it comes within 1.1 ps of the flip with both signs, but its offset steps by about 1.3 ps from cycle to cycle, over the ±1 ps criterion. At ff the stand-in ring (XSPICE's `d_osc`) gives single periods 4 to 8 ps short about once a reference cycle at the 1.25 ps step limit, which holds the loop about 40 ps early. A stand-in that integrates the ring's phase on a capacitor fixed that in a test deck but ran more than five times slower in the loop and stalled, so it was not kept then (`doc/notes/loop.md`, Section 5). The excess-phase stand-in that later replaced `d_osc` (Section 2.1) ran at the old cost once the decks with it used the sparse solver, and its settling runs settle within 0.6 ps (ss) and 1.3 ps (ff) of the flip without reaching it (loop note, Section 5, item 17).

2.6. The second cut of the blocks. Every device in `circuits/` is now drawable: every gate is 20 nm long, and a device that was longer became a series stack of 20 nm gates on one gate net (or a single 20 nm gate where the length was not needed, with the reason beside it). The transistor counts of the blocks, all of which the transistor loop run simulates, are listed below.

| Block | First cut | Second cut | Change |
|---|---|---|---|
| bias | 40 | 78 | threshold-referenced branch mixed into nring, stacks |
| ring | 163 | 339 | mirror gates on the filtered nring, power-down in the drains, 16-instance stacked ratio mirrors, slvt starvers |
| idac | 95 | 191 | fine segment of eight equal units, stacks |
| cp | 99 | 126 | stacks |
| outbuf (with its kit cells) | 90 | 116 | synchroniser cleared while en is low |
| control drivers (29 and 37 BUFx2) | 174 | 222 | eight drivers for the fine units |

The ring's current is nearly flat in temperature, so the ring moves less than 600 ppm/K at its lock code at every corner and the model bench's 165 K ramp holds lock. Because the specification's corners pair the slow process with heat and the fast one with cold, the flat current no longer offsets the process, and the ring's band step grows from about 190 MHz at ss to 375 MHz at ff, with the DAC LSB from 0.26 to 0.52 MHz. The logic's approximation therefore starts with a first step of 16 M LSB, which reaches its target with the LSB 1.5 times the reset field's value, and the divide mask grew to 512 cycles for the raises that stop at their ceiling at ss (logic note, Section 7). In lock the delta-sigma moves only the eight fine units, each of one LSB, and the logic re-centres them (coarse code and count together) when the count would leave 0 to 8, so the binary part's carries are met only on a re-centre. The DAC bench runs the 30 named seeds at every corner and prints the worst fine step as the project's own row `dac_fine_step` (at most 2 LSB).

The output's duty under mismatch still misses. The buffer bench runs the ring at 4.0 GHz into outbuf and the spine under 30 named seeds at every corner, starting each seed from the nominal ring's node voltages, and three attempts are recorded (buffer note). On the first cut's ring, with ratio mirrors of 8 instances, 10, 8 and 12 seeds of 30 fell outside 47 to 53 % at tt, ss and ff. With the second cut's 16-instance ratio mirrors the standard deviation fell from 3.7 to 2.1 % at tt and 7, 6 and 7 seeds stay outside (worst 55.4, 54.7 and 56.3 %). Mismatch of one device group at a time puts half of the variance on the ring's single-instance core inverters and most of the rest on the starvers (ring note). A self-biased outbuf input stage that slices the ring node at its mean met the row at every corner (standard deviation 0.7 to 1.0 %, no seed outside), but the ring bench's operating point failed with it, so it is not in the netlist.

Each block's shortest bench was also run once at the crossings that the specification's ranges allow (slow and cold, fast and hot at 0.665 V, and the passives against the transistors). Every block met its figures there, and the ring's reach at 0.665 V and -40 °C is kept as two rows of the project's own configuration (`ring_cold_reach`, `ring_cold_margin`), printed by the ring bench at every corner. The results are in `doc/crossings.rst`.

## 3. Tools

The project needs the machine's `signoff` command, which judges the design against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. It also needs ngspice 45 with OSDI and XSPICE (`d_cosim`), Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, GNU make and Python 3.11. The Python packages are pinned in `requirements.txt` (tests) and `requirements-plots.txt` (plots), and are installed into `build/venv`.

## 4. Commands

The main job sets up the Python environment and the kit cells, and runs the loop bench at one corner:

    make loop            # CORNER=tt by default; CORNER=ss or ff for the others

The real-number model runs with the real logic from reset release through lock, under Icarus and Verilator, with:

    make model CFG=4g0   # CFG is 2g0, 2g5, 3g0, 3g5 or 4g0; PARAMS=FILE for another corner's parameters

The tests (logic lint, the logic's unit testbench on Icarus and Verilator, and the tests of the measurement code) run with:

    make test

Continuous integration runs `.ci/run`, which runs `make test`, then `signoff run signoff/nukcoreclock.toml` whole, prints `signoff/pending`, and reports its wall time and the CPU time of everything it ran. Other targets are listed below.

| Target | Action |
|---|---|
| `make model-bench` | the model bench at CORNER: block characterisation, parameter file and model figures |
| `make model-params` | regenerates the committed `model/params/tt.params` from the block benches at tt |
| `make logic` | the logic bench around the model and the Icarus reset test |
| `make ring` | the ring bench (tuning range) at CORNER |
| `make bench BENCH=cp` | any block deck in `benches/` at CORNER |
| `make loop-whole` | the whole loop on transistors for 100 reference cycles |
| `make plots RUN_NAME=...` | the PNGs in `doc/`, drawn from a signoff run's folder (RUN, default `build/signoff/nukcoreclock/spec`) whose name goes in each title |

## 5. Layout of the project

The folders are listed below.

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level `nukcore.spice` |
| `benches/` | ngspice decks of the blocks and the bench scripts (loop, model, logic, detector offset, plots) |
| `nukmeasure/` | Python measurement, runner and fitting code, tested in `tests/` |
| `rtl/` | the control logic, its unit testbench, the logic bench, the reset test and the `d_cosim` wrapper |
| `model/` | real-number SystemVerilog model of the analog blocks, its testbench and the typical parameter file |
| `signoff/` | configuration, the locked limits (copied unchanged) and the pending list |
| `doc/` | design review record, sequencer description, register map, block notes and plots |
| `tests/` | tests of the measurement code, own inputs in `tests/cases/` |
| `tools/` | kit-cell extraction for hand runs |
