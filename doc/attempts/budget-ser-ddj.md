# budget-ser-ddj: data-dependent delay of ser21 and mux4 at ss_hot

The timing budget of the architecture (Budgets) gives the data-dependent delay of ser21 and mux4
together 0.05 UI (3.125 ps). The Link budget counts ser21's clock-to-q spread in full (2.25 ps at ss_hot
in its budget run, 2.27 ps in the pending row) and the larger of mux4's two outputs (1.65 ps, pre/post),
for 0.062 UI. Its linear jitter sum then leaves 0.245 UI of eye width at ss_hot, while the lane itself
shows 0.345 UI.

## Attempts

| # | what was tried | kind | ss_hot figure | result |
|---|---|---|---|---|
| 1 | what part of ser21's spread reaches the mux4 output | analysis, schematic runs | at most 0.003 ps of a 3.2 ps change of ser21's q edges | the budget line overcounts; counted as it reaches the output, the sum is 1.65 ps (0.026 UI) |
| 2 | ser21 output inverter 4/2 fins instead of 3/2 | sizing, schematic runs | ser21 1.00 ps, sum with mux4 2.65 ps (0.042 UI) counted in full | meets 0.05 UI with margins, clock load and power kept; adopted in commit ba36d9e, whose release run's Link budget gives 0.042 UI at ss_hot |
| 3 | mux4 pre/post output stage: drive 0.6 and 1.0, and o2's NMOS rounded down at drive 0.5 | sizing, schematic runs | pre/post 0.67 to 1.36 ps against 1.65 | better at ss_hot, worse at tt and the ff corners (up to 2.13 ps); not proposed |

The best figure is 1.65 ps (0.026 UI) at ss_hot with the cells of HEAD, once the ser21 line counts
what reaches the output (attempt 1). Counted in full as the budget does now, attempt 2 gives 2.65 ps
(0.042 UI). The upper eye's linear sum at ss_hot would fall from 0.755 to 0.719 UI (width 0.281 UI)
with attempt 1, or to 0.735 UI (width 0.265 UI) with attempt 2 alone.

## Runs

Every run was made by hand on git HEAD 44f3ed9, exported to build/ser_ddj/head so that work in progress
elsewhere in the tree did not enter. All figures are schematic figures (ngspice, ASAP7 LVT), one thread
a run, at most two runs at once. The bench copies are in build/ser_ddj:

| copy | made from | what it adds |
|---|---|---|
| mux4_arrival.py | benches/blocks/mux4.py | a cell file, the data's lead before its window, a delay of the rising data edges, every output crossing written to the run folder |
| compare_edges.py | new | edge-by-edge shift of the mux4 outputs between two runs (tests in test_compare_edges.py) |
| ser21_copy.py | benches/blocks/ser21.py | a cell file, the run folder, the number of words, each clock-to-q listed |
| timing_copy.py | benches/timing.py | ser21 and mux4 cell files, the six outputs' crossings written to the run folder |
| compare_out.py | new | edge-by-edge shift of the six serialiser outputs between two timing runs |
| mux4_fit.py | the mux4 attempts' bench copy | the linear fit of the delay on the edge direction and the earlier bits |

A ser21 block run took 19 CPU seconds, a mux4 block run 13 (35 with 127 symbols), and a timing bench run
150 to 170. With HEAD's cells the copies gave the budget run's figures: ser21 2.22 / 2.25 ps (groups 0
and 2), mux4 1.08 / 1.65 ps, and from the timing bench at ss_hot a margin of 47.6 ps, a clock-to-output
spread of 2.1 ps and a quarter-phase skew of 0.59 ps.

## Attempt 1, what of ser21's spread reaches the output

