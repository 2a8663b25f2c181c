======================================
nukcoreclock sequencer and supervision
======================================

1. Design
=========

The sequencer in ``rtl/nukcore_sequencer.sv`` runs at ref_clk and drives the
band, the pump code, the divide modulus, the pump enable and force lines, the
bias power-down and fast start, and the loads of the integral path. Every start
(reset release, the end of power-down, or a restart written to CONTROL) begins
with one START cycle. Without override the sequencer then starts the bias,
searches the band with the loop open, trims the pump gain, closes both paths and
waits for the lock detector. In lock it supervises the loop, steps the band when
the DAC code nears a rail and handles divide changes. The state is readable in
STATUS (see the register map).

The start-up steps and their lengths in reference cycles are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - State
     - Cycles
     - Outputs
   * - START
     - 1
     - pump off, en low
   * - BIAS
     - 32
     - fast_start high, bias_pd low, pump off, DAC at 1024.0
   * - SEARCH
     - 4 x 40
     - pump off, DAC at 1024.0, one band bit a window
   * - NEXT
     - 40
     - pump off, DAC at 1024.0, neighbouring band
   * - TRIM_UP
     - 136
     - pump at the trim code, force_up
   * - TRIM_DN
     - 136
     - pump at the trim code, force_dn
   * - SOLVE
     - 22
     - pump off, divider running
   * - ACQUIRE
     - until lock
     - pump on at the trimmed code, integral path loaded at 1024.0 in gear 0

The integral path holds its accumulator from START to SOLVE, so the DAC stays at
mid code through the search and the trim. en is low in every cycle from BIAS to
SOLVE and in FAILED and OFF, and it is set on the edge after the lock detector
first asserts.

2. Band search
==============

The fb count comes from a 4-bit Gray counter clocked by fb, read every reference
cycle through a two-flop synchroniser and differenced into a count per cycle. fb
stays below 8 times the reference, so a difference never wraps, and the windows
sum these differences into a 12-bit count. Each window has 8 settling cycles and
then counts for 32 cycles. Because fb = f_out/N, a ring at the target N x 250 MHz
gives 32 counts at every N.

The search starts at band 8 and decides one band bit a window, from bit 3 down.
A trial whose count exceeds 32 is too fast and its bit is cleared. After the
fourth window the last kept trial is the highest band at or below the target, and
the last rejected trial is the band above it. A fifth window counts that band
above again (band 0 instead, when no trial was kept), and the band whose count is
nearer 32 is taken, the lower one on a tie. With the DAC reach of 1.25 band steps
each way, this leaves margin for a count error of 1. When all four trials are kept
the search ends at band 15 without the fifth window.

The search fails when the count of the kept band is more than SEARCH_TOLERANCE (4)
from 32, which happens only when band 0 is too fast or band 15 too slow.

3. Gain trim
============

The trim runs the pump at half the code that the target predicts, forces it up
for one window and down for the next with the integral path frozen, and sets the
pump code from the count difference. The trim code is c_t = round(5 M / 8) (3, 3,
4, 4, 5 for M = 4 to 8), and each window has 8 settling cycles and counts for 128.

With G(c) = Icp R Kp at pump code c, a window of W = 128 cycles of T = 4 ns
counts n = f_out W T / N, so the difference of the two windows is

.. math::

   D = \frac{2\,G(c_t)\,W\,T}{N}.

The target is G(c) = 2π N f_c with f_c = 4 MHz. Because G is proportional to
the code,

.. math::

   c = c_t\,\frac{2\pi N f_c}{G(c_t)} = c_t\,\frac{K}{D},
   \qquad K = 4\pi f_c W T = 25.736,

and N cancels. The logic holds K as 1647/64 and computes
c = round(c_t x 1647 / (64 D)) with a restoring divider. At the nominal
G = 402 MHz for N = 16 (Icp = 4 µA x code, R = 5 kΩ, Kp = 2 GHz/V), c_t = 5 gives
D = 12.9 and c = 10. The difference is read as a whole count with an error of up
to 1 count in each window, so the trimmed gain can be off by about 8 % at D = 13,
less where Kp is high.

