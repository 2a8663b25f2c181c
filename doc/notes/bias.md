# bias: constant-gm reference and bias distribution

## 1. Design

The reference is a beta multiplier. Ncore1 (8 fins) and Ncore2 (64 fins, K = 8) run near weak inversion above Rcore (7 kOhm·rscale), with a PMOS mirror of 8 fins on top, so each branch carries about 11 µA at tt. Every core, mirror and amplifier device is a stack of two 20 nm gates on one gate net, which keeps the output resistance and flicker noise of the first cut's 40 nm devices. The low current density keeps vsg of the PMOS mirror near 0.3 V, which leaves headroom for the mirrors at 0.665 V. nbias and pbias are made from the core as in the first cut and keep its constant-gm character, so the pump and the other blocks see the same unit current.

A start-up detector watches gn. Its pull-up is a single PMOS of one fin supplied from pdb, so it draws nothing in power-down, and its pull-down is 2 times Ncore1. While det is high, Nstart3 pulls current from gp into gn. The detector, the control inverters and every switch are single 20 nm gates, because only their on and off states matter.

The ring's branch nring mixes two currents into its diode (22 fins, about 12 µA a fin at tt):

- a copy of the core current (110-fin PMOS mirror of gp, about 150 µA at tt), which rises with temperature,
- a copy of a threshold-referenced current (19-fin PMOS mirror of og, about 120 µA at tt), which falls with temperature.

The threshold-referenced current is made by an amplifier (slvt input pair at 10 µA, PMOS mirror load, 0.05 pF on its output) that holds vc, the top of Rctat (15.5 kOhm·rscale), at the gate voltage vgs of a 30-fin diode stack. The diode carries a copy of the Rctat current, so Rctat carries Vgs/R at about 0.6 µA a fin. A bleed of about 1.4 µA from gp into the diode starts the branch. The mix is set by the ring, which at a fixed current runs slower when hot (Section 4), so nring must rise by about 200 to 500 ppm/K. Section 4 gives the measurements that chose it.

nring follows rdio through Rring (10 MOhm·rscale) into Cring (8 pF·cscale), a 2.0 kHz corner at tt. While fast_start is high, a 64-fin PMOS and a 16-fin NMOS bypass Rring. The vbp loop, the power-down switches and the filters are as in the first cut. In power-down og is pulled to vdd as well, which turns the threshold-referenced branch off.

The devices before and after the second cut are counted below.

| Group | First cut | Second cut |
|---|---|---|
| core, mirrors, diodes, vbp amplifier (stacks) | 17 devices of 40 nm | 34 |
| threshold-referenced branch and its ring mirror | none | 24 |
| start-up, control inverters and switches (single 20 nm) | 23 (one of 80 nm) | 20 |
| total transistors | 40 | 78 |

The block also holds 6 resistors, 6 designed capacitors and 19 wire loads.

## 2. Ports

The ports are listed below in the order of the subcircuit. The interface devices are stacks of two 20 nm gates, the form that every consumer uses for a former 40 nm device.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.70 V |
| pd | in | power-down, active high |
| fast_start | in | bypasses the nring and vref filters while high |
| nbias | out | nmos_lvt stack sinks 10.9 µA a fin at tt, 2-fin diode with 0.5 pF |
| pbias | out | pmos_lvt stack sources 10.3 µA a fin at tt, 2-fin diode with 0.5 pF to vdd |
| nring | out | nmos_lvt stack carries 12.1 µA a fin at tt (9.4 at ss, 15.3 at ff), gates only (10 MOhm source) |
| vbp | out | vdd/2, sources and sinks 60 µA within 2.8 mV at tt (8.5 mV at ss), 10 pF on the node |

## 3. Results at the signoff corners

