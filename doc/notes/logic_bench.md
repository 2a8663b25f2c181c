# Logic bench

## 1. Design

The logic bench `rtl/tb/nukcore_loop_bench.sv` closes the loops of the real logic around the real-number model. It instantiates the model top `nukcore_model`, which holds `nukcore_logic` with its product defaults (autostart at M = 8, no override) and the model blocks, and drives it from the model's reference block `nukcore_model_ref`. The block figures come from the parameter file of the model bench (`model/params/tt.params`, given as `+params=FILE`). Every case of the bench runs in one simulation, one after the other. Each case restarts the loop with pd held high through reset, writes DIVIDE while the logic waits in OFF and then releases pd, so every case begins with a cold start of the bias. The ring carries the period jitter of the parameter file (ring_jitter_s) in every case, drawn with seed 1.

A case changes the model's parameters in place between starts. The ring table is scaled to move the bands against the target, Kp, R and the ripple capacitor are scaled as a corner scales them, and every value is restored before the next case. The reference is stepped by whole periods to make cycle slips.

Each check prints one line, `pass NAME` or `FAIL NAME`, followed by its figures. The run ends with `checks = N` and `failures = N` and exits with status 0 whenever it ran to the end. A missing or unreadable parameter file stops the run with a non-zero status. `+seed=S`, `+noise=0`, `+only=GROUP` (the first lock case and one group) and `+trace=FILE` (one line a reference cycle) are offered for debugging.

The cases after the calibration groups need a loop in lock to start from. For these, the logic's own search and trim run first, and the loop is then restarted from the override registers at the band and pump code that they chose, the DAC code that the parameter file gives for the target in that band, and gear 8. This keeps those cases independent of the integral acquisition (Section 6). A case whose override start does not lock within 10 µs fails as `NAME_setup` and its other checks are not run.

## 2. Cases

The cases are listed below. N is the divide ratio (N = 2M), and the target is N × 250 MHz.

