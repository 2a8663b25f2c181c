# Dividers and output buffer

## 1. Design

The ring node osc drives two blocks: div2, a true single-phase clock (TSPC) divide-by-2, and outbuf, the driver of the 150 fF clock spine. div2 clocks divcnt, a counter of kit cells that divides by M = m + 1 and returns fb to the PFD and the BBPD, so the loop divides the ring by N = 2M.

### 1.1 div2

The divider is the nine-transistor TSPC flip-flop with its inverted output z fed back to its input, so z toggles on every rising clock edge. A two-inverter buffer squares the ring's edges up before the four clocked gates, because a slow edge lets the clocked devices of one stage conduct together and z then toggles twice a cycle. The buffer also sets the load on the ring node, which is one pair of single-fin devices. z is dynamic while the clock is low and is read by a single-fin inverter. q is driven by four fins for the eight flip-flop clock pins of divcnt, and qb is taken from q through a small inverter, so it lags q by one gate.

### 1.2 divcnt

The counter counts down from m to 0 and reloads m at count 0 (terminal count). The modulus register mm is loaded at the same edge, so a change of m only takes effect when the current cycle ends, and no cycle is shorter or longer than the old or the new modulus. The output flip-flop (Xrise) is set for the first floor(M/2) counts after the load, decoded from the count and mm. For odd M a flip-flop on the falling clock edge (Xfall) copies it half a clock later, and the NAND of the two inverted outputs holds fb high for exactly M/2 clocks. fb rises only through Xrise and the NAND, one clock after the load, so its rising edge has a fixed delay from the rising edge of q. Every fb period, counted from a rising edge, therefore runs at one modulus.

The modulus inputs are sampled at the load edge, one q period before fb rises. In lock the logic changes m just after the reference edge, which is also the fb rising edge, so m is settled at least M - 2 q periods before the next load. A change that meets the load edge can load a mix of old and new bits for one cycle, after which the next load takes the settled value. The counter cannot lock up, because it always reaches 0.

### 1.3 outbuf

The input stage is 16 single-fin inverters in parallel, written as separate devices, so that the threshold mismatch of 20 mV a device averages to 5 mV. Its output n1 clocks two synchronizer flip-flops on the falling edge of in, and the second one drives gaten, which is low while enabled. A NOR of n1 and gaten gives in AND enable, and two inverters of 28 and 96 to 106 fins drive the spine. Because gaten only changes just after in falls, and n1 holds the NOR output low until in rises, the gate is opened and closed only while in is low. The first pulse after en rises and the last pulse before out stops are therefore full width. The first pulse on out follows en by two to three ring cycles, and out stops one to two ring cycles after en falls.

The pull-up of the last stage is 106 fins against 96 for the pull-down, which levels the rise and fall delays of the chain over the corners.

A self-biased input stage was built and measured (commit 539e2ea), and it is not in the netlist. Its input sl was coupled to in through 10 fF·cscale, and 100 kΩ·rscale returned n1 to sl, so that the mean of sl equals the mean of n1 and the stage slices in near its own mean. The ring's edges fill about 80 % of its period at 4 GHz (10 to 90 % in 80 ps rising and 75 ps falling), so this slice removes most of the ring node's duty error under mismatch. Two of its 16 PMOS devices had 2 fins (18 PMOS fins against 16 NMOS fins). It met the duty row at tt, ss and ff (Section 4.4), but the ring testbench's operating point failed with it (Section 7, item 11), so it was taken out again.

The synchroniser flip-flops (DFFASRHQNx1) are cleared while en is low, the first one by its set and the second by its reset, both from clrn. clrn falls only once en is low and the node held has fallen. held is charged within a gate delay by a PMOS while en is high, and after en falls it discharges through 90 kΩ·rscale into 50 fF·cscale, crossing the inverter's threshold 2.3 to 5.2 ns later (over the corners and crossings, Sections 4.3 and 5). By then the synchroniser has closed the gate on its own, two falling edges of in at most (0.5 ns at 4 GHz, 2.2 ns at the ring's lowest frequency of 0.91 GHz), so the clear never meets an edge of in and never cuts a pulse. At power-up held starts at 0 V, so the flops are cleared as the supply rises and no ring pulse reaches out while en is low. A clear from en gated by in being low was tried first and cut a pulse (Section 7).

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
| outbuf | en | in | enable, asserted high, retimed to in |
| outbuf | in | in | ring node osc |
| outbuf | out | out | clock spine, 150 fF |

## 3. Devices

The device counts are listed below.

