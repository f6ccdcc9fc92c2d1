# trim-never-worsens: a level trim that never lowers RLM

R24 found that the level trim lowered RLM at four of five corners in the driver bench: the worst RLM
before trim was 0.9926 over corners and seeds, and after trim 0.9744 (ff_hot), 0.9819 (ff_cold), 0.9878
(ss_cold) and 0.9881 (tt), with an inner level about 2.8 mV off where it had been 0.8 mV untrimmed. The
driver bench prints two project rows at every corner over five seeds: the least of RLM after trim less
RLM before trim, which must be -0.005 or more, and every found pull-up and pull-down code within one
code of the replica's crossing (record r4-found-code).

## Causes

Two causes were found on the model, by replaying the RTL calibration on the plant as the driver bench
does (`pam4tx.calibrate.run_calibration`), on the committed curves of the five corners and on the same
curves with the offset curve of mismatch seed mc4 at ss_cold (five points, the fine curve of attempt 4
of r4-found-code, and that curve negated).

- The offset's slope. Every pad measurement reads high by half the offset's change between the common
  modes of its two searches. The low inner pads (P-1 and N+1, 0.28 to 0.31 V) sit in the hand-over of
  the comparator's input pairs, the high ones (0.38 to 0.43 V) above it. With the fine mc4 curve at
  ff_hot the low inner pads read 2.0 mV high and the others 0.1 mV, so the inner span read 3.8 mV
  short, the outer code went to -4 and RLM from 0.9977 to 0.9822 (Python model of the sequencer,
  no noise, build/logic-helper/ana/bias.py).
- Noise in the trim trials. Each trial measured four pads by one plain search each. With the tt curves
  (comparator noise 1.49 mV rms a decision) the spans of a trial scattered by about half a code, and
  the search picked inner and outer codes (1, 1) where (0, 0) was best: RLM 0.9983 before trim and
  0.9893 after, with no mismatch at all.

## Attempts

RTL replays are by hand, model, 2026-12-21, four noise seeds for each corner and offset curve (80
calibrations a row), run folders under build/logic-helper/replay. The Python model
(build/logic-helper/ana/emu.py, integer arithmetic as the RTL, no ladder settling) ran 40 noise seeds
for each corner and each of nine offset curves (the mc4 curves, the fine one halved, shifted by +-30 mV,
a constant +30 mV, and its step 1.5 times larger and negated), 1800 calibrations a row.

| # | what was tried | RTL replays: RLM change below -0.005, least change; codes within one | Python model: RLM change below -0.005 | result |
|---|---|---|---|---|
| 0 | the RTL before this change (binary trim searches of plain searches) | 25 of 80, -0.0249 (ff_hot, five-point mc4); 56 of 80 | | the rows are not met |
| 1 | trim codes by division from the error at neutral trim and each trim's gain measured at codes -16 and +16; each pad's level less slope x offset / 2, the slope of each pad from the same measurements; neutral code kept under one code of error (with attempt 5 of r4-found-code) | 3 of 40 (no mismatch and the fine mc4 curve), -0.0061 (ss_hot); 31 of 40 | | the outer code still moves 2 or 3 codes on the mc4 curves |
| 2 | the two pads at one voltage (P+1 and N-1, N+1 and P-1, and the outer pairs) pool their changes into one slope; outer code kept under two codes of error, inner under one | | 48 of 1800, -0.0186 | outer code moves on noise (0.5 to 0.9 code rms) |
| 3 | as 2, outer code kept under three codes of error | 0 of 80, least change 0.0000; 80 of 80 (with attempt 7 of r4-found-code) | 7 of 1800, all with the 1.5 times step, -0.0186 | adopted |

Folders: attempt 0 build/logic-helper/replay/base, attempt 1 build/logic-helper/replay/b1, attempt 3
build/logic-helper/replay/final; the Python model's tables build/logic-helper/sweep_16_8_pool.txt
(attempt 2) and build/logic-helper/sweep_24_8_pool.txt (attempt 3).

