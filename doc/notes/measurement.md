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

## 7. Row figures

The loop bench combines its runs into the figures of the rows with `nukmeasure/rows.py`. The figures are listed below with the run that gives each.

| Figure | Run | Rule |
|---|---|---|
| locked_settling | settling | one fb edge in every reference window from the start edge on, every offset of the last 16 cycles within ±1 ps of their mean, and early read as both 1 and 0 within those 16 cycles |
| lock_flag_cycle_settling | settling | reference edge, counted from the start edge as 0, after which the logic's lock output is first high (a note says so when it has not risen) |
| locked | both | locked_settling, and the ten-cycle transistor run has one fb edge a cycle and a correction of the right sign |
| static_phase_error_ps | settling and detector | \|settling offset + seed offset − nominal offset\| for each of the 30 seeds |
| ref_spur_dbc, power_mw | transistor | last five of the ten cycles (Section 1) |
| model_error_pct | transistor and model | 100·\|c_model − c_tr\| / \|c_tr\|, where c is the first offset less the mean of the last two after the same 50 ps step |

The decision of the BBPD is read from `early` at 0.75 of the reference period after each reference edge, because early is held for the whole cycle after the edge that decided it. A level between 20 % and 80 % of vdd there fails the measurement. The settling run's own detector has no mismatch, so a seed moves the loop's offset by its offset less the nominal one. The model writes clk_out edges rather than fb, so its offsets are taken from the nearest clk_out edge and kept continuous by whole output periods; only their change is used.

`tests/test_rows.py` holds the known answers below. Each mutant listed was applied to the code by hand once, and each made at least one test fail.

| Case | Known answer |
|---|---|
| 20 equal offsets, signs alternating | locked |
| same offsets, early always 1 or always 0 | settled, not locked |
| one offset 1.3 ps off, early or late, in either place | not locked |
| offsets ±0.9 ps | locked |
| a missing or extra fb edge anywhere | not locked |
| settling run decaying by 0.85 a cycle to -4 ps and to +6 ps, lock output rising on edge 40 | locked, offset within 0.05 ps, flag cycle 40 |
| either run failing | locked = 0 (all four combinations) |
| loop -10 ps, seeds +3 and -2 ps, nominal +0.5 ps | 7.5 and 12.5 ps |
| loop +4 ps, seeds +1 and +9 ps, nominal -2 ps | 7 and 15 ps |
| model equal to transistors, or shifted by a constant | 0 % |
| model with half or twice the loop gain (0.05 or 0.2 of the error a cycle against 0.1) | above 20 % |
| corrections of 20 and 10 ps in both orders | 50 % and 100 % |
| model edges crossing half an output period | offsets continuous |
| edge file missing, garbled, short, not rising or not finite | error |

The mutants tried are given in the following table.

| Mutant | Caught by |
|---|---|
| static phase error's seed offset or nominal offset with the wrong sign | static phase error known answers |
| `locked` from the settling run alone, or from the transistor run alone | both-runs cases |
| power doubled in the transistor-run measurement | ten-cycle run |
| spur of the transistor run taken at twice the reference period | ten-cycle run |
| first offset of the transistor run with the wrong sign | ten-cycle run |
| spur, power and duty window of the settling run, or spur and power window of the transistor run, on the first cycles | window cases |
| settling tolerance of 5 ps in place of 1 ps, or both signs not required | settling cases |
| model error taken against the model's correction | 50 % and 100 % case |
