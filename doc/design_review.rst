=================================
nukcoreclock design review record
=================================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it and reported faults that they could show. The
table below lists each finding, its severity, the fix taken into the plan, and the
test or run that covers it. A finding whose test belongs to a part that is not
built yet says so, and the part stands on the pending list ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band step 273 MHz against a DAC reach of 205 MHz; the search keeps the
       band below a 4.000 GHz target, the DAC rails and lock never comes.
     - high
     - 11-bit DAC spanning 2.5 band steps; after the binary search the next band
       up is counted and the nearer kept.
     - Ring bench ``overlap_pct`` (DAC span against band step, every corner);
       logic testbench (target 0.8 and 0.65 band steps above a band at N = 16
       and 8); logic bench (``search_bBB_FF``, targets at 80 and 95 % of every
       band gap); model bench lock at every N over eight phases.
   * - R2
     - A 6-bit fb count over 32 cycles wraps at 4 GHz, N = 8; the search walks
       up to 5.95 GHz.
     - high
     - 4-bit Gray counter on fb differenced every reference cycle.
     - Logic testbench (counter at 7.9 times ref_clk, ring at twice the
       target at N = 8); logic bench (``gray_counter_4g0_n8``).
   * - R3
     - A 25 kHz finest integral step puts the integral zero at 1.9 MHz, 2 to
       4.5 dB of peaking.
     - high
     - 11.10-bit accumulator, finest step 1/1024 LSB, coarse steps only in
       acquisition.
     - Logic testbench (gear and step checks); model bench ``peaking_db``
       at every corner, N = 16 and 8 and after divide changes.
   * - R4
     - A 6.5 MHz crossover at ss gives an 8.2 MHz closed-loop bandwidth.
     - high
     - Crossover trimmed to 4 MHz within 25 %; bandwidth row is the closed-loop
       -3 dB figure.
     - Model bench ``bandwidth_mhz`` at every corner, N = 16 and 8, with the
       trim's crossover error printed (``trim_error_n16_pct``).
   * - R5
     - Forcing 50 uA into 6 kOhm at ss leaves the pump 32 to 81 mV of headroom;
       the trim reads 67 to 77 % of the gain.
     - medium
     - Trim at half the predicted code, vprop within 0.1 V of vbp, 128-cycle
       windows.
     - Pump bench (current over vbp +-0.15 V at ss and ff), run outside CI;
       logic bench trims at the gains of ss and ff; model bench trim error
       within 9 % at every corner.
   * - R6
     - Loss of lock on 32 equal BBPD signs trips every 0.7 to 4 us in lock.
     - high
     - Loss of lock only on a slip of 2 or a DAC rail; long runs raise the gear.
     - Logic testbench (25,000 locked cycles with noisy signs, slips of one
       and two edges at six phases); logic bench (``locked_100us_no_loss``,
       ``slip_flags_loss``); model bench ``gear_raises`` and ``lock_drops``
       over 100 us with the budgeted jitter.
   * - R7
     - The spine sees 4.8 GHz during the search and 4.5 GHz during the trim.
     - high
     - Glitch-free enable retimed to the ring; output low until the first lock.
     - Logic testbench (enable low before the first lock); output buffer bench
       (no runt pulse at the enable edges), run outside CI.
   * - R8
     - At N = 8 the BBPD steers acquisition the wrong way beyond its 2 ns window.
     - high
     - Coarse steps steered by the PFD's sign, handing over to the BBPD.
     - Acquisition now predicts the code from the trim counts and
       approximates it on the BBPD's sign; pfd_early steers only override
       starts in gear 0. The approximation hands over in gear 10, held
       until LOCKED, so that the first lock window can still cross 4 LSB.
       Model bench lock over N = 8 to 16 and eight phases at every corner;
       1080 hand runs with and without noise locked within 2.98 µs (logic
       note, section 8.2).
   * - R9
     - A divide change keeps the old pump code, doubling or halving the
       bandwidth.
     - high in use
     - Pump code scaled by M_new/M_old, band and code predicted.
     - Logic testbench (pump code scaled, band and code predicted); model
       bench bandwidth after divide changes both ways and ``relock_ns``
       (about 1 us, over the 500 ns stretch row).
   * - R10
     - Three starving devices at 20 mV each give a 10 % duty error at the worst
       of 30 seeds.
     - high
     - Every starving device and the first buffer stage built of 16 or more
       repeated instances.
     - Circuits ``ring`` and ``outbuf``. The buffer bench over 30 seeds is not
       built yet, pending.
   * - R11
     - A 10 uA mirror reference puts 10 to 13 ps of jitter on the ring.
     - high
     - Dedicated nring branch of 200 uA or more, filtered below 50 kHz.
     - Bias bench (nring current and noise). The jitter row needs the model
       bench, pending.
   * - R12
     - The loop bench may take 15 to 62 minutes a corner.
     - high for CI
     - 400 ns run from preset codes; CPU time recorded; two-run form if it
       passes 30 minutes.
     - Loop bench ``cpu_s`` at each corner, recorded in the README.
   * - R13
     - The delta-sigma carry at code 2047 wraps the DAC to 0.
     - low
     - Accumulator clamped one LSB below full scale.
     - Logic testbench (clamp at both ends, no wrap).

