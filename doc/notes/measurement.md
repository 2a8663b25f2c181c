# Loop-run measurement

A loop run is reduced to its figures by `nukmeasure/edges.py`, which reads the ngspice `wrdata` file of the run and prints one `name = number` line for each figure. The deck must write the file with `set wr_singlescale` and `set wr_vecnames`, for example `wrdata loop.txt v(ref) v(fb) v(clk_out) i(vdd)`. The first line then names the columns, starting with `time`, and the reader finds every signal by that name.

## 1. Method

Every edge is the time at which a signal crosses the threshold (vdd/2 unless `--level` is given), found by linear interpolation between the two samples that straddle it. Rising and falling edges are kept apart.

Each reference rising edge after the settling time owns a window that runs from the midpoint with the previous reference edge to the midpoint with the next one. The windows tile the run, so the fb rising edges in a window must number exactly one, and any other count is a slip. The offset of a reference edge is t_fb - t_ref for the nearest fb edge, positive when fb comes after ref. The run is locked when no window after settling holds a slip and every offset of the last 16 reference cycles lies within ±5 ps of their mean. A reference edge counts only when its whole window lies inside the run.

The reference spur is taken from the output's rising edges, one phase sample an edge, over the last K reference cycles (K = 16 unless `--cycles` is given). N is the reference period over the output period, rounded. The K·N edge times are fitted by least squares to a line (the ideal clock with the mean period) together with a cosine and a sine at every harmonic h·f_ref below f_out/2. Over whole reference periods these are the DFT bins at h·K. The peak phase of a harmonic is 2π times its amplitude over the fitted period, and a phase modulation of peak φ gives sidebands of φ/2 of the carrier (Jacobi–Anger expansion with J1(φ) ≈ φ/2, NIST Digital Library of Mathematical Functions, Sections 10.12 and 10.7). The spur is therefore 20·log10(φ/2) dBc, floored at -200 dBc.

Power is the mean of -i(vdd)·vdd over the same K reference cycles, integrated by the trapezoid rule on the run's own time steps. ngspice gives a source's current as flowing into its positive node, so a supply that delivers power has a negative current. Duty is the high time over the period of every output cycle in the same window, averaged.

## 2. Figures

The figures below are printed in this order.

| Figure | Unit | Meaning |
|---|---|---|
| locked | 1 or 0 | no slip after settling and every offset of the last 16 cycles within ±5 ps of their mean |
| offset_ps | ps | mean fb-to-ref offset over the last 16 reference cycles |
| offset_spread_ps | ps | largest minus smallest offset over the same cycles |
| slips | count | windows after settling without exactly one fb edge |
| ref_spur_dbc | dBc | output phase modulation at f_ref |
| harmonic_spur_dbc | dBc | largest of the harmonics h·f_ref below f_out/2, h = 1 included |
| harmonic_spur_k | | harmonic number h of that largest one |
| divide_ratio | | N found from the output and reference periods |
| power_mw | mW | mean supply power over the last K reference cycles |
| out_duty_pct | % | output duty over the same cycles |
| ref_cycles | count | reference cycles analysed after settling |

A run that did not lock still prints every figure, with `locked = 0`.

## 3. Usage

The run at 4.0 GHz is measured with the command below.

```
python3 -m nukmeasure.edges loop.txt --ref 'v(ref)' --fb 'v(fb)' --out 'v(clk_out)' \
    --supply 'i(vdd)' --vdd 0.7 --fref 250e6 --settle 300e-9
```

The options are listed in the following table.

| Option | Default | Meaning |
|---|---|---|
| --ref, --fb, --out, --supply | v(ref), v(fb), v(clk_out), i(vdd) | column names, matched without regard to case |
| --vdd | 0.7 | supply voltage for the threshold and the power, V |
| --fref | 250e6 | reference frequency, Hz (the measured reference must agree within 1 %) |
| --settle | 0 | time before which no reference cycle counts, s |
| --cycles | 16 | reference cycles in the spur, power and duty window |
| --level | vdd/2 | edge threshold, V |

