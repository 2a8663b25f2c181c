============================
nukcoreclock register map
============================

1. Register port
================

The registers sit on a synchronous port clocked by ref_clk. A write takes effect
on the rising edge at which reg_we is high. Read data is registered, so reg_rdata
shows the register addressed by reg_addr one edge after the address is applied.
Every register is cleared to its reset value while rst_n is low, and power-down
keeps them. The port signals are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Signal
     - Direction
     - Description
   * - reg_addr[3:0]
     - in
     - register address
   * - reg_wdata[7:0]
     - in
     - write data
   * - reg_we
     - in
     - write strobe, one write a cycle
   * - reg_rdata[7:0]
     - out
     - read data, registered

2. Map
======

The registers are listed below. The reset column names the parameter of
nukcore_logic that sets it, with the product default in parentheses. For the
read-write pairs at 0x3 to 0x9 it is the reset value of the override register.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 18 50

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x0
     - CONTROL
     - rw
     - RESET_CONTROL (0x05)
     - control bits, section 3
   * - 0x1
     - DIVIDE
     - rw
     - RESET_M (7)
     - [2:0] m = M - 1. A write starts a divide change, except in LOCKED when
       it equals the present value, and in PREDICT and RELOCK_DIVIDE when it
       equals the ratio being moved to, where it is ignored (sequencer
       description, section 6). Values below 3 are taken as 3. A read returns
       the last value written, the ratio being moved to, which the modulus
       output takes when the change applies it.
   * - 0x2
     - STATUS
     - r, w1c
     - 0x00
     - status bits, section 4
   * - 0x3
     - BAND
     - rw
     - RESET_BAND (8)
     - [3:0] read: band at the output. Write: override band.
   * - 0x4
     - ICP
     - rw
     - RESET_ICP (10)
     - [4:0] read: pump code at the output. Write: override pump code.
   * - 0x5
     - CODE_HIGH
     - rw
     - RESET_CODE[10:8] (4)
     - [2:0] read: accumulator bits 20 to 18 (code bits 10 to 8). Write:
       override code bits 10 to 8. [7:4] read only: count of fine units on
       (0 to 8), section 6
   * - 0x6
     - CODE_LOW
     - rw
     - RESET_CODE[7:0] (0)
     - read: accumulator bits 17 to 10 (code bits 7 to 0). Write: override
       code bits 7 to 0.
   * - 0x7
     - FRACTION_HIGH
     - rw
     - RESET_FRACTION[9:8] (0)
     - [1:0] read: accumulator fraction bits 9 and 8. Write: override fraction
       bits 9 and 8.
   * - 0x8
     - FRACTION_LOW
     - rw
     - RESET_FRACTION[7:0] (0)
     - read: accumulator fraction bits 7 to 0. Write: override fraction bits
       7 to 0.
   * - 0x9
     - GEAR
     - rw
     - RESET_GEAR (16)
     - [4:0] read: integral gear. Write: override gear (above 16 loads as 16).
       [7:5] read only: gear raises in lock, section 4
   * - 0xA
     - LOCK_WINDOWS
     - rw
     - LOCK_WINDOW / 8 (8)
     - lock-detector window in units of 8 reference cycles (0 is taken as 1)
   * - 0xB
     - LOCK_RANGE
     - rw
     - RESET_DAC_LSB, LOCK_TOLERANCE (0xB4)
     - [3:0] lock-detector code tolerance in LSB. [7:4] DAC LSB used by the
       start-up prediction, 160 kHz + 16 kHz x value (336 kHz by default),
       section 5
   * - 0xC
     - BAND_STEP
     - rw
     - RESET_BAND_STEP (190)
     - one band step in units of 4 DAC LSB (760 LSB by default), used by band
       steps in lock and by the divide prediction. Must not be 0.
   * - 0xD
     - TRIM_COUNT
     - r
     - 0
     - last trim count difference (up minus down over 128 cycles), 0 when not
       positive, 255 when above 255
   * - 0xE
     - SEARCH_COUNT
     - r
     - 0
     - fb count over 32 cycles of the band kept by the last search, 255 when
       above 255
   * - 0xF
     - SLIP
     - r
     - 0
     - fb count minus reference count since the last lock, signed

Reads of unused bits return 0. The override registers (0x3 to 0x9) are written
separately from the values that they read back. A written override value is used
at the next start with CONTROL.override set, so a write does not disturb a running
loop.

The accumulator, count and gear read-back is held while reg_addr points at any
address from 0x5 to 0x9. Reading 0x5 to 0x9 in consecutive cycles therefore returns one
consistent set, taken one cycle before the first of those addresses was applied.

3. CONTROL
==========

The bits of CONTROL are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 64

   * - Bit
     - Name
     - Reset
     - Function
   * - 0
     - enable
     - 1
     - clock output enable. en is low while it is 0.
   * - 1
     - power_down
     - 0
     - power-down, the same as the pd pin. Clearing it runs a full start.
   * - 2
     - relock
     - 1
     - automatic relock: a loss of lock, or no lock 4096 cycles into
       acquisition, restarts the band search
   * - 3
     - override
     - 0
     - a start skips the search and trim and closes the loop from the override
       registers
   * - 4
     - override_en
     - 0
     - with override, en is high from the start instead of from the first lock
   * - 7
     - restart
     - write only
     - writing 1 starts again as after reset, reads 0