2. Cases from the second review
===============================

A second reading of the plan brought the cases below. Each was checked with the
shortest run that shows it, where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Supply or temperature drift after lock moves a current-starved ring by
       up to 5 %, more than the DAC reach left by the search, so the code rails
       and lock is lost inside the operating range.
     - high
     - In lock, a code within 64 LSB of a rail steps the band by one and moves
       the accumulator back by one band step.
     - Band steps in lock are built and covered by the logic testbench. The
       model bench's 5 % supply steps keep lock at every corner; its 165 K
       temperature ramps end in a loss of lock at every corner, because the
       ring moves 1800 to 3200 ppm/K (pending, ``temperature_drift``).
   * - S2
     - Ring noise in lock gives runs of 16 equal BBPD signs every 60 to 100
       cycles, which raise the gear again and again.
     - medium
     - The finest gear is left only after 256 equal signs; the lock detector
       needs both signs in its 64-cycle window.
     - Logic testbench (255 and 256 equal signs in the finest gear; no lock
       without both signs); model bench noise case (100 us with the budgeted
       jitter: no gear raise, no lock drop, at every corner).
   * - S3
     - The PFD's sign and the BBPD balance about 30 ps apart, so gears cycle
       between PFD and BBPD steering and lock is never flagged.
     - high
     - The PFD's sign steers only until it first reverses; every later step,
       gear 0 included, follows the BBPD.
     - Logic testbench (gear 0 follows early after acquisition). The model
       gives the two detectors their measured offsets (early flips near 0 ps,
       pfd_early 57 to 118 ps away), and acquisition now follows early
       after the prediction.
   * - S4
     - Automatic relock restarts the band search at the middle band while the
       spine runs, overclocking cores set up for 2 GHz.
     - high
     - The output enable is low whenever a search or trim runs, and set again
       at the next lock.
     - Logic testbench and logic bench (``enable_low_in_calibration`` in
       every search and trim cycle, ``relock_enable_low``); the model's
       ``enable_in_search`` assertion in every model run.
   * - S5
     - DAC mismatch can leave a gap at the major carry near mid code, where the
       loop locks.
     - medium
     - Upper weights made slightly small; the ring bench runs to code 2047.
     - Ring bench at codes 0 and 2047. The carry steps over 30 seeds are not
       measured yet, pending.
   * - S6
     - A divide change whose prediction misses by 20 % rails the DAC, and loss
       of lock stays masked, so the loop never relocks.
     - high
     - The mask ends after 384 cycles (256 before the divide change was
       reworked for H2); then the output is held low and the full search runs.
     - Logic testbench and logic bench (``divide_miss_mask``: the mask ends
       after exactly 384 cycles, the full search runs with en low, and the
       loop locks at the new N).

