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
| Lock at every N | trim_nN, lock_nN, frequency_nN, register_divide_nN | full start at N = 16 from reset release, then N = 8 to 14 with DIVIDE written in power-down | crossover within ±25 % of 4 MHz, lock flag within 3 µs of the start, clk_out count over 64 reference cycles within 1 of 2N × 64, DIVIDE reads M − 1 |
| Search at band gaps (R1) | search_bBB_FF, lock_search_bBB_FF | ring table scaled so that the target lies at 80 % and 95 % of the gap above band BB at code 1024, for BB = 0 to 14, at the N that scales the table least | band BB or BB + 1 kept, lock within 3 µs with the right output count |
| Fast fb (R2) | gray_counter_4g0_n8, lock_twice_target_n8, frequency_twice_target_n8 | ring table scaled so that band 8 runs at 4.0 GHz with N = 8 | 63 to 65 fb edges in the first 32-cycle window, lock within 3 µs at the right output count |
| Trim at corner gains (R5) | trim_ss_nN, trim_ff_nN, lock_ss_nN, lock_ff_nN | Kp × 0.7 with R and C × 1.2 (ss), Kp × 1.35 with R and C × 0.8 (ff), at N = 8 and 16 | crossover within ±25 % of 4 MHz, lock within 3 µs |
| Calibration errors | calibration_error_state, calibration_error_outputs, trim_error_state, trim_error_outputs | ring table × 0.6 (no band reaches 4.0 GHz), and Kp × 0.1 (trim code above 31) | FAILED within 3 µs with the error bit in STATUS, then 2 µs with lock, en and cp_en low and no clk_out edge |
| Divide change (S6) | divide_relock_n12, lock_divide_n12, divide_miss_mask, divide_miss_lost, lock_divide_miss_n8 | N = 16 to 12 from lock, and N = 16 to 8 with bands 0 to 7 running 20 % slower than the prediction takes them | relock without a search and with en high throughout, or a full search after exactly 256 masked cycles with the lost bit set and en low, then lock at the new N |
| Slips (R6, S4) | single_slip_no_loss, slip_flags_loss, lock_relock_after_slip, relock_enable_low, register_status_clear | one missed reference edge, and from a new lock four missed reference edges, automatic relock on | no loss after one edge, loss and a new search after four, en low in every search and trim cycle of the relock, lock again, lost bit cleared by writing 1 |
| Locked with jitter (R6) | locked_100us_no_loss | 100 µs in lock with the budgeted ring jitter | no loss, no search, no exit from LOCKED, en high |
| Power-down | power_down_pin_outputs, power_down_pin_state, lock_power_down_pin_back, power_down_bit, lock_power_down_bit_back | pd pin and then CONTROL.power_down from lock | bias_pd high, pump, forces, fast_start, en and lock low, no clk_out edge, LOCK_RANGE kept, state OFF, full start and lock after each |
| Registers | register_*, lock_override_restart | every register read in lock, the lock-detector registers written, the read-only registers written, the override registers written and a restart from them | reads agree with the outputs and the logic's own counts, writes read back, read-only registers unchanged, override writes leave the running loop alone and load exactly on the restart, RESTART reads 0 |

Three monitors run through every case and are checked once at the end. They are listed below.

| Check | Condition |
|---|---|
| no_unknown_outputs | no output of the logic and no clk_out bit unknown at any falling reference edge after the first release |
| enable_low_in_calibration | en low in every cycle of BIAS, SEARCH, NEXT, TRIM_UP, TRIM_DN, SOLVE, FAILED and OFF (R7, S4) |
| clock_held_without_enable | no clk_out edge later than one reference cycle after en fell |

## 3. Reset test

The reset test `rtl/tb/nukcore_reset_test.sv` runs on Icarus only, because Verilator has no unknown values. It drives two instances of `nukcore_logic`, one with the product defaults and one with the override start used in co-simulation, from the same inputs. Every input starts unknown with no clock. The clock then starts, and every other input is driven X, 0 and 1 for three cycles each, first with fb held and then with fb running at 1 GHz. This is done with rst_n unknown, with rst_n high and with rst_n low. After the release the register address and write data stay unknown while reg_we is low, and every other input takes known values. The test then reads all 16 registers, writes two, runs 400 cycles, and powers the logic down and up again. Every output bit is sampled at each falling reference edge from the release on, and the test prints `unknown_outputs = N`, the number of bits that were unknown at any sample, with the name of each.

## 4. Command bench

`benches/logic.py` builds and runs the loop bench on Verilator and on Icarus side by side, then the reset test on Icarus, in its run folder ($SIGNOFF_DIR, or `--dir`, by default `build/logic`). The source lists are read from `rtl/rtl.mk` and `model/model.mk`. It exits non-zero when a build or a run fails, when the parameter file is missing, or when a log lacks a figure line, repeats it, garbles it or disagrees with its own pass and FAIL lines. The failed checks are listed on stderr. The figures are listed below.

| Figure | Meaning |
|---|---|
| failures | the larger failure count of the two simulators (row logic_bench) |
| failures_verilator, failures_icarus | failure count of each simulator |
| unknown_outputs | unknown output bits after release in the reset test (row logic_reset) |
| cpu_s | CPU time of every build and run |
| wall_s | wall time of the bench |