| Block | Transistors | Kit cells |
|---|---|---|
| div2 | 19 | none |
| divcnt | 312 (in kit cells) | 29: 7 DFFHQNx1, 1 DFFLQNx1, 6 AOI22xp5, 3 AO21x1, 1 AND3x1, 1 NAND3xp33, 1 XOR2xp5, 1 NOR2xp33, 1 NAND2x1, 7 INVx1 |
| outbuf | 42, plus 74 in kit cells, one resistor and one capacitor | 5: 2 DFFASRHQNx1, 2 INVx1, 1 NAND2xp5 |

The clear of outbuf's synchroniser added 26 transistors (40 and 50 in kit cells before): the two flip-flops became DFFASRHQNx1 (9 more each), and the clear adds two transistors, an INVx1 and a NAND2xp5. The self-biased input stage of commit 539e2ea added one resistor and one capacitor and no transistor. div2 and divcnt are unchanged in this round. No device in the three blocks is longer than 20 nm.

## 4. Results

### 4.1 Testbenches

The div testbench drives the ring node through a kit inverter from a pulse source with 20 ps edges. The node also carries the real outbuf with en high into 150 fF. The m bits come from kit inverters, fb is loaded by two flip-flop clock pins and 1 fF for the BBPD, and every port carries 1 fF of wire. The runs start from zero node voltages (uic). At 4 GHz the modulus steps through M = 5, 8, 6, 4 and 7 at fractional clock counts, and each figure is taken over the second full fb period after a change, which always runs at the new modulus. The top speed is tested with M = 5 at 5.0, 7.0 and 9.3 GHz, about 10 % above the highest frequency of the second-cut ring at ss, tt and ff (4.34, 6.12 and 8.37 GHz with the DAC at full scale, ring note, Section 4), and a speed is run only when every lower one divided right. Both dividers are checked at 0.8 GHz with M = 5, below the ring's lowest frequency (0.91 GHz at ss), where div2's dynamic nodes leak longest. Every run steps by 2 ps (Section 7, item 4), which is 50 steps a cycle at 10 GHz. The input capacitance is the charge through the clk pin over one fb period, divided by twice the swing and the number of edges.

The outbuf testbench drives in at 4 GHz through a kit inverter, with div2 as the other load on the node. Both supplies rise from 0 V over 0.3 ns with the clock running and en low, as at a power-up with the ring started, and en is then toggled at four unrelated phases. One rising edge of en lands where the first synchronizer flop samples. min_pulse_ps is the narrowest high or low pulse of every pulse on out, the first one after power-up included, and idle_max_mv is the highest level of out where it must be idle, the power-up included (power_up_max_mv). clear_ns is the time from the last fall of en to the fall of clrn. The source pulse is trimmed by 2.1 ps so that in has a 50 % duty at tt. in_duty_pct shows the input at every corner.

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

The top speed was run on the present testbench on 21 December 2026 (schematic), at ff as part of the whole testbench above and at tt, ss and two crossings of ff as its top-speed part alone. That part is the testbench's own text without the 4 GHz and 0.8 GHz runs, written to a run folder and run with `nukmeasure.spicerun` at the corner, because the whole testbench costs 12 to 15 CPU minutes a corner. The crossings take `--param vdd=0.665` or `--param rscale=1.2 --param cscale=1.2`, and (b) has the header's `.temp` set to 125 as in Section 5. The target of each corner is about 10 % above the ring's highest frequency there. At the crossing (b) the ring reaches 8.20 GHz (ring note, Section 8), and 9.3 GHz at ff is also 5 % above the 8.84 GHz of the ring with the first cut's DAC. The results are listed below. The fb duty is that of the second full fb period at M = 5.

| Corner | Target | fb duty at 5.0, 7.0 and 9.3 GHz (%) | fmax_ok_ghz | CPU time | Result |
|---|---|---|---|---|---|
| ff | 9.3 GHz | 49.36, 49.10, 48.80 | 9.3 | 734 s (whole testbench) | met |
| tt | 7.0 GHz | 49.00, 48.61, 48.10 | 9.3 | 190 s | met |
| ss | 5.0 GHz | 48.40, 47.72, 67.01 (9.3 GHz not right) | 7 | 206 s | met |
| ff, 0.665 V, 125 °C (b) | 9.3 GHz | 49.03, 48.64, 48.16 | 9.3 | 249 s | met |
| ff, rscale = cscale = 1.2 (c) | 9.3 GHz | 49.36, 49.10, 48.80 | 9.3 | 215 s | met |

