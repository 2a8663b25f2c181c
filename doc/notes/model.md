# Real-number model

## 1. Design

The model replaces every analog block of the loop by its equations in real numbers and closes the loop around the real logic, `nukcore_logic` from `rtl/`, which it instantiates unchanged. It is event driven and has no fixed time step. Each block computes the exact time of its next output edge from its state and waits for it. Times are held in real seconds and the simulation precision is 1 fs, so rounding never accumulates. The block figures come from a parameter file that the model bench writes from the block benches at one corner (Section 2). The same sources build under Icarus (`-g2012`) and Verilator (`--binary --timing`), and both give the same figures to the printed digits.

The blocks and the equations that stand for them are listed below.

| Module | Block | Model |
|---|---|---|
| nukcore_model_ring | ring and idac | f = (s·F(band, L) + Kp·x)·(1 + a_T·ΔT + a_V·ΔV). a_T and a_V are the drift keys, ΔT and ΔV the moves set by plusargs, and s the table scale (`+ring_scale`, 1 by default). F is linear in the DAC level L between the measured codes 0, 1024 and 2047 of each band. x follows vprop − vbp through the first-order pole kp_pole_hz and is solved exactly over each exponential segment of vprop. |
| nukcore_model_cp | pump, R to vbp, ripple C | i = icp·I_up while only up is high, −icp·I_dn while only dn is high, 0 while both are. force_up and force_dn override the PFD. cp_en low gives cp_leak_a. vprop moves exactly as vbp + i·R + (v0 − vbp − i·R)·exp(−t/RC) between events, and cp_charge_c/C is added at the start of every PFD reset. |
| nukcore_model_pfd | PFD | Tri-state. up and dn rise pfd_delay_s after the ref and fb edges and both fall pfd_reset_s after the second one rose. Edges during the reset pulse are lost. |
| nukcore_model_bbpd | BBPD and PFD sign sampler | early is the level of fb at ref + bbpd_offset_s, drawn at random when an fb edge lies within half of bbpd_window_s of that point. pfd_early is the level of dn at ref + pfd_early_offset_s + pfd_delay_s, so it flips at an fb-minus-ref skew of pfd_early_offset_s. |
| nukcore_model_div | div2 and divcnt | The count runs in ring cycles. fb rises at count 0 and falls at count M, and M is sampled two ring cycles before the load. fb follows the ring edge by div_delay_s. |
| nukcore_model_bias | bias start-up | The ring runs once fast_start has been high for bias_start_s after leaving power-down, counted in whole nanoseconds, and then after the testbench's ring start delay. A start without fast_start never completes, because the nring filter takes milliseconds. |
| nukcore_model_outbuf | output buffer | en passes two flip-flops on the falling ring edge, and clk_out is the ring node gated by the second. |
| nukcore_model_ref | reference | 250 MHz with a start phase, a phase step, a frequency ramp and sinusoidal phase modulation. Testbench only. |

The DAC level is taken from the logic's coarse code and its eight fine-unit enables separately, as L = offset + Σ bit_k·w_k + Σ unit_j·u_j, with the weights of the parameter file in LSB of the nominal DAC (Section 2). Without DAC keys the weights are 2^k and 1 and the offset 0, so L is exactly the coarse code plus the count of units and the model gives the figures that it gave with a linear DAC. With the weights of a mismatch seed, a re-centre of the coarse code across a binary carry steps the ring by the carry's error, as the transistor DAC does. The fine units are enabled as a thermometer from unit 0, so Σ unit_j·u_j is the sum of the first count weights.

The ring takes each half period as 0.5/f, with f evaluated at the middle of the half period. Power-down, an unsettled bias or an unknown band or code stops it with osc low. With noise enabled, every half period receives a Gaussian draw of ring_jitter_s/√2, so a whole ring cycle has ring_jitter_s rms. The random draws come from a splitmix64 generator seeded from `+seed`, with its own stream for the ring and for the BBPD, so both simulators draw the same numbers.

The pump target is held between 0 and vdd_v, because the pump cannot drive vprop past its rails.

## 2. Parameter file

The parameter file holds one `key value` pair a line in SI units. Lines that start with `#` are comments. The reader (`nukcore_model_params.sv`) stops the run on an unknown key, a missing key, a key given twice, a value that is not a plain decimal number, and a value outside the ranges below. The keys are listed below.

