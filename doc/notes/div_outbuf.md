# Dividers and output buffer

## 1. Design

The ring node osc drives two blocks: div2, a true single-phase clock (TSPC) divide-by-2, and outbuf, the driver of the 150 fF clock spine. div2 clocks divcnt, a counter of kit cells that divides by M = m + 1 and returns fb to the PFD and the BBPD, so the loop divides the ring by N = 2M.

### 1.1 div2

The divider is the nine-transistor TSPC flip-flop with its inverted output z fed back to its input, so z toggles on every rising clock edge. A two-inverter buffer squares the ring's edges up before the four clocked gates, because a slow edge lets the clocked devices of one stage conduct together and z then toggles twice a cycle. The buffer also sets the load on the ring node, which is one pair of single-fin devices. z is dynamic while the clock is low and is read by a single-fin inverter. q is driven by four fins for the eight flip-flop clock pins of divcnt, and qb is taken from q through a small inverter, so it lags q by one gate.

### 1.2 divcnt

The counter counts down from m to 0 and reloads m at count 0 (terminal count). The modulus register mm is loaded at the same edge, so a change of m only takes effect when the current cycle ends, and no cycle is shorter or longer than the old or the new modulus. The output flip-flop (Xrise) is set for the first floor(M/2) counts after the load, decoded from the count and mm. For odd M a flip-flop on the falling clock edge (Xfall) copies it half a clock later, and the NAND of the two inverted outputs holds fb high for exactly M/2 clocks. fb rises only through Xrise and the NAND, one clock after the load, so its rising edge has a fixed delay from the rising edge of q. Every fb period, counted from a rising edge, therefore runs at one modulus.

The modulus inputs are sampled at the load edge, one q period before fb rises. In lock the logic changes m just after the reference edge, which is also the fb rising edge, so m is settled at least M - 2 q periods before the next load. A change that meets the load edge can load a mix of old and new bits for one cycle, after which the next load takes the settled value. The counter cannot lock up, because it always reaches 0.

### 1.3 outbuf

The input stage is 16 inverters in parallel, written as separate devices, so that the threshold mismatch of 20 mV a device averages to 5 mV. It is self-biased. The ring node in is coupled to the stage's gates sl through Cself (10 fF·cscale), and Rself (100 kΩ·rscale) returns n1 to sl, so the mean of sl equals the mean of n1 and the stage slices in near its own mean. The ring's edges fill about 80 % of its period at 4 GHz (10 to 90 % in 80 ps rising and 75 ps falling), so this slice removes most of the ring node's duty error under mismatch. Rself with Cself (about 1.2 ns at tt) must stay long against the ring's longest half period, or sl relaxes back through the threshold and cuts the pulse. One NMOS device has 2 fins (16 PMOS fins against 17 NMOS fins), which centres the duty over the three corners (Section 4.4).

n1 clocks two synchronizer flip-flops on the falling edge of in, and the second one drives gaten, which is low while enabled. A NOR of n1 and gaten gives in AND enable, and two inverters of 28 and 96 to 106 fins drive the spine. Because gaten only changes just after in falls, and n1 holds the NOR output low until in rises, the gate is opened and closed only while in is low. The first pulse after the gate opens and the last pulse before out stops are therefore full width. The pull-up of the last stage is 106 fins against 96 for the pull-down, which levels the rise and fall delays of the chain over the corners.

The synchroniser flip-flops (DFFASRHQNx1) are cleared while en is low, the first one by its set and the second by its reset, both from clrn. clrn falls only once en is low and the node held has fallen. held is charged within a gate delay by a PMOS while en is high, and after en falls it discharges through 90 kΩ·rscale into 50 fF·cscale, crossing the inverter's threshold 2.3 to 5.2 ns later (over the corners and crossings, Sections 4.3 and 6). By then the synchroniser has closed the gate on its own, two falling edges of in at most (0.5 ns at 4 GHz, 2.2 ns at the ring's lowest frequency of 0.91 GHz), so the clear never meets an edge of in and never cuts a pulse. At power-up held starts at 0 V, so the flops are cleared as the supply rises and no ring pulse reaches out while en is low. A clear from en gated by in being low was tried first and cut a pulse (Section 7).