The testbench (Section 7) gave the figures below on the second cut (schematic, hand runs of `benches/bias.sp` through `nukmeasure.spicerun` at each corner on the committed block, 21 December 2026; the start and restart times come from runs after the last change of the amplifier's compensation, which moved no other figure). Currents are read on test mirrors with their drains at vdd/2, and iring on a 20-fin test mirror, so the branch itself carries 22/20 of it. start_ns and vbp_start_ns count from the end of the 1 ns supply ramp to within 1 % of the settled value, with fast_start high. The first cut's figures at tt are given for comparison.

| Figure | tt, first cut | tt | ss | ff |
|---|---|---|---|---|
| inbias_ua (1-fin nbias mirror) | 10.10 | 10.91 | 9.90 | 11.45 |
| ipbias_ua (1-fin pbias mirror) | 9.71 | 10.33 | 8.15 | 11.44 |
| iring_ua (20-fin nring mirror) | 202.3 | 242.0 | 188.9 | 305.0 |
| vbp_v | 0.3495 | 0.3500 | 0.3326 | 0.3673 |
| vbp_shift_mv (60 µA, worse sign) | 2.04 | 2.75 | 8.49 | 1.60 |
| vbp_settle_ns (to 0.5 mV after a 60 µA step) | 9.1 | 10.6 | 30.0 | 4.6 |
| vbp_pulse_mv (124 µA for 1 ns) | 0.86 | 1.16 | 1.36 | 1.15 |
| start_ns (nring) | 36.8 | 38.1 | 49.5 | 25.8 |
| vbp_start_ns | 54.0 | 51.8 | 76.7 | 32.5 |
| restart_ns (nring after pd falls) | 37.6 | 38.7 | 50.1 | 26.4 |
| nring_step_mv (fast_start falling) | 0.12 | 0.11 | 0.09 | 0.15 |
| power_uw | 248.8 | 324.6 | 252.1 | 420.5 |
| pd_current_ua | 0.016 | 0.018 | 0.56 | 0.0025 |
| CPU time | 7 to 14 s | about 15 s | about 15 s | about 15 s |

The testbench's supply ramp was rewritten on 22 December 2026 (Section 9). The block was not changed, and hand runs of the amended testbench at tt, ss and ff on that day (`build/venv/bin/python -m nukmeasure.spicerun benches/bias.sp --corner CORNER --dir DIR`, 17 to 18 s of CPU each) gave every figure of the table above to the digits shown. The DC figures and the noise were equal to all printed digits, and the start times moved by 0.03 ns at most. The same testbench with the ss and ff models at 0.70 V and 25 °C (`--param vdd=0.70 --temp 25`) gave the same figures before and after the change (ss: inbias 9.058, ipbias 8.465, iring 199.65 µA, vbp 0.3501 V; ff: 13.743, 13.100, 302.32 µA, 0.3500 V).

The branch carries 266 µA at tt, 208 µA at ss and 336 µA at ff, at least 200 µA at every signoff corner. Power at tt is 325 µW, over the 0.25 mW of the block's budget, because the ring's branch grew by 64 µA to give ss its reach (ring note, Section 4). ipbias at ss is 19 % low because the 16-fin NMOS that feeds the pbias diode leaves saturation there, as in the first cut (10 % low then). vbp moves 8.5 mV for 60 µA at ss, against 6.2 mV in the first cut, because the stacked amplifier has less gain when hot.

## 4. nring against temperature

The ring's need was measured first. With an ideal current into a ring diode in place of nring's branch (`benches/ring_temp.sp` with `iring`, vprop at vdd/2, the corner's passives, the ring at its 4.0 GHz lock code), the ring's frequency falls with temperature at every corner, and its sensitivity to the current (Δf/f over ΔI/I, 10 % step) is below 1. The results are listed below, for the first cut's ring (with rscale = cscale = 1) and for the second cut's ring (the DAC's 40 nm devices mechanically stacked, which the DAC's own second cut will do).

| Ring | Corner | Current | -40 °C | 25 °C | 125 °C | Drift over 165 K | Sensitivity |
|---|---|---|---|---|---|---|---|
| first cut | tt | 200 µA | 3.935 GHz | 3.885 GHz | 3.832 GHz | -160 ppm/K | 0.83 |
| first cut | ss | 200 µA | 4.461 GHz | 4.386 GHz | 4.311 GHz | -207 ppm/K | 0.66 |
| first cut | ff | 200 µA | 3.344 GHz | 3.312 GHz | 3.269 GHz | -138 ppm/K | 0.88 |
| second cut | tt | 242 µA | 4.054 GHz | 3.922 GHz | 3.787 GHz | -414 ppm/K | not measured |
| second cut | ss | 242 µA | 4.683 GHz | 4.504 GHz | 4.347 GHz | -452 ppm/K | 0.46 (band 12, 125 °C) |
| second cut | ff | 317 µA | 4.038 GHz | 3.923 GHz | 3.800 GHz | -368 ppm/K | not measured |

The ring therefore needs a current that rises by about +200 to +600 ppm/K, far less than the core current's +2800 to +3100 ppm/K. The kit's Vgs was measured at the same time (stacks of two 20 nm gates, diode-connected, `.op` at each temperature), because the cards carry kt1 = 0. The results are listed below.

| Device and density | Corner | -40 °C | 25 °C | 125 °C | Slope |
|---|---|---|---|---|---|
| nmos_lvt, 10 µA a fin | tt | 0.4779 V | 0.4821 V | 0.4822 V | +0.03 mV/K |
| nmos_lvt, 10 µA a fin | ss | 0.5169 V | 0.5246 V | 0.5289 V | +0.07 mV/K |
| nmos_lvt, 10 µA a fin | ff | 0.4448 V | 0.4466 V | 0.4440 V | -0.005 mV/K |
| pmos_lvt, 10 µA a fin | tt | 0.5349 V | 0.5423 V | 0.5462 V | +0.07 mV/K |
| nmos_lvt, 1.35 µA a fin | tt | 0.3180 V | 0.3033 V | 0.2755 V | -0.26 mV/K |
| nmos_lvt, 1.35 µA a fin | ss | 0.3352 V | 0.3229 V | 0.2973 V | -0.23 mV/K |
| nmos_lvt, 1.35 µA a fin | ff | 0.3034 V | 0.2873 V | 0.2580 V | -0.28 mV/K |

At 10 µA a fin Vgs hardly moves, so a bulk-process CTAT branch at the mirrors' density would give a flat current. Only at low density does Vgs fall, by about -850 ppm/K of its value at 1.35 µA a fin. The core's own gn (Vgs at the core current, which rises with temperature) moved only -180 ppm/K, so a first branch referred to gn gave too little slope. The branch therefore refers to its own diode at 0.6 µA a fin fed by its own current, where vc falls by about -1500 ppm/K (0.284, 0.261 and 0.218 V at tt), and about half of nring comes from each side.

The table below gives the current of the 20-fin nring test mirror against temperature at each corner, at its nominal supply and passives (`.op` at each temperature, fast_start high), before and after.

| Corner | Cut | -40 °C | 25 °C | 125 °C | Slope over 165 K |
|---|---|---|---|---|---|
| tt | first | 160.2 µA | 201.7 µA | 261.2 µA | +3035 ppm/K |
| ss | first | 129.9 µA | 162.2 µA | 204.7 µA | +2795 ppm/K |
| ff | first | 206.6 µA | 260.9 µA | 341.5 µA | +3134 ppm/K |
| tt | second | 234.3 µA | 241.3 µA | 248.6 µA | +361 ppm/K |
| ss | second | 182.9 µA | 185.9 µA | 188.7 µA | +189 ppm/K |
| ff | second | 304.0 µA | 316.2 µA | 329.0 µA | +479 ppm/K |

With the bias, the ring at each corner's lock band and code moves by -179 ppm/K at tt, -272 ppm/K at ss and -42 ppm/K at ff over -40 to 125 °C, within the 600 ppm/K target at every corner (`benches/ring_temp.py`, schematic, hand run on 22 December 2026 on the netlists of commit dceca8a, ring note, Section 7). The first cut's ring moved +1775 to +3152 ppm/K.

The price is the spread over corners. A Vgs/R current follows 1/rscale, where the core current's T/R cancels at the paired corners, so nring at the corners now spreads from 0.78 (ss, 125 °C) to 1.26 (ff, -40 °C) of tt, where the first cut held it within 3 %. With cscale in the ring's nodes as well, the ring's frequency at ss and ff spreads further (ring note, Section 4).

## 5. Start at low supply and the crossings

The testbench was run at 0.665 V and -40 °C with the tt, ss and ff models, each with its corner's passives, and at the other crossings of nukcoreclock corner crossings, Section 1 (schematic, hand runs on 22 December 2026 with the amended testbench of Section 7, `build/venv/bin/python -m nukmeasure.spicerun benches/bias.sp` with the options in the last column). The run at ss is crossing a. The start times count from the end of the supply ramp with fast_start high, as in Section 3. The results are listed below.

| Models | Supply | Temperature | rscale, cscale | iring_ua | start_ns | vbp_start_ns | restart_ns | vbp_shift_mv | power_uw | Options | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.665 V | -40 °C | 1.0 | 222.2 | 40.4 | 52.3 | 41.0 | 2.60 | 270 | `--corner tt --param vdd=0.665 --temp -40` | 20 s |
| ss | 0.665 V | -40 °C | 1.2 | 183.4 | 58.3 | 76.0 | 59.0 | 3.12 | 222 | `--corner ss --param vdd=0.665 --temp -40` | 20 s |
| ff | 0.665 V | -40 °C | 0.8 | 277.2 | 26.0 | 33.4 | 26.5 | 2.21 | 338 | `--corner ff --param vdd=0.665 --temp -40` | 18 s |
| ff | 0.665 V | 125 °C | 0.8 | 290.4 | 21.9 | 33.8 | 22.5 | 4.56 | 390 | `--corner ff --param vdd=0.665 --temp 125` | 17 s |
| ss | 0.70 V | 125 °C | 0.8 | 241.9 | 23.4 | 35.6 | 24.0 | 6.68 | 353 | `--corner ss --param vdd=0.70 --param rscale=0.8 --param cscale=0.8` | 16 s |
| ff | 0.70 V | -40 °C | 1.2 | 197.9 | 50.6 | 71.6 | 51.3 | 1.76 | 260 | `--corner ff --param vdd=0.70 --param rscale=1.2 --param cscale=1.2 --temp -40` | 17 s |

Every run starts and holds its currents, and every start lies within the sequencer's 128 ns start. The slowest start is ss at 0.665 V and -40 °C, 58.3 ns for nring and 76.0 ns for vbp. Before the testbench's change the runs at tt and ff at 0.665 V and -40 °C stopped at 0.602 ns (Section 9), and the four crossings gave the same currents, starts, vbp shifts and power on 21 December 2026.

## 6. Noise

The noise analysis runs with pd and fast_start low and uses the default sparse solver. The ring mirror is the 20-fin test device. Its total output current noise is given first, then the part that comes from the bias, taken by removing in quadrature the noise of an identical mirror whose gate is held by an ideal source. The figures of the second cut are listed below (same runs as Section 3).

| Figure | tt | ss | ff |
|---|---|---|---|
| iring_noise_10k_a (A/√Hz) | 1.22e-10 | 1.10e-10 | 1.84e-10 |
| iring_noise_1m_a | 8.29e-12 | 7.38e-12 | 9.05e-12 |
| iring_noise_10m_a | 5.03e-12 | 4.77e-12 | 5.30e-12 |
| iring_bias_noise_10k_a | 1.01e-10 | 9.33e-11 | 1.68e-10 |
| iring_bias_noise_1m_a | 1.00e-12 | 9.62e-13 | 1.70e-12 |
| iring_bias_noise_10m_a | 9.61e-14 | 9.36e-14 | 1.66e-13 |
| vbp_noise_1m_v (V/√Hz) | 1.19e-8 | 1.54e-8 | 1.04e-8 |
| vbp_noise_10m_v | 1.02e-8 | 1.39e-8 | 7.91e-9 |

Above the filter's corner the bias part falls as 1/f and comes from Rring, as in the first cut. The threshold-referenced branch's amplifier sits behind the same filter. The first cut's hand estimate of the ring's jitter from these spectra (about 0.7 ps at tt) was not redone.

## 7. Testbench

`benches/bias.sp` loads nbias and pbias with 40 fins each and nring with 60 fins (stacks of two 20 nm gates), all as mirrors with their drains at vdd/2, and puts 1 fF·wscale on every port. pd and fast_start come from kit inverters with 20 ps input edges. A current source stands in for the pump and feeds vbp through 5 kOhm·rscale with 0.8 pF·cscale on the resistor's far end. The transient (1.8 µs) ramps the supply in 1 ns with fast_start high (the block's supply in 50 ps pieces, whose corners hold the time step short while the control inverters switch), drops fast_start at 300 ns, and steps the pump current to +60 µA at 400 ns, to -60 µA at 700 ns and to 0 at 1000 ns. It then applies 124 µA for 1 ns at 1100 ns, holds pd high from 1200 to 1400 ns and raises fast_start again from 1400 to 1700 ns. The noise analyses follow, and the testbench fails if their operating point differs from the transient's (1 % on nring, 5 mV on vbp), because ngspice can return an unconverged operating point without an error with these models. One corner takes 15 to 20 s of CPU time on one thread.

## 8. Requirements on the rest of the design

fast_start must be high whenever the bias starts (after the supply comes up and after pd falls) for at least 65 ns, and for 85 ns if vbp must also settle. The slowest cases are ss at -40 °C and 0.665 V for nring (58 ns) and ss at 125 °C for vbp (77 ns). The sequencer's 128 ns start covers both. With fast_start low, nring settles with the filter's time constant of 80 µs.

nring must see gates only. Each nA of leakage on nring moves it by 10 mV·rscale. With the 60-fin load of the testbench the shift is 0.3 mV at ss.

vbp is parked at vss in power-down and comes back within vbp_start_ns once pd falls.

## 9. Design failures met

The failures below were met during the design and fixed as described.

| Failure | Cause | Fix |
|---|---|---|
| vbp took about 2 µs to settle after power-up | vref came from a 2 × 400 kOhm divider with 2 pF | 2 × 20 kOhm divider and a high-value filter that is bypassed while fast_start is high |
| 13 µA in power-down | ox was pulled to vss, and the amplifier's mirror and input pair still conducted into it | ox is pulled to vdd in power-down, so vbp parks at vss with no path |
| vbp moved 15 mV for 60 µA at ss | the amplifier's gain falls when hot, and a small output stage needed a large swing on ox | output stage doubled |
| vref was 5 mV low during start at ss | a fast divider with switches at the rails, whose PMOS and NMOS resistances differ | the divider's switches were moved to mid-rail on both sides of vdiv |
| vref drifted 10 mV after the start at ss | off-state leakage at 125 °C of large switches whose far side rests at a rail | the fast divider was removed |
| The start-up detector gave a false operating point and aborted transients | a stacked PMOS pull-up gave ngspice an unconverged operating point without an error and timestep failures at ss | single long-L PMOS supplied from pdb |
| Bias noise into the ring estimated at 3 ps | the 2 MOhm filter resistor's own noise at nring | 10 MOhm with 8 pF, whose noise above the corner is 4 times lower |
| iring 7 % low at ss in DC | leakage at 125 °C of a pull-down on nring through the 10 MOhm filter | nring is pulled down through a switch into the grounded ring diode |
| Timestep failures in the kit inverter driving pd at the crossings | a NOR with a stacked PMOS that bypassed the filter in power-down | a separate NMOS switch gated by pd |
| vbp noise of 18 to 25 nV/√Hz at 10 MHz | the amplifier's own noise at an 8 µA tail | 32 µA tail with 4 times the input and load fins |
| Timestep too small in the kit inverter that drives pd, when pd falls, at ss and then at tt | the start-up pull-up made a stack of four 20 nm gates (for the first cut's 80 nm), whose inner nodes the solver could not settle; wire loads on the inner nodes mended ss only | a single 20 nm pull-up of one fin |
| The testbench stopped with "timestep too small" at 0.602 ns in the kit inverter that drives pd, at tt and ff at 0.665 V and -40 °C | the transient crossed the 1 ns supply ramp in 100 ps steps, its largest, while the control inverters switched, and the solver could not go on from the point it reached; a sweep of the first 3 ns over the tt, ss and ff models, 0.63 to 0.77 V and -40 to 125 °C stopped in 28 of 120 cases (10 at tt, 7 at ss, 11 at ff), always at 0.502 or 0.602 ns | the block's supply ramp is written in 50 ps pieces, whose corners are breakpoints; the same sweep then ran all 120 cases, and the figures at tt, ss and ff did not change |
| nring took 65 ns to start at tt and 85 ns at ss, against 37 and 52 ns in the first cut | 0.2 pF of compensation on the threshold-referenced amplifier's output slowed the branch's start | 0.05 pF, which gives 38 and 49 ns |
| nring at ss 146 µA against 188 µA at tt, with a branch referred to the core's gn | gn is Vgs at the rising core current and moves only -180 ppm/K, so the branch was nearly flat and followed 1/rscale | the branch refers to its own diode at 0.6 µA a fin, the mix holds about half of each current, and the branch and its diode were scaled to 266 µA |

## 10. Not covered

Mismatch was not simulated for this block. Supply rejection was not measured, and vbp follows vdd/2 by design. The start-up kick could not be shown to be needed at power-up, because in simulation the core leaves the zero state from leakage even with the kick removed. After a power-down at ff, however, the restart took 141 ns without the kick against 15 ns with it. The threshold-referenced branch's amplifier was not checked for stability beyond the transients of Section 3 and the crossings, in which it starts and settles. Mismatch in that branch moves nring's level and slope, and was not simulated.
