# CI time

## 1. Budget

Continuous integration must land within 120 minutes on a machine that may have only 2 cores, so its total CPU time is held under 200 minutes and its wall time under 45 minutes on this 8-core machine. `.ci/run` prints both at its end, summed over everything that it ran. Every bench has a time-out of at least three times its wall time in a whole CI run. The present run's figures are in the README. The earlier runs are recorded below.

The budget below is the measured CPU of each bench in the CI run of commit 83af4fd, with the parts still to be built at the figures that are known for them. The rest of the run (tests, logic builds, the nominal detectors and the set-up of each bench) took about 270 s.

| Item | CPU | Source |
|---|---|---|
| loop bench, tt (settling run 1389 s, transistor run 1347 s, 30 detector seeds 512 s) | 3248 s | CI run |
| loop bench, ss and ff (settling runs of 48 and 20 cycles) | 1924 s | CI run |
| model bench, three corners | 1578 s | CI run |
| buffer bench, three corners | 1116 s | CI run |
| ring bench, three corners | about 840 s | CI run, wall time of a one-thread deck |
| DAC bench, three corners | 232 s | CI run |
| logic bench | 133 s | CI run |
| rest of the run | about 270 s | CI run |
| sum of the CI run | 9344 s (156 minutes) | CI run |
| transistor runs at ss and ff, ten cycles at 2.5 ps | about 2700 s | the tt run's 1347 s a corner, ff not measured |
| settling runs of 130 cycles at ss and ff instead of 48 and 20 | about 3800 s | 21 s a cycle at ss and 23 s a cycle at ff at 2.5 ps, from the CI run; ff runs at 1.25 ps today (46 s a cycle), which adds about 3000 s more |
| detector seeds at ss and ff | about 1000 s | the tt seeds' 512 s a corner |
| noise bench | at most 600 s | the bench's own limit of 10 CPU minutes |
| logic through the OpenROAD flow | about 600 s | not measured |
| four planted faults, one of them rerunning the model bench at every corner | about 2200 s | model bench 1578 s, the others a short bench each |
| sum with every part built | about 20200 s (337 minutes) | |

With every part built the CI run would take about 337 CPU minutes against 200, so the parts cannot all be added at today's costs. The levers that remain are the transistor runs at a 5 ps limit (about half their CPU, not yet measured against 2.5 ps), the detector seeds in one swept transient each, the model bench's characterisation cut from 6 to 7 minutes a corner toward 5, and the settling run's cost a cycle.

## 2. Runs on the second cut

The CI run of commit f6491cf took 1616 s (27 minutes) of wall time on this 8-core machine and 11254 s (188 minutes) of CPU summed over everything that `.ci/run` ran, within the 45 minutes of wall time and under the 200 CPU minutes that a 2-core machine needs to land within 120 minutes. The CI run of commit fb79f0c, one commit earlier, took 2956 s and 15482 s (258 minutes) on a machine loaded by a hand run beside it. The cuts between the two were these: the transistor run at tt starts at a code where one free run serves (about 440 s of CPU and 10 minutes on the longest chain), the loop's model comparison measures only the proportional path at tt (58 s against about 700 s), ff's settling run starts at 1.25 ps instead of stalling three times first, and the model, DAC and buffer benches, the loop bench at ss and ff and the detector's seeds run at a lower priority, so the transistor run at tt, the longest chain, keeps its cores. Against the CI run of commit 3cb34e3 (3496 s and 14447 s), the settling run at tt also runs at 2.5 ps again on the excess-phase stand-in (1697 s against 3085 s at 1.25 ps). The benches of the run of commit f6491cf are listed below with the CI run of commit 3cb34e3 beside them.

