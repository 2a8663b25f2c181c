# Loop logic

The loop logic in `rtl/` is synthesisable SystemVerilog clocked by ref_clk at 250 MHz. It holds the integral path with its delta-sigma modulator and lock detector, the fb counter, the sequencer (start-up, band search, gain trim, lock supervision, relock, divide change, power-down) and the register block. The sequences are described in the sequencer description (nukcoreclock sequencer and supervision) and the registers in the register map (nukcoreclock register map). The modules are listed below.

| Module | Contents |
|---|---|
| nukcore_logic | top: reset and pd synchronisers, registers and read-back, output enable, code and fine mux |
| nukcore_sequencer | state machine, search and trim counts, trim and divide arithmetic, lock supervision |
| nukcore_integral | 11.10-bit accumulator with clamp, gears and sign selection, load, hold and set |
| nukcore_deltasigma | first-order error-feedback modulator from the accumulator to the DAC code |
| nukcore_segment | split of the modulator's code into the coarse code and the count of fine units |
| nukcore_lockdet | lock detector on the DAC code and the BBPD signs, window and tolerance from registers |
| nukcore_fbcount | 4-bit Gray counter on fb, two-flop synchroniser and difference per ref_clk cycle |
| nukcore_divider | 20-bit restoring divider shared by the trim and the divide change |
| nukcore_map | package of register addresses, control bits and sequencer states |
| nukcore_cosim | wrapper with one input and one output vector for ngspice d_cosim |

## 1. Integral path

The accumulator holds 11 integer and 10 fraction bits in units of one DAC LSB. It is clamped to the range 0 to 2047.0, one LSB below full scale, so the modulator's carry can never produce code 2048. Every reference cycle the modulator adds the fraction to its 10-bit residue, and the DAC code is the integer part plus the carry. The code is registered, so it follows the accumulator by one cycle, and its mean over any 1024 cycles equals the mean of the accumulator within 1/1024 LSB.

Each cycle in which the loop is closed the accumulator takes one step. A sign of 1 (fb leads, ring too fast) moves it down and a sign of 0 moves it up. The step is set by the gear as given below.

| Gear | Step (LSB) | Sign taken from | Equal signs that move one gear coarser |
|---|---|---|---|
| 0 | 64 | pfd_early | none (coarsest) |
| 1 to 15 | 64/2^gear | early | 16 |
| 16 | 1/1024 | early | 256 |

A reversal of the sign against the previous cycle moves the gear one step finer. The sign history runs through the change of sign source, so the first reversal of pfd_early in gear 0 hands acquisition over to the BBPD in gear 1. A run of equal signs counts from the last reversal or gear change. The run thresholds are the parameters RUN_COARSER (16) and RUN_FINEST (256), because a locked loop with ring noise produces runs of 16 routinely. Note that the gear alone selects the sign source. If pfd_early and early disagree for long (the case of design review finding R8), the path cycles between gears 0 and 1 and the PFD's steps win.

The sequencer controls the path through five inputs. A load sets the accumulator and gear and restarts the sign history, a hold freezes the accumulator (search, trim and the approximation), and a set replaces the accumulator without touching the gear (the predicted code, the approximation steps and band steps in lock). fix holds the gear, so that neither a reversal nor a run moves it, and to_finest moves the path to the finest gear with its level and sign history kept. A load or set is passed straight to the modulator, so the DAC code shows the new level on the same edge on which the sequencer changes the band.

A start-up or a divide change does not shift gears before lock. The sequencer finds the code by successive approximation on early with the accumulator held and the pump boosted, and its last decision loads the path in gear 10 (1/16 LSB a cycle) with fix high. The lock detector runs in that gear. The edge into LOCKED drops fix and loads the path in gear 16 at a running mean of the level in the held gear (time constant 16 cycles, 4 extra fraction bits), so the loop is in gear 16 from the lock flag on and starts at the balance rather than at a corner of gear 10's bang-bang cycle (sequencer description, section 4). to_finest serves the same step without the load. Gear shifting serves override starts and the recovery after 256 equal signs in lock. The sequencer's own parameters for the acquisition are listed below. They are not brought out to the top.

| Parameter | Default | Meaning |
|---|---|---|
| APPROACH_SETTLE | 28 | cycles from entering SOLVE or RELOCK_DIVIDE to the first decision |
| APPROACH_WAIT, DIVIDE_WAIT | 7, 7 | full wait after a step at start-up and in a divide change |
| APPROACH_MIN | 2 | a sign against the last step ends the wait from cycle APPROACH_MIN + 1 |
| APPROACH_START | 128 | first step in LSB at M = 8, scaled by M/8 |
| DIVIDE_START | 128 | first step in LSB in a change to a lower ratio |
| RAISE_STEP | 240 | step of a raise in 1/1024 LSB for each half LSB of k (about 7.3 MHz) |
| DIVIDE_ORIGIN | 3300 | origin of the ring's position below band 0 in LSB, from which a divide change scales the lock point |
| APPROACH_END | 256 | a decision whose next step would fall below 256/1024 LSB is the last |
| HANDOVER_GEAR | 10 | gear loaded by the last decision and held until LOCKED |
| RAIL_END | 2 | an approximation that ends this close to a rail of band 0 or 15 fails |
| ACQUIRE_RERUNS | 4 | reruns of the approximation after ACQUIRE counts an fb difference of 2, before the next lock or search |

### 1.1 Fine segment

The DAC takes a coarse binary code and a fine segment of eight equal units of one LSB, and its nominal value is the coarse code plus the count of units on. nukcore_segment registers both from the modulator's next code on the modulator's own edge, so the nominal value equals the modulator's code in every cycle and the split never shows a value that the modulator did not. The count is held at 4 outside lock, with the coarse code 4 below the modulator's code (below code 4 the coarse code is 0 and the count is the code). In LOCKED and in the finest gear of ACQUIRE the coarse code is held and the count follows the modulator. When the count would leave 0 to 8 the coarse code is re-centred on the same edge, so that the count returns to 4 (or the code itself below code 4). A band step in lock moves the modulator's code by 760 LSB and re-centres in the same way. The finest gear of ACQUIRE is included because the code there moves exactly as in LOCKED, one step around a level that moves 1/1024 LSB a cycle, and because an override start is in that gear from its first cycle, so the settling run of the loop bench and the lock detector's window see the DAC as lock holds it. The coarser gears, the held gear 10 after the approximation, PREDICT and RELOCK_DIVIDE keep the count at 4. The lock detector and the rail and band-step tests keep reading the modulator's code and the level, which are the nominal value. The count is read in CODE_HIGH[7:4] (register map, section 6).

In the finest gear the count moves by one unit from cycle to cycle, so a locked loop without drift re-centres only when its level wanders by more than 4 LSB. With the budgeted ring jitter in the model it did not re-centre in 25000 locked cycles (logic bench note, Section 5.3). A drift re-centres once every 5 LSB.

## 2. Lock detector

The detector runs only while the loop is closed, and only in the finest gear or in the gear that the sequencer holds after its approximation. A window of LOCK_WINDOWS × 8 cycles (64 by default) takes the DAC code of its first cycle as reference, and any code more than LOCK_RANGE LSB (4 by default) from it restarts the window. A cycle whose fb count differs from one also restarts it, so a loop that slips cycles cannot lock on its BBPD signs alone. A window that completes with both values of early seen sets lock. Lock clears when the gear leaves 16 outside the held acquisition and on every load of the integral path. The detector only moves the sequencer from ACQUIRE or RELOCK_DIVIDE to LOCKED. The lock flag at the logic's port is set in every cycle of LOCKED, and also in ACQUIRE while the detector asserts in the finest gear. After the approximation it therefore rises on the edge into LOCKED, 65 cycles after the hand-over, and after an override start with alternating signs in the finest gear it rises 64 cycles after that gear is entered, one edge ahead of LOCKED. In LOCKED the flag no longer follows the detector, so a gear raise leaves it set, until a run of raises reaches LOSS_GEAR (gear 4) and the sequencer flags a loss of lock. The flag is also low in the one LOCKED cycle that a ratio written during RELOCK_DIVIDE passes through on its way to PREDICT. Each exit from the finest gear in LOCKED is counted in a 3-bit saturating field that GEAR[7:5] reads, cleared whenever the state is not LOCKED.

## 3. Reset, override and ports

