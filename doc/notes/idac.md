# idac: integral DAC with a fine segment

## 1. Design

The DAC sinks its current from the ring's summing node. It has an 11-bit binary part (code10 to code0) and a fine segment of eight equal units (fine7 to fine0). The fine segment is thermometer coded: unit k conducts while fine[k] is high, and the logic drives fine[k] high for k below its count (0 to 8). The DAC's nominal value is code + count. In lock the delta-sigma moves only the count, and the logic re-centres the count to 4 by moving the coarse code by about 5 whenever the modulator's code would leave it, so a re-centre can cross every binary carry of the lock range.

The binary part is an R-2R ladder with a voltage-to-current stage. A reference of two stacks on nring (24 µA at tt) feeds a PMOS diode of four stacks, and one mirror puts 12 µA into Rref (16.67 kΩ), so that vref sits near 0.18 V at tt. Nfollow repeats the gate-source drop of Nrep at the same current and drives the ladder from vref. Each of the eleven legs (2 MΩ) goes to vref while its code bit is high and to vss otherwise, so the ladder's output vdac is vref × code / 2048 behind 1 MΩ. A two-stage amplifier holds vs, the source of Nout, at vdac, and the current through Rs is the binary part's output. Every step of the binary part is therefore a ratio of resistors, which carry no mismatch. A transistor's offset moves vref (a gain error common to every code) or the amplifier's offset (a current common to every code), and neither changes a step beyond its own few per cent.

The parts are listed below, with values at tt.

| Part | Devices | Value at tt |
|---|---|---|
| reference | 2 NMOS stacks on nring, PMOS diode of 4 stacks | 24 µA |
| ladder reference | 2 PMOS stacks, Nrep and Nfollow (4 × 2 fins each), Rref = Rfollow = 16.67 kΩ | vref 0.18 V |
| ladder | 11 legs of 2 MΩ, 10 series resistors of 1 MΩ, termination 2 MΩ, capacitors of 7 fF and 14 fF across them | vdac = vref × code / 2048 |
| offset resistor | Rx = 10 MΩ from vref to vdac | 3.0 µA at code 0 |
| leg switches | Nhigh and Nlow (2 fins) and an inverter per bit | |
| amplifier | rvt input pair of 32 stacks a side, slvt load of 32 stacks a side, slvt second stage of 64 stacks, Miller capacitor 50 fF with 1 kΩ | tail 12 µA, second stage 12 µA |
| output | Nout (4 × 4 fins), Rs = 5.39 kΩ | 14.5 nA a code |
| fine segment | PMOS mirror of 4 stacks, diode of 8 stacks × 231 fins, 8 units of 2 × 4 gates | one unit about 1.1 bit-0 steps |

The capacitors across the ladder's resistors repeat the resistor ratios (7 fF across each 2 MΩ, 14 fF across each 1 MΩ), so the inner nodes follow a carry at once instead of through their own time constants. Rx lifts vdac by about 16 mV at tt, so the amplifier still regulates at code 0 in a seed whose offset is negative (the most negative of the 30 seeds was about -12 mV at ss). The input pair is rvt and the load slvt, so that the pair keeps its drop with vdac near vss at 0.665 V. The second stage runs at the load's current density, which leaves the amplifier no built-in offset.

Identical parallel devices carry `m=` on the kit transistor, and the DAC testbench expands each into its instances, each with its own offset. The counts are listed below.

| | Second cut | This cut |
|---|---|---|
| Transistor statements | 191 | 112 |
| Transistor instances | 191 | 561 |
| of which reference and ladder reference | 68 | 24 |
| of which amplifier and output | 0 | 396 |
| of which leg switches and inverters | 51 | 45 |
| of which fine segment | 72 | 96 |
| Resistors and capacitors (not wire loads) | 0 | 50 |
| Wire loads | 23 | 53 |

## 2. Ports

The ports are listed below in the order of the subcircuit. They are unchanged.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.70 V |
| nring | in | ring bias gate, two stacks of 20 nm gates (nfin = 1), gates only |
| code10..code0 | in | coarse code, a 1 adds the bit's weight |
| fine7..fine0 | in | fine count, thermometer coded, fine[k] high turns unit k on |
| iout | out | current sunk from the ring's summing node |

## 3. Steps under mismatch

The DAC testbench (Section 7) gives the figures below, from runs on the schematic on 22 December 2026 by `build/venv/bin/python benches/dac.py --corner CORNER` on the working tree of this note (tt and ss with ten sweep sub-steps a point, ff with forty, and tt with the weight points first in the sweep), with the summing node held at vdd - 0.3 V. `lsb_na` is the nominal bit-0 step, against which every figure in LSB is measured, and the mean step is the nominal full-scale span over 2047 codes. The signoff command `signoff sim signoff/nukcoreclock.toml dac --corner tt` was started and stopped, because the bench now runs longer than its 6-minute time-out.