## Attempt 3

The neutral levels come from LEVELS, whose inner pads are measured four times. TRIM_OUTER measures the
inner pads at inner codes -16 and +16 and the outer pads at outer codes -16 and +16 (16 measurements, as
many decisions as the former trials), from which each trim's gain and each pad pair's slope follow. Each
neutral level is then corrected, and each code is the error at neutral trim over the gain, rounded, and
kept at 0 under its hold. TRIM_INNER measures the outer pads again at the outer code found and sets the
inner code the same way. Four divisions and about twenty multiplications run one bit a cycle in
`cal_arith`.

The holds come from what a code does and how well its error is measured. A code of either trim moves a
pad by about a ladder step (0.67 to 0.81 mV against 0.65 to 0.72 mV over the corners). An inner code
moves RLM by 0.013 and an outer one by 0.0045. On the corners' curves the inner code computed scatters by
0.10 to 0.15 code rms and the outer one by 0.33 to 0.50, and with the mc4 fine curves by 0.28 and 0.92
(Python model, 40 seeds). Holds of one inner and three outer codes keep the neutral code unless the error
lies about 3.5 standard deviations out. An untrimmed outer error under three codes costs at most 0.0135
of RLM, which RLM before trim (0.9926 worst in the release run) leaves above 0.95.

| offset curve (RTL replays, four seeds each) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| none: trims, least RLM change | (0, 0), 0.0000 | (0, 0), 0.0000 | (0, 0), 0.0000 | (0, 0), 0.0000 | (0, 0), 0.0000 |
| mc4, five points | (0, 0), 0.0000 | (0, 0), 0.0000 | (0, 0), 0.0000 | (0, 0), 0.0000 | (0, 0), 0.0000 |
| mc4, fine | (0, 0), 0.0000 | (0, 0), 0.0000 | (0, 0), 0.0000 | (0, 0), 0.0000 | (0, 0), 0.0000 |
| mc4, fine, negated | (0, 0), 0.0000 | (0, 0), 0.0000 | (0, 0), 0.0000 | outer 3 in one seed, 0.0000 | (0, 0), 0.0000 |

The trims are exercised in the logic bench's offset cases (inner levels +-8 mV off, outer codes -8 to 8
against ideal -8 to 9, RLM 0.996 to 0.999 after trim) and compression cases (outer code at +16, inner
code -11 and -16).

Where the offset's step is 1.5 times that of mc4 the inner code still moves by one code in 3 of 40
seeds at ss_hot and 2 at ss_cold and ff_hot, and RLM falls by up to 0.019. The slope of the pads in the
hand-over then changes within the 23 mV that the trim moves them, so their correction is off by more
than a code's worth. No driver bench seed has been seen with such a step.

## Levels measured after trim (R30)

Independently of the trims' accuracy, the four levels are measured once more at the codes found and
RLM is checked against 0.95 (Logic, Calibration). A comparator that sticks in a trim now ends in
FAIL(comparator) at the next measurement, and a trim that leaves RLM below 0.95 ends in FAIL(levels),
except with compression beyond trim (R14), which ends in READY with STATUS `rlm_low`.

Not run: the driver bench with this RTL (transistor levels at the codes found) at any corner or seed,
the lane, the model bench, the gate-level netlist and the flow. The rows stay to be shown by the driver
bench.

## A level trim that trims

The CI run of commit 04968fb ended at trim codes (0, 0) in 24 of its 25 driver runs. At ff_cold the
outer span is 1.73 outer codes short of three inner spans (RLM 0.9926, +2 gives 0.9988), which the
three-code outer hold of attempt 3 left in place, and seed mc5 there moved the inner code to -1. The
design review asks for the outer error measured finely enough for a one-code hold (R37), the inner code
only where the outer one cannot serve (R38) and time-outs that follow the repeats (R39).

### Seed mc5 at ff_cold

