# ci-time: CI within 60 minutes on 8 cores

The instructions ask CI to finish within 60 minutes on 8 cores (aim 30). The CI of the landing of commit
1e2b391 took 5544 s (92 minutes), the CI run by hand of commit 8485213 about two hours with other jobs on
the machine (spec phase 6343 s).

## Where the time went

Profile by hand, 2026-12-22, on commit 1e2b391, one job at a time on an otherwise idle machine:

| job | CPU-s | of which |
|---|---|---|
| model bench, ss_hot (`benches/lane.py --model-only`) | 533 (8.9 min wall) | comparator noise 349 (three transient and three .noise decks with the ladder), offset curve on the ladder's stand-in 74, driver levels 47, step 35, ladder taps 12, RTL calibration 5 |
| driver bench (CI run of 8485213, tt) | 1915 | shared comparator parts about 1150 (offset on the ladder about 890 wall, noise 240), FFE table 356, five seeds 120-200 each |
| lane bench (CI run of 8485213, tt) | 1514 | the transistor lane 537, the rest its own calibration and model |
| flow bench (CI run of 8485213) | 5323 | detailed route 3953 (17 minutes wall), global route 485, global placement 469 |

The sign-off starts its jobs in the order of its rows (locked rows first): the five lane and the first
driver runs at once, then the other driver runs, the model, logic, flow, the doubled-wire lane and driver
runs, timing and comparator; in the run of 8485213 the flow started 51 minutes into the spec phase.
About 38 of the 39 jobs simulate transistors; the ladder (about 2600 devices) is in every deck of the
comparator's offset on the ladder and of its noise, 35 to 55 CPU-s a deck.

## Attempts