| Group | Checks | Case | Pass condition |
|---|---|---|---|
| Lock at every N | trim_nN, lock_nN, frequency_nN, register_divide_nN | full start at N = 16 from reset release, then N = 8 to 14 with DIVIDE written in power-down | crossover of the pump code on the first LOCKED cycle within ±25 % of 4 MHz, lock flag within 3 µs of the start, clk_out count over 64 reference cycles within 1 of 2N × 64, DIVIDE reads M − 1 |
| Search at band gaps (R1) | search_bBB_FF, lock_search_bBB_FF | ring table scaled so that the target lies at 80 % and 95 % of the gap above band BB at code 1024, for BB = 0 to 14, at the N that scales the table least | band BB or BB + 1 kept, lock within 3 µs with the right output count |
| Fast fb (R2) | gray_counter_4g0_n8, lock_twice_target_n8, frequency_twice_target_n8 | ring table scaled so that band 8 runs at 4.0 GHz with N = 8 | 63 to 65 fb edges in the first 32-cycle window, lock within 3 µs at the right output count |
| Trim at corner gains (R5) | trim_ss_nN, trim_ff_nN, lock_ss_nN, lock_ff_nN | Kp × 0.7 with R and C × 1.2 (ss), Kp × 1.35 with R and C × 0.8 (ff), at N = 8 and 16 | crossover within ±25 % of 4 MHz, lock within 3 µs |
| Calibration errors | calibration_error_state, calibration_error_outputs, trim_error_state, trim_error_outputs | ring table × 0.6 (no band reaches 4.0 GHz), and Kp × 0.1 (trim code above 31) | FAILED within 3 µs with the error bit in STATUS, then 2 µs with lock, en and cp_en low and no clk_out edge |
| Targets out of reach | reach_098_n16_state, reach_098_n16_outputs, reach_top_n16_state, reach_top_n16_outputs, reach_bottom_n8_state, reach_bottom_n8_outputs | ring table scaled so that band 15 at code 2047 runs 2 % below 4.0 GHz (N = 16), ring table scaled so that band 15 at code 2047 runs 1 % below 4.0 GHz (N = 16), and so that band 0 at code 0 runs 1 % above 2.0 GHz (N = 8) | FAILED within 40 µs of the start with the error bit in STATUS, then 2 µs with lock, en and cp_en low and no clk_out edge |
| Flag held | lock_quiet_n16, frequency_quiet_n16, flag_held_n16, fine_hold_n16, lock_quiet_n8, frequency_quiet_n8, flag_held_n8, fine_hold_n8 | full start at N = 16 and at N = 8 without the ring jitter | lock within 3 µs with the right output count, then the lock flag high and the state LOCKED in every cycle for 10 µs (2500 cycles), and the coarse code moved exactly on the cycles that needed a re-centre |
| Divide change (S6) | divide_same_ratio, divide_relock_n12, lock_divide_n12, divide_miss_mask, divide_miss_lost, lock_divide_miss_n8 | DIVIDE written with the present ratio in lock at N = 16, N = 16 to 12 from lock, and N = 16 to 8 with bands 0 to 7 running 20 % slower than the prediction takes them | the same-ratio write leaves lock, en and LOCKED set in every cycle and 255 to 257 clk_out edges in each of 16 windows of 16 cycles, relock without a search and with en high throughout, or a full search after exactly 384 masked cycles with the lost bit set and en low, then lock at the new N |
| Writes during a change (K4) | rewrite_same_ratio, rewrite_third_ratio, rewrite_in_relock, rewrite_power_down | from lock at N = 16: a plain change to N = 12 and back, as the yardstick; 12 written again four cycles into PREDICT and once more in RELOCK_DIVIDE; 8 written and then 12 four cycles into PREDICT; 12 written and then 8 in RELOCK_DIVIDE; 12 written and the pd pin raised three cycles into PREDICT, with the override bit cleared | relock (from the last write to LOCKED at the new ratio) within 1.5 times the plain change, or within 3 times for the change that follows a change, no search, no gap between clk_out edges of 1 ns or more, DIVIDE reading the ratio being moved to, the right output count at the new ratio; after the power-down a full start at the written ratio within 3 µs, with DIVIDE reading it |
| Acquisition off target (K6) | acquire_rerun_145_n8, acquire_rerun_145_n8_lsb400 | ring table × 1.45 at N = 8 (target at code 402 of band 0), with the reset DAC LSB field and with the field at 400 kHz | lock within 40 µs of the start with the right output count; the reruns are printed |
| Gear run in lock (K2) | gear_step_8_held, gear_step_128_lost, lock_after_gear_loss, frequency_after_gear_loss | from lock at N = 16, the model's temperature term stepped so that the ring runs 8 LSB slow, and from a new lock 128 LSB slow, automatic relock on | at 8 LSB the flag high and LOCKED in every cycle for 10 µs with the gear above 4 (7 at its lowest in the run of section 5); at 128 LSB the sticky loss bit set when the gear reaches 4, the lock flag low, the slip within ±1, and lock again after the search |
| Slips (R6, S4) | single_slip_no_loss, slip_flags_loss, lock_relock_after_slip, relock_enable_low, register_status_clear | one missed reference edge, and from a new lock four missed reference edges, automatic relock on | no loss after one edge, loss and a new search after four, en low in every search and trim cycle of the relock, lock again, lost bit cleared by writing 1 |
| Locked with jitter (R6) | locked_100us_no_loss, fine_locked_100us | 100 µs in lock with the budgeted ring jitter | no loss, no search, no exit from LOCKED, en high, and the coarse code moved exactly on the cycles that needed a re-centre |
| Drift (F8, G4) | fine_drift | from lock at N = 8, the model's temperature term ramped so that the ring drifts by 16 LSB in 96 µs (about 0.17 LSB/µs, two thirds of the finest gear's 0.24 LSB/µs) | lock flag and LOCKED in every cycle, at least two re-centres, the coarse code moved exactly on those cycles, no step of the nominal value above 2 LSB from cycle to cycle |
| Power-down | power_down_pin_outputs, power_down_pin_state, lock_power_down_pin_back, power_down_bit, lock_power_down_bit_back | pd pin and then CONTROL.power_down from lock, with 0xB5 written to LOCK_RANGE before | five edges after the pin rises, bias_pd high and pump, forces, fast_start, en and lock low, no clk_out edge, LOCK_RANGE kept, state OFF, full start and lock after each |
| Registers | register_*, lock_override_restart | every register read in lock, the lock-detector registers written, the read-only registers written, the override registers written and a restart from them | reads agree with the outputs and the logic's own counts, writes read back, read-only registers unchanged, override writes leave the running loop alone and load exactly on the restart, RESTART reads 0 |