The crossing (c) gives the figures of ff itself, because div2 and divcnt hold no resistor or capacitor that rscale or cscale scales. At ss the 9.3 GHz run does not divide right, and 7 GHz is 61 % above the ring's 4.34 GHz there. Every speed at ff and tt divided right, so no higher speed was tested there and the margin beyond 9.3 GHz is not known. The ring reaches 6.76 GHz at ss, 0.70 V and 125 °C with rscale = cscale = 0.8 (ring note, Section 8), and the top-speed part run at that crossing (`--corner ss --param vdd=0.70 --param rscale=0.8 --param cscale=0.8`, 179 s) divided right at 5.0 and 7.0 GHz (fb duty 48.52 and 47.89 %) and not at 9.3 GHz. 7 GHz is only 3.6 % above the ring there, and no speed between 7.0 and 9.3 GHz was tested.

### 4.3 Output buffer

The figures of the outbuf testbench at each corner are listed below, from `build/venv/bin/python -m nukmeasure.spicerun benches/outbuf.sp --corner CORNER` on the self-biased input stage of commit 539e2ea (schematic, 21 December 2026), with the plain input stage that the netlist holds in parentheses.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_pct | 50.24 (50.27) | 49.18 (48.85) | 50.82 (50.98) |
| in_duty_pct | 49.87 (49.97) | 49.16 (49.35) | 50.26 (50.32) |
| min_pulse_ps | 124.3 (124.3) | 122.9 (122.1) | 122.9 (122.6) |
| pulses on out | 15 (15) | 15 (15) | 15 (15) |
| idle_max_mv, the power-up included | 9.6 (8.8) | 11.4 (11.0) | 8.6 (7.3) |
| clear_ns, last fall of en to the clear | 3.57 (3.56) | 4.93 (4.93) | 2.35 (2.35) |
| power_uw (150 fF included) | 360.9 (359.6) | 325.8 (323.0) | 407.4 (404.4) |
| delay_ps, rising | 33.2 (35.0) | 46.7 (49.1) | 24.1 (25.8) |
| fall_delay_ps | 34.2 (35.8) | 46.8 (47.8) | 25.5 (27.5) |
| rise_ps, 20 to 80 % | 22.4 (22.4) | 33.9 (33.9) | 15.3 (15.3) |
| cin_ff | 2.49 (1.98) | 2.20 (1.71) | 2.81 (2.34) |
| CPU time of the testbench | 32 s | 32 s | 31 s |

With the self-biased stage the enable stays glitch-free and the power-up stays clear: the pulse count, the narrowest pulse and the idle levels are those of the plain stage within 1.3 mV and 0.8 ps. This testbench's 50 % input leaves little for the self-bias to correct, and its duty reading starts 2.7 ns after the supply ramp, where the bias may not have fully settled. cin_ff is the charge through the pin over the edges and now includes the current that charges Cself.

The idle level at power-up is the supply's own ramp seen through the off driver (under 2 % of vdd), and no pulse reaches out until en rises. The first cut's outbuf on the same testbench at tt passed one full pulse at power-up with en low (power_up_max_mv 706.5, one pulse more than the cleared outbuf on the same schedule); its other figures were the same to within 0.1 % (duty 50.27 %, min_pulse_ps 124.3, 358.6 µW). The chain moves the duty by +0.31 % at tt, -0.50 % at ss and +0.65 % at ff. Mismatch on the ring and outbuf together is measured by the buffer bench (buffer bench note).

### 4.4 Duty under mismatch and at low frequency

The self-biased input stage of commit 539e2ea was made for the duty row under mismatch, which the buffer bench measures with the ring (buffer bench note, Section 2). With the plain stage the bench gave a standard deviation of 2.08 % at tt on the ring's second cut. With the self-biased stage every one of 30 seeds lies within 47 to 53 % at tt, ss and ff (standard deviations 0.73, 0.96 and 0.68 %, worst seeds 51.78, 47.45 and 52.55 %), while the ring node itself still spreads by 1.8 to 2.2 %. The stage adds no transistor.

The coupling was checked at low clock frequencies by hand runs of outbuf alone (schematic, 21 December 2026), driven by a kit inverter into 30 fF so that its edges are as slow as the ring's, with en high, div2 on the node and 150 fF on out, 14 ns from a supply ramp, with rscale = cscale = 0.8, the shortest time constant. The results are listed below, from 6 ns on.

| Corner, clock | Duty at in | Duty at n1 | Duty at out | Swing of sl | Pulses |
|---|---|---|---|---|---|
| tt, 2 GHz | 41.07 % | 50.21 % | 49.69 % | 0.20 to 0.52 V | one a cycle |
| tt, 1 GHz | 47.59 % | 49.93 % | 50.02 % | 0.13 to 0.56 V | one a cycle |
| ss, 0.9 GHz | 42.08 % | 50.10 % | 49.32 % | 0.17 to 0.49 V | one a cycle |

