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
     - pump on at the boost code, DAC at the predicted code, divider running
   * - APPROACH
     - up to 97
     - pump boosted, DAC code set by successive approximation
   * - ACQUIRE
     - 64 to lock
     - integral path held in gear 10, pump at its trimmed code

The integral path holds its accumulator from START to APPROACH, so the DAC stays
at mid code through the search and the trim and moves only by the prediction and
the approximation steps. en is low in every cycle from BIAS to APPROACH and in
FAILED and OFF, and it is set on the edge after the lock detector first asserts.

The longest time from reset release to the lock flag at M = 8 is listed below in
reference cycles.

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Step
     - Cycles
     - Time
   * - release to the first start, START
     - 3.5
     - 14 ns
   * - BIAS
     - 32
     - 128 ns
   * - SEARCH and NEXT
     - 200
     - 800 ns
   * - TRIM_UP and TRIM_DN
     - 272
     - 1088 ns
   * - settling of the proportional path (SOLVE and APPROACH)
     - 28
     - 112 ns
   * - approximation, 15 further steps of at most 7 cycles
     - 105
     - 420 ns
   * - lock detection in gear 10, and the lock flag on entering LOCKED
     - 65
     - 260 ns
   * - total (limit 3 µs)
     - 705.5
     - 2.822 µs

Every reversal of the approximation that ends its wait early shortens the total
by up to 4 cycles. At M = 4 and 5 the approximation takes one step fewer.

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

The search fails when the kept band cannot reach the target with the DAC. One
count of the search is M x 15.6 MHz, which is k M half LSB for the k of the DAC
LSB field (register map, section 5), and the DAC reaches 1024 LSB each way from
mid code. The kept band's distance d from 32 counts must therefore meet

.. math::

   d\,k\,M \le 2048,

the parameter SEARCH_REACH. With the reset value of k (93) this allows 5 counts
at N = 8, 4 at N = 10, 3 at N = 12 and 14, and 2 at N = 16. A larger distance
happens only when band 0 is too fast or band 15 too slow, and it ends in FAILED.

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
used in lock is c, and D is readable in TRIM_COUNT.

4. Acquisition
==============

The DAC code is found in three steps: a prediction from the trim counts, a
successive approximation on the BBPD's sign with the integral path held, and the
lock detector with the integral path held in gear 10.

The prediction uses the sum S of the up and down counts of the trim. The forced
offsets cancel in the sum, so S measures the ring at mid code, and a ring on
target gives S = 256 at every N. Each count missing corresponds to M x 1.953 MHz
of ring frequency, so the code is predicted as

.. math::

   code = 1024 + (256 - S)\,\frac{k\,M}{16},

where k is the number of half LSB a count at M = 8 for the DAC LSB set in
LOCK_RANGE (93 for the default of 336 kHz). 256 - S is limited to ±63 and the
code to 0 to 2047. The count error of up to 2 leaves the prediction within about
95 LSB at M = 8 and 48 LSB at M = 4.

On entering SOLVE the pump is enabled at min(31, 6 c_t), about three times the
code that the trim will find, and on the first SOLVE cycle the accumulator is set
to the predicted code. The loop is then closed on the proportional path alone.
Its static phase error is proportional to the remaining frequency error, and the
boost shortens its settling from about 10 cycles a time constant to 3 to 7. On
entering APPROACH the pump moves to min(31, 3 c), and it returns to c on the
edge that hands over to ACQUIRE.