The functions `read_waveform`, `rising_edges`, `falling_edges`, `pair_edges`, `lock_figures`, `phase_spur`, `mean_power`, `duty_cycle` and `measure` can be imported by other scripts.

## 4. Inputs that fail

A figure is never printed from an input that cannot be measured. The command then exits with status 1, prints a message on stderr and prints no figure line. The cases are listed below.

| Input | Message names |
|---|---|
| missing file | no such file |
| empty file, or a header without two rows | empty file, fewer than two rows |
| first line without column names | the missing `set wr_vecnames` |
| a column name repeated | the missing `set wr_singlescale` |
| short or long row (truncated file) | the line and its field count |
| field that is not a number, or not finite | the line or data row |
| time that runs backwards | the time and data row |
| column not in the file | the column and the columns that are there |
| reference not at --fref | both frequencies |
| fewer than K + 1 reference cycles after settling, too few output edges, N below 3 | the count found and the count needed |

Equal neighbouring times are accepted, because 8 printed digits can print two close steps of a long run alike.

## 5. Tests

`tests/test_edges.py` builds clocks in Python with known edges, writes them in the `wrdata` layout with 8 digits and runs both the functions and the command. It needs no ngspice and runs in about 5 s with `python3 -m pytest -q tests/test_edges.py`. The window tests build runs whose spur, duty and supply current change partway, so a figure taken over the wrong cycles reads the other value. `tests/cases/wrdata_sample.txt` was written by ngspice-45 from `tests/cases/wrdata_sample.sp` and checks the real file layout. The known answers are given below.

| Case | Known answer |
|---|---|
| fb 7 ps after ref, and 7 ps before | offset_ps = 7.0 and -7.0, within 0.1 ps |
| ref and fb columns swapped on the command line | offset_ps = -7.0 |
| falling fb edges in place of rising ones | offset moves by the fb high time |
| clean run | locked = 1, no slip, spread 0 |
| one fb edge missing, or one extra, outside the last 16 cycles | slips = 1, locked = 0 |
| offset drifting 20 ps over the window, both directions | locked = 0, spread 20 ps |
| offset wandering ±4 ps | locked = 1 |
| offset spike of ±6.5 ps at two places | same spread, locked = 0 |
| 4 GHz clock with 1 and 10 mrad peak at 250 MHz | 20·log10(φ/2) within 0.5 dB |
| peak doubled | 6.02 dB higher, within 0.05 dB |
| 4 cycles with a 2·10⁻⁴ frequency error | within 0.05 dB |
| harmonics of 1 and 3 mrad in both orders | the 3 mrad harmonic is picked |
| -1 mA and +1 mA at 0.7 V | 0.7 mW and -0.7 mW |
| pulsed current on uneven steps | exact mean, where a sample mean reads 1.4 mW |
| output duty 40 % and 55 % | within 0.05 % |
| ngspice sample file | locked, 7 ps, 0.7 mW, 40 % |
| every input of Section 4 | exit status 1, message, no figure |
| 10 mrad, 42 % duty and 3 mA in the first cycles, 1 mrad, 55 % and 1 mA in the last 16 | the last values |
| ten-cycle run from -50 ps decaying by 0.9 a cycle toward -19 ps, spur and current changing after cycle 4 | first offset -50 ps, spur and power of the last five cycles |
| the same run from +40 ps toward +5 ps | first offset +40 ps, correction right |

## 6. Findings

A line fitted on its own takes up part of every sine in the window, so a DFT of its residue reads the spur up to 6/(π·K)² low (0.34 dB at K = 4, 0.02 dB at K = 16). The line and the harmonics are therefore fitted together, which is exact for a periodic modulation on a clock with a frequency error.

With a 500 ps time step, ngspice stepped over the end of a 20 ps pulse edge in the sample deck, and the interpolated crossing moved by 10 ps. A run with coarse steps near its edges shows a false spur and duty error, so the loop run must keep its steps at 1 ps or less, as ASAP7 needs anyway.

