# Bang-bang phase detector

The BBPD decides once per reference cycle whether fb's rising edge came before ref's. Both pins pass through identical two-stage buffers, and the two rising ramps that come out (fbt and reft) drive the two halves of one StrongARM sampler. The sampler's tail is switched by a third stage from the ref side, which is strong enough that the tail is on before either ramp reaches threshold. The sampler therefore compares two ramps that are copies of each other, and whichever rises first discharges its side first and wins. Its systematic offset is set by matching and not by the clock-to-aperture delay of the sampler. The fb side carries dummy copies of every stage that loads the ref side (clock driver, tail and precharge gate loads, flip-flop clock inverter), so that nref and nfb see the same load and the same Miller charge.

Each sampler output is buffered by a minimum inverter into a NOR latch, which holds early from one reference edge to the next while the sampler precharges in the low half of ref. A kit flip-flop (DFFHQNx1) clocked from the ref buffer samples the PFD's dn for pfd_early, with a kit inverter restoring the polarity from QN. Every internal net carries 0.15 fF·wscale.

## 1. Pins

The pins are listed below in the order of the subcircuit.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 0.70 V |
| ref | in | 250 MHz reference, rising edge samples |
| fb | in | divider output, duty near 50 % |
| dn | in | PFD's dn output |
| early | out | 1 when fb rose before ref at the last reference edge, held for the whole cycle |
| pfd_early | out | dn as sampled on the last reference rising edge |

The input loads, from the charge drawn over a 20 ps rising edge at tt, are given below. The ref and fb loads are equal by construction, which keeps the skew of the two driving gates at zero.

| Pin | Load |
|---|---|
| ref | 0.47 fF |
| fb | 0.47 fF |
| dn | 0.51 fF (kit flip-flop D pin) |

## 2. Operation

Within the window of ±2 ns set by fb's duty, early is 1 for fb leading and 0 for fb lagging. When fb leads by more than its high time, fb has already fallen at the reference edge and early reads 0. The integral path uses early only at its finer gears, after the PFD's sign has brought the phase into this window.

The pfd_early output reads 1 when dn is already high at the reference edge. Because the PFD raises dn one flip-flop delay after fb rises, pfd_early reads 1 only when fb leads by that delay less the threshold in Section 3. The lead that fb needs was measured with the project's PFD driving dn and is given below. When fb lags, dn is still low at the reference edge, so pfd_early follows the PFD's state, which is right over ±1 reference period and through cycle slips.

| Corner | dn after fb | fb lead for pfd_early = 1 |
|---|---|---|
| tt | 83 ps | 81 ps |
| ss | 117 ps | 116 ps |
| ff | 58 ps | 56 ps |

## 3. Results

The figures below are from the block testbench (`benches/bbpd.sp`) and the offset testbench (`benches/bbpd_offset.py`), both schematic with estimated wire loads. The offset is the fb-minus-ref skew at the pins at which early flips, over 30 seeds of delvtrand with sigma 20 mV on every transistor of the block. The kit cells (flip-flop and output inverter) have no mismatch, and they do not take part in the early decision. The first two groups of offsets were measured with identical INVx1 drivers on both pins. The last group drives the pins as the core does (Section 4), so its nominal offset holds the skew that the two drivers' edges give the detector.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| offset, worst of seeds 1 to 30, INVx1 drivers (ps) | 1.77 | 2.58 | 1.29 | |
| offset, standard deviation over the seeds, INVx1 drivers (ps) | 0.68 | 1.03 | 0.47 | |
| offset without mismatch, INVx1 drivers (ps) | -0.04 | -0.04 | -0.04 | |
| offset without mismatch, core's drivers (ps) | -2.22 | -3.39 | not run | |
| offset, mean and standard deviation over seeds 1 to 30, core's drivers (ps) | -2.02, 0.71 | -3.12, 1.07 | not run | |
| offset, largest distance of a seed from the nominal, core's drivers (ps) | 2.03 (seed 18) | 3.04 (seed 18) | not run | |
| resolve_ps, ref pin to early pin at ±0.1 ps skew | 53 | 73 | 40 | 1000 |
| early_hi, early over the cycle after fb leads by 5 ps (of vdd) | 0.9996 | 0.9997 | 0.9995 | |
| early_lo, early over the cycle after fb lags by 5 ps (of vdd) | 0.0005 | 0.0003 | 0.0006 | |
| pfd_early_threshold_ps, dn lead over ref at the pins | -2.9 | -2.9 | -3.0 | |
| power_uw at 250 MHz | 1.97 | 1.85 | 2.35 | |