| Key | Unit | Meaning |
|---|---|---|
| vdd_v, temp_c | V, °C | corner supply and temperature |
| ring_hz_bBB_cCCCC | Hz | ring frequency at vprop = vbp for band BB (00 to 15) and code CCCC (0000, 1024, 2047), 48 keys |
| kp_hz_per_v | Hz/V | DC gain from vprop to frequency at the 4.0 GHz lock code |
| kp_pole_hz | Hz | pole from vprop through the summing node to frequency |
| vbp_v | V | voltage that the pump resistor returns to |
| r_prop_ohm, c_ripple_f | Ω, F | pump resistor and ripple capacitor |
| icp_unit_up_a, icp_unit_dn_a | A | up and down current per pump code step |
| cp_charge_c | C | net charge into vprop per reference cycle at zero phase error, positive raises vprop |
| cp_leak_a | A | mean current into vprop with cp_en low while the PFD runs at the reference rate |
| pfd_reset_s, pfd_delay_s | s | reset pulse, edge to up or dn |
| bbpd_offset_s, bbpd_window_s | s | skew at which early flips, and its metastable window |
| pfd_early_offset_s | s | skew at which pfd_early flips |
| div_delay_s | s | ring edge to fb edge |
| bias_start_s | s | fast start until the ring current is settled |
| drift_temp_per_k, drift_vdd_per_v | 1/K, 1/V | relative ring frequency change at the lock code |
| ring_jitter_s | s | rms period jitter of one ring cycle |
| dac_offset_lsb | LSB | DAC current at code 0 with no unit on, against the nominal DAC's (optional) |
| dac_bit_lsb_00 to dac_bit_lsb_10 | LSB | weight of each coarse bit (optional) |
| dac_unit_lsb_0 to dac_unit_lsb_7 | LSB | weight of each fine unit (optional) |

The 20 DAC keys are given all together or not at all, and a file without them describes the ideal DAC. The LSB of these keys is the nominal DAC's mean step, the current from code 0 to the table's top point (2043 + 4) over 2047, because the ring table was driven through the nominal DAC. The model bench writes them only into the parameter file of its carry runs (Model bench, Section 3.1).

Every ring frequency, vdd_v, kp_hz_per_v, kp_pole_hz, r_prop_ohm, c_ripple_f, both pump units, pfd_reset_s and every DAC weight must be positive. pfd_delay_s, bbpd_window_s, div_delay_s, bias_start_s and ring_jitter_s must not be negative.

`make model-params` writes `model/params/tt.params` through the model bench (`benches/model.py --corner tt --write-params`).

## 3. Testbench

The testbench `nukcore_model_tb` asserts rst_n 1 ps after time 0, reads the parameter file and then starts the blocks. Two starts are offered.

1. Full start (default). The ring stays stopped until the logic has started the bias. The first reference edge comes at 4 ns plus `+phase_ps`. The bias start ends on a whole nanosecond after a reference edge, and the ring then starts `+ring_phase_ps` later, so that plusarg places the ring's first edge against the reference over one reference period. rst_n is released half a cycle after the second reference edge, DIVIDE is written with M − 1 on the third edge, where the logic takes the modulus at its first start without a new search, and the logic runs its own start-up.
2. Preset start (`+preset=1`). The ring and divider run at the preset band, code and modulus from time 0, as a logic built with those reset values would show them during reset. The first reference edge is placed `+phase_ps` after the first fb edge plus one period, so `+phase_ps` is the reference lag behind fb. After the release the override registers are written, and CONTROL is written with ENABLE, OVERRIDE, OVERRIDE_EN and RESTART. The logic loads the override state on the next edge, where the ring changes over to the logic's own outputs.

A divide change (`+divide_m`) waits until `+divide_us` and then for the LOCKED state in STATUS, because the logic takes a divide write outside lock as a new search. The register port rests on STATUS between writes.