The supply current must be integrated over the run's own steps. A plain mean of the samples weights the densely stepped edges, where the current flows, and overstates the power.

A runt on fb crosses the threshold and counts as an edge, so it is reported as a slip. No hysteresis is applied, because a runt on the divider output is a fault that the lock figure must show.

The 8 printed digits of `wrdata` resolve 10 fs at 400 ns, against 0.45 ps of peak timing error for a -45 dBc spur at 4 GHz. `nukmeasure/spicerun.py` sets `numdgt=10`, which gives 10 digits in the file.

The check that every reading instant of `early` lies inside the run looked at the first and last instants of the list alone, so an instant out of order outside the run was read from the clamped end of the waveform. The bench passes its instants in order, so no figure was affected. A test with the outside instant first and last in the list found it, and the check now takes the earliest and latest instants.

The DAC codes' steps are removed from a phase-step run through the loop's own decay, not as their accumulated phase. A kick of 0.37 ps six cycles before the end has decayed to 0.5 to 0.6 of its size there, so the accumulated phase would leave part of the dither in the fit.

The model's DAC codes were first read from the third column of its trace. When the trace gained the ring frequency and the band ahead of the code, that column held the band, so a loop bench run at tt read the model's codes as 10 in every cycle, took out no code steps and gave a model error of 1.45 % in place of 2.34 %. The codes are now read from the column that the trace's header names, and a trace without that header or with a line of another width fails. The known-answer test writes the trace in its present layout, and it fails on the reader that took the third column.

## 7. Row figures

The loop bench combines its runs into the figures of the rows with `nukmeasure/rows.py`. The figures are listed below with the run that gives each.

| Figure | Run | Rule |
|---|---|---|
| locked_settling | settling | one fb edge in every reference window from the start edge on, every offset of the last 16 cycles within ±1 ps of their mean, the means of their first and last eight within 0.25 ps of each other (offset_drift_ps), early read as both 1 and 0 within those 16 cycles, and the logic's lock flag risen and held high to the end of the run (lock_flag_held) |
| lock_flag_cycle_settling | settling | reference edge, counted from the start edge as 0, after which the logic's lock output is first high (a note says so when it has not risen) |
| locked | both | locked_settling, and the ten-cycle transistor run has one fb edge a cycle and a correction of the right sign |
| static_phase_error_ps | settling and detector | \|settling offset + seed offset − nominal offset\| for each of the 30 seeds, printed only when locked_settling is 1 |
| ref_spur_dbc, power_mw | transistor | last five of the ten cycles (Section 1) |
| model_error_pct | transistor and model | 100·\|(1 − a_model) − (1 − a_tr)\| / (1 − a_tr), with a the decay factor a cycle fitted to each run after the same 100 ps step, the rest of each run fitted (Section 7.1) |
| model_error_fixed_rest_pct | transistor and model | the same with each run's rest held at its own pre-step point: the detector's flip skew for the transistor run, and the mean offset over the eight cycles before the step for the model |

A reference edge of the settling run counts when its window ends at least one reference period before the end of the run. The decision of the BBPD is read from `early` at 0.75 of the reference period after each reference edge, because early is held for the whole cycle after the edge that decided it, and a decision that settles late in the cycle is still read right. A level between 20 % and 80 % of vdd there fails the measurement, and so does a reading instant outside the run. The spread printed is twice the largest deviation from the mean of the last 16 offsets, the width of the band that the ±1 ps criterion allows, and `early_share` is the share of those 16 cycles with early at 1. The flag is read from its crossings, so a fall between two reference edges also counts, and it must read high at the run's last point. A note after the static phase error and after the spur names the run that gave each. The settling run's own detector has no mismatch, so a seed moves the loop's offset by its offset less the nominal one. When the settling run is not locked the bench prints a note with the reason (spread, drift, slips, one BBPD sign, or a lock flag that did not rise or fell again) and no static phase error, so the row is missing at that corner.