Three monitors run through every case and are checked once at the end. They are listed below.

| Check | Condition |
|---|---|
| no_unknown_outputs | no output of the logic and no clk_out bit unknown at any falling reference edge after the first release |
| enable_low_in_calibration | en low in every cycle of BIAS, SEARCH, NEXT, TRIM_UP, TRIM_DN, SOLVE, FAILED and OFF (R7, S4) |
| clock_held_without_enable | no clk_out edge later than one reference cycle after en fell |
| fine_nominal | after the hand-over from the reset code, coarse code plus count equal to the modulator's code, and fine a thermometer of 0 to 8, at every falling reference edge |
| fine_recentre_only | in every cycle that the logic holds the coarse code (LOCKED and the finest gear of ACQUIRE), the coarse code moves exactly when the count would have left 0 to 8, and the count is then 4 (or the code below code 4) |

## 3. Reset test

The reset test `rtl/tb/nukcore_reset_test.sv` runs on Icarus only, because Verilator has no unknown values. It drives two instances of `nukcore_logic`, one with the product defaults and one with the override start used in co-simulation, from the same inputs. Every input starts unknown with no clock. The clock then starts, and every other input is driven X, 0 and 1 for three cycles each, first with fb held and then with fb running at 1 GHz. This is done with rst_n unknown, with rst_n high and with rst_n low. After the release the register address and write data stay unknown while reg_we is low, and every other input takes known values. The test then reads all 16 registers, writes two, runs 400 cycles, and powers the logic down and up again. Every output bit is sampled at each falling reference edge from the release on, and the test prints `unknown_outputs = N`, the number of bits that were unknown at any sample, with the name of each.

## 4. Command bench

`benches/logic.py` builds and runs the loop bench on Verilator and on Icarus side by side, then the reset test on Icarus, in its run folder ($SIGNOFF_DIR, or `--dir`, by default `build/logic`). The source lists are read from `rtl/rtl.mk` and `model/model.mk`. The parameters are those of the corner given by `--corner` (tt by default, and the only corner with a committed file in `model/params/`), or the file given by `--params`. Any other corner name, or an option it does not know, stops the bench before it builds, with one line that names the known corners or the option. It exits non-zero when a build or a run fails, when the parameter file is missing, or when a log lacks a figure line, repeats it, garbles it or disagrees with its own pass and FAIL lines. The failed checks are listed on stderr. The figures are listed below.

| Figure | Meaning |
|---|---|
| failures | the larger failure count of the two simulators (row logic_bench) |
| failures_verilator, failures_icarus | failure count of each simulator |
| unknown_outputs | unknown output bits after release in the reset test (row logic_reset) |
| cpu_s | CPU time of every build and run |
| wall_s | wall time of the bench |

The two simulators passed and failed the same checks in the final run, but their lock times differ by up to 224 ns in the full starts (lock_search_b06_95, which Icarus locked later) and by 136 ns in the override restart. In earlier runs of the same cases they differed in up to three checks, all of them acquisitions that ended near the 3 µs limit or slips that depend on the slip count at the moment of the step. The cause of the difference was not traced. Verilator is the faster of the two once built (about 3 s for the whole bench against about 40 s for Icarus, after a Verilator build of about 35 s).