ser21's spread has no pattern in it. Over 12 words at ss_hot (build/ser_ddj/b/ss_hot/head_w12) every rising
q edge came 35.67 to 35.73 ps after the retime clock and every falling one 33.45 to 33.49 ps after it.
The spread is the difference of rising and falling clock-to-q, and it does not depend on earlier bits.
The retime clock of each ser21 is the quarter phase two windows ahead of its mux4 input's window, so q
settles 125 ps less its clock-to-q before the window opens: 89 ps at ss_hot, 101 ps at tt and 108 ps at
ff_cold. In the window both clock devices of the branch switch with the data device long settled.

The mux4 block bench was run with its data leading the buffered window edge by a set time (build/ser_ddj/a,
one folder a corner, lead and offset), once as it is and then with every rising data edge delayed by
2.25 ps (ser21's offset), -2.25 ps, 9 ps or -9 ps. Every output crossing of each run was compared edge
by edge with the run without offset. At ss_hot, 27 edges on each output:

| data lead, falling edges (ps) | largest output shift, 2.25 ps offset either way (ps) | largest output shift, 9 ps offset (ps) | mux4 main / pre-post delay spread at this lead (ps) |
|---|---|---|---|
| 106.8 (the block bench) | 0.006 | 0.006 | 1.08 / 1.65 |
| 89.3 (ser21 at ss_hot) | 0.001 | 0.005 (either way) | 1.08 / 1.65 |
| 61.8 | | 0.007 | 1.08 / 1.66 |
| 41.9 | | 0.055 | 1.10 / 1.71 |
| 27.0 | | 0.237 | 1.25 / 1.93 |
| 17.0 | | 0.656 | 1.68 / 2.39 |

The output follows the data only when it arrives within about 40 ps of the window. At ser21's lead a
9 ps offset moves no output edge by more than 0.005 ps, which is the numerical scatter of two runs with
different time steps. The same comparison at tt and at ff_cold, with a lead of 90 ps (shorter than
ser21's own there), moved no edge by more than 0.008 ps (tt) and 0.017 ps (ff_cold), with no growth
from 2.25 ps to 9 ps of offset.

The whole serialiser gave the same answer. The timing bench ran once with HEAD's ser21 and once with
the ser21 of attempt 2, whose q rises 2.3 ps earlier and falls 0.9 ps later, so ser21's rise/fall
offset changes by 3.2 ps. The clock loads are the same in both. Over the 102 data edges of the six
outputs after the reset release, the largest shift was 0.003 ps at ss_hot, 0.002 ps at tt and 0.002 ps
at ff_cold (folders build/ser_ddj/t/head_CORNER and t/qp4_CORNER). The two edges before the release,
left by the power-up state, moved by up to 0.21 ps.

### Corrected counting

ser21's line should count what reaches the mux4 output, which is its clock-to-q spread times the
transfer from a mux4 data input to the output at ser21's lead. That transfer is below what the runs
resolve. At ss_hot 9 ps of offset moved no edge by more than 0.005 ps (0.0006 ps a ps), and in the
serialiser 3.2 ps moved none by more than 0.003 ps. At tt and ff_cold 9 ps moved edges no more than
2.25 ps did (at most 0.008 and 0.017 ps), which is scatter. The ser21 line is then 0.003 ps (0.00005 UI) or
less at ss_hot, and the share of ser21 and mux4 is mux4's 1.65 ps (0.026 UI). This holds
while q settles at least about 50 ps before its window. At ss_hot ser21 would have to be 35 ps slower
before its spread reached the output measurably.

The line that would change is line 425 of benches/budget.py:

```python
    ser21_ps = max(number(blocks["ser21"], f"ser21_g{g}_tcq_spread_ps", "ser21 bench") for g in (0, 2))
```

It takes the spread in full. It would instead take the spread times a transfer measured by a bench,
for example the largest output shift of the mux4 block bench between its run and a second run with the
rising data edges delayed by ser21's spread at ser21's lead, divided by that delay. The row text that
prints it (lines 504 and 505) and the Method paragraph that says "Both lines therefore count at most
what they can add" would follow. Nothing in benches/budget.py was edited.

## Attempt 2, ser21 output inverter

q rises through the 1-fin stage-3 stack pulling rq low and then through the 3-fin PMOS of the output
inverter. It falls through the 2-fin stage-2 discharge, the 2-fin stage-3 PMOS and the 2-fin NMOS of the
output inverter. Rising was 2.2 ps slower at ss_hot. Single-device changes on the ser21 block bench at
ss_hot (build/ser_ddj/b/ss_hot, group 2, rise / fall clock-to-q and spread in ps):

| variant | rise | fall | spread |
|---|---|---|---|
| HEAD (output inverter 3/2 fins) | 35.7 | 33.5 | 2.25 |
| output PMOS 4 fins | 33.4 | 34.4 | 1.00 |
| output PMOS 5 fins | 32.3 | 35.2 | 2.99 |
| output NMOS 1 fin | 33.8 | 48.9 | 15.15 |
| output inverter 7/5 fins | 36.3 | 28.0 | 8.31 |
| output PMOS 4 fins, NMOS 3 | 35.1 | 29.4 | 5.75 |
| stage-3 PMOS 1 fin | 35.0 | 38.3 | 3.38 |
| stage-3 data NMOS 2 fins | 32.4 | 34.6 | 2.22 |
| output PMOS 4 fins, stage-3 PMOS 3 | 34.0 | 32.9 | 1.16 |
| output PMOS 4 fins, stage-2 data NMOS 3 | 33.4 | 34.3 | 0.90 |

The output PMOS at 4 fins is the proposed change. It is one device, it loads no clock (its gate is rq),
and the ser21 keeps its margins. The variant with a 3-fin stage-2 data NMOS gave 0.1 ps less but loads
rx, and was not carried further. Stage-3 changes on the ckret side were not tried, because they add
gate load on the quarter phases. In the timing bench at ss_hot the slowest buffered phase edge is
already 15.0 ps (20-80 %, a rising edge of ckb0 in t/head_ss_hot, the same in t/qp4_ss_hot), against
the clkbuf's 15 ps.

ser21 block bench with the proposed cell (build/ser_ddj/proposed/runs, one folder a corner) against
HEAD (build/ser_ddj/b):

| corner | spread, HEAD (ps) | spread, proposed (ps) | rise / fall of group 0, proposed (ps) | margin, both (ps) | power each, HEAD and proposed (uW) |
|---|---|---|---|---|---|
| ss_hot | 2.25 | 1.00 | 33.3 / 34.3 | 46.5 | 2.4, 2.4 |
| ss_cold | 1.75 | 0.99 | 30.8 / 31.7 | 52.7 | 2.3, 2.3 |
| tt | 1.41 | 0.65 | 22.9 / 23.6 | 69.7 | 2.6, 2.6 |
| ff_hot | 1.03 | 0.53 | 17.6 / 18.2 | 80.8 | 3.0, 3.1 |
| ff_cold | 0.99 | 0.36 | 16.3 / 16.6 | 84.7 | 2.9, 2.9 |

The dynamic nodes held as before (a1 27.7, b1 21.8, b2 19.0 and x of group 2 15.4 mV at ss_hot), and q
moved at most 7.8 mV from its rail while holding, as with HEAD's cell.

Serialiser timing bench with the proposed ser21 (build/ser_ddj/t/qp4_CORNER) against HEAD
(t/head_CORNER):

| figure | tt HEAD | tt proposed | ss_hot HEAD | ss_hot proposed | ff_cold HEAD | ff_cold proposed |
|---|---|---|---|---|---|---|
| ser21_margin_min_ps | 68.8 | 68.8 | 47.6 | 47.6 | 81.8 | 81.8 |
| mux4_delay_spread_ps | 1.6 | 1.6 | 2.1 | 2.1 | 2.0 | 2.0 |
| mux4_delay_ps | 39.7 | 39.7 | 54.2 | 54.2 | 30.9 | 30.9 |
| quarter_phase_skew_ps | 0.53 | 0.53 | 0.59 | 0.59 | 0.50 | 0.50 |
| slot order | right | right | right | right | right | right |
| serializer_power_uw | 815 | 816 | 779 | 780 | 862 | 864 |

The extra 1 uW at tt is 0.00003 pJ/bit at 32 Gb/s. The proposed cell is build/ser_ddj/proposed/ser21.sp,
HEAD's ser21 with one line changed:

```diff
-Nqp q rq vdd vdd pmos_lvt l=20n nfin=3
+Nqp q rq vdd vdd pmos_lvt l=20n nfin=4          ; 4 against 2, equal q edges: rq falls through 1 fin
```

Attempt 1 shows that the change leaves the serialiser's output as it was, so it lowers the budget's
figure without changing the lane. It matters only if the budget keeps counting ser21's spread in full.

## Attempt 3, mux4 pre/post output

A fit over 127 symbols at ss_hot (build/ser_ddj/c/fit_head/ss_hot) split the delay of each output as follows:

| term | main (ps) | pre/post (ps) |
|---|---|---|
| rise against fall | +0.10 | -0.97 |
| the previous symbol isolated (bit n-2 equal to bit n) | -0.90 | -0.64 |
| bits n-3 to n-6, n+1, n+2, branch | within 0.04 | within 0.03 |
| residual spread | 0.10 | 0.08 |

The pre/post output is over the main one by its rise/fall offset. At drive 0.5 o2 rounds to 8/8 fins,
not 16/15 halved, and y drives 20 fF, not 45 fF. The same fit at tt and ff_cold (c/fit_head/tt and
c/fit_head/ff_cold) shows that the offset moves with the corner, and that the isolated symbol matters
only at ss_hot:

| term | main, ss_hot / tt / ff_cold (ps) | pre/post, ss_hot / tt / ff_cold (ps) |
|---|---|---|
| rise against fall | +0.10 / +0.79 / +1.50 | -0.97 / +0.20 / +1.13 |
| the previous symbol isolated | -0.90 / -0.11 / -0.02 | -0.64 / -0.09 / -0.02 |

Three changes were run on the block bench copy (48 symbols, build/ser_ddj/c/bench, one folder a corner),
main output unchanged in each:

| corner | pre/post, HEAD drive 0.5 (ps) | o2 NMOS rounded down, 7 fins (ps) | drive 0.6 (ps) | drive 1.0 (ps) |
|---|---|---|---|---|
| ss_hot | 1.65 | 0.75 | 0.67 | 1.36 |
| ss_cold | 0.62 | 0.80 | 0.81 | 1.51 |
| tt | 0.31 | 1.13 | 1.13 | 1.61 |
| ff_hot | 1.03 | 1.79 | 1.76 | 2.10 |
| ff_cold | 1.17 | 1.87 | 1.84 | 2.13 |
| power each, mean of the two outputs, tt (uW) | 96 | 96 | 97 | 102 |

The pre/post output rises faster than it falls at ss_hot and slower at tt and ff_cold, so any shift
of its balance that helps ss_hot hurts the others. Every variant has a worst corner above HEAD's worst
(1.65 ps, ss_hot), and drive 1.0 also costs 10 to 12 uW a pre/post mux4. None is proposed. The
isolated-symbol term, the one-UI settling of m, stayed at 0.57 to 0.65 ps on pre/post in every variant
fitted at ss_hot (c/ss_hot).

## Not run

The lane and the Link budget were not run with the proposed ser21. The timing bench was not run at
ss_cold and ff_hot, nor with a moved launch. The clkbuf bench was not run, since the proposed change
adds no clock load. The mux4 arrival runs at tt and ff_cold used a 90 ps lead, not ser21's own 101 and
108 ps there.
