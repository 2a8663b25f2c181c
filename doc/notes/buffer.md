# Buffer bench

## 1. Design

The buffer bench measures the duty cycle at clk_out with the ring at 4.0 GHz driving outbuf into the 150 fF spine, under 30 named mismatch seeds at each corner. It is the command bench `buffer` (`benches/buffer.py`), and signoff's row `duty_cycle` reads every `buffer.duty_pct` that it prints against 47 to 53 %.

The deck holds the ring with both of its loads on the ring node (div2 and outbuf), outbuf into 150 fF, and 1 fF·wscale of wire on every net between blocks. The ring runs in band 8 (band3 alone), and an ideal current sink on the ring's summing node (idac) stands for the DAC, so the bench needs no DAC code search. The bias sets nring and vbp. Its operating point is found once at the corner, and the ring runs are then given sources at those two voltages, because both nodes are filtered below 50 kHz and move by nothing over a few nanoseconds. vprop is returned to vbp through 5 kΩ·rscale with 0.8 pF·cscale, as the pump leaves it at rest. The static pins (pd, band, en) are tied to the rails. The leaves used are bias, ring, div2 and outbuf, and all four are listed as the bench's cells.

The bench runs in the following steps at each corner:

1. The bias's operating point gives nring and vbp, and the bench stops if the bias has not started.
2. The nominal ring (no mismatch) starts from zero with the supply ramped over 50 ps and vprop preset to vbp, and runs 3 ns. The frequency is measured from 1 ns on. Secant steps on the ideal current, starting from 0 and 40 µA, stop within 0.2 % of 4.0 GHz (at most seven runs).
3. The same run is repeated, keeping only its last 5 ps, and the node voltages of its last point are written as `.ic` lines (1256 nodes at tt). Every seed starts from that state.
4. Each seed `buf_s00` to `buf_s29` (generator seeds 0 to 29) gives every transistor of the ring and of outbuf, the transistors inside outbuf's kit cells included, its own delvtrand from `numpy.random.default_rng(seed)` with a sigma of 20 mV, in netlist order. Each kit cell instance of outbuf gets a private copy of its cell for this. div2 and the bias get no mismatch.
5. A seed first runs 1.2 ns at the nominal current. The nominal frequency curve, scaled by the seed's frequency, gives the current for 4.0 GHz, and the seed then runs 2.9 ns at that current. When that run misses 4.0 GHz by more than 2 %, a secant step sets the current again (at most three runs), as the loop would hold the seed's ring at the target.
6. The duty is measured at clk_out at half the supply over every whole period after the first 0.4 ns, at least seven and usually nine, by `nukmeasure/duty.py`. The waveform is noise-free and the periods repeat within 0.01 ps after the first period, so these periods give the same figure as a longer window.

The duty measurement interpolates the crossings linearly between samples, takes the high time over whole periods from one rising crossing to the next, and fails on fewer than the required periods, on crossings that do not alternate, on a period more than 10 % from the median (a lost or extra pulse), on a value that is not a number, on time that does not increase, and on a missing, empty or garbled file. Its tests (`tests/test_duty.py`) check a 40, 50 and 53 % clock to 0.01 %, the inverted clock (60 %), a clock at twice the period, the window's start, the ngspice sample of `tests/cases/wrdata_sample.txt` (40 % at 1 GHz), and every failure above.

## 2. Results

The figures of the bench on the present ring (schematic, the ring of the main branch before its ratio mirrors are changed) are listed below. Each row comes from one run of `build/venv/bin/python benches/buffer.py --corner CORNER`, by hand on this machine on 21 December 2026, with other simulations running beside it.

RESULTS_TABLE

## 3. Failures met

1. The first seeds started from the nominal state drifted from 247 to 240 ps a period over 3 ns, even without mismatch. The nominal run started vprop at 0 V, and vprop settles with the 4 ns time constant of 5 kΩ and 0.8 pF, so the saved state was not at rest. The nominal run now presets vprop to vbp, and a seed without mismatch then continues at 249.99 ps.
2. At the nominal current the seeds ran from 3.26 to 5.27 GHz at tt. A single step by the nominal slope left seeds up to 5.6 % off 4.0 GHz, so each seed now uses the nominal curve scaled by its own frequency and a secant step when that misses by more than 2 %.