A negative pfd_early threshold means that dn may rise up to that much after ref and still be taken as 1, because the flip-flop's clock comes from the ref buffer. The offset depends little on the state left by the cycle before. At tt without mismatch it is -0.04 ps after early = 1 and -0.12 ps after early = 0, measured with a search step of 0.08 ps. The block holds 64 transistors, 12 of which are dummy loads, plus the kit flip-flop (24 transistors) and one kit inverter.

## 4. Testbenches

The block testbench drives ref, fb and dn from pulse sources through kit INVx1 cells, loads every pin with 1 fF·wscale, and loads early and pfd_early with a kit INVx1 each. It steps fb's skew each cycle through 300, -5, 5, -0.1, 0.1, -1, 1, -20 and 20 ps, with dn high around every other reference edge. It then finds the pfd_early threshold by bisection on dn's edge, one reference edge a run. Its figures are listed below.

| Figure | Meaning |
|---|---|
| early_errors | cycles of the sweep whose early was wrong just before the next edge (must be 0) |
| pfd_early_errors | cycles whose pfd_early did not match dn at the edge (must be 0) |
| early_hi, early_lo | least and greatest early over the cycle after -5 ps and +5 ps, as a share of vdd |
| resolve_ps | the longer of ref pin to early pin at -0.1 ps and +0.1 ps |
| pfd_early_threshold_ps | dn lead over ref at the pins at which pfd_early flips |
| power_uw | mean detector supply power over eight cycles |

The offset testbench drives the pins as the core does. refb comes from the core's BUFx4 behind the loop bench's reference input (2 kOhm and 10 fF into a kit INVx2 and an INVx4), and fb from divcnt's output NAND2x1, whose rising input is a kit INVx1 in place of the retiming flip-flop's QN and whose other input is tied high. Each pin carries its 1 fF·wscale wire and the PFD's clock pin as its measured input capacitance (0.46 fF), and dn comes from a kit INVx1. The testbench takes a corner header and one or more netlists that hold `.subckt bbpd` and the kit cells, and is run as below.

```
python3 benches/bbpd_offset.py --header HEADER.spice --netlist CELLS.spice [--netlist KIT.spice] --dir RUNDIR \
    --seeds 30 --sigma 0.02 [--seed-base 1]
```

Seed k uses `numpy.random.default_rng(seed_base + k)`, one draw a transistor in netlist order. One ngspice process a seed starts from a supply ramp of 50 ps with `uic`, with no operating point, runs one reference edge at zero source skew to find the skew that the two paths give at the pins, and then runs one transient in which fb's source skew sweeps from 10 ps ahead of that skew to 1 ps behind it by 0.2 ps a reference cycle of 150 ps (`--step-ps`), at a 1 ps step limit. Each fb edge is paired with its reference edge at the pins, early is read at the next reference edge, and the flip is the midpoint of the single change of early from 1 to 0. The run fails on no change or more than one, a change within three cycles of either end, an unresolved level, a bracket wider than 1.5 steps, or a missing or garbled wave. The bench prints `offset_ps` for each seed and `offset_worst_ps`, and exits non-zero on a missing input, a failed run or a flip not found.

The sweep replaced a bisection of ten short runs of one reference edge each over ±10 ps, each from an operating point, under which seed 28 at ff failed in ngspice (NaN at the operating point under all three solvers). On the same seeds the two gave flips within 0.09 ps of each other at 0.1 ps a cycle (tt seeds 1 to 4 and 18, ss seeds 1, 2 and 18, ff seeds 1 and 2), and at 0.1 ps a cycle halving the rate moved seed 1's flip by 0.02 ps at tt and ss, doubling it by 0.05 ps at tt, and doubling the period by 0.03 ps. At 0.2 ps a cycle seed 1 and 2 at tt read -2.241 and -0.642 ps (-2.381 and -0.742 ps by bisection), seed 7 at ss -4.656 ps and seed 28 at ff -0.893 ps. A seed takes 22 to 26 s of CPU at 0.2 ps a cycle and about 31 s at 0.1 ps, against 8 to 18 s for the bisection, because every cycle of the sweep gives one decision (hand runs on a machine at a load of about 6 on 8 cores, 22 December 2026, schematic). The model bench's early offset sweeps at 0.078 ps a cycle, the last bracket of the bisection, which it keeps as the detector's window. The model bench's pfd_early threshold still bisects dn's edge over ±20 ps in 9 halvings of 0.45 ns runs, because pfd_early comes through the PFD and was still unresolved at 0.30 ns at ss (CI run of commit 12395a5).

