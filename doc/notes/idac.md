# idac: integral DAC with a fine segment

## 1. Design

The DAC sinks its current from the ring's summing node. It has an 11-bit binary part (code10 to code0) in three segments and a fine segment of eight equal units (fine7 to fine0), each of one bit-0 weight. The fine segment is thermometer coded: unit k conducts while fine[k] is high, and the logic drives fine[k] high for k below its count (0 to 8). The DAC's nominal value is code + count. In lock the delta-sigma moves only the count, so every step that it dithers across is one unit. The coarse code changes in acquisition and when the logic re-centres the count, and the binary part's error at a carry then appears once per re-centre, not in the dither.

A reference of two stacks on nring (24 µA at tt, the ring's base units) feeds a PMOS diode of four stacks. Three PMOS mirrors of four stacks each give 24 µA at tt to the three segment diodes. The segments are listed below, with currents at tt.

| Bits | Segment | Units per bit (MSB first) | Unit | Diode |
|---|---|---|---|---|
| code10..code7 | upper | 8, 4, 2, 1 | 2.0 µA, about 125 LSB | 6 stacks × 2 fins |
| code6..code3 | middle | 8, 4, 2, 1 | 0.125 µA, about 7.8 LSB | 2 stacks × 96 fins |
| code2..code0 | lower | 4, 2, 1 | 1 LSB | 8 stacks × 188 fins |
| fine7..fine0 | fine | 1 each | 1 LSB | lower diode |

Every device is 20 nm long. A 40 nm device of the first cut became a series stack of two 20 nm gates on one gate net, and a group of two first-cut units became one stack of two fins, so every group of binary units keeps the first cut's number of gates and therefore its mismatch. The PMOS mirrors run at 6 µA a fin (four times the first cut's density), which lowers their gm/Id and their share of the DAC's gain error. The segment diodes have 8 % fewer fins than the first cut's, so that full scale stays near 2.5 of the ring's 12 µA units on the new nring (29.7 µA at tt).

A fine unit is two parallel branches of four 20 nm gates (nfin = 1) on the lower segment's gate nlo. Its current is therefore close to that of bit 0 (one stack of two gates), and its offset is the mean of eight gates. The units run deep in weak inversion. In a hand run of single 20 nm stacks at tt and 25 °C, gm/Id was about 35 V⁻¹ and 20 mV of delvtrand on one gate moved its current by about 60 % (σ of ln I over 60 draws), so only the number of gates averages the mismatch. The lower diode's offset scales all eight units together, so that diode has eight stacks (16 gates) where the first cut had four devices. The fine switches and the switches of code6 to code0 are single rvt gates of one fin. In a hand run of single switches at 125 °C with 0.4 V across them, such a switch leaked 0.27 nA at ss and 0.64 nA at ff (0.02 to 0.03 LSB), against 0.12 and 0.28 nA for a stack of two. A switch sits in triode, so it needs no length for output resistance or flicker noise. The upper switches are lvt, sized for their drop at the bit current, and are unchanged.

The device counts are listed below.

| | First cut | Second cut |
|---|---|---|
| Transistors | 95 (91 at 40 nm, 4 at 20 nm) | 191 (all 20 nm) |
| Reference and segment diodes and mirrors | 47 | 68 |
| Binary units | 37 | 40 |
| Binary switches | 11 | 11 |
| Fine units and switches | 0 | 72 |
| Wire loads | 15 | 23 |

The fine segment adds 72 devices and the stacks and larger diodes 24, so every transistor loop run carries 96 more BSIM-CMG instances.

## 2. Ports

The ports are listed below in the order of the subcircuit.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.70 V |
| nring | in | ring bias gate, two stacks of 20 nm gates (nfin = 1), gates only |
| code10..code0 | in | coarse code, a 1 adds the bit's weight |
| fine7..fine0 | in | fine count, thermometer coded, fine[k] high turns unit k on |
| iout | out | current sunk from the ring's summing node |

## 3. Steps under mismatch