## 5. Results

The run below used `model/params/tt.params` as generated by the model bench at tt (schematic, estimated wire loads), on the branch of the loop logic with the held lock flag, the divide change that climbs from below and the new error causes (sequencer description, sections 4 to 7), at commit cefb1a0. All figures are from the model. `benches/logic.py` gave the figures below.

| Figure | Value |
|---|---|
| failures | 0 |
| failures_verilator | 0 |
| failures_icarus | 0 |
| unknown_outputs | 0 |
| checks | 156 on each simulator |
| cpu_s | 144 |
| wall_s | 97 |

`signoff sim signoff/nukcoreclock.toml logic --corner tt` on the same tree gave the same failure counts and unknown_outputs, with rows logic_bench met (0) and logic_reset met (0), in 116 s of wall time and 171 s of CPU as the bench reported.

The trims gave crossovers of 3.73, 4.14, 3.97, 3.86 and 4.26 MHz at N = 16, 8, 10, 12 and 14, and 4.17 (ss), 4.47 (ff), 3.83 (ss) and 4.02 MHz (ff) at N = 8 and 16, all within ±25 % of 4 MHz. The 46 full starts of each simulator locked 2497 to 2713 ns after the start on Verilator and 2501 to 2901 ns on Icarus, against the limit of 3 µs. The nearest to the limit was lock_search_b06_95 on Icarus, which Verilator locked at 2677 ns. The two noise-free starts locked at 2685 ns (N = 16) and 2601 ns (N = 8) and kept the flag up in every cycle of the 10 µs that followed, without a gear raise. The write of the present ratio left lock, en and LOCKED set and gave 256 clk_out edges in each window of 16 cycles. The divide change from N = 16 to 12 relocked 806 ns after the write with en high throughout, and the change to N = 8 with bands 0 to 7 running 20 % slow ended its mask after exactly 256 cycles and locked after the search. The table scaled by 0.72 and the table with band 15 1 % short of 4.0 GHz at code 2047 both ended in FAILED 2352 ns after the start, on the approximation at code 2047 in band 15, after one search. The table with band 0 1 % above 2.0 GHz at code 0 ended in FAILED 948 ns after the start, in the search. The loop held lock for 100 µs with the budgeted jitter without a loss or a drop of the flag, and the reset test found no unknown output bit.

The earlier run of this section, before the held flag, gave 143 checks on each simulator, 0 failures, 136 s of CPU and 91 s of wall time.

In the release before, which added the power-down change of the logic, the bench first gave 13 failures on both simulators, with unknown_outputs 0. They are listed below with the place where each was mended.

| Checks | Cause | Mended in |
|---|---|---|
| trim_n16, trim_n8, trim_n10, trim_n12, trim_n14, trim_ss_n8, trim_ff_n8, trim_ss_n16, trim_ff_n16 | the bench read the pump code on the step from SOLVE to ACQUIRE. SOLVE now leads to APPROACH, and the pump stays boosted until LOCKED, so no code was read (icp −1) | bench. The code is read on the first LOCKED cycle, where the pump takes its trimmed code |
| register_lock_range | the register's reset value now holds the DAC LSB field and reads 0xB4, as the register map gives | bench. The expectation is 0xB4 |
| lock_power_down_pin_back, lock_power_down_bit_back | the case wrote 0x05 to LOCK_RANGE to show that power-down keeps the registers, which also set the DAC LSB field to 0 (160 kHz against about 330 kHz at tt). The prediction after power-down then lay twice its offset from mid code, and the approximation ran its full 120 cycles and ended at code 1511 against about 1318, out of the reach of its steps. The power-down and the starts themselves were right | bench. The case writes 0xB5 and restores 0xB4 |
| clock_held_without_enable | bias_pd rose on the edge on which en fell, so the ring stopped before outbuf's retiming flip-flops had taken the low en. The next bias start passed two ring pulses to clk_out with en low | logic. OFF drops en at once and raises bias_pd two cycles later, so power_down_pin_outputs now looks five edges after the pin instead of three |