| Bench | CPU in the run of commit f6491cf | Wall time there | CPU in the run of commit 3cb34e3 | Time-out |
|---|---|---|---|---|
| loop | 3151 s of runs, 574 s of seeds, 58 s of model characterisation (tt); 1269 s (ss); 1107 s (ff) | 1540 s (tt), 1363 s (ss), 1003 s (ff) | 5127 s with 600 s of seeds (tt), settling runs 1412 s (ss) and 1295 s (ff) | 180 minutes |
| model | 619 s, 686 s, 677 s | 1133 s, 1177 s, 1119 s (at low priority) | 620 s, 680 s, 685 s | 75 minutes |
| ring | not printed by the deck | about 530 s a corner, from its files' times | not printed | 60 minutes |
| buffer | 357 s, 350 s, 355 s | 691 s, 669 s, 398 s (at low priority) | 366 s, 351 s, 375 s | 50 minutes |
| dac | 44 s, 42 s, 50 s | 58 s, 45 s, 52 s | 43 s, 40 s, 48 s in hand runs | 6 minutes |
| logic | 133 s | 94 s | 157 s | 15 minutes |

A rerun on commit a0ad2bc, which changed only documents, plots and time-outs, gave the same figures in 1821 s (30 minutes) and 12600 s (210 minutes). Its model and buffer benches took 720 to 798 s and 396 to 458 s of CPU a corner, 12 to 28 % more than above, and its loop bench 3532 s of runs at tt, so CPU varies by more than 10 % from run to run on this machine, and the 200-minute budget is not held with margin. A third run, on commit 9689161 (the buffer bench's time-out raised), gave the same figures in 1886 s (31 minutes) and 12994 s (217 minutes). The last run, on commit 601d03f (the loop and stand-in decks sharing their transient and option lines, and a pending row), made from a fresh clone beside a copy of shared/ with an empty HOME, gave the same figures and `SIGNOFF OPEN` in 1708 s (28 minutes) and 11789 s (196 minutes), within 45 minutes and 200 CPU minutes. The time-outs are at least three times the walls of these runs. The model and buffer benches run longer at their low priority while the loop bench runs (up to 1320 s and 864 s in the rerun), so their time-outs were raised to 75 and 50 minutes, and the loop bench's stays at 180 minutes. The later benches (noise, flow) and the four faults are still to be paid for within the 200 minutes. The record of earlier, slower days follows.

The CI run of commit 83af4fd, after the changes of the duty, carry and divide-write work, took 1468 s (24 minutes) and 9344 s (156 minutes), with the same last line, `SIGNOFF OPEN`. The run of commit 32609ab, after the swept detector seeds, took 1824 s (30 minutes) and 11356 s (189 minutes) with the same last line, beside a hand run of the whole loop on one core for its first 26 minutes. Its benches are listed in the README.

## 3. Earlier runs

The machine's speed varied by more than two times over the day. Earlier the same day the CI run of commit c4c2e4f took 3870 s of wall time and 22236 s (371 minutes) of CPU, over both limits, with the ring bench taking 1088 s at tt on the same deck as above and the model bench 781 to 1018 s of CPU a corner (15 minutes is the model bench's aim; ff passed it). The simulations of that run were the same as in the run before it (commit 69ab1ee, 2944 s and 17488 s), so the machine, not the design, had slowed. To keep CI within its limits on such a day, the settling runs that the stand-in ring cannot settle were cut to 48 cycles at ss and 20 at ff, the transistor run got its own preset code so that it needs one free run, the two-run form no longer makes the pump run whose figures only the whole form uses, and the detector's bisection runs over ±10 ps in runs of 0.30 ns (the same flips to 1 fs on 24 seeds at three corners). The next run (commit 12395a5) took 3151 s and 17471 s (291 minutes) with the model bench failing at ss, which the next commit mended. The same decks ran 1.7 (loop) to 2.3 times (ring) slower in the slow run than in the run of commit b7f74c3, so on the slowest machine of the day the present CI would take about 290 to 390 minutes of CPU and 55 to 73 minutes of wall time, over the limits. The limits held in the run above, in the run of commit b7f74c3 and in the run of commit 69ab1ee (291 minutes, before the cuts), and the next bench must be paid for before it is added. The ring bench's time-out was raised from 45 to 60 minutes after these runs, because its 17 to 19 minutes a corner in the slow run need up to 57.