The DAC testbench (Section 6) gives the figures below at the signoff corners, from runs of commit 5942f05 on the schematic on 2026-12-21 (tt by `signoff sim signoff/nukcoreclock.toml dac --corner tt`, ss and ff by `benches/dac.py --corner ss` and `--corner ff`), with the summing node held at vdd - 0.3 V. `lsb_na` is the nominal bit-0 weight, and every step is measured against it. `fine_step_error_worst_lsb` is the largest |step - 1 LSB| over the eight unit steps at codes 3, 1020, 1350 and 2039 and over 30 named seeds, and the project's row `dac_fine_step` holds it to at most 2 LSB.

| Figure | tt | ss | ff |
|---|---|---|---|
| lsb_na | 16.72 | 13.15 | 21.80 |
| fine_unit_ratio (fine unit / bit 0, nominal) | 0.939 | 0.957 | 0.919 |
| mean_lsb_ratio (full-scale step / bit 0, nominal) | 0.869 | 0.826 | 0.876 |
| full_scale_ua (code 2039, count 8) | 29.75 | 22.25 | 39.08 |
| zero_code_lsb (current at code 0, count 0) | 0.059 | 1.436 | 0.004 |
| nominal_fine_step_error_lsb | 0.073 | 0.046 | 0.084 |
| fine_step_error_worst_lsb (30 seeds) | 0.772 | 0.642 | 1.088 |
| recentre_error_worst_lsb (30 seeds) | 460 | 372 | 522 |
| CPU time | 43 s | 40 s | 48 s |

The same netlist under the present bench (Section 6), which measures every bit and unit of each copy, gave the same fine-step figures to 0.001 LSB (`signoff sim signoff/nukcoreclock.toml dac --corner tt,ss,ff`, 22 December 2026, schematic, 78 to 80 s of CPU a corner). Its re-centre error at every carry is listed below as the nominal DAC's and the worst seed's, in LSB. A carry into bit k is a re-centre whose highest changing coarse bit is k.

| Carry into bit | tt nominal | tt worst seed | ss nominal | ss worst seed | ff nominal | ff worst seed |
|---|---|---|---|---|---|---|
| 0 | 0.00 | -1.06 | 0.00 | -0.74 | 0.00 | -1.42 |
| 1 | -0.12 | -3.13 | -0.11 | -2.25 | -0.16 | -4.32 |
| 2 | +0.24 | -7.58 | -0.25 | -5.19 | +0.32 | -11.0 |
| 3 | +0.27 | +13.7 | -0.64 | +9.03 | +0.15 | +18.2 |
| 4 | +0.30 | +32.1 | -0.64 | +22.9 | +0.19 | +40.7 |
| 5 | +0.39 | +38.7 | -0.69 | +27.5 | +0.32 | +51.6 |
| 6 | +0.69 | -46.3 | -0.91 | -34.9 | +0.66 | -61.3 |
| 7 | +8.07 | +106 | -10.7 | +79.1 | +7.36 | +131 |
| 8 | +9.30 | -167 | -11.7 | -130 | +8.64 | -203 |
| 9 | +9.30 | -303 | -11.7 | -241 | +8.64 | -357 |
| 10 | +9.30 | -460 | -11.7 | -372 | +8.64 | -522 |

The weights add up to every measured point within 0.007 LSB, so the lines above follow from the measured points. The middle segment's carries reach 35 to 61 LSB and the upper segment's 79 to 522 LSB in the worst seed, and the nominal DAC steps 8 to 12 LSB at every upper carry because its upper units are about 125 LSB. The model bench puts the worst seed's weights into the model and runs the locks beside each upper carry (model bench note), where the loop loses lock at every upper carry.

At tt and at 125 °C the worst step is a small unit (0.23 LSB at tt), and at -40 °C a large one (2.09 LSB at ff). The spread is widest when cold, because gm/Id rises as kT/q falls. With the summing node fixed, the steps at the four codes differ by less than 0.01 LSB for every seed, so the coarse code does not move them. The current at code 0 at 125 °C is the leakage of the upper lvt switches, which are unchanged from the first cut. It is a fixed offset that the loop absorbs.