### 5.3 Fine segment

With the fine segment in the logic, one run of `benches/logic.py --dir build/logic` at commit 2016dc9 with the drift case moved to N = 8 (committed after it) gave failures 0 on both simulators and unknown_outputs 0, with 162 checks on each, in 85 s of wall time and 120 s of CPU (`/usr/bin/time`: 117 s user and 3 s system), on a machine shared with other simulations. The figures of the fine segment are listed below, all from the model.

| Check | Verilator | Icarus |
|---|---|---|
| fine_hold_n16, fine_hold_n8 | 0 re-centres in 2500 cycles each | 0 re-centres in 2500 cycles each |
| fine_locked_100us | 0 re-centres in 25000 cycles | 0 re-centres in 25000 cycles |
| fine_drift | code 1350 to 1334, 3 re-centres, largest step 1 LSB | code 1351 to 1334, 3 re-centres, largest step 1 LSB |
| fine_nominal | 0 errors in 101701 cycles | 0 errors in 101313 cycles |
| fine_recentre_only | 4 coarse moves for 4 re-centres | 4 coarse moves for 4 re-centres |

The CPU of the bench's parts was measured one at a time on the same machine, before (commit 96431f9) and after (the drift at N = 16, before the move to N = 8). The Icarus run took 72.2 s before and 93.6 s after, the Verilator build 31.7 s and 32.2 s, and the Verilator run 2.4 s and 2.8 s. With the drift case at N = 8 the drift group alone (`+only=drift`, which runs the first lock case too) took 15.2 s on Icarus, against 28.5 s at N = 16. The whole bench was then run back to back on the same machine, on the final tree (commit 247d0be) and on commit 96431f9 before the fine segment: 124.3 s of CPU and 87.0 s of wall time after, 103.1 s and 71.4 s before, so the fine segment's checks cost 21 s of CPU a run, nearly all in Icarus.

Two deliberate bugs were each applied to a copy of `nukcore_segment.sv` and the drift group run on Icarus (`+only=drift`, drift at N = 16). With the coarse code never held, fine_drift (12299 coarse moves for 0 re-centres) and fine_recentre_only failed. With the count one unit high, fine_nominal (every cycle), fine_drift and fine_recentre_only failed.

### 5.1 Lock-time margin

The CI runs of commits 831be6d and 69ab1ee each failed one check, lock_search_b11_80 under Verilator, whose start did not lock within 3 µs while Icarus locked it at 2853 ns. Every start of the bench then took 2.7 to 2.86 µs, so one extra lock window (256 ns) was enough to fail. The cause and the change of the logic (the approximation ends at 1/4 LSB and hands over in gear 10, held until LOCKED) are in the logic note, sections 7 and 8.2. After the change one `make logic` run on this tree gave failures 0 on both simulators and unknown_outputs 0, with every full start locked 2.47 to 2.71 µs after its start on both simulators. The loop bench under Verilator with `+seed=1` to 16 gave no failure in 736 starts, the latest at 2.725 µs. With the held lock flag, whose pump returns to its trimmed code at the hand-over, the same sweep gave no failure in 736 starts, but 4 of them locked after 2.8 µs and the latest at 2.917 µs (logic note, section 8.3).

### 5.2 Divide prediction from the lock position

With the divide change predicted from the lock position and the mask of 384 cycles (logic note, section 8.4), one run of `benches/logic.py --dir` in a scratch folder gave failures 0 on both simulators and unknown_outputs 0, in 115 s of wall time and 165 s of CPU. The change from N = 16 to 12 relocked 746 ns (Verilator) and 726 ns (Icarus) after the write with en high throughout, and the miss case's mask ended after exactly 384 cycles. The latest full starts locked at 2713 ns (Verilator) and 2901 ns (Icarus), as before, because the start-up is unchanged.