The plusargs are listed below. Times in µs count from time 0.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=FILE | required | parameter file |
| +m=M | 8 | divide modulus, 4 to 8 (N = 2M) |
| +phase_ps=P | 0 | reference start phase, see above |
| +ring_phase_ps=P | 0 | delay of the ring's start after the bias start, 0 to below 4000 ps (full start) |
| +stop_us=T | 5 | end of the run |
| +seed=S | 1 | seed of the ring jitter and the BBPD's metastable draws |
| +noise=1 | 0 | ring jitter on |
| +edges=FILE | none | clk_out rising edges in FILE and reference rising edges in FILE.ref, one time in seconds a line |
| +trace=FILE | none | one line a reference cycle, columns listed below |
| +mod_hz=F +mod_ps=A +mod_start_us=T | off | sinusoidal phase modulation of the reference from T, amplitude A |
| +step_ps=P +step_us=T | off | reference delayed by P from T |
| +sweep_hz_per_us=S | 0 | reference frequency ramp from time 0 |
| +divide_m=M +divide_us=T | off | divide change by a DIVIDE write in lock after T |
| +vdd_step=F +vdd_ramp_us=T +vdd_at_us=T0 | off | supply moved by F·vdd_v over T from T0, through drift_vdd_per_v |
| +temp_ramp_k=K +temp_ramp_us=T +temp_at_us=T0 | off | temperature moved by K over T, from T0 or else from the first lock |
| +temp_back=1 | 0 | the temperature ramp returns to its start over another T |
| +ring_scale=S | 1 | every ring table frequency multiplied by S, 0.5 to 2 |
| +preset=1 +band=B +code=C +fraction=F +icp=I +gear=G | 0, 10, 1024, 0, 10, 16 | preset start from these override values |

The trace file starts with a `#` line that names the columns, and then holds one line a reference cycle, written at the rising reference edge with the values that held just before it. No waveform is dumped. The columns are listed below.

| Column | Unit | Meaning |
|---|---|---|
| time_ns | ns | time of the reference edge |
| ring_mhz | MHz | ring frequency at that moment, proportional path and drift included and jitter excluded, 0 while the ring is stopped |
| band | | band in use |
| code | LSB | DAC code in use, after the delta-sigma (nominal value, coarse code plus fine units) |
| level | LSB | integral accumulator, code with its fraction (fraction/1024) |
| state | | sequencer state, as in STATUS[7:4] |
| icp | | pump code |
| gear | | integral gear, 16 the finest |
| cp_en, early, pfd_early, lock, en | | pump enable, BBPD signs, lock flag and output enable |
| vprop_v | V | pump node |
| skew_ps | ps | last fb-minus-ref skew at the detector pins |
| coarse | LSB | coarse code of the DAC |
| period_ps | ps | shortest clk_out period that ended in the cycle, 0 if none |

A trace of a full start at N = 16 with noise is made by

    make model-verilator CFG=4g0 MODEL_ARGS="+trace=build/trace_n16.txt +noise=1 +seed=1 +stop_us=6"

The assertions are listed below. Each failure is printed with its name and time, and the run exits non-zero at its end when any failed, as it does at once on a bad plusarg or parameter file.

| Assertion | Condition |
|---|---|
| unknown_output | every logic output, reg_rdata and clk_out known from the first reference edge after the release |
| enable_in_search | en low whenever the pump is off or forced (search, trim and solve), from the fourth edge after the release |
| lock_time | lock flag within 3 µs of the release |
| lock_lost | no loss-of-lock event of the logic after the first lock |

Each assertion was made to fail once on a copy of the testbench that forced the signal it watches for 4 to 20 ns (an unknown pump code, en high during the search, a loss-of-lock pulse after lock), and the run with the forced en exited non-zero.

The figures are printed as `name = value` lines at the end of the run. They are listed below.

| Figure | Meaning |
|---|---|
| lock_time_us | release to the first rise of the lock flag, −1 if none |
| relock_ns | DIVIDE write edge to the next rise of the lock flag, −1 if none |
| lock_losses | loss-of-lock events after the first lock |
| gear_raises | integral gear moved one step coarser after the first lock |
| lock_drops | falls of the lock flag after the first lock, except during a divide change (DIVIDE write to the next rise) and within two reference cycles of a loss-of-lock event |
| divide_at_us | time of the DIVIDE write's edge, −1 if none |
| band, code, icp, state | logic outputs and sequencer state at the end |
| fout_mhz | clk_out frequency over the last 64 reference cycles |
| phase_offset_ps | mean fb-minus-ref skew at the detector pins over the last 64 reference cycles |
| assert_failures | failed assertions |

## 4. Commands

The targets are listed below. Build products go to `build/model/`.

