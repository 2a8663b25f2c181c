# PFD and proportional charge pump

## 1. Design

The PFD is a tri-state detector built of two kit flip-flops with asynchronous reset (DFFASRHQNx1) clocked by ref and fb with D tied high. Each QN is buffered by an INVx2 to an internal true output. A NAND2 of the two internal outputs, delayed by two INVx1, drives RESETN of both flops, so both outputs stay high for about 110 ps at zero phase error and there is no dead zone. Each output pair is made by a transistor inverter (complement) and an always-on pass gate (true output) of matched delay, so up/upb and dn/dnb cross within 5 to 7 ps of each other.

The pump steers two current sources. Each source is a 5-bit binary array of self-cascode units (pmos_slvt over pmos_lvt on one gate for up, the NMOS mirror image for dn) at 4 µA a unit. Every device of the sources, the diodes and the nbias copy is a stack of two 20 nm gates on one gate net, which stands for the first cut's single 40 nm device (Section 3). The unit is held at a low current density (24 plus 16 fins for 4 µA), because the sources have only about 0.17 V of headroom at the ends of the vprop swing at ss. A single device loses 8 to 12 % there, the self-cascode about 2.5 %. A code bit switches its unit's gate between the gate line and the rail through a pass gate, so there is no code switch in series with the output. When up (or dn) is low the current flows through a matched dump switch into vbp, so the source's drain stays near vprop and the current is never interrupted. force_up and force_dn add a parallel switch to vprop, open the dump path of their own side and turn the other side's sources off, so PFD pulses cannot disturb a forced current. en = 0 cuts the reference and pulls every gate to its rail.

