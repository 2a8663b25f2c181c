# Closed loop: notes on the loop bench

## 1. How the run is set up

The loop bench (`benches/loop.py`) runs the nine leaves through `circuits/nukcore.spice` with the integral-path logic in `d_cosim` (Verilator). The preset band and code come from the ring bench (`benches/loop_presets.toml`). The bias alone is solved for its operating point and every loop run starts from that state with every other node at 0 V (`uic`). A first free run with the logic held in reset (pump off) measures the ring frequency at the preset code. The code is corrected by the band's DAC step, and a second free run at the corrected code gives the feedback edges and the delay from the reference source to `refb`. The main run then places a reference edge the chosen phase error after a feedback edge at the detectors, and the logic enables the pump one reference cycle before that edge.

## 2. Design failures met

1. The operating point of the whole loop did not converge (gmin, source stepping and the transient fallback all failed). The kit's flip-flops and the dividers' dynamic nodes leave the matrix singular. A shunt of 1 GOhm on every node rescued one version, but it loads the 10 MOhm nring filter by about 1 % and failed again after the blocks changed. Fix: only the bias is solved, and the runs start from its state with `uic`. The ring, dividers and logic settle within a few nanoseconds.
2. `d_cosim` drives every output low through the operating point, so the blocks started at code 0, band 0 and a modulus of 1 (m = 0). Fix: each logic output passes an XSPICE gate that gives its reset level for the first 10 ps.
3. Idle BSIM-CMG devices (the 29 kit buffers that drive the controls) failed ngspice's 1 pA current test for many Newton iterations a step. Fix: `abstol=1e-11`, which cut the iterations from about 7 to 2 a step with feedback edges unchanged within 10 fs.
4. With a 5 ps step limit the run aborted at a reference edge (time step too small), in trap and in gear. The aborting node was not recorded; removing the BBPD removed the abort. Fix: a 2.5 ps limit (100 steps a cycle at 4 GHz), which ran clean at tt, and a 2 kOhm, 10 fF source impedance on every stimulus that reaches a kit cell. At ff the run still stalled at the first reference edge with 2.5 ps, so a run that stalls is repeated with half the step limit, twice at most, and the limit used is printed (`step_ps`).
5. The first phase-error setting placed the reference source 100 ps after a feedback edge, which put about 125 ps between them at the detectors. Fix: the free run measures the delay from the source to `refb`, and the main run subtracts it.
6. The whole loop on transistors costs 13 to 19 s of CPU a nanosecond at tt with a 2.5 ps step limit (12 ns test runs and the ten-cycle transistor run), 1.5 to 2 hours a corner for 400 ns, and twice that at ff, where the run needs a 1.25 ps limit. This is over the 30 minutes that the specification allows a corner, so the bench runs the specification's two-run form, and the whole transistor loop is the make target `loop-whole`.

## 3. The two-run form

The settling run replaces the ring, the dividers, the output buffer and the control buffers by fitted stand-ins (`benches/behavioural.spice`, fitted by `benches/behavioural_fit.py`), keeps bias, PFD, pump, BBPD and DAC on transistors with the logic in `d_cosim`, and runs 60 reference cycles (240 ns, six time constants of the proportional path) from a 100 ps phase error. The transistor run starts every block on transistors 50 ps from lock and runs ten reference cycles. It must show one feedback edge for every reference edge and an offset that shrinks to less than 0.8 of its first value. The bench prints each figure with the run it comes from. `locked` is 1 only when the settling run is locked and the transistor run has the right count and a correction of the right sign. The reference spur and power come from the last five cycles of the transistor run. CI makes the transistor run at tt alone, because it takes about 30 minutes of CPU there and twice that at ff; `loop.py --all-corners` makes it at every corner.

## 4. Free runs

7. The ring starts from 0 V on its internal nodes and takes about 12 ns to settle after the start (3.905, 3.973, 4.0012 and 4.0016 GHz over successive 4 ns windows at tt). A frequency taken from 8 ns on read 1.9 MHz low, the corrected code left the ring 1.5 MHz fast, and the ten-cycle transistor run moved the offset from -20.6 ps to -29.8 ps. Fix: both free runs last 18.8 ns and the frequency is taken from their last 4.5 ns.
8. The reference buffer gave a spurious edge as it started from 0 V, which put the measured reference delay one period off. Fix: each source crossing is paired with the first refb edge after it.
9. At ss one code correction by the ring bench's LSB left the settling run 0.7 MHz fast, and the proportional path held a static offset of -22 ps, because the integral path starts in its finest gear and needs microseconds to take that up. A preset gear of 8 took it up, but then swung the offset over 16 ps for 40 cycles. Fix: a second correction by the slope that the first one measured, down to 0.1 MHz.
10. A settling run started from the converged state computed by short runs (detector flip point, pump charge, free runs) did not reach the BBPD's balance: in the finest gear the code was 1.7 LSB (tt) and 6 LSB (ss) off, which the finest step cannot take up in 72 cycles, and in gear 12 the loop hunted about the flip point with a period of about 60 cycles over 110 cycles. The stand-in dividers also quantise fb to the simulator's time steps (up to 1.7 ps). Not fixed yet: the bench in CI keeps its earlier start, and the runs are listed in the README (Section 2.5).
11. The new logic drives bias_pd and fast_start as well. The override start holds both low, and the bench keeps its own start sequence (pd low, the bias filter bypassed for 10 ns), so the two outputs are only loaded in the deck.
12. In the CI run on the whole logic the settling run at tt began about 1.8 ns from lock instead of 100 ps and did not settle in 60 cycles. Under Verilator inside d_cosim the logic's synchronised reset has no falling edge at time 0, so its registers showed 0 (m = 0, band 0, pump code 0, en low) until the first reference edge after the release, and the stand-in divider, which picks its modulus from m, started fb late. Fix: the gates that hold every logic output at its preset now hold until one reference cycle after the release (the whole run in the free runs), when the logic shows the same levels.