The re-centre error is the distance from 1 LSB of the step at a re-centre (code ±5 with the count back at 4), at codes 1020 and 1350, of which 1020 + 5 crosses the major carry. It is the binary part's carry error, several hundred LSB in the worst seeds, and it is printed for the logic and the loop without a limit. A re-centre across such a carry therefore moves the ring by up to that step once.

The first cut's lock steps were the binary part's own steps. A hand run at tt on the first cut's idac (commit 96431f9) with the second cut's bias, made with this testbench's deck functions and the same 30 seed names, measured the step c to c + 1 at each of the 43 carries into code3 and above between 1000 and 1350. The largest |step - 1 LSB| was 9.4 LSB nominally (at 1279 to 1280) and 250 LSB over the seeds, with a median of 147 LSB over the seeds' worst carries. The figures before and after at tt are listed below. Both cuts were run on the second cut's bias, which gives the first cut's 40 nm reference devices more current than its own bias did.

| Figure at tt | First cut (hand run) | Second cut (DAC testbench) |
|---|---|---|
| steps used in lock | binary steps, 43 carries from 1000 to 1350 | 8 fine units at 4 coarse codes |
| worst step error, nominal | 9.4 LSB | 0.073 LSB |
| worst step error, 30 seeds | 250 LSB | 0.772 LSB |
| LSB | 23.8 nA | 16.7 nA |
| transistors | 95 | 191 |

## 4. Crossings

The DAC testbench was run once at each crossing that the specification's ranges allow, by hand with `benches/dac.py` on commit 5942f05 on 2026-12-21 (schematic). The target is the project's row, at most 2 LSB.

| Block | Bench | Crossing | Figure | Limit | Result | Run |
|---|---|---|---|---|---|---|
| idac | dac | ss, 0.665 V, -40 °C | fine_step_error_worst_lsb | 2 LSB | met, 1.143 LSB (LSB 11.96 nA), 52 s of CPU | `benches/dac.py --corner ss --temp -40` |
| idac | dac | ff, 0.665 V, 125 °C | fine_step_error_worst_lsb | 2 LSB | met, 0.648 LSB (LSB 21.11 nA), 46 s of CPU | `benches/dac.py --corner ff --vdd 0.665 --temp 125` |
| idac | dac | ss, rscale = cscale = 0.8, 0.70 V, 125 °C | fine_step_error_worst_lsb | 2 LSB | met, 0.642 LSB (LSB 16.04 nA), 40 s of CPU | `benches/dac.py --corner ss --vdd 0.7 --param rscale=0.8 --param cscale=0.8` |
| idac | dac | ff, rscale = cscale = 1.2, 0.70 V, -40 °C | fine_step_error_worst_lsb | 2 LSB | met, 1.111 LSB (LSB 14.38 nA), 45 s of CPU | `benches/dac.py --corner ff --vdd 0.7 --param rscale=1.2 --param cscale=1.2` |

The two cold crossings give the largest errors, as ff does at -40 °C, and both keep at least 0.85 LSB of margin. The crossings at 125 °C carry 1.2 to 2.1 LSB of current at code 0 (zero_code_lsb) from the upper switches' leakage, with no effect on the steps.

## 5. Requirements on the rest of the design

- The logic drives fine[k] high for k below the count, holds the count at 4 outside lock and re-centres by ±5 on the coarse code when the count would leave 0 to 8, so that code + count is kept.
- The fine unit is 0.92 to 0.96 of bit 0 nominally, so a re-centre of the nominal DAC steps about 4 × (1 - 0.94) = 0.25 LSB off, before the binary part's own carry error.
- nring must be the ring's interface of 12 µA at tt on a stack of two 20 nm gates (nfin = 1). The DAC's full scale follows it.

## 6. Testbench