| Figure | tt | ss | ff |
|---|---|---|---|
| lsb_na (bit-0 step) | 11.60 | 8.03 | 15.90 |
| mean step (nA a code) | 14.56 | 10.89 | 19.17 |
| fine_unit_ratio (fine unit / bit 0, nominal) | 1.106 | 1.290 | 1.029 |
| full_scale_ua (code 2039, count 8) | 32.79 | 24.52 | 43.18 |
| zero_code_lsb (current at code 0, count 0) | 258 | 278 | 248 |
| nominal_fine_step_error_lsb | 0.111 | 0.293 | 0.032 |
| fine_step_error_worst_lsb (30 seeds, limit 2) | 1.455 | 1.412 | 1.715 (28 seeds) |
| recentre_measured_worst_lsb (30 seeds, 1020 up and down) | 4.995 | 4.771 | 5.193 (28 seeds) |
| measured re-centre from 1020 + 8 to 1025 + 4, nominal and seeds | -0.33, -2.75 to +1.80 | -0.94, -2.85 to +1.12 | -0.16, -2.85 to +2.36 |
| measured re-centre from 1020 + 0 to 1015 + 4, nominal and seeds | +2.20, +0.15 to +4.99 | +2.46, +0.17 to +4.77 | +2.02, -0.36 to +5.19 |
| superposition_miss_lsb | 3.21 | 52.9 | 1.44 |
| worst re-centre over every carry from the weights (estimate), nominal and seeds | +2.92, -6.09 | +6.91, -49.5 | +2.29, -5.62 |
| amplifier offset over the seeds, codes of bit 0 at code 0 | 61 to 501 | 46 to 576 | 72 to 466 |
| gain over the seeds (bit 10 against nominal) | 0.76 to 1.17 | 0.81 to 1.15 | 0.72 to 1.19 |
| CPU time | 438 s | 328 s | 535 s, failed at dac_s28 |

At ff the run failed: dac_s28 lost convergence between codes 1015 and 1025 (ngspice names node xsrc1, the reference stack) even with forty sub-steps a point, so the bench exited with its error and dac_s29 was not run. The ff column holds the nominal copy and seeds dac_s00 to dac_s27, read from that run's tables with the bench's own functions. The bench therefore does not pass at ff on this netlist.

The second cut gave re-centre errors of 460, 372 and 522 LSB in the worst of the same 30 seeds at tt, ss and ff, against a bit-0 step of 16.72, 13.15 and 21.80 nA. In units of the mean step the measured re-centres of this cut stay within 3.8 codes at tt and 3.3 at ss, and the worst is 5.2 bit-0 steps at ff (28 seeds).

The weights add up to the measured points within 3.2 LSB at tt, so the per-carry lines there are estimates at that level, and every carry's estimate at tt stays within 6.1 LSB. At ss one seed (dac_s19) falls 53 LSB short at code 2039 against its weights, and the weights of that seed then misstate every upper carry. A current that falls short only at the top of the range suggests that the amplifier or Nout runs out of range there at 0.665 V, but this was not examined. The measured re-centres, which do not use the sum, are the figures to hold against the aim. A bit-0 step below the mean step (Section 9) puts the fine units at 1.1 to 1.3 bit-0 steps, which raises `fine_step_error_worst_lsb` from the second cut's 0.77, 0.64 and 1.09 LSB to 1.46, 1.41 and 1.72 LSB (ff over 28 seeds), still within the row's 2 LSB but with less margin.

## 4. Current against the second cut