No pulse was cut or doubled, and out stays within 0.7 % of 50 % from an input of 41 to 48 %. These runs were made with 24 PMOS fins in the stage, before its change to 18 fins, which moves the duty by about half a percent but not the swing of sl. The coupling's time constant, about 1.2 ns at tt, must stay long against the ring's longest half period, because sl relaxes towards the threshold while in holds its level.

## 5. Integration

The ring node carries the input capacitance of div2 and outbuf together, 2.2 fF at tt (0.19 fF and 1.98 fF), besides the 1 fF of wire. div2 divides correctly with ring edges of 150 ps (30 to 70 %) at ss and 1.5 GHz and with a swing of 0.09 to 0.46 V at tt and 4 GHz, checked on div2 alone during design.

The operating point of the kit flip-flops together with the floating TSPC nodes fails in the first Newton iteration with KLU. The outbuf testbench solves it with `.option rshunt=1e9`, which adds 0.7 nA a node and does not disturb the dynamic nodes at 1.5 GHz. The div testbench starts from zero node voltages (uic) instead, because the operating point with gmin stepping costs as much as 10 ns of transient.

The synchroniser is cleared at power-up while en is low (Section 1.3). An outbuf whose in stops high while enabled holds out high until the clear, 2.3 to 5.2 ns after en falls, because a glitch-free gate cannot end a pulse that is in progress. en should therefore fall at least three ring cycles before the ring is stopped.

## 5. Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow: ss at 0.665 V and -40 °C (a), ff at 0.665 V and 125 °C (b), ss with rscale = cscale = 0.8 (c, ss) and ff with rscale = cscale = 1.2 (c, ff), each at the corner's own supply and temperature unless named. The div testbench serves div2 and divcnt together. The runs were made by hand on 21 December 2026 (schematic) as `build/venv/bin/python -m nukmeasure.spicerun benches/BENCH.sp --corner CORNER --param vdd=0.665` (or `--param rscale=0.8 --param cscale=0.8`), with the header's `.temp` line set to the crossing's temperature, because the runner takes the temperature from the corner. The results are listed below. The outbuf testbench's targets are the first cut's (duty 50 ± 1.5 % from a 50 % input, no pulse shorter than 110 ps, idle below 70 mV).

| Block | Bench | Crossing | Figure | Limit or design target | Result |
|---|---|---|---|---|---|
| outbuf | outbuf.sp | a | duty 50.17 %, min_pulse 124.6 ps, idle and power-up 7.1 mV, clear 5.16 ns | design targets | met |
| outbuf | outbuf.sp | b | duty 50.30 %, min_pulse 124.2 ps, idle and power-up 11.1 mV, clear 2.32 ns | design targets | met |
| outbuf | outbuf.sp | c, ss | duty 48.85 %, min_pulse 122.1 ps, idle and power-up 11.0 mV, clear 2.37 ns | design targets | met |
| outbuf | outbuf.sp | c, ff | duty 50.98 %, min_pulse 122.6 ps, idle and power-up 7.3 mV, clear 5.04 ns | design targets | met |
| div2, divcnt | div.sp | a | every M right at 4 GHz (fb duty 49.05 to 49.85 %), top speed 8 GHz, right at 0.8 GHz | divide right from below the ring's lowest to above its highest frequency | met |
| div2, divcnt | div.sp | b | every M right at 4 GHz (fb duty 49.22 to 49.85 %), top speed 8 GHz, right at 0.8 GHz | as above | met |
| div2, divcnt | div.sp | c, ss | every M right at 4 GHz (fb duty 48.72 to 49.74 %), top speed 7 GHz, right at 0.8 GHz | as above | met |
| div2, divcnt | div.sp | c, ff | every M right at 4 GHz (fb duty 49.48 to 49.92 %), top speed 8 GHz, right at 0.8 GHz | as above | met |

The div rows come from the testbench of commit ede9528, whose top speed was tested up to 8 GHz. The top speed of the present testbench at b and at c, ff is listed in Section 4.2.1. An outbuf run took 32 to 34 s of CPU and a div run 763 to 797 s. The first outbuf run at b, on the 16 ns schedule, aborted at 14.6 ns with a time step too small in the kit inverter that drives the clock (Section 7, item 8).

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
12. The ring testbench (`benches/ring.sp`) failed at tt with the self-biased stage ("Transient op failed, timestep too small", trouble with node xbias.pdb), where the same testbench on the plain stage solves its operating point. At DC the self-bias holds sl and n1 at the stage's threshold (0.342 V at tt with in low), which leaves the synchroniser's clock at mid-supply, and it draws 93 µA at tt (78 µA at ss, 130 µA at ff) while the ring is stopped. The cause of the failed operating point was not found, so the netlist went back to the plain stage.
