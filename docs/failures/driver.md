# Driver: design failures and fixes

Symptom, cause, fix; newest last.

- **Pad-node capacitance of stacked-enable legs.** Symptom (estimate before building, from measured
  device capacitances: 1-fin drain ~0.01 fF, 1+1-fin gate 0.085 fF at tt): with a static enable device
  stacked in each of the 14 legs of a unit, the pad sees every leg's resistor node plus the stack node
  behind the conducting data device, ~2.3 fF a unit at 8 GHz, ~140 fF for 60 units, over the 115 fF
  share. Cause: the 0.15 fF of every local net dominates the device capacitance; a stack doubles the
  nodes. Fix: gate the legs in their gate path (a static transmission gate from the data line and one
  pull-off device per gate), one CMOS pair a leg, only its resistor node behind the leg resistor;
  100 devices a unit instead of 52, paid for by sharing one predrv between the P and N unit of a pair
  and by merging trim segments of the same choice into one instance.
- **N-side inversion.** Symptom: one pre-driver block cannot give both sides' polarities with equal
  delay (an odd and an even number of inverting stages). Fix: the unit pair shares a predrv whose tap
  select (AOI22) feeds a splitter: an inverter for side N, an always-on pass gate of the same size for
  side P. Transient at tt (benches/blocks/driver_tran.py) shows 9.6 / 12.8 ps pad rise / fall; the P-N
  skew itself is not yet printed by a bench.
- **Trim without a data path.** The architecture's `sst_trim d en_pu en_pd out` had no way for the trim
  code to reach the segments at 16 GBd (design correction B). Fix: each segment chooses +M, -M, +L or -L
  statically (AOI22 select, pass-gate / inverter polarity, static pick); neutral is +M 2 units against
  -M 2 units, which cancel. Consequence: the swing is that of 56 tap units, and de-emphasis is
  20 log10(56 / (56 - 2k)) (post 18 units: 8.94 dB, largest step 0.83 dB), not 60 / (60 - 2k).
- **Ideal sources on the code pins stop the transient.** Symptom: "Timestep too small; initial
  timepoint: trouble with node vc_en_pd_b_n1#branch" when the code pins were driven straight by
  voltage sources; with 10 ohm in series the transient ran, but ~10x slower per time point (not
  understood). Fix: the benches netlist the codes as ties (10 ohm to vdd/vss inside the wiring), one
  netlist per code set.
- **Operating points of the whole driver are slow.** Symptom: every `op` of the driver goes through
  dynamic gmin stepping (~500 Newton iterations, ~3.6 s at ~600 devices), and a first plain Newton
  attempt reports "singular matrix" at a bench inverter's internal drain node, which pam4tx.spice.run
  counts as a failure. Fix: `.options noopiter` (straight to gmin stepping), and the DC states are held
  states of one transient (250 ps each) rather than repeated operating points.
- **Slow tail after a level change.** Symptom: the pad settles to ~1-2 mV within 70 ps of a data change
  but keeps moving ~1 mV for another ~100 ps, so impedance read from a 20 mV termination step 150 ps
  after the change came out 37 / 66 ohm instead of ~49. Cause: not yet found (candidates: the
  disabled legs' floating resistor nodes behind 0.1-0.7 MOhm, gate leakage of the gated legs). First fix,
  states held 250 ps, was not enough: the first tt code search read the pull-down of P and pull-up of N
  (the level after the data change) with 4-6 % code steps and picked P pull-down 22 (53 ohm at -3).
  Fix: impedance and levels are read in runs whose data are static from the operating point on, only the
  termination stepping. Open: find the cause; it also sets how long a calibration decision waits.
- **The .ac deck stopped on the same benign "singular matrix" warning** (bench inverter node, first
  Newton attempt before gmin stepping). Fix: `.options noopiter` in the .ac deck too.