rst_n asserts asynchronously and is released through two flip-flops. pd passes through two flip-flops that leave reset with rst_n itself, two edges ahead of the sequencer, so a pin held high through reset is seen at the first start. Every register and output flip-flop resets to the value of its RESET_* parameter, so the outputs show those values while rst_n is low, with cp_en, force_up, force_dn, bias_pd and fast_start low. The first start falls on the third rising edge after rst_n rises. With the override bit in RESET_CONTROL, the pump is enabled and the integral path loaded from RESET_CODE, RESET_FRACTION and RESET_GEAR on that edge, and the first integral step is taken on the next. The code and fine outputs show RESET_CODE, split as outside lock (coarse code RESET_CODE − 4 and four units), until one cycle after the first load, when both inputs of their mux carry the same value, so the hand-over cannot glitch the DAC. The ports are listed below.

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | 250 MHz reference |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down pin |
| fb | in | feedback clock, clocks only the Gray counter |
| early, pfd_early | in | BBPD and sampled-PFD signs, 1 when fb leads |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register port |
| reg_rdata[7:0] | out | register read data, registered |
| code[10:0] | out | coarse DAC code |
| fine[7:0] | out | fine units of one LSB, thermometer coded, fine[k] high for k below the count |
| band[3:0], icp[4:0], m[2:0] | out | band, pump code and modulus (m = M - 1) |
| cp_en, force_up, force_dn | out | pump enable and trim forces |
| en | out | output-buffer enable |
| lock | out | lock flag |
| bias_pd, fast_start | out | analog power-down and bias filter bypass |

The parameters are listed below.

| Parameter | Default | Meaning |
|---|---|---|
| RESET_CONTROL | 0x05 | CONTROL at reset (enable, automatic relock) |
| RESET_M | 7 | modulus at reset |
| RESET_BAND, RESET_ICP | 8, 10 | band and pump code at reset, and their override registers |
| RESET_CODE, RESET_FRACTION, RESET_GEAR | 1024, 0, 16 | override code, fraction and gear |
| RESET_BAND_STEP | 190 | BAND_STEP at reset (760 LSB) |
| RESET_DAC_LSB | 11 | DAC LSB field of LOCK_RANGE at reset (336 kHz) |
| RUN_COARSER, RUN_FINEST | 16, 256 | equal signs that move the gear one step coarser |
| LOCK_WINDOW, LOCK_TOLERANCE | 64, 4 | lock-detector registers at reset |
| SEARCH_REACH | 2048 | largest product of the kept band's count distance, k and M (the DAC's half span in half LSB) |
| ACQUIRE_LIMIT | 4096 | cycles in ACQUIRE before automatic relock searches again, or fails at the second time-out |
| DIVIDE_MASK | 512 | cycles of masked relock after a divide change |
| LOSS_GEAR | 6 | a gear this coarse or coarser in LOCKED is a loss of lock (step of one LSB a cycle) |

## 4. Feedback counter

The counter on fb is a 4-bit binary count with a registered Gray copy, reset through its own two-flop synchroniser clocked by fb, so a reset released near an fb edge cannot upset it. The Gray value is read through two synchronisers of two flip-flops each, one on the rising and one on the falling edge of ref_clk. Each read is decoded and subtracted from the previous one on the rising edge. Only one Gray bit moves at a time, so a read returns the count either before or after an edge that falls near the sampling edge. Search and trim use the rising-edge read. While the loop is closed the falling-edge read is used, because in lock fb rises with ref_clk and a rising-edge read would take an fb edge in one cycle or the next. Half a period away from every locked fb edge the count is exact, so the slip since lock reads 0 and a slip of two real edges is flagged whatever the phase of lock. The rising-edge read is kept in the open loop so that the search and trim counts are unchanged. The path from the falling-edge synchroniser to the difference register has half a period. fb stays below 8 times ref_clk, so the 4-bit difference never wraps. The sequencer sums the differences over its windows and, in lock, subtracts one a cycle to track the slip against the reference.