The RTL of commit 2cb66a9 on mc5's curve of that CI run, with its noise seed (5501), ends at (-1, 0) as
the driver bench did (4966 decisions, RTL on the model, by hand). The inner code needs a measured inner
error of 8 eighths. The true error is 4.6 eighths, the 1.73 outer codes that the outer hold kept, seen
by the inner search as a third of an inner code. The rest came from noise: LEVELS read V+1 - V-1
1.18 mV wide (2.6 times its scatter of 0.45 mV with four measurements a pad) and TRIM_INNER's single
measurements read V+3 - V-3 1.48 mV narrow, 9.1 eighths in all. The slope correction played no part,
because mc5's offset is -1.6 to -7.4 mV at the pads and moves slowly there (corrections under 0.2 mV).
So the bias behind mc5's inner move is the held outer error handed to the inner search, and it goes
with the outer code taking its own error and the inner code waiting for the outer rail.

### Attempts

The Python model of the sequencer (`benches/logic/trim_model.py`, its cal_search decisions on the plant
and the sequencer's integer arithmetic, pytest in tests/test_logic_trim_model.py) ran 100 noise seeds on
each of the 25 curves of that CI run at the impedance codes the run found, 2500 calibrations a row. A
row counts the calibrations whose RLM on the plant is more than 0.005 below the best pair of trim codes
(exhaustive search over all 1089) and those whose RLM falls by more than 0.005. Each has the outer code
held within one code and the inner code set only at the outer rail. The study's scripts and tables were
written under build/study and are not kept.

| # | LEVELS inner, outer pads; inner, outer trim's pads at each rail | how a pad is measured | more than 0.005 short | RLM down more than 0.005 | decisions of LEVELS and TRIM_OUTER | result |
|---|---|---|---|---|---|---|
| 1 | 8, 2; 1, 1 | both swaps at neutral trim, level less slope x offset / 2 | 113 | 20 | 4947 | outer code 0.29 to 0.61 code rms |
| 2 | 16, 2; 1, 1 | the same | 108 | 18 | 7771 | |
| 3 | 16, 4; 1, 1 | the same | 81 | 9 | 8478 | |
| 4 | 8, 2; 2, 2 | the same | 94 | 12 | 6362 | |
| 5 | 16, 2; 2, 2 | the same | 72 | 7 | 9186 | 2.14 times today's calibration in the RTL |
| 6 | 16, 2; 2, 1 | the same | 70 | 7 | 8479 | in the RTL at commit 09f263b, 1.99 times today's |
| 7 | 16, 2; 2, 1 | cross pairs (below), what is left of the offset corrected by the slope | 6 | 0 | 8482 | |
| 8 | 16, 2; 2, 1 | cross pairs, no slope correction | 6 | 3 | 8482 | |
| 9 | 16, 2; 1, 1 | cross pairs, what is left corrected by the slope | 7 | 0 | 7774 | adopted |

Repeats alone leave a bias. On the three steepest curves the outer code computed by attempts 1 to 6
lies 1.16 to 1.25 codes low (ss_cold mc3 and mc4) and 0.5 to 0.6 low (ss_hot mc4), while its scatter
falls only from 0.5 to 0.4 code rms. Without any slope correction the same curves read within 0.2
code, but tt mc3 and mc4, ff_cold mc1, mc3 and mc4 and ff_hot mc1, mc3 and mc4 read 0.55 to 1.72
codes high. The reason is where the slope is taken. A pad measured with both swaps reads high by half the
offset's change between the two searches' common modes, v + o/2 and v - o/2, and the trims' moves of
+-12 mV take the offset's change around those two points instead of between them. At ss_cold mc4 the
high inner pads (0.385 V, o = -28 mV) straddle the bend of the input pairs' hand-over at 0.374 V: the
measured slope is -0.064 where the chord is -0.028, so a reading 0.39 mV high is corrected to 0.51 mV
low, and three inner spans take it six times over (the outer code 1.2 codes low). Repeats do not
remove this, and a hold that covers it (about 2.5 codes with the scatter) would leave ff_cold's 1.73
codes in place again.

The remedy at the source is in how the pads are measured. After a pad's first measurement, each repeat
is a cross pair: its swap-0 search runs with the pad's own trim at +c and its swap-1 search at -c, with
c half the measured offset in ladder codes, taken as one ladder code a trim code, clamped at 16 and
signed so that the pad moves against the offset. The two searches then decide at about one common mode,
so the offset's change drops out of the reading, and the mean of +c and -c is the neutral level because
the trim is linear. What is left of the spread (the first measurement, the clamp at 16 codes for
offsets beyond about 24 mV, and the trim step's difference from a ladder step of -7 to +25 %) is the
offset sum plus the pad's move between its cross codes, from the gain measurements, and only that is
corrected by the slope. With it the computed outer code lies within 0.16 code of the truth on 23 curves
and 0.28 and 0.60 low on ss_cold mc3 and mc4, with a scatter of 0.18 to 0.32 code rms, and the gain
measurements need no repeats (attempt 9 against 7). The seven calibrations of attempt 9 more than 0.005
short are ff_cold's, at outer code 0 (1.73 codes short, 0.0064 below the best pair).

Three times the scatter plus the bias is then 0.68 to 1.07 codes on 23 curves and 0.85 and 1.15 on
ss_cold mc3 and mc4, against the one-code hold: the rule of R38 holds on 19 of the 25 curves and misses
by 0.01 to 0.15 code on six (ss_cold mc4, ss_hot mc3, ff_cold mc2 to mc4, ff_hot mc4). An offset trim of the comparator is not needed for these curves. It would be
for a pad whose offset exceeds the cross pairs' reach (about 24 mV) where the offset bends, as the high
inner pads of ss_cold mc4 (28 mV) do, since the clamped rest is then corrected by the slope as in
attempt 1; that rest is what leaves ss_cold mc4 0.6 code low.

### RTL replays on the CI curves

The adopted RTL (attempt 9) through `pam4tx.calibrate.run_calibration`, as the driver bench calls it
(RTL on the model, each mismatch seed's own noise seed, one calibration each, by hand, in a build
folder not kept), on the 25 curves of the CI run of commit 04968fb. RLM is the plant's at the codes
found; the best pair is over all trim codes, and the shortfall is against the best pair within four
codes of the found ones, as `trim_shortfall` takes it.

| corner | seed | end | codes (inner, outer) | RLM before | RLM after | best pair | best RLM | shortfall (best within 4) | decisions | ckcal cycles |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | mc1 | READY | (0, 0) | 0.9982 | 0.9982 | (-5, -15) | 0.9985 | 0.0001 | 9181 | 11487 |
| tt | mc2 | READY | (0, 0) | 0.9984 | 0.9984 | (-5, -15) | 0.9987 | 0.0001 | 9248 | 11573 |
| tt | mc3 | READY | (0, 0) | 0.9982 | 0.9982 | (-5, -15) | 0.9985 | 0.0001 | 9264 | 11594 |
| tt | mc4 | READY | (0, 1) | 0.9984 | 0.9972 | (-5, -15) | 0.9987 | 0.0012 | 9265 | 11593 |
| tt | mc5 | READY | (0, 0) | 0.9983 | 0.9983 | (-5, -15) | 0.9986 | 0.0001 | 9230 | 11533 |
| ss_cold | mc1 | READY | (0, 0) | 0.9975 | 0.9975 | (5, 16) | 0.9985 | 0.0006 | 9111 | 11436 |
| ss_cold | mc2 | READY | (0, 0) | 0.9976 | 0.9976 | (5, 16) | 0.9985 | 0.0005 | 9139 | 11464 |
| ss_cold | mc3 | READY | (0, 0) | 0.9976 | 0.9976 | (5, 16) | 0.9983 | 0.0002 | 9066 | 11394 |
| ss_cold | mc4 | READY | (0, 0) | 0.9976 | 0.9976 | (5, 16) | 0.9983 | 0.0004 | 9104 | 11435 |
| ss_cold | mc5 | READY | (0, 0) | 0.9976 | 0.9976 | (5, 16) | 0.9984 | 0.0005 | 9080 | 11403 |
| ss_hot | mc1 | READY | (0, 0) | 0.9975 | 0.9975 | (5, 16) | 0.9983 | 0.0003 | 9263 | 11587 |
| ss_hot | mc2 | READY | (0, 0) | 0.9977 | 0.9977 | (5, 16) | 0.9982 | 0.0000 | 9317 | 11641 |
| ss_hot | mc3 | READY | (0, 0) | 0.9976 | 0.9976 | (5, 16) | 0.9981 | 0.0000 | 9278 | 11608 |
| ss_hot | mc4 | READY | (0, 0) | 0.9978 | 0.9978 | (-5, -15) | 0.9981 | 0.0000 | 9207 | 11539 |
| ss_hot | mc5 | READY | (0, 0) | 0.9975 | 0.9975 | (5, 16) | 0.9983 | 0.0004 | 9309 | 11633 |
| ff_cold | mc1 | READY | (0, 1) | 0.9926 | 0.9969 | (4, 14) | 0.9991 | 0.0020 | 9181 | 11488 |
| ff_cold | mc2 | READY | (0, 1) | 0.9927 | 0.9969 | (4, 14) | 0.9990 | 0.0019 | 9261 | 11586 |
| ff_cold | mc3 | READY | (0, 2) | 0.9926 | 0.9987 | (4, 14) | 0.9990 | 0.0001 | 9284 | 11612 |
| ff_cold | mc4 | READY | (0, 2) | 0.9927 | 0.9988 | (4, 14) | 0.9990 | 0.0001 | 9166 | 11473 |
| ff_cold | mc5 | READY | (0, 2) | 0.9926 | 0.9987 | (4, 14) | 0.9990 | 0.0001 | 9226 | 11529 |
| ff_hot | mc1 | READY | (0, 0) | 0.9979 | 0.9979 | (5, 15) | 0.9985 | 0.0001 | 9383 | 11709 |
| ff_hot | mc2 | READY | (0, 0) | 0.9977 | 0.9977 | (5, 15) | 0.9982 | 0.0001 | 9359 | 11685 |
| ff_hot | mc3 | READY | (0, 0) | 0.9979 | 0.9979 | (5, 15) | 0.9985 | 0.0001 | 9395 | 11721 |
| ff_hot | mc4 | READY | (0, 0) | 0.9980 | 0.9980 | (5, 15) | 0.9985 | 0.0001 | 9416 | 11744 |
| ff_hot | mc5 | READY | (0, 0) | 0.9977 | 0.9977 | (5, 15) | 0.9983 | 0.0001 | 9317 | 11642 |

Every calibration ended in READY within its time-outs. At ff_cold the outer code is +1 or +2 at every
seed and RLM on the plant rises from 0.9926 to 0.9969 to 0.9988; elsewhere the codes stay at (0, 0)
except tt mc4 at outer +1 (RLM 0.9984 to 0.9972). The shortfall against the best pair within four codes is at most 0.0020 (ff_cold mc1 and mc2 at
outer +1), RLM after trim less before is at least -0.0012 (tt mc4), and RLM after trim is at least
0.9969. The calibration took 9066 to 9416 decisions, 1.83 to 1.87 times the 4943 to 5071 of the same
CI run.

Not run: the driver bench with this RTL (transistor levels at the codes found, `trim_never_worsens`,
`trim_shortfall` and the LSB-resistor condition), the lane, the gate-level netlist (`make logic-gate`)
and the deliberate fault on this RTL. The RLM figures above are the plant's, not the transistors'.