| # | what was tried | run | saving | result |
|---|---|---|---|---|
| 1 | the flow at 40 % core utilisation and 0.55 placement density instead of 55 % and 0.70 | flow by hand on a clone of 1e2b391, 4 threads | none: detailed route iteration 0 still met 4892 violations (20 CPU-min), iteration 1 24.5 CPU-min | not kept; the violations come from the cells' pin access, not from density |
| 2 | one-decision decks with the ladder (offset on the ladder, the noise's integration points) end once the latch has decided (ngspice `stop when`, gated on `ckcal`) | comparator decks by hand, ss_cold and ff_hot | offset curve on the ladder 735 to 565 CPU-s (ss_cold), 1035 to 613 (ff_hot); noise 182 to 112 (ss_cold); every decision, bracket, shift and sigma identical | kept |
| 3 | the driver's held-state decks at a 10 ps step with breakpoints only where a source changes | driver bench by hand, ss_hot and tt | driver decks 592 to 357 CPU-s (ss_hot), 598 to 376 (tt); every printed figure the same but for a rounding digit at tt | kept |
| 4 | the lane's clocks stopped after the compared symbols, free step in the channel's flight | lane bench by hand, ss_hot and ff_cold | 1.02 to 0.92 CPU-s a bit at ss_hot | not kept: the ff_cold lane stopped on the time step (record lane-cpu-per-bit, attempt 5) |
| 5 | the ladder's decks hold no string tap while the operating point is solved, and their first edge comes 0.2 ns after it instead of 0.5 | comparator bench by hand at ss_cold; driver bench by hand at tt | comparator bench 595 to 415 CPU-s (ss_cold); the driver's shared comparator parts about 354 to 261 s wall (tt), the .noise deck 14.2 to 4.9 CPU-s | kept: trips, brackets, noise and integration times the same, offsets within 1 uV |
| 6 | the stand-in searches' decks end 1.2 ns after the edge when every lane's decision is final there | stand-in offset search by hand, ss_cold | none: at ss_cold a decision 0.5 mV from the trip is not final 1.2 ns after the edge, so the decks ran twice (89 against 58 CPU-s) | not kept |
| 7 | the stand-in decks' first edge 1.5 ns after the supply ramp instead of 2.5 | the same search | the trips moved by up to 4.2 mV (cm 0.62 V): the inputs have not settled | not kept |
| 8 | the flow with one site of cell padding in global and detailed placement, core utilisation 45 % and 50 % instead of 55 % (the sequencer with LEVELS' repeats, 20040 cells) | flow by hand on commit c16b0fc, two runs of 4 threads each | none: pin access fell from 546 to 35 CPU-s, but detailed route iteration 0 still took 36 CPU-min with 5735 to 5798 violations, as without padding (6289) | not kept |
| 9 | the global router's capacity on M2 cut by 0.70 (and in a second run M2 by 0.50 and M3 by 0.40) instead of 0.25 on every layer, so that fewer wires are left to M2's pin access | flow by hand on commit c16b0fc, two runs of 4 threads each, stopped after the third detailed-route iteration | detailed route iterations 0 to 2 took 86 CPU-min against 101 at 0.25 (iteration 0 4687 violations against 6289); the second run saved less | not kept: about 15 % of the flow, far from what CI needs, and every flow row would move |
| 10 | ladder: the comparator's offset and noise decks on a reduced ladder (the selected tap's two switches, the string's Thevenin, the off switches as device copies; 68 of 2624 devices), generated beside the whole one and compared with it at every corner (`make ladder-reduced-check`) | comparator bench by hand at ss_hot with the CI run's header and cells of commit 58458e3, commits 68875e2 and 9306001; the check by hand on commits 29fbeef and 7643b45 | comparator bench 1093 to 370 CPU-s at ss_hot (6:40 wall against 19:18); a ladder decision about 1 CPU-s against 10 to 30. The driver bench's shared comparator parts and the model bench's noise use the same decks and were not run | kept: offsets within 0.1 mV, integration times within 0.2 % and noise within 0.9 % of the whole ladder at every corner (Comparator and selector, Results); the bench's figures as in CI but for offsets moving 4 uV or less and noise 1.201 to 1.203 mV |
| 11 | driver: a seed's stand-in offset search ends each run of one decision a lane once every lane has decided (a behavioural flag node at 1 nV full scale, one `stop when` gated on `ckcal`) | driver bench by hand, tt (seed mc1 alone, then whole) and ss_cold (seed mc3 alone), one thread | tt: 66555 to 50005 time points over the five seeds, 508 to 489 CPU-s on a machine about 1.3 times slower than for the 508 (unchanged parts 1.15 to 1.46 times); ss_cold runs end 1.5 to 2.0 ns after the edge against 2.7 | kept: every round's inputs the same, so every decision and offset the same |
| 12 | driver: with a neutral trim found, the after-calibration deck holds the levels once and reads them as before and after | the same whole tt run | after-calibration decks 5585 to 3772 time points, 104 to 90 CPU-s (slower machine) | kept: figures the same but for seed mc3's lowest impedance, 49.63 to 49.59 ohm (the read follows the supply ramp instead of a data change), and one level's last digit; `rlm_trim_change` prints 0.0000 for -0.0000 |
| 13 | driver: the FFE decks past the pre range (codes 11 to 18) hold no pre state | the same whole tt run | 7262 to 6374 time points, 214 to 198 CPU-s (slower machine) | kept: post and pre tables the same to 0.001 dB |
| 14 | driver: held-state decks at a 20 ps step first, then 10, 5 and 2 ps | FFE table by hand, tt | none: 5 of 19 decks stopped on "timestep too small" at node `cal_a` in the supplies' ramp and ran again, 242 CPU-s against 214; 0.15 fF on the calibration path's bench nodes did not move the stop | not kept (reads where it ran within 0.15 uV of 10 ps) |
| 15 | driver: KLU and `.save` of the read vectors only in the held-state and stand-in decks | one after-calibration deck and one stand-in deck by hand, tt | none measurable: the BSIM-CMG load takes 87 % of a driver deck (2697 Newton iterations, 18.9 of 21.7 s) | not kept |
| 16 | driver: the doubled-wire runs measure no best trim pair (their rows read RLM and impedance only) | driver bench by hand, tt, wire_scale 2 | two decks of about 9 CPU-s a run; the run 882 CPU-s against 914 in the CI of commit 58458e3 | kept: every other figure the same as in that CI |
| 17 | flow: the sequencer's pad slopes and moves kept once a pad pair (pads i and 7 - i, written together, share them), four entries instead of eight | flow bench by hand on commit 5c053ad, 4 threads, stopped in detailed route iteration 0 to make room for attempt 11; logic bench by hand on the same commit | the sequencer alone 12715 to 11956 generic cells (Yosys `synth`), the routed design 23027 to 22737 instances; pin access 678 CPU-s against 586 in CI | kept, within attempt 11; all 55 logic cases printed exactly as in the CI run of 58458e3 |
| 18 | flow: attempt 17, and the working registers of the sequencer and `cal_arith` (cross codes, gain sums and changes, pad pairs' slopes and moves, held results, operands, the divider's and multiplier's registers) without reset, so 715 flops map to the plain flop and need no tie cell | flow bench by hand on commit 5868c5e, 4 threads, the machine shared (load 6 to 11); logic bench by hand on the same RTL | flow 9659 CPU-s against 10216 (5 %); 19680 cells against 20040, 21901 instances in the router; detailed route 7836 CPU-s, iterations 0 to 2 38.5, 39.5 and 29.7 CPU-min against 41.8, 43.9 and 25.2 (6155 violations after iteration 0) | kept: every flow row met, setup slack at slow 20.2 ps against 2.1, hold at fast 5.6 ps against 7.4, d2g 128.7 to 193.7 ps (slow) and 73.0 to 102.1 ps (fast), power at tt 22.1 mW against 21.5; all 55 logic cases printed exactly as in CI (the bench 951 CPU-s against 755 for attempt 10's RTL on the same shared machine, not isolated); far from the 5000 CPU-s aimed at |

Attempts 17 and 18 show that the detailed route does not follow the cell count: 5 % fewer instances
and 715 fewer reset flops and tie cells left its first three iterations within 3 % of the CI run. In
their runs at 4 threads global placement took 384 and 210 CPU-s (attempt 17) against 558 in CI at
8 threads, so part of the flow's CPU in CI is threads that wait for work on a full machine.

From the figures of attempts 2 and 3, about 5800 CPU-s of a CI run were to be saved (arithmetic). The
landing CI of commit 499f3e7, which holds them, passed in 3604 s: 4 s over the 60 minutes.

How the time adds up: the sign-off starts its 36 jobs in the order of its rows, the locked rows first,
eight at a time (one core each; the flow's OpenROAD takes every core it finds). The flow is the 18th job,
so it starts only once ten jobs have ended, about when the five lanes have; it then runs for about 25
minutes, and the planted faults (the model at ss_hot, the timing and the logic) run after every row.
What shortens CI is therefore the lane and driver runs that go first, the flow, and the model at ss_hot.

## The CI run of commit b6eee53

On a clean clone with an empty HOME, by hand (`.ci/run`, 2026-12-22, the machine otherwise idle but for
four single-thread bench runs of a few minutes in its first twenty), CI took 53 min 48 s: install and
tools about 1 minute, the tests 68 s, the sign-off's rows 2846 s and its planted faults 310 s. From
the run folders' times, with the spec phase starting at 0:

| jobs | start | end |
|---|---|---|
| five lanes | 0:00 | 10:23 to 12:02 |
| drivers ss_cold, ss_hot, tt | 0:00 | 16:18 to 19:52 |
| drivers ff_cold, ff_hot | 10:23, 10:31 | 25:26 to 27:14 |
| five models | 11:09 to 14:40 | 14:16 to 18:00 |
| flow (4711 CPU-s on up to 8 threads) | 16:38 | 40:26 |
| lanes and drivers with doubled wires | 16:58 to 18:00 | 33:05 to 38:25 |
| timing, five | 32:41 to 34:42 | 35:31 to 37:08 |
| comparator, five (406 to 621 CPU-s) | 35:31 to 37:08 | 43:40 to 47:26 |

The comparators, the last rows of the configuration, start last and end the rows' phase, the one at
ss_hot at 47:26; the flow, which starts 16.6 minutes in, ends at 40:26; the faults follow. The lanes
cost 0.81 to 0.94 CPU-s a simulated bit, against 1.00 to 1.16 in the CI run of commit 8485213 under a
heavier load.

CI is within the 60 minutes with about 6 to spare, and not at the 30 aimed at. What would shorten it
most: the jobs that go first (a cheaper lane is part of the release's work), after which the flow
starts and the later rows run; the comparator's ladder decks, which end the rows' phase; and the model
bench at ss_hot, which the planted fault runs once more after every row.

The CI run of commit bfd4066 (the d2g launch on the fall; by hand on a clean clone, the machine idle)
took 54 min 51 s: the tests 66 s, the rows 2702 s and the planted faults 520 s, and ended in
`SIGNOFF PASS`.


The release run of commit 5e88bc3 (`signoff run signoff/pam4tx.toml --release`, by hand on a clean
clone with an empty HOME, nothing else on the machine, 2026-12-23) took 69 min 22 s: the rows 2680 s and
the five planted faults 1481 s, two of which rerun the flow. It ended in `SIGNOFF PASS`. Its lanes ran
at the 2.4 ps step (attempts record lane-cpu-per-bit) and took 0.74 to 0.85 CPU-s a bit, against 0.81
to 0.93 in the CI run of commit bfd4066 at 2 ps.

## The CI run of commit 58458e3

On a clean clone with an empty HOME, by hand (`.ci/run`, 2026-12-23, nothing else on the machine), CI
took 92 min 21 s: the tests 96 s, the rows 4799 s and the three planted faults 640 s, ending in `SIGNOFF
PASS` with 41 of 41 spec items. From the run folders: lanes 946 to 1110 CPU-s (1.21 to 1.51 CPU-s a
bit), drivers 1733 to 2024, models 344 to 535, comparators 692 to 984, the logic bench 817, the flow
10216 (20040 cells). The flow started about 28 minutes into the rows, once the lanes (about 17 minutes)
and models had ended, and was the last row to end. Against the run of commit 04968fb the flow alone
adds about 5500 CPU-s, a little over 11 minutes of 8 cores.


## The CI run of commit a359c18

On a clean clone with an empty HOME, by hand (`.ci/run`, 2026-12-23, started 17:36, nothing else on the
machine), with the reduced ladder in the calibration decks (attempt 10), the driver's changes (11 to
16), the lane's operating point by source stepping (record lane-cpu-per-bit, attempt 6) and the smaller
sequencer (17, 18). The tests took 102 s. From the run folders (CPU as each bench printed it, wall from
the files' times, minutes from the rows' start):

| bench runs | CPU-s a run | CI of 58458e3 | start, end |
|---|---|---|---|
| flow (8 threads) | 11307 | 10216 | 21, 71 |
| driver, five corners | 1267 to 1519 | 1733 to 2024 | 0 to 14, 21 to 47 |
| driver, doubled wires | 585 to 619 | 914 to 1349 | 27 to 41, 42 to 57 |
| lane, five corners | 860 to 983 | 946 to 1110 | 0, 14 to 16 |
| lane, doubled wires | 996, 1006 | 998, 1103 | 21, 24; 46, 50 |
| comparator | 380 to 407 | about 650 to 1000 (wall 1175 to 1528) | 42 to 47, 53 to 58 |
| model | 295 to 362 | 344 to 535 | 15 to 21, 21 to 28 |
| timing | 173 to 200 | about 185 to 230 wall | 50 to 56, 55 to 60 |
| logic | timed out | 817 | 21, 41 |

The rows' CPU came to about 31,200 CPU-s without the logic bench, against about 40,400. Every row but
the flow had ended 60 minutes into the rows; the flow, started 21 minutes in with 15 threads on the 8
cores, ran 50 minutes and took 11307 CPU-s, against 9659 CPU-s at 4 threads by hand (attempt 18), so
the flow alone set the rows' length. The logic bench ran 35 of its 55 cases in its 20-minute time-out
and the sign-off failed `logic_failures` as unrun; the time-out is now 45 minutes (commit 0aa426d),
which no CI has run yet. CI took 85 min 47 s (sign-off 5040 s: rows 4294 s, faults 746 s) and ended
in `SIGNOFF FAIL`: 38 of 41 spec items (the logic bench's three rows gave no value) and 2 of 3 faults
(`logic_offset_swap_sign` could catch nothing without its row). The same bench with that fault ran
whole in the faults' phase, on a quieter machine: 55 cases, 10 failed as planted, 718 CPU-s in 719 s.
The cost table of `.ci/run` could not be read for the same reason (the logic run printed no CPU
figure), and CI failed on it as it must; the table above is from the run folders.