### 7.1 Decay of the phase step

Each run's offsets are fitted over cycles 1 to 9 after the stepped edge (cycle 0) to

    e(k) = r + A·a^(k−1) + D(k),    D(1) = 0,    D(k+1) = a·D(k) + d(k)

where d(k) = −(c(k) − c̄)·LSB·T²/N is the move of the next fb edge that the DAC code c(k) of cycle k gives against the mean code of cycles 1 to 8. At tt a code one LSB (0.37 MHz) higher for one period T = 4 ns at N = 16 brings fb 0.37 ps earlier, which is the size of the first-order delta-sigma's dither. The loop decays such a kick like any other phase error, so it is removed through the same factor a. The rest r and the amplitude A are linear and are solved by least squares for each trial a, and a is the minimum of the residual over 0.005 to 0.995 (a grid, then golden section). The rest is therefore a fitted term of each run. Cycle 0 is left out, because the pump comes on partway through the cycle before it and the ring's pole shapes the first correction. A fit whose best factor lies at either end of the range, or whose rms residual is more than 2 % of A, fails the measurement.

The transistor run's codes are read from its eleven code bits at the same instant as early. The model's codes come from its trace, whose line at each reference edge holds the code of the cycle that the edge ends. The LSB of the transistor run is the DAC step at the settling run's code that the balance runs measure at the corner (Closed loop: notes on the loop bench, Section 1.1), and that of the model is the slope of its ring table at the band and code at which it rests. The model writes clk_out edges rather than fb, so its offsets are taken from the nearest clk_out edge and kept continuous by whole output periods. The constant that this adds goes into the rest. The correction of each run (first offset less the mean of the last two) is still printed, for comparison with earlier runs.

### 7.2 Tests

`tests/test_rows.py` holds the known answers below.

| Case | Known answer |
|---|---|
| 20 equal offsets, signs alternating | locked |
| same offsets, early always 1 or always 0 | settled, not locked |
| one offset 1.3 ps off, early or late, in either place | not locked |
| offsets ±0.9 ps | locked |
| offsets −3 ± 0.4 ps through a waveform | spread 0.8 ps, offset −3 ps |
| a missing or extra fb edge anywhere | not locked |
| early 1 for 30 cycles, then alternating for 16 | early share 0.5 |
| early settling 0.6 of a period after each edge | every decision read right |
| levels at 19 % and 81 % of vdd, and at 21 % and 79 % | 0 and 1, and failures |
| a reading instant before or after the run, first or last in the list | failure |
| a run ending one period after its last reference edge, and one ending 0.6 period after it | that edge left out, the figures from the others |
| settling run decaying by 0.85 a cycle to −4 ps and to +6 ps, lock output rising on edge 40 | locked, offset within 0.05 ps, flag cycle 40 |
| either run failing | locked = 0 (all four combinations) |
| loop −10 ps, seeds +3 and −2 ps, nominal +0.5 ps | 7.5 and 12.5 ps |
| loop +4 ps, seeds +1 and +9 ps, nominal −2 ps | 7 and 15 ps |
| settling run not locked by spread, by one sign of each kind or by slips | no static phase error, a note naming the reason |
| one code step of 0.37 MHz at N = 16 | 0.37 ps earlier fb |
| noise-free step from −22 ps with the delta-sigma's dither at 1341.45 | rate 0.105 and rest within 1e-6, residual below 1e-17 s |
| the same with the codes left out, inverted or at twice the LSB | rate off by more than 1 % |
| the same with 30 ps added to cycle 0 | rate unchanged |
| ten pairs with fixed seeds: transistors resting at −22 ps and the model at −4 ps, different dither, 0.1 ps of edge error in each | equal gain below 7 % (largest 5.4 %), rests within 3 ps; half the gain above 40 % (smallest 43 %), twice above 80 % (smallest 95 %) |
| rates 0.2 and 0.1 in both orders | 50 % and 100 % |
| code bits through a waveform, codes 0 to 2047 | every code read right |
| model trace with a code a line | the code of each cycle from the line at its end |
| model edges crossing half an output period | offsets continuous |
| too few offsets or codes, a value that is not finite, no step, a growing offset, residual above 2 %, a negative LSB | error |
| edge file or trace missing, garbled, short, not rising or not finite | error |
| balance runs 0.4 ps apart in skew with a rising gain and step, and 0.6 ps apart | failure of the span check alone, and the level |

