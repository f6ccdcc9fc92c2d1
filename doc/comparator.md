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
selected, and the `cin` wire; `inn` comes from a stand-in of the ladder, a source behind 5 kOhm and the
`vref` wire, without decoupling. The outputs drive 20 fF each. The transient runs with a maximum step of
5 ps and abstol = 1e-10, vntol = 1e-5.

A trip point is searched on several comparators side by side. Two decisions at +-90 or +-100 mV bound
it; then each run makes one decision a comparator and halves its bracket, the first one splitting it
where a line through the preamplifier's d-node difference of the two bounding decisions crosses zero.
The search stops at a bracket of 0.25 mV (0.5 mV in `offset_curve`), and the trip point is its
middle. A run of one decision starts from the reset state with the inputs settled, so the memory of
earlier decisions is tested only by the alternating decisions of the command bench.

| target | bench | contents |
|---|---|---|
| `make block-comparator` | benches/blocks/comparator_block.py | decision time against input size at 0.36 V, offset at 0.10, 0.36 and 0.62 V, kick onto `inn`, supply current clocked and idle |
| `make block-selector` | benches/blocks/selector_block.py | on-resistance from 0.10 to 0.62 V, off-state capacitance on each pad at 1 and 8 GHz (.ac), leakage with every select low, settling of `cin` |
| `make comparator` | benches/comparator.py | the command bench `comparator` |

The command bench decides 1 mV outside each end of the trip bracket, twice each way and alternating,
on these cases: common mode 0.10, 0.36 and 0.62 V; and a comparator whose positive-side input devices carry a
threshold shift of 70 mV (n device up, p device down, or the reverse) that moves its trip point about
70 mV from equal inputs, with the lower input at 0.10 V or the higher input at 0.62 V, both signs, and
two of them with `swap` = 1. It also prints the offset at seven common modes from 0.10 to 0.62 V, the
noise at 0.10, 0.36 and 0.62 V, the longest decision time of those decisions and its CPU time.
`decision_errors` counts the decisions that differ from the side of the trip point.

The driver and lane benches call, in benches/blocks/comparator_common.py:

| function | returns |
|---|---|
| `offset_curve(workdir, header, cells, vdd, seed=None)` | common modes (0.10, 0.23, 0.36, 0.49, 0.62 V) and the offset at each, V, to within 0.25 mV |
| `noise_sigma(workdir, header, cells, vdd)` | input-referred rms noise of one decision, V, the largest of the three common modes |
| `selector_off_cap(workdir, header, cells, vdd)` | off-state capacitance on each pad, F, the larger pad and frequency |

`cells` must hold the comparator and the selector (`comparator_common.CELLS`). With a seed,
`offset_curve` applies that seed's threshold shifts (pam4tx.mismatch) to a copy of the cells.

### Noise

The decision is an integration of the preamplifier's currents over the time T from the clock edge to
the moment the latch has taken 10 % of vdd between its sides. The .noise run stands for it by freezing
the comparator half way through that integration: `clk` high, the d nodes held at the voltage half way
between vdd and their value at the decision, the e nodes at their voltage at that moment, each through
1 MH, which holds the bias and leaves the nodes to their capacitance above 10 kHz. Its input-referred
density S, taken over 10 MHz to 1 / (2 pi T), gives sigma^2 = S^2 / (2 T), the noise of an average over
T. The inputs keep the bench's source network, so the selector, the pad's resistance and the ladder's
stand-in add their noise. This is a linear picture of a circuit whose gain changes along the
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

The kick reaches the ladder's stand-in as a pulse that returns in the reset half; the ladder needs
no decoupling for it to settle within a `ckcal` period, and a decoupling capacitor C cuts its peak to
about the charges above divided by C.

The selector's off-state load is far below its 15 fF share of the pad node because the kit's
BSIM-CMG cards carry no junction or fringe capacitance: an off gate adds only its overlap
capacitance, 0.09 fF. A drawn switch will add more; the budget leaves room for it.