`benches/dac.py` is a command bench (`cell = ["bias", "idac"]`). It builds one deck for the nominal DAC with the bias, and one deck for each of 30 named seeds (`dac_s00` to `dac_s29`). A seed's deck holds a copy of idac in which every transistor carries its own delvtrand, drawn with 20 mV sigma from a generator seeded by the seed's name, and takes nring from a fixed source at the nominal deck's nring, since the bias carries no mismatch and nring feeds gates only. iout sinks into a source at vdd - 0.3 V, the ring's summing node near 4.0 GHz (0.38 to 0.44 V over the bands at tt in the first cut). A transistor with `m=N` becomes N instances, each with its own offset. One DC sweep of a point index visits the points (code, count): counts 0 to 8 at code 1020, count 4 at 1015 and 1025, code 2039 at count 8, and the weight points (all off, each bit alone, counts 1 to 8 at code 0). Each code and count line ramps over forty sweep sub-steps before its point, and only the whole-index rows are read. The run fails on any ngspice error, a missing table, a row that does not parse, a value that is not a number, or a point that is missing or repeated, and exits with one line on a corner it does not know.

From the weight points every copy gets an offset, eleven bit weights and eight unit weights in the nominal LSB. Every re-centre that the segment logic can make, at every coarse code, follows from them, and the bench prints the worst per carry bit, nominal and over the seeds, and `recentre_error_worst_lsb`. The weights are checked against every measured point (`superposition_miss_lsb`), and above 0.1 LSB the carry lines are printed as estimates only. `recentre_measured_worst_lsb` comes from the measured re-centres at 1020 alone. `fine_step_error_worst_lsb`, the figure of the row `dac_fine_step`, is the largest |step - 1 LSB| of the unit steps at codes 0 and 1020 over the 30 seeds. `seed_weights(header_text, netlist_path, vdd, folder, seeds)` in the same script gives the weights of named seeds to the model bench, with one DC run a copy. The measurement code is `nukmeasure/dacsteps.py`, with known-answer tests in `tests/test_dacsteps.py` and `tests/test_dacweights.py`.

A corner takes 78 to 80 s of CPU and about the same wall time on one thread. The bench's time-out is 10 minutes.

## 7. Design failures met

