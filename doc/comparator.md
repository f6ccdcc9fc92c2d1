# Comparator and selector

The calibration path compares one of four nodes with the reference ladder. The selector connects the
chosen node to `cin` through a transmission gate, and the comparator decides on each rising edge of
`ckcal` (125 MHz) whether `cin` lies above `vref`, with its inputs optionally exchanged so that the logic
can measure and cancel the comparator's offset (Calibration path, comparator convention).

## Comparator

The inputs pass four transmission gates that exchange them when `swap` is high, so that the positive
side of the core sees `inp` with `swap` = 0 and `inn` with `swap` = 1. Behind the swap each side holds
30 fF, which keeps the charge kicked out of the input devices from moving the two sides differently
when `inp` and `inn` have unequal source impedances (the ladder's kilo-ohms against the selector and a
pad).

The core is a dynamic double-tail comparator with a complementary preamplifier, because no single input
pair works from 0.10 to 0.62 V at 0.665 V of supply. An n pair discharges the d nodes (100 fF each) from
vdd, and a p pair charges the e nodes (80 fF each) from vss; cross devices from each e node discharge
the d node of the other side, so that both pairs push the d nodes apart in the same sense. The n pair
carries the decision at high common mode, the p pair at low, and both in between. A latch whose outputs
are held low by hold devices on the d nodes is released when a d node falls to about 0.45 V, and
regenerates. An SR latch of NOR gates keeps the decision while the core resets, and two inverters drive
the wires to the logic.

With `clk` low the core is reset (d nodes at vdd, e nodes at vss, latch outputs low) and draws no
current; the SR latch holds the last decision. On the rising edge the preamplifier integrates for
a time set by the d and e nodes' capacitors and the latch decides; `outp` and `outn` change within
the decision time below and keep their value until the next decision. The slowest decision in the
sign-off run, 1.50 ns after the clock edge at ss_cold, lets the logic sample the outputs at any time
from 2 ns after a rising edge to the next rising edge.

| port | dir | function |
|---|---|---|
| `inp` | in | from `cin` (selector) |
| `inn` | in | from `vref` (reference ladder) |
| `swap`, `swap_b` | in | static between decisions; `swap` = 1 exchanges the inputs |
| `clk` | in | `ckcal`, rising edge decides; stopped low when idle |
| `outp`, `outn` | out | `outp` = 1 when V(positive side) - V(negative side) + Vos > 0 |
| `vdd`, `vss` | supply | `vdd_tx` |

## Selector

Four transmission gates of 4 + 4 fins connect node A, node B, pad P or pad N to `cin` (`s0` to `s3`,
one-hot, with their complements `s_b0` to `s_b3`). All selects are low in mission mode, and then a
stack of four n devices, one on each `s_b` line, holds `cin` at vss, so the comparator's input never
floats. The cell carries
the wires from the nodes to their switches (circuits/wires.md), so its off-state load on a pad includes
that wire.

| port | dir | function |
|---|---|---|
| `node_a`, `node_b` | in | replica nodes |
| `padp`, `padn` | in | pads |
| `s3 s2 s1 s0`, `s_b3 s_b2 s_b1 s_b0` | in | one-hot select and complements: `s0` node A, `s1` node B, `s2` pad P, `s3` pad N |
| `cin` | out | to the comparator's `inp` |
| `vdd`, `vss` | supply | `vdd_tx` |

## Benches