The clear also opens the self-bias. A transmission gate at the n1 end of Rself opens and an NMOS pulls that end to vss, so sl settles at 0 V through Rself and n1 sits high. A stopped ring with en low then leaves every node of outbuf at a rail and the stage draws no current (idle_ua, Section 4.3), and the operating point of any testbench that holds en low is defined. The gate is opened and closed only by the synchroniser, so the self-bias never changes while the gate is open.

After a clear, sl needs a few time constants of Rself to move from 0 V to its slicing level. The synchroniser therefore does not sample en itself but waitn, the inverse of armed. armed is charged from en through 40 kΩ·rscale into 50 fF·cscale and discharged within a few gate delays when en falls, so waitn falls about 2 ns after en rises and rises within 0.1 to 0.2 ns after en falls. Because the same rscale and cscale set Rself with Cself, the delay tracks the self-bias over the corners. The first pulse on out follows en by 1.7 ns at ff, 2.4 ns at tt and 3.2 ns at ss, and out stops one to two ring cycles after waitn rises.

## 2. Ports

The ports of the three blocks are listed below.

| Block | Port | Direction | Description |
|---|---|---|---|
| div2 | vdd, vss | supply | |
| div2 | clk | in | ring node osc |
| div2 | q, qb | out | clk divided by 2, qb one gate later |
| divcnt | vdd, vss | supply | |
| divcnt | clk | in | q of div2 |
| divcnt | m2, m1, m0 | in | M - 1, 3 to 7, from kit inverters, sampled at terminal count |
| divcnt | fb | out | clk divided by M, duty near 50 % |
| outbuf | vdd, vss | supply | |
| outbuf | en | in | enable, asserted high, held back about 2 ns and retimed to in |
| outbuf | in | in | ring node osc |
| outbuf | out | out | clock spine, 150 fF |

## 3. Devices

The device counts are listed below.

| Block | Transistors | Kit cells |
|---|---|---|
| div2 | 19 | none |
| divcnt | 312 (in kit cells) | 29: 7 DFFHQNx1, 1 DFFLQNx1, 6 AOI22xp5, 3 AO21x1, 1 AND3x1, 1 NAND3xp33, 1 XOR2xp5, 1 NOR2xp33, 1 NAND2x1, 7 INVx1 |
| outbuf | 49, plus 76 in kit cells, three resistors and three capacitors | 6: 2 DFFASRHQNx1, 3 INVx1, 1 NAND2xp5 |

The clear of outbuf's synchroniser added 26 transistors (40 and 50 in kit cells before): the two flip-flops became DFFASRHQNx1 (9 more each), and the clear adds two transistors, an INVx1 and a NAND2xp5. The self-biased input stage adds Cself and Rself, and its opening during the clear adds five transistors (an inverter, the transmission gate and the pull-down). The delay of the enable adds two transistors, Rarm, Carm and an INVx1. div2 and divcnt are unchanged in this round. No device in the three blocks is longer than 20 nm.

outbuf's input stage keeps its 16 inverters as 32 separate statements, so its 49 transistors are 49 statements. Written as one PMOS statement with `m=16`, the 2-fin NMOS and one NMOS statement with `m=15`, the stage would save 29 device evaluations of about 1200 in a loop deck. With the ring's stacks also merged, that form failed the ring bench's operating point at ss and 0.665 V (Section 7, item 15), and a mismatch seed would have drawn the stage's offsets in another order than on the repeated stage.

## 4. Results

### 4.1 Testbenches

The div testbench drives the ring node through a kit inverter from a pulse source with 20 ps edges. The node also carries the real outbuf with en high into 150 fF. The m bits come from kit inverters, fb is loaded by two flip-flop clock pins and 1 fF for the BBPD, and every port carries 1 fF of wire. The runs start from zero node voltages (uic). At 4 GHz the modulus steps through M = 5, 8, 6, 4 and 7 at fractional clock counts, and each figure is taken over the second full fb period after a change, which always runs at the new modulus. The top speed is tested with M = 5 at 5.0, 7.0 and 9.3 GHz, about 10 % above the highest frequency of the second-cut ring at ss, tt and ff (4.34, 6.12 and 8.37 GHz with the DAC at full scale, ring note, Section 4), and a speed is run only when every lower one divided right. Both dividers are checked at 0.8 GHz with M = 5, below the ring's lowest frequency (0.91 GHz at ss), where div2's dynamic nodes leak longest. Every run steps by 2 ps (Section 7, item 4), which is 50 steps a cycle at 10 GHz. The input capacitance is the charge through the clk pin over one fb period, divided by twice the swing and the number of edges.

