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

Lane (sign-off `lane` bench, CI run of commit 2fc1f3c, schematic, 254 bits compared a run)

| corner | wires | eyes (mV) | smallest eye (mV) | width (UI) | energy (pJ/bit) | FFE pre/post | errors |
|---|---|---|---|---|---|---|---|
| ss_cold | 1x | 56.37, 58.61, 55.84 | 55.84 | 0.347 | 0.3060 | 1/15 | 0 |
| ss_cold | 2x | 57.06, 58.58, 54.11 | 54.11 | 0.352 | 0.3257 | 1/15 | 0 |
| ss_hot | 1x | 55.39, 59.71, 53.48 | 53.48 | 0.345 | 0.3089 | 1/15 | 0 |
| ss_hot | 2x | 54.92, 52.40, 54.67 | 52.40 | 0.368 | 0.3296 | 1/16 | 0 |

Driver (sign-off `driver` bench, CI run of commit 2fc1f3c, schematic; worst over the seeds named)

| corner | wires | seeds | RLM before trim | RLM after trim | impedance (ohm) | return loss to 8 GHz (dB) | pad-node C at 1 GHz (fF) |
|---|---|---|---|---|---|---|---|
| tt | 1x | mc1 mc2 | 0.9982 | 0.9971 | 49.84-50.32 | 12.68 | 52.3 |
| tt | 2x | mc1 mc2 | 0.9982 | 0.9971 | 49.84-50.32 | 12.51 | 56.2 |
| ss_hot | 1x | mc1 mc2 | 0.9954 | 0.9941 | 47.47-52.83 | 11.86 | 78.9 |
| ss_hot | 2x | mc1 mc2 | 0.9951 | 0.9974 | 46.83-53.35 | 11.69 | 83.4 |
| ff_cold | 1x | mc1 mc2 | 0.9926 | 0.9946 | 49.45-49.67 | 13.39 | 50.0 |
| ff_cold | 2x | mc1 mc2 | 0.9926 | 0.9946 | 49.45-49.67 | 13.23 | 53.3 |

![wire study](plots/wire_study.png)

The table and the plot are made by `make wire-study` (scripts/wire_study.py) from the sign-off run
named above.

## What moved and why

**Energy** rose by 0.020 pJ/bit at both slow corners (6.4 % at ss_cold, 6.7 % at ss_hot). The added
0.32 pF is charged on about a quarter of the symbols at 16 GBd, which gives 0.018 pJ/bit at 0.665 V. The
remainder is the pre-drivers' larger crowbar current on their slower edges.

**Eye at ss_cold** fell by 1.73 mV, to 54.11 mV, and its width rose by 0.005 UI. The slower edges at
the pre-driver outputs and on the unit-to-pad wire add ISI. At the same FFE setting (pre 1, post 15) the
model's smallest eye fell by 1.08 mV (57.05 to 55.97 mV), and the lane's upper eye, the smallest at
both scales, by 1.73 mV.

**Eye at ss_hot** fell by 1.08 mV, to 52.40 mV, and its width rose from 0.345 to 0.368 UI. By the
model the doubled wires cost 0.31 mV (its best lane-condition eye fell from 54.15 to 53.84 mV), and its
best setting moved from post 15 to post 16. At post 16 the lane's middle eye became the smallest
(59.71 to 52.40 mV) while the upper one rose (53.48 to 54.67 mV), and the slicer phase moved from
-0.024 to -0.005 UI, which opens the eyes wider.

**RLM and impedance at tt and ff_cold** did not move. The wires are capacitances, the levels and
impedance are DC figures, and the logic found the same codes at both scales.

**RLM and impedance at ss_hot** moved because seed `mc1` found another outer trim code (1 in place of
0, with the same impedance codes). The levels that the calibration curves are built from are read in a
transient, and at ss_hot the doubled wires moved them by up to 0.07 mV. The outer trim's target lay
near the middle between two codes (Logic, Calibration), so this was enough to change the choice. At
trim 1 the outer levels move out by 1.1 to 1.4 mV, so RLM after trim rose from 0.9941 to 0.9974, and
the lowest impedance, at the outer level whose legs the trim changed, fell from 47.47 to 46.83 ohm.

**Return loss** fell by 0.16 to 0.17 dB at the three corners, because the unit-to-pad wire's 2 + 2 fF a
side doubles. The pad-node capacitance at 1 GHz rose by 3.9, 4.5 and 3.3 fF at tt, ss_hot and ff_cold,
which is those 4 fF times each corner's `cap_scale`. The pre-driver lines sit behind the legs' gates and
do not reach the pad.

The doubled wires leave every row of the study within its limit: smallest eye at least 52.40 mV against
20 mV, RLM after trim at least 0.9946 against 0.95, impedance 46.83 to 53.35 ohm against 45 to 55 ohm,
and return loss at least 11.69 dB against 8 dB.
