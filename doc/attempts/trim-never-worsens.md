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
