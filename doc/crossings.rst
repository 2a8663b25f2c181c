==============================
nukcoreclock corner crossings
==============================

1. Conditions
=============

The signoff corners pair the slow process with low supply and heat and the fast
process with high supply and cold. Each block's shortest bench was also run once,
outside CI, at the crossings that the specification's ranges allow. The conditions
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - Label
     - Crossing
     - Setting
   * - a
     - slow and cold
     - ss models, 0.665 V, -40 °C, nominal passives
   * - b
     - fast and hot at low supply
     - ff models, 0.665 V, 125 °C, nominal passives
   * - c-ss
     - passives against transistors
     - ss models at the corner's supply and temperature, rscale = cscale = 0.8
   * - c-ff
     - passives against transistors
     - ff models at the corner's supply and temperature, rscale = cscale = 1.2
   * - a-tt
     - typical and cold at low supply
     - tt models, 0.665 V, -40 °C, nominal passives (bias bench only)
   * - a-ff
     - fast and cold at low supply
     - ff models, 0.665 V, -40 °C, rscale = cscale = 0.8 (bias bench only)

Every run is a schematic simulation with the estimated wire loads, made by hand on
21 December 2026 on the second cut of the blocks, through the block's bench with
the supply, temperature and passive scales set on the command line or in a copy of
the corner's header. The ring and bias runs were made before the DAC's second cut
and before the ring's core devices were last changed, so the ring's reach at the
crossings is also carried by the ring bench's cold run in CI (Section 3).

The bias rows were run again on 22 December 2026 with the bias bench's supply ramp
written in 50 ps pieces (bias note, Section 9), which let the bench run at a-tt and
a-ff, where it had stopped at 0.602 ns. The rows give the start of nring and, in
brackets, of vbp, both from the end of the supply ramp with fast_start high.

2. Results
==========

The results are listed below, one row a block and crossing. A figure's limit is
the specification's where one exists, and otherwise the block's design target of
the architecture.

.. list-table::
   :header-rows: 1
   :widths: 10 12 8 50 20

   * - Block
     - Bench
     - Crossing
     - Figures
     - Result
   * - ring
     - ring bench
     - a
     - fmin 0.900 GHz, fmax 4.671 GHz, overlap 73.6 %, Kp 1.67 GHz/V, 4.0 GHz with 308 MHz of DAC margin
     - met
   * - ring
     - ring bench
     - b
     - fmin 1.637 GHz, fmax 8.203 GHz, overlap 77.8 %, Kp 2.75 GHz/V
     - met
   * - ring
     - ring bench
     - c-ss
     - fmin 1.439 GHz, fmax 6.758 GHz, overlap 77.0 %, Kp 2.73 GHz/V, cold margin 525 MHz
     - met
   * - ring
     - ring bench
     - c-ff
     - fmin 0.909 GHz, fmax 5.002 GHz, overlap 73.9 %, Kp 1.64 GHz/V, cold margin 411 MHz (run at -40 °C, windows 1.6 times longer)
     - met
   * - bias
     - bias bench
     - a
     - ring mirror 183.4 µA (branch 202 µA), start 58.3 ns (76.0 ns), vbp shift 3.12 mV for 60 µA
     - met
   * - bias
     - bias bench
     - b
     - ring mirror 290.4 µA, start 21.9 ns (33.8 ns), vbp shift 4.56 mV
     - met
   * - bias
     - bias bench
     - c-ss
     - ring mirror 241.9 µA, start 23.4 ns (35.6 ns), vbp shift 6.68 mV
     - met
   * - bias
     - bias bench
     - c-ff
     - ring mirror 197.9 µA, start 50.6 ns (71.6 ns), vbp shift 1.76 mV
     - met
   * - bias
     - bias bench
     - a-tt
     - ring mirror 222.2 µA, start 40.4 ns (52.3 ns), vbp shift 2.60 mV
     - met
   * - bias
     - bias bench
     - a-ff
     - ring mirror 277.2 µA, start 26.0 ns (33.4 ns), vbp shift 2.21 mV
     - met
   * - idac
     - DAC bench
     - a
     - worst fine step 1.143 LSB from nominal over 30 seeds (limit 2)
     - met
   * - idac
     - DAC bench
     - b
     - worst fine step 0.648 LSB
     - met
   * - idac
     - DAC bench
     - c-ss
     - worst fine step 0.642 LSB
     - met
   * - idac
     - DAC bench
     - c-ff
     - worst fine step 1.111 LSB
     - met
   * - cp
     - pump bench
     - a
     - current error 0.59 % (target 3 %), drift with en low -0.51 mV (target 75 mV)
     - met
   * - cp
     - pump bench
     - b
     - 2.12 %, +4.03 mV
     - met
   * - cp
     - pump bench
     - c-ss
     - 2.82 %, +2.60 mV
     - met
   * - cp
     - pump bench
     - c-ff
     - 0.53 %, -0.62 mV
     - met
   * - pfd
     - PFD bench
     - a, b, c-ss, c-ff
     - gain of the pulse width at 20 ps 0.92, 0.84, 0.82 and 0.92 (target at least 0.8)
     - met
   * - bbpd
     - detector bench
     - a, b, c-ss, c-ff
     - no wrong decision, resolved within 63, 52, 73 and 40 ps (target 1 ns)
     - met
   * - div2, divcnt
     - divider bench
     - a, b, c-ss, c-ff
     - every M = 4 to 8 right at 4 GHz and 0.8 GHz (a, c-ss, c-ff; earlier bench with a top test of
       8 GHz). With the top test at 5.0, 7.0 and 9.3 GHz: 9.3 GHz right at b and c-ff (ring's top 8.2
       GHz at b), 7.0 GHz right and 9.3 GHz wrong at c-ss (ring's top 6.76 GHz there, 3.6 % margin)
     - met
   * - outbuf
     - output buffer bench
     - a, b, c-ss, c-ff
     - duty 50.17, 50.30, 48.85 and 50.98 %, shortest pulse 122 to 125 ps, no edge while disabled
     - met

3. Cases kept
=============

The ring's reach at 0.665 V and -40 °C is kept as two rows of the project's own
configuration, printed by the ring bench at every corner: ``ring_cold_reach``
(fmax at least 4.0 GHz) and ``ring_cold_margin`` (4.0 GHz at least 100 MHz from
either end of the best band's DAC span). No other block stopped working or missed
its target at a crossing.

The model bench was also run at the four crossings before the ring and bias of the
second cut were merged, and every run stopped or failed: at a and c-ff its band
sweep found band 0 at code 0 below its window, at b the nominal run's operating
point failed at every step, and at c-ss 66 of 200 starts did not lock with the DAC
LSB 60 % above the reset field's value. The model bench is not a block bench and
was not run at the crossings on the second cut, so the case stands in
``signoff/pending`` (``model_crossings``).