Both sides are referenced to nbias alone. A copy of nbias (10 µA, nmos_lvt nfin=1, two 20 nm gates as the bias's interface device) feeds the up side's self-cascode diode (2.5 units), and a self-cascode copy of that diode feeds the dn side's diode. Up and dn then match within about 1 % without depending on how well nbias and pbias agree, and the single-device copy is the only stage with a Vds error. The port pbias is not used inside the pump.

The proportional resistor 5 kΩ·rscale from vprop to vbp and the ripple capacitor 0.8 pF·cscale from vprop to vss are inside the pump.

The pump's netlist holds no identical parallel devices, because each binary source and diode is already one stack whose fins are its units (384 fins for the 16 units of bit 4). Its 126 transistors are 126 statements, and none carries `m=`. Note that a mismatch bench would give such a device one delvtrand offset for all of its units, where separate units would average theirs. No bench draws mismatch on the pump.

## 2. Ports

The ports of the two subcircuits are listed below in their order.

| Block | Port | Direction | Description |
|---|---|---|---|
| pfd | vdd, vss | supply | |
| pfd | ref, fb | in | rising edges compared, each the CLK pin of one kit flip-flop |
| pfd | up, upb | out | up is high from ref's edge until the reset, upb is its complement |
| pfd | dn, dnb | out | dn is high from fb's edge until the reset, dnb is its complement |
| cp | vdd, vss | supply | |
| cp | up, upb, dn, dnb | in | from the PFD, switch gates |
| cp | force_up, force_dn | in | up or dn current into vprop continuously, the other side off |
| cp | en | in | 0 turns every source off |
| cp | icp4 ... icp0 | in | pump code, 4 µA a step |
| cp | nbias | in | shared NMOS mirror gate, 10 µA a fin of a two-gate nmos_lvt stack |
| cp | pbias | in | not used |
| cp | vbp | in/out | receives the dump currents and the resistor current |
| cp | vprop | out | proportional control node |

## 3. Results

The pump bench holds vprop at vbp and vbp ± 0.15 V with a source, forces up and then dn at code 10 and prints the currents. The bench's nbias and pbias stand-ins are diodes of two 20 nm gates at 10 µA, as the bias's interface devices. The figures below come from `make bench BENCH=cp CORNER=...` on the second cut (schematic, 21 December 2026).

| Figure | tt | ss | ff |
|---|---|---|---|
| iup at vbp - 0.15, vbp, vbp + 0.15 (µA) | 39.93, 39.74, 39.41 | 40.03, 39.78, 38.62 | 40.21, 40.06, 39.85 |
| idn at vbp - 0.15, vbp, vbp + 0.15 (µA) | 39.81, 40.04, 40.15 | 39.44, 40.18, 40.35 | 40.15, 40.28, 40.36 |
| icp_error_pct | 0.85 | 2.91 | 0.52 |
| mismatch_pct (up against dn at vbp) | -0.73 | -1.00 | -0.53 |
| Current into vprop with en = 0 and force_up (µA) | 0.017 | 0.88 | 0.001 |
| Static supply power of the pump (µW) | 41.7 | 39.6 | 44.2 |
| CPU time of the bench, the disabled run included (s) | 47 | 52 | 49 |

The first cut's figures at tt, from the same bench with the first cut's single 40 nm devices in the pump and in the stand-ins, are listed below beside the second cut's.

| Figure at tt | First cut, 40 nm devices | Second cut, two 20 nm gates |
|---|---|---|
| iup at vbp - 0.15, vbp, vbp + 0.15 (µA) | 40.14, 40.00, 39.70 | 39.93, 39.74, 39.41 |
| idn at vbp - 0.15, vbp, vbp + 0.15 (µA) | 39.99, 40.27, 40.38 | 39.81, 40.04, 40.15 |
| icp_error_pct | 0.76 | 0.85 |
| mismatch_pct | -0.66 | -0.73 |
| Current into vprop with en = 0 and force_up (µA) | 0.018 | 0.017 |
| Static supply power (µW) | 42.0 | 41.7 |
| Transistors | 99 | 126 |

The stacks lower the current at vbp by 0.26 µA (0.65 %) and raise the error over the swing by 0.09 %. Every device that was 40 nm long became a stack of two 20 nm gates on one gate net, because these are the current sources, their diodes and the nbias copy, where flicker noise and output resistance set the length. The inner nodes are static and carry no wire capacitor. The change adds 27 transistors to the pump, and so to every loop deck that holds it.

The copy gives 10 µA only while the bias's nbias interface device (nmos_lvt nfin=2, 10 µA a fin) is a stack of the same two 20 nm gates. Against the first cut's single 40 nm diode in the stand-in, the second cut's pump gave 28.66 µA instead of 40 µA at tt.

vprop with the pump disabled. The band search holds en low for BIAS, SEARCH and NEXT, 232 reference cycles (928 ns), while the PFD keeps switching and the loop is open (sequencer description, Section 1). The bench runs the disabled pump with vprop free on its 5 kΩ to vbp for half that time with up pulses of 3.5 ns a cycle and dn pulses of 110 ps, and for the other half with the widths swapped, so that each side's leakage meets its steering switch on. vprop settles within about 20 ns (4 ns time constant), so the mean over the last 64 ns of each half is the drift that the search's counting windows see. The search counts the ring, so an offset of vprop moves its count by Kp times the offset. A quarter of the DAC's reach (about 150 MHz) at Kp of about 2 GHz/V is 75 mV.

| Figure | tt | ss | ff |
|---|---|---|---|
| Mean vprop - vbp, up pulses wide (mV) | -0.43 | +3.85 | -0.42 |
| Mean vprop - vbp, dn pulses wide (mV) | -0.58 | -2.12 | -0.42 |
| Largest excursion, switching spikes included (mV) | 3.73 | 5.20 | 4.01 |
| Move of the search at 2 GHz/V, worst mean (MHz) | 1.2 | 7.7 | 0.8 |
| Limit, a quarter of the DAC's reach (MHz) | 150 | 150 | 150 |

The disabled pump moves the band search by at most 7.7 MHz (10.4 MHz on the largest spike), a twentieth of the limit at every corner, so the pump needed no change for its leakage. The worst case is ss at 125 °C, where the off up sources leak 0.88 µA into vprop through the on switch.

At ss the error grows at the ends of the code range. At code 31 the steering switch drops more at 124 µA, and iup at vbp + 0.15 V is 5.9 % low. At code 1 the off units of the up side leak about 0.5 µA at 125 °C, so up is 10 % above dn (4.82 against 4.35 µA). Codes 5 and 10, where the trim runs, stay within 2.2 % and 2.6 % with a mismatch of 0.4 % and 1.0 %. These three codes were run at ss only, by editing the code sources of the bench.

The PFD bench drives ref and fb through kit inverters at 250 MHz, loads each output with a real pump at code 10 plus 1 fF, and measures the second reference cycle. One detector runs at zero skew with its pump's vprop held at vbp, the other with ref leading fb by 20 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| up_width_ps (ref leads by 20 ps) | 128.3 | 171.8 | 98.2 |
| dn_width_ps (ref leads by 20 ps) | 110.5 | 155.3 | 79.8 |
| reset_width_ps (zero skew) | 110.3 | 154.7 | 79.4 |
| ref_to_up_ps | 84.2 | 120.0 | 59.5 |
| fb_to_dn_ps | 81.4 | 115.6 | 57.5 |
| Crossing of upb after up, dnb after dn (ps) | 5.2, 7.1 | 7.7, 10.1 | 3.6, 5.4 |
| Net charge into vprop a cycle at zero skew (fC) | +0.26 | +0.42 | +0.12 |
| Input capacitance of ref and fb (fF) | 0.46, 0.46 | 0.44, 0.44 | 0.49, 0.49 |
| PFD power (µW) | 3.8 | 3.4 | 4.4 |
| Pump power while pumping (µW) | 42.0 | 39.8 | 44.6 |

The PFD bench took 72 to 82 s of CPU a corner in the second cut's runs.

At zero skew dn rises about 3 ps before up, because the two outputs drive different switch gates. The 20 ps skew therefore widens up by 17.8 ps rather than 20 ps. The offset is static and is taken up by the integral path.

The device count is 90 transistors for the PFD (two flip-flops of 33, two INVx2, one NAND2, two INVx1 and eight drivers) and 126 transistors (99 in the first cut), one resistor and one capacitor for the pump.

## 4. Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow: ss at 0.665 V and -40 °C (a), ff at 0.665 V and 125 °C (b), ss with rscale = cscale = 0.8 (c, ss) and ff with rscale = cscale = 1.2 (c, ff), each at the corner's own supply and temperature unless named. The runs were made by hand on 21 December 2026 (schematic) as `build/venv/bin/python -m nukmeasure.spicerun benches/BENCH.sp --corner CORNER --param vdd=0.665` (or `--param rscale=0.8 --param cscale=0.8`), with the header's `.temp` line set to the crossing's temperature, because the runner takes the temperature from the corner. The results are listed below.

| Block | Bench | Crossing | Figure | Limit or design target | Result |
|---|---|---|---|---|---|
| cp | cp.sp | a | icp_error_pct 0.59, mismatch -0.22 %, iup 38.83 µA | error at most 3 % (design target) | met |
| cp | cp.sp | a | vprop drift, disabled, worst mean -0.51 mV (peak 3.01) | 75 mV | met |
| cp | cp.sp | b | icp_error_pct 2.12, mismatch -1.55 %, iup 41.13 µA | error at most 3 % | met |
| cp | cp.sp | b | vprop drift, disabled, worst mean +4.03 mV (peak 5.71), off current 1.35 µA | 75 mV | met |
| cp | cp.sp | c, ss | icp_error_pct 2.82, mismatch -1.00 %, iup 39.78 µA | error at most 3 % | met |
| cp | cp.sp | c, ss | vprop drift, disabled, worst mean +2.60 mV (peak 3.67) | 75 mV | met |
| cp | cp.sp | c, ff | icp_error_pct 0.53, mismatch -0.53 %, iup 40.06 µA | error at most 3 % | met |
| cp | cp.sp | c, ff | vprop drift, disabled, worst mean -0.62 mV (peak 5.66) | 75 mV | met |
| pfd | pfd.sp | a | up 158.4 ps, dn 139.9 ps at 20 ps skew (gain 0.92), reset 140.9 ps, net charge 0.38 fC | no dead zone: gain at least 0.8 at 20 ps | met |
| pfd | pfd.sp | b | up 121.7 ps, dn 104.9 ps (gain 0.84), reset 103.8 ps, net charge 0.21 fC | gain at least 0.8 | met |
| pfd | pfd.sp | c, ss | up 171.8 ps, dn 155.3 ps (gain 0.82), reset 154.7 ps, net charge 0.43 fC | gain at least 0.8 | met |
| pfd | pfd.sp | c, ff | up 98.2 ps, dn 79.8 ps (gain 0.92), reset 79.4 ps, net charge 0.12 fC | gain at least 0.8 | met |

Each cp run took 44 to 52 s of CPU and each PFD run 70 to 80 s. The PFD runs at a and b were first made with the first cut's single 40 nm diodes in the PFD bench's bias stand-in, which ran its pumps at about 29 µA. They were run again after the stand-in was made of two 20 nm gates, and the table holds the second runs. The PFD's figures at tt, ss and ff on the second cut's pump are those of Section 3 to within 0.1 ps (up 128.4, 171.8, 98.2 ps).

## 5. Design failures met

1. Single-device current sources (nmos_lvt or pmos_lvt, L from 40 to 120 nm) lost 8 to 12 % at the low-headroom end of vprop ± 0.15 V at ss. A longer L did not help. The sources became slvt-over-lvt self-cascodes at about 0.1 µA a fin.
2. With the dn side fed by a pbias copy, dn was 9.5 % below up at ss. The single L=40n copy sat about 0.2 V below its diode's Vds and the PMOS enable switch in series dropped 90 mV. The dn reference is now a self-cascode copy of the up side's own gate line.
3. lvt steering switches of 12 and 16 fins dropped 47 and 68 mV at 40 µA, because their gate drive at mid-rail is only about 0.35 V. They are now slvt with 24 (NMOS) and 32 (PMOS) fins, about 15 mV.
4. The operating point with the pump disabled failed at ff cold, since the mid nodes of off self-cascode stacks are set by leakage alone. The benches use `.option rshunt=1e10` (0.1 nS a node).
5. With KLU and the pump as load, the transient took about 30 Newton iterations a time point and did not finish 1.6 ns in 5 minutes. The PFD bench uses the default solver, which also finds the operating point with the kit flip-flops here. Loosening abstol to 100 pA under KLU removed the problem at rest but not at the edges. Without KLU the ss run still stalled past 15 minutes, and it finishes in under 2 minutes with abstol at 100 pA, which the bench now sets.
6. The bench runner places the corner's `.param` lines ahead of the deck, so the deck's own default line (vdd=0.7, rscale=1, ...) wins and every corner runs at the typical supply and passives. The figures in Section 3 were taken with that default line dropped. The ss figures changed from 4.2 % to 6.0 % error in the first pump design, so the runner must be fixed before corner figures are trusted.
7. A `.csparam` named vdd is hidden by the node vector v(vdd) of the last analysis, so `$&vdd` expanded to a whole waveform. The benches name it supply.