Every deck clocks the comparator from an edge of 40 ps behind 300 ohm (the logic's clock inverter) into
the 20 fF `ckcal` wire. `inp` comes from a pad-like node (25 ohm and 150 fF) through the selector, pad P
selected, and the `cin` wire. The outputs drive 20 fF each. The transient runs with a maximum step of
5 ps and abstol = 1e-10, vntol = 1e-5.

In the decks of the offset curve and of the noise, `inn` is `vref` of the reference ladder with its
2 fF wire, at the code whose tap lies nearest the point's common mode. These decks take the ladder
reduced to its selected tap (Calibration references, reduced ladder), whose offsets, decision times
and noise match the whole cell's at every corner (Results, reduced ladder). The block bench keeps the
whole cell. Each of the 20 code pins is driven as the logic drives it, from a source behind 100 ohm through
a bench inverter of 2 + 2 fins (the code register's output stage) into its 20 fF wire. The code stands
still through the deck, as it does for the 7 ns before every decision the logic counts (Calibration
path, ladder settling); the ladder's settling after a step is measured by its own bench. A ladder
deck holds one comparator and its ladder and starts from an operating point, solved with the ladder
at rest on its code, the inputs and the comparator's reset state held (`.ic`), and takes one decision
0.5 ns after it. Started from zero with the supplies ramped, as the other decks are, the string and
switch tree took 8 ns to come within 0.01 LSB at ss_cold. These decks use KLU and 1 TOhm from every
node to ground (`rshunt`), which moves no tap by more than a few microvolts.

The command bench's decision cases place both inputs anywhere in the range with 65 mV between them,
so `inn` comes there from a stand-in of the ladder, a source behind 5 kOhm and the `vref` wire, without
decoupling. The first search of every offset point uses the same stand-in.

A trip point is searched on several comparators side by side. Two decisions at +-70 to +-100 mV
bound it; then each run makes one decision a comparator and halves its bracket, the first one
splitting it where a line through the preamplifier's d-node difference of the two bounding decisions
crosses zero. The search stops at a bracket of 0.25 mV, and the trip point is its middle. A run of one
decision starts from the reset state with the inputs settled, so the memory of earlier decisions is
tested only by the alternating decisions of the command bench.

An offset point holds the ladder at its code and moves `inp`. Its trip point is searched on the
stand-in (`inn` at the tap's nominal voltage) first; then two decisions on the ladder itself, 0.25 mV
either side of that trip, bracket it, stepping a further 0.5 mV outward while both agree. The offset is
minus the middle of the 0.5 mV bracket on the ladder, taken against the tap that the ladder's deck
measured, and the point's common mode is that of the inputs at the trip, the tap plus half the trip.
A deck of one decision on the ladder stops as soon as the latch has decided (ngspice `stop when`, gated
on `ckcal` high so that no time point is forced): outputs beyond 0.9 and 0.1 of vdd and the latch's
nodes split the same way. The decision is then read at the record's end, and a deck that ends any other
way fails. Near the trip point the latch takes up to 1.93 ns after the edge at ss_cold and 0.75 ns at
ff_hot, against the 2.5 ns at which the logic reads it; from each stop to 2.5 ns every recorded decision
held (44 ladder decks and 3 noise decks, by hand, 2026-12-22). A decision on the whole ladder costs
about 30 CPU-s at ss_cold and 21 at ff_hot, and a stand-in search of all eight points about 85 CPU-s at
ss_cold.

The ladder's decks start from an operating point with the decoders' nodes, the row buses, vref and the
input side held (`.ic`; `.nodeset` in the frozen .noise decks), and their first edge comes 0.2 ns after
it. The string's 1023 taps are not held: the string is linear, and with the sparse solver that .noise
needs every held node costs a search of its matrix row at each iteration (13.4 CPU-s for the operating
point with them, 3.8 without, in the same 30 iterations, at tt). The comparator bench at ss_cold went
from 595 to 415 CPU-s with both changes; every trip point, ladder bracket, noise figure and integration
time printed the same, and the offsets moved by 1 uV with the tap that the decks measure before the
edge (`python3 benches/comparator.py --corner ss_cold`, both commits, by hand, 2026-12-22).

| target | bench | contents |
|---|---|---|
| `make block-comparator` | benches/blocks/comparator_block.py | decision time against input size at 0.36 V, offset on the ladder at 0.10, 0.36 and 0.62 V, kick charge into the stand-in and the disturbance left on the ladder, supply current clocked and idle |
| `make block-selector` | benches/blocks/selector_block.py | on-resistance from 0.10 to 0.62 V, off-state capacitance on each pad at 1 and 8 GHz (.ac), leakage with every select low, settling of `cin` |
| `make comparator` | benches/comparator.py | the command bench `comparator` |

The command bench decides 1 mV outside each end of the trip bracket, twice each way and alternating,
on these cases: common mode 0.10, 0.36 and 0.62 V; and a comparator whose positive-side input devices carry a
threshold shift of 70 mV (n device up, p device down, or the reverse) that moves its trip point about
70 mV from equal inputs, with the lower input at 0.10 V or the higher input at 0.62 V, both signs, and
two of them with `swap` = 1. It also prints the offset curve on the ladder (below) with the shift
the ladder gives against its stand-in at each point, the noise on the ladder at 0.10, 0.36 and 0.62 V,
the longest decision time of those decisions and its CPU time. `decision_errors` counts the decisions
that differ from the side of the trip point.

The driver and lane benches call, in benches/blocks/comparator_common.py:

| function | returns |
|---|---|
| `offset_curve(workdir, header, cells, vdd, seed=None, ladder_shift=None, detail=False, stop_at_decision=False)` | the common modes at the trip points and the offset at each, V, to within 0.25 mV, with the ladder at the codes nearest 0.10, 0.23, 0.26, 0.30, 0.33, 0.36, 0.49 and 0.62 V; with `ladder_shift` (V, a point each) the stand-in's trip moved by that shift, without the ladder's decks; with `detail` also each point's code, stand-in trip, bracket on the ladder, measured tap and shift; with `stop_at_decision` the stand-in's runs of one decision a lane end once every lane has decided |
| `noise_sigma(workdir, header, cells, vdd)` | input-referred rms noise of one decision, V, the largest of the three common modes |
| `selector_off_cap(workdir, header, cells, vdd)` | off-state capacitance on each pad, F, the larger pad and frequency |

`cells` must hold the comparator, the selector and the reference ladder (`comparator_common.CELLS`).
With a seed, `offset_curve` applies that seed's threshold shifts (pam4tx.mismatch) to a copy of the
cells, except the ladder's in the ladder's decks: with them the operating point of a ladder deck
failed under every kind of stepping at ss_cold, and they move the taps only through leakage.

The driver and lane benches measure the curve on the ladder once a run, without mismatch
(benches/calcurves.py, `corner_parts`). Each mismatch seed's curve is searched on the stand-in at the
same codes and moved by that run's shift at each point, the ladder's trip less the stand-in's. At
ss_cold the shift was below the bracket at every point without mismatch, and with seed mc4 the ladder
put two points 0.5 mV (one bracket step) further from zero than the stand-in and its shift did (Results).
A seed's curve on the ladder costs about 800 CPU-s at ss_cold against 85 on the stand-in.
The driver bench ends each of a seed's stand-in runs after the first once every lane's decision is
final, by the same rule as the ladder's decks. ngspice only ANDs the conditions of one breakpoint, so a
behavioural source puts the product of the lanes' flags on a node that drives nothing, at 1 nV full
scale (below `vntol`, so it holds back no Newton step and moves no time point). Every round's inputs,
and so every decision and offset, were those of the runs to 2.7 ns after the edge (seed mc1 at tt, mc3 at
ss_cold, by hand, 2026-12-23); the runs ended 0.8 to 1.2 ns after the edge at tt and 1.5 to 2.0 ns at
ss_cold.

### Noise

The decision is an integration of the preamplifier's currents over the time T from the clock edge to
the moment the latch has taken 10 % of vdd between its sides. The .noise run stands for it by freezing
the comparator half way through that integration: `clk` high, the d nodes held at the voltage half way
between vdd and their value at the decision, the e nodes at their voltage at that moment, each through
1 MH, which holds the bias and leaves the nodes to their capacitance above 10 kHz. Its input-referred
density S, taken over 10 MHz to 1 / (2 pi T), gives sigma^2 = S^2 / (2 T), the noise of an average over
T. The inputs keep the bench's source network, so the selector, the pad's resistance and the ladder
add their noise. The transient that gives T and the node voltages takes `inn` from the ladder too. The
frozen latches need gmin stepping for their operating point, so it is found first with the ladder's
stand-in at the tap's voltage and handed to the ladder's deck as `.nodeset` hints. This is a linear picture of a circuit whose gain changes along the
integration; it is the figure the model takes as `cmp_sigma_v`.

## Results

Schematic (ngspice 45, ASAP7 BSIM-CMG). The command bench `comparator` at each corner in the sign-off
run of CI on a clean clone of commit c68b64e, 2026-12-21 (input pairs m=8, d and e nodes 100 and
80 fF). Every one of the 36 decisions at each corner was right.

| corner | decision_errors / decisions_total | decision_time_max_ps | noise_sigma_mv (0.10 / 0.36 / 0.62 V) | offset_span_mv | cpu_s |
|---|---|---|---|---|---|
| tt | 0 / 36 | 960 | 1.493 (1.493 / 0.409 / 0.502) | 1.343 | 264 |
| ss_cold | 0 / 36 | 1497 | 0.830 (0.830 / 0.365 / 0.428) | 1.098 | 271 |
| ss_hot | 0 / 36 | 1443 | 1.197 (1.197 / 0.427 / 0.492) | 0.908 | 275 |
| ff_cold | 0 / 36 | 617 | 1.265 (1.265 / 0.416 / 0.531) | 2.229 | 252 |
| ff_hot | 0 / 36 | 562 | 1.641 (1.641 / 0.547 / 0.608) | 1.881 | 262 |

These figures predate the junction areas (Conventions) and the ladder on `inn`. At ss_cold, run by
hand on the tree of commit c59f31f (junctions on every hand-written block) before and after this
change (`python3 benches/comparator.py --corner ss_cold`, schematic):

| ss_cold | decision_errors / decisions_total | decision_time_max_ps | noise_sigma_mv (0.10 / 0.36 / 0.62 V) | offset_span_mv | cpu_s |
|---|---|---|---|---|---|
| `inn` on the stand-in (seven points at 0.10 to 0.62 V) | 0 / 36 | 1538 | 0.833 (0.833 / 0.361 / 0.422) | 1.088 | 174 |
| noise and offset curve on the ladder (eight points) | 0 / 36 | 1538 | 0.821 (0.821 / 0.398 / 0.438) | 0.919 | 918 |

The decision cases are the same decks in both rows. Of the second run's 918 CPU-s the offset curve on
the ladder took about 660 and the noise about 140.

The offset curves at ss_cold, by hand (`offset_curve` on the cells as the driver bench lists them,
schematic), before this change on the stand-in with both inputs about the common mode, and after it
on the ladder:

| run | common modes (V) | offset (mV) | CPU-s |
|---|---|---|---|
| before, no mismatch | 0.10, 0.23, 0.36, 0.49, 0.62 | -0.57, -0.19, +0.22, +0.23, +0.30 | 45 |
| before, seed mc4 | 0.10, 0.23, 0.36, 0.49, 0.62 | -0.12, +3.76, -26.75, -29.21, -30.25 | 48 |
| on the ladder, no mismatch | 0.1003, 0.2300, 0.2598, 0.3000, 0.3299, 0.3597, 0.4901, 0.6200 | -0.57, -0.24, -0.15, -0.03, -0.03, +0.08, +0.32, +0.35 | 632 |
| seed mc4, stand-in moved by that shift (as the driver bench) | 0.1001, 0.2280, 0.2590, 0.3035, 0.3408, 0.3740, 0.5050, 0.6355 | -0.26, +3.71, +1.54, -6.94, -21.82, -28.39, -29.33, -30.58 | 85 |
| seed mc4 on the ladder | 0.1001, 0.2280, 0.2590, 0.3035, 0.3408, 0.3742, 0.5052, 0.6355 | -0.26, +3.71, +1.54, -6.94, -21.82, -28.89, -29.83, -30.58 | 797 |

Without mismatch every trip on the ladder lay inside the first 0.5 mV bracket about the stand-in's,
so the shift is the few microvolts between the nominal and the measured tap. With mc4 the points at
0.36 and 0.49 V stepped once, 0.5 mV further from zero.

At the other corners the ladder moves the trip further. The shifts of the curves committed for the
logic bench (`make curves-cases`, one run a corner by hand, schematic, no mismatch), in mV at the
points 0.10 to 0.62 V, in steps of the 0.5 mV bracket:

| corner | ladder's trip less the stand-in's | offset on the ladder | noise_sigma_mv before / on the ladder |
|---|---|---|---|
| tt | -0.5, 0, 0, 0, 0, 0, 0, -0.5 | -0.48, -0.56, -0.48, -0.44, -0.30, -0.25, +0.08, +0.60 | 1.493 / 1.253 |
| ss_cold | 0 at every point | -0.57, -0.24, -0.15, -0.03, -0.03, +0.08, +0.32, +0.35 | 0.830 / 0.821 |
| ss_hot | 0 at every point | -0.54, -0.27, -0.23, -0.08, -0.05, -0.02, +0.32, +0.39 | 1.197 / 1.203 |
| ff_cold | -1.0, -0.5, -0.5, -0.5, -0.5, -0.5, 0, 0 | -0.70, -0.70, -0.49, -0.37, -0.32, -0.06, -0.03, +0.16 | 1.265 / 1.360 |
| ff_hot | -1.0, -0.5, -0.5, -0.5, -0.5, -0.5, -0.5, -0.5 | -0.48, -0.57, -0.47, -0.36, -0.19, -0.06, +0.32, +0.57 | 1.641 / 1.659 |

The noise before is that of the sign-off run above, without junctions and on the stand-in. The points near the hand-over sit where the
fine curve of attempts record r4-found-code has them (-5.56 mV at 0.30 V and -21.29 mV at 0.34 V),
which the five points of the earlier curve drew as one straight line from +3.76 to -26.75 mV.

With the earlier sizes (input pairs m=2, 50 and 40 fF; by hand, 2026-12-20) the noise was 0.77 mV at
tt and the offset span at most 0.54 mV. The pairs went to m=4 and then m=8 for the error that the
offset's slope against common mode leaves in the swapped searches, and the capacitors doubled with
m=8 to hold the integration time (Design failures, comparator and selector). The slowest decision, 1.50 ns at
ss_cold, leaves the logic's sample half a `ckcal` period (4 ns) after the edge well clear.

With the earlier m=2 pairs and without mismatch the offset stayed within 0.46 mV at every common mode
and corner. With the mismatch seed mc1 (pam4tx.mismatch) and the m=2 pairs, `offset_curve` gave
+22.4, +18.3, -2.6, -5.2 and -6.6 mV at 0.10, 0.23, 0.36, 0.49 and 0.62 V at typical (by hand,
2026-12-20): the n pair and the p pair carry their own offsets, and the weight between them moves with
the common mode. The logic measures the offset at each node's own common mode, but the two swapped
searches end at common modes an offset apart, so the slope leaves an error (Calibration path,
limitations). The offsets of each seed in the sign-off run are printed by the `driver` bench
(`<seed>.comparator_offset_mv`).

Block benches at typical unless said (`make block-comparator`, `make block-selector`;
build/comparator/block/<c>/ and build/comparator/selector/<c>/):

| figure | value |
|---|---|
| decision time at 0.36 V, 0.5 / 1 / 4 / 16 / 64 mV | 1008 / 996 / 962 / 877 / 663 ps |
| decision time at 0.36 V, 0.5 mV, ss_hot | 1460 ps |
| charge into `inn` in the evaluation half, 0.10 / 0.36 / 0.62 V | -0.075 / 0.001 / 0.107 fC |
| charge into `inn` in the reset half, 0.10 / 0.36 / 0.62 V | 0.062 / 0.000 / -0.083 fC |
| largest disturbance of `vref` behind 5 kOhm and 2 fF, no decoupling | 1.37 mV |
| disturbance left at the next rising edge | 0.27 uV or less |
| supply current, clocked at 125 MHz / clock stopped low | 26.9 uA / 5.2 nA (36.9 nA at ss_hot) |
| selector on-resistance, 0.10 to 0.62 V | 1.45 to 2.38 kOhm |
| selector off-state load on each pad, 1 and 8 GHz, 2 fF of it wire | 2.09 fF |
| selector leakage per node, every select low, ss_hot (a trial by hand with the parked comparator input, Corners and crossings) | 4.27 nA |
| shift of a node by that leakage (pads 25 Ohm, replica nodes taken at 1 kOhm) | 4.3 uV at ss_hot, 9.4 uV at the hot ff crossings |
| `cin` within 0.1 mV after a select change from 0.62 to 0.10 V, tt / ss_hot / ff_hot | 1.12 / 1.76 / 0.82 ns |

These typical figures predate the junction areas. At ss_cold, by hand on the tree with every block's
junction areas and the ladder on `inn` (`python3 benches/blocks/comparator_block.py --corner ss_cold`,
993 CPU-s, and `python3 benches/blocks/selector_block.py --corner ss_cold`, 3 CPU-s):

| figure (ss_cold) | value |
|---|---|
| decision time at 0.36 V, 0.5 / 1 / 4 / 16 / 64 mV | 1568 / 1541 / 1461 / 1256 / 881 ps |
| offset on the ladder at 0.10 / 0.36 / 0.62 V | -0.572 / +0.084 / +0.345 mV |
| charge into the stand-in in the evaluation half, 0.10 / 0.36 / 0.62 V | -0.446 / 0.114 / 0.684 fC |
| charge into the stand-in in the reset half, 0.10 / 0.36 / 0.62 V | 0.316 / -0.051 / -0.387 fC |
| largest disturbance of `vref` behind 5 kOhm / on the ladder, 0.10 V | 5.05 / 3.99 mV |
| the same at 0.36 V | 0.91 / 1.22 mV |
| the same at 0.62 V | 5.62 / 5.27 mV |
| disturbance left at the next rising edge, stand-in / ladder | 6.3 / 2.5 uV or less |
| supply current, clocked at 125 MHz / clock stopped low | 46.5 uA / 33.7 nA |
| selector on-resistance, 0.10 to 0.62 V | 1.72 to 3.67 kOhm |
| selector off-state load on each pad, 1 and 8 GHz, 2.3 fF of it wire | 2.73 fF |
| selector leakage per node, every select low | 44 pA |
| `cin` within 0.1 mV after a select change from 0.62 to 0.10 V | 1.62 ns (1.81 ns at the comparator's input behind the swap) |

The kick reaches `vref` as a pulse that returns in the reset half. On the ladder itself it peaks at
4 to 5.3 mV at the ends of the range and leaves 2.5 uV or less at the next decision, so the ladder
needs no decoupling; a decoupling capacitor C would cut the peak to about the charges above divided
by C.

The kit's BSIM-CMG cards model junction capacitance once a device is given its junction areas
(Conventions), and the selector's switches carry them. An off switch adds 0.43 fF to its pad beside
the 2 fF wire at ss_cold, mostly its drain junctions, against 0.09 fF of overlap alone at typical before the areas
were given; the 2.73 fF stay far below the 15 fF share of the pad node.

### Reduced ladder

The reduced ladder was compared with the whole cell by `make ladder-reduced-check`
(benches/blocks/refladder_reduced_check.py, one corner after another, schematic, by hand on commits
29fbeef and 7643b45, 2026-12-23). At each of the eight offset codes of a corner the reduced ladder's
trip point is bracketed to 0.02 mV. The whole ladder then decides 0.05 mV either side of it, stepping
outward while both decisions agree and halving its bracket while the two brackets leave more than
0.1 mV between the trips possible. The offset figure is the largest distance the two brackets allow.
At the three noise codes each ladder gives its own integration time (the decision time at 1 mV) and
noise. The match requires 0.1 mV, 2 % and 2 %.

| corner | offset, largest possible difference (mV) | integration time, largest difference | noise, largest difference | CPU-s reduced / whole |
|---|---|---|---|---|
| tt | 0.059 | 0.11 % | 0.41 % | 48 / 366 |
| ss_cold | 0.059 | 0.06 % | 0.26 % | 72 / 513 |
| ss_hot | 0.062 | 0.04 % | 0.15 % | 73 / 774 |
| ff_cold | 0.082 | 0.19 % | 0.88 % | 36 / 272 |
| ff_hot | 0.060 | 0.18 % | 0.38 % | 44 / 309 |

The closest match is that of the offset at ff_cold and 0.23 V (code 320): the whole ladder's trip
lies 0.04 to 0.08 mV below the reduced one's, and its first bracket had left up to 0.16 mV open, so
the check halves the whole ladder's bracket where needed. A decision on the reduced ladder costs about 1 CPU-s against 10 to 30 on the whole one.

The command bench at ss_hot, run by hand with the header and cells of the CI run of commit 58458e3
(`python3 benches/comparator.py` with that run's `SIGNOFF_*` settings), took 1093 CPU-s on the whole
ladder (commit 68875e2) and 370 CPU-s on the reduced one (commit 9306001). The first run printed every
figure of the CI run. On the reduced ladder the decision cases and trip points printed the same, the
offsets moved by 4 uV or less (offset_span_mv 0.929 to 0.924), noise_sigma_mv went from 1.201 to
1.203 and the integration time at 0.10 V from 987 to 988 ps.