The outbuf testbench drives in at 4 GHz through a kit inverter, with div2 as the other load on the node. Both supplies rise from 0 V over 0.3 ns with the clock running and en low, as at a power-up with the ring started, so the self-bias starts pulled to vss. en rises at 1 ns, falls at 7.35 ns at an unrelated phase, rises again at 8.9 ns after a low too short for the clear, and falls for the last time at 13.43 ns, where waitn rises at the moment the first synchronizer flop samples at tt. The run lasts 19 ns. min_pulse_ps is the narrowest high or low pulse of every pulse on out, the first one after each enable included, and idle_max_mv is the highest level of out where it must be idle, the power-up included (power_up_max_mv). clear_ns is the time from the last fall of en to the fall of clrn, and enable_ns the time from the first rise of en to the first pulse on out. After the transient an operating point with the clock stopped (in low) and en low gives outbuf's supply current, idle_ua. The source pulse is trimmed by 2.1 ps so that in has a 50 % duty at tt. in_duty_pct shows the input at every corner.

### 4.2 Dividers

The figures of the div testbench at each corner are listed below, from `make bench BENCH=div CORNER=...` (schematic, 21 December 2026). The ff column comes from the present testbench, run as `build/venv/bin/python -m nukmeasure.spicerun benches/div.sp --corner ff --dir build/div/ff`. The tt and ss columns come from the testbench of commit ede9528, whose top speed was tested at 5.5, 7 and 8 GHz with a 2.5 ps step, except the top-speed row, which comes from the runs of Section 4.2.1.

| Figure | tt | ss | ff |
|---|---|---|---|
| fb_ghz_m4 (expect 0.5) | 0.5 | 0.5 | 0.5 |
| fb_ghz_m5 (0.4) | 0.4 | 0.4 | 0.4 |
| fb_ghz_m6 (0.3333) | 0.3333 | 0.3333 | 0.3333 |
| fb_ghz_m7 (0.2857) | 0.2857 | 0.2857 | 0.2857 |
| fb_ghz_m8 (0.25) | 0.25 | 0.25 | 0.25 |
| fb_duty_pct_m4 | 49.71 | 49.47 | 49.84 |
| fb_duty_pct_m5 | 49.20 | 48.72 | 49.48 |
| fb_duty_pct_m6 | 49.81 | 49.65 | 49.89 |
| fb_duty_pct_m7 | 49.43 | 49.08 | 49.63 |
| fb_duty_pct_m8 | 49.86 | 49.74 | 49.92 |
| fmax_ok_ghz (5.0, 7.0, 9.3 tested) | 9.3 | 7 | 9.3 |
| div2_ok_800, divcnt_ok_800 | 1, 1 | 1, 1 | 1, 1 |
| div2 and fb duty at 0.8 GHz (%) | 49.62, 49.84 | 49.45, 49.74 | 49.73, 49.90 |
| power_uw, div2 and divcnt, 4 GHz, M = 8 | 39.3 | 34.8 | 45.6 |
| cin_clk_ff | 0.152 | 0.109 | 0.188 |
| CPU time of the testbench | 14.8 min | 13.7 min | 12.2 min |

Every modulus divides right at 4 GHz at every corner, and both dividers divide right at 0.8 GHz. The top speed that divides right is at least the corner's target of Section 4.2.1 at every corner, so div2 and divcnt need no change for the second-cut ring. The first cut's testbench gave no ff figures for M = 4, 6, 7 and 8, because its 4 GHz run aborted at 16.0 ns.

At tt the ring cycles between fb rising edges run 10, 10, 10, 10 (M = 5), then 16, 16, 16, then 12, 12, 12, then 8 five times, then 14, 14. The modulus was changed from 8 to 6 at 21.18 ns. The fb period that began at 20.56 ns still ran 16 cycles, and the next one began at 24.56 ns with 12 cycles. The first period after power-up runs 8 cycles, because the counter starts from an arbitrary state.

#### 4.2.1 Top speed

