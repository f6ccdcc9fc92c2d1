# lane-cpu-per-bit: the ff_cold lane's CPU time a bit

The lane bench is asked to cost at most 2 CPU-s a simulated bit. At ff_cold the trapezoidal run of the
lane deck stopped with "timestep too small" at 3.11 ns, and the bench ran the whole deck again with gear,
counting both runs: 2.52 CPU-s a bit in the CI run of 4b2a41a, 2.23 in that of c68b64e and 2.45 in that of
14ef006 (1176 CPU-s for 480 bits). The other six lane runs took 1.61 to 1.72.

## Attempts

| # | what was tried | run | ff_cold CPU-s a bit | result |
|---|---|---|---|---|
| 1 | on "timestep too small" the bench runs the deck again with gear and counts both runs | CI | 2.23 to 2.52 | recorded in the failure note The ff_cold lane stopped with "timestep too small" |
| 2 | maximum step 1.99 ps instead of 2 ps | trial 1 | stopped at 13.675 ns | the stop moves, it does not go |
| 3 | mux4 with its stacks' inner nodes reset (the change of budget-mux4-ddj, first version) | trials 2 and 3 | 1.96, trapezoidal run complete | met on a copy; adopted with the mux4 cell |
| 4 | lane deck tolerances abstol 1 nA, vntol 1 mV, reltol 1e-2 (maximum steps of 2.5 and 3 ps tried and not kept) | build/lane_cost, by hand | 1.55, trapezoidal run complete | adopted in the lane deck; 10 % fewer Newton iterations at ff_cold and 8 % at tt, eyes within 0.05 mV |
| 5 | the clocks stopped 200 ps after the last PRBS symbol's slot (8 symbols sent after the compared ones, then idle), the step left to truncation-error control in the channel's flight, margin 100 ps and a shorter clock run (build/c2, by hand, 2026-12-22) | build/c2/final_ss_hot, final_ff_cold | ss_hot 0.92 (from 1.02, the same eyes: 53.10 mV, 0.369 UI, 0 errors); ff_cold stopped on "timestep too small" with the trapezoidal rule and again with gear at 0.36 ns | not kept: the ff_cold lane does not run. The reference run at tight tolerances (0.5 mV on level means, 0.5 ps on crossings) was not made, so the ss_hot figures were compared only with the bench's own earlier run |

## Where and why the run stops

All runs below are copies of the CI run's ff_cold folder of 14ef006 (lane.sp with its header, cells,
driver, pad load and stimulus; serializer.sp and channel.sp from git HEAD), run by hand with
`ngspice -b`, one thread, in build/attempts/lane_ff_cold/<name>. The short ones stop at 3.4 ns.

The trapezoidal run stops at the step after 3.112224 ns. ngspice divides the step by eight each time
Newton fails, down to 2.5e-24 s, and names a node that differs from run to run (padp, ck0, cal_a). The named node is only the first one in the node list that moved between iterations, so the
whole solution was failing, not one node. The instant is the middle of the buffered CK0 rise (ckb0 at
0.29 V, rising 80 mV/ps), 5 ps after the raw CK0 ramp ends. The second stop found (trial 1, 13.675 ns)
is again mid-edge, there of the buffered CK90.

| change to the deck (3.4 ns runs) | stops at 3.112 ns |
|---|---|
| none (diag1) | yes |
| kit model copy with igcmod = 0 (noigc), with gidlmod = 0 (nogidl) | yes, yes |
| `xmu` 0.45 and 0.49 (damped trapezoidal rule) | yes, yes |
| `trtol` 1e4 (no step control from truncation error) | yes |
| `itl4` 100 (Newton iterations a step) | yes |
| channel replaced by 50 ohm a side (nochan) | yes |
| driver replaced by its input loads (nodrv) | yes |
| trim segments removed (notrim) | yes |
| maximum step 1.99 ps (step199) | no |
| mux4s removed (nomux), ser21s removed (noser21) | no, no |
| data of the main LSB mux4 tied to vss (tie_xm1_0) | no |
| data of the post LSB mux4 tied to vss (tie_xm2_0) | yes |