| Target | Action |
|---|---|
| `make model CFG=4g0` | builds and runs under Icarus, then under Verilator, from reset release at M = 4 to 8 for CFG 2g0, 2g5, 3g0, 3g5, 4g0. `PARAMS=FILE` replaces `model/params/tt.params`, and `MODEL_ARGS` adds plusargs |
| `make model-check` | runs the Verilator build with a missing, a garbled, an unknown and a repeated key, a DAC group with one key missing, a negative DAC weight, a missing file and five bad plusargs, each of which must be refused, and with the intact file, which must reach its figures. The intact file with the ideal DAC keys added must then print the same figures as without them. |
| `make model-params` | regenerates `model/params/tt.params` from the block benches at tt |

Any CFG other than the five above stops `make model` with one line that names them. The Verilator build compiles at -O3 in place of Verilator's default -Os, which ran a 1 ms temperature ramp in 8.8 to 8.9 s of CPU against 10.3 to 11.8 s, with the same figures and trace to the last digit.

## 5. Results

Two parameter files were used. The first is the file that the model bench wrote at tt (`benches/model.py --corner tt --write-params`), taken from its branch before it reached this one: lock point band 10 and code 1320, Kp 2.01 GHz/V with its pole at 2.41 GHz, pump units 4.14 and 4.16 µA, +0.30 fC a cycle, pfd_early at −82 ps, 135 ps of divider delay and 0.44 ps of period jitter. The second is a development file typed from the block notes at tt before the first existed (ring bench curves at codes 0 and 2047, Kp 1.95 GHz/V, an estimated pole of 500 MHz, 100 ps of divider delay, 0.3 ps of jitter, 0.17 %/K and −0.4/V of drift), which is not committed. Every figure below comes from the model with the real logic merged from the logic branch, and Icarus and Verilator gave the same figures in every run that was made on both.

The full start from reset release with the model bench's file gave the figures below, run to 6 µs with seed 1.

| CFG | Noise | Lock time | Band | Code at 6 µs | Pump code | State at 6 µs |
|---|---|---|---|---|---|---|
| 2g0 | off, on | none | 2 | 1504, 1216 | 5 | ACQUIRE |
| 2g5 | off, on | none | 4 | 1504, 1392 | 6 | ACQUIRE |
| 3g0 | off, on | none | 6 | 1088, 1088 | 7 | ACQUIRE |
| 3g5 | off, on | none | 8 | 1331, 1314 | 9 | ACQUIRE |
| 4g0 | off, on | none | 10 | 1248, 1248 | 9 | ACQUIRE |

The development file gave the same outcome at every CFG: the search and trim ended in the expected band, and no lock came within 6 µs.

At 4g0 the bias start, search and trim end at 2.13 µs with band 10, as planned. The acquisition then does not converge. In gears 0 to 2 the code swings by several hundred LSB, and the BBPD gives runs of about 20 equal signs. A code step changes the ring frequency at once, but the proportional path turns that into a phase error over its own time constant of about 10 reference cycles (a crossover of 4 MHz, the decay of 0.90 a cycle that the model shows after a phase step, as the transistor run at tt does). Every swing of the integral path therefore lasts two to three of those time constants, longer than the 16 equal signs that move the gear one step coarser, and the gear keeps returning to 0. With the development file, a divide change from M = 8 to 6 at 1.5 µs after a preset start behaved the same way. The relock mask of 256 cycles ended, loss of lock was flagged and the full search ran.

Runs with a patched copy of the logic (not committed) and the model bench's file, three seeds each with noise, showed how far the logic is from the limit. With RUN_COARSER at 32 or 64 the full start locked in 3.5 to 4.2 µs at M = 4 and 8. Loading the acquisition at gear 4 instead of 0 gave 3.4 to 4.0 µs with RUN_COARSER at 32 or 64, and no lock with 16. None met 3 µs, because the acquisition starts 2.13 µs after the release and each gear needs one reversal.

The preset start locks. The lock times at 4g0 from band 10, code 1320 and pump code 10 with the model bench's file are listed below (seed 1). clk_out ran at 4000 MHz in each.

| Gear | Noise off | Noise on | Mean offset, noise on |
|---|---|---|---|
| 8 | none by 3 µs | 0.50 µs | −2.1 ps |
| 12 | 1.70 µs | 1.05 µs | −3.3 ps |
| 16 | 0.33 µs | 0.85 µs | −6.9 ps |

