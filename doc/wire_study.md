# Wire-load study

No analog block of pam4tx is drawn on ASAP7, so what layout would add to the driver is estimated by
doubling every wire load of the driver and its pre-drivers. With `wire_scale` = 2 the following
capacitances double (each also carries `cap_scale`): the mux4 output nets (8 fF main, 6 fF pre and
post), the pre-driver output lines (1 fF a unit on each of the four lines), the trim segments' data lines
(1 fF a segment) and the unit-to-pad wire (2 + 2 fF a side). Local nets inside the blocks, the
serialiser's nets and the pad's own 150 fF stay as they are. `wire_scale` scales capacitance only, as
the floorplan's loads do, so the pad's 1 ohm strap and its copy in the replica are unchanged. In total
about 0.28 pF is added (0.32 pF at `cap_scale` 1.15).

The study runs in the sign-off as its stretch rows: the lane at ss_cold and ss_hot, and the driver
bench at tt, ss_hot and ff_cold on its first two seeds (`mc1`, `mc2`). Each run calibrates itself at the
doubled wires, so the codes and the FFE setting are those that the logic and the model choose there. The
1x figures are the same benches at nominal wires in the same sign-off run, and for the driver they are
taken on the same two seeds.

## Results

Lane (sign-off `lane` bench, release run of commit 5e88bc3, schematic, 254 bits compared a run)

| corner | wires | eyes (mV) | smallest eye (mV) | width (UI) | energy (pJ/bit) | FFE pre/post | errors |
|---|---|---|---|---|---|---|---|
| ss_cold | 1x | 52.67, 53.68, 51.44 | 51.44 | 0.348 | 0.3513 | 0/16 | 0 |
| ss_cold | 2x | 53.63, 52.17, 53.67 | 52.17 | 0.362 | 0.3689 | 1/16 | 0 |
| ss_hot | 1x | 54.37, 53.05, 53.55 | 53.05 | 0.368 | 0.3474 | 1/16 | 0 |
| ss_hot | 2x | 56.43, 56.12, 50.01 | 50.01 | 0.352 | 0.3650 | 2/15 | 0 |

Driver (sign-off `driver` bench, release run of commit 5e88bc3, schematic; worst over the seeds named)

| corner | wires | seeds | RLM before trim | RLM after trim | impedance (ohm) | return loss to 8 GHz (dB) | pad-node C at 1 GHz (fF) |
|---|---|---|---|---|---|---|---|
| tt | 1x | mc1 mc2 | 0.9982 | 0.9982 | 49.84-50.32 | 11.54 | 100.4 |
| tt | 2x | mc1 mc2 | 0.9982 | 0.9982 | 49.84-50.32 | 11.41 | 104.3 |
| ss_hot | 1x | mc1 mc2 | 0.9976 | 0.9975 | 50.19-50.96 | 11.49 | 114.3 |
| ss_hot | 2x | mc1 mc2 | 0.9976 | 0.9975 | 50.19-50.96 | 11.34 | 118.8 |
| ff_cold | 1x | mc1 mc2 | 0.9926 | 0.9926 | 49.47-49.68 | 11.54 | 107.1 |
| ff_cold | 2x | mc1 mc2 | 0.9926 | 0.9926 | 49.47-49.68 | 11.42 | 110.4 |

![wire study](plots/wire_study.png)

The table and the plot are made by `make wire-study` (scripts/wire_study.py) from the sign-off run
named above, the release run (`signoff run --release`) of commit 5e88bc3 on a clean clone (2026-12-23), with the junction areas and
the local-net loads of every block. The model figures below are those that the same lane runs printed.

## What moved and why

**Energy** rose by 0.0176 pJ/bit at both slow corners (5.0 % at ss_cold, 5.1 % at ss_hot), all of it
in the pre-drivers (0.1110 to 0.1259 and 0.1049 to 0.1195 pJ/bit); the output stage's share moved by
0.0004 at most. The added 0.32 pF is charged on about a quarter of the symbols at 16 GBd, which gives
0.018 pJ/bit at 0.665 V.

**Eye at ss_cold** rose by 0.73 mV, to 52.17 mV, and its width from 0.348 to 0.362 UI. By the model the
doubled wires cost 0.18 mV (its best lane-condition eye 53.99 to 53.81 mV), and its best setting moved
from pre 0 to pre 1 (post 16 at both). With the pre-cursor the slicer phase moved from -0.031 to
0.000 UI, and the upper eye, the smallest at 1x, rose from 51.44 to 53.67 mV, while the middle eye
became the smallest (53.68 to 52.17 mV).

**Eye at ss_hot** fell by 3.04 mV, to 50.01 mV, and its width from 0.368 to 0.352 UI. By the model the
doubled wires cost 2.59 mV (53.65 to 51.06 mV), and its best setting moved from pre 1, post 16 to pre 2,
post 15. The upper eye became the smallest (53.55 to 50.01 mV) while the lower and middle ones rose by
2.1 and 3.1 mV.

**RLM and impedance** did not move at tt, ss_hot or ff_cold on the two seeds: the wires are
capacitances, the levels and impedance are DC figures, and the logic found the same codes at both
scales.

**Return loss** fell by 0.12 to 0.15 dB at the three corners, because the unit-to-pad wire's 2 + 2 fF a
side doubles. The pad-node capacitance at 1 GHz rose by 3.9, 4.5 and 3.3 fF at tt, ss_hot and ff_cold,
which is those 4 fF times each corner's `cap_scale`. The pre-driver lines sit behind the legs' gates and
do not reach the pad.

The doubled wires leave every row of the study within its limit: smallest eye at least 50.01 mV against
20 mV, RLM after trim at least 0.9926 against 0.95, impedance 49.47 to 50.96 ohm against 45 to 55 ohm,
and return loss at least 11.34 dB against 8 dB.