1. The first fine segment (units of 2 × 4 gates on the first cut's lower gate, four 40 nm diode devices) gave a worst step error of 1.54 LSB at tt over the 30 seeds. Most of it was common to the eight units of a seed (σ of ln of their mean 0.45), from the lower diode of four devices in weak inversion and the PMOS mirrors at 1.25 µA a fin. Fix: a lower diode of eight stacks and PMOS mirrors at four times the density, which brought the common part to 0.18 at tt (0.24 at ff), against 0.29 for the spread of the units within a seed.
2. The stacked DAC on the second cut's bias came out with an LSB of 15.4 nA and a full scale of 2.3 ring units at tt, because nring now carries 12 µA a stack and the stacks have less drain-voltage gain than the 40 nm devices. Fix: segment diodes of 8 % fewer fins, for 2.48 ring units.
3. Operating points of the DAC took 150 to 250 Newton iterations each, with gmin stepping after every code step, and one deck of 31 copies took 596 s at tt. A gate that steps by a whole supply in one DC point does not converge from the previous solution with these models. Fix: one deck a copy, and code lines that ramp over ten sweep sub-steps, 42 s at tt with the same figures to 0.001 LSB.
4. Mismatched series stacks carry less current on average than the nominal stack, because the weakest gate sets the current. The seeds' units sit 11 to 22 % below the nominal unit on average, so that small units set the worst error at tt and at 125 °C.
5. The binary part's carries under mismatch swing the locked loop (Section 3). Not mended in the netlist, see Section 8.

## 8. Carry errors: attempts

The upper and middle segments run in weak inversion (gm/Id near 35 V⁻¹), where 20 mV on an instance moves it by about 60 %, and the kit gives every instance its own offset whatever its fins. More instances alone cannot close the gap, since the offset of a unit falls only with the square root of its instances. In hand runs of a single unit stack of two 20 nm gates (nfin = 1, 2 µA, drain at 0.33 V, 20 mV on one gate at a time, summed over the gates), the current moved by 22 % (σ) at tt, and by 4.7 % with 0.2 V across a source resistor (6.1 % with 0.15 V, 2.7 % for a stack of four gates with 0.2 V, whose output falls 3 to 7 % short at ss). A re-centre's error is a frequency step that the loop passes to clk_out at once and then integrates away. The aim is every re-centre well within the 64 LSB of integrated step at which the integral path's gear reaches four LSB a cycle, where the logic flags a loss of lock, and within the 1 % that a clk_out period may deviate (about 100 LSB at tt and 77 LSB at ff), at the worst of the 30 seeds.

Attempt 1 replaced the binary part by an R-2R ladder of 2 MΩ and 1 MΩ (`{..*rscale}`) driven from a reference of 0.18 V, with a two-stage amplifier that copies the ladder's output onto a source resistor under an output device, so that every step is a resistor ratio and a transistor offset moves only the gain or the offset common to every code (commit 29c8de6, whose note gives the design). On the schematic its measured re-centres stayed within 5.0, 4.8 and 5.2 LSB at tt, ss and ff (ff over 28 seeds), against 460, 372 and 522 LSB. It is not in the netlist, for the reasons below.

| Problem | Figure |
|---|---|
| DAC bench at ff | dac_s28 lost convergence between codes 1015 and 1025, so the bench fails |
| CPU of the DAC bench | 328 to 535 s a corner against 78 to 80 s, and 347 s for the model bench's 31 copies against 25 s |
| bit weights against the measured points | off by 3.2, 52.9 and 1.4 LSB at tt, ss and ff, so the model's weights misstate dac_s19 at ss |
| gain over the seeds | 0.72 to 1.19 of nominal, which moves the integral path's gain with the seed |
| current at code 0 | 3.0, 2.2 and 3.9 µA, added so that the amplifier regulates in seeds with a negative offset |
| fine_step_error_worst_lsb | 1.46, 1.41 and 1.72 LSB, against 0.77, 0.64 and 1.09 |
| settling after a carry at 1024 | within one code after about 10 ns, against 0.1 ns |

Each of these needs work before the ladder can go into the loop, and the ring, model, loop presets and stand-in fits would then move with the new DAC (a preset code of 715 becomes 513 at tt).

Attempt 2 put every unit, bit and segment diode of the second cut on its own source resistor of about 0.2 V at tt (`{100k*rscale}` for a 2 µA upper unit, scaled by the units of each bit and diode, 1.6 MΩ for a middle unit and 12 MΩ for a lower or fine unit), and made each fine unit one stack of two gates on 12 MΩ. The binary grouping stayed, with the stacks of two fins that stand for two units. It was run on 22 December 2026 in a copy of commit 57bce6b with the DAC bench and the model bench (schematic DAC, model loop) at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| recentre_error_worst_lsb (carry into bit 10) | 115.1 | 108.5 | 121.9 |
| carry into bit 7, 8, 9, worst seed | 23.9, 42.6, 62.2 | 27.1, 46.2, 68.7 | 21.0, 39.9, 57.0 |
| carry into bit 6, worst seed | 7.0 | 7.3 | 6.9 |
| fine_step_error_worst_lsb | 0.287 | 0.256 | 0.330 |
| full_scale_ua (second cut) | 26.48 (29.75) | 19.44 (22.25) | 35.41 (39.08) |
| carry_lock_losses (model bench) | 2 | 2 | 4 |
| carry_period_excess_pct (model bench) | 1.49 | 1.46 | 28.79 |

The middle segment's carries fell from 35 to 61 LSB to about 7 LSB, and the upper ones by four times, but the carry into bit 10 still gave a clk_out period 1.5 % fast in the lock beside code 1024, and a 165 K ramp lost lock at every corner. The full scale fell 9 to 13 % because the segment diodes' gates rose by the resistor's drop and left the PMOS mirrors about 0.22 V at tt, where they gave 20 µA instead of 24 µA. The locks beside codes 512 and 1536 did not cross back within their 14 LSB of drift, so the model bench failed those two runs.

Attempt 3 made the upper four bits a thermometer segment of 15 equal degenerated units inside idac, with the ports unchanged, so that a carry into the upper code switches one unit and the lower bits. The decode was tried in two forms. With each unit's switch the NMOS network of the comparison (at most four in series, 49 switches), every operating point at a fixed code converged by hand, but the DAC bench's sweep failed at the step from code 1020 to 1024 at every corner ("timestep too small"). At tt it failed with all eight networks that mix series and parallel switches in place, and converged with the seven plain ones and any one or two of the mixed ones. With a static decoder of minimum gates (108 transistors) and one switch a unit, the operating point at code 1020 failed (NaN at every node with rvt gates, a singular matrix at the switches' internal nodes with lvt gates). Neither form reached a figure, so this attempt has none, and the decode was not taken into the logic, where it would change the ports of idac, the logic, the co-simulation and every ring deck.

Attempt 4 (commit ee1c482) kept the binary ports and attempt 2's resistors, and made every upper unit its own stack of two gates at nfin = 3 (bit 10 eight stacks, bit 9 four, bit 8 two, bit 7 one, one resistor a bit), with the upper diode at six stacks of nfin = 6, so that the 15 units draw their offsets independently and the upper gate sits about 40 mV lower. It was run the same way in a copy of commit 57bce6b.

| Figure | tt | ss | ff |
|---|---|---|---|
| recentre_error_worst_lsb (carry into bit 10) | 74.9 | 72.0 | 81.4 |
| carry into bit 7, 8, 9, worst seed | 32.7, 38.9, 54.5 | 30.8, 40.6, 51.1 | 35.2, 38.5, 58.7 |
| fine_step_error_worst_lsb | 0.292 | 0.264 | 0.330 |
| full_scale_ua (second cut) | 27.67 (29.75) | 20.68 (22.25) | 36.44 (39.08) |
| transistors | 157 (191) | | |
| carry_lock_losses (model bench) | 0 | 4 | no figure |
| carry_period_excess_pct (model bench) | 1.04 | 0.49 | no figure |

At tt no lock was lost and the worst period came 1.04 % fast beside code 1024, at ss the ramp down and the lock beside code 1024 each lost lock once, and the locks beside 512 and 1536 again did not cross back. At ff the model bench's ring characterisation at the high band failed its operating point ("timestep too small" at node xband3.n_m0_d) with this DAC, so ff has no figure. The carry into bit 7, one unit against the middle and lower segments, is 31 to 35 LSB in the worst seed, about twice a single unit's own offset, which puts the rest on the PMOS mirrors that set each segment's current (eight gates a segment at about 6 µA a fin). Attempt 4 is not in the netlist because it misses both rows at ss, has no figure at ff and moves the full scale by 7 %, which would move the loop presets and stand-in fits with it. The carry errors that remain come from the segment mirrors and from the binary grouping of the upper units, so the next step is a thermometer upper segment decoded in the logic, with segment mirrors on their own resistors, and the locks beside a carry drifting by the seed's carry error as well as the 14 LSB.

## 9. Not covered

- The summing node of the second-cut ring was not measured here. The testbench holds it at vdd - 0.3 V at every corner, and the steps do not depend on the coarse code at a fixed node voltage.
- The DAC's own supply sensitivity was measured once, by hand at ss and -40 °C with nring and iout held: full scale rose 4.2 % from 0.665 to 0.70 V, with pref (the reference stacks' drain) rising from 0.211 to 0.242 V. No row covers it.
- The charge that a fine switch injects into the summing node when the count changes was not simulated.
- The DAC was not run with the ring in this work. The ring testbenches instantiate the DAC and must drive fine7 to fine0 (count 4 outside lock).