Generic Yosys synthesis (`read_slang`, `synth`) gives 564 flip-flops, 9236 cells in all and no latch. The fine segment added 19 flip-flops (coarse code, count and the count's read-back copy) and 119 cells to the 545 flip-flops and 9117 cells before it, counted by the same Yosys script on both versions. Most of the growth over the integral path alone comes from the small multipliers of the trim, prediction and divide arithmetic and the 20-bit divider. The acquisition by prediction and approximation added 49 flip-flops and about 1500 cells, and the falling-edge read of the fb count 12 flip-flops. The gear held after the approximation added one flip-flop and about 40 cells. The held lock flag with its raise count, the divide prediction from the DAC LSB field with its band walk and pump divider, the climb and ceiling of a raise, the scaled search tolerance and the two new error causes added 14 flip-flops and about 750 cells, and the running mean that LOCKED is loaded from 25 flip-flops and about 300 cells. The divide prediction from the lock position added 15 flip-flops and about 1700 cells, most of them in the product of the position, 4096/M and M' − M. The position is registered a cycle ahead, and the product is worked out combinationally and registered in the first cycle of PREDICT. That path, from the position register through the multiplier to the predicted code, has not been timed, and the flow should report it. The divide writes, the ACQUIRE reruns and the gear loss added 11 flip-flops (the ratio being moved to, the ACQUIRE count and the rerun count) and 137 cells: a generic synthesis (`read_slang`, `synth`, `stat`) gave 575 flip-flops and 9398 cells, against 564 and 9261 for the last commit with the same Yosys on the same day.

A one-off timing check was run before any flow exists, and before the acquisition was reworked. It has not been repeated. Yosys mapped the logic to the ASAP7 RVT SS libraries of the installed flow platform (`dfflibmap`, `abc -D 4000`), giving 3992 cells and 465 µm², and OpenSTA checked it with ref_clk at 4 ns, fb at 1.3 ns in an asynchronous group, and 0.8 ns of input and output delay, with no wire load. The worst ref_clk path (from reg_addr through the write decode and the next-state logic) arrives at 2.80 ns, a slack of 1.16 ns, and the worst fb path has a slack of 1.03 ns. The flow will need fb declared as its own clock of at most 1.35 ns (the fastest ring at ff over N = 8), asynchronous to ref_clk.

## 5. Verification

`make rtl-test` runs the testbench `rtl/tb/nukcore_logic_tb.sv` on Icarus (`-g2012`) and on Verilator (`--binary --timing --no-sched-zero-delay`). It prints one line a check and ends with `N passed, M failed`, and it exits non-zero on any failure. Both simulators give 190 passed, 0 failed (`make rtl-test RTL_BUILD=build/logic/rtl`, 22 December 2026, on the working tree of the divide-write, rerun and gear-loss change). The testbench drives the top only through its pins and registers. Each integral-path case resets, writes the override registers and restarts from them, so it starts exactly as a reset with those presets would.

The sequencer cases run against a behavioural fb source inside the testbench. Its ring runs at (band + 4.5) × 250 MHz + code × 0.33 MHz, times a scale factor, and a forced pump moves it by icp × 40 MHz times a gain factor (Icp·R·Kp at 4 µA, 5 kΩ and 2 GHz/V). fb is that frequency over N while the loop is open. While the loop is closed, and during the approximation, fb follows ref_clk, because the model has no proportional path to hold the phase. The signs then come from the accumulator against the level that puts the ring on N × 250 MHz, with fixed-seed noise of ±0.25 LSB on early. Lock times from this source are logic timings only and say nothing of the loop dynamics, which belong to the model bench. The checks are grouped below.

| Group | Checks |
|---|---|
| Reset | reset values shown during reset, pump enabled and override loaded on the 3rd edge after release and first step on the 4th, no unknown output, override values loaded by a restart, override writes wait for the next start, asynchronous reset restores the reset values at once |
| Sign | early high lowers and low raises the accumulator by the gear's exact step, pfd_early likewise in gear 0 and ignored from gear 1 |
| Gears | one reversal one gear finer down to 16, 255 equal signs keep 16 and 256 leave it, 15 keep gear 15 and 16 move it, gear 0 holds, override gear 31 loads as 16 |
| Clamp | accumulator never above 2047.0 or below 0 and the code never wraps, from gear 0 and from gear 16 at both ends |
| Fine segment | outside lock codes 1000, 2047, 4, 3 and 0 split as 996 + 4, 2043 + 4, 0 + 4, 0 + 3 and 0 + 0, in lock the count rises to 8 and falls to 0 with the coarse code held and code 1005 and 1000 re-centre it to a count of 4, a step of 190 re-centres in one cycle, near code 0 the count takes the rest, a random walk of 3000 cycles with a drift of one code in 64 keeps coarse code plus count equal to the input and moves the coarse code exactly on the cycles that need a re-centre, the modulator's code is its next code of the cycle before, the coarse code held over 600 locked cycles, the device's nominal value equal to the modulator's code with a thermometer of 0 to 8 in every cycle after the hand-over of the whole testbench, CODE_HIGH[7:4] reads the count |
| Delta-sigma | code sum over 1024 cycles exact for fractions 0, 1, 341, 512, 700 and 1023/1024, no wrap at 2046 + 1023/1024 and 2047.0, average code within 1/1024 LSB of the moving accumulator's average in the loop |
| Lock | asserted 64 cycles into the finest gear with alternating signs, en low before it, lock held through 255 equal signs with GEAR[7:5] at 0, held at 256 with the state LOCKED and one raise counted, 16 more equal signs move one gear coarser without a second count, lock and en held while reversals bring the gear back to 16, lock held at gear 5 after 420 equal signs and a loss of lock with the sticky bit set when gear 4 is reached 16 signs later, no lock with a constant sign, with the code moving 5 LSB or with one sign per window, lock with the code moving 4 LSB, override enable bit, no lock with two fb edges a cycle or with a missed and an extra edge in every window, one fb count error restarts the window, no lock with fb at twice the reference and lock once it follows the reference again |
| Acquisition | from code 900 in gear 0 toward 1300.37, accumulator and gear equal a reference model every cycle for 3000 cycles, lock within 400 cycles, one extra fb edge in ACQUIRE after the approximation leaves it there and a second runs the approximation again with the pump at three times its trimmed code, then lock with the trimmed code |
| fb counter | edges counted over 256 cycles within one of the true count at 7.9, 1.0 and 0.37 times ref_clk, no difference above 8 |
| Registers | write and read-back of BAND_STEP, LOCK_WINDOWS, LOCK_RANGE, CONTROL (restart reads 0), STATUS and DIVIDE, level and gear read in a row give one snapshot while the accumulator moves, override code and fraction load together |
| Wrapper | nukcore_cosim with its own presets (band 5, code 1500 + 512/1024, icp 7, m 5) shows them in its output vector during reset, then loads and locks with the mean code 1500.5 |
| Start-up | bias start on leaving power-down, fast_start exactly 32 cycles, search of exactly 200 cycles keeps band 10 at 4.0 GHz, trim at code 5 with a difference of 13 giving code 10, lock within 750 cycles of the end of power-down (654), pump off and code 1024 in every search cycle, en low in every search and trim cycle |
| Approximation | pump at 30 (six times the trim code) in SOLVE, code on the first SOLVE cycle equal to the prediction from the trim sum and within 100 LSB of the target, first step of 128 LSB 28 cycles into SOLVE, 15 more steps each s − s/4 − s/16 − s/64, exactly 7 cycles apart in the same direction and 3 to 7 cycles apart on a reversal, pump at three times the trimmed code in APPROACH, pump at its trimmed code on the first ACQUIRE cycle, result within 1 LSB of the target in gear 10, LOCKED loaded with the running mean of gear 10's level while the signs run five up and five down, gear 10 held until the lock flag, the lock flag 65 cycles after the hand-over in gear 16 and the trimmed code on entering LOCKED, DAC LSB field 0 predicts with 195 half LSB a count |
| Trim | Kp × 1.35 and × 0.7 at N = 16 and Kp × 1 at N = 8 (trim codes 5, 5, 3) give a pump code within 25 % of the ideal 7.4, 14.3 and 5.0 (8, 14, 5) |
| Search | target 0.8 band steps above band 10 at N = 16 and 0.65 above band 2 at N = 8 take the band above, ring at twice the target at N = 8 (64 counts in the first window) searches down to band 1 |
| Errors | ring at 0.6 of the model (no band reaches 4.0 GHz) and Kp × 0.1 (trim code above 31) end in FAILED with lock, en and cp_en low, a restart leaves FAILED and locks, band 15 three or four counts slow at N = 16 fails in the search, the same band with a DAC LSB field of 400 kHz passes the search at 3 counts, a ring slowed (scale 0.70) or sped up (1.9) between search and trim ends the approximation at the rail of band 15 or band 0 and fails, a constant sign in ACQUIRE searches again after exactly 4096 cycles and fails after the second 4096 |
| Power-down | pd held high through reset keeps the logic in OFF from the first start, pd pin gives bias_pd high, pump off, en low and registers kept, leaving it runs the full start-up and locks, the power-down bit acts the same, an override start from power-down runs the bias start with fast_start for exactly 32 cycles and then loads the override band and pump code, en low on entering OFF and bias_pd high exactly two cycles later from lock by the pin and by the bit and from FAILED, en low in the two cycles before every rise of bias_pd over the whole testbench (18 rises) |
| Supervision | 25000 locked cycles (100 µs) with noisy signs give no loss of lock, one extra or one missing fb edge gives none and a second one flags it, fb 1 % fast flags loss and restarts the search with en low, relock after it, sticky bit cleared by writing 1, an override start at code 1990 above the step threshold steps the band up and moves the accumulator back by 760 LSB on the same edge with no loss of lock, code at the rail in band 15 flags loss |
| Slip count | fb placed −1.5, −0.5, −0.05, 0.05, 0.5 and 1.5 ns from the rising ref_clk edge with ±0.1 ns of fixed-seed jitter: SLIP reads 0 over 400 locked cycles, one extra or missed edge reads +1 or −1 with no loss, a second one flags loss |
| Divide change | a write during the search starts it again at band 8 with the new modulus, 16 to 8 with the DAC LSB field written to 0 enters RELOCK_DIVIDE 22 cycles after the write, halves the pump code to 5 (boosted to 15) and predicts band 2 and code 1198, exactly code + (band × 760 + code + 3300) × (−4) × 512/4096 + 760 per band moved down, and less than 100 LSB above the testbench ring's balance, whose origin lies 3409 LSB below band 0, relock within 384 cycles with en held and the pump back at 5, a write of the present ratio leaves lock, en, LOCKED, the gear, the modulus and the pump code alone for 300 cycles, 8 to 12 with the ring made 3 % faster descends in at least 8 steps of exactly 93 × 240/1024 LSB before its first step up and relocks inside the mask, and back to 8, 8 to 16 with the ring made 6 % slower is loaded 780 LSB below a ceiling at the prediction plus 760 LSB, climbs in steps of exactly 93 × 240/1024 LSB and none larger, stops at the ceiling, and locks inside the mask, a ring 20 % slower than predicted ends the mask after exactly 512 cycles and runs the full search with en low, then locks in band 4, from lock at N = 8 the ratio being moved to written again in PREDICT and in RELOCK_DIVIDE is ignored and read back and the relock at N = 12 keeps en high without a search, a third ratio written in PREDICT predicts again for it and relocks at N = 10, a ratio written in RELOCK_DIVIDE is taken up after the lock with no lock flag in between, the present ratio written in PREDICT returns to LOCKED with the flag, and a power-down in PREDICT restarts at the written ratio from the first BIAS cycle |

For every check added in this release a one-line change was applied by hand to a copy of the design, and the whole testbench was run on it under Icarus. Each change failed the checks listed below and no other. These runs were made with the divide mask of 384 cycles and the approximation's first step of 8 M LSB, and were not repeated after both grew.

| Change | Checks that failed |
|---|---|
| lock flag from the detector in the finest gear, as before | raise kept the flag, raise outside the finest gear, lock and en held while the gear returns, gear 10 held until the flag, LOCKED from the running mean, lock 65 cycles after the hand-over (the load into LOCKED clears the detector, so the old flag never rose after the approximation) |
| raise count never incremented | raise kept the flag (GEAR 0f), raise outside the finest gear |
| raise counted in every cycle outside the finest gear | raise outside the finest gear (GEAR ee) |
| pump returned to its code on entering LOCKED, as before | pump at its trimmed code on entering ACQUIRE |
| search tolerance of 4 counts at every N | band 15 three or four counts slow at N = 16 |
| search tolerance with k fixed at 93 | DAC LSB of 400 kHz passes the search at 3 counts |
| top rail test never true | rail of band 15 |
| bottom rail test never true | rail of band 0 |
| second ACQUIRE time-out searches again | second time-out fails |
| first ACQUIRE time-out fails | first time-out searches again, second time-out fails |
| sign of the divide shift swapped | 16 to 8 prediction, relock at N = 8, present ratio ignored, 8 to 16 load and ceiling, steps of a raise, raise stops at its ceiling |
| a write of the present ratio not ignored | present ratio ignored |
| no load margin in a raise | 8 to 16 load and ceiling |
| first step of a raise 128 LSB | steps of a raise, lock after the mask |
| steps of a raise shrink from the first decision | raise stops at its ceiling, lock after the mask |
| no ceiling | raise stops at its ceiling |
| no load on entering LOCKED | LOCKED from the running mean |
| running mean never updated | LOCKED from the running mean |

The divide prediction from the lock position, the held steps of a raise and the longer mask were checked the same way, each change on a copy of the present design under Icarus. Every change failed the checks listed below and no other. A prediction that misses by far also fails the checks that follow it, because the change then runs out of its mask. The table was made with the mask of 384 cycles, and its check names are those of that time; it was not repeated with the mask of 512.

| Change | Checks that failed |
|---|---|
| shift from the DAC LSB field, 16 k (M' − M), as before | 16 to 8 prediction, relock at N = 8, present ratio ignored, 8 to 12 descent, its relock and the return to N = 8, 8 to 16 load and ceiling, steps of a raise |
| origin term dropped from the position | as above, and the raise stops at its ceiling, 20 % wrong prediction ends the mask after 384 cycles |
| 4096/8 taken as 585 | as the first row, and the raise stops at its ceiling |
| sign of the shift swapped | as the first row, and the raise stops at its ceiling |
| steps held only while climbing, as before | 8 to 12 descent, its relock and the return to N = 8, 8 to 16 load and ceiling, steps of a raise, raise stops at its ceiling |
| steps of a raise shrink from the first decision | the same checks as the row above |
| RAISE_STEP of 480 | 8 to 12 descent, steps of a raise, lock after the mask and the full search |
| DIVIDE_MASK of 256 | raise stops at its ceiling, 20 % wrong prediction ends the mask after 384 cycles |
| no ceiling | raise stops at its ceiling |
| no load margin in a raise | 8 to 16 load and ceiling |

The changes below were each made to an earlier design for one run and each failed at least one check: trim constant doubled, nearer band not kept, Gray decode dropped, binary instead of Gray counter, search sign swapped, en kept high in the search, mask of 255 cycles, band step without the accumulator move, slip threshold 3 either way, no approach from below, pump code not scaled at a divide change, bias start of 31 cycles, lock detector not cleared by a load, rail check removed, trim code not scaled with M, and a divide write during the search ignored. For the acquisition the same was done with approximation steps halved instead of divided by 1.49, the sign of the approximation swapped, the sign of the prediction swapped, the early end of a wait taken on the wrong sign, no boost in SOLVE, the pump left boosted after lock, and an override start from power-down without the bias start. With bias_pd raised on entering OFF, as in the earlier logic, the four power-down timing checks failed and the other 143 passed. With the exact slip count and the lock detector's fb condition, the closed-loop count read on the rising edge failed 10 slip checks and the detector without its fb count condition failed 4. Eleven changes to the integral path were tried on the first version and are not repeated here.

For the divide writes, the reruns and the gear loss a one-line change was applied by a script to a copy of the design (build/logic/mutants), and the whole testbench was run on it under Icarus. Each change failed the checks listed below and no other.

| Change | Checks that failed |
|---|---|
| DIVIDE reads the modulus output, as before | ratio being moved to read back, ratio written in RELOCK_DIVIDE followed after the lock |
| a write in PREDICT restarts the search, as before | the six checks of writes during a change |
| a start takes the written ratio only at SEARCH | power-down in PREDICT restarts at the written ratio from the first BIAS cycle |
| no gear loss | raise to gear 4 flags loss of lock |
| no rerun | two extra fb edges in ACQUIRE run the approximation again |

`make rtl-lint` runs Verilator `--lint-only -Wall` on the logic and on the wrapper, and Yosys `read_slang`, `synth -top nukcore_logic`, `check -assert` and a selection that fails on any latch cell. Verilator reports no warning and Yosys no problem.

## 6. Co-simulation

ngspice runs the logic in d_cosim through a library that `ngspice vlnggen` builds with Verilator. `make -f rtl/rtl.mk cosim COSIM_DIR=<folder>` writes `<folder>/nukcore_cosim.so` and leaves Verilator's `_obj_dir` and `vlnggen.log` beside it. The wrapper starts the logic with the override bit set, automatic relock off (so a bench run never leaves the closed loop), the register port tied off and pd low. The presets are parameters of the wrapper fixed when the library is built, set by the make variables below, because the vlnggen shim sets input bits with an `int` shift, which limits a vector to 32 bits. The library is rebuilt only when a source or a preset changes. Each preset is checked against the range in the table below before a build, and a value out of range or not a whole number stops the target with one line that names the variable and its range.

| Make variable | Wrapper parameter | Default | Range |
|---|---|---|---|
| COSIM_BAND | PRESET_BAND | 8 | 0 to 15 |
| COSIM_CODE | PRESET_CODE | 1024 | 0 to 2047 |
| COSIM_FRACTION | PRESET_FRACTION | 0 | 0 to 1023 |
| COSIM_ICP | PRESET_ICP | 10 | 0 to 31 |
| COSIM_M | PRESET_M | 7 | 3 to 7 |
| COSIM_GEAR | PRESET_GEAR | 16 | 0 to 16 |
| COSIM_EN | PRESET_EN | 1 | 0 to 1 |

The wrapper's ports are `digital_in[4:0]` = {ref_clk, rst_n, fb, early, pfd_early}, `fine_out[7:0]` = fine[7:0] and `digital_out[29:0]` = {code[10:0], band[3:0], icp[4:0], m[2:0], cp_en, force_up, force_dn, en, lock, bias_pd, fast_start}. The library lists fine_out ahead of digital_out (Verilator declares its 8-bit ports first), and rtl.mk fails the build if its `outputs.h` shows another order. PRESET_CODE is the nominal value, and the logic splits it. The first node of each d_cosim vector is the MSB, so a deck lists the outputs as fine[7:0] and then digital_out. A deck uses the lines below (node names are free).

```
.model nukcore_cosim d_cosim simulation="./nukcore_cosim.so" delay=1p
Alogic [dref drstn dfb dearly dpfd_early]
+      [dfine7 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0
+       dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+       dband3 dband2 dband1 dband0 dicp4 dicp3 dicp2 dicp1 dicp0 dm2 dm1 dm0
+       dcp_en dforce_up dforce_dn den dlock dbias_pd dfast_start] nukcore_cosim
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog  dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
```

The library path is relative to the folder in which ngspice runs, which is the run folder under `benches/spicerun.py`. The bridges and d_cosim default to 1 ns delays, so the delays above must be given. A dac_bridge output is an ideal source, so in the transistor loop each code input of an analog block is driven from it through a kit inverter (an output listed as `~dcode10` in the instance gives the complement for that inverter). fb must be connected, because in lock the logic counts it against the reference and flags a slip of 2 edges. With fb held still, loss of lock is flagged two cycles after each lock. No output changes in the wrapper, because relock is off, but the sequencer then waits in ACQUIRE, where no band step is made.

The deck `benches/cosim_demo.sp` runs the library built with the default presets over 200 reference cycles, with fb driven 1 ns after each ref_clk edge. With the fine segment it reads the nominal value as the coarse code plus the units. The figures below come from one run at tt (`ngspice -b ../../benches/cosim_demo.sp` in the library's folder, commit 515fc1c, 0.9 s). They do not depend on the corner, because the deck holds no transistor.

| Figure | Value | Meaning |
|---|---|---|
| code_reset | 1024 | nominal value during reset |
| coarse_reset, coarse_low | 1020, 1020 | coarse code during reset and at 500 ns, held in the finest gear |
| code_final | 1024 | nominal value at 807 ns |
| code_average | 1023.973 | mean nominal value from 504 to 804 ns (75 cycles) |
| lock_time | 294 ns | lock rising edge |
| en_start | 1 | en over vdd during reset, forced by the preset |
| lock_cycle | 67.0 | lock edge in cycles after the load edge at 26 ns |
| code_low_cycles | 2.0 | cycles at code 1023 in the average, while the accumulator falls from 1024 in 1/1024 steps |
| cosim_agrees | 0 | the deck expects lock_cycle 64 |

The deck's own check fails on lock_cycle alone. The library built from the logic before the fine segment (commit 96431f9, with that commit's deck) gave the same 294 ns, lock_cycle 67.0 and cosim_agrees 0, so the expected 64 cycles predate this change, and the deck's comment on the Icarus timing has not been checked again.

The earlier wrapper's demo took 0.6 to 0.9 s of CPU at a 10 ps step, and under callgrind the co-simulation added about 1.3e6 instructions a reference cycle. The cost was not measured again with the larger logic.

## 7. Design failures and hazards

The items below were met while building and checking the logic.

| Item | Cause | Fix or action |
|---|---|---|
| A DIVIDE write during a change stopped clk_out (design review, K4) | any write outside LOCKED, PREDICT included, restarted the search with en low, the read-back showed the old modulus, and a power-down in PREDICT kept the old one, so at tt a rewrite of the same ratio four cycles into PREDICT stopped clk_out for 2.55 µs | the sequencer keeps the ratio being moved to (m_target), which DIVIDE reads. In PREDICT and RELOCK_DIVIDE a write of it is ignored, another ratio restarts PREDICT or waits for the lock, and every start and search takes m_target |
| ACQUIRE waited out its time-out off target (design review, K6) | with the ring table × 1.45 at N = 8 the approximation ended 200 LSB short, and in gear 10 the BBPD's sign was wrong while the proportional path held the frequency, so the start ended in FAILED after two time-outs | ACQUIRE counts fb against the reference and reruns the approximation at a difference of 2. The count parts only when the proportional path runs out of range, so the logic bench's case locked at 18.5 µs with one rerun (logic bench note, section 5.4) |
| Gear runs in lock with the flag high (design review, K2) | the flag was held in LOCKED whatever the gear did, so a loop in a coarse-gear limit cycle (gear 2 and 3 with the ring swinging ±0.9 % after the model's ±5 % supply step) kept it high | a run of raises to gear 4 (four LSB a cycle) is a loss of lock. Gear 6 was tried first and also tripped in the model's 165 K ramp with noise, where the ring stays within 0.12 %; gear 4 is clear of it by two gears and still trips after the supply steps of the model bench (logic bench note, section 5.5) |
| Band-step and rail checks of the unit testbench failed with the gear loss | the cases drove the code from mid range to near the top rail with a constant sign, which raises the gear to 6 and now flags a loss before the band step or the rail is reached | the cases restart from the override registers a few LSB from the step threshold and from the rail, and check the same band step, accumulator move and rail loss |
| Library named `.so` | vlnggen takes its output name from the first `.v` argument and finds none among `.sv` files | rtl.mk renames it to `nukcore_cosim.so` |
| Silent vlnggen failure | vlnggen quits with status 0 on a Verilator error or when an `inputs.h` lies in the folder | rtl.mk checks that the library exists |
| Outputs 0 at the operating point | d_cosim evaluates the model first after the first accepted time step, so every output is 0 during the DC solution and takes its value one time step plus the d_cosim delay later | the loop bench must start from that transient or settle with the presets before its measurement |
| Library not loaded | a missing library leaves every output at 0 and ngspice still ends with status 0 | a deck checks its own figures (cosim_agrees in the demo) and the message `d_cosim failed to load` |
| One instance a library | the vlnggen shim keeps its previous outputs in file-level statics | one d_cosim instance a deck |
| Early sampled on the next edge | the logic samples early and pfd_early on the ref_clk rising edge after the one the BBPD sampled on | the BBPD's outputs must hold through that edge, with a latch behind a sampler that resets in the low half of ref |
| Latch check missed latches | Yosys names its latch cells `$_DLATCH_*` and selections are case sensitive, so `t:$*latch*` matched none | the lint selection also lists `t:$_DLATCH*` and `t:$_SR_*` |
| `$isunknown` on a concatenation | Icarus 13 returns 1 for a concatenation of known signals | the testbench tests a net that holds the concatenation |
| No final block after `$fatal` | Verilator stops at `$fatal` without running final blocks | under Verilator the final block prints the summary and sets the exit status, under Icarus `$fatal` does and the final block prints the summary |
| Output vector of 32 bits | the agreed wrapper lists 30 bits of fields in a 32-bit vector | the vector is `digital_out[29:0]`, exactly the listed fields |
| Coarse code wrong in ngspice only | with the fine units the output vector grew to 38 bits, and the vlnggen shim reads each output bit as `name & (1 << i)` with an int, so bits 32 to 37 read bits 0 to 5 again. The demo deck read code 288 for 1024 (coarse 284 for 1020), while Icarus and Verilator, which run the wrapper without the shim, passed every wrapper check | the units have their own 8-bit vector `fine_out`, every vector stays within 32 bits, and rtl.mk checks the order in which the library lists them |
| Load a cycle late | a registered load from the sequencer put the override load on the 4th edge after release | loads and band steps are decoded from the next state and act on the edge that changes the state |
| Stale lock after a divide change | the lock detector still held its flag for one cycle after the load, so RELOCK_DIVIDE returned to LOCKED at once | a load clears the lock detector on the same edge |
| Rail reached after lock | a band-step hold-off of 256 cycles from lock entry let a drifting code reach 2047 before any step | no hold-off at lock entry, only after a band step |
| Sticky bit a cycle late | the loss event was registered in the sequencer and again in the register | the sequencer's loss event is decoded from the next state, and the sticky bit sets on the state change |
| Divide write outside LOCKED | a write one cycle after the lock flag rises falls in ACQUIRE and starts a full search | by design, because counts taken at the old modulus no longer hold. A bench waits for state 9 in STATUS before it writes DIVIDE |
| Modulus bits change together | m changes on a ref_clk edge that is not aligned to divcnt's terminal count, so a load during the change can take a mix of old and new bits for one period | at most one wrong fb period, inside the divide mask |
| Slip in the testbench's own source | switching the testbench's fb from the ring model to the reference in lock added or lost an edge | the testbench switches its source only while the loop is open |
| Zero-delay warning | Verilator cannot prove that the testbench's computed delays are non-zero | `--no-sched-zero-delay` in the testbench build |
| Package warnings | Verilator flags unused package parameters in every importer and a package without a timescale | the package carries a timescale and a lint exception for unused parameters |
| No lock from reset release at any M (model) | gears 0 to 2 stepped the code by up to 64 LSB a cycle, and the proportional path turns a code step into phase error over about 10 cycles, so the signs came in runs of about 20, longer than the 16 that move the gear coarser, and the gear kept returning to 0 | the code is predicted from the trim counts and found by successive approximation on early with the accumulator held and the pump boosted, and the last decision loads gear 16 |
| Trim always saturated | the trim's division took the pump code at the output, which SOLVE now boosts | the numerator uses the trim code |
| Wrong first decisions | 12 cycles after the loop closed the phase still carried up to 300 ps of its starting error, which decays by about 0.83 a cycle at M = 8 in the model, and two wrong steps used up the reach of the smaller ones | 28 cycles of settling before the first decision. 20 were enough at tt, and 28 also hold with Kp 25 % low |
| Lock up to 3.4 µs with decisions 4 cycles apart | the phase still held half the response to the previous step, more than the 1.49 ratio of the steps can make up | a longer wait |
| Lock up to 4.8 µs with a slower proportional path | with a fixed wait of 5 or 6 cycles, the copies of the parameter file in section 8 with Kp 25 % low still took wrong decisions on the lag and ran out of reach (19 of 120 runs over 3 µs on the combined file) | a sign against the last step ends the wait at once, because the lag cannot produce it, and a sign in the step's direction waits 6 cycles. 360 runs on three files then all locked within 2.83 µs |
| Slow hand-over to the BBPD | loaded at gear 12 after the approximation, the path geared down on reversals caused by the delta-sigma ripple with 0.1 LSB left, so noise-free runs needed a second lock window, and noisy runs left 1 to 2 LSB that gear 12 corrected slowly (lock at 2.9 to 3.4 µs) | the approximation runs down to 1/32 LSB and loads gear 16 directly |
| Lock window without both signs | returning the pump to its trimmed code on entering gear 16 tripled the phase of the remaining error and of the delta-sigma ripple | the pump stayed boosted until LOCKED was entered. With the hand-over in gear 10 it now returns to its code at the hand-over, before the lock window (lock flag row below) |
| Ring stopped after an override start from power-down (model) | START went straight to ACQUIRE, so fast_start never rose and the bias would settle through its nring filter | a start with bias_pd set runs BIAS first and ends it in ACQUIRE with the override values |
| Prediction far off (hazard) | early is right only while the static phase error stays within about ±2 ns, which a DAC LSB field 50 % off could exceed at N = 8 | keep the DAC LSB field within about 10 % of the ring's LSB. With the tt file the static error after the prediction stays within ±0.3 ns |
| Boost limited by the pump's headroom (model) | the model holds the pump's target voltage within the rails, so any code whose I·R exceeds vdd − vbp (about 17 codes at tt) charges vprop as if it were 17 codes from the first instant, and the boost of up to 31 acts as about 1.8 times at M = 8 | APPROACH_SETTLE and the waits are sized on that slower path |
| False lock while slipping | once the gear had left 0, a slipping loop gave alternating BBPD signs at a steady code, so the detector set lock with the ring off its target (logic bench, fb at twice the target) | the detector restarts its window on any cycle whose fb count is not one |
| SLIP read -1, 0 or +1 in lock | the locked fb edge falls on the rising ref_clk edge where the count was read, so the loss threshold of 2 acted between 1 and 3 real edges | the closed-loop count is read on the falling edge of ref_clk |
| Stale clk_out pulses after power-down (logic bench) | bias_pd rose on the edge on which en fell, so the ring stopped before outbuf's retiming flip-flops, which have no reset, had taken the low en. The next bias start passed two ring pulses to clk_out with en low | OFF drops en at once and raises bias_pd two cycles later, whether power-down comes from the pin, the register bit or the error state |
| Unknown outbuf state at power-on (hazard) | the same flip-flops power up in an unknown state, and the ring may pass a pulse before en has been clocked through them | left to the circuit. The logic cannot clear them before the ring first runs |
| fb counter check off by 1.3 edges | the testbench's half period of fb at 7.9 times ref_clk rounds to 1 ps, so fb ran at 7.905 times ref_clk | the expected count is taken from the rounded period |
| Late lock after a wrong approximation step (logic bench) | in lock_search_b11_80 under Verilator a sign taken on the lag of earlier steps and one taken on the phase's swing back sent the approximation 2.5 LSB below the balance, beyond the reach of its remaining steps. The finest gear moves 1/16 LSB in a lock window, so the BBPD held one sign for more than 100 cycles and no window completed before 3 µs. On the tt, ss and ff parameter files six of 960 noisy model starts ended over 3 µs the same way (section 8.2) | the approximation ends at 1/4 LSB and hands over in gear 10, which the acquisition holds until LOCKED, and the lock detector runs in that gear |
| Lock flag falling in lock (model) | the flag followed the detector in the finest gear, and the pump fell from its boosted code on the edge into LOCKED, which moved the balance by about 0.7 LSB, so 256 equal signs took the gear out of the finest step and the flag fell in 52 of 340 model runs at tt | the flag is held in LOCKED, gear raises are counted in GEAR[7:5], and the pump returns to its trimmed code at the hand-over into ACQUIRE |
| Divide change overclocking on its first step (model) | a first step of 128 LSB (about 43 MHz) reached clk_out at once while the proportional path held the ring on the new frequency, 2.4 % fast from 2.0 to 2.5 GHz at tt | a raise climbs in steps of k × 480/1024 LSB under a ceiling |
| Overshoot with the ring held below its balance (model) | with a raise loaded 95 LSB a step of M below the prediction, single periods ran 0.4 (tt) to 0.7 (ff) times the shortfall above the target before any step, through the ripple of the pump's pulses, 1.24 % from 2.0 to 2.5 GHz at tt | the load margin is S/128 a step of M, and the prediction is taken from the DAC LSB field so that its own error stays small |
| Gear raises after lock (model) | with the flag held, 18, 12 and 19 of 340 model runs at tt, ss and ff still left the finest gear about 1 µs after lock. Gear 10's bang-bang cycle runs for tens of cycles on one sign, so the edge into LOCKED could leave the level 0.2 to 0.3 LSB from the balance, which the finest step needs more than 256 cycles to cross | LOCKED loads the level from a running mean over the held gear. The same runs then gave 0, 0 and 2 |
| Raise stopped below its balance (model) | a ceiling of S/16 a step of M above the prediction lay below the balance at ss, so the approximation ended at the ceiling, gear 10 could not close the rest inside the 256-cycle mask, and the full search ran | the ceiling is S/4 a step of M above the prediction |
| Divide prediction with the reset DAC LSB field at ss and ff (model, hazard) | the prediction moves the code by 16 k (M' − M) LSB, so a field of 336 kHz against a ring LSB of about 0.31 MHz at ss and 0.35 MHz at ff puts it 50 to 276 MHz off at ss and 18 to 91 MHz off at ff over the changes of section 8.3, beyond the approximation's reach or the mask | firmware cannot know the corner of a part, so the divide change now scales the lock position (band × S + code + 3300 LSB) by (M' − M)/M and takes the part's LSB from its own lock point (section 8.4) |
| Divide check off by 128 LSB (testbench) | the testbench's ring has its origin at exactly 4.5 band steps, which the earlier prediction assumed, and an LSB 1.8 % below the field's | the check computes the expected code from the design's arithmetic and bounds its distance from the balance |
| Wrong STATUS bit read (testbench) | a new check read data[2], an element of the read array, instead of bit 2 of data[0], and Verilator stopped on the width | the check reads data[0][2] |
| Raise of 780 LSB in the unit testbench outlasts the mask | 18 climbing steps and the approximation that follows take more than 256 cycles | the check expects the full search after the mask, which also shows that the loss bit is set |
| Raise loaded above its balance stranded (model) | with the origin at 3300 LSB the prediction of 8 to 16 at tt lies about 40 MHz above the balance, and with steps of k × 240/1024 LSB that shrank from the first step down the descent reached only about 66 LSB, so gear 10 could not close the rest inside the mask and the full search ran | the steps keep their size in either direction until the first reversal |
| Overshoot on the first step of a raise (model) | at ff the load from the position lay 20 to 60 MHz below the balance, whose ripple ran single periods about 0.6 % fast, and the first step of k × 480/1024 LSB (about 15 MHz) added up to 0.6 % more before the loop took it back (1.16 % from 8 to 10) | steps of k × 240/1024 LSB, and a mask of 384 cycles for the longer climb at ss |
| Approximation short of its target at ff on the second-cut ring (model bench at ff, 21 December) | the flat ring current leaves the DAC LSB at 0.52 MHz at ff against the reset field's 0.336 MHz, so the prediction from the trim sum lay about 150 LSB past the target at M = 4, and the approximation's steps from 8 M LSB reach only about 3 × 8 M; every start at M = 4 and 7 stayed in ACQUIRE's gear 10 and never locked | the first step is 16 M LSB (APPROACH_START 128); all 40 starts at M = 4 to 8 then locked at ff, ss and tt in hand runs of the model, and the next model bench runs locked every start |
| Raise out of the mask at ss on the second-cut ring (model bench at ss, 21 December) | 7 to 8 and 4 to 8 at ss stopped at the raise's ceiling about 12 LSB under the balance, and gear 10 closed it about 50 cycles after the 384-cycle mask had ended, so the full search ran and a loss of lock was flagged | DIVIDE_MASK 512; both changes relocked inside the mask in 1.79 and 1.66 µs in hand runs of the model |

## 8. Lock time in the model

The runs below used the real logic in the model with `model/params/tt.params` (the model bench's file at tt). Each M was run from reset release at eight reference phases (0, 530, 1060, 1590, 2120, 2650, 3180 and 3710 ps), with and without `+noise=1`, seed 1, to 6 µs. Icarus and Verilator gave the same figures in all 80 runs, and `make model` passed at every CFG on both, without noise and with noise at 1590 ps. The results are listed below.

| CFG | M | Lock time, noise off | Lock time, noise on | Band | Code | Pump code |
|---|---|---|---|---|---|---|
| 2g0 | 4 | 2.702 µs | 2.698 µs | 2 | 1350 | 5 |
| 2g5 | 5 | 2.686 to 2.722 µs | 2.678 to 2.734 µs | 4 | 1342 | 6 |
| 3g0 | 6 | 2.706 to 2.730 µs | 2.710 to 2.754 µs | 6 | 1333 | 7 |
| 3g5 | 7 | 2.738 to 2.754 µs | 2.706 to 2.730 µs | 8 | 1313 | 9 |
| 4g0 | 8 | 2.750 to 2.770 µs | 2.746 to 2.770 µs | 10 | 1317 | 9 |

No loss of lock, gear raise or lock drop followed the first lock in these runs. Every run locked exactly 64 cycles after the last approximation step, and the spread comes from the reversals that end a wait early. The architecture's budget allows 100 cycles for the integral acquisition and 668 in all (2.67 µs). These runs were made with a full wait of 6 cycles, with which the settling and the approximation took at most 142 cycles at M = 8 and the total at most 713.5. With noise and seeds 2 to 11 at two phases, all 100 runs at tt locked in 2.670 to 2.786 µs.

Five copies of the tt file were also run. They were made for these runs and are not committed. Four scale one quantity: Kp by 0.75 and 1.25, and the span of every band in code by 0.88 and 1.06 (the DAC LSB at ss and ff). The fifth combines Kp at 0.75, the LSB at 0.88 and a supply of 0.665 V with vbp at half of it, which leaves the boosted pump the least headroom. The results over the same 80 runs with seed 1 are listed below.

| File | Lock time | Over 3 µs |
|---|---|---|
| Kp × 0.75 | 2.682 to 3.318 µs | 3 (M = 6 with noise, 3.318 µs) |
| Kp × 1.25 | 2.658 to 2.770 µs | 0 |
| LSB × 0.88 | 2.658 to 2.786 µs | 0 |
| LSB × 1.06 | 2.670 to 2.818 µs | 0 |
| Kp × 0.75, LSB × 0.88, 0.665 V | 2.702 to 2.814 µs | 0 |

With noise and seeds 2 to 11 at two phases, the Kp × 0.75 file locked within 2.99 µs and the combined file within 2.83 µs in all 100 runs each. The three late runs ended the approximation about 1 LSB off on noise, so the finest step needed a second lock window. That case is open.

Divide changes at 3.5 µs from 4 to 8, 5 to 8, 6 to 8, 7 to 5, 8 to 6 and 8 to 4, seeds 1 to 4, with and without noise, relocked 972 to 1144 ns after the DIVIDE write at tt (48 runs) and 992 to 1148 ns with Kp × 0.75 (48 runs), with no loss of lock. On the combined file one of 48 runs ran out of the 256-cycle mask and restarted the search. The specification's stretch row of 500 ns for a 4.0 to 3.0 GHz change is not met, because PREDICT alone takes 67 cycles (268 ns).

The model bench was run on the tt file without characterisation (`benches/model.py --params model/params/tt.params`). It gave lock_time_us 2.778 over its own 40 runs, bandwidth 4.09 MHz, peaking 0.36 dB, relock 1028 ns, a trim error of −6.9 % at N = 16, and no gear raise or lock drop in its 100 µs noise run. Its temperature_down run failed with 9 loss-of-lock events. That run cools the ring by 165 K from 25 °C, which at 0.24 %/K slows it by 40 %, so the code reached the rail in band 15 and the search that followed ended in FAILED. The supervision was not changed for this work.

### 8.1 Late locks at the slow corner

The model bench's file at ss gave two late locks among its 40 runs, both at M = 8 (phase 1000 ps with seed 35 at 4.866 µs and phase 2000 ps with seed 37 at 5.642 µs). The two runs follow the same path. The prediction sets code 977.5 against a lock code of about 1009, and the approximation overshoots to 1085.5 before it comes back down. With the pump boosted, the phase at ss recovers from that excursion by only about 0.86 a cycle, so 6 cycles after each later step down it still carries the lag of the earlier steps. The decision at 1008.5 was taken at −28 ps and the one at 1004.5 at about 0 ps, although the static error at 1004.5 is about +13 ps. Both stepped down. The later steps reach only about twice the present step, so the approximation ended at 1007.5, 1.5 LSB below the lock code. That residual holds the static phase error near +5 ps, far outside the BBPD's window, so early stayed 0 and no lock window saw both signs. After 256 equal signs the gear went coarser, hunted between gears 9 and 14, and lock came more than 2 µs late. The decision at 1004.5 is marginal, so the seed decides it (the same runs with the default seed lock at 2.83 µs).

Every attempt was checked on the 40 runs of the model bench (M = 4 to 8, phases 0 to 3500 ps in steps of 500 ps, seed = run index 1 to 40, 6 µs) with the files at ss and ff and `model/params/tt.params`, and on three further seed sets (run index plus 100, 200 and 300). Noisy runs (`+noise=1`) used the same 40 cases with the run index plus 0, 500, 1000 and 1500 as seed, 160 runs per corner. All runs were made on the Verilator build of the model. The worst lock times are listed below.

| Attempt | Change | Worst, noise off (ss / ff / tt) | Noise on, over 3 µs | Worst, noise on (ss / ff / tt) |
|---|---|---|---|---|
| 0 | none (full wait of 6 cycles) | 5.642 / 2.742 / 2.778 µs | 11 of 480, all at ss | 3.582 / 2.774 / 2.994 µs |
| 1 | full wait of 7 cycles at start-up | 2.842 / 2.770 / 2.810 µs | 4 of 480 (3 at ss, 1 at tt) | 3.342 / 2.830 / 3.110 µs |
| 2 | full wait of 8 cycles at start-up | 2.870 / 2.798 / 2.854 µs | 1 of 480 (at ss) | 3.130 / 2.870 / 2.890 µs |
| 3 | full wait of 6 cycles, 8 after a step in the direction of the step before it | 3.098 / 2.750 / 2.790 µs | 3 of 480 (2 at ss, 1 at tt) | 3.454 / 2.802 / 3.026 µs |
| 4 | as 3 with 7 and 8 cycles | 2.854 / 2.766 / 2.818 µs | 2 of 480 (at ss) | 3.362 / 2.838 / 2.878 µs |
| 5 | as 3 with 6 and 9 cycles | 2.862 / 2.758 / 2.798 µs | 3 of 480 (2 at ss, 1 at tt) | 3.378 / 2.810 / 3.042 µs |

Attempt 1 is committed. It brings every noise-free run within 2.85 µs at all three corners, at the cost of up to 19 cycles in the worst case (sequencer description, section 1). Attempt 2 trades about 30 ns of the noise-free margin for fewer late noisy runs and was not kept. Attempts 3 to 5 lengthen the wait only where the lag adds up, after a run of steps in one direction. They were run on the bench's seeds and the set offset by 100 only, and none of them did better than attempt 1 or 2. Attempt 3 failed outright, with two noise-free runs at 3.098 µs at ss. The late noisy runs end the approximation 1 to 2 LSB from the lock code after a decision taken on the lag or on noise, and the finest step then needs one to three more lock windows. That case is open.

Divide changes from 4 to 8, 5 to 8, 6 to 8, 7 to 5, 8 to 6 and 8 to 4 at 3.5 µs with seed 1 relocked in 980 to 1164 ns with attempt 1 at all three corners, except 4 to 8 at ss. That change ran out of the divide mask, restarted the full search and relocked 3972 ns after the write with one loss of lock flagged. The prediction moved the ring from band 3 to band 12 at code 668 against a lock code of about 1009, and the approximation from its first step of 128 LSB took until 960 ns after the write to come within 1 LSB, so the lock window could not complete inside the mask. It fails the same way without attempt 1, and the prediction across nine bands at ss is open.

### 8.2 Hand-over in a held gear

The CI runs of commits 831be6d and 69ab1ee failed the logic bench on one case, lock_search_b11_80 under Verilator, which Icarus locked at 2853 ns. Its trace shows the approximation ending 2.5 LSB below the balance after three steps taken on the lag of earlier steps and one early reversal taken on the phase's swing back. In the finest gear the BBPD then gave one sign for more than 100 cycles. With the 1/32 LSB end, every start in the logic bench took 2.7 to 2.86 µs, so a second lock window (256 ns) did not fit inside 3 µs.

The runs below were made by hand on the Verilator builds, with the model's parameter files that the model bench wrote at tt, ss and ff in this work (characterisation of the present circuits; the files are not committed). The model set is the model bench's 40 starts (M = 4 to 8, phases 0 to 3500 ps, seed = run index) without noise, and the same starts with `+noise=1` and eight seeds each (run index plus 0, 500, ..., 3500), 360 runs a corner. The logic-bench set is the whole loop bench under Verilator with `+seed=1` to 16, 46 starts a seed. Lock times are from reset release (model) or the case's start (logic bench) to the lock flag.

| Design | Model, noise off, worst (tt / ss / ff) | Model, noise on, worst (tt / ss / ff) | Model runs over 3 µs | Logic bench, starts over 3 µs | Logic bench, worst that locked |
|---|---|---|---|---|---|
| approximation to 1/32 LSB, hand-over in gear 16 (before) | 2.810 / 2.878 / 2.742 µs | 2.854 / 3.154 / 2.834 µs | 6 of 1080, all at ss | 2 of 230 (seeds 1 to 5) | 2.837 µs |
| to 1/4 LSB, gear 16 | 2.894 µs at tt (40 runs) | 3.194 µs at tt | 1 of 360 at tt | 1 of 828 (seeds 2 to 19) | 2.957 µs |
| to 1/4 LSB, gear 10 held until LOCKED (committed) | 2.686 / 2.722 / 2.662 µs | 2.718 / 2.974 / 2.702 µs | 0 of 1080 | 0 of 736 (seeds 1 to 16) | 2.725 µs |

The committed form also shortens the design's longest path to 691.5 cycles (2.766 µs, sequencer description, section 1). Its one model run that needed a second window (ss, noise on) locked at 2.974 µs. Other forms were tried on the logic bench under Verilator and not kept. With the gears free, a hand-over in gear 13 or 14 gave 11 and 2 of 276 starts over 3 µs (seeds 2 to 7), and one in gear 10 (with the approximation ending at 1/2 LSB) or 11 gave 3 and 7 of 92 in one run on each simulator, because the gear moves finer only on reversals and coarser only after 16 equal signs. With the 1/4 LSB end and gear 16, early reversals from the fourth, fifth or seventh cycle gave 1, 0 and 6 of 276 starts over 3 µs, a pump boosted to two rather than three times its code in APPROACH gave 0 of 276 (worst 2.953 µs, and 2.989 µs with reversals from the fifth cycle), and waits of 9 cycles, or 10 with reversals from the fourth cycle, gave 0 and 1 of 368 (seeds 12 to 19, worst 2.961 µs with 9).

Divide changes from 4 to 8, 5 to 8, 6 to 8, 7 to 5, 8 to 6 and 8 to 4 at 3.5 µs, seeds 1 and 2, relocked in 880 to 1044 ns at tt, ss and ff with no loss of lock, against 980 to 1168 ns before. The change from 4 to 8 at ss, which had run out of the divide mask (section 8.1), relocked in 1044 ns. The model bench at each corner, run on the same files without characterisation, gave lock_time_us 2.686 (tt), 2.722 (ss) and 2.662 µs (ff), relock_ns 920, 996 and 920, and no gear raise or lock drop in its 100 µs noise run. Lock drops after the first lock (the flag falling when 256 equal signs move the gear out of the finest step, with the state kept in LOCKED) came in 86 of the 720 model runs at tt and ss, against 97 before. 63 of the 86 came from the 80 runs without noise.

### 8.3 Held lock flag and divide changes

The runs below compare the logic before this release (commit 11c917e) with the logic of commit cefb1a0, each built into the model on Verilator. The parameter files are `model/params/tt.params` and files that the model bench wrote at ss and ff in this work (`benches/model.py --corner ss --write-params`, and ff, characterisation of the present circuits, not committed). The lock set is the model's start from reset release at M = 4 to 8 and phases 0 to 3500 ps in steps of 500 ps without noise (40 runs), and with `+noise=1` at phases 0, 1500 and 3000 ps with seeds 1 to 20 (300 runs), each to 6 µs. The lock times are listed below.

| Logic | Noise off, worst (tt / ss / ff) | Noise on, worst (tt / ss / ff) | Runs over 3 µs | Runs with the flag falling after the first lock | Runs with a gear raise in lock |
|---|---|---|---|---|---|
| before | 2.686 / 2.722 / 2.662 µs | 2.714 / 2.738 / 2.698 µs | 0 of 1020 | 52 / 37 / 40 of 340 | 52 / 37 / 40 of 340 |
| this release | 2.686 / 2.722 / 2.662 µs | 2.894 / 2.738 / 2.698 µs | 0 of 1020 | 0 of 1020 | 0 / 0 / 2 of 340 |

The noisy worst at tt grew by 180 ns. In that run (M = 8, 1500 ps, seed 18) the approximation handed over at code 1323 against a lock at 1319, and the first window restarted, so the flag rose 123 cycles after the hand-over instead of 65. With the pump at its trimmed code the phase carries three times the error that the boosted pump left, so such a residual holds one sign for longer. The logic bench under Verilator with `+seed=1` to 16 gave no failure, with 4 of its 736 starts after 2.8 µs (latest 2.917 µs), against none before (latest 2.725 µs). The margin to 3 µs is therefore one lock window in a few starts in a thousand.

The figures depend on the DAC LSB field, because the divide prediction and the start-up prediction take their scale from it, and the model testbench leaves the field at its reset value (336 kHz). A copy of that testbench, made outside the repository, writes LOCK_RANGE after DIVIDE. With field 8 (288 kHz) and 9 (304 kHz) at ss the worst lock times were 2.722 and 2.726 µs without noise and 2.746 and 2.954 µs with noise, and with field 12 (352 kHz) at ff 2.658 and 2.702 µs, none over 3 µs and none with a gear raise in lock.

The divide set changes the ratio at 3.5 µs between adjacent ratios and between N = 8, 12 and 16 in both directions (14 changes) without noise, and writes the present ratio once at N = 16. It was run on the same copy of the testbench, with the field written as listed. The shortest clk_out period from one reference period before the write to 6 µs was taken from the model's edge record by a script outside the repository and compared with the period of the higher of the two frequencies. The results are listed below.

| Logic, DAC LSB field | Corner | Worst period short of the higher frequency | Changes that ran out of the mask | Relock of the others | 4.0 to 3.0 GHz |
|---|---|---|---|---|---|
| before, 11 | tt | 2.418 % (N = 8 to 10) | none | 900 to 980 ns | 920 ns |
| before, 11 | ss | 2.223 % (8 to 10) | none | 908 to 1044 ns | 996 ns |
| before, 11 | ff | 3.363 % (8 to 10) | none | 900 to 948 ns | 928 ns |
| this release, 11 | tt | 0.788 % (8 to 12) | none | 700 to 804 ns | 784 ns |
| this release, 11 | ss | 1.454 % (8 to 12) | 12 to 14, 14 to 16, 12 to 16, 8 to 16, 16 to 12, 16 to 8 | 752 to 960 ns | full search |
| this release, 11 | ff | 2.081 % (8 to 16), 1.202 % among those that relocked | 8 to 16 | 688 to 824 ns | 748 ns |
| this release, 8 | ss | 1.306 % (8 to 12) | none | 740 to 816 ns | 788 ns |
| this release, 9 | ss | 0.971 % (8 to 16) | none | 724 to 956 ns | 800 ns |
| this release, 12 | ff | 0.769 % (8 to 12) | none | 660 to 748 ns | 748 ns |

The runs before this release used the unmodified testbench, which leaves the field at 11. With the field of its corner every change relocks and stays within 1 % at tt, ss (field 9) and ff. With the reset field at ss and ff the prediction lies 50 to 276 MHz and 18 to 91 MHz off, which the approximation cannot close inside the mask or which leaves a shortfall whose ripple overshoots. The write of the present ratio left the flag up and the shortest period within 0.011 % at every corner, against a reload that ran periods 0.9 to 1.1 % fast before. The stretch row of 500 ns from 4.0 to 3.0 GHz is not met. PREDICT now takes 22 cycles instead of 67, because the position needs no division, but the 28 cycles of settling, the approximation of about 80 cycles and the 65 cycles of the lock window alone take 692 ns. A lock window that started inside the approximation would shorten this only by the last few steps, and the window and tolerance were left as they are.

### 8.4 Divide changes with the reset DAC LSB field

The prediction of section 8.3 takes its LSB from the DAC LSB field, whose reset value of 336 kHz is what a part has, because firmware cannot know its corner. The ring's LSB varies with band and corner, from about 0.29 to 0.33 MHz at ss and about 0.35 MHz at ff in the model's ring tables, so with the reset field the raises at ss fell 50 to 250 MHz short and ran out of the mask, and those at ff overshot by up to 91 MHz. The divide change now scales the lock position instead. The ring's frequency is close to proportional to band × S + code + P0 with S the BAND_STEP register and P0 = 3300 LSB, so the new ratio lies (band × S + code + P0)(M' − M)/M LSB from the present code, and the lock point supplies the part's own LSB. P0 was taken from the model's ring tables at tt, ss and ff (files below) and then from the runs of the attempts table, so the divide figures of this section are not held out. Worked on those tables, the position puts the raises −79 to +41 MHz from their balance over the three corners, against −250 to +91 MHz with the reset field. Because most of the remaining error lies below the balance, the steps of a raise were halved to k × 240/1024 LSB (about 7.3 MHz), they keep their size in either direction until the first reversal, and the mask grew to 384 cycles.

The runs were made on the Verilator build of the model with the logic, with `model/params/tt.params` and the ss and ff files that the model bench wrote in the previous release (section 8.3, not committed), and the unmodified model testbench, which leaves every register at its reset value. The divide set is that of section 8.3 (14 changes at 3.5 µs without noise, and a write of the present ratio at N = 16), measured the same way from the model's edge record by a script outside the repository. The attempts are listed below, each built from a copy of the logic. The first form had an origin of 3200 LSB, steps of 480 and the mask of 256 cycles. The rows below it use steps of 240 and that mask unless they name other values, and the pump is boosted in a raise in every row but one.

| Attempt | Worst period short of the higher frequency (tt / ss / ff) | Changes that ran out of the mask |
|---|---|---|
| before (commit 3b78e9c, DAC LSB field) | 0.788 / 1.454 / 2.081 % | 6 at ss, 1 at ff |
| origin 3200, steps of 480, mask 256 | 0.499 / 1.022 / 1.622 % | none |
| origin 3200, steps of 320 | 0.334 / 0.879 / 1.500 % | none |
| origin 3200, steps of 240 | 0.257 / 0.815 / 1.439 % | 8 to 16 at ss |
| as above, pump not boosted in a raise | 0.255 / 0.804 / 1.138 % | 8 to 16 at ss |
| origin 3300, steps of 240 | 0.839 / 0.738 / 0.804 % | 8 to 16 at tt and at ss |
| origin 3250, steps held both ways | 0.425 / 0.819 / 1.125 % | 8 to 16 at ss |
| origin 3300, steps held both ways | 0.839 / 0.738 / 0.804 % | 8 to 16 at ss |
| origin 3350, steps held both ways, mask 384 | 1.244 / 0.656 / 0.588 % | none |
| origin 3300, steps held both ways, mask 384 (committed) | 0.839 / 0.738 / 0.804 % | none |

The committed form's figures for each change are listed below. The shortest periods of the lowering changes and of the write of the present ratio lay within 0.025 % at every corner, and the flag stayed up through that write.

| Change (N) | tt | ss | ff |
|---|---|---|---|
| 8 to 10 | 0.346 %, 720 ns | 0.301 %, 720 ns | 0.629 %, 704 ns |
| 10 to 12 | 0.215 %, 712 ns | 0.374 %, 752 ns | 0.476 %, 720 ns |
| 12 to 14 | 0.263 %, 732 ns | 0.378 %, 832 ns | 0.277 %, 672 ns |
| 14 to 16 | 0.190 %, 700 ns | 0.455 %, 920 ns | 0.210 %, 688 ns |
| 8 to 12 | 0.566 %, 724 ns | 0.375 %, 784 ns | 0.804 %, 780 ns |
| 12 to 16 | 0.253 %, 708 ns | 0.674 %, 1040 ns | 0.247 %, 672 ns |
| 8 to 16 | 0.839 %, 844 ns | 0.738 %, 1136 ns | 0.801 %, 828 ns |
| lowering changes, relock | 716 to 776 ns | 724 to 808 ns | 664 to 752 ns |
| 16 to 12 (4.0 to 3.0 GHz), relock | 740 ns | 784 ns | 740 ns |

Every change relocked inside the mask with no loss of lock. The worst case at tt is 8 to 16, whose load lies about 40 MHz above the balance, so its shortest period falls on the load itself, and the worst at ss and ff are raises from below, whose periods are shortened by the ripple of the held shortfall and by the first step. The margin to 1 % is therefore 0.16 % at tt, and the origin trades it against ss and ff, as the rows for 3250 and 3350 show. The same set with the start at a reference phase of 1500 ps and the write at 4.2 µs, and with 3000 ps and 3.9 µs, gave the same worst figures within 0.01 % and no run-out. The stretch row of 500 ns from 4.0 to 3.0 GHz is still not met. The set with `+noise=1` and seeds 1 to 4 relocked every change inside the mask (at most 1148 ns, at ss), and its shortest periods (up to 1.19 %) include the model's jitter, which alone gives 0.62 to 0.72 % on the write of the present ratio.

The start-up does not use the new arithmetic, and the lock set of section 8.3 (40 starts without noise and 300 with `+noise=1`, seeds 1 to 20) on the committed logic gave the same worst lock times as before: 2.686 / 2.722 / 2.662 µs without noise and 2.894 / 2.738 / 2.698 µs with noise at tt / ss / ff, none over 3 µs, no flag falling after the first lock, and a gear raise in lock in 0 / 0 / 2 of 340 runs. The 15 divide runs took about 1 s of wall time a corner on two processes, and the 340 lock runs about 15 s (27 s of CPU). These runs were made on commit 941823a. After the position was registered a cycle ahead (commit 831a440), every run of the committed form in this section was repeated and gave the same figures.