A reference step of 100 ps, 2 µs after the preset start from gear 8 with noise, decayed by about 0.9 a cycle. With the development file the preset start from code 1375 and gear 8 with noise locked in 0.73 µs with a mean offset of −2.2 ps. With code 1385, gear 8 and the integral logic as it was before the merge, the lock flag rose after 2.34, 0.80 and 1.42 µs for seeds 1 to 3. Without noise that logic did not lock within 3 µs from gears 4 to 12, since the runs of equal signs described above kept the gear from reaching 16.

A temperature ramp of 20 K over 1 ms, from 2 µs after a preset start at 4g0 from gear 8 with noise and the model bench's file (0.24 %/K), moved the code from 1320 to 750 with no loss of lock. The finest step (0.3 kHz a cycle, 75 MHz a millisecond) cannot follow the 195 MHz a millisecond of that ramp, so the gear was raised 1341 times and the lock flag fell 154 times. The development file (0.17 %/K) gave 1061 raises and 144 falls. A supply step of +5 % over 0.5 µs, 1.5 µs after the same preset start, moved the ring by −1.3 % (about 160 LSB). The lock flag fell once, no loss of lock was flagged, and the code stood at 1482 at 10 µs. With the development file the proportional path held about 580 ps of phase error for 1 µs after the same step, until 256 equal signs moved the gear off the finest step.

The CPU times on this machine are listed below.

| Run | CPU time |
|---|---|
| Verilator build | about 30 s |
| Icarus build | about 1 s |
| Full start to 3 µs, Verilator | 0.04 s |
| Full start to 3 µs, Icarus | 0.86 s |
| Preset start to 3 µs with noise, Icarus | 1.5 s |
| 1 ms temperature ramp with noise, Verilator | 14.5 s |

### 5.1 DAC weights

The DAC weights were checked against the linear DAC on 22 December 2026 with the committed `model/params/tt.params` (model, Verilator). The runs below gave the same printed figures with the linear DAC (the model before the weights) and with the weighted one, and the 1 ms ramp also gave the same trace, line for line.

| Run | Plusargs |
|---|---|
| falling 165 K ramp in lock | `+m=8 +temp_ramp_k=-165 +temp_ramp_us=1000 +temp_at_us=5 +stop_us=1010 +seed=1` |
| full start with noise | `+m=6 +noise=1 +seed=23 +ring_phase_ps=1500 +stop_us=6` |
| divide change | `+m=4 +divide_m=8 +divide_us=5 +stop_us=15 +seed=1` |
| preset start with noise | `+m=8 +preset=1 +band=9 +code=712 +icp=8 +stop_us=4 +noise=1 +seed=1` |
| supply step | `+m=8 +vdd_step=-0.05 +vdd_ramp_us=1 +vdd_at_us=5 +stop_us=10 +seed=1` |

`make model-check` repeats the check on every build with the ideal DAC keys written out. A preset lock at band 5 beside carry 1024 (M = 6, table scale 0.9986, 14.4 K up and back over 87 µs each way) crossed code 1024 both ways in LOCKED with the linear DAC, with no loss, the gear no coarser than 11 and its shortest period 0.026 % fast. The same lock with bit 10 made 60 LSB light, bit 9 25 LSB heavy and unit 3 1.6 LSB (a hand-made file, not a measured seed) lost lock at the first upward re-centre across 1024: the gear ran to 4 in LOCKED four times and the code climbed to 1146, with periods 0.52 % fast. Icarus and Verilator gave the same figures for an 8 µs run of that lock, except for the last printed digit of phase_offset_ps (333.19 and 333.188).

## 6. Design failures and hazards

The items below were met while building the model.

