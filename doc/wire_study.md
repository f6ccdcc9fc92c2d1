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

RUN_TABLE

![wire study](plots/wire_study.png)

The table and the plot are made by `make wire-study` (scripts/wire_study.py) from the sign-off run
named above.

## What moved and why

**Energy** rose by 0.020 pJ/bit at both slow corners (6.4 % and 6.7 %). The added 0.32 pF is charged
on about a quarter of the symbols at 16 GBd, which gives 0.018 pJ/bit at 0.665 V. The remainder is the
pre-drivers' larger crowbar current on their slower edges.

**Eye at ss_cold** fell by 0.50 mV, to 51.12 mV, and its width rose by 0.004 UI. The slower edges at
the pre-driver outputs and the unit-to-pad wire add ISI, and the model at the same FFE setting (pre 1,
post 15) gives 57.05 against 55.97 mV. The lane's lower eye lost 1.8 mV and its middle one nothing.

**Eye at ss_hot** rose from 49.09 to 52.84 mV and its width from 0.330 to 0.353 UI. This is not a gain
from the wires. By the model the doubled wires cost 0.31 mV (its best lane-condition eye fell from 54.15 to
53.84 mV), and its best setting moved from post 15 to post 16. The lane
at post 16 has its three eyes within 4 mV of one another (56.12, 52.94, 52.84 mV) and its slicer phase at
-0.021 UI, where at 1x and post 15 its upper eye was 11 mV below the middle one. The lane and the model
agree within 1.9 % at 2x, against 10.3 % at 1x.

**RLM and impedance at tt and ff_cold** did not move. The wires are capacitances, the levels and
impedance are DC figures, and the logic found the same codes at both scales.

**RLM and impedance at ss_hot** moved because seed `mc1` found another outer trim code (1 in place of
0, with the same impedance codes). The levels that the calibration curves are built from are read in a
transient, and at ss_hot the doubled wires moved them by up to 0.07 mV. The outer trim's target lay
near the middle between two codes (Logic, Calibration), so this was enough to change the choice. At
trim 1 the outer levels move out by 1.1 to 1.4 mV, so RLM after trim rose from 0.9941 to 0.9974 and
the lowest impedance, at the outer level whose legs the trim changed, fell from 47.47 to 46.83 ohm, within
45 to 55 ohm.

**Return loss** RUN_RL

The doubled wires leave every row of the study within its limit: smallest eye at least 51.12 mV against
20 mV, RLM after trim at least 0.9946 against 0.95, impedance 46.83 to 53.35 ohm against 45 to 55 ohm.