The top speed was run on the present testbench on 21 December 2026 (schematic), at ff as part of the whole testbench above and at tt, ss and two crossings of ff as its top-speed part alone. That part is the testbench's own text without the 4 GHz and 0.8 GHz runs, written to a run folder and run with `nukmeasure.spicerun` at the corner, because the whole testbench costs 12 to 15 CPU minutes a corner. The crossings take `--param vdd=0.665` or `--param rscale=1.2 --param cscale=1.2`, and (b) has the header's `.temp` set to 125 as in Section 6. The target of each corner is about 10 % above the ring's highest frequency there. At the crossing (b) the ring reaches 8.20 GHz (ring note, Section 8), and 9.3 GHz at ff is also 5 % above the 8.84 GHz of the ring with the first cut's DAC. The results are listed below. The fb duty is that of the second full fb period at M = 5.

| Corner | Target | fb duty at 5.0, 7.0 and 9.3 GHz (%) | fmax_ok_ghz | CPU time | Result |
|---|---|---|---|---|---|
| ff | 9.3 GHz | 49.36, 49.10, 48.80 | 9.3 | 734 s (whole testbench) | met |
| tt | 7.0 GHz | 49.00, 48.61, 48.10 | 9.3 | 190 s | met |
| ss | 5.0 GHz | 48.40, 47.72, 67.01 (9.3 GHz not right) | 7 | 206 s | met |
| ff, 0.665 V, 125 °C (b) | 9.3 GHz | 49.03, 48.64, 48.16 | 9.3 | 249 s | met |
| ff, rscale = cscale = 1.2 (c) | 9.3 GHz | 49.36, 49.10, 48.80 | 9.3 | 215 s | met |

The crossing (c) gives the figures of ff itself, because div2 and divcnt hold no resistor or capacitor that rscale or cscale scales. At ss the 9.3 GHz run does not divide right, and 7 GHz is 61 % above the ring's 4.34 GHz there. Every speed at ff and tt divided right, so no higher speed was tested there and the margin beyond 9.3 GHz is not known. The ring reaches 6.76 GHz at ss, 0.70 V and 125 °C with rscale = cscale = 0.8 (ring note, Section 8), and the top-speed part run at that crossing (`--corner ss --param vdd=0.70 --param rscale=0.8 --param cscale=0.8`, 179 s) divided right at 5.0 and 7.0 GHz (fb duty 48.52 and 47.89 %) and not at 9.3 GHz. 7 GHz is only 3.6 % above the ring there, and no speed between 7.0 and 9.3 GHz was tested.

### 4.3 Output buffer

The figures of the outbuf testbench at each corner are listed below, from `build/venv/bin/python -m nukmeasure.spicerun benches/outbuf.sp --corner CORNER --dir build/outbuf/ob_CORNER` (schematic, 22 December 2026). The figures in parentheses are those of the plain input stage of the previous netlist on the previous testbench (13.5 ns, en first raised at 2.11 ns, schematic, 21 December 2026), which had no enable delay and no idle_ua.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_pct | 50.42 (50.27) | 49.27 (48.85) | 51.02 (50.98) |
| in_duty_pct | 50.02 (49.97) | 49.43 (49.35) | 50.35 (50.32) |
| min_pulse_ps | 123.8 (124.3) | 122.0 (122.1) | 122.4 (122.6) |
| pulses on out | 30 (15) | 24 (15) | 35 (15) |
| idle_max_mv, the power-up included | 9.3 (8.8) | 11.2 (11.0) | 8.1 (7.3) |
| clear_ns, last fall of en to the clear | 3.56 (3.56) | 4.97 (4.93) | 2.35 (2.35) |
| enable_ns, first rise of en to the first pulse | 2.43 | 3.20 | 1.67 |
| idle_ua, en low and the clock stopped | 0.55 | 1.35 | 0.55 |
| power_uw (150 fF included) | 363.1 (359.6) | 325.8 (323.0) | 408.0 (404.4) |
| delay_ps, rising | 33.8 (35.0) | 47.8 (49.1) | 24.4 (25.8) |
| fall_delay_ps | 34.7 (35.8) | 47.1 (47.8) | 26.1 (27.5) |
| rise_ps, 20 to 80 % | 22.4 (22.4) | 33.9 (33.9) | 15.3 (15.3) |
| cin_ff | 2.40 (1.98) | 2.10 (1.71) | 2.72 (2.34) |
| CPU time of the testbench | 52 s | 53 s | 54 s |