The nominal current at DAC values 600 to 1100 (coarse code 4 below, four fine units on) is listed below for the second cut and for this cut, from the nominal copies of the runs of Section 3 (the second cut's by `seed_weights` on its netlist, commit dceca8a, the same day). The current at code 0 from Rx moves the whole curve up, and the mean step is kept.

| Value | tt, second cut (µA) | tt, this cut (µA) | ss, second cut (µA) | ss, this cut (µA) | ff, second cut (µA) | ff, this cut (µA) |
|---|---|---|---|---|---|---|
| 600 | 8.774 | 11.717 | 6.591 | 8.747 | 11.519 | 15.432 |
| 650 | 9.426 | 12.445 | 7.057 | 9.290 | 12.385 | 16.392 |
| 700 | 10.199 | 13.171 | 7.643 | 9.829 | 13.397 | 17.349 |
| 750 | 10.975 | 13.897 | 8.236 | 10.368 | 14.410 | 18.306 |
| 800 | 11.608 | 14.627 | 8.689 | 10.919 | 15.251 | 19.267 |
| 850 | 12.383 | 15.353 | 9.283 | 11.458 | 16.263 | 20.224 |
| 900 | 13.026 | 16.090 | 9.737 | 12.010 | 17.118 | 21.194 |
| 950 | 13.808 | 16.810 | 10.334 | 12.543 | 18.141 | 22.144 |
| 1000 | 14.584 | 17.539 | 10.928 | 13.085 | 19.153 | 23.105 |
| 1050 | 15.217 | 18.274 | 11.381 | 13.660 | 19.995 | 24.067 |
| 1100 | 15.984 | 19.006 | 11.963 | 14.205 | 20.997 | 25.031 |

The loop's preset values give the same nominal current at the values below. Note that the presets' `lsb_mhz` was a mean step near the old preset, and the new mean step near the new value is listed with it.

| Corner | Preset (second cut) | Current | Value on this cut | Step near it, second cut | Step near it, this cut |
|---|---|---|---|---|---|
| tt | 715 | 10.435 µA | 513 | 15.47 nA | 14.76 nA |
| tt | 724 | 10.568 µA | 521 | 15.42 nA | 14.69 nA |
| ss | 904 | 9.790 µA | 697 | 8.61 nA | 10.77 nA |
| ff | 902 | 17.162 µA | 691 | 16.53 nA | 19.28 nA |

## 5. Transient at a major carry

A hand transient at tt (on this netlist with the fine diode at 203 fins, which moves only the fine units) stepped the DAC from code 1019 at count 8 to code 1024 at count 4 in 20 ps, with iout held at vdd - 0.3 V. The current undershot by up to 0.8 µA for about 0.5 ns and then settled from above to within one code by about 10 ns. Taken against an ideal step, the charge was -30 codes × ns over the first nanosecond and +23 codes × ns after it, -2.3 codes × ns in all. The second cut's idac under the same step settled within 0.1 ns, with +4.9 codes × ns in the first 50 ps and +4.1 in all. A code here is 14.5 nA. At 0.39 MHz a code at tt, the excursion is about 3 ps of phase at 4.0 GHz and the net about 0.2 ps. The transient was not run at ss or ff.

## 6. Requirements on the rest of the design

- The logic drives fine[k] high for k below the count, holds the count at 4 outside lock and re-centres by ±5 on the coarse code when the count would leave 0 to 8, so that code + count is kept.
- The DAC now carries current at code 0 (3.0 µA at tt, 2.2 µA at ss, 3.9 µA at ff), and its mean step is the second cut's mean step (14.5 nA at tt). The loop presets and any code that was chosen for a current move as listed in Section 4.
- nring must be the ring's interface of 12 µA at tt on a stack of two 20 nm gates (nfin = 1). The DAC's full scale follows it.

## 7. Testbench

`benches/dac.py` is a command bench (`cell = ["bias", "idac"]`). It builds one deck for the nominal DAC with the bias, and one deck for each of 30 named seeds (`dac_s00` to `dac_s29`). A seed's deck holds a copy of idac in which every transistor instance carries its own delvtrand, drawn with 20 mV sigma from a generator seeded by the seed's name, a device with `m=N` becoming N devices, and takes nring from a fixed source at the nominal deck's nring. iout sinks into a source at vdd - 0.3 V. One DC sweep of a point index visits 32 points (code, count): counts 0 to 8 at code 1020, count 4 at 1015 and 1025, code 2039 at count 8, and the weight points (all off, each bit alone, counts 1 to 8 at code 0). The sweep starts at code 1020, because one seed at ff found no operating point at code 0. Each code and count line ramps over ten sweep sub-steps before its point, and only the whole-index rows are read. The run fails on any ngspice error, a missing table, a row that does not parse, a value that is not a number, or a point that is missing or repeated, and exits with one line on a corner it does not know.

From the weight points every copy gets an offset, eleven bit weights and eight unit weights in the nominal LSB (`nukmeasure/dacsteps.py`). Every re-centre that the segment logic can make, at every coarse code, follows from them, and the bench prints the worst per carry bit, nominal and over the seeds. The weights are checked against every measured point, and `superposition_miss_lsb` is the largest difference. Above 0.1 LSB the carry lines are printed as estimates and `recentre_error_worst_lsb` is not given. `recentre_measured_worst_lsb` comes from the measured points alone: the rising re-centre from 1020 to 1025 (across the carry into bit 10) and the falling one from 1020 to 1015. `fine_step_error_worst_lsb`, the figure of the project's row `dac_fine_step`, is the largest |step - 1 LSB| of the eight unit steps at codes 0 and 1020 over the 30 seeds, against the nominal bit-0 step.

`seed_weights(header_text, netlist_path, vdd, folder, seeds)` in the same script gives the weights of named seeds for the model bench, with one DC run of 21 points a copy.

A corner took 328 to 438 s of CPU at tt and ss, and ff had used 535 s when it failed, on one thread on a loaded machine (Section 3), against 40 to 52 s for the second cut, because every seed copy now holds 561 instances against 191 and most seeds need dynamic gmin stepping at 15 to 25 of the sweep's steps. The bench's 6-minute time-out in the signoff configuration is therefore too short. At ff, dac_s13 found no operating point at code 0 and dac_s07 lost convergence between 1025 and 2039 with ten sub-steps a point. With the sweep starting at code 1020 and forty sub-steps a point both converged, but dac_s28 then failed between 1015 and 1025 (Section 3). The ff bench is an open failure of this netlist. `seed_weights` on the second cut took 22.8 s for the nominal copy and 30 seeds at tt.

## 8. Design failures met

1. The first fine segment (units of 2 × 4 gates on the first cut's lower gate, four 40 nm diode devices) gave a worst step error of 1.54 LSB at tt over the 30 seeds. Most of it was common to the eight units of a seed (σ of ln of their mean 0.45), from the lower diode of four devices in weak inversion and the PMOS mirrors at 1.25 µA a fin. Fix: a lower diode of eight stacks and PMOS mirrors at four times the density, which brought the common part to 0.18 at tt (0.24 at ff), against 0.29 for the spread of the units within a seed.
2. The stacked DAC on the second cut's bias came out with an LSB of 15.4 nA and a full scale of 2.3 ring units at tt, because nring now carries 12 µA a stack and the stacks have less drain-voltage gain than the 40 nm devices. Fix: segment diodes of 8 % fewer fins, for 2.48 ring units.
3. Operating points of the DAC took 150 to 250 Newton iterations each, with gmin stepping after every code step, and one deck of 31 copies took 596 s at tt. A gate that steps by a whole supply in one DC point does not converge from the previous solution with these models. Fix: one deck a copy, and code lines that ramp over ten sweep sub-steps.
4. The second cut's binary part was three segments of current-source units in weak inversion (gm/Id near 35 V⁻¹), where 20 mV moves a unit by about 60 %. Its re-centre errors were 460, 372 and 522 LSB in the worst of 30 seeds at tt, ss and ff, and the nominal DAC stepped 8 to 12 LSB short at every multiple of 128 because its upper units were 125 LSB. More gates per unit could not close the gap: with 20 mV on every instance and 0.2 V of degeneration, a unit still moves by about 9 % an instance, and the carry into bit 10 would need about 5000 instances for a few LSB. Fix: the R-2R ladder with the voltage-to-current stage, whose steps are resistor ratios.
5. The first amplifier (a PMOS pair on an NMOS mirror with 0.1 V of source degeneration) left the pair no drop at code 0, and vs stood 47 mV above vdac. Without degeneration its output could not rise above the pair's tail, 0.25 V at ss, while Nout needed 0.4 V at full scale. Fix: a second stage, and an rvt pair on an slvt load for the drop at code 0.
6. With a second stage at four times the load's current density the amplifier had 4 mV of built-in offset that moved with the code, and the nominal re-centre at 1024 was 35 LSB off. Fix: the second stage at the load's density.
7. A seed whose amplifier offset was negative clipped vs at vss near code 0, so the bit weights taken from code 0 no longer added up and the bench read a 948 LSB re-centre that the DAC did not make. Fix: Rx, which lifts vdac by about 16 mV.
8. Without capacitors across the ladder a carry from 1019 + 8 to 1024 + 4 overshot by 1.5 µA for about 3 ns (129 codes × ns of excess charge at tt), because the leg at vdac switched at once and the inner legs through their own 1 MΩ time constants. With 20 fF legs it undershot (-80 codes × ns). Fix: 7 fF across each leg and 14 fF across each series resistor.
9. The bench's sweep started at code 0, where one seed at ff found no operating point, and another seed lost convergence between 1025 and 2039. Fix: the sweep starts at code 1020 with forty sub-steps a point. A third seed (dac_s28) still fails at ff, which is not fixed.
10. Mismatched series stacks carry less current on average than the nominal stack, because the weakest gate sets the current. This still holds for the fine units.

## 9. Not covered

- Each switched-on leg weighs about 2.9 nA (about 0.25 of the bit-0 step at tt) less than its binary share, at tt and at ss alike, so bit 0 is about 20 % below the mean step and the nominal re-centre across 1024 is about 1 to 2 codes off. The cause was not found in the time.
- The crossings of the second cut (ss at -40 °C, ff at 0.665 V and 125 °C, and the passive corners) were not rerun on this netlist.
- The DAC was not run with the ring, and the ring, model and loop benches were not rerun on this netlist. The summing node is held at vdd - 0.3 V, and the output's resistance now depends on Nout and the amplifier.
- The charge that a fine switch injects into the summing node when the count changes was not simulated apart from the one carry transient of Section 5.