The approximation takes its first decision 28 cycles after SOLVE is entered.
Each decision moves the accumulator by the present step, down when early is 1 and
up when it is 0, and the next step is s - s/4 - s/16 - s/64, about s/1.49. The
first step is 16 M LSB, so that the steps reach about 3 times that in all and
cover the prediction's error when the DAC LSB is up to 1.5 times the field's value,
as it is at ff (0.52 MHz against the reset field's 0.336 MHz). The next decision
is taken 7 cycles after a step, or
earlier, from the third cycle on, as soon as early shows the sign that calls for
a step back (1 after a step up, 0 after a step down). The phase lags a step, so
a sign against the step's direction cannot come from the lag and is final, while
a sign in the step's direction needs the full wait. Because the steps shrink by
less than 2, the steps that follow can also make up a decision taken while the
phase still carries part of the response to earlier steps. The decision whose
next step would fall below 1/4 LSB loads the integral path at its result in
gear 10 (1/16 LSB a cycle), returns the pump to code c and enters ACQUIRE. This
takes 14 decisions at M = 6 to 8 and 13 at M = 4 and 5. When that result lies
within RAIL_END (2) LSB of code 0 in band 0, or of code 2047 in band 15, the
target is out of reach and the state moves to FAILED instead.

In ACQUIRE the accumulator follows the BBPD in gear 10, and the gear is held
there: a reversal does not make it finer and a run of equal signs does not make
it coarser. A single sign taken on a phase that still carries the lag of earlier
steps, the delta-sigma ripple and noise can end the approximation 1 to 2 LSB from
the balance. The finest step (1/1024 LSB a cycle) moves the code by 1/16 LSB in a
64-cycle window, so such a residual held the BBPD at one sign for several
windows, while gear 10 crosses 4 LSB in one window and its bang-bang ripple stays
well inside the detector's code tolerance. The pump is already at code c when the
window counts, so the balance that the window sees is the one that lock keeps. The
lock detector runs in this gear with its window and tolerance from the registers.
On the edge after the detector asserts, the state moves to LOCKED, the integral
path is loaded in the finest gear, and the lock flag and en are set. The level
loaded is a running mean of the level in gear 10 with a time constant of 16
cycles. Gear 10's bang-bang cycle can run for tens of cycles on one sign, and
the finest step needs 256 cycles to cross a quarter of an LSB, so a level taken
at a corner of that cycle would leave the finest gear soon after lock.

ACQUIRE after the approximation counts fb edges against reference cycles from
its fifth cycle on, as lock does. A difference of 2 or more means that the
approximation ended off the target, where the BBPD's sign can be wrong while the
proportional path still holds the frequency. The state then returns to APPROACH
with the pump boosted to three times its trimmed code and runs the
approximation again from the present level, with the first step of a start
(16 M LSB). Up to ACQUIRE_RERUNS (4) reruns are made before the next lock or
search, and each one restarts the ACQUIRE timer. An override start is not
rerun, because it has no approximation.

Without a lock 4096 cycles into ACQUIRE, the search restarts if automatic
relock is on. A second such time-out before the next lock ends in FAILED. An
override start enters ACQUIRE in the override gear with the gears free, and the
detector then runs only in the finest gear, where the lock flag rises with the
detector, one edge ahead of LOCKED.

5. Supervision in lock
======================

The rules below apply in LOCKED.

1. Loss of lock is flagged only when the fb count and the reference count since
   lock differ by 2 or more, when the accumulator's code is at 0 or 2047, or when
   a run of gear raises brings the integral path to gear 4 or coarser, a step of
   four LSB a cycle or more (the parameter LOSS_GEAR). The synchroniser reads an
   fb edge that falls close to the ref edge on either side, so a locked loop
   shows a difference of at most 1. Gear 4 follows 256 equal signs in the
   finest gear and 16 more in each of gears 15 to 5, about 430 cycles of one
   sign, in which the integral path has moved about 64 LSB.
2. The band is stepped when the accumulator's code is above 1983 or below 64 and
   a band remains on that side. On the same edge the band moves by one and the
   accumulator moves back by BAND_STEP x 4 LSB, so the DAC code and the band change
   together. A band step is followed by a hold-off of 256 cycles before the next.
3. The lock flag is set in every cycle of LOCKED. It falls only when LOCKED is
   left, which happens on a loss of lock, power-down, a restart or a divide
   change. When 256 equal signs move the integral path out of the finest gear,
   the flag stays set and the raise is counted in GEAR[7:5] (register map,
   section 4), until the run reaches gear 4 (rule 1).

The DAC's nominal value is its coarse code plus the count of fine units on, and
it equals the delta-sigma's output in every cycle. Outside lock the count is held
at 4 and the coarse code carries the rest (below code 4 the coarse code is 0 and
the count is the code). The coarse code is held in LOCKED and in the finest gear
of ACQUIRE, and the delta-sigma then moves only the count. When the count would
leave 0 to 8, the coarse code is re-centred on the same edge, so that the count
returns to 4 and the nominal value is unchanged. A band step in lock moves the
nominal value by BAND_STEP x 4 LSB and re-centres in the same way. Gear raises
in LOCKED keep the hold, since their steps are still a small fraction of an LSB.

The finest gear of ACQUIRE is included because there the code moves by one step
around a level that changes by 1/1024 LSB a cycle, exactly as in LOCKED. An
override start (the loop bench's settling run) is in that gear from its first
cycle, and the lock detector's window then sees the code as lock will hold it.
Every coarser gear of ACQUIRE, the held gear 10 after the approximation,
RELOCK_DIVIDE and PREDICT keep the count at 4, since the coarse part is meant to
move in acquisition. The split changes between the two ways without moving the
nominal value, because both are taken from the modulator's next code.

A loss of lock from a gear run is handled exactly as a slip. In the model at tt
a ring 128 LSB slow after a step is flagged about 1.7 µs after the step, and a
step of 8 LSB raises the gear no further than 7. The 165 K ramp of the model
bench raises it to 11 and 12, and the same ramp with the model's noise to 6 at
most (7 of 18 runs) while the ring stays within 0.12 % of its target, so gear 4
leaves two gears of margin over the fastest ramp with noise (logic bench note,
section 5.5). A gear of 6 was tried first and flagged losses in those ramps. A
band step whose DAC move misses the band by about 64 LSB or more will also reach
gear 4 and count as a loss.

A loss of lock sets the sticky bit in STATUS. With automatic relock the band search
restarts at once with en low, followed by the trim and the hand-over. Without it
the loop stays closed in ACQUIRE with en unchanged.

6. Divide change
================

A write to DIVIDE in LOCKED with a new ratio starts a divide change. A write of
the present ratio is ignored there, so the loop, the lock flag and clk_out are
left alone. DIVIDE reads the ratio being moved to from the write on. The lock
flag falls on entering PREDICT, where the new pump code,
band and DAC code are worked out while the loop stays locked at the old modulus.
The ring's frequency is close to proportional to its position P = b S + c, the
band b times the band step S (BAND_STEP) plus the code c, counted from an origin
P0 = 3300 LSB below band 0 (the parameter DIVIDE_ORIGIN). The lock point at
2 M x 250 MHz therefore carries the part's own LSB, and the new ratio M' lies

.. math::

   \Delta c = (P + P_0)\,\frac{M' - M}{M}

LSB from the present code. The prediction does not use the DAC LSB field, and
the reset value of the field serves the step of a raise at every corner, so
firmware has nothing to set for a divide change. The pump code is scaled by
the divider while the code is carried across one band step a cycle, which takes
22 cycles in all. The predicted values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Quantity
     - Value
   * - pump code
     - round(icp M' / M), limited to 1 to 31
   * - aimed code
     - code + Δc, in the present band, less (S/128) (M' - M) in a raise
   * - band
     - the present band moved one step at a time, while a band remains, until
       the aimed code lies within S/2 of mid code
   * - DAC code
     - the aimed code less S for each band moved up (plus S for each band down),
       limited to 0 to 2047
   * - ceiling of a raise
     - the same code without the margin, plus (S/4) (M' - M)

On one edge the modulus output and band change, the pump is boosted to
min(31, 3 x pump code) and the integral path is loaded at the predicted code in
gear 0, which also clears the lock detector. divcnt takes the new modulus at its
next terminal count. The approximation of section 4 then runs
inside RELOCK_DIVIDE with a full wait of 7 cycles. Its last decision loads the
integral path in gear 10, held until LOCKED as in section 4, and returns the pump
to its predicted code. Loss of lock is masked in RELOCK_DIVIDE. When the lock
detector asserts, the state returns to LOCKED with en held high throughout and
the integral path loaded in the finest gear at the running mean of section 4.
When 512 cycles (DIVIDE_MASK) pass without lock, the sticky loss bit is set, en
goes low and the full search runs, whatever the relock bit.

A change to a lower ratio takes a first step of 128 LSB, and its lock flag rises
at most 198 cycles after RELOCK_DIVIDE is entered (28 cycles of settling, 15
further steps of at most 7 cycles, the 64-cycle window and the edge into LOCKED),
220 cycles after the write.

A raise must never run clk_out faster than the new frequency by more than 1 %.
A DAC step reaches the output at once, while the proportional path already holds
the ring on the new frequency with the remaining error as phase lag, so every
step up adds to the output frequency before the loop can take it back. A
shortfall held by the proportional path also shortens single periods, by 0.4 to
0.7 times the shortfall in the model, through the ripple of the pump's pulses.
The raise is therefore loaded a small margin below the predicted code and moves
in steps of k x 240/1024 LSB (about 7.3 MHz for k = 93), where k is the value of
the DAC LSB field in half LSB a count (section 4). The steps keep their size
while the signs keep their direction, and they shrink as in section 4 from the
first reversal, so no step up is larger than the first. A load that lies above
the balance therefore descends in the same small steps and returns with smaller
ones. The level is clamped at the ceiling, which bounds a climb on signs that
still carry the lag of earlier steps. Each 7.3 MHz between the load and the
balance adds one step of at most 7 cycles, so a prediction 100 MHz off adds
about 100 cycles to the relock.

A write during a change never stops the loop or clk_out. The cases are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 22 32 46

   * - State
     - Ratio written
     - Action
   * - PREDICT
     - the ratio being moved to
     - ignored
   * - PREDICT
     - another new ratio
     - PREDICT starts again for it, 22 cycles from that write
   * - PREDICT
     - the present ratio
     - the change is dropped and LOCKED is entered again with the lock flag
   * - RELOCK_DIVIDE
     - the ratio being moved to
     - ignored
   * - RELOCK_DIVIDE
     - another ratio
     - kept, and on reaching LOCKED the state moves to PREDICT for it on the
       next edge, with the lock flag held low in that LOCKED cycle

A mask that ends without lock runs the full search at the last ratio written.

A write to DIVIDE in any other state sets the modulus at once. In OFF, START,
BIAS and FAILED nothing else happens. In every other state the search restarts,
because counts taken with the old modulus no longer hold. Every start and
every search runs at the last ratio written, so a power-down or restart during a
change starts at the written ratio.

7. Errors and power-down
========================

A start that cannot succeed enters FAILED. The causes are listed below.

* the kept band lies beyond the DAC's reach of the target (section 2)
* the trim's count difference is not positive, or the trimmed pump code is 0 or
  above 31 (section 3)
* the approximation ends at a rail in band 0 or band 15 (section 4)
* ACQUIRE times out a second time before a lock, with automatic relock on
  (section 4)

In FAILED the pump is turned off, the band and DAC code are held, lock and en are
low, so clk_out is held, and STATUS shows the error bit and state 15. The bias
keeps running. A restart, power-down or reset leaves FAILED.

Power-down (the pd pin through a two-flop synchroniser, or CONTROL.power_down)
enters OFF from any state on the next edge. On that edge cp_en, force_up,
force_dn, fast_start and en go low. bias_pd, which stops the bias, ring and pump,
rises two cycles later. The output buffer retimes en with two flip-flops on the
falling ring edge, and these have no reset, so the ring must run on until they
have taken the low en. Otherwise the next start would pass their stale pulses to
clk_out. bias_pd therefore rises on the fifth rising edge after the pd pin rises,
or on the third edge after the write of the power-down bit. The registers, band,
pump code, modulus and accumulator are kept, and a ratio written during a divide
change is the one the next start uses. Leaving OFF runs the full start from
START. An override start that leaves OFF before bias_pd has risen skips BIAS,
because the bias is still running.

8. Override start
=================

With CONTROL.override set, a start goes from START straight to ACQUIRE. The band
and pump code are taken from the override registers, the pump is enabled, and
the integral path is loaded with the override code and fraction at the override
gear. A start that leaves power-down runs BIAS first, with fast_start high for
its 32 cycles, because the bias would otherwise settle through its nring filter
in milliseconds. The pump is not boosted in an override start. After reset this load falls on the third rising ref_clk edge after rst_n
rises, and the first integral step on the fourth. While rst_n is low the outputs
show the reset values of the override registers with cp_en, force_up, force_dn,
bias_pd and fast_start low, the reset code split as outside lock (coarse code
RESET_CODE - 4 and four fine units). en follows CONTROL.override_en until the first lock.
The search, the trim and their error states are never entered from an override
start, unless automatic relock is on and the loop loses lock or does not lock.