The two simulators gave the same result on every check in the final run. In earlier runs of the same cases they differed in up to three checks, all of them acquisitions that ended near the 3 µs limit or slips that depend on the slip count at the moment of the step. The cause of the difference was not traced. Verilator is the faster of the two once built (about 3 s for the whole bench against about 40 s for Icarus, after a Verilator build of about 35 s).

## 5. Results

The run below used `model/params/tt.params` as generated by the model bench at tt (schematic, estimated wire loads), with the logic, model and model bench branches merged on this branch. All figures are from the model. `benches/logic.py` gave the figures below, and `signoff sim signoff/nukcoreclock.toml logic --corner tt` on the same tree gave the same failure counts and unknown_outputs, with rows logic_bench missed (48) and logic_reset met (0), in 108 s of wall time.

| Figure | Value |
|---|---|
| failures | 48 |
| failures_verilator | 48 |
| failures_icarus | 48 |
| unknown_outputs | 0 |
| checks | 129 on each simulator |
| cpu_s | 165 |
| wall_s | 117 |

The checks that failed are listed below. Verilator and Icarus failed the same 48.

| Checks | Failure |
|---|---|
| lock_n8, lock_n10, lock_n12, lock_n14, lock_n16 | no lock within 3 µs of the start. Search and trim end after about 2.1 µs with the expected band and pump code, and the integral acquisition then cycles (Section 6, item 1) |
| lock_search_bBB_FF (all 30) | as above, or a false lock at the wrong frequency (b00_95, b04_95, item 2). Every search kept band BB or BB + 1, so all 30 search checks pass |
| frequency_twice_target_n8 | the lock flag rose at 2.9 µs while the loop was slipping cycles, en went high, and clk_out gave 149 edges in 64 cycles against 512 (item 2) |
| lock_ss_n8, lock_ff_n8, lock_ss_n16, lock_ff_n16 | no lock within 3 µs (item 1) |
| divide_relock_n12, lock_divide_n12 | the relock after N = 16 to 12 did not lock within the 256-cycle mask, so the full search ran with en low, and the acquisition then did not lock (item 1) |
| divide_miss_mask, lock_divide_miss_n8 | the lock flag rose after 203 masked cycles while the ring ran 20 % below the target, so the full search never started from the mask (item 2) |
| lock_relock_after_slip | the slip was flagged and the search ran with en low, and the acquisition then did not lock (item 1) |
| lock_power_down_pin_back, lock_power_down_bit_back | no lock within 3 µs after leaving power-down (item 1). The power-down states themselves pass |
| clock_held_without_enable | two clk_out edges at the bias start after the power-down bit was cleared, with en low (item 4) |

The trims gave crossovers of 3.73, 4.14, 3.98, 3.86 and 4.26 MHz at N = 16, 8, 10, 12 and 14, and 4.17 (ss), 3.58 (ff), 4.17 (ss) and 4.02 MHz (ff) at N = 8 and 16, all within ±25 % of 4 MHz. The Gray counter read 64 fb edges with the ring at 4.0 GHz and N = 8. Both calibration errors ended in FAILED with lock, en and cp_en low. Four missed reference edges were flagged and the relock search ran with en low in all 494 of its search and trim cycles. One missed edge was not flagged, and the loop held lock for 100 µs with the budgeted jitter without a loss. All register checks passed, and the reset test found no unknown output bit.

## 6. Faults found in the logic and the model

The failures above come from the items below. None of them is in the bench, and each is described so that it can be mended where it lies.

1. Integral acquisition does not converge (logic). After the first reversal of pfd_early the gear moves to 1 and the BBPD steers. The proportional path turns a code step into a phase error over about 10 reference cycles, so the BBPD gives runs of about 20 equal signs, longer than RUN_COARSER (16), and the gear returns to 0. The code swings by several hundred LSB with a period of about 200 ns (at N = 16, tt: 736 to 1984). A run at N = 16 with RUN_COARSER set to 64 in a copy of the model top (not committed, Icarus, the same parameter file and jitter) geared down one step per reversal and reached only gear 7 by 3 µs after the start, so a larger run limit alone does not meet the 3 µs budget. The model notes report the same behaviour.
2. False lock while slipping cycles (logic). Once the gear has left 0, the BBPD alone steers, and a loop that slips cycles gives alternating BBPD signs. The gear then reaches 16 and the lock detector sees both signs and a steady code, so lock and en rise with the ring off its target (frequency_twice_target_n8, divide_miss_mask, lock_search_b04_95). Supervision then flags the slip within a few cycles. The lock detector needs a frequency condition, for example no fb count error against the reference over its window.
3. The slip count reads ±1 in lock (logic). In lock the fb edge falls on the reference edge, so the synchronised fb count takes it in one cycle or the next, and SLIP read −1, 0 and +1 in different runs of the same locked case. The flag at a difference of 2 therefore acts between 1 and 3 real edges. From +1 a single missed edge would be flagged as a loss, and from −1 a real slip of two edges would not. Reading the count away from the reference edge (for example on the falling edge of ref_clk, where fb never lies in lock) would make the locked reading exact. No check failed on this in the final run.
4. Stale output enable after power-down (model, and possibly outbuf). The enable of `nukcore_model_outbuf` is retimed by two flip-flops on the falling ring edge. The ring stops in the same cycle as en falls at power-down, so the flip-flops keep the enable and pass the first two ring cycles of the next bias start to clk_out with en low. The transistor outbuf should be checked for the same hazard. Clearing the retiming flip-flops asynchronously when en is low, or with bias_pd, would remove it.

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