Earlier by hand (the failure note): KLU or Sparse 1.3, reltol 1e-3 and rshunt 1e12 or 1e9 did not help, a
1 ps step and gear ran through. The stop is therefore a state of the serialiser sampled at one instant of
the 2 ps grid, not a tolerance, a model option, the channel or the driver. At that step in the main LSB
mux4 the NMOS inner node t0b of branch 0, whose data is 0, floats at 0.56 to 0.67 V and moves +54 mV and
then -100 mV in consecutive steps while the m-side device turns on, and the PMOS inner node s1b of branch
1 sits at 0.86 V, pumped 0.125 V above vdd by the clock edges.

A small deck reproduces it: the mux4 block bench's deck at ff_cold (two mux4 and four clkbuf) with the
lane's options and clocks as B sources, trapezoidal, 2 ns (build/attempts/lane_ff_cold/repro). With the
maximum step scanned from 1.80 to 2.20 ps in 0.02 ps steps (21 runs, repro/scan.sh):

| deck | runs stopped, of 21 |
|---|---|
| mux4 of HEAD | 5 (at the buffered CK90 rises of 0.424 and 0.674 ns) |
| vntol 1e-5 | 5 |
| gmin 1e-10 | 5 |
| rshunt 1e9 | 4 |
| mux4 with the PMOS inner-node resets only | 5 |
| mux4 with the NMOS inner-node resets only | 0 |
| mux4 with both resets, first version | 0 |
| mux4 with both resets, proposed version | 0 |
| the same two decks run to 8.9 ns with data (HEAD, proposed) | 5, 0 |

The stops come from the NMOS inner nodes of the mux4 branch whose data device is off: they float
between windows at about vdd - Vtn and are joined to m by the m-side device as its gate rises, which
Newton fails to follow at any step from certain points of the 2 ps grid. Why Newton fails there was not
isolated further (single devices swept across the same biases showed no discontinuity). Resetting those
nodes to vss while the branch is away from m removes the stops. That reset is the change that brings the
mux4's data-dependent delay under budget (record of budget-mux4-ddj).

## Trials

| trial | deck | integration | end | CPU-s (ngspice) | CPU-s a bit (480 bits) |
|---|---|---|---|---|---|
| 1 (trial1_step199) | HEAD, maximum step 1.99 ps | trapezoidal | stopped at 13.675 ns | 709 | - |
| 2 (trial2_mux4reset_trap) | mux4 with 1-fin resets on both inner nodes | trapezoidal | complete, 16.94 ns | 941 | 1.96 |
| 3 (trial3_mux4reset_gear) | the same deck | gear | complete | 1076 | - |

Eye figures of trials 2 and 3 and of the CI run, measured as benches/lane.py of HEAD measures them, with
the CI folder's clock run and flight (build/attempts/lane_ff_cold/eyecheck/eye_of.py), schematic:

| run | errors | eyes lower, middle, upper (mV) | widths (UI) | level means (mV) |
|---|---|---|---|---|
| CI 14ef006, HEAD mux4, gear | 0/127 | 63.47, 69.15, 61.57 | 0.417, 0.496, 0.349 | -133.45, -47.42, 37.36, 120.34 |
| trial 2, reset mux4, trapezoidal | 0/127 | 64.69, 69.29, 63.12 | 0.426, 0.506, 0.353 | -135.15, -48.93, 36.34, 119.82 |
| trial 3, reset mux4, gear | 0/127 | 64.35, 69.02, 63.25 | 0.429, 0.505, 0.354 | -134.84, -48.88, 36.08, 119.31 |

Between trials 2 and 3 (the same deck, the two integration methods) the eyes differ by at most 0.34 mV,
the widths by 0.003 UI and the level means by 0.51 mV. The far-end differential waveforms (far.txt) over
the compared window (8.64 to 16.70 ns) differ by up to 6.29 mV (1.78 mV rms) as they stand. Almost all of
it is a common delay: the gear waveform lies 0.70 ps later, and with that taken out (as the eye
measurement takes out its own delay) they agree within 1.67 mV (0.42 mV rms); their slow parts (250 ps
averages) agree within 0.87 mV. So the 0.5 mV asked for holds for the eye heights, and for the
waveforms in rms after the common delay, but not as a largest difference. The difference is that of the
two integration methods at a 2 ps step on the same circuit, not of the remedy.