### 5.4 Writes during a change, acquisition reruns and gear runs

One run of `build/venv/bin/python benches/logic.py --dir build/logic/run` on 22 December 2026, on the working tree of this change (the logic of the sequencer description, sections 4 to 6, with the model sources as they stood in the working tree at that time, which carried uncommitted changes of the model's DAC), gave the figures below. All figures are from the model with `model/params/tt.params` (schematic, estimated wire loads). The run took 119.3 s of wall time and 157.2 s of CPU on a machine shared with other simulations. An earlier run of the same tree without the case acquire_rerun_145_n8_lsb400 took 136.7 s and 179.5 s, with 171 checks and no failure.

| Figure | Value |
|---|---|
| failures | 0 |
| failures_verilator | 0 |
| failures_icarus | 0 |
| unknown_outputs | 0 |
| checks | 172 on each simulator |
| cpu_s | 157.2 |
| wall_s | 119.3 |

The figures of the new cases are listed below.

| Check | Verilator | Icarus |
|---|---|---|
| rewrite_same_ratio | relock 729 ns against 773 ns plain, DIVIDE read 05 in PREDICT, longest clk_out gap 0.340 ns | relock 725 ns against 737 ns plain, DIVIDE read 05, gap 0.340 ns |
| rewrite_third_ratio | relock at N = 12 761 ns after the second write, gap 0.339 ns | 769 ns, gap 0.339 ns |
| rewrite_in_relock | lock at N = 8 1477 ns after the first write, DIVIDE read 03, gap 0.514 ns | 1549 ns, gap 0.514 ns |
| rewrite_power_down | lock at N = 12 2701 ns after the power-down, DIVIDE 05 | 2689 ns, DIVIDE 05 |
| acquire_rerun_145_n8 | lock 18493 ns after the start at code 402, one rerun | lock 18465 ns, one rerun |
| acquire_rerun_145_n8_lsb400 | lock 6565 ns after the start at code 402, no rerun | lock 4005 ns, no rerun |
| gear_step_8_held | lowest gear 7, flag held | lowest gear 7, flag held |
| gear_step_128_lost | loss 1728 ns after the step at gear 4, slip 0, STATUS 32 (Verilator, run with LOSS_GEAR = 4) | not run on Icarus alone; the whole bench passed on both |
| lock_after_gear_loss | lock 2565 ns after the loss | 2569 ns |

None of the searches in these cases ran, and no case met a gap of clk_out. In acquire_rerun_145_n8 the approximation ended at code 195, 207 LSB short of the balance, and in gear 10 the BBPD walked the code down to 84 while the proportional path still held the frequency. The counts parted only when the proportional path ran out of range, 7.3 µs after the hand-over. The rerun then ended at code 278 and gear 10 climbed the rest in 8 µs, so the case locks at 18.5 µs, well beyond 3 µs. It ended in FAILED after 37.65 µs before this change (design review, finding K6).

The same bench was built with the logic of the last commit and the same model sources, on Verilator alone. It failed rewrite_same_ratio (relock 2749 ns with a search and a clk_out gap of 2748 ns, DIVIDE read 07 in PREDICT), rewrite_third_ratio, rewrite_in_relock, rewrite_power_down (lock at N = 16, DIVIDE 07) and the gear-run case, then a step of 64 LSB (no loss in 10 µs with the gear down to 4), and passed the other checks. acquire_rerun_145_n8 passed there too, because in that run the BBPD's signs in gear 10 walked the code up to the balance and locked at 14.3 µs. The K6 walk away from the balance depends on the ring's phase at the hand-over, so these cases show that the start locks, not that the rerun is needed. In runs of the acquisition group alone (`+only=acquire`, seeds 1 to 3), the search counted 38 in band 0 and acquire_rerun_145_n8 ended in FAILED from the search on both logics, because 6 counts at N = 8 lie beyond the reach of the reset DAC LSB field. The variant with the field at 400 kHz locked in 6565 ns there on both.

### 5.5 Gear climb in normal lock

Before the gear run was made a loss of lock, the committed logic and model were run at tt (`model/params/tt.params`, N = 16, Verilator build of `model/nukcore_model_tb.sv` with the plusargs of the model bench's runs) and the coarsest gear in LOCKED was read from the per-cycle trace. The finest gear is 16. The results are listed below.

| Run | Runs | Coarsest gear in LOCKED |
|---|---|---|
| noise run of the model bench (100 µs locked, seed 7) | 1 | 16 |
| 165 K ramp over 1 ms without noise, as the model bench runs it (seed 1), cooling and heating | 2 | 11 and 12 |
| 165 K ramp over 1 ms with noise, seeds 1 to 9, both ways | 18 | 6 in 7 runs, 7 in 8, 8 in 3 |
| 130 K ramp over 1 ms with noise, seeds 1 to 4, both ways | 8 | 7 to 8 |
| 100 K ramp over 1 ms with noise, seeds 1 to 4, both ways | 8 | 8 to 12 |
| 50 K and 16.5 K ramps over 1 ms with noise, seeds 1 to 4, both ways | 16 | 16 |
| supply step of ±5 % over 1 µs, as the model bench runs it (seed 1) | 2 | 2 |

With the loss at gear 6 (one LSB a cycle), as first built, the margin was 10 gears in the noise run and 5 gears in the ramp as the model bench runs it, but none in the 165 K ramp with noise. A ramp of 165 K in 1 ms needs about 300 LSB, more than the finest gear's 244 LSB a millisecond, so the gear leaves 16, and below 16 runs of 16 equal signs come often with noise. In the 7 runs that reached gear 6, the ring's frequency over each reference cycle stayed within 3995.3 to 4003.8 MHz, so the loop was still holding. With gear 6 the ramp with noise at seed 5 (cooling) flagged 2 losses of lock, so the loss was moved to gear 4 (four LSB a cycle, about 64 LSB of integrated step), two gears clear of every ramp above. The supply steps already held the gear at 2 and 3 for the last 3 µs of the run, with the code swinging 846 to 1055 and the ring 3962 to 4036 MHz under a high lock flag, which is the loss that design review finding K2 describes. Each supply run also reaches gear 4 and flags a loss of lock, so the model bench's supply runs report it in `lock_losses`. The coarse-gear limit cycle after a fast supply step is a defect of the integral path's gear control that this bench does not mend.

## 6. Faults found in the logic and the model

The faults below were found by this bench. Each is now mended, and the checks that failed on it pass in the run of section 5.

| Fault | Checks that failed on it | Mended by |
|---|---|---|
| Integral acquisition did not converge. The proportional path turned a code step into a phase error over about 10 reference cycles, so the BBPD gave runs of about 20 equal signs and the gear kept returning to 0 | lock_nN, lock_search_bBB_FF, lock_ss_nN, lock_ff_nN, divide_relock_n12, lock_divide_n12, lock_relock_after_slip, lock_power_down_pin_back, lock_power_down_bit_back | the code is predicted from the trim counts and found by successive approximation with the pump boosted, and the last decision loads gear 16 |
| False lock while slipping cycles. A slipping loop gave alternating BBPD signs at a steady code | frequency_twice_target_n8, divide_miss_mask, lock_divide_miss_n8, lock_search_b00_95, lock_search_b04_95 | the lock detector restarts its window on every cycle whose fb count is not one |
| The slip count read ±1 in lock, because the locked fb edge fell on the ref_clk edge that read the count | none in the final run of that version | the closed-loop count is read on the falling edge of ref_clk |
| Stale output enable after power-down | clock_held_without_enable | en falls two cycles before bias_pd rises, in the logic |
| Late lock after a wrong approximation step | lock_search_b11_80 under Verilator (CI runs of commits 831be6d and 69ab1ee) | the approximation ends at 1/4 LSB and hands over in gear 10, held until LOCKED |
| Targets just beyond the DAC's reach searched again for ever | none, the cases were added with the fix | the search tolerance is scaled to the DAC's reach, and an approximation at a rail of band 0 or 15 or a second ACQUIRE time-out ends in FAILED |

The unknown state of outbuf's retiming flip-flops at power-on is not covered by the last fix, because the logic cannot clock them before the ring first runs. It is left to the circuit.

## 7. Bench failures met

The items below were met while building the bench, with their cause and fix.

| Item | Cause | Fix |
|---|---|---|
| Icarus crashed with a segmentation fault in the register case | an element of an array declared inside an automatic task was passed as an output to a task that waits | the array is declared in the module |
| A two-edge slip passed or failed with the order of cases | the slip count since lock kept the loop's response to the one-edge step before it | each slip starts from its own lock |
| Two missed reference edges were flagged in some runs and not in others | the pump's dn pulse lasts through the gap, so the proportional path slows the ring by about 8 % at once and the counts part by only one or two edges, which is no true slip | four missed edges, after which the counts part by three or more |
| Output counts two short just after lock | en rises on the edge after the lock flag and outbuf retimes it | the count starts four cycles after the lock flag |
| Every downstream case failed on the acquisition | the cases waited for a lock from the full start | they start from an override lock after the logic's own search and trim |
| Override start without a running ring | an override start gives no fast_start, so the model's bias never settles after power-down | the override start follows a full start, and the power-down case clears the override bit first |
| Every trim check failed on Verilator and passed on Icarus | a monitor on the falling ref_clk edge took the pump code on entering LOCKED, and the check ran on the same edge, before the monitor on Verilator and after it on Icarus | the check task waits for LOCKED and reads the pump code itself |
| fine_drift failed on Verilator and passed on Icarus with one re-centre for a drift of 10 LSB | the count starts anywhere in 0 to 8, so the first re-centre can need up to 9 LSB and the second 5 more, and the two simulators started the drift with counts 4 and 3 | the drift is 16 LSB over 96 µs, which needs at least two re-centres from any start |
| Check details missing from the Icarus log | Icarus passes an empty string to a task when the argument is chosen by `?:` | the detail is chosen with if and else |

## Failures met on the third cut

The items below were met while adding the cases of Section 5.4, with their cause and fix.

| Item | Cause | Fix |
|---|---|---|
| rewrite_power_down did not lock after the power-down | the lock to start from is an override start, so the start after the power-down was an override start at the old band and code with the new ratio | the case clears the override bit before the write |
| acquire_rerun_145_n8 ended in FAILED from the search when run alone | band 0 runs 37.5 counts against 32 at mid code, and a count of 38 is beyond the reach of the reset DAC LSB field, so the outcome depends on the ring's phase at the search | the case stays as the review gave it, and a second case with the field at 400 kHz is added, which keeps band 0 at either count |

## Failures met on the second cut

The CI run of commit 3cb34e3 failed four checks of this bench, two cases on both simulators, because the cases still carried figures of the first cut. The ring table × 0.72 of the first `reach` case had put band 15 at code 2047 at 3.92 GHz, but on the regenerated typical parameters it reaches 4.39 GHz, so the loop locked in band 14 where the case expected FAILED. The case now scales the table so that the top of band 15 runs 2 % below 4.0 GHz, whatever table the parameters carry (`reach_098_n16`). The `divide_miss` case waited 2000 ns for the full search, shorter than the divide mask of 512 cycles (2048 ns), so it read the state inside the mask; it now waits 3000 ns. Both were rerun with `benches/logic.py` (22 December 2026, failures 0 on Icarus and Verilator, 131.6 s of CPU).