## 5. Second cut and crossings

The detector was not changed in the second cut. Every device of the block is 20 nm long already, so its 64 transistors and the figures of Section 3 stand.

The block testbench was run once at the crossings that the specification's ranges allow: ss at 0.665 V and -40 °C (a), ff at 0.665 V and 125 °C (b), ss with rscale = cscale = 0.8 (c, ss) and ff with rscale = cscale = 1.2 (c, ff), each at the corner's own supply and temperature unless named. The runs were made by hand on 21 December 2026 (schematic) as `build/venv/bin/python -m nukmeasure.spicerun benches/bbpd.sp --corner CORNER --param vdd=0.665` (or `--param rscale=0.8 --param cscale=0.8`), with the header's `.temp` line set to the crossing's temperature, because the runner takes the temperature from the corner. The results are listed below.

| Block | Bench | Crossing | Figure | Limit or design target | Result |
|---|---|---|---|---|---|
| bbpd | bbpd.sp | a | early_errors 0, pfd_early_errors 0, resolve_ps 63.3, pfd_early_threshold_ps -2.78 | no error, resolved within 1 ns | met |
| bbpd | bbpd.sp | b | early_errors 0, pfd_early_errors 0, resolve_ps 51.9, pfd_early_threshold_ps -2.74 | no error, resolved within 1 ns | met |
| bbpd | bbpd.sp | c, ss | early_errors 0, pfd_early_errors 0, resolve_ps 72.9, pfd_early_threshold_ps -2.88 | no error, resolved within 1 ns | met |
| bbpd | bbpd.sp | c, ff | early_errors 0, pfd_early_errors 0, resolve_ps 40.0, pfd_early_threshold_ps -2.96 | no error, resolved within 1 ns | met |

Each run took 54 to 58 s of CPU. The offset over mismatch seeds (`benches/bbpd_offset.py`) was not run at the crossings.

## 6. Design failures

The following faults were met during design and fixed.

1. The first sampler compared fb against a mid-rail divider, clocked by ref through a matched buffer. Its offset was 6.2 ps at tt, because fb at full gate drive overtakes the mid-rail side during the evaluation, so fb arriving late still won. The fix compares the ref and fb ramps with each other and clocks the tail ahead of them, which brought the offset without mismatch to -0.5 ps.
2. The NAND latch sat directly on the sampler outputs, and its state changed their load. The flip moved by 0.55 ps between a previous early of 1 and 0. A minimum inverter on each output and a NOR latch behind them reduced this to below 0.1 ps.
3. The clock driver on nref switches a heavy load while its fb-side copy was unloaded, so the Miller charge on nref and nfb differed and the offset stayed at -0.35 ps. Gate loads equal to the tail and precharge devices on the dummy output brought it to -0.06 ps.
4. The kit flip-flop's operating point failed at ff (-40 °C) with NaN in the first iterations, without mismatch at first and then in five of the first ten seeds. Every deck holding the block uses `.option klu itl1=500 rshunt=1e10`, with which all 30 seeds converge at every corner.
5. With 2 ps time steps, some transients at ff aborted on the input edge and stopped with early at its initial value. The step is now held to 1 ps, and besides the abort message in the log, the offset script rejects any run that did not reach its stop time.
6. With the core's drivers, 5 of the 30 seeds at tt failed their operating point under KLU (transient operating point, time step too small), and one of them (seed 6) also under the default solver. The singular nodes were internal nodes of the sampler's precharge and tail devices. A seed whose operating point fails is run again with the default solver and then with KLU and `rshunt=1e9`, which solved seed 6. A shunt of 1 GOhm on a node of a few fF is a time constant of microseconds, far beyond the 0.30 ns run.
7. The PFD loading refb and fb as kit flip-flops made a seed cost 73 s of CPU at tt against 17 s with its pins as capacitors, and moved the nominal flip by 0.08 ps (-2.15 against -2.22 ps). The pins are loaded by the PFD's measured input capacitance.
8. Seed 28 at ff failed its operating point in the offset testbench under KLU, the default solver and a shunt alike (NaN), so the loop bench printed nothing at ff after its settling figures. Every seed now starts from a supply ramp with `uic` and finds its flip in one swept transient (Section 4), and seed 28 reads -0.893 ps at ff.