| Item | Cause | Fix |
|---|---|---|
| Times rounded to whole nanoseconds | Verilator 5 rounds `$realtime` to whole time units when it is scaled in place (`$realtime * 1e-9`) | `$realtime` is passed to `seconds()` in the parameter package, which scales its argument |
| NaN in the ring after time 0 | Verilator runs `always @(segments)` once at time 0, before the parameters are read, and 0/0 in the pump time constant poisoned the pole state | the block acts only once the parameters are loaded |
| Modulus 1 at the start | in two-state Verilator the logic's internal reset never falls at time 0, so the modulus shows 0 until the first reference edge | the preset start holds the divider at the preset modulus along with the band and code |
| Force ignored | a `force` on the code net between the logic and the ring had no effect under Verilator | the model top takes preset_hold, preset_band, preset_code and preset_m |
| A wait on a real variable | a `wait` on a real comparison was not woken under Verilator, so the reference started a microsecond late | the testbench waits on bit flags |
| Bias settings after the parameters | the bias block read cold_start as soon as the parameters were loaded, before the testbench had set it | every setting is made before the file is read |
| Icarus string and function limits | no `getc`, no chained methods, `"\r"` read as `r`, only inputs on a function, `$abs` unknown to Verilator | byte indexing, character codes, tasks for the generator and line splitter, explicit comparisons |
| A comment read as a directive | Verilator takes a comment that begins with its own name as a directive | no comment begins with it |
| Output enable after power-down differed between simulators | en falls on the edge that stops the ring, and a ring stopped while osc is low leaves a pulse of zero width on osc, which clocked the outbuf flip-flops under Icarus and not under Verilator | outbuf ignores a pulse of zero width, as the transistor ring gives no edge there |
| Every divide change counted as a lock drop | the merged logic drops the flag on the edge that takes the DIVIDE write, and the testbench marked the change only after its write | the change is marked before the write |
| DAC level summed on every half period | the weighted DAC sum in the frequency function cost about 6 % of a 1 ms run | the level is summed again only when the coarse code, the units or the parameters change |

The lock within 3 µs from reset release is missed at every CFG with the present logic, because the integral acquisition does not converge (Section 5). This is open, and the fix belongs to the logic.

A start from power-down in override does not raise fast_start, so the model keeps the ring stopped after such a start. The transistor bias would then settle through its nring filter in milliseconds.

The outbuf flip-flops are cleared neither by en nor by power-down, in the model as in the circuit. The ring stops on the same reference edge on which en falls, so the next bias start can pass ring pulses to clk_out with en low. A transient of bias, DAC, ring, div2 and outbuf was run at tt (schematic, exploratory deck outside the benches, band 10, code 1385, fast_start high, en and pd switched together and pd released 8 ns later). With pd arriving while osc was high, osc fell once more as the ring stopped and one pulse of about 1.06 ns passed at the restart. With pd arriving while osc was low, no edge followed and two pulses of 1.04 and 0.60 ns passed. In the logic bench the ring stopped with osc low, and after the change above both simulators passed two pulses there (clock_held_without_enable failed). The logic now drops en two reference cycles before bias_pd rises, so the flip-flops clear while the ring still runs, and the logic bench passes that check. Their unknown state at power-on is left to the circuit.

### 6.1 Phase-step agreement with the transistor loop

The loop bench compares the model's correction of a 50 ps reference step over ten reference cycles with the correction of its ten-cycle transistor run (Closed loop: notes on the loop bench, Section 2). With the parameter file as it stood before this note, the model corrected 30.59 ps (Icarus, preset at band 10, code 1317 + 805/1024, pump code 10, gear 16, step at 0.6 µs), against 23.09 ps in transistor run tt4 (32.5 %) and 16.9 ps in the transistor run of the CI run of commit fbb372a (81 %).

Each part of the proportional path was compared with transistor runs at tt, listed below. The hand decks (not committed) take bias, PFD, BBPD and the pump at code 10, drive refb and fb through the core's own drivers as the loop bench does, and read the pump's current through a zero-volt source in series with its output switches. The CI run's figures come from its saved waveform.

| Figure | Model | Transistors | Transistor run |
|---|---|---|---|
| charge into vprop per ps of skew, vprop free through R (µA) | 41.64 | 41.4 | hand deck, skews -63 to +27 ps |
| the same with vprop held at vbp (µA) | 41.64 | 44.9 | hand deck |
| the same in the loop (µA) | 41.64 | 40.9 | CI run, from the steps of vprop |
| Kp at band 10, code 1320 (GHz/V) | 2.006 | 1.993 | step deck of the model bench, paired steps of ±3 mV |
| time constant of vprop (ns) | 4.00 | 4.07 | CI run, decay between pump pulses |
| change of the pump's charge with the ring running on vprop (fC) | 0 | below 0.01 | hand deck, ring at band 10, code 1330 |
| mean current into vprop with cp_en low, PFD running (nA) | -0.19 | -45.8 | hand deck, vprop free |

