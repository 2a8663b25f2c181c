# nukcoreclock

nukcoreclock is a 2.0 to 4.0 GHz hybrid ring PLL for the core clock spine of a many-core accelerator, on ASAP7 at 0.70 V ±5 % from -40 to 125 °C. A 250 MHz reference is multiplied by an even ratio N = 2M (M = 4 to 8). The loop is a hybrid: a tri-state PFD drives a proportional charge pump into a resistor returned to a bias voltage, and a bang-bang detector steps a digital integral accumulator whose binary-weighted current DAC replaces the loop-filter capacitor. It is a pre-layout design on the kit's predictive models, simulated as hand-written SPICE with estimated wire loads.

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
   | bias |-------------------->+------+<---- idac <---------------------- icp[4:0], m[2:0], en
   |      |-- nring, vbp ------>| ring |<---- band[3:0]
   +------+                     +------+--> outbuf (en) --> clk_out, 150 fF spine
                                   | osc
                                   v
                                 div2 (TSPC) --> divcnt (/M) --> fb
```

## 2. Results

The table below lists the figures of the runs made so far. Every figure comes from the schematic (transistors with estimated wire loads); nothing is extracted, and no model is built yet. The limits are the specification's.

The figures of the loop and ring come from `signoff run signoff/nukcoreclock.toml` in CI on this machine (20 December 2026), the others from the block benches run by hand with `python -m nukmeasure.spicerun` at each corner. The loop bench runs the specification's two-run form (Section 2.1). Misses are shown as misses.

| Row (limit) | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|
| Lowest frequency (at most 2.0 GHz) | 1.030 GHz | 0.910 GHz | 1.196 GHz | ring bench, transistors | met |
| Highest frequency (at least 4.0 GHz) | 5.443 GHz | 4.882 GHz | 5.905 GHz | ring bench, transistors | met |
| Band overlap (at least 20 %) | 60.9 % | 61.8 % | 62.1 % | ring bench, transistors | met |
| Lock, typical corner (locked = 1) | 1 | | | loop bench, both runs | met |
| Lock, every corner (locked = 1) | 1 | no figure | no figure | loop bench, transistor run at tt only | open |
| Reference spur (at most -30 dBc) | -55.0 dBc | no figure | no figure | loop bench, transistor run | open at ss and ff |
| Static phase error (at most 15 ps) | 8.2 to 10.7 ps | 15.4 to 18.9 ps | 5.0 to 6.8 ps | settling run offset plus BBPD offset over 30 seeds | missed at ss |
| Power at 4.0 GHz (at most 12 mW, stretch 8 mW) | 1.51 mW | | | loop bench, transistor run | met |
| Lock time, bandwidth, peaking, jitter, relock | | | | model, not built | open |
| Duty cycle with mismatch (47 to 53 %) | | | | buffer bench, not built | open |

2.1. The loop bench. The whole loop on transistors costs 13 to 19 s of CPU a nanosecond at tt (2.5 ps step limit), 1.5 to 2 hours for a 400 ns run, and twice that at ff, where the run needs a 1.25 ps limit. The bench therefore runs the specification's two-run form. The settling run keeps bias, PFD, pump, BBPD and DAC on transistors with the logic co-simulated in Verilator, replaces ring, dividers, output buffer and control buffers by stand-ins fitted at the corner, and runs 60 reference cycles from a 100 ps phase error. The transistor run starts every block on transistors 50 ps from lock and runs ten reference cycles. It must show one feedback edge for every reference edge and a correction of the right sign. CI makes it at tt only. The figures of that CI run are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Settling run locked, offset | 1, -10.0 ps | 1, -17.8 ps | 1, -6.3 ps |
| Settling run CPU time | 963 s | 965 s | 1732 s (1.25 ps step) |
| Transistor run count, offset first to last | right, -50.1 to -33.2 ps | | |
| Transistor run CPU time | 1810 s | | |
| BBPD offset, worst of 30 seeds | 1.77 ps (block bench) | 2.58 ps (block bench) | 1.29 ps (block bench) |

2.2. The blocks. The block benches gave the figures below at tt (the notes in `doc/notes/` give every corner). They come from the schematic with estimated wire loads and no mismatch unless stated.

| Block | Figure at tt |
|---|---|
| bias | 202 uA in the nring mirror, vbp 0.350 V, 249 uW |
| cp | 40.0 uA at code 10, 0.76 % over vbp +-0.15 V (2.57 % at ss, 0.665 V) |
| pfd | reset pulse 110 ps, fb to dn 81 ps |
| ring and idac | Kp 2.0 GHz/V, band step 237 to 265 MHz, DAC LSB 0.33 MHz |
| div2, divcnt | divide right up to 8 GHz, fb duty 49.2 to 49.9 % |
| outbuf | duty 50.3 % into 150 fF, 359 uW, shortest pulse at the enable edges 124 ps |
| logic | testbench 49 passed, 0 failed (Icarus and Verilator) |

The tuning curves are in `doc/ring_tuning_tt.png` (ring bench at tt) and the lock transient of the settling run at tt in `doc/lock_transient_tt.png`, both from the schematic.

## 3. Tools

The project needs the machine's `signoff` command, which judges the design against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. It also needs ngspice 45 with OSDI and XSPICE (`d_cosim`), Verilator 5, Icarus Verilog 13, Yosys with `read_slang`, GNU make and Python 3.11. The Python packages are pinned in `requirements.txt` (tests) and `requirements-plots.txt` (plots), and are installed into `build/venv`.

## 4. Commands

The main job sets up the Python environment and the kit cells, and runs the loop bench at one corner:

    make loop            # CORNER=tt by default; CORNER=ss or ff for the others

The tests (logic lint and testbench on Icarus and Verilator, and the measurement code's tests) run with:

    make test

Continuous integration runs `.ci/run`, which runs `make test`, then `signoff run signoff/nukcoreclock.toml` whole, and prints `signoff/pending`. Other targets are `make ring` (tuning range), `make bench BENCH=cp` (any block bench), `make loop-whole` (the whole loop on transistors) and `make plots`.

## 5. Layout of the project

The folders are listed below.

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level `nukcore.spice` |
| `benches/` | ngspice decks of the blocks and the bench scripts (loop, detector offset, plots) |
| `nukmeasure/` | Python measurement, runner and fitting code, tested in `tests/` |
| `rtl/` | integral-path logic, its testbench and the `d_cosim` wrapper |
| `signoff/` | configuration, the locked limits (copied unchanged) and the pending list |
| `doc/` | design review record, sequencer rules, block notes and plots |
| `tests/` | tests of the measurement code, own inputs in `tests/cases/` |
| `tools/` | kit-cell extraction for hand runs |