4. STATUS
=========

The bits of STATUS are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 18 74

   * - Bit
     - Name
     - Function
   * - 0
     - lock
     - the lock output, set on entering LOCKED and held there
   * - 1
     - lost
     - sticky loss of lock, set by a slip of 2 or more, the DAC code at a rail
       in lock, a run of gear raises in lock that reaches gear 4, or a divide
       change that did not relock within its mask. Writing 1 clears it.
   * - 2
     - error
     - calibration failed, section 7 of the sequencer description
   * - 3
     - en
     - the output enable
   * - 7:4
     - state
     - sequencer state, listed below

The sequencer states are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 16 74

   * - Value
     - State
     - Meaning
   * - 0
     - START
     - one cycle at every start, and held in reset
   * - 1
     - OFF
     - power-down
   * - 2
     - BIAS
     - bias start with fast_start high
   * - 3
     - SEARCH
     - binary band search
   * - 4
     - NEXT
     - count of the band next to the search result
   * - 5
     - TRIM_UP
     - pump forced up
   * - 6
     - TRIM_DN
     - pump forced down
   * - 7
     - SOLVE
     - pump code computed from the trim counts, DAC at the predicted code
   * - 8
     - ACQUIRE
     - loop closed, integral path held in gear 10 after the approximation (gears free
       after an override start), waiting for the lock detector
   * - 9
     - LOCKED
     - lock supervision
   * - 10
     - PREDICT
     - divide change, band, code and pump code computed
   * - 11
     - RELOCK_DIVIDE
     - divide change applied, approximation and lock, loss of lock masked
   * - 12
     - APPROACH
     - successive approximation of the DAC code after SOLVE, or again after
       ACQUIRE counted a difference of 2 between fb and the reference
   * - 15
     - FAILED
     - error state

GEAR[7:5] counts the times that the integral path has left the finest gear in
LOCKED since LOCKED was last entered, and saturates at 7. Such a raise follows
256 equal BBPD signs. A raise alone is not a loss of lock, and the lock flag
stays set. A run of raises that reaches gear 4 (a step of four LSB a cycle) is a
loss of lock and sets STATUS.lost like a slip, and no status bit tells the two
causes apart. The field reads 0 outside LOCKED. GEAR[7:5] is read live, while GEAR[4:0] is part of
the snapshot of section 2.

5. DAC LSB
==========

LOCK_RANGE[7:4] sets the DAC LSB that turns the trim counts into a predicted DAC
code (section 4 of the sequencer description). The field selects the number k of
half LSB a count at M = 8 from the table below. The same k sets the search
tolerance and the step of a raise (sections 2 and 6 of the sequencer
description). A divide change takes the LSB from the lock point instead, so its
prediction does not depend on the field. The ring's LSB is about 0.33 MHz at tt,
0.29 to 0.32 MHz at ss and 0.35 MHz at ff, and the reset value serves all three
corners, so firmware need not write the field. An error of 13 % in the LSB moves
the start-up prediction by 13 % of its offset from mid code, which the
approximation absorbs, and changes the step of a raise by the same fraction.

.. list-table::
   :header-rows: 1
   :widths: 14 22 30 34

   * - Value
     - DAC LSB
     - Half LSB a count
     - Note
   * - 0
     - 160 kHz
     - 195
     -
   * - 1
     - 176 kHz
     - 178
     -
   * - 2
     - 192 kHz
     - 163
     -
   * - 3
     - 208 kHz
     - 150
     -
   * - 4
     - 224 kHz
     - 140
     -
   * - 5
     - 240 kHz
     - 130
     -
   * - 6
     - 256 kHz
     - 122
     -
   * - 7
     - 272 kHz
     - 115
     -
   * - 8
     - 288 kHz
     - 109
     - ss
   * - 9
     - 304 kHz
     - 103
     -
   * - 10
     - 320 kHz
     - 98
     -
   * - 11
     - 336 kHz
     - 93
     - reset value, tt
   * - 12
     - 352 kHz
     - 89
     - ff
   * - 13
     - 368 kHz
     - 85
     -
   * - 14
     - 384 kHz
     - 81
     -
   * - 15
     - 400 kHz
     - 78
     -

Note that a write of LOCK_RANGE sets both fields, so software that changes the
tolerance must write the DAC LSB with it.

6. DAC code and fine count
==========================

The DAC is driven as a coarse binary code (code[10:0]) and a fine segment of
eight equal units of one LSB (fine[7:0], thermometer coded), and its nominal
value is the coarse code plus the count of units on. The code registers hold
the nominal value throughout. CODE_HIGH, CODE_LOW and the fraction registers
read the integral accumulator, whose integer part the delta-sigma turns into
the nominal value, and an override written there loads the accumulator. The
split of the nominal value into coarse code and count is the logic's own, so no
register sets it.

CODE_HIGH[7:4] reads the count. Outside lock it is 4, or the nominal value
itself below code 4. In lock it moves from 0 to 8 with the delta-sigma, and the
coarse code is the modulator's code less the count. The count is held with the
accumulator (section 2), but the modulator's carry can make the nominal value
one more than the accumulator's integer part in the cycle that was held.