3. Findings on the first loop
=============================

The first closed loop (nine leaves on transistors, the integral path in d_cosim,
the two-run loop bench locking at tt) was reviewed by reading its netlists,
benches, waveforms and notes, with two short runs (the ring bench at ss, -40 C,
0.665 V, and a ``.noise`` deck of the ring's control path at ss). The table
below lists each finding and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The settling run preset the integral path in its finest gear, so the
       DAC moved at most 0.06 LSB in 60 cycles; the offsets were the
       proportional path holding a leftover error, not the BBPD balance.
     - high
     - The settling run starts from the converged state (code with fraction
       cancelling the pump's net charge, trimmed pump code, gear after
       acquisition) with a 100 ps phase error, and runs until the offset has
       settled and the BBPD gives both signs in the last 16 cycles.
     - Loop bench: the settling run starts in the finest gear at the level
       that three open-loop balance runs measure at the corner (pump working
       into its own R at the detector's flip skew, DAC step at the code),
       with the trimmed pump code and a 100 ps phase error. Hand runs reached
       the balance at tt (both signs from cycle 65) and came within 1 ps of
       it at ss; ff is open (``d_osc`` stand-in, loop note, Section 5).
   * - F2
     - The settling run replaced the reference buffer and the control
       buffers too, and the BBPD bench drove both inputs through identical
       inverters, so the skew between refb and fb was simulated nowhere.
     - high
     - Only the oscillator (ring with its output buffer) and the dividers are
       stand-ins; the detector bench drives ref and fb through the chip's own
       drivers and loads.
     - Partly. The settling run keeps the reference path and divcnt's output
       stage on transistors, and the detector bench drives refb through the
       core's BUFx4 and fb through divcnt's NAND2. The 29 control drivers
       stay followers, because as transistors beside the stand-ins Newton
       took 33 iterations a point and a 10 ns run more than four times the
       CPU.
   * - F3
     - The lock flag could not rise within the settling run, and ``locked``
       ignored it.
     - medium
     - ``locked`` needs a settled offset and both BBPD signs in the last 16
       cycles; the lock flag is printed with the cycle at which it rose. Its
       timing is the model's lock time.
     - Loop bench: ``locked`` needs one fb edge a reference edge, the offset
       within ±1 ps of its mean over the last 16 cycles and both BBPD signs
       in them; the lock flag is printed with its cycle. Its timing is
       signed off by the model bench's ``lock_time_us`` at every corner.
   * - F4
     - Mutants of the row arithmetic (sign of the static phase error, locked
       from one run, doubled power, spur at twice the period, first offset's
       sign, windows moved to the first cycles) survived the tests.
     - high
     - Row arithmetic in functions with known-answer tests.
     - ``nukmeasure/rows.py`` with known-answer tests in ``make test``
       (settling criterion, both runs for ``locked``, static phase error,
       balance level, correction and model agreement).
   * - F5
     - The correction of the ten-cycle transistor run rose over its first four
       cycles, either the ring settling or a pole from vprop through the
       summing node.
     - medium
     - A bench of the ring's response to a vprop step within a reference
       cycle; the model holds the pole; the transistor run starts after the
       ring has settled.
     - Ring step bench (``benches/ring_step.sp``, ``nukmeasure/stepfit.py``)
       at every corner: pole 2.1 to 2.7 GHz, 0.975 to 0.985 of the DC gain
       within one reference cycle, so the ring was not changed. The model
       holds the pole (``kp_pole_hz``). The first cycles' rise is left to
       the ring's settling after its start, not measured further. By hand,
       the model's correction of the 50 ps step was 33 % above the
       transistors' at tt (model agreement, pending).
   * - F6
     - The power-down pass gate after the nring filter gives 71 % of the
       ring's current noise at ss.
     - high (jitter)
     - Mirror gates straight on the filtered nring, power-down in the drains.
     - Second cut of the ring: the band and base mirror gates sit on nring,
       power-down switches sit in the drains (ring note). The noise bench that
       measures the result is not built yet, pending (``jitter``).
   * - F7
     - At ss, -40 C, 0.665 V the ring reaches only 3.49 GHz, and 27 to 46 K of
       die heating after lock rail the DAC.
     - high
     - A ring current flat in temperature, or bands reaching 4.0 GHz at ss
       cold; band steps in lock.
     - Second cut of the bias: nring mixes the core current with a
       threshold-referenced one, and the ring at its lock code moves -179,
       -272 and -42 ppm/K at tt, ss and ff over -40 to 125 °C (``make
       ring-temp`` on the netlist of 22 December, ring note).
       Model bench temperature ramp of 165 K while locked ends with no loss
       of lock at every corner. The ring bench's cold run prints the reach at
       0.665 V and -40 °C at every corner (rows ``ring_cold_reach`` and
       ``ring_cold_margin``). Band steps in lock stay as the backstop,
       covered by the logic testbench.
   * - F8
     - Single-fin upper DAC units give major-carry gaps of about 245 LSB sigma
       under mismatch.
     - high
     - In lock the delta-sigma moves only a fine segment of equal units.
     - Second cut of the DAC: eight equal units of one LSB beside the binary
       part, moved alone in lock and re-centred by the logic. DAC bench over
       30 named seeds at every corner, row ``dac_fine_step`` (at most 2 LSB);
       logic testbench checks of the fine segment. A re-centre still moves
       the binary part once, with its carry error (idac note).
   * - F9
     - The ring's nmos-to-pmos starving ratio gives 3 to 5 % duty error at the
       worst of 30 seeds before the buffer.
     - medium
     - More instances in the ratio-setting mirrors or duty correction; the
       buffer bench on the real ring.
     - Ratio mirrors of 16 stacked instances. Buffer bench on the real ring
       over 30 named seeds at every corner, row ``duty_cycle``: still missed
       after three recorded attempts, the core inverters carrying half of the
       variance (buffer note), pending.
   * - F10
     - 303 device lines use L = 40 nm, which ASAP7 cannot draw.
     - medium
     - Every longer device becomes a series stack of 20 nm gates.
     - Second cut of every block: no device in ``circuits/`` is longer than
       20 nm, and every block bench and the loop bench run on the stacks.
   * - F11
     - The whole loop's make target had never finished and area from device sizes was
       neither built nor listed.
     - medium
     - Record or list both.
     - ``make loop`` (the whole loop, once ``make loop-whole``) run once at
       tt, ss and ff on 22 December 2026, none locked, results in the
       README; area from device sizes listed as pending (``area``).
   * - F12
     - CI spent about two CPU hours, and the transistor run at ss and ff adds
       1.5 hours; a 2-core machine would pass the 120-minute limit.
     - high (CI)
     - Bench-speed levers, the settling run started near convergence, a budget
       of 300 CPU minutes and 60 minutes of wall time.
     - CI's wall time and total CPU time in the README, with the CPU of
       each bench. The transistor run at ss and ff is not in CI yet
       (pending rows ``lock_transistors`` and ``ref_spur``).
   * - F13
     - Under load the ring bench timed out at 15 minutes and the settling run
       took twice its quiet CPU time.
     - high (CI)
     - Every bench's time-out at least three times its wall time in a whole
       CI run.
     - Time-outs of 60 (ring), 180 (loop), 75 (model), 50 (buffer), 6
       (DAC) and 15 (logic) minutes, each at least three times the bench's
       wall time in the CI run recorded in the README.

4. Second reading of the changed plan
=====================================

One reviewer with no part in the plan read the changes above. Its findings and
the answers are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A settling run that converges from the hand-over, with more blocks on
       transistors, costs about 70 minutes at ff; CI's total came to 430 to
       555 CPU minutes.
     - high (CI)
     - Cold start, calibration and long runs go to the model; the settling run
       starts from the converged state.
     - The model covers cold start and calibration (model bench lock runs
       over N and eight phases at every corner); the converged start of the
       settling run is open (F1).
   * - G2
     - With the finest gear preset and a -10 ps offset, lock needs about 450
       cycles, over the run's time limit.
     - high
     - F1's starting state and F3's criterion in the same step; the lock
       flag's timing is the model's.
     - Loop bench, with F1 and F3.
   * - G3
     - A trim that counts over 128 cycles reads the DC product and misses a
       pole within the reference cycle; at ss the forced swing is 0.144 V.
     - medium
     - Measure the in-cycle gain and pole first and mend the proportional path
       if the loop sees less than 0.8 of the DC product.
     - Ring step bench: the loop sees 0.975 to 0.985 of the DC product at
       every corner; the forced swing is 147 mV at ss, within 0.15 V. The
       trim's crossover error in the model bench is within 9 % at every
       corner.
   * - G4
     - Thermometer units of 16 instances still leave 15 to 22 LSB gaps.
     - high (jitter)
     - A fine segment of equal units in lock, no step used in lock more than
       2 LSB from nominal over 30 seeds.
     - Not covered yet: DAC segmentation, pending (``dac_carry_mismatch``).
   * - G5
     - An agreement figure on the largest offset difference passes a model of
       twice or half the gain.
     - high
     - Compare the correction itself (decay rate or change of offset) as a
       percentage of the transistors' own.
     - Replaced by the decay-rate figure of H7 and J2 (section 5). The
       change of offset gave 10.49 % at tt in CI (commit b7f74c3), which
       H7 showed could not see the loop gain.
5. Findings on the calibrating loop
===================================

The calibrating loop (the logic, the model and the converged settling run) was
reviewed from a CI run as CI runs it, with short Icarus runs of the logic and
the model, 31 mutants of the loop bench's arithmetic, a small deck of the
oscillator stand-in, and a reading of the plots and records. The table below
lists each finding and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Without noise the lock flag rose at 2.686 µs and fell 256 cycles later
       with the state LOCKED, because the pump's return from the boosted code
       on entering LOCKED moved the balance and the finest gear could not
       follow.
     - high
     - The flag is held in LOCKED and falls only on a loss of lock,
       power-down, restart or divide change; gear raises are counted in
       GEAR[7:5]; the pump returns to its trimmed code at the hand-over into
       ACQUIRE; LOCKED loads the integral path at a running mean of the held
       gear's level.
     - Model bench ``lock_drops`` (a row of the project's own, at most 0)
       over every lock run, noise-free and noisy, at every corner; logic
       bench (``flag_held_n16``, ``flag_held_n8``: the flag stays up for
       10 µs after a noise-free start); logic testbench (flag through a gear
       raise, GEAR[7:5], pump code on entering ACQUIRE). 0 at every corner
       in the CI run of commit 25ac42c.
   * - H2
     - M 6 to 8 at tt gave a shortest clk_out period of 246.4 ps (4058 MHz),
       because the prediction overshot and the approximation stepped up on a
       lagging sign.
     - high
     - A raise is loaded below a prediction scaled from the lock position,
       climbs in capped steps (about 7 MHz) under a ceiling, and the mask
       lasts 384 cycles.
     - Model bench ``divide_overshoot_pct`` (a row of the project's own, at
       most 1 %) over 14 noise-free changes in both directions with the
       output enabled, at every corner; logic testbench (step size, ceiling
       and mask). 0.84, 0.73 and 0.80 % at tt, ss and ff in the CI run of
       commit 25ac42c. The origin of the prediction (3300 LSB) was chosen
       from model runs at the three corners, so these figures are not held
       out from it.
   * - H3
     - Writing DIVIDE with its present value reran the whole change, with the
       flag low for 968 ns.
     - medium
     - A DIVIDE write of the present ratio is ignored in LOCKED.
     - Logic testbench; logic bench (``divide_same_ratio``: the flag and clk_out
       are undisturbed).
   * - H4
     - The tt ring table scaled by 0.72 at N = 16 looped between the search
       and ACQUIRE every 18.6 µs with no error, because the search's
       tolerance of 4 counts exceeded the DAC's reach.
     - medium to high
     - The search's tolerance is scaled to the DAC's reach at each N; an
       approximation that ends at a rail in band 0 or 15, or a second ACQUIRE
       time-out, enters FAILED.
     - Logic bench (``reach_098_n16``, and a target just beyond the reach
       at each end of the range, ``reach_top_n16`` and ``reach_bottom_n8``, each in FAILED within 40 µs); logic
       testbench (each cause of FAILED).
   * - H5
     - The lock-time row saw ten noise-free trajectories, and the phase
       argument gave only two closing phases for each N.
     - medium
     - Lock runs with the ring's phase noise under four named seeds for each
       N and phase, the phase moving the ring's start against the reference.
     - Model bench ``lock_time_us``, the worst of the noise-free and noisy
       runs at every corner. The ring's jitter in the model is the budget
       figure, printed as assumed, until the noise bench exists (pending
       ``jitter``). 2.842, 2.734 and 2.698 µs in the CI run of commit
       25ac42c.
   * - H6
     - The ``d_osc`` stand-in samples its control once a half period, which
       holds the ff settling run about 42 ps early.
     - high
     - An excess-phase stand-in with no 4 GHz edges.
     - The settling run's ring, div2 and counter stand-ins integrate the
       excess frequency and make fb from the phase, with no 4 GHz edge; their
       test deck (``benches/standin.py``, run in ``make test`` at tt) holds fb
       within 0.1 ps of the exact integral. The settling run at tt locks on
       it at -2.20 ps against the flip at -2.22 ps in the CI run of commit
       f6491cf; ss and ff settle 0.6 and 1.3 ps early of the flip without
       reaching it (pending ``lock_transistors``, ``static_phase_error``).
   * - H7
     - The agreement figure compared the change of offset toward a rest that
       the transistor run never measured, so 0.94 to 2.37 times the model's
       gain gave the same figure.
     - high
     - Compare the per-cycle decay fitted with the rest as a free term.
     - Loop bench ``model_error_pct``, with J2's fit, and known-answer tests
       in ``make test``. 2.34 % at tt in the CI run of commit 25ac42c; ss
       and ff have no transistor run (pending).
   * - H8
     - A static phase error was printed from a settling run that had not
       locked, and 11 of 31 mutants of the arithmetic survived.
     - medium
     - Print the static phase error only from a locked settling run; a test
       for each surviving mutant.
     - Loop bench (a note in place of the figure when the settling run has
       not locked); tests in ``make test``, each run against its mutant
       (measurement note, Section 7).
   * - H9
     - The ring follows the PTAT bias current, +1775 to +3152 ppm/K at its
       lock code.
     - high
     - A threshold-referenced current mixed into nring.
     - As F7: the ring's coefficient at its lock code is within 600 ppm/K at
       every corner (ring temperature deck), and the model bench's ramp holds
       lock at every corner.
   * - H10
     - The plotted lock transient was of an older bench, and no plot showed
       a cold start.
     - low
     - Plots made by a make target from the runs that the README cites.
     - ``make plots RUN_NAME=...`` draws the ring curves, the settling run's
       lock transient and the model's start at N = 16 from one signoff run's
       folder, each title naming the run.
   * - H11
     - CI took 241 to 254 CPU minutes, more than 120 minutes on 2 cores.
     - high (CI)
     - CPU under 200 minutes, every bench measured first.
     - Partly covered: CI took 188 CPU minutes and 27 minutes of wall time
       in the run of commit f6491cf, recorded in the README with each bench's
       CPU (excess-phase stand-in at 2.5 ps, one free run for the transistor
       run, the model comparison measuring only the proportional path, the
       benches off the longest chain at a lower priority). The transistor
       runs at ss and ff and the 5 ps limit are open. The detector seeds
       now sweep their skew in one transient from a supply ramp, and seed 28
       at ff reads -0.89 ps (detector note, Section 6, item 8), at about
       25 s of CPU a seed against 8 to 18 s for the bisection.

6. Second reading of the changed plan
=====================================

One reviewer with no part in the plan read the answers to section 5. Its
findings and what covers them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - A raise from below still overclocked on its first step of 128 LSB,
       because a DAC step reaches the output at once.
     - high
     - Every upward step of a raise is capped (about 7 MHz), with the load
       kept below the prediction's error.
     - Model bench ``divide_overshoot_pct`` on noise-free single periods.
   * - J2
     - The decay factor could not see a factor of 2, and the rate over eight
       differences scattered by 13 to 15 %.
     - high
     - Compare the rate 1 - a fitted as r + A·a^k over cycles 1 to 9 after
       the delta-sigma's code steps are removed, after a 100 ps step.
     - Loop bench ``model_error_pct``; known-answer tests with dither and
       0.1 ps of edge error in which half and twice the gain fail.
   * - J3
     - The settling run stands in for the 29 control drivers.
     - high
     - The drivers back on kit cells with the excess-phase stand-in.
     - Not covered yet. With the excess-phase stand-in and the sparse solver
       the drivers on kit cells took 2.2 Newton iterations a time point over
       5 ns of the free run at tt (43 s of CPU against 28 s with followers),
       measured by hand (loop note, Section 5, item 17); the settling run
       still uses the followers.
   * - J4
     - The CPU budget does not add up to 200 minutes.
     - high (CI)
     - The budget is the measured sum, double work removed first.
     - Partly covered: the CI note, Section 1, gives the measured sum of the
       CI run of commit 83af4fd (156 minutes) and about 337 minutes with
       every part built at today's costs, so the parts cannot all be added
       yet.

7. Findings on the second cut
=============================

One reviewer with no part in the design read the second cut of the blocks, one CI
run, held-out model cases and the netlists. Its findings and what covers each are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The duty row missed although a self-biased input stage that met it
       existed; with the ring stopped that stage drew 78 to 130 µA at its
       threshold and the ring bench's operating point failed.
     - high
     - The self-biased stage is back in outbuf. Its bias is opened and its
       node pulled to vss while the synchroniser is cleared (en low for a few
       nanoseconds, and at power-up), and the gate stays closed about 2 ns
       after en rises while the bias settles. Every ring deck holds en low at
       its operating point; the model bench's oscillator decks keep outbuf
       disabled.
     - Buffer bench ``duty_pct`` over 30 seeds at every corner; outbuf bench
       (shortest pulse at the enable edges, ``idle_ua`` of 0.55 to 1.35 µA
       with en low); ring bench at every corner (output buffer note).
   * - K2
     - A re-centre across an upper DAC carry swings the locked loop by 5 to
       7 % with the flag high; the model's DAC was ideal.
     - high
     - The model's DAC takes each bit's and unit's weight, measured by the
       model bench on the 30 named DAC seeds; the worst seed runs the 165 K
       ramps and a lock beside each upper carry. A run of gear raises to gear
       4 (four LSB a cycle) in LOCKED is a loss of lock. The DAC bench prints
       the re-centre error at every carry.
     - Rows ``carry_lock_losses`` and ``carry_period_excess`` (model bench),
       missed at every corner on the second cut's DAC (60, 33 and 816 losses
       in the CI run of commit 83af4fd) and pending. Four attempts at the DAC
       are recorded in the DAC note and none is in the netlist: an R-2R
       ladder, units on source resistors, a thermometer upper segment that
       did not converge, and units on resistors with independent upper
       stacks (no loss at tt, 4 at ss, no figure at ff).
   * - K3
     - The settling run cannot reach the flip at ss and ff in its cycles.
     - high
     - Start where acquisition leaves the loop, a few gears coarser.
     - Not covered. Starts in gear 13 with the gear free over 130 cycles
       (loop note, Section 5, item 18) hunted about the flip at tt and ff
       and stayed 0.43 ps early at ss, and no lock flag rose, so the presets
       keep the finest gear; ``settling_gear`` can be set a corner.
       ``lock_transistors`` at ss and ff stays pending.
   * - K4
     - A DIVIDE write during a change restarted the search and stopped
       clk_out for 2.6 µs; DIVIDE read back the old ratio; a power-down in
       PREDICT lost the write.
     - high
     - A write of the ratio being moved to is ignored in PREDICT and
       RELOCK_DIVIDE, another ratio in PREDICT re-enters it, one written in
       RELOCK_DIVIDE follows once lock is reached, DIVIDE reads the ratio
       being moved to, and the written ratio is the one every start uses.
     - Logic bench cases rewrite_same_ratio, rewrite_third_ratio,
       rewrite_in_relock and rewrite_power_down (longest clk_out gap 0.34 to
       0.51 ns), and the logic testbench.
   * - K5
     - The netlists repeat identical parallel devices one by one.
     - medium (CI)
     - ``m=`` on identical parallel devices, expanded by the mismatch benches.
     - The ring's 339 transistors are 53 statements with ``m=`` (ring bench
       at 0.62 to 0.68 of its CPU, figures within 5 digits); the buffer, DAC
       and detector benches expand them into their instances. outbuf stays
       repeated, because the ring bench's operating point at ss failed with
       both merged.
   * - K6
     - ACQUIRE had no frequency check: with the ring table ×1.45 at N = 8 the
       start ended in FAILED after 37.65 µs.
     - medium
     - An fb count difference of 2 in ACQUIRE reruns the approximation from
       the present level, at most four times.
     - Logic bench case acquire_rerun_145_n8, which locks at 18.5 µs after
       one rerun (beyond the 3 µs of a normal start).
   * - K7
     - A bad corner name ended in a traceback.
     - low
     - Every bench and make target names the corners and configurations it
       knows and exits with one line.
     - Tests of the loop, buffer, DAC, model, logic, stand-in and fit scripts
       and of ``nukmeasure.spicerun`` with the corner ``nokit``.
   * - K8
     - ``locked`` reads 1 from a run that the logic does not call locked, or
       that still drifts.
     - high
     - The flag held to the end and the window's halves within 0.25 ps.
     - ``locked`` needs both, and prints ``offset_drift_ps`` and
       ``lock_flag_held``; known-answer tests in ``make test`` (a run
       drifting 0.13 ps a cycle through the flip reads 0). The settling
       runs of the CI run of commit 83af4fd read the same under the new
       rule (1 at tt, 0 at ss and ff).
   * - K9
     - The balance runs sit on another coarse code than the loop holds.
     - medium
     - Presets at the balanced coarse codes.
     - Partly covered: the first balance run can be placed by a corner's
       measured reference path (``ref_path_ps``), which put ff's two runs
       either side of the flip where the guess put both late; at ss it put
       both late, so ss keeps the guess. Balanced codes at ss and ff were
       tried in the gear-13 runs and not kept, since those runs did not
       lock.
   * - K10
     - The static phase error and the spur come from runs that do not show
       them.
     - medium
     - Each figure names its run; a transistor run from zero error.
     - Partly covered: a note names the run of the static phase error and
       of the spur, and ``model_error_fixed_rest_pct`` is printed beside the
       free-rest figure (1.85 % at tt in the CI run of commit 32609ab,
       against 7.52 % free). The transistor run from zero error is
       not built.
   * - K11
     - The printed drift figures were stale, and the bias bench aborted at
       0.6 ns at 0.665 V and -40 °C at tt and ff.
     - medium
     - The drift is redone on the committed netlist by ``make ring-temp``
       (-179, -272 and -42 ppm/K at tt, ss and ff). The bias bench's supply
       ramp is written in 50 ps pieces, whose corners keep the step short;
       the circuit is unchanged.
     - Ring note, Section 7; bias note, Section 5 (start-up at 0.665 V and
       -40 °C in 40.4, 58.3 and 26.0 ns at tt, ss and ff).