The trim fails when D is not positive, or when c is 0 or above 31. The pump code
used is c, and D is readable in TRIM_COUNT.

4. Hand-over and lock
=====================

At the end of SOLVE the pump is enabled at code c and the integral path is loaded
at 1024.0 in gear 0. The accumulator then takes coarse steps steered by
pfd_early until that sign first reverses, and follows the BBPD's early from then
on, gearing down to its finest step as described in the loop logic notes. The
lock detector runs in the finest gear, and its window and tolerance are
registers. When it asserts, the state moves to LOCKED and en is set. Without a
lock 4096 cycles into ACQUIRE, the search restarts if automatic relock is on.

5. Supervision in lock
======================

The rules below apply in LOCKED.

1. Loss of lock is flagged only when the fb count and the reference count since
   lock differ by 2 or more, or when the accumulator's code is at 0 or 2047. The
   synchroniser reads an fb edge that falls close to the ref edge on either side,
   so a locked loop shows a difference of at most 1.
2. The band is stepped when the accumulator's code is above 1983 or below 64 and
   a band remains on that side. On the same edge the band moves by one and the
   accumulator moves back by BAND_STEP x 4 LSB, so the DAC code and the band change
   together. A band step is followed by a hold-off of 256 cycles before the next.
3. The lock flag follows the lock detector and can drop when the gear leaves the
   finest step. This is not a loss of lock, and the state stays LOCKED.

A loss of lock sets the sticky bit in STATUS. With automatic relock the band search
restarts at once with en low, followed by the trim and the hand-over. Without it
the loop stays closed in ACQUIRE with en unchanged.

6. Divide change
================

A write to DIVIDE in LOCKED starts a divide change. In PREDICT the new pump code,
band and DAC code are computed with the divider while the loop stays locked at the
old modulus (67 cycles). The ring frequency is taken as proportional to its
current, counted in DAC LSB as P = (band + 4.5) S + code, where S is the band step
and 4.5 band steps stand for the base and transconductor currents at band 0. The
predicted values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Quantity
     - Value
   * - pump code
     - round(icp M_new / M_old), limited to 1 to 31
   * - position
     - P' = round(P M_new / M_old), less S/4 when M_new > M_old
   * - band
     - round((P' - 1024 - 4.5 S) / S), limited to 0 to 15
   * - DAC code
     - P' - (band + 4.5) S, limited to 0 to 2047

The S/4 offset makes the loop approach a higher frequency from below. On one edge
the modulus output, band and pump code change and the integral path is loaded at
the predicted code in gear 0, which also clears the lock detector. divcnt takes
the new modulus at its next terminal count. Loss of lock is masked in
RELOCK_DIVIDE. When the lock detector asserts, the state returns to LOCKED with en
held high throughout. When 256 cycles pass without lock, the sticky loss bit is
set, en goes low and the full search runs, whatever the relock bit.

A write to DIVIDE outside LOCKED sets the modulus at once. In OFF, START, BIAS and
FAILED nothing else happens. In every other state the search restarts, because
counts taken with the old modulus no longer hold.

7. Errors and power-down
========================

A search or trim that fails enters FAILED. The pump is turned off, the band and
DAC code are held, lock and en are low, and STATUS shows the error bit and state
15. The bias keeps running. A restart, power-down or reset leaves FAILED.

Power-down (the pd pin through a two-flop synchroniser, or CONTROL.power_down)
enters OFF from any state within two cycles. bias_pd goes high, which stops the
bias, ring and pump, and cp_en, force_up, force_dn, fast_start and en go low. The
registers, band, pump code, modulus and accumulator are kept. Leaving OFF runs
the full start from START.

8. Override start
=================

With CONTROL.override set, a start goes from START straight to ACQUIRE. The band
and pump code are taken from the override registers, the pump is enabled, and
the integral path is loaded with the override code and fraction at the override
gear. After reset this load falls on the third rising ref_clk edge after rst_n
rises, and the first integral step on the fourth. While rst_n is low the outputs
show the reset values of the override registers with cp_en, force_up, force_dn,
bias_pd and fast_start low. en follows CONTROL.override_en until the first lock.
The search, the trim and their error states are never entered from an override
start, unless automatic relock is on and the loop loses lock or does not lock.