## Conclusion

The trapezoidal lane at ff_cold stops on the floating NMOS inner nodes of the mux4 stacks at buffered
clock edges; no solver option, tolerance or step tried in the bench deck removes it, and a different
maximum step only moves it (13.675 ns). With the inner nodes reset, the trapezoidal run completes in
941 CPU-s, 1.96 CPU-s a bit, under the 2 asked for though with little margin, and the gear fallback is no
longer used.

Proposed: the mux4 change of budget-mux4-ddj (a change of circuits/mux4.sp, not of
benches/lane.py or circuits/top/lane.tcl). The bench's gear fallback can stay as it is. Not run: the full
lane with the proposed (load-neutral) version of the cell, which the reproducer and the block benches
cover, and the lane at the other corners with either version.

## Adopted

The load-neutral mux4 of budget-mux4-ddj is in circuits/mux4.sp. In the CI run of commit bf30461 (machine
otherwise idle) no lane stopped on the time step or ran again with gear, and the lane took 1.96, 1.97,
1.99, 2.18 and 2.00 CPU-s a bit at tt, ss_cold, ss_hot, ff_cold and ff_hot, 2.01 and 2.08 with doubled
wires. Every run is dearer than before the change (1.61 at tt in the CI run of commit 14ef006), with the
same output grid (8685 points at tt); the supplies were split in the same commits, and which of the two
changes costs the time was not isolated. The row stays unmet after three attempts. Its best figure is
2.18 CPU-s a bit at ff_cold (2.23 with the gear re-run before the change), and the cost of the lane deck's
step and tolerances is to be taken up with the cost work of the logic's flow.

## Tolerances and step of the deck (attempt 4)

The rise from 1.61 to 1.96 CPU-s a bit at tt is mostly the machine's load, not the deck. The tt bench
with the deck of HEAD took 1.63 CPU-s a bit by hand (build/lane_cost/base, load 9 to 10 on 8 cores),
and the mux4 resets and the supply split cost about 4 % and 2 % on the first 4 ns of the deck (Design
failures, Lane cost near 2 CPU-s a bit in CI). The same deck family took 20.5 to 25.4 ms of CPU a
Newton iteration over the hand runs, depending on what else ran.

Every change was run on a copy of a lane deck written by the bench, one ngspice thread, whole run,
and measured as benches/lane.py measures. A change was kept if it moved no eye by 0.3 mV, no width by
0.005 UI and the energy by less than 0.5 %.

| corner, copy | change | iterations | CPU-s | eyes moved (mV) | widths moved (UI) | energy moved | result |
|---|---|---|---|---|---|---|---|
| tt | abstol 1 nA, vntol 1 mV, reltol 1e-2 | 33219 to 30557 | 698 to 656 | 0.011 | 0.0001 | 0.000 % | kept |
| ff_cold | the same | 35360 to 31915 | 764 to 675 | 0.025 | 0.0002 | 0.017 % | kept |
| tt | maximum step 2.5 ps | 33000 to 28415 | 678 to 645 | 0.240 | 0.0007 | 0.057 % | within the limits at tt |
| ff_cold | maximum step 2.5 ps, either tolerances | - | - | - | - | - | stopped on the time step at 1.493 ns, gear at 1.306 ns |
| tt | maximum step 3 ps with the new tolerances | 33000 to 23200 | 678 to 586 | 0.645 | 0.0010 | 0.107 % | eyes moved too far |

The whole bench with the new tolerances (schematic, no gear re-run):