The enable stays glitch-free and the power-up stays clear. The narrowest pulse is the high phase of the settled duty at every corner, and the first pulse after the enable from a cleared self-bias is already within 1.1 ps of it at tt (123.9 against 125.0 ps, in a hand run of the same testbench with waveforms on the stage's earlier 18 PMOS and 16 NMOS fins). The pulse count differs from the previous testbench because the schedule changed. idle_ua is the leakage of the off devices (1.35 µA at 125 °C), where the self-biased stage without the clear drew 93 µA (78 µA at ss, 130 µA at ff) with the ring stopped (Section 7, item 12). This testbench's 50 % input leaves little for the self-bias to correct. cin_ff is the charge through the pin over the edges and includes the current that charges Cself.

The idle level at power-up is the supply's own ramp seen through the off driver (under 2 % of vdd), and no pulse reaches out until en rises. The first cut's outbuf on the same testbench at tt passed one full pulse at power-up with en low (power_up_max_mv 706.5, one pulse more than the cleared outbuf on the same schedule). Mismatch on the ring and outbuf together is measured by the buffer bench (buffer bench note).

### 4.4 Duty under mismatch and at low frequency

The self-biased input stage serves the duty row under mismatch, which the buffer bench measures with the ring (buffer bench note, Section 2). With the plain stage the bench gave a standard deviation of 2.08 % at tt on the ring's second cut and 7, 6 and 7 seeds of 30 outside 47 to 53 % at tt, ss and ff. With the present stage every seed lies within the limits (standard deviations 0.65, 0.94 and 0.59 %, seeds from 49.50 to 52.05 %, 47.84 to 51.82 % and 50.41 to 52.49 %), while the ring node itself still spreads by 1.8 to 2.2 %. The nominal duty is 50.89, 49.99 and 51.50 % at tt, ss and ff. The stage's threshold sets the mean of n1 and moves with the corner, and the self-bias halves that error but does not remove it. The fins (16 PMOS against 17 NMOS) were chosen to share the margin between ss and ff, which leaves at least 0.51 % on either side at every corner. The same stage with 18 PMOS and 16 NMOS fins left only 0.08 % at ss.

The coupling was checked at low clock frequencies by hand runs of outbuf alone (schematic, 21 December 2026), driven by a kit inverter into 30 fF so that its edges are as slow as the ring's, with en high, div2 on the node and 150 fF on out, 14 ns from a supply ramp, with rscale = cscale = 0.8, the shortest time constant. The results are listed below, from 6 ns on.

| Corner, clock | Duty at in | Duty at n1 | Duty at out | Swing of sl | Pulses |
|---|---|---|---|---|---|
| tt, 2 GHz | 41.07 % | 50.21 % | 49.69 % | 0.20 to 0.52 V | one a cycle |
| tt, 1 GHz | 47.59 % | 49.93 % | 50.02 % | 0.13 to 0.56 V | one a cycle |
| ss, 0.9 GHz | 42.08 % | 50.10 % | 49.32 % | 0.17 to 0.49 V | one a cycle |

No pulse was cut or doubled, and out stays within 0.7 % of 50 % from an input of 41 to 48 %. These runs were made with 24 PMOS and 16 NMOS fins in the stage and without the clear's opening of the self-bias and the enable delay, which move the duty by about a percent but not the swing of sl. They were not repeated on the present stage. The coupling's time constant, about 1.2 ns at tt, must stay long against the ring's longest half period, because sl relaxes towards the threshold while in holds its level.

## 5. Integration

The ring node carries the input capacitance of div2 and outbuf together, 2.6 fF at tt (0.19 fF and 2.40 fF), besides the 1 fF of wire. div2 divides correctly with ring edges of 150 ps (30 to 70 %) at ss and 1.5 GHz and with a swing of 0.09 to 0.46 V at tt and 4 GHz, checked on div2 alone during design.

The operating point of the kit flip-flops together with the floating TSPC nodes fails in the first Newton iteration with KLU. The outbuf testbench solves it with `.option rshunt=1e9`, which adds 0.7 nA a node and does not disturb the dynamic nodes at 1.5 GHz. The div testbench starts from zero node voltages (uic) instead, because the operating point with gmin stepping costs as much as 10 ns of transient.

The synchroniser is cleared at power-up while en is low (Section 1.3). An outbuf whose in stops high while enabled holds out high until the clear, 2.3 to 5.2 ns after en falls, because a glitch-free gate cannot end a pulse that is in progress. en should therefore fall at least three ring cycles before the ring is stopped.

The ring testbench with the present outbuf, en low at its operating point and raised at 40 ps, solved its operating point at every corner (`signoff sim signoff/nukcoreclock.toml ring --corner CORNER -j 1 --out build/outbuf/sig_ring_CORNER`, schematic, 22 December 2026). Its figures are listed below, with those of the CI run of commit f6491cf on the plain stage in parentheses.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz | 1.2296 (1.226) | 0.9118 (0.920) | 1.6419 (1.635) |
| fmax_ghz | 6.1131 (6.102) | 4.3021 (4.294) | 8.3950 (8.373) |
| overlap_pct | 64.66 (64.7) | 65.49 (65.3) | 63.87 (63.9) |
| fmax_cold_ghz, 0.665 V and -40 °C | 5.9888 (5.977) | 4.4765 (4.469) | 8.0662 (8.045) |
| cold_margin_mhz | 293.4 (304) | 230.1 (238) | 500.3 (511) |
| kp_ghz_per_v | 2.058 | 1.541 | 2.855 |

Every row of the ring bench is still met. At tt the previous deck on the plain stage was run again beside it on the same circuits (`build/venv/bin/python -m nukmeasure.spicerun` on a copy of the previous deck and outbuf, 447 s of CPU), and at every band and code the ring now runs 0.12 to 0.51 % faster (0.25 % on average, +0.25 % at band 8 and code 2047, +0.31 % at code 0), so the frequency at a fixed DAC code moves by about 10 MHz at 4.0 GHz. The cause was not analysed. The outbuf testbench's cin_ff, a charge over the edges from a stiff driver, rose from 1.98 to 2.40 fF, so it does not predict this direction. The same two runs gave kp_ghz_per_v 2.058 against 2.384 GHz/V from periods that differ by 0.7 and 0.2 % in the two Kp windows, so that figure rests on only two periods a window and was not used here.

A testbench must hold en low at its operating point, as the logic does at reset, and raise it afterwards. With en high at DC and the ring stopped the self-bias is closed and sets sl and n1 at the stage's threshold (Section 7, item 12). The ring, buffer and outbuf testbenches hold en low at their operating points. The ring temperature testbench (`benches/ring_temp.sp`) and the model bench's oscillator decks still tie en high there. On the present outbuf the ring temperature testbench's operating point fails at tt in that form (trouble with node xbias.pdb) and solves with en low at its operating point, in hand runs of copies of that testbench (schematic, 22 December 2026). The model bench was not run. The loop bench computes no operating point of outbuf. Its runs start from zero node voltages (uic), where en is 0 V, and the logic's start-up levels drive en high within the first 10 ps, so its outbuf starts with sl at 0 V and the gate closed, and clk_out should start 2 to 3 ns after the start at tt. The loop bench was not run on the present outbuf. The first pulse on clk_out follows en by 1.7 to 3.2 ns over the corners, where the model's outbuf passes it after two falling ring edges.

## 6. Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow: ss at 0.665 V and -40 °C (a), ff at 0.665 V and 125 °C (b), ss with rscale = cscale = 0.8 (c, ss) and ff with rscale = cscale = 1.2 (c, ff), each at the corner's own supply and temperature unless named. The div testbench serves div2 and divcnt together. The runs were made by hand on 21 December 2026 (schematic) as `build/venv/bin/python -m nukmeasure.spicerun benches/BENCH.sp --corner CORNER --param vdd=0.665` (or `--param rscale=0.8 --param cscale=0.8`), with the header's `.temp` line set to the crossing's temperature, because the runner takes the temperature from the corner. The results are listed below. The outbuf testbench's targets are the first cut's (duty 50 ± 1.5 % from a 50 % input, no pulse shorter than 110 ps, idle below 70 mV).

| Block | Bench | Crossing | Figure | Limit or design target | Result |
|---|---|---|---|---|---|
| outbuf | outbuf.sp | a | duty 50.27 %, min_pulse 124.1 ps, idle and power-up 7.5 mV, clear 5.17 ns, enable 3.19 ns, idle_ua 0.49 µA | design targets | met |
| outbuf | outbuf.sp | b | duty 50.52 %, min_pulse 123.7 ps, idle and power-up 11.4 mV, clear 2.32 ns, enable 1.68 ns, idle_ua 2.06 µA | design targets | met |
| outbuf | outbuf.sp | c, ss | duty 49.36 %, min_pulse 122.1 ps, idle and power-up 11.3 mV, clear 2.38 ns, enable 1.95 ns, idle_ua 1.35 µA | design targets | met |
| outbuf | outbuf.sp | c, ff | duty 50.93 %, min_pulse 122.5 ps, idle and power-up 7.8 mV, clear 5.04 ns, enable 2.93 ns, idle_ua 0.55 µA | design targets | met |
| div2, divcnt | div.sp | a | every M right at 4 GHz (fb duty 49.05 to 49.85 %), top speed 8 GHz, right at 0.8 GHz | divide right from below the ring's lowest to above its highest frequency | met |
| div2, divcnt | div.sp | b | every M right at 4 GHz (fb duty 49.22 to 49.85 %), top speed 8 GHz, right at 0.8 GHz | as above | met |
| div2, divcnt | div.sp | c, ss | every M right at 4 GHz (fb duty 48.72 to 49.74 %), top speed 7 GHz, right at 0.8 GHz | as above | met |
| div2, divcnt | div.sp | c, ff | every M right at 4 GHz (fb duty 49.48 to 49.92 %), top speed 8 GHz, right at 0.8 GHz | as above | met |

The outbuf rows come from the present outbuf and testbench, run on 22 December 2026 as `build/venv/bin/python -m nukmeasure.spicerun benches/outbuf.sp --corner CORNER --dir build/outbuf/cross_X` with `--temp` for the crossing's temperature (50 to 62 s of CPU each). The div rows come from the testbench of commit ede9528, whose top speed was tested up to 8 GHz. The top speed of the present testbench at b and at c, ff is listed in Section 4.2.1. A div run took 763 to 797 s of CPU. The first outbuf run at b, on the 16 ns schedule of the first cut's testbench, aborted at 14.6 ns with a time step too small in the kit inverter that drives the clock (Section 7, item 8), and the present 19 ns schedule finished there.

## 7. Design failures

1. The TSPC toggled twice a cycle (q at the clock frequency) when the ring node had slow edges, 175 ps at ss and 1.5 GHz. The clocked devices of one stage conducted together during the edge. A two-inverter clock buffer was added, which also lowered the input capacitance from 0.26 fF to 0.19 fF. With the buffer the same drive (INVxp33 into 6 fF) divides correctly.
2. The operating point of divcnt and div2 failed with NaN node voltages in the first iteration at tt, and the div2 operating point failed at ff with single-fin devices. The testbenches use `rshunt=1e9` or uic, see Section 5.
3. The first outbuf had a duty of 48.2 % at tt with a 49.2 % input, because the pull-up side of the chain was slow. The last stage was given more pull-up fins than pull-down fins, 106 against 96.
4. The div testbench aborted with "timestep too small" in the clock driver for steps of 10 ps and above and for a step of 1/(50 · 5.5 GHz), and at ff the 4 GHz run aborted at 4 ps too (1.01 ns at 5 ps, 12 to 16 ns at 4 ps). A larger iteration limit, trtol=1, xmu=0.4, rshunt, a 2 kOhm source resistance and a sine source did not remove it. In this round five further clock sources were tried at ff with 4 ps: two kit INVx2 ahead of the driver (the abort moved to them, 14.3 ns), two inverters of the project's own transistors ahead of it (abort at their output, 25.3 ns), a tanh-shaped sine source (abort at 0.48 ns in the driver), the pulse through 1 kΩ into 4 fF (abort at that node, 2.5 ns), and the kit pre-drivers with gear integration (abort at 12.3 ns). The abort follows the first gate that the edge meets, whatever drives that gate, so the ideal edge is not its cause. The 4 GHz run now steps by 2 ps at every corner, which finished every modulus at ff, and the clock source is the pulse through one kit inverter as before.
5. The pulse count of out was taken as a mean times a length, which is not an exact integer, so the measurement loop ran one pulse too far. The count is now rounded.
6. The first clear of outbuf's synchroniser set the first flip-flop from en and reset the second whenever en was low and in was low. At tt the last pulse before a disable was cut to 61 ps, because en fell late in the low phase of in and the reset reached gaten just as in rose. The clear now waits until en has been low for about 3 ns (Section 1.3).
7. The outbuf testbench's first power-up run was made on the first cut's outbuf. With the supply rising while the clock ran and en was low, out passed one full pulse (706 mV, 21 pulses against 20 with the clear).
8. The outbuf testbench ran 16 ns so that the clear after the last fall of en (up to 5.2 ns at ss and -40 °C) fell inside the run. At ff, 0.665 V and 125 °C it aborted at 14.6 ns with a time step too small in the kit inverter that drives the clock, at a step of 1 ps. The last enabled window was shortened by 1.25 ns and the run by 2.5 ns (13.5 ns), and the same crossing then finished.
9. The first run of the present div testbench at ff printed `div_ok_` without its speed and `fmax_ok_ghz = 0`, although every speed divided right. The speed's vectors were made before the run of that speed, so they stayed in the plot of the run before and the new plot did not see them. They are now made after each run. The run was stopped in its 0.8 GHz part and repeated.
10. Under mismatch the duty at clk_out spread by 2.08 % at tt with the plain input stage and the ring's second cut, and the ring node carried most of it (ring note, Section 11). The input stage was made self-biased (Section 1.3). Its first resistor of 40 kΩ·rscale settled within a nanosecond, but by a hand estimate sl would relax back through the threshold about 0.3 ns after an edge with rscale = cscale = 0.8, inside the half period near 2 GHz. It was raised to 100 kΩ·rscale before any low-frequency run, and only the 4 GHz buffer bench ran with 40 kΩ.
11. The self-biased stage with 24 and then 20 PMOS fins left out at 49.72 % and 50.32 % nominally at tt, but at 48.67 % and 49.39 % at ss, because the stage's threshold now sets the mean of n1 and moves with the corner. With 20 fins one seed of 30 at ss read 46.97 %. The PMOS fins were cut to 18, which moved every corner up by 0.3 to 0.4 %, and the ss seed to 47.45 %.
12. The ring testbench (`benches/ring.sp`) failed at tt with the self-biased stage of commit 539e2ea ("Transient op failed, timestep too small", trouble with node xbias.pdb), where the same testbench on the plain stage solved its operating point. That testbench held en high. At DC the self-bias held sl and n1 at the stage's threshold (0.342 V at tt with in low), which left the synchroniser's clock at mid-supply and its latches half transparent, and the stage drew 93 µA at tt (78 µA at ss, 130 µA at ff) while the ring was stopped. The self-bias is now opened and sl pulled to vss through Rself during the clear (Section 1.3), and every testbench holds en low at its operating point, as the logic does at reset. The ring testbench then solves its operating point at tt, ss and ff (Section 5), and the stopped buffer draws 0.55 to 1.35 µA of leakage.
13. With the self-bias opened during the clear, sl starts from 0 V whenever en rises after a clear, and the synchroniser, clocked by n1, would open the gate two falling edges later, while the bias is still settling. The enable is held back by armed (Section 1.3). The first attempt used the clear's own 90 kΩ·rscale with 50 fF·cscale, and armed reached only 0.28 V in the 2.6 ns for which the previous testbench held en high at tt, so no pulse passed. 60 kΩ·rscale gave 2.9 ns from en to the first pulse at tt and 4.5 ns at ss, which left three pulses in the testbench's second window at ss. 40 kΩ·rscale gives 2.4 ns at tt, and the first pulse is then within 1.1 ps of the settled width. The testbench's schedule was lengthened to 19 ns for the delay.
14. With 18 PMOS and 16 NMOS fins, the input stage as built here gave the buffer bench's lowest seed 47.08 % at ss (buf_s26), 0.08 % inside the limit, and 51.93 % at ff, because the nominal duty moves from 49.29 % at ss to 50.97 % at ff. Taking the self-bias from h instead of n1, so that it also sees the gate and the first driver, moved the outbuf testbench's duty by less than 0.1 % at every corner and was not kept. The stage went to 16 PMOS and 17 NMOS fins, which moves every corner up by about half a percent (Section 4.4).
15. With the ring's stacks and outbuf's input inverters both written with `m=`, the ring bench's second transient at ss (0.665 V, -40 °C) found no operating point. gmin and source stepping failed, and the transient operating point stopped with a time step too small at nodes of the synchroniser flip-flop xsync2. The first transient's figures agreed with the repeated netlists to 5 digits. With either block merged alone the operating point solved (fmax_cold_ghz 4.47648 with the ring merged, 4.47646 with outbuf merged, hand runs of the signoff deck at ss, schematic, 22 December 2026). outbuf keeps its repeated inverters. The operating point at this crossing depends on the form of the netlist, so another change in the deck can break it again.