`tests/test_stepfit.py` holds the known answers of the step fit (`nukmeasure/stepfit.py`), among them a drift of 8·10¹³ Hz/s that fails over the 14 ns window though it stays within the limit over the 4 ns before the step, windows of 0.9 and 1.1 reference periods after the step, 7 and 8 edges before it, and the midpoint times of the cycle table.

### 7.3 Mutants

Each mutant below was applied by hand to a copy of the tree (never to the product) as one of the patches in `tests/cases/mutants/`, each of which opens with a line naming it a deliberate test bug, and the three test files `tests/test_rows.py`, `tests/test_stepfit.py` and `tests/test_edges.py` were run on that copy. Every mutant made at least one test fail. The mutants of the first table are the eleven of finding H8, with a second form where the finding's wording allows more than one.

| Mutant | File | Tests that failed |
|---|---|---|
| balance span check removed, the one-code check kept | rows.py | span too small fails alone |
| balance span threshold halved | rows.py | span too small fails alone |
| early read at half the period | rows.py | early read late in the cycle |
| settling edges paired up to the run's end | rows.py | edges end a period before the run; run ending within a cycle |
| `pair_edges` ignoring its stop time | edges.py | the same two |
| spread without its factor 2 | rows.py | spread is twice the largest deviation |
| unresolved band from 10 % of vdd | rows.py | level at 19 % resolves |
| unresolved band to 90 % of vdd | rows.py | level at 81 % resolves |
| sampling-range check removed | rows.py | sample outside the run (four cases) |
| sampling-range check on the first and last instants only | rows.py | sample outside the run (two cases) |
| `early_share` over the whole run | rows.py | early share of the last cycles |
| step fit's drift judged over the window before the step | stepfit.py | drift over the whole window; drifting ring fails |
| step fit's drift fitted over every edge | stepfit.py | 16 tests |
| one-period window check removed | stepfit.py | window within one period fails |
| edge minimum on one side only | stepfit.py | 7 edges before; step outside the run |
| edge minimum of 4 | stepfit.py | 7 edges before |
| cycle time at its end edge, not its midpoint | stepfit.py | cycle midpoints; cycle table times |

The mutants of the decay fit and the static phase error's gate are given in the following table.

| Mutant | Tests that failed |
|---|---|
| a higher code moves fb later | exact fit; dither bias; stepped cycle; two of the ten noisy pairs |
| code steps removed as accumulated phase, without the loop's decay | exact fit; dither bias; stepped cycle |
| code step's move of fb halved | exact fit; dither bias; stepped cycle |
| cycle 0 fitted too | exact fit; stepped cycle |
| model error taken against the model's rate | twice the gain (ten pairs); error against the transistors |
| model code read at the start of its cycle | trace codes at the end of each cycle |
| static phase error printed from a run that is not locked | not locked (four cases) |
| decay fit's residual check removed | agreement inputs that fail |

The mutants of the earlier review (F4) were applied again in the same way to the present code, and each made at least one test fail.

| Mutant | Caught by |
|---|---|
| static phase error's seed offset or nominal offset with the wrong sign | static phase error known answers |
| `locked` from the settling run alone, or from the transistor run alone | both-runs cases |
| power doubled in the transistor-run measurement | ten-cycle run |
| spur of the transistor run taken at twice the reference period | ten-cycle run |
| first offset of the transistor run with the wrong sign | ten-cycle run |
| spur, power and duty window of the settling run, or spur and power window of the transistor run, on the first cycles | window cases |
| settling tolerance of 5 ps in place of 1 ps, or both signs not required | settling cases |
