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

The figures come from the whole CI run of commit 32609ab on this machine (22 December 2026), made as CI runs it from a fresh clone with an empty HOME, on the second cut of the blocks (revisions note, Section 1) with outbuf's enable-gated self-biased input stage and the settling run's excess-phase stand-in. That run ended `SIGNOFF OPEN nukcoreclock (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`, so everything that failed stands in `signoff/pending`. Only SIGNOFF PASS is signed off. The loop bench runs the specification's two-run form.

| Row (limit) | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|
| Lowest frequency (at most 2.0 GHz) | 1.230 GHz | 0.912 GHz | 1.642 GHz | ring bench, schematic | met |
| Highest frequency (at least 4.0 GHz) | 6.113 GHz | 4.302 GHz | 8.395 GHz | ring bench, schematic | met |
| Band overlap (at least 20 %) | 64.7 % | 65.5 % | 63.9 % | ring bench, schematic | met |
| Reach at 0.665 V and -40 °C (at least 4.0 GHz, the project's own row) | 5.989 GHz | 4.477 GHz | 8.066 GHz | ring bench's cold run, schematic | met |
| DAC margin about 4.0 GHz there (at least 100 MHz, the project's own row) | 293 MHz | 230 MHz | 500 MHz | ring bench's cold run, schematic | met |
| Fine DAC step (at most 2 LSB from nominal, the project's own row) | 0.772 LSB | 0.641 LSB | 1.087 LSB | DAC bench, schematic, worst of 30 seeds | met |
| Duty cycle (47 to 53 %, every seed) | 49.50 to 52.05 % | 47.84 to 51.82 % | 50.41 to 52.49 % | buffer bench, schematic, 30 seeds | met |
| Lock time (at most 3 µs) | 2.766 µs | 2.778 µs | 2.742 µs | model bench, model, worst of 200 starts (40 noise-free, 160 with the assumed ring jitter) | met |
| Bandwidth (3 to 8 MHz) | 3.99 MHz | 4.91 MHz | 4.30 MHz | model bench, model | met |
| Peaking (at most 1.5 dB) | 0.18 dB | 0.12 dB | 0.26 dB | model bench, model | met |
| Relock, stretch (at most 500 ns) | 732 ns | 792 ns | 716 ns | model bench, model, M = 8 to 6 | missed (stretch) |
| Lock-flag drops after the first lock (none, the project's own row) | 0 | 0 | 0 | model bench, model, every one of 380 runs | met |
| Divide overshoot (at most 1 %, the project's own row) | 0.72 % | 0.96 % | 0.48 % | model bench, model, 14 changes without noise | met |
| Losses of lock beside the DAC's carries (none, the project's own row) | 44 | 41 | 814 | model bench, model, worst of 30 DAC seeds in the 165 K ramps and the locks beside each upper carry | missed |
| Fastest clk_out period there (at most 1 % over nominal, the project's own row) | 11.01 % | 3.44 % | 20.17 % | model bench, model, the same runs | missed |
| Losses of lock in the 165 K ramps on the nominal DAC (no limit) | 0 | 0 | 0 | model bench, model | none |
| Losses of lock after a 50 mV supply ramp in 1 µs (no limit) | 1 each way | 1 each way | 1 each way | model bench, model, a run of gear raises to gear 4 in LOCKED | lost |
| Lock, typical corner (locked = 1) | 1 | | | loop bench, settling and transistor runs, schematic | met |
| Lock, every corner (locked = 1) | 1 | no figure (settling run not locked) | no figure | loop bench, transistor run at tt only | open |
| Model agreement (at most 20 %) | 7.52 % (1.85 % with fixed rests) | no figure | no figure | loop bench, transistor run and model, decay rate after a 100 ps step | met at tt, open at ss and ff |
| Reference spur (at most -30 dBc) | -50.92 dBc | no figure | no figure | loop bench, transistor run, schematic | met at tt, open at ss and ff |
| Static phase error (at most 15 ps) | 0.26 to 3.06 ps | no figure (settling run not locked) | no figure | settling run offset plus detector offset over 30 seeds, schematic | met at tt, open at ss and ff |
| Power at 4.0 GHz (at most 12 mW, stretch 8 mW) | 1.58 mW | | | loop bench, transistor run, schematic | met |
| Logic bench (no failure) and reset test (no unknown output) | 0, 0 | | | logic bench, model; Icarus | met |
| Jitter, flow slack and violations | | | | benches not built | open |

2.1. The loop bench. The whole loop on transistors costs 13 to 19 s of CPU a nanosecond at tt, 1.5 to 2 hours for a 400 ns run, so the bench runs the specification's two-run form. The settling run keeps bias, PFD, pump, BBPD, DAC, the reference path and divcnt's output cells on transistors with the whole logic co-simulated in Verilator (started from its override registers), and replaces the ring with its output buffer, div2, divcnt's counter and the 37 control drivers by stand-ins fitted at the corner. The ring's stand-in integrates only its excess frequency over 4.0 GHz, through the ring's measured pole on the proportional path, and the counter's stand-in makes fb from that phase divided by N, so no 4 GHz edge is simulated (finding H6). Its test deck (`benches/standin.py`, in `make test` at tt) keeps fb within 0.1 ps of the exact integral of its control under 0.4 GHz kicks. It starts in the finest gear, with the trimmed pump code, 100 ps from lock, at the DAC level that three open-loop balance runs measure at the corner: the pump working into its own resistor with fb at the detector's flip skew, and the DAC's step at the code itself. It runs 80 reference cycles at tt, 48 at ss and 20 at ff, where it does not reach the detector's flip within CI's time and ff needs half the step limit. `locked` needs one fb edge a reference edge, the offset within ±1 ps of its mean over the last 16 cycles, the means of their two halves within 0.25 ps, both BBPD signs in those cycles, and the logic's lock flag risen and held high to the end, and the flag is printed with the cycle on which it rose. The transistor run starts every block on transistors 100 ps from lock and runs ten reference cycles, at tt only in CI. Its free run is at its own preset code, where the ring on transistors runs within half a step of 4.0 GHz, and it takes the pump's move from the balance runs and places its reference for the drift of its code before the pump comes on. The model then runs the same 100 ps step from its own rest with the corner's parameters, for which the model bench measures only the proportional path again (pump currents, R, ripple C, the ring's Kp and pole) where the model's committed parameter file of the corner exists, and takes the rest from that file. The offsets of each run over cycles 1 to 9 after the step are fitted as r + A·a^k, with the loop's response to the DAC codes of each cycle removed, so the rest r is a fitted term of each run, and `model_error_pct` compares the two decay rates 1 - a as a share of the transistors' own. `model_error_fixed_rest_pct` compares them again with each run's rest held at its own pre-step point (the detector's flip for the transistor run, the mean of the eight cycles before the step for the model). The static phase error is printed only from a settling run that has locked, and a note says why otherwise. The design of the runs, the hand runs and the failures met are in `doc/notes/loop.md`.

The loop figures of the CI run of commit 32609ab are listed below. The detector's seeds are not run at ss and ff, where the settling run does not reach the detector's flip.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling run start code | 710 + 387/1024 (band 9) | 900 + 514/1024 (band 15) | 904 + 910/1024 (band 5) |
| Settling run cycles and step limit | 80, 2.5 ps | 48, 2.5 ps | 20, 1.25 ps |
| Offset and spread over the last 16 cycles | -2.26 ps, 0.73 ps (flip -2.24 ps) | -4.21 ps, 0.65 ps (flip -3.45 ps) | -39.17 ps, 73.10 ps (flip -1.49 ps, not settled) |
| Drift between the halves of those cycles | -0.05 ps | +0.06 ps | +30.14 ps |
| Balance runs' skews | -5.01, -0.21 ps | -19.45, -1.39 ps | -9.44, +0.45 ps |
| BBPD signs in the last 16 cycles | both (early share 0.63) | early only | early only |
| Settling run locked, lock flag | 1, risen on cycle 67 and held | 0, not risen | 0, not risen |
| Settling run CPU time | 1664 s | 1212 s | 1126 s |
| Transistor run: count, offset first to last | right, -97.94 to -45.93 ps | no run | no run |
| Transistor run CPU time | 1535 s | | |
| Decay rate 1 - a, transistors, free and fixed rest | 0.0770, 0.0925 (fixed rest at the flip) | | |
| Decay rate 1 - a, model, free and fixed rest | 0.0712, 0.0942 (fixed rest over the eight cycles before the step) | | |
| model_error_pct, model_error_fixed_rest_pct | 7.52 %, 1.85 % | | |
| Detector seeds CPU time (swept, 0.2 ps a cycle) | 692 s | not run | not run |

At tt the settling run locked at the detector's flip with both signs and a spread of 0.76 ps, and the logic's lock flag rose on cycle 67. The transistor run starts at 695 + 897/1024 in the finest gear (the preset moved from 724 with outbuf's self-biased stage), and over its ten cycles the proportional path corrects 53 % of the 100 ps step. The transistors' decay rate rose from 0.0711 in the run of commit f6491cf to 0.0770, while the model's stayed at 0.0712, so model_error_pct rose from 0.33 % to 7.52 %. The runs that would tell why (the transistor run with the plain stage on the new preset) were not made. With each run's rest held at its own pre-step point the two rates agree within 1.85 %. ff's balance runs now straddle the flip, placed by its measured reference path. Neither run is a single decay over cycles 1 to 9 (the correction a cycle grows over the first three), so the fitted rate belongs to that window and the fitted rest lies beyond the loop's own, the same for both runs (measurement note, Section 7). Hand runs of 80 cycles on the same stand-in (loop note, Section 5, item 17) settled at ss 0.58 ps and at ff 1.31 ps early of the flip, with early signs only and no movement toward it over their last 40 cycles, so ss and ff do not lock, and CI runs 48 and 20 cycles there to keep within its time. The `d_osc` stand-in that it replaced had held ff about 42 ps early.

The whole loop on transistors (`make loop`, every block on transistors with the logic in `d_cosim`, from the preset codes with a 100 ps phase error and the finest gear) was run once at each corner outside CI, on commit 6997d20 with 100 reference cycles at tt and ss and 40 at ff (`benches/loop.py --corner CORNER --form whole --cycles N --workers 1`, schematic, 22 December 2026, beside other runs). Its results are listed below, failures included. Its start code comes from an estimate (free runs and a pump run), not from balance runs, and at ss the two free runs measured a DAC step of 0.162 MHz against the 0.26 MHz of the ring bench, so its start lay about 34 ps from the flip's level.

| Figure | tt | ss | ff |
|---|---|---|---|
| Start code | 696 + 655/1024 | 852 + 70/1024 | 886 + 931/1024 (preset 888) |
| Offset and spread over the last 16 cycles (flip) | -7.17 ps, 0.46 ps (-2.22 ps) | +30.99 ps, 0.66 ps (-3.39 ps) | -15.10 ps, 7.92 ps (-1.45 ps) |
| BBPD signs, lock flag | early only, not risen | late only, risen on cycle 67 | early only, not risen |
| locked | 0 | 0 | 0 |
| Reference spur, power, clk_out duty | -61.03 dBc, 1.587 mW, 50.89 % | -53.80 dBc, 1.505 mW, 49.71 % | -60.97 dBc, 1.747 mW, 51.48 % |
| CPU, wall time | 6641 s (and 530 s of detector seeds), 6741 s | 6503 s, 6598 s | 5414 s at 1.25 ps after a stop at 2.5 ps, 6122 s |

No corner reached the detector's flip (ff in its 40 cycles was still correcting, with a spread of 7.9 ps), for the reason of finding K3: in the finest gear the integral path cannot remove the estimate's error within the run. At ss the logic's lock flag rose on cycle 67, after a 64-cycle window in the finest gear with both detector signs at a steady code, and stayed high while the offset settled 34 ps late of the flip, so the flag alone does not show a phase at the flip (the bench's `locked` also asks for both signs over the last 16 cycles). At ff the first free run's preset (902) and its correction (895) straddled the DAC's carry at 896, whose nominal step of about 8 LSB cancelled the seven codes between them, so the bench stopped on a DAC step of -0.04 MHz. The run above started from code 888 instead.

2.2. The blocks. The block benches gave the figures below at tt (the notes in `doc/notes/` give every corner). They come from the schematic with estimated wire loads and no mismatch unless stated.

| Block | Figure at tt |
|---|---|
| bias | 242 uA in the ring's 20-fin test mirror (266 uA in its branch, 188.9 uA at ss, 305 uA at ff), +361 ppm/K over -40 to 125 °C (+189 at ss, +479 at ff), vbp 0.350 V, start 38.1 ns, start at 0.665 V and -40 °C 40.4 ns (58.3 at ss, 26.0 at ff, bias bench of commit d08053d), 325 uW (over the plan's 0.25 mW) |
| cp | 39.7 uA at code 10, 0.85 % over vbp +-0.15 V (2.91 % at ss); vprop's drift with the pump disabled over the band search at most 7.7 MHz of ring frequency at any corner |
| pfd | reset pulse 110 ps, fb to dn 81 ps |
| ring and idac | Kp 2.04 GHz/V, band step 265 to 285 MHz, DAC LSB 0.387 MHz (0.259 at ss, 0.525 at ff), 4.0 GHz at band 9, code 687 (model bench of the CI run); -179 ppm/K at the lock code over -40 to 125 °C (-272 at ss, -42 at ff, `make ring-temp` on commit d08053d) |
| idac | LSB 16.7 nA, fine units 0.939 of the binary LSB, worst fine step 0.772 LSB from nominal over 30 named seeds (1.087 at ff), worst re-centre across a carry 460 LSB over the seeds (372 at ss, 522 at ff), DAC bench of the CI run |
| div2, divcnt | divide right from 0.8 to 9.3 GHz at tt and ff and to 7.0 GHz at ss, fb duty 48.1 to 49.9 % |
| outbuf | duty 50.42 % into 150 fF, 363 uW, shortest pulse at the enable edges 123.8 ps, 0.55 uA with en low and the ring stopped, no pulse at clk_out from power-on with en low |
| logic | unit testbench 190 passed, 0 failed (Icarus and Verilator, CI run); logic bench 0 failures; 575 flip-flops and 9398 cells in generic Yosys synthesis |

The block figures above come from hand runs of each block's bench on 21 and 22 December 2026 on the second cut (revisions note, Section 1) where no run is named, and otherwise from the run named. The loop's own figures come from the CI run.

`make plots` draws the PNGs in `doc/` from the folder of one whole signoff run, and each title names the run. The present ones come from the CI run of commit 83af4fd (the lock transient's DAC panel shows the coarse code plus the fine units): the tuning curves in `doc/ring_tuning_tt.png` (ring bench at tt, schematic), the lock transient of the settling run at tt in `doc/lock_transient_tt.png` (schematic with the stand-in ring and dividers), and a start from reset release through band search, trim, approximation and lock at N = 16 at tt in `doc/model_start_tt.png` (model, on the parameters that run characterised).

2.3. CI time. The CI run of commit 32609ab took 1824 s (30 minutes) of wall time on this 8-core machine and 11356 s (189 minutes) of CPU summed over everything that `.ci/run` ran, within the 45 minutes of wall time and under the 200 CPU minutes that a 2-core machine needs to land within 120 minutes. It ran beside a hand run of the whole loop at ff on one core for its first 26 minutes. The run of commit 83af4fd, alone on the machine, took 1468 s and 9344 s (156 minutes) on the same benches except the detector's: since then the detector seeds sweep their skew in one transient each (about 23 s of CPU a seed against 17 s), and the model bench's early offset sweeps at 0.078 ps a cycle (about 50 s against 17 s). Every bench took 10 to 25 % more CPU in the later run, the loop's settling runs among them, whose decks did not change. CPU varies by 10 to 30 % from run to run on this machine (CI note), and the budget with every part still to be built is in the CI note, Section 1. The benches of the run of commit 32609ab are listed below with the run of commit 83af4fd beside them. A bench's wall time is the time from its run folder's first file to its log's last line.

| Bench | CPU in the run of commit 32609ab | Wall time there | CPU in the run of commit 83af4fd | Time-out |
|---|---|---|---|---|
| loop | 3199 s of runs (settling 1664 s, transistors 1535 s), 692 s of seeds (tt); 1212 s (ss); 1126 s (ff) | 1617 s (tt), 1441 s (ss), 1223 s (ff) | 2736 s, 512 s of seeds (tt); 1008 s (ss); 916 s (ff) | 180 minutes |
| model | 618 s, 703 s, 648 s (characterisation 460 s, 550 s, 492 s of them) | 1281 s, 1358 s, 1305 s (at low priority) | 497 s, 562 s, 519 s | 75 minutes |
| ring | not printed by the deck | 402 s, 368 s, 412 s | not printed | 60 minutes |
| buffer | 432 s, 409 s, 404 s | 1046 s, 1014 s, 464 s (at low priority) | 376 s, 351 s, 389 s | 50 minutes |
| dac | 89 s, 83 s, 79 s | 110 s, 92 s, 85 s | 80 s, 76 s, 76 s | 10 minutes |
| logic | 141 s | 103 s | 133 s | 15 minutes |

Every time-out is at least three times the bench's wall time in this run.

The earlier CI runs and their times are recorded in the CI note (`doc/notes/ci.md`), the settling starts tried in the loop note, and the second cut of the blocks in the revisions note.

## 3. Tools

The project needs the machine's `signoff` command, which judges the design against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. It also needs ngspice 45 with OSDI and XSPICE (`d_cosim`), Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, GNU make and Python 3.11. The Python packages are pinned in `requirements.txt` (tests) and `requirements-plots.txt` (plots), and are installed into `build/venv`.

## 4. Commands

The main job sets up the Python environment and the kit cells, and runs the whole loop on transistors at one corner, from preset codes with a 100 ps phase error, with the logic in `d_cosim`, for 100 reference cycles (one to four hours a corner):

    make loop            # CORNER=tt by default; CORNER=ss or ff for the others

The two-run form that CI runs (Section 2.1) has its own target:

    make loop-two-run    # CORNER as above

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
| `make ring-temp` | the ring's frequency at its lock code at -40, 25 and 125 °C at tt, ss and ff |
| `make bench BENCH=cp` | any block deck in `benches/` at CORNER |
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