| run (build/lane_cost) | errors | eyes lower, middle, upper (mV) | widths (UI) | energy (pJ/bit) | CPU-s a bit |
|---|---|---|---|---|---|
| tt, old tolerances (base) | 0 | 60.58, 64.18, 58.63 | 0.416, 0.489, 0.350 | 0.3532 | 1.63 |
| tt, new tolerances (new_tt) | 0 | 60.79, 63.02, 58.98 | 0.420, 0.486, 0.356 | 0.3530 | 1.43 |
| ff_cold, new tolerances (adopted_ff_cold) | 0 | 63.44, 68.75, 62.60 | 0.430, 0.508, 0.353 | 0.3940 | 1.55 |

The tt benches ran on different working trees (the logic's codes and a ser21 device changed between
them), so their eyes are not the comparison. The copies are. The ff_cold bench agrees with the copy of
its deck with the old tolerances within 0.05 mV. Not run: the other corners and the doubled wires
with the new tolerances, and a CI run. Scaled by the savings measured on the copies (6 % of the CPU
time at tt, 10 % of the iterations at ff_cold), the CI figures of bf30461 would come to about 1.84 at
tt and 1.97 at ff_cold at the same load, which leaves the row at the limit in CI.


## The release run of commit ba36d9e

With the new tolerances every lane of the release run (`signoff run --release` by hand on a clean
clone, the same eight-job load as CI) took 1.37 to 1.51 CPU-s a bit at the five corners and 1.68 and
1.75 with the wires doubled (ss_hot, ss_cold), all below 2, with no gear re-run. The row is met in
that run and left signoff/pending. How much of the drop from the CI run of bf30461 (1.96 to 2.18) is
the tolerances and how much the machine's load was not separated.

## With junction areas, local loads, whole-fin trim segments and the windowed mux4

The lane at tt by hand on a copy of commit 7249819 (junction areas, 0.15 fF on every local
net, whole-fin trim segments, the resized serialiser and the windowed mux4, the logic's new searches),
and the same bench on a copy of commit c270340 (before all of them), one after the other on the same
machine while about four other ngspice jobs ran (schematic, 480 bits sent, 254 compared):

| commit | devices | errors | smallest eye (mV) | width (UI) | energy (pJ/bit) | lane CPU-s | CPU-s a bit |
|---|---|---|---|---|---|---|---|
| c270340 | as before | 0 | 58.98 | 0.356 | 0.3530 | 499 | 1.04 |
| 7249819 | 276 more trim devices, 24 more a mux4 | 0 | 58.45 | 0.349 | 0.4002 | 508 | 1.06 |

The extra capacitance and devices raised the lane's CPU time a bit by 2 %, within the tenth allowed.
The energy rose by 0.047 pJ/bit, most of it in the pre-drivers and trim front ends (0.0982 to 0.1296),
whose gates and drains now carry their junctions. The CI run's figures are in the README.

## Issue of the release: toward 0.5 CPU-s a bit (trials, not adopted)

The CI run of commit bfd4066 gave 0.81 to 0.93 CPU-s a simulated bit at the five corners. Trials by hand
on copies of that run's ss_hot and ff_cold lane decks (2026-12-22, /tmp/lc, one ngspice thread each,
eight at once on the 8 cores), changing only the maximum step and the integration method, each measured
with `benches/lane.py --measure-only`; schematic:

| corner, deck | CPU-s of the deck | errors | eyes (mV) | level means (mV) |
|---|---|---|---|---|
| ss_hot, 1 ps, trapezoidal | 728 | 0 | 54.87, 53.25, 53.83 | -107.99, -35.75, 34.88, 104.88 |
| ss_hot, 2 ps, trapezoidal (the bench's deck) | 376 | 0 | 54.52, 53.13, 53.76 | -107.86, -35.75, 34.80, 104.73 |
| ss_hot, 3 ps, trapezoidal | 259 | 0 | 53.96, 52.91, 53.36 | -107.63, -35.67, 34.74, 104.49 |
| ss_hot, 3 ps, gear | 260 | 0 | 52.44, 52.23, 52.93 | -107.21, -35.69, 34.44, 103.82 |
| ss_hot, 4 ps, gear | 220 | 0 | 51.44, 51.77, 52.32 | -106.79, -35.67, 34.10, 103.17 |
| ff_cold, 3 ps, trapezoidal | 298 | 0 | 63.95, 68.48, 64.49 | -128.96, -45.06, 38.63, 120.10 |
| ff_cold, 3 ps, gear | 313 | 0 | 62.78, 66.84, 63.20 | -128.19, -44.85, 38.27, 119.28 |
| ff_cold, 4 ps, gear | 263 | 0 | 61.40, 65.22, 60.50 | -127.74, -44.95, 37.74, 118.36 |

Against the 1 ps deck at ss_hot, the level means of the 2 ps deck lie within 0.15 mV and those of the
3 ps trapezoidal deck within 0.39 mV; gear moves them by up to 1.06 mV at 3 ps and 1.71 mV at 4 ps, and
lowers the eyes by 1 to 3 mV. The ff_cold lane ran through at 3 ps with the trapezoidal rule, where a
2.5 ps step had stopped it before the mux4's inner-node resets. A 3 ps trapezoidal deck would cost about
0.6 CPU-s a bit. Not adopted yet: the 1 ps deck is not the tight-tolerance reference that the release
asks for (`make lane-reference CORNER=ss_hot`, not written yet), the crossings were not compared, and
the other corners were not run.

## The release: the step held against a reference deck (adopted: 2.4 ps)

The lane's cost is set by the maximum step. `.option acct` on the first 2 ns of the ss_hot deck gives
91 % of the CPU in device evaluation (every BSIM-CMG instance is evaluated at every Newton iteration;
ngspice's OSDI interface has no bypass), 2.97 iterations a time point at 2 ps and 3.03 at 3 ps, and
1774 devices in the deck (1180 of them in the driver, 441 in the serialiser). The cost a bit therefore
follows the number of time points, and only the step moves it.

`make lane-reference CORNER=...` runs the bench, then its own lane deck once more (the same stimulus,
codes, driver and channel) at ngspice's default tolerances (abstol 1 pA, vntol 1 uV, reltol 1e-3) and
a 0.5 ps maximum step, and prints how far the bench deck lies from it: the four level means at the far
end, and every crossing of the three eye thresholds over the compared symbols, at the far end and at
the pads, each paired with the reference's nearest crossing in the same direction within a quarter UI
(`pam4tx.crossings`, with pytest on known shifts and offsets). The far end is where every lane figure
is measured, so the release holds the bench deck to 0.5 mV on the level means and 0.5 ps on the far-end
crossings; the pads' crossings are printed beside them.

Trials on copies of the ss_hot lane deck that the bench wrote at commit 88957fc (build/trials, by hand,
2026-12-22 and 23, one ngspice thread each, five to eight jobs on the 8 cores), each against the
reference copy of the same deck (0.5 ps, default tolerances: 34167 time points, 1646 CPU-s), measured as
the bench measures (schematic, 127 symbols, no symbol error in any run). CPU seconds depend on the
load at the time, so the time points are given too. The reference is converged: a copy at 0.25 ps
(68122 time points, 3167 CPU-s) lies within 0.009 mV on the level means and 0.014 ps on the far-end
crossings of it (0.058 ps at the pads).

| deck | time points | CPU-s | level means moved, mV | far-end crossings moved, largest / mean, ps | pad crossings, largest, ps |
|---|---|---|---|---|---|
| 2 ps, trapezoidal (the bench's deck before) | 8698 | 386 | 0.165 | 0.356 / 0.252 | 1.00 |
| 2.2 ps | 7918 | 374 | 0.210 | 0.447 / 0.303 | 1.28 |
| 2.4 ps | 7274 | 349 | 0.235 | 0.431 / 0.335 | 1.48 |
| 2.5 ps | 7001 | 344 | 0.253 | 0.512 / 0.391 | 1.58 |
| 3 ps | 5881 | 273 | 0.396 | 0.780 / 0.580 | 2.54 |
| 3 ps, chgtol 1e-16 | 5881 | 308 | 0.397 | 0.779 / 0.580 | 2.54 |
| 3 ps, clocks as PULSE sources (breakpoints at their corners) | 7633 | 339 | 0.362 | 0.608 / 0.419 | 2.24 |
| 4 ps | 4456 | 228 | 0.698 | 1.440 / 1.013 | 3.32 |
| 4 ps, chgtol 1e-16 | 4466 | 257 | 0.717 | 1.418 / 1.008 | 3.09 |
| 4 ps, chgtol 1e-17 | 4804 | 288 | 0.569 | 1.283 / 0.836 | 4.57 |
| 4 ps, clocks as PULSE sources | 6308 | 287 | 0.492 | 1.042 / 0.757 | 3.90 |
| 2 ps, abstol 10 nA, vntol 2 mV, reltol 2e-2 | 8698 | 403 | 0.216 | 0.647 / 0.296 | 1.02 |
| 2.4 ps, the same looser tolerances | 7274 | 335 | 0.285 | 0.758 / 0.350 | 1.49 |

Most of each crossing's move is a delay common to the whole waveform (the mean column), which grows as
the square of the step (0.25, 0.39 and 0.58 ps at 2, 2.5 and 3 ps) and comes from the transmitter: the
pads' mean moves by the same amount as the far end's. The eye's own delay search takes a common delay
out, so it moves no figure, but the 0.5 ps asked for is held here on the crossings as they are. The
largest move passes 0.5 ps between 2.4 and 2.5 ps. A tighter charge tolerance leaves the step where it
was (the device charges lie far below it), breakpoints at the clock corners cost more time points than
a smaller step for the same accuracy, and looser Newton tolerances add scatter to the crossings without
saving iterations.

Adopted: a 2.4 ps maximum step in the lane deck, with the tolerances unchanged. The same change on the tt
and ff_cold decks of the same commit (by hand, c24_tt and c24_ff_cold) ran through with the trapezoidal
rule (the ff_cold deck had stopped on the time step at 2.5 ps before the mux4 inner-node resets) and
moved the level means by at most 0.16 mV and the far-end crossings by at most 0.30 ps against those
decks at 2 ps, with 16 % fewer time points.

`make lane-reference CORNER=ss_hot` on commit 5e88bc3 (by hand, 2026-12-23, build/lane_reference/ss_hot,
the bench's own calibration, schematic, 127 symbols compared, no symbol error in either deck) printed:

| figure | bench deck (2.4 ps) against the reference deck (0.5 ps, default tolerances) | held to |
|---|---|---|
| level means at the far end, largest move | 0.235 mV | 0.5 mV |
| far-end threshold crossings, largest / mean move (160 paired, none unpaired) | 0.431 / 0.335 ps | 0.5 ps |
| pad level means, largest move | 0.130 mV | |
| pad threshold crossings, largest / mean move (210 paired) | 1.477 / 0.319 ps | |
| eye heights, largest move | 0.562 mV | |
| eye widths, largest move | 0.0015 UI | |
| energy | +0.059 % | |
| CPU | 344 s for the bench's lane runs (0.72 a bit, 478 bits), 1445 s for the reference deck | |

The bench deck's figures are those of the trial at 2.4 ps above, as they must be (the same deck). The
pads' crossings move by more than the far end's because the pad edges are four to five times steeper;
the far end is where every lane figure is taken. The release run's lanes took 0.74 to 0.85 CPU-s a bit
at the five corners and 0.80 and 0.82 with doubled wires, eight benches at once on the 8 cores; the CI
run of commit bfd4066 at 2 ps took 0.81 to 0.93 under the same load. The 0.5 CPU-s a bit asked for is
not reached: device evaluation is 91 % of the time and cannot be bypassed, the Newton iterations a time
point were not brought below three by any tolerance tried, and the step cannot pass 2.4 ps within the
0.5 ps held on the crossings. Not tried: the lane's start-up (about 2 ns of the 17 simulated, before the
run-in leaves the pads), which a start from a settled operating point may shorten.

## The growth after the release run, and the operating point

The lanes of the CI run of commit 58458e3 took 1.21 to 1.51 CPU-s a bit, against 0.74 to 0.85 in the
release run of commit 5e88bc3. Between the two commits the lane deck changed in two places: the
receiver's termination supply holds the far end's centre at vdd/2 (commit 60859a8), and four supply
devices of each trim segment's front end carry their own diffusions (commit 8b07cbe). The step,
tolerances and saved vectors did not change, and the ss_hot deck has 7274 time points in both runs.

Trials on copies of the ss_hot lane deck of the CI run of 58458e3 (its codes and stimulus), by hand on
2026-12-23 in /tmp/lane_i22, one ngspice thread each, two at a time, schematic, with the solver's
counts from ngspice's `rusage`:

| deck | run | time points | transient iterations | operating point iterations | CPU-s |
|---|---|---|---|---|---|
| 58458e3 | first 4 ns, twice | 1719 | 5158 | 1430 | 160.5, 136.0 |
| as at 5e88bc3 (its trim segments, no termination supply) | first 4 ns, twice | 1719 | 5158 | 25 | 135.5, 111.9 |
| 5e88bc3's trim segments with the termination supply | operating point | | | 1430 | 29.2 |
| 58458e3's trim segments without the termination supply | operating point | | | 25 | 1.7 |

The transient is the same in both versions, the same time points and Newton iterations. The operating
point is not. With the far end's centre held at vdd/2 while every supply of the IP is at 0, the pads
sit at 0.26 to 0.29 V and gmin stepping takes 1250 to 1700 iterations at the seven corners and wire
settings (1430 at ss_hot, against 25 without the hold), 25 to 42 CPU-s a run or 0.05 to 0.08 CPU-s a
bit.

The rest of the growth is the machine's load. The same 4 ns deck (with attempt 6) took 113.6 CPU-s at a
load of 2 to 3 and 137.8 at a load of 9 to 10 on the 8 cores, with the same iterations, and the CI run
of 58458e3 ran up to 15 threads on the 8 cores for part of its time. CPU seconds a bit from runs under
different loads therefore cannot be compared to within a few tens of per cent. The lane deck now writes
its time points and Newton iterations into its log (`rusage` after the run), which do not depend on
the load.

| # | what was tried | run | saving | result |
|---|---|---|---|---|
| 6 | operating point by source stepping (`.option noopiter gminsteps=0`) instead of gmin stepping | operating points of the seven lane decks of the CI run of 58458e3 and of 16 driver-code settings at ss_hot and ff_cold (8 each, including the trim and FFE extremes); the whole bench at ss_hot (`make lane-reference`) and ff_cold | 88 to 94 iterations against 1253 to 1703, 1.7 to 6.6 CPU-s against 25 to 42 at the seven CI decks; every code setting 91 to 94 iterations; node voltages of the operating point within 0.22 mV of gmin stepping's (vntol is 1 mV) | kept |
| 7 | the plain Newton solve first (`noopiter` removed), gmin stepping as ngspice's own fallback | the same 16 code settings | 55 to 78 iterations, but two of the eight ff_cold settings met "singular matrix" and went on to gmin stepping (1277 and 1306 iterations), and the bench fails on that log line | not kept |
| 8 | abstol 1 uA instead of 1 nA (the branch currents' tolerance) | first 4 ns at ss_hot | 5104 against 5158 transient iterations (1 %) | not kept |
| 9 | source stepping in the calibration's driver step deck (model/step/step.sp, ff_cold) | one run each way | none: 42349 iterations against 8421 (op 35800 against 1880) | not kept; the result holds for the lane deck only |

Not tried: a smaller channel. It holds 412 of the deck's 1979 unknowns, but the matrix factor and solve
take 5 % of the CPU and device evaluation 91 % (first 4 ns at ss_hot), so no form of the channel can save
more than a few per cent.

The whole bench with attempt 6, by hand with the lane deck of commit b9be267 before its `rusage` line
(2026-12-23, the machine at a load of 9 to 11 from other work, schematic, 127 symbols compared):

| corner | errors | eyes lower, middle, upper (mV) | level means (mV) | lane CPU-s | CPU-s a bit | CI of 58458e3 |
|---|---|---|---|---|---|---|
| ss_hot | 0 | 54.12, 53.33, 53.78 | -107.74, -35.61, 34.97, 104.91 | 622 | 1.30 (478 bits) | 1.27, the same eyes and level means |
| ff_cold | 0 | 63.58, 69.81, 64.64 | -131.47, -45.67, 38.69, 121.54 | 663 | 1.38 (480 bits) | 1.51, the same but the upper eye 64.63 |

The ff_cold lane ran through with the trapezoidal rule (no gear re-run).

The ss_hot lane deck of that bench, run again by hand with the solver's counts (load 9 to 10): 7274
time points, 21948 transient Newton iterations (3.02 a point) and 49 for the operating point, 555
CPU-s, with waveforms identical to the bench's own run. These counts are the figures to hold a later
change against. A Newton iteration of the whole deck cost 16 ms in the release trials and 22 to 26 ms
in these runs, so the same counts come to 0.74 to 1.20 CPU-s a bit. For 0.5 the counts must fall by
at least a third.

`make lane-reference CORNER=ss_hot` with the same deck (by hand, 2026-12-23,
build/lane_reference/ss_hot, the bench's own calibration, schematic, 127 symbols compared, no symbol
error in either deck) printed:

| figure | bench deck (2.4 ps) against the reference deck (0.5 ps, default tolerances) | held to |
|---|---|---|
| level means at the far end, largest move | 0.244 mV | 0.5 mV |
| far-end threshold crossings, largest / mean move (160 paired, none unpaired) | 0.430 / 0.335 ps | 0.5 ps |
| pad level means, largest move | 0.392 mV | |
| pad threshold crossings, largest / mean move (210 paired, 4 unpaired) | 3.066 / 0.329 ps | |
| eye heights, largest move | 0.573 mV | |
| eye widths, largest move | 0.0015 UI | |
| energy | +0.077 % | |
| CPU | 622 s for the bench's lane runs (1.30 a bit, 478 bits), 2602 s for the reference deck, load 6 to 11 | |

The far end holds as at commit 5e88bc3 (0.235 mV and 0.431 ps then). The pads' largest crossing move
grew from 1.48 to 3.07 ps and four pad crossings found no partner within a quarter UI; the pads are not
held to the 0.5 ps, and every lane figure is taken at the far end.

The 0.5 CPU-s a bit is not reached. The best figure of this work is 1.30 CPU-s a bit at ss_hot and 1.38
at ff_cold, under a load of 6 to 11 on the 8 cores; at the speed of the release trials the same counts
would give about 0.74. Attempt 6 removes 0.05 to 0.08 CPU-s a bit at every corner and moves no eye or
level mean. What is left is three Newton iterations at each of about 7300 time points over 1774
BSIM-CMG instances, which no option tried has reduced.

At ff_cold the reference deck was written by lane.tcl (`-accuracy reference`) from the inputs of the
ff_cold bench above and run by hand (2026-12-23, /tmp/lane_i22/ref_ff_cold, 34110 time points, 104711
transient iterations, 2397 CPU-s, no symbol error), and both were measured as the bench measures
(schematic, 127 symbols):

| figure | bench deck (2.4 ps) against the reference deck at ff_cold | held to |
|---|---|---|
| level means at the far end, largest move | 0.398 mV | 0.5 mV |
| far-end threshold crossings, largest / mean move (160 paired, none unpaired) | 0.750 / 0.606 ps | 0.5 ps |
| pad level means, largest move | 0.569 mV | |
| pad threshold crossings, largest / mean move (210 paired, none unpaired) | 2.479 / 0.605 ps | |
| eye heights, largest move | 0.526 mV | |
| eye widths, largest move | 0.0019 UI | |
| energy | +0.290 % | |

The 2.4 ps step does not hold the far-end crossings to 0.5 ps at ff_cold: they move by 0.75 ps, most of
it a common delay (0.61 ps mean), against 0.43 ps at ss_hot, where the step was chosen. Attempt 6 does
not cause this, since it leaves the transient's time points and iterations unchanged. By the squared
growth of the common delay with the step found at ss_hot, about 1.9 ps would be needed at ff_cold,
which costs about a quarter more time points. Not run: that step, and the reference at tt, ss_cold
and ff_hot.