Every figure that sets the step response agrees within 2 %. The difference lies in where the transistor runs start. The loop bench places the code for a loop at rest where the BBPD flips (-2.2 ps at tt) and puts the reference edge 50 ps after a free-running fb edge, so its step measures 50 ps only if fb keeps to the free run until the pump is on and the loop then rests at that skew. Neither holds. In the CI run and the hand run below, the pump comes on at the edge before the first offset and gives about a third of a pulse there. Until then the ring runs at the placed code with vprop at its disabled level. In the hand run that was 1.9 MHz below 4.0 GHz, so fb drifted later by about 1.9 ps a cycle, and tt4's first offset shows about 1 ps a cycle. The loops also come to rest some 3 to 20 ps early of the planned skew. Each run's first offset and rest are listed below with the model's correction of a step from rest of the same size (Icarus, the parameter file after this note, same preset, first ten edges as the row takes them).

| Transistor run | First offset | Rest | Model's step | Model's correction | Transistors' correction | Error |
|---|---|---|---|---|---|---|
| CI run of fbb372a | -50.15 ps | -22.6 ps | 27.5 ps | 16.66 ps | 16.9 ps | 1.4 % |
| tt4 | -46.88 ps | -7.84 ps | 39.04 ps | 23.80 ps | 23.09 ps | 3.1 % |
| hand run with the leakage below | -43.30 ps | -5.7 ps | 37.64 ps | 22.90 ps | 22.79 ps | 0.5 % |

The rest of the CI run was found from its own waveform. Between the pump pulses its ring ran 1.09 MHz above 4.0 GHz, and its pump gave +0.475 fC a cycle at zero skew, which balance at -22.3 to -23.0 ps for a Kp of 1.99 to 2.07 GHz/V. The rest of tt4 is the offset of its settling run, which places its code by the same rule on the fitted ring. The rest of the hand run is the point that its ten offsets approach when they follow the model's own step response, which they do within 0.19 ps rms. That figure assumes the model's gain, because gain and rest cannot be told apart from ten cycles, so it rests on the block figures above.

One cause of the misplaced rest was found in the pump. With cp_en low and the PFD running, the pump's switches take about 0.19 fC a cycle out of vprop, so vprop sits 0.23 mV below vbp. The loop bench's free runs hold the pump disabled in this way, so the ring reads about 0.46 MHz slow there, the code is placed about 1.4 LSB high, and the loop rests about 4.4 ps early of the planned skew. The model took cp_leak_a from the pump at DC (-0.19 nA) and did not show this drop. The hand run is the loop bench's ten-cycle transistor run at tt (schematic, 1795 s of CPU) with vprop's planned move raised by that 0.237 mV. It placed the code at 1336 + 632/1024, 1.4 LSB below run tt4, and its rest (-5.7 ps) lies about 2 ps nearer the planned skew than that of tt4's settling run. Its lower code made fb drift further before the pump came on, so its distance from rest did not grow.

A second hand run kept that code and moved the reference edge later by fb's drift before the pump comes on, as predicted from the DAC step and the code difference to the anchoring free run (5.32 ps, from the start of the run to the anchor). Its first offset was -48.64 ps and its correction 25.90 ps (main run 1176 s of CPU, the free runs taken over from the first hand run). A separate hand deck showed that enabling the pump does not move the ring (-17 kHz at band 10, code 1336, vprop held at vbp), so that is not the cause of the rest left early of the plan.

The model bench now takes cp_leak_a from a detector run with cp_en low (-47.3 nA at tt), so the model shows the same drop of vprop while the pump is off. The step response needed no change. With the regenerated file the model corrected 30.50 ps from its own rest. The errors against the transistor runs are listed below.

| Transistor run | Transistors' correction | Error of the model |
|---|---|---|
| tt4, the loop bench as committed | 23.09 ps | 32.1 % |
| hand run, code placed for the leakage | 22.79 ps | 33.8 % |
| second hand run, with the reference moved by fb's drift | 25.90 ps | 17.8 % |

The figure met the 20 % limit only in the second hand run, so the row needs the loop bench to place the code for the disabled pump's drop of vprop and the reference edge for fb's drift before the pump comes on. The rest of both hand runs stays about 3.5 to 4 ps early of the planned skew, and that share is not explained, so the error stays above 10 %.
