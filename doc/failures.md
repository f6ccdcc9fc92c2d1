# Design failures

The failures met while building pam4tx are kept here, each with its symptom, cause and fix. Runs are
schematic (ngspice 45 with the kit's BSIM-CMG models) unless stated otherwise.

## ngspice and the kit

### A subcircuit instance's m does not reach OSDI devices
- Symptom: a leg instanced with m=2 pulled its node as hard as with m=1, while its resistor was halved
  (DC test, tt).
- Cause: ngspice 45 applies an X instance's m to R and C but not to OSDI (BSIM-CMG) devices. An m of 0
  also divides resistors by zero.
- Fix: blocks that stand for several units take a parameter mult applied on each device (m={mult}),
  R/mult and C*mult, and the netlisters never write a count of zero (Conventions).

## Channel

### The first bridged-T fit came out empty
- Symptom: `fit_line` returned no R-L branches and the realised channel lost nothing (0 dB).
- Cause: two slips. The phase of S21 was unwrapped on the fit's log-spaced grid, where 5.5 ns of delay
  turns by ~80 rad between points at 100 GHz, so the unwrap was garbage. The section target was
  R0 (S21^(+1/n) - 1), which is negative and which non-negative least squares can only meet with zeros.
- Fix: the bulk delay is taken out before unwrapping, and the target is
  Za = R0 (S21^(-1/n) exp(-j w tau / n) - 1). The test `test_fit_follows_the_model` now holds the
  realised loss within 0.1 dB of the model at six frequencies from 1 MHz to 16 GHz.

### `ac lin 2 f1 f2` gives one point in ngspice 45
- Symptom: the bench failed with "simulation output empty" on the 5 m cable.
- Cause: ngspice wrote a single row for a two-point linear sweep.
- Fix: `ac lin 3`, and the bench picks the row at the wanted frequency (it fails if that row is missing).

### The channel first looked to add ~13 % to a transistor deck
- Symptom: 200 ASAP7 transistors took 71 s for 18 ns at 1 ps alone and 80 s with two channel_10db
  instances.
- Cause: the two extra PULSE sources that drove the channels, not the channels. Their breakpoints added
  8 % time points (20448 against 18869), and the same sources into plain resistors gave the same count.
- Fix: the channels are measured driven by the transistors, as in the lane: 75 s, the same 18869
  points, 4 s more for both sides.

### A test's 1 ns reference line moved the pulse by 47 ps
- Cause: scikit-rf's `DefinedGammaZ0` defaults to gamma = 1j (1 rad/m), not the speed of light.
- Fix: the test gives gamma = j w / c0.

## Serialiser

These entries cover clkbuf, clkdiv, ser21, mux4, their wiring and the timing bench. The runs were made
by hand.

### Latch parity of the da and db paths
- Symptom (on paper, before any run): with C2MOS latches only, da passes two latches (capture master,
  select leg) and db three (capture master, re-time master, select leg), so at the select node da
  arrived true and db inverted.
- Cause: every C2MOS stage inverts, and the two paths differ by one latch by construction (R1).
- Fix: the db capture master is a non-inverting transmission-gate latch (2 devices). Its input is a
  driven d2g line, so it shares no charge when it opens. Both paths now invert twice and q carries the
  slot as sent.

### No operating point for the whole serialiser
- Symptom: on the serialiser bench, gmin stepping, true gmin stepping and source stepping all failed
  with node voltages NaN and "Transient op failed, timestep too small" (60 s lost per attempt).
  `.option rshunt=1e12` did not help. A single ser21 found its point only by source stepping.
- Cause: the TSPC flops, C2MOS latches and the transmission-gate latch have dynamic nodes whose DC
  value is set only by leakage. With ~1100 such devices the DC problem is ill-posed.
- Fix: benches start without an operating point (`tran ... uic`) with the supplies ramped from 0 in
  50 ps. rstb holds the divider while the clocks run, so the state is known before the first word.

### ngspice ten times slower than the device count predicts
- Symptom: 300 ps of the serialiser took 186 s; `rusage` showed ~25 Newton iterations a point and
  ~20 % of points rejected, against 3 iterations a point for the clock blocks alone.
- Cause: the default current tolerance abstol = 1 pA is below the numerical noise of ~1100 ASAP7
  devices, many sitting at Vds = 0. It was found by bisection: a bench with one ser21 and 48 idle d2g
  drivers was as slow, the same without the idle drivers was fast, and abstol fixed both.
- Fix: `.option abstol=1e-10 vntol=1e-5` in every serialiser bench gives 3 iterations a point and the
  full timing bench at tt in ~2.7 minutes. 100 pA is far below every current the benches time (uA-mA).

### Slot order read as wrong at ss_hot while the outputs were right
- Symptom: `mux4_slot_order_ok = 0` and `mux4_delay_spread_ps = 61.5` at ss_hot, the margins fine.
- Cause: the measurement took the mux4 delay as the time since the latest quarter-phase edge. At
  ss_hot clock-to-y is ~61 ps, one UI less 1.5 ps, so some delays wrapped to ~1 ps, the median
  landed wrong and the samples were taken one UI off.
- Fix: `pam4tx.timing.delays_after(..., least=15 ps)`: the delay is sought in [15, 77.5) ps (four
  gates cannot be faster than 15 ps). A test holds a 61/64 ps case.

### Run 1 of the timing bench placed R 5-11 ps late
- Symptom: "the ck2g edges of the main run are not where run 1 put them" at ss_hot (and in the
  fault copy at tt), where the check allowed 10 ps.
- Cause: run 1 (clkbuf + clkdiv with lumped loads standing for the ser21 and mux4 gates) carried
  more load on ck2g than the real gates.
- Fix: smaller lumped loads, a 25 ps check (the logic's launch spread held is +-100 ps), and the
  bench prints the launch offsets it really got (now `d2g_launch_early_after_r_ps` and
  `d2g_launch_late_after_r_ps`, one for each end of the window).

### mux4 data-dependent delay above 0.05 UI
- Symptom (block bench, tt): first sizing (last stage 28/25 fins) gave 25 ps output edges and a
  clock-to-y spread of 4.2 ps (main) and 5.6 ps (pre/post), falling delay 2-4 ps longer than rising.
  A first correction (o1 3P/5N) overshot: rise 8 ps slower than fall, spread 9 ps.
- Cause: slow output edges (ISI into the next UI) and unequal rise/fall paths through the PMOS
  3-stack and the inverter chain.
- Fix: PMOS stacks 4 fins against NMOS 3, o1 5/5, o2 17/14 and y 60/44 fins times `drive`: with
  the final clkbuf, spread 1.6 ps (main) and 2.2 ps (pre/post) at tt. At ss_hot it stays above
  0.05 UI (3.1 ps), as the open entry below records.

### Select node of groups 2-3 lost ~110 mV while holding
- Symptom (ser21 block bench, tt and ff_hot alike): x of group 2 moved 110 mV from its rail in the
  ~100 ps in which both select legs are off. The other dynamic nodes moved <= 40 mV.
- Cause: not leakage (the same at tt and ff_hot) but charge sharing: the ck2g device sat next to x,
  so the ck2g edge that ends one leg's drive turned on the other leg's ck2g device and joined x to
  that stack's discharged inner node.
- Fix: the sel devices sit next to x and the ck2g devices one node in. x now moves <= 27 mV (tt,
  ss_hot, ff_hot), and the margins are unchanged (68.8 ps at tt).

### clkbuf edge 20 ps at ss_hot
- Symptom: clkbuf block bench: 12.8 ps at tt but 19.9 ps (20-80 %) at ss_hot, against 15 ps.
- Cause: the first sizing (20/17 fins) was set at tt, and ss_hot is ~1.6x slower than tt on these
  loads (ss_cold is close to tt).
- Fix: 32/27 fins with a 7/6 first stage: 8.9 ps at tt, 13.4 ps at ss_hot.

### mux4 data-dependent delay at ss_hot
- Symptom (block bench, final sizes): 3.4 ps on a main output and 4.3 ps on a pre/post output at
  ss_hot, and 3.13 ps on a pre/post output at ss_cold, against 3.1 ps (0.05 UI) in the budget. At tt
  the figures were 1.6 and 2.2 ps. Driving the main stream at 1.25 or pre/post at 0.55 did not help.
- Cause: a fit over 127 symbols at ss_hot showed no part for the branch and 0.7-0.9 ps for each of
  the bits n-2 to n-5. The inner nodes of each branch's stacks float between windows, and the side
  whose data device is off shares their charge with m as its window opens.
- Fix: two 1-fin resets a branch (t_b to vss on CK(i + 2), s_b to vdd while CK(i) is low), with the
  middle clock devices one fin smaller and o2 at 16/15 fins so the phase load stays at 14 fins a mux4.
  Block bench by hand after the change: 0.63-1.65 ps at every corner (1.08 / 1.65 ps at ss_hot); timing
  bench: margins unchanged (68.8 ps at tt, 47.6 ps at ss_hot), mux4 delay spread 1.3-2.2 ps. The record
  is in the attempts of budget-mux4-ddj (doc/attempts).

### ser21's q rose 2.2 ps later than it fell
- Symptom (ser21 block bench, ss_hot): clock-to-q 35.7 ps rising and 33.5 ps falling, a spread of
  2.25 ps that the link budget counts in full (1.41 ps at tt). Over 12 words no earlier bit moved an
  edge by more than 0.03 ps.
- Cause: q's rise waits for rq to fall through the 1-fin stage-3 stack, and the output inverter's 3-fin
  PMOS against 2 NMOS fins did not make up for it.
- Fix: the output PMOS at 4 fins gives 33.3 / 34.3 ps and a spread of 0.36 to
  1.00 ps at every corner, margins, clock load and power as before. The spread does not reach the
  serialiser's output, since q settles about 90 ps before its mux4 window at ss_hot. The record is in
  the attempts of budget-ser-ddj (doc/attempts). Adopted in commit ba36d9e. The Link budget of its
  release run puts ser21 and mux4 at 0.042 UI at ss_hot.

## Driver

Entries are in the order they were met.

### Pad-node capacitance of stacked-enable legs
- Symptom (estimate before building, from measured device capacitances of ~0.01 fF for a 1-fin drain
  and 0.085 fF for a 1+1-fin gate at tt): with a static enable device stacked in each of the 14 legs of
  a unit, the pad sees every leg's resistor node and the stack node behind the conducting data device.
  That is ~2.3 fF a unit at 8 GHz and ~140 fF for 60 units, over the 115 fF share.
- Cause: the 0.15 fF of every local net dominates the device capacitance, and a stack doubles the nodes.
- Fix: the legs are gated in their gate path (a static transmission gate from the data line and one
  pull-off device per gate), one CMOS pair a leg with only its resistor node behind the leg resistor.
  A unit takes 100 devices instead of 52, paid for by sharing one predrv between the P and N unit of a
  pair and by merging trim segments of the same choice into one instance.

### N-side inversion
- Symptom: one pre-driver block cannot give both sides' polarities with equal delay (an odd and an even
  number of inverting stages).
- Fix: the unit pair shares a predrv whose tap select (AOI22) feeds a splitter, an inverter for side N
  and an always-on pass gate of the same size for side P. A transient at tt
  (benches/blocks/driver_tran.py) shows 9.6 / 12.8 ps pad rise / fall. The P-N skew itself is not yet
  printed by a bench.

### Trim without a data path
- Symptom: the architecture's `sst_trim d en_pu en_pd out` had no way for the trim code to reach the
  segments at 16 GBd (second review, case 2).
- Fix: each segment chooses +M, -M, +L or -L statically (AOI22 select, pass-gate or inverter polarity,
  static pick). The neutral code is +M 2 units against -M 2 units, which cancel.
- Consequence: the swing is that of 56 tap units, and de-emphasis is 20 log10(56 / (56 - 2k)) (post
  18 units give 8.94 dB with a largest step of 0.83 dB), not 60 / (60 - 2k).

### Ideal sources on the code pins stop the transient
- Symptom: "Timestep too small; initial timepoint: trouble with node vc_en_pd_b_n1#branch" when the
  code pins were driven straight by voltage sources. With 10 ohm in series the transient ran, but ~10x
  slower per time point (not understood).
- Fix: the benches netlist the codes as ties (10 ohm to vdd or vss inside the wiring), one netlist per
  code set.
- Later cause and fix: with 10 ohm from a ground-referenced source, Newton took ~27 iterations a time
  point (1792 for the first 3 ps of the driver levels deck at tt, against 30 with ties). Driven through
  1 kOhm, about a register flop's output, the same deck takes 30, so the driver's code and trim pins
  are now driven that way and one netlist serves every code and trim of a mismatch seed.

### Operating points of the whole driver are slow
- Symptom: every `op` of the driver goes through dynamic gmin stepping (~500 Newton iterations, ~3.6 s
  at ~600 devices), and a first plain Newton attempt reports "singular matrix" at a bench inverter's
  internal drain node, which pam4tx.spice.run counts as a failure.
- Fix: `.options noopiter` (straight to gmin stepping), and the DC states are held states of one
  transient (250 ps each) rather than repeated operating points.

### Slow tail after a level change
- Symptom: the pad settles to ~1-2 mV within 70 ps of a data change but keeps moving ~1 mV for another
  ~100 ps. Impedance read from a 20 mV termination step 150 ps after the change came out 37 / 66 ohm
  instead of ~49.
- Cause: not yet found. The candidates are the disabled legs' floating resistor nodes behind
  0.1-0.7 MOhm and gate leakage of the gated legs.
- Fix: holding the states 250 ps was not enough. The first tt code search read the pull-down of P and
  the pull-up of N (the level after the data change) with 4-6 % code steps and picked P pull-down 22
  (53 ohm at -3). Impedance and levels are now read in runs whose data are static from the operating
  point on, with only the termination stepping.
- Open: the cause must still be found, because it also sets how long a calibration decision waits.

### The .ac deck stopped on the benign "singular matrix" warning
- Symptom: the same warning as for the operating points (bench inverter node, first Newton attempt
  before gmin stepping).
- Fix: `.options noopiter` in the .ac deck too.

### Driver level decks stopped on "timestep too small" at a 10 ps step
- Symptom: the driver bench's held-state decks (levels, Thevenin sources, the FFE table) stopped at
  nodes such as `i_prem` or `cal_a` some 40 ps after a data step, with a 10 ps maximum step; 20 held
  states took about 1000 Newton iterations of gmin stepping before the first time point.
- Cause: not found. The same stop is met by the comparator's and the ladder's decks at 10 to 20 ps.
- Fix: a 5 ps maximum step, made again at 2 ps where ngspice still stops, and supplies that rise from
  zero in 50 ps with no operating point (`uic`), the first state held twice. The pads then sit within
  1 uV of the gmin-stepped solution 300 ps in, for a third fewer iterations (tt, FFE deck, 1207
  against 1750). Each state is held 0.35 ns.
- Later: with the present tolerances, the supplies' ramp and breakpoints only where a source changes,
  10 ps runs (next note).

### Driver level decks at a 20 ps step
- Symptom: with a 20 ps step cap and breakpoints only where a source changes, the driver bench at tt
  stopped on "timestep too small" in 3 decks of 25: the first seed's levels deck at node `i_mainm`,
  75 ps after a data step, and FFE decks 8 and 10 at node `cal_a`, 62 ps after the supplies' ramp.
- Cause: not found; the same stop as the one above.
- Fix: a 10 ps cap, then 5 ps and 2 ps on the same stop. Every deck ran at 10 ps in the bench at ss_hot
  and tt, the reads within 0.09 uV of the 5 ps ones and the driver's decks at 357 CPU-s instead of 592
  at ss_hot (by hand, 2026-12-22).

### The first seed's RLM fell from 0.997 to 0.956 after trim
- Symptom: in the driver bench at ff_cold the logic set the outer trim to +9 on levels that were
  symmetric before trim (RLM 0.997), and at ss_hot one seed found a pull-up two codes low (55.1 ohm).
  The outer trims of all seeds were positive.
- Cause: the comparator's offset moved from +26 to -49 mV across the common-mode range at that seed,
  because its n and p input pairs carry different offsets. The two swapped searches of a node end at
  common modes one offset apart, so the node reads off by about o s / 2 (s the offset's slope), a few
  mV, and the error differs between the pads' common modes.
- Fix: the comparator's input pairs at m = 4 (four devices each, four times the area), which halves the
  offset and its slope. The same seeds then gave RLM 0.984 or more and 47.5 to 51.8 ohm at ss_hot
  and ff_cold. The comparator's noise rose from 0.77 to 1.21 mV rms at tt.

### The trim with data running moved level +1 by three quarters of its DC shift
- Symptom: in the CI run of 2026-12-21 (commit 4b2a41a) the `driver` bench at tt printed running
  shifts of -11.71, -11.78, +8.83 and +11.67 mV for trim code (8, 8), against -11.74, -11.79, +11.79
  and +11.73 mV at DC.
- Cause: the bench. The sample of each symbol lies 89 ps (1.4 UI) after its start, so the neutral
  half's last symbol (a +1) was sampled after the trim pins had begun to move, and it is one of only
  three +1 symbols in that half. The other +1 symbols moved 11.54 and 11.81 mV.
- Fix: each half leaves out its last two symbols as well as its first eight. The CI run of commit
  c68b64e: -11.71, -11.77, +11.68 and +11.67 mV.

### Block benches of the driver at a corner with no first-cut codes
- Symptom (crossed corners): `driver_block.py --quick` stopped with a bare KeyError at any corner that
  benches/lane_codes.toml does not hold, and `driver_tran.py` ran at codes 28/28 at every corner unless
  told otherwise (tt's first-cut code is 27), printing only the pull-up code.
- Cause: both took their codes from defaults meant for the first cut at tt.
- Fix: driver_block fails with a message that names the missing corner and says to run the code
  search; driver_tran takes the corner's first-cut codes from benches/lane_codes.toml (the same lookup,
  the same failure) unless both codes are given, and prints both.

### The FFE codes reached no driver
- Symptom: the driver netlist that the lane wrote tied 15 units on post and 1 on pre and had no FFE
  inputs, so FFE_PRE and FFE_POST changed nothing, and FFE off was never reached. With the logic's
  held level and FFE codes 0 at ss_hot (codes 42/41, neutral trim) the DC swing was 0.2664 Vppd against
  0.40, and the de-emphasis was 6.648 dB post and 0.315 dB pre at every code (driver bench
  `--shipped-only 42,41`, schematic, by hand at commit 5b6df46).
- Cause: the netlister wrote the tap selects as ties from its `-kpost` and `-kpre` options, and every
  bench wrote a netlist of its own for each FFE setting (the FFE table one for each code, the swing one
  with no FFE units). Each netlist met its row, but none carried the logic's codes.
- Fix: the driver netlister writes one netlist with every control on pins. ffe_decode decodes FFE_PRE
  and FFE_POST into the selects of unit groups of 1, 2, 4, 8 and 3 (post) and 1, 2, 4 and 3 (pre), and
  every bench drives that one netlist with the codes on its inputs. The driver bench's rows
  `shipped_*` set each FFE code on the netlist's own inputs.

### The FFE-capable units on main follow their tap's stream
- Symptom: with the one netlist the ss_hot lane's smallest eye fell from 53.33 to 49.21 mV and the
  model's agreement from 0.60 % to 7.46 % (lane bench by hand, schematic, codes 42/40, 127 symbols).
  At the same FFE setting as before (pre 1, post 16) the eye was 51.23 mV, and every level sat about
  1.4 mV high.
- Cause: the groups of FFE-capable units that select main now see the real pre and post streams on
  their predrv b inputs, where the old netlist tied them to vss. In predrv's AOI22 tap select the
  unselected input still switches its pull-up device and a stack node, so those units' edges depend on
  the tap data (about 1.4 mV of the upper eye). The select lines, which the data lines couple into
  through the predrv select gates, take about 0.9 mV more. With the decode replaced by ties and the b
  inputs held static the same lane gave 53.47 mV, and the 1 kOhm drive of the control pins cost 0.17 mV
  (copies of the ss_hot deck, by hand). The model's step holds the taps static, so it sees neither.
- Fix: none in this change. Every row keeps its margin (eye limit 20 mV, agreement limit 20 %). A tap
  select whose unselected branch is cut off (two tri-state inverters in place of the AOI22, the same
  eight devices) and stiffer select lines are the candidates.

### The driver's AC operating point at the cold corners
- Symptom: in the CI of commit 8bf4d97 ngspice stopped on the operating point of the driver bench's AC
  deck and of the driver step deck (lane and model benches) at ss_cold and ff_cold ("source stepping
  failed", then "Transient op failed, timestep too small"), so every driver and lane row gave no value at
  those corners. The same decks solved at tt, ss_hot and ff_hot, and the driver bench's calibration and
  level decks solved at every corner.
- Cause: both decks went straight to source stepping (`noopiter gminsteps=0`), chosen for the lane deck
  on the driver without its FFE decode. On the driver with ffe_decode and the codes on 1 kOhm pins,
  source stepping did not converge at the cold corners; why it stalls there was not isolated.
- Fix: the two decks skip the plain iteration and use gmin stepping (`noopiter`), with source stepping
  as ngspice's own fallback. Copies of the two failed CI decks at ss_cold solved by gmin stepping (AC
  deck 61 CPU-s, step deck 278 CPU-s with its transient). By hand after the change (schematic): the
  model bench ran to its end at ss_cold (501 CPU-s) and ff_cold (565 CPU-s), and the driver bench at
  ss_cold (1629 CPU-s) gave shipped swing 0.6171 Vppd, post 8.930 dB, pre 3.829 dB, steps 0.315 to
  0.827 dB, return loss 11.24 dB, Z 50.38 to 51.23 ohm. ff_cold's driver bench and the lane at the
  cold corners were not run by hand.

## Lane bench

Runs are by benches/lane.py unless stated otherwise.

### Stand-in driver gave levels of the wrong sign and a 65/60 vdd Thevenin voltage
- Symptom: the first stand-in lane run (tests/cases/standins.sp, tt) put the idle level (-3) at
  +0.31 V differential and the PRBS swing at +-40 mV, with 88 of 127 symbols wrong.
- Cause: in the stand-in's B source, `{58-npre-npost}*(...)` was substituted as text, `58-2-6*(...)`,
  so the main tap's weight became 58 - 2 - 6 x (its bits). The N side's own formula had the same fault.
- Fix: parenthesised parameter terms (`(58-{npre}-{npost})*`), and the N side written as vdd minus
  the P side (every unit's complement). A stand-in is a test part, and the landed lane deck holds none.

### Lane deck's operating point failed with the transistor serialiser
- Symptom: the clock run (clocks, rstb, transistor serialiser) stopped at the initial operating point:
  "Transient op failed ... trouble with node ck0", every node NaN, after gmin and source stepping.
  The serialiser's own timing bench failed the same way at the time.
- Cause, as far as it was isolated: a DC solution with the supplies at 0.7 V from t = 0 and the
  serialiser's dynamic latches (C2MOS, TSPC) holding no defined state, so Newton found no operating
  point. Starting all four phases low alone did not cure it, but the supply ramp below did (the two were
  not separated further).
- Fix: vdd_tx and vdd_bench rise from 0 in 50 ps at start-up (the operating point has every node at
  0 V, as in the serialiser's bench), all four phases start low (CK0's first rise at 100 ps), rstb is
  released 40 ps after a raw CK0 fall, after three CK0 periods (765 ps). `.option noopiter` goes
  straight to gmin stepping, because the first plain Newton solve met a singular matrix on a d2g
  inverter's middle node. That solve recovered, but the project's run check counts the warning as a
  failure.

### First FFE setting (pre 2, post 6 units) closed the tt eye
- Symptom: transistor driver (impedance codes 28/28, trim 0) with the stand-in serialiser, tt,
  254 bits compared, gave 4 symbol errors and eyes of -19.5, +22.0 and -11.0 mV, with only the middle
  eye open (0.18 UI).
  The stand-in driver gave the same picture (-21, +24, -11 mV), so it was not the driver's circuit.
- Cause: 6 post units of 56 (about 2 dB of de-emphasis) leave most of the channel's first post-cursor:
  a least-squares fit of the far end against the sent taps (cursors relative to the main cursor
  +0.32, +0.13, +0.07 ...) shows the eye is limited by post-cursor ISI.
- Fix: the lane setting is pre 2 / post 14 units (the fit predicted the largest smallest eye near
  pre 1-2 / post 14-15): same run otherwise, 0 errors, smallest eye 48.2 mV, 0.31 UI.

### Lane run cost 4 CPU-s a bit
- Symptom: the lane bench took 1971 CPU-s at tt and 1957 at ss_hot (all three ngspice jobs, 480 bits
  simulated, 4.1 CPU-s a bit) with five to seven other jobs on the machine, as in the review run of CI.
- Cause: a profile of the first 4 ns of the tt lane deck (ngspice `rusage`) gave 4400 time points,
  3.2 Newton iterations a point, no rejected point and 83 % of the time in device evaluation (about
  2200 BSIM-CMG instances). 85 % of the points sat at the 1 ps maximum step, because the devices'
  charges lie far below chgtol and truncation error never limits the step. The other 15 % were the
  short steps that ngspice restarts with after each breakpoint, of which the four PULSE clocks set 16 a
  period. The operating point took 25 iterations, and seven vectors were saved.
- Fix: the changes below, measured on the same 4 ns, one at a time against the base named. "Pads" is
  the largest change of the differential pad voltage; "far end" carries that change through the
  channel's step response after taking out a common delay, which the eye measurement finds for itself.
  Base A is the deck as landed (1 ps, PULSE clocks, d2g inverter pairs, Sparse 1.3); base B has the
  kept changes of the first group (B-source clocks, one d2g inverter, 2 ps, reltol 3e-3).

  | change | base | points | iterations | pads, far end | kept |
  |---|---|---|---|---|---|
  | none | A | 4400 | 13883 | - | - |
  | reltol 3e-3 | A | 4400 | 13480 | 0.07 mV | yes |
  | clocks as the same trapezoid from B sources (no breakpoints) | A | 4053 | 12966 | 1.2 mV, 0.06 mV | yes |
  | clocks as tanh-edged sines (no breakpoints, another shape) | A | 4053 | 12987 | 20 mV, 0.33 ps later | no |
  | d2g stand-in one inverter, not two (2189 to 2093 devices) | A, B clocks | 4053 | 12985 | as without | yes |
  | maximum step 2 ps | A | 2415 | 8522 | 13 mV, 0.19 mV | yes |
  | 2 ps with trtol 2, with gear, with chgtol 1e-16 | A | 2460, 2067, 2818 | 8641, 7706, 9928 | gear 0.61 mV | no |
  | maximum step 2.5 ps, 3 ps | A, B clocks | 1658, 1405 | 6458, 5783 | 0.51, 0.78 mV | no |
  | d2g stand-in 1 kOhm alone (1997 devices) | B | 2054 | 7228 | another power-up state | no |
  | vntol 1e-4 | B | 2054 | 7044 from 7224 | 0.08 mV | yes |
  | abstol 1e-9 | B | 2054 | 7197 | - | no |
  | reltol 1e-2 | B | 2054 | 6923 | 0.26 mV | no |
  | KLU | B | 2054 | 7224 | identical | yes |

  KLU took a third of Sparse 1.3's factor and solve time (8 s against 24 s). All kept changes together
  ran the 4 ns in 171 CPU-s against 411 for the landed deck, the two run side by side. The clock run
  stops at 2.2 ns, after the third ck2g rise, instead of 3.2 ns. The whole bench (`make lane`, with
  `cpu_seconds` and `cpu_s_per_bit` now printed) gave, schematic:

  | corner, deck | errors | eyes lower, middle, upper (mV) | widths (UI) | level means (mV) | energy (pJ/bit) | CPU-s (a bit) |
  |---|---|---|---|---|---|---|
  | tt, landed | 0 | 59.22, 61.63, 52.55 | 0.392, 0.476, 0.324 | -123.80, -43.12, 36.50, 113.88 | 0.3424 | 1971 (4.1) |
  | tt, new | 0 | 59.10, 61.85, 52.70 | 0.394, 0.477, 0.325 | -123.63, -43.06, 36.47, 113.75 | 0.3426 | 898 (1.87) |
  | ss_hot, landed | 0 | 51.99, 57.91, 45.87 | 0.381, 0.448, 0.312 | -114.18, -38.02, 35.96, 108.41 | 0.3033 | 1957 (4.1) |
  | ss_hot, new | 0 | 51.63, 58.01, 45.89 | 0.382, 0.450, 0.312 | -114.04, -37.98, 35.89, 108.24 | 0.3033 | 911 (1.91) |
  | ff_hot, landed | 0 | 62.35, 63.73, 55.41 | 0.407, 0.493, 0.328 | -132.13, -47.09, 37.07, 118.90 | 0.3867 | 2416 wall |
  | ff_hot, new | 0 | 62.49, 63.99, 55.64 | 0.410, 0.493, 0.329 | -131.96, -47.04, 37.02, 118.74 | 0.3872 | 991 (2.06) |

  The landed runs had three to seven other jobs beside them and the new ones four to five, so the CPU-s
  compare only roughly (the landed tt and ss_hot figures are the whole process's, a few seconds above
  its ngspice jobs; ff_hot's is its wall time). The 4 ns pair above, run side by side, gives 0.42, and
  ff_hot, the costliest corner run, stays just above 2 CPU-s a bit at that load. reltol 1e-2 took
  another 4 % of the iterations and moved ff_hot's figures by 0.04 mV at most, but was not kept: a
  calibration run in this deck will resolve 1 mV at the pads, and its tolerances need their own check.
  ss_cold and ff_cold were not run with the new deck.

### The far-end figures depend on the serialiser's power-up state
- Symptom: with the d2g stand-in reduced to a PWL source behind 1 kOhm, the lane's eyes rose by 0.8 to
  2.1 mV at tt and ss_hot against the same deck with an inverter, though the pads of the two agreed
  within 0.01 mV from the first PRBS symbol on.
- Cause: until its first word the serialiser sends whatever its dynamic nodes powered up to. With the
  inverter stand-in the pads sit at -326 mV (every stream 0) until 1.42 ns, with the resistor alone they
  reach the idle level (-140 mV) at 0.4 ns. The cable carries a slow tail of that start-up into the
  compared symbols: at tt the part of the far end that does not follow the data (the lane and the same
  lane with its stream inverted, averaged) is -4.2 mV over the first quarter of them and -1.9 mV over
  the last.
- Fix: the stand-in keeps a transistor stage on vdd_bench (one inverter), which gives the landed
  power-up state. The dependence itself remains: any change of the start-up (the calibration run before
  the stream, for example) can move the lane's eyes by about 2 mV.

### Far-end delay locked 2.4 ns early in the stand-in lane
- Symptom: `make lane-standin` reported 93 symbol errors and a far-end delay of 4.63 ns; a lane with
  the stream inverted also locked 1 ns early, at the pads and at the far end.
- Cause: eye.find_delay searched every lag, and the start-up state's step matched the mean-removed
  template of the run-in better than the run-in itself.
- Fix: the bench seeks the pads' delay within 8 UI of the first ck2g edge plus 500 ps (slot 0 of the
  first word) and the far end's within 8 UI of the pads' delay plus the flight time. The stand-in lane
  then has 0 errors, and the transistor lanes' delays are unchanged.

### Upper eye the narrowest at every corner
- Symptom: the upper eye is the smallest and narrowest at every corner (tt: 52.6 mV and 0.324 UI,
  against 59.2 mV and 0.392 UI for the lower eye and 0.476 UI for the middle one), and the far-end
  level means at tt sit about 4 mV below zero (-123.8, -43.1, 36.5, 113.9 mV) although the DC levels are
  symmetric.
- Cause: mostly the stimulus, not the transmitter. The 127 PRBS7 symbols are not symmetric under
  inversion, and with this channel and FFE the worst neighbours of the upper levels close the upper eye
  more than their mirror images close the lower one. An ideal linear transmitter (the sent levels with
  pre 2 / post 14 units and 15 ps edges, through the channel's step response from the flight run,
  measured as the bench measures) gives eyes of 55.2, 60.5 and 53.3 mV and 0.41, 0.52 and 0.34 UI, and
  with the stream inverted exactly their mirror image. The stand-in lane (XSPICE serialiser, linear
  Thevenin driver) gives 58.4, 60.7 and 54.3 mV and 0.40, 0.53 and 0.36 UI. The transmitter's own part
  was separated at tt by a second lane with every d2g bit complemented, which has the same start-up: half
  the difference of the two far ends is what a transmitter symmetric under inversion would send, and
  half their sum is the rest.

  | far end at tt (landed deck) | eyes lower, middle, upper (mV) | widths (UI) |
  |---|---|---|
  | the lane | 59.22, 61.63, 52.55 | 0.392, 0.476, 0.324 |
  | half difference: the part that follows the data | 61.69, 63.87, 55.54 | 0.383, 0.491, 0.349 |
  | with the slow part of the half sum (4-UI average) | 59.12, 62.31, 52.39 | 0.385, 0.488, 0.334 |
  | with the fast part of the half sum | 63.22, 63.87, 55.85 | 0.390, 0.479, 0.339 |

  Of the upper eye's 6.7 mV and 0.068 UI deficit against the lower eye, 5.0 mV and 0.035 UI follow the
  stream. The slow part of the half sum, -4.2 mV over the first quarter of the compared symbols and
  -1.9 mV over the last, is mostly the start-up's tail in the cable (the power-up entry above); it also
  holds most of the 4 mV offset of the level means. The transmitter's even-order part is small. At the
  pads the differential rises 1.0-1.2 ps later than it falls at tt (0.3 ps at ss_hot) and the N pad
  follows the P pad by 3 ps (4.3 ps at ss_hot). A tt lane with internal nodes saved puts the rise delay
  in the pre-driver's N-side splitter inverter (1-fin devices, fan-out 6): its data line rises 2.2 ps
  late against its fall, where the P side's pass gate stays within 0.25 ps, the mux4 output within
  0.7 ps and the AOI22 within 0.2 ps. The MSB data lines follow the LSB lines by 0.6 ps (twice the gate
  load). In the linear model a 1.2 ps duty-cycle distortion moves the level means by -2.3 mV and the
  upper eye's width by -0.005 UI, a 1 ps MSB lag moves no eye by more than 0.9 mV, and a 3-4 ps P-N skew
  by 0.15 mV. The mux4's data-dependent delay (0.4-0.5 ps rms on the main streams in the tt lane) is
  part of the half difference and acts on all three eyes.
- Fix tried: splitter inverters of 2/2 fins instead of 1/1 in predrv and sst_trim. Driver alone
  (benches/blocks/driver_tran.py), the N-P skew for rising and falling data went from 4.7 and 2.4 ps to
  -0.6 and -1.9 ps at tt, and from 5.6 and 1.0 to -0.3 and -1.6 ps at ss_hot. In the lane (new deck):

  | corner | splitter | eyes lower, middle, upper (mV) | widths (UI) | level means (mV) | energy (pJ/bit) |
  |---|---|---|---|---|---|
  | tt | 1/1 | 59.10, 61.85, 52.70 | 0.394, 0.477, 0.325 | -123.63, -43.06, 36.47, 113.75 | 0.3426 |
  | tt | 2/2 | 59.02, 61.81, 52.25 | 0.393, 0.477, 0.326 | -123.28, -42.55, 37.09, 114.38 | 0.3437 |
  | ss_hot | 1/1 | 51.63, 58.01, 45.89 | 0.382, 0.450, 0.312 | -114.04, -37.98, 35.89, 108.24 | 0.3033 |
  | ss_hot | 2/2 | 50.50, 57.10, 44.83 | 0.379, 0.453, 0.315 | -113.18, -36.79, 37.26, 109.61 | 0.3040 |

  The level means rose by 0.3-1.4 mV, as the model predicts, but the upper eye gained at most
  0.003 UI and lost 0.45-1.1 mV, so the change was not kept. An ss_hot lane with internal nodes saved
  shows why no splitter sizing holds at every corner: there a rising data edge leaves the AOI22 1.0 ps
  early and reaches the P side's data line 1.75 ps early, against 2.4 ps late on the N side, so the
  splitter's imbalance cancels most of the other one (0.3 ps left at the pads).
- Open: the upper eye is set by the stream and the bench's start-up. Comparing a second PRBS period,
  after the first has flushed the start-up from the cable, would remove the tail at about 1.5 times
  the lane's cost.


### The ff_cold lane stopped with "timestep too small"
- Symptom: in the CI run of 2026-12-21 the lane at ff_cold stopped at 3.11 ns ("timestep too small",
  "singular matrix" at serialiser and mux4 nodes). The trapezoidal rule stopped at the same instant
  with KLU or Sparse 1.3, reltol 1e-3, rshunt 1e12 or 1e9, trtol, itl4, vntol, gmin or the model's
  gate-current flags, and without the channel, the driver or the calibration path; a 1.99 ps maximum
  step only moved the stop to 13.7 ns. Gear ran through.
- Cause: a Newton failure at one point of the 2 ps grid in the middle of a buffered clock edge, at a
  mux4 whose floating NMOS inner node meets m. A reproducer of two mux4 and four clkbuf stopped in 5 of
  21 step settings with the old cell and in none with the inner nodes reset. Why Newton fails there
  was not isolated.
- Fix: the mux4 resets of the entry above. With them the ff_cold lane deck (first version of the
  resets) ran through with the trapezoidal rule in 941 CPU-s, 1.96 CPU-s a bit, and its eyes agreed
  with a gear run within 0.34 mV. The bench keeps its gear fallback, and prints it when it is used.

### Lane cost near 2 CPU-s a bit in CI
- Symptom: the CI run of bf30461 gave 1.96 to 2.18 CPU-s a bit for the lane, against 1.61 to 1.72 in
  the CI run of 14ef006. The supplies were split by block group and the mux4 resets came in between.
- Cause: mostly the machine, not the deck. The tt bench run by hand with the deck of HEAD
  (build/lane_cost/base, machine load 9 to 10 on the 8 cores) took 1.63 CPU-s a bit. The first 4 ns of
  its lane deck, run side by side with a copy holding the mux4 of 14ef006 and with a copy on a single
  supply, took 164.6, 158.7 and 160.9 CPU-s (7291, 7198 and 7154 Newton iterations on the same 2054
  points). The resets therefore cost about 4 % and the split about 2 %. One Newton iteration of the
  whole tt deck took 20.5 to 25.4 ms of CPU over the hand runs below, depending on the load of the
  machine, and that covers the rest. The deck itself costs 8685 points at the 2 ps maximum step and
  3.8 iterations a point, with 90 % of the time in device evaluation.
- Fix: the lane deck runs with abstol 1 nA, vntol 1 mV and reltol 1e-2 instead of 100 pA, 100 uV and
  3e-3. Each change was run on a copy of one lane deck and compared with the unchanged copy (whole
  runs, schematic, measured as the bench measures). Energy is the total per bit.

  | deck copied (build/lane_cost) | change | points | iterations | CPU-s | eyes moved (mV) | widths moved (UI) | energy moved | kept |
  |---|---|---|---|---|---|---|---|---|
  | tt, base | tolerances | 8685 | 33000 to 30368 | 678, 681 | 0.009 | 0.0001 | 0.000 % | yes |
  | tt, new_tt, run side by side | tolerances | 8685 | 33219 to 30557 | 698 to 656 | 0.011 | 0.0001 | 0.000 % | yes |
  | ff_cold, new_ff_cold | tolerances | 8683 to 8679 | 35360 to 31915 | 764 to 675 | 0.025 | 0.0002 | 0.017 % | yes |
  | tt, base | maximum step 2.5 ps | 6990 | 28415 | 645 | 0.240 | 0.0007 | 0.057 % | no |
  | tt, base | 2.5 ps and tolerances | 6990 | 25890 | 657 | 0.235 | 0.0008 | 0.054 % | no |
  | tt, base | 3 ps and tolerances | 5872 | 23200 | 586 | 0.645 | 0.0010 | 0.107 % | no |
  | tt, base | 2.5 ps, tolerances and the d2g stimulus as B sources | 6798 | 25418 | 645 | 0.192 | 0.0012 | 0.058 % | no |

  The 2.5 ps step kept the tt eyes, but it stopped the ff_cold lane on the time step at 1.493 ns with
  either tolerances, and the gear re-run at 1.306 ns (build/lane_cost/new_ff_cold and
  fc_b_step25_basetol), so the step stays at 2 ps. The stimulus as B sources only removes the short
  steps after the d2g breakpoints (2.7 % of the points) and was not kept. The whole bench with the new
  tolerances ran through with the trapezoidal rule at both corners tried:

  | bench run (build/lane_cost) | codes | errors | eyes (mV) | widths (UI) | energy (pJ/bit) | CPU-s a bit |
  |---|---|---|---|---|---|---|
  | tt, old tolerances (base) | zpu 27, zpd 27, trim 0,0 | 0 | 60.58, 64.18, 58.63 | 0.416, 0.489, 0.350 | 0.3532 | 1.63 |
  | tt, new tolerances (new_tt) | zpu 27, zpd 27, trim -1,0 | 0 | 60.79, 63.02, 58.98 | 0.420, 0.486, 0.356 | 0.3530 | 1.43 |
  | ff_cold, new tolerances (adopted_ff_cold) | zpu 15, zpd 15, trim 0,1 | 0 | 63.44, 68.75, 62.60 | 0.430, 0.508, 0.353 | 0.3940 | 1.55 |

  The cells and the logic in the working tree changed between the two tt benches, so their codes
  differ and they do not compare the tolerances. The copies above do, and the side-by-side tt pair
  puts the saving at 8 % of the iterations and 6 % of the CPU time. The lane stays well above
  1 CPU-s a bit, because a larger step stops the ff_cold lane and the new tolerances still leave 3.5
  iterations a point, where ngspice takes at least two. After: in the release run of commit ba36d9e,
  under the same job mix as CI, the lanes took 1.37 to 1.51 CPU-s a bit at the five corners and 1.68
  and 1.75 with the wires doubled, against 1.96 to 2.18 and 2.01 and 2.08 in the CI run of bf30461.

## Logic

Entries are in the order they were met. Runs are RTL in Icarus 13 with cocotb 2.1 on the model.

### A negative pad offset read as a large positive one
- Symptom: on the resistive stand-in curves, whose levels need no trim, both trim codes ended at +16
  and the outer search took only its first trial.
- Cause: the pad offsets are held as unsigned 12-bit words in a packed array. In the trim term
  2k - o the unsigned offset was zero-extended to 13 bits, so an offset of -1 half code became +4095 and
  the first span measured came out negative, below any target.
- Fix: the offset is cast with `$signed` where the term is formed; the same run then ended at 0, 0.

### Impedance codes two steps off when the offset moves with common mode
- Symptom: on stand-in replicas at 0.665 V with 0.78 of the unit strength, and with a comparator offset
  going from +20 mV at 0.10 V to -25 mV at 0.62 V, `zpu` and `zpd` ended at 53 where 51 met the
  target; at 0.735 V and 1.25 they ended at 11 against 12.
- Cause: the offset for the code search was measured at `zpu_init` (32), where node A sat about 30 mV
  from vdd/2, so the plain decisions near the target used an offset 2.6 mV (4 ladder codes) wrong.
- Fix: after the first search the node is measured again at the code found and the search runs once
  more with that offset (26 decisions more a search). The same runs then ended at 51 and 12.

### A vote of 15 that never waited for a majority
- Symptom: with NVOTE at 15 the first measurement of node A read an offset of 511 codes and the
  calibration ended in FAIL(comparator) after 20 decisions; 7 and 1 worked.
- Cause: the votes needed were (nvote + 1) >> 1 in four bits, so 15 + 1 wrapped to 0 and every vote
  settled on its first decision, always as a 1.
- Fix: the sum is taken in five bits. The case `nvote15_fast_ckcal` (NVOTE 15, CKCAL_HALF 2) now ends
  in READY with every code within one of ideal.

### A time-out in nanoseconds that the simulator could not represent
- Symptom: every case after the offset cases failed at once with "Unable to accurately represent
  179711.00000000003(ns) with the simulator precision of 1e-12".
- Cause: the harness computed the remaining simulation time in floating-point nanoseconds.
- Fix: the deadline is kept in whole picoseconds.

### Gate-level runs ended while the sequencer was still in TRIM_OUTER
- Symptom: on the synthesised netlist five calibrations returned with STATUS reading TRIM_OUTER and
  cause none, after the harness had seen READY or FAIL; the same cases passed on the RTL.
- Cause: the harness read the sequencer's state on every change of it. In a zero-delay gate netlist the
  state can pass through other codes within one time step, and one of them was READY or FAIL.
- Fix: every monitor of the harness reads its signals in the ReadOnly phase, once the step has settled.
  All cases then passed on the netlist with the codes and decision counts of the RTL.

### The calibration module was not found in the simulator
- Symptom: vvp stopped at start with "No module named 'calibration_run'", though PYTHONPATH was set
  for the run.
- Cause: cocotb's runner hands the simulator its own process's `sys.path` as PYTHONPATH and drops the
  value passed in.
- Fix: `pam4tx.calibrate.run_tests` puts `benches/logic` and the project's root on `sys.path` for the
  run and takes them off after it.

### The outer trim two codes from ideal with a -30 mV offset
- Symptom: in the case `offset_m30mv` (tt curves, a -30 mV offset, the +1 level 2 mV low and the -1 level
  2 mV high in Thevenin volts) the outer code ended at 0 where -2 was ideal. The other offset cases
  ended one code above ideal.
- Cause: comparator noise on the inner pads, not a rounding. LEVELS read pad P at +1 and pad N at -1,
  both at 404.26 mV, 0.62 ladder code high where a noise-free pair gives 0.12, so the inner spacing came
  out 1.53 codes wide and the outer target 4.6 codes (3.1 mV) high. The trials read the span 2 codes low,
  and together that made 1.5 outer steps of 2.9 mV. The tt curves give 0.77 mV rms a decision, above the
  0.68 mV ladder step, and a majority of 7 does not average it. A Python copy of the arithmetic of
  LEVELS and TRIM_OUTER, run without noise over offsets of -65 to 65 mV and both level errors, put the
  outer code at ideal or one above every time, with no mean error in the target or the spans. With
  noise, 123 of 4000 of its calibrations of the four offset cases landed two codes off, and the RTL
  missed once in 48 runs of them (seeds 2 to 13).
- Fix: LEVELS measures each inner pad four times and keeps eighth codes, which halves the target's
  scatter (1.5 to 0.8 mV rms). The Python copy then missed 7 of 4000 and the RTL none of 48, and the
  case ends at -1. A calibration takes about 1040 decisions more (4839 in this case). The LEVELS
  time-out went from 4096 to 8192 `ckcal` cycles, because with NVOTE 15 that state took 3522 decisions.

### The synthesis step of the flow stopped on the trim decoder
- Symptom: the stock flow's synthesis ended with "Synthesized memory size 4096 exceeds
  SYNTH_MEMORY_MAX_BITS" on the first run of `make flow`.
- Cause: Yosys infers the 4096-word case table of `trim_decode` as a ROM, and the flow refuses any
  memory over 4096 bits.
- Fix: `SYNTH_MEMORY_MAX_BITS` of 49152 in flow/config.mk. The ROM is mapped to gates as before.

### The sequencer and the PRBS checker missed 1 GHz at the slow corner
- Symptom: after placement at the slow Liberty corner (0.63 V, 100 C, 5 % derate) the worst setup slack
  was -484 ps on the checker's error count and -251 ps on the sequencer's trim target, with 437
  endpoints failing (run by hand in build/flow, `make flow`, first trial).
- Cause: single-cycle arithmetic. The checker counted the misses of a word and added them to its
  saturating count in one `ck1g` cycle. The sequencer took cal_search's codes through the offset, the
  node, the window checks and the trim sums into its next step in the cycle of `done`, and computed
  three times the inner span into the trim target in one cycle. The flow's adder map also built the
  sums as chains of full-adder cells.
- Fix: the checker registers each word's miss count (a tree of bytes) before adding it. The sequencer
  registers cal_search's result and everything derived from it and acts one cycle after `done`, and its
  trim decision, trim targets and load-window checks read registered sums and levels after three cycles
  in S_SETTLE. The flow maps adders through the prefix carry network (`ADDER_MAP_FILE` empty). The
  logic bench passes every case as before, with calibrations a few cycles longer.

### d2g reached its pins 190 ps after the ck2g rise
- Symptom: at the slow corner the d2g outputs arrived up to 192 ps after R (the ck2g rise at the port),
  against R + 140 ps in the serialiser's window, and the setup slack of the d2g outputs was -62 ps.
- Cause: the clock tree synthesis built two levels of buffers on `ck2g` (75 ps), the flow buffered every
  output port (27 to 42 ps), the library's only reset flop is slow, and synthesis merged the flops of
  pre slot j and post slot j + 2, which carry the same symbol, so one flop drove two pins through a weak
  inverter and a buffer.
- Fix: `ck2g` gets no tree. A pre-CTS step (flow/pre_cts.tcl) hangs the d2g launch flops in four groups
  on a BUFx12f among them (28 to 30 ps) and the other 2 GHz flops on a BUFx24, outputs are left
  unbuffered, each d2g line has its own kept flop without reset, forced by `rstb` in the gate at its
  pin, and the Q flop is not used. The latest line now reaches its pin 135.7 ps after R, inside the
  window, but the setup slack with the 10 ps uncertainty is still -5.7 ps (attempts record
  flow-d2g-window, release run of commit ba36d9e).

### A comparator stuck during a trim search ended in READY
- Symptom: a comparator stuck at 1 from the first trial of TRIM_INNER's search gave READY, cause none,
  inner code +16 and RLM 0.78, with only the inner-rail bit set (design review R30).
- Cause: the trims' plain searches were never checked, and nothing checked RLM after the trims.
- Fix: every trim step measures its pads with both swaps and checks them as LEVELS does, so a stuck
  comparator ends in FAIL(comparator); after both trims the four levels are measured again, and RLM
  below 0.95 ends in FAIL(levels) unless compression beyond trim is flagged (then READY with STATUS
  `rlm_low`, as R14 keeps it). Cases `stuck_<0|1>_<state>` for the four searches.

### A `ckcal_half` write counted an unsettled decision
- Symptom: with one vote, raising `ckcal_half` from 4 to 8 on the edge that stepped the ladder counted a
  decision taken 1 ns after a 128-code step (R31).
- Cause: the `ckcal` counter compared against the live register, so `ckcal` rose again without being
  marked as a rise, and the settling check was skipped.
- Fix: writes to `nvote` and `ckcal_half` are refused with the error bit while `ckcal` runs. Every logic
  case now also fails when a counted decision had its ladder code standing less than 7 ns.

### The trims lowered RLM
- Symptom: before trim the worst RLM over corners and seeds was 0.9926, after trim 0.9744 (ff_hot),
  0.9819, 0.9878 and 0.9881 (release run of ba36d9e). With the old logic on the committed curves, 25 of 80
  replayed calibrations lost more than 0.005 of RLM to trim, and at tt without mismatch (1, 1) was
  picked over (0, 0), 0.9983 to 0.9893 (R24).
- Cause: the comparator's offset moves with common mode where its input pairs hand over, so the swapped
  searches read the low inner pads up to 2 mV high, and single plain searches scattered the measured
  spans by about half a code. A second cause lay in the driver bench: its levels were read before a
  0.3 ns tail had settled (see Impedance of 55.97 ohm at ss_cold).
- Fix: the trims' gains and each pad pair's offset slope are measured at trim codes -16 and +16, each
  neutral level is corrected by slope times half its offset, each code is the error over the gain, and
  a trim stays at 0 unless its error reaches 1 code (inner) or 3 codes (outer). In the replays none of
  80 calibrations lost RLM. The driver bench at ss_cold (by hand on commit bae48ec, schematic, five seeds,
  the offset curve then still on the ladder's stand-in) kept every seed at the neutral trim, RLM after
  less RLM before -0.0001 at worst.

### The pull-up code two to five codes low on fine offset curves
- Symptom: on a fine offset curve through the input pairs' hand-over the pull-up search ended three
  codes below the replica's crossing at ss_cold, seed mc4 (R4).
- Cause: the slope of attempt 4 (Attempts, r4-found-code), taken between the initial and the found code,
  misses the curvature of the hand-over.
- Fix: node A is measured again at the code whose node sits at target + o/2, where the search's decisions
  are taken, and the pull-down search is compared against node A as the comparator sees it with swap 0,
  so both nodes share one common mode at the crossing and the offset cancels. The multiplications and
  the division run one bit a cycle (rtl/cal_arith.sv). The same driver run found every pull-up code at the
  replica's crossing (39, mc4 included) and every pull-down code within one (38 against 39 for mc3).

### Yosys read a negative cast as a cast to a negative size
- Symptom: `read_verilog -sv` stopped with "Static cast with zero or negative size" on `-26'(x)`.
- Cause: it reads the minus as part of the cast's size.
- Fix: `-(26'(x))`.

## Comparator and selector

Runs are schematic (ngspice 45, ASAP7 BSIM-CMG), by hand, in build/comparator/.

### Mismatch shifts lost on devices with a comment
- Symptom: with a seed, devices that carried an inline `;` comment ran without their threshold shift.
- Cause: `pam4tx.mismatch` appended `delvtrand=` to the end of the line, inside the comment.
- Fix: the shift goes before the comment, with a test.

### Wrong decisions on 1 mV from the kick of the input pairs
- Symptom: at 0.10 V of common mode and typical, +1 mV came out as outp = 0. During the decision the
  negative input stood 12 mV above the positive one.
- Cause: the tails switching on pull charge through the input devices' gates. Behind 5 kOhm (the
  ladder's stand-in) the kick moved the input far more than behind the selector and the pad, so the
  common-mode kick became a differential one.
- Fix: 30 fF on each side of the core's input, behind the swap switches. The inputs then hold their
  charge through the decision and both sides move alike. With the first sizes the difference between
  the two sides 60 ps after the edge was 0.12-0.26 mV at 0.10 V and below 0.1 mV at 0.35 V
  (typical), and the comparator bench decides 1 mV right at 0.10 and 0.62 V.

### The transient stopped with "timestep too small" where the latch regenerates
- Symptom: with a maximum step of 10 ps or more, runs stopped with "timestep too small" on the input,
  the clock or the bench inverter's input node, at the clock edge or during regeneration. Which run
  stopped changed with the corner and the input. Bounding the step only around the clock edges
  (breakpoints every 5-10 ps, or a driven dummy node) did not help, and breakpoints every 5 ps made
  ngspice take 1 ps steps throughout the windows.
- Cause: not found. Turning off the kit's gate-current model (igcmod = 0, in a copy) let a 10 ps run
  through, so the gate current is part of it; gear integration and other tolerances did not help.
- Fix: the benches run with a maximum step of 5 ps and drive ckcal from an edge behind the logic
  inverter's output resistance, which avoids the stiff input node of a bench inverter. With the first
  sizes, trip points at typical agreed within 0.03 mV between 4 ps and 10 ps steps.

### ngspice crawled while the d nodes precharged
- Symptom: a run of three comparators for two cycles took 4.7 minutes, of which almost all went into
  0.25 ns of the reset half (3900 time points).
- Cause: the default current tolerance of 1 pA, as in the serialiser: the precharge devices settle at
  Vds = 0.
- Fix: abstol = 1e-10 and vntol = 1e-5, as the timing bench uses. The same 0.25 ns took 50 points.

### The d nodes still short of vdd 0.7 ns into the reset half
- Symptom: with 20 fF on each d node and one-fin precharge devices, the d nodes were 60 mV below vdd
  0.7 ns after the falling edge.
- Fix: eight-fin precharge devices on the d nodes and six-fin reset devices on the e nodes.

### Frozen .noise gave volts
- Symptom: the first noise figure was 1.6 to 3.6 V rms.
- Cause: the input-referred density was integrated to 1 THz; above the input network's corner the noise
  made inside the preamplifier is referred back through that network's roll-off and rises as f^2. The
  1 H inductors that hold the d and e nodes also shorted them near 1 MHz.
- Fix: the density is taken over 10 MHz to 1 / (2 pi T), the band the integration passes, and the
  inductors are 1 MH.

### Input-referred noise of 1.4 mV at 0.10 V of common mode
- Symptom: 1.82, 0.79 and 1.29 mV rms at 0.10, 0.36 and 0.62 V of common mode with 20 fF on the d and
  e nodes (typical).
- Cause: short integration (0.10-0.29 ns), and at low common mode a weak path from the e nodes to the
  d nodes.
- Fix: 50 fF on the d nodes and 40 fF on the e nodes, six-fin cross devices from the e to the d nodes,
  and a two-fin n tail. Typical: 0.77, 0.45 and 0.70 mV.

### The SR latch drew 37 uA with the clock stopped
- Symptom: the idle supply current from an operating point was 36.9 uA at typical.
- Cause: the operating point put the SR latch at its metastable balance, where both NOR gates and the
  output inverters conduct. A nodeset did not move it.
- Fix: the idle current is measured in a transient that starts from a held decision: 5.2 nA.

### The selector's output floated in mission mode
- Symptom: in the CI run of 2026-12-20 every bench at ss_cold that carried the calibration path on
  the pads stopped at its operating point ("singular matrix" at the comparator's input devices).
- Cause: with every select low, cin was tied to nothing but the off devices of the four gates; at
  -20 C and the slow corner their leakage left the node without a DC path.
- Fix: a park stack on the select-bar lines pulls cin to vss while nothing is selected.

### No operating point of the comparator's decks at ss_cold
- Symptom: after the park stack, the CI run of 2026-12-21 still stopped at ss_cold in the offset
  search of the second mismatch seed ("Transient op failed, timestep too small", every stepping
  failed, "singular matrix" at the SR latch's q node), and the comparator bench's first trip-point
  deck stopped the same way by hand. Going straight to gmin stepping (noopiter) did not help.
- Cause: the latches (double-tail and SR) give the operating point a metastable balance to fall
  into; at -20 C and 0.665 V Newton found no way out of it.
- Fix: the comparator's decks solve no operating point: they start from zero (uic) with the
  supplies ramped in 50 ps and the SR latch's initial state given, as the serialiser's decks do. The
  first clock edge moved from 0.3 ns to 2.5 ns, so the reference input (5 kOhm into about 35 fF)
  settles before the first decision. The comparator bench at ss_cold then ran through: no wrong
  decision, offset span 0.86 mV, noise 0.81 mV rms (by hand, 2026-12-21).

### The pull-up code two to three codes low at ss_cold with mismatch
- Symptom: the `driver` bench at ss_cold (by hand, 2026-12-21, comparator input pairs at m=4) found
  zpu 36 where the replica crosses its target at 39 for seed mc4, and 37 against 39 for mc1 and mc3;
  mc4's largest output impedance was 55.19 ohm, over the 55 ohm limit.
- Cause: the offset of the complementary input stage moves with common mode where the n and p pairs
  hand over, which is where replica node A sits (about vdd/2): mc4's offset went from +7.6 mV at
  0.23 V to -34.8 mV at 0.36 V. The two swapped searches end half an offset above and below the node,
  so they leave an error of about o s / 2 (Calibration path, comparator convention): about 6 mV, or
  three pull-up codes at node A.
- Fix: input pairs at m=8 (offset and slope 1/sqrt(2) of m=4) with the d and e nodes' capacitors
  doubled to 100 and 80 fF, which keeps the integration time and so the noise (m=8 with the old
  capacitors: 2.05 mV rms at tt; with the new: 1.49 mV). mc4 at ss_cold then found zpu 37 and
  reached 52.37 ohm at most (by hand, one seed). The remaining error of two codes is the same
  mechanism; a replica node away from the pairs' hand-over would remove it.

## Reference ladder and replica

Runs are schematic (ngspice 45, ASAP7 BSIM-CMG), by hand, in build/calref/.

### The ladder's taps not at rest at ss_cold with the junctions
- Symptom: every bench that reads the ladder's taps failed at ss_cold with "taps moved 4.52 uV in the
  last 175 ps".
- Cause: the junction capacitance slows the ladder's power-up, and it had not settled within 6 ns.
- Fix: the taps' transient runs 9 ns; the drift is then 0.04 uV at ss_cold and 0.01 uV at ss_hot.

### Ladder decks of the comparator started from zero
- Symptom: with the supplies ramped from zero, `vref` was 2.5 mV off at the first decision and needed
  8 ns to settle.
- Cause: `.ic` with `uic` did not hold the ladder's nodes, because the BSIM-CMG (OSDI) charges start
  from zero.
- Fix: the decks start from an operating point with the settled nodes held by `.ic`, first clock edge at
  0.5 ns.

### No operating point of a comparator deck with its ladder
- Symptom: the operating point failed with three ladders in one deck, and under every kind of stepping
  (about ten minutes) with seed mc4's threshold shifts on the ladder.
- Cause: nodes between off devices in the ladder's decoders.
- Fix: one ladder a deck, 1 TOhm from every node to ground, and no seed shifts on the ladder in these
  decks. A 1 GOhm shunt also converged but pulled the taps 0.5 mV low.

### Noise decks with the ladder
- Symptom: gmin stepping took 85 to 108 CPU-s a deck.
- Fix: operating-point hints from the deck with the ladder's stand-in, about 12 CPU-s a deck.

### A time condition in a decision deck's stop moved the noise's integration points
- Symptom: with the ladder's one-decision decks ended by `stop when time > 0.5n when ...`, every
  decision and offset matched the full decks, but at ss_cold the noise's integration times moved by 18
  to 38 fs and sigma at 0.10 V from 0.820662 to 0.820641 mV.
- Cause: ngspice 45 turns a `stop when time` condition into a breakpoint of the transient, so a time
  point is forced at 0.5 ns and every step after it moves.
- Fix: the stop is gated on `ckcal` above vdd/2; the records are then identical to the full ones up to
  the stop (by hand, ss_cold and ff_hot, 2026-12-22).

### Operating points took hundreds of Newton iterations
- Symptom: one operating point of the ladder took 11 s (about 250 iterations) and one of the
  replica 0.47 s, so the replica's 128 points took 60 s. A lone NMOS pulling a resistor did not
  converge in 2000 plain Newton iterations, and a nodeset from the solved neighbouring code did not
  help.
- Cause: with the kit's OSDI model the plain Newton iteration does not converge from zero, and every
  point then goes through dynamic gmin stepping; "singular matrix" at the devices' internal drain and
  thermal nodes shows on the way.
- Fix: the replica's points skip the plain iteration and step the sources first (`noopiter
  gminsteps=0`, about 65 iterations a point), with gmin stepping as the fallback for a sweep that
  fails: 9-10 CPU-s for both curves at typical.

### No operating point of the ladder at ss_cold
- Symptom: source stepping failed, and gmin stepping had not finished after 300 s.
- Fix: the ladder is brought to rest by a 6 ns transient from zero (supplies ramped in 1 ns, gear, steps
  up to 50 ps), and its taps are read at the end; the call fails if a tap still moves by more than 2 uV
  over the last 0.2 ns. At typical the taps agree with the operating point within 0.8 uV. A ramp of
  100 ps stopped with "timestep too small" at ff_cold, 66 ps into the run.

### The ladder's taps rang by 25 uV near vdd
- Symptom: in the transient to rest at ss_cold, taps near code 1008 alternated by 25 uV between time
  points, while every other point agreed within 1.3 uV.
- Cause: trapezoidal integration on the stiff nodes near the top of the string.
- Fix: gear integration in the transients of the ladder.

### The replica as a stepped transient read 10 mV off
- Symptom: stepping the pull-up code every 40 ps and reading node A at the end of each step gave up
  to 10 mV more than the operating points.
- Cause: the legs' resistors (up to 712 kOhm with 0.3 fF on their node) settle with time constants of
  100-250 ps, so a code needs about 1 ns to settle to a few microvolts.
- Fix: the curves come from operating points, one a code.

### Code steps of the ladder's settling bench stopped at 20 ps steps
- Symptom: with a maximum step of 20 ps the settling transient stopped with "timestep too small" at
  the first comparator decision (trapezoidal) or at the first code change (gear), with "singular
  matrix" at a column switch's internal drain node; the stand-in comparator had the same stops.
- Fix: a maximum step of 5 ps with gear, as in the comparator's benches.

### The reduced ladder's off row switches as one copy missed vref's leakage shift
- Symptom: a first reduced ladder, with the other 31 row switches as one copy (`m=31`) tied to the
  mean voltage of their buses, put `vref` -32 to +27 uV from its tap at ff_hot where the whole ladder
  has -74 to +53 uV (operating points at the eight offset codes). Two copies, for the rows below and
  above the tap, each at its rows' mean voltage, did no better (-13 to +10 uV).
- Cause: the off row switches see bus voltages across the whole supply, and their leakage is
  exponential in them (the PMOS near `vdd`, the NMOS near `vss`), so no mean voltage gives the sum.
- Fix: the 31 off row switches one by one, each tied to its own row's tap in the selected column;
  `vref` then matches the whole ladder within 0.3 uV at every code.

### The first ladder settled too slowly for the comparator's input capacitance
- Symptom: with one-fin column switches, two-fin row switches and 10 ohm units, vref's source
  resistance was 14.4 kOhm at mid-scale and 16.2 kOhm at code 768 (typical); a full-scale step took
  5.6 ns to 0.25 LSB behind the stand-in comparator, before the comparator's 30 fF input capacitors
  were known.
- Cause: near mid-scale both devices of a one-fin transmission gate have only 0.35 V of overdrive.
- Fix: two-fin column switches, four-fin row switches and 5 ohm units: 7.2 kOhm at mid-scale and
  8.1 kOhm at code 768, for 137 uA of string current at typical.

### The first decision after a large ladder step was taken before the ladder settled
- Symptom (crossed corners, a copy of the ladder bench with the next code set 5 ns after the
  decision, at x_ss_hot_slowrc_lowrext, which for the ladder is ss_hot): at the next decision vref was
  11.86 LSB off after 1023 to 511, 9.80 LSB after 0 to 1023, 6.08 LSB after 906 to 256 and 0.46 LSB
  after the one-code carry 511 to 512, against at most 0.096 LSB in the ladder bench, which sets the
  code 1 ns after the decision.
- Cause: the logic samples the decision on the `ck1g` edge that takes `ckcal` low and sets the next
  code one `ck1g` cycle later, 5 ns after the `ckcal` rise, which leaves 3 ns at `ckcal_half` = 4. The
  ladder's slowest steps take 4.1 to 6.2 ns to settle to 0.25 LSB. The model's plant answers from the
  ladder's DC taps, so no calibration on the model saw it.
- Fix: `cal_search` counts a decision only when the ladder code has stood for 7 `ck1g` cycles at its
  `ckcal` rise. At `ckcal_half` = 4 this drops the first decision after every code change, so the first
  counted one comes 11 ns after the step. Every change waits, the one-code carry included. The model's
  plant now settles its ladder with one time constant (0.81 ns, 6.2 ns to 0.25 LSB for a step of 512
  codes), and the logic bench fails a case that counts a decision taken with vref more than 0.25 LSB
  from its tap. These runs are on the model (RTL in Icarus). On the old logic that check failed every
  calibration case it was run on (`nominal_tt` counted 550 such votes, 8 of them answered otherwise
  than the settled tap would have, and `nvote15_fast_ckcal` 1283 and 128). The new case
  `ladder_settling` (single votes, no noise, pad P's -3 level 3.2 codes above tap 256) ended with the
  outer trim 2 codes from ideal on the old logic with the check lifted on a copy, and within one code
  on the new logic. The wait costs about 20 % more `ckcal` cycles, not the 14 % first estimated,
  because the small steps at the end of each search wait as well. The tt calibration of the lane bench
  on the model rose from 5246 to 6227 cycles (42.1 to 49.9 us), and over 40 noise seeds on the same
  curves from 5224 to 6220 on average. The found codes scattered as before, 48 of the 160 off ideal
  against 54.

## Junction areas, local loads and whole fins

The schematics were first simulated without junction areas, with no load on the stack nodes and with
trim segments below one fin. The failures below were met when these were put right (Conventions).

### The serialiser slowed down with the junctions
- Symptom: at ss_hot the 2:1 stage's least margin fell from 47.7 to 22.4 ps (group-0 retime), the clkbuf
  edge grew to 15.6 ps, the ser21 clock-to-q spread to 5.2 ps and the `ck2g` edge to 26.6 ps (timing and
  block benches by hand, schematic).
- Cause: a drain junction costs about a gate's capacitance a fin, and each stack node gained 0.15 fF.
  The self-load of every stage about doubled, and the path CK0 to `ck2g` to `selb` to x grew from 77 to
  102 ps.
- Fix: clkbuf, clkdiv and ser21 resized (the select legs' PMOS at 4 fins, the `ck2g` buffer 10/9 then
  64/54). Least margin 44.1 ps at ss_hot, 51.4 at ss_cold, 65.6 at tt; clkbuf edge 14.0 ps; ser21
  clock-to-q spread 0.97 ps (timing bench by hand, schematic).

### The mux4 delay search window missed late edges
- Symptom: the mux4 block bench reported a wrong slot order and a 62 ps data-dependent delay at ss_hot.
- Cause: the clock-to-y delay reached 78 ps with the junctions, beyond the 15 to 77.5 ps the benches
  searched, so edges were given to the wrong phase.
- Fix: both the timing and mux4 benches search 25 to 87.5 ps after the clock edge (35.6 ps at ff_cold,
  the fastest).

### The stream wire counted twice in the lane
- Symptom: each main stream carried 16 fF of wire in the lane and 8 fF in the driver bench and the model's
  step, and the wire-load study doubled 16 to 32 fF.
- Cause: both the serialiser's netlister and the driver's netlister wrote the wire.
- Fix: the driver's netlister owns it. In the lane's clock mode, which has no driver, each stream carries
  the wire once and a stated stand-in of the pre-driver inputs (Floorplan and wire loads).

### Gate-capacitance stand-ins against `cap_scale`
- Symptom: the measured pre-driver and trim inputs on a main stream are 13.7 fF at ss_cold and 18.7 fF
  at ff_hot, while `cap_scale` is 1.15 at the ss corners and 0.85 at ff.
- Cause: gate capacitance follows the device models, not the passives' spread.
- Fix: the stand-ins are stated unscaled, at the largest corner's figure (Conventions).

### Trim segments below one fin
- Symptom: the netlister gave the trim segments `mult` of 2, 1, 1/2, 1/4 and 1/8 units, so the 1/8
  segment's bit-3 leg had 0.25 fin and its gating devices 0.125 fin, which can't be drawn.
- Cause: `mult` carried the segment's weight and scaled every device.
- Fix: sst_trim takes its `weight`. Its devices get `max(1, nint(k weight))` fins, k being the fins at one
  unit, and each resistor is the leg's resistance over the weight less the mean on-resistance of its
  devices. `mult` counts whole identical segments. Trim reach and first step at ss_cold and tt moved by
  less than 0.01 % of a level step (driver block bench by hand, schematic).

### Impedance of 55.97 ohm at ss_cold from an unsettled level
- Symptom: the driver bench at ss_cold (by hand, junction areas in, five seeds) printed `zout_max_ohm`
  55.97, against 53.48 before the junctions. The pads' DC levels still moved 0.13 mV in the last tenth of
  a 0.35 ns hold after a data change.
- Cause: a tail with a time constant of about 0.3 ns after each data change, about 0.45 mV left at
  0.35 ns. The impedance comes from the difference of two holds 20 mV apart in termination, and 0.3 mV of
  error in that difference is about 3 ohm. The levels of the calibration's plant carried the same error.
  The tail is estimated to be the smallest legs' inner nodes (0.35 to 0.7 MOhm against about 0.3 fF).
- Fix: a state that changes the data, a code or a trim is held three times before it is read. With holds
  of 1.0 and 1.5 ns instead, seed mc1 read 50.39 to 51.17 and 50.39 to 51.08 ohm. With the fix the
  bench's mc1 and mc2 read 50.39 to 51.06 and 50.45 to 51.01 ohm, and mc1's calibration kept the neutral
  trim (RLM 0.9976 before and 0.9975 after) where it had taken outer trim 1.

### The mux4's data-dependent delay with the junctions
- Symptom: with junction areas and 0.15 fF on its stack nodes, the mux4's data-dependent delay at ss_hot
  was 13.7 ps (main) and 11.7 ps (pre and post) against 1.7 ps in the width budget. The delay after a
  single bit was about 10 ps shorter than after a run, and rise against fall differed by 9.5 ps (block
  bench by hand, schematic). Wider stacks gave 4.5 ps at 2.5 times the fins.
- Cause: in the 3-stacks the clock device next to m is on for 125 ps against a 62.5 ps window, so the
  inner nodes of two branches with their junctions sat on m, and m reached only about 80 % of its swing
  within its window. Taking the inner nodes' capacitance out in a copy halved the spread.
- Fix: each mux4 makes its four windows from its quarter phases (NAND2 for the PMOS side, NOR2 for the
  NMOS side), each branch is a 2-stack with the window device at m, and a 1-fin reset holds each inner
  node outside its window (without it the node remembered the branch's previous bit, 3.3 ps). Result
  0.57 / 0.50 ps at ss_hot, 0.07 / 0.30 at tt, edges 11.8 ps at ss_hot, 15 % more mux4 power (block
  bench by hand, schematic).

### The link budget's start-up line closed the eye by 465 mV
- Symptom: `make link-budget` against the lanes of the CI run of commit b6eee53 gave a start-up line of
  464.74, 298.72 and 474.28 mV at tt and a negative budget eye; against the lanes of the release run of
  commit ba36d9e it had been 1 to 4 mV.
- Cause: the model with the lane's start-up history found its stream's delay on the whole waveform.
  The lane's pads now show three symbols at +3 and then -3 while the supplies come up, and through the
  channel that history resembled the stream's known start (idle symbols, then eight at +3 and eight at
  -3) better than the stream itself: the delay search locked 34 UI early, and the eye was measured on
  the wrong symbols.
- Fix: with a history, the model finds the stream's delay on the stream's own record and measures the
  eye of the whole waveform at that delay (model/eye.py, `LinkModel.pattern_eye`). A test puts a copy of
  the stream's start at 4/3 of its levels before the stream; it failed before the fix. At tt the
  start-up line is then 3.7, 0.7 and 3.6 mV.

### Every row before and after

The rows of the sign-off before the junction work (the release run of commit ba36d9e, `signoff run
--release` by hand) and after it (the CI run of commit 8485213 by hand on a clean clone, `.ci/run`),
schematic or model as each row is, worst over the corners and seeds where the row binds. A row whose
figure moved by more than a tenth of its margin has a sentence below.

| row (limit) | before | after |
|---|---|---|
| `return_loss` (>= 8 dB) | 11.67 (ss_cold) | 11.25 (ss_cold) |
| `eye_height` (>= 20 mV at ss) | 53.31 (ss_hot); ss_cold 56.27 | 51.72 (ss_cold); ss_hot 53.10 |
| `eye_width` (>= 0.25 UI at ss) | 0.345 (ss_hot); ss_cold 0.347 | 0.346 (ss_cold); ss_hot 0.369 |
| `energy` (<= 0.5 pJ/bit at tt) | 0.3530 | 0.4002 |
| `model_agreement` (<= 20 %) | 5.77 (ff_hot) | 4.40 (ss_cold) |
| `swing` (>= 0.40 Vppd at ss) | 0.612 (ss_cold) | 0.617 (ss_hot) |
| `rlm_after_trim` (>= 0.95) | 0.9744 (ff_hot) | 0.9926 (ff_cold) |
| `rlm_before_trim` (stretch) | 0.9926 (ff_cold) | 0.9926 (ff_cold) |
| `zout_low` (>= 45 ohm) | 47.46 (ss_hot) | 49.14 (ff_hot) |
| `zout_high` (<= 55 ohm) | 53.48 (ss_cold) | 51.05 (ss_cold) |
| `post_range` / `post_step` (>= 7 / <= 1 dB) | 8.80 / 0.83 | 8.925 / 0.828 |
| `pre_range` / `pre_step` (>= 3 / <= 1 dB) | 3.79 / 0.47 | 3.826 / 0.469 |
| `trim_range` (>= 8 %) | 10.20 (ff_cold) | 10.20 (ff_cold) |
| `ser21_margin` (>= 40 ps) | 47.7 (ss_hot) | 44.0 (ss_hot) |
| `slot_order` (1) | 1 | 1 |
| mux4 delay spread in the timing bench (width budget 1.7 ps) | 2.2 (ff_hot) | 0.8 (ss_hot) |
| `trim_never_worsens` (>= -0.005, new) | not printed; RLM fell to 0.9744 after trim at ff_hot | -0.0001 |
| `found_code_error` (<= 1 code, new) | 2 (mc4 at ss_cold, 37 against 39) | 1 |
| lane CPU seconds a bit | 1.37 to 1.51 | 1.00 to 1.16 |

- Return loss fell by 0.42 dB at ss_cold: the drains' junctions put about 93 fF beside the pad at 1 GHz
  where there were 50 fF (driver bench, pad-node capacitance).
- The eye at ss_cold fell by 4.55 mV (3.6 mV is a tenth of its margin). The model's lane-condition eye,
  built from the driver's step with no timing error, fell by 3.68 mV at the same corner (57.67 to
  53.99 mV), so most of the loss is in the driver's step response with the junctions.
- The eye width at ss_hot grew by 0.024 UI, most of it the mux4's data-dependent delay, 13.7 ps with
  the junctions on the old design and 0.57 ps with the windowed one (block bench).
- Energy rose by 0.047 pJ/bit at tt: 0.0314 in the pre-drivers and trim front ends (0.0982 to 0.1296),
  the rest in the muxes, the serialiser and the output stage, all from the junctions' charge.
- RLM after trim rose from 0.9744 to 0.9926, and both impedance ends moved toward 50 ohm (47.46 to
  49.14 and 53.48 to 51.05). The trims now stay neutral where the levels need none, the found codes lie
  at the replica's crossing or one code from it, and the driver bench reads levels that have settled.
- The 2:1 stage lost 3.7 ps of its least margin at ss_hot (0.77 ps is a tenth of its margin), after
  clkbuf, clkdiv and ser21 were resized for the junctions. Without the resizing it was 22.4 ps.
- The lane's CPU time a bit fell, but the two runs were made under different loads; by hand on one
  machine the change cost 2 % (Attempts, lane-cpu-per-bit).

### Supply terminals of the trim front end paired as shared diffusions
- Symptom: in sst_trim the sources of NA7 and NA8 on `vdd_front` carried half of a shared diffusion
  (918 nm^2 and 68 nm) and so did NI0p and NI1p, while the conventions write every supply terminal as
  an own diffusion.
- Cause: `pam4tx.junction` knew only `vdd`, `vss`, `0` and `gnd` as supplies, so the front end's own
  supply, like the stand-ins' `vddb` and `vdd_bench`, was paired as a signal net. The rule check read
  whether the four figures were there, not their values.
- Fix: `vdd_front`, `vddb` and `vdd_bench` are supply nets, the four sources have their own diffusions
  (NA7 and NA8 1836 nm^2 and 190 nm, NI0p 918 nm^2 and 95 nm, NI1p 2754 nm^2 and 285 nm), and the rule
  check compares each device's figures with the pairing. Each of these PMOS sources is tied to its
  body, `vdd_front`, so its junction has no bias and carries no charge; no bench was run for this
  change alone.

## Lane energy

### The lane's energy held the cable's common-mode charge
- Symptom: at tt the output stage took 0.2318 pJ/bit in the lane, where the tt driver into 100 ohm
  differential takes about 0.155. Over the energy window (2.96 to 10.90 ns at tt) the pads' common mode
  sat at 167.9 to 179.0 mV, about vdd/4, where a running link has vdd/2 (lane bench at tt by hand on
  2026-12-23, commit 2cb66a9, schematic).
- Cause: the far end's centre node floated and the lane started from zero, so the cable's common mode
  was charged through the pads. Until the common-mode wave returned from the open centre, one round
  trip of about 11.2 ns and so after the window, each pad saw the cable's 50 ohm to ground, and the output
  stage drew about vdd^2/200 more.
- Fix: the receiver's termination supply holds the centre node at vdd/2 through 5 ohm and is up in the
  operating point (Conventions, supplies). At tt the output stage takes 0.1604 pJ/bit and the lane
  0.3291 in all (0.4004 before), the pads' common mode stays within 337.5 to 349.0 mV with a drift of
  0.45 mV over the window, and the smallest eye is 58.66 mV (58.19 before). At ss_hot the lane takes
  0.2825 pJ/bit (0.3474 before) with an eye of 53.33 mV (53.05), and the pads' common mode stays within
  322.4 to 340.2 mV (159.8 to 176.8 before) (lane bench by hand on 2026-12-23, commit 60859a8 against
  2cb66a9, schematic).

## Level trim on transistors and the pad node

### The trim left ff_cold's outer compression in place
- Symptom: the driver bench at ff_cold (by hand, commit 7e39bd7, schematic, the release's RTL) printed
  `trim_shortfall` 0.0063 against its 0.005. Four seeds kept trim (0, 0) at RLM 0.9926 where (0, +2)
  measured 0.9988 to 0.9989, and seed `mc5` took inner code -1 (RLM 0.9946), 0.0042 short.
- Cause: the outer span is 1.73 outer codes short of three inner spans, inside the sequencer's
  three-code outer hold, and the outer error scatters by 0.33 to 0.50 code (design review, R32 and R37).
- Fix: none in the driver. The sequencer's outer measurement and holds were reworked (Level trim, below), and
  the row stays as it is.

### The pad-node capacitance at ff_hot
- Symptom: the driver bench gave 163.7 fF beside the pad at 1 GHz at ff_hot against 92.9 to 100.4 fF at
  the other corners (release run of commit 5e88bc3), above the driver's share of 115 fF (design review,
  R34).
- Cause: ff_hot's calibration lands on impedance code 16 (binary 010000), which turns off the legs of
  bits 0 to 3 in every unit. Each off leg's drain node floats, and the pad sees its junctions and local
  net through the leg's resistor, nearly in full at 1 GHz. The same code at tt gives 169.9 fF, and code
  15 at ff_hot 107.8 fF. Taking those nodes' capacitance out leaves 82.8 fF at ff_hot (`--ac-split`, by
  hand, commit 7e39bd7).
- Fix: none to the circuit. At 8 GHz, where return loss is set, the figure is 101.2 fF at code 16 and
  81.4 to 103.5 fF over codes 12 to 24 at ff_hot, within the 115 fF (Blocks of the data path, pad).

## Level trim

### The outer hold left a real compression in place
- Symptom: in the CI run of commit 88957fc and again of 04968fb the driver runs ended at trim codes
  (0, 0) but one. At ff_cold the outer span is 1.73 outer codes short of three inner spans (RLM 0.9926,
  +2 gives 0.9988), and seed mc5 there moved the inner code to -1.
- Cause: the outer code came from LEVELS' levels, whose outer pads were measured once, and its scatter
  with the pads' slope correction (0.33 to 0.9 code rms) had set a three-code hold. The inner code was
  then set from what the hold kept, 4.6 eighths at mc5, and noise of 4.5 eighths more moved it.
- Fix: LEVELS repeats its pads (inner 16, outer 2) in cross pairs that read each pad at one common
  mode, the outer code is held only within one code, and the inner code waits for the outer rail
  (attempts record trim-never-worsens).

### A state's time-out met by the last state's count
- Symptom: once LEVELS measured its inner pads 16 times, every calibration on the model ended in
  FAIL(time-out) as TRIM_OUTER began.
- Cause: the state's cycle count restarts one `ck1g` cycle after a change of state, and on that cycle
  LEVELS' count (about 7850) was compared with TRIM_OUTER's time-out (7168 then).
- Fix: that cycle is not compared.

### The slope correction turned a small bias into a large one
- Symptom: with LEVELS' pads repeated, the outer code on the model was computed 1.2 codes low on the
  curves of mc3 and mc4 at ss_cold and 0.6 low on mc4 at ss_hot, where without any correction it read
  within 0.2 code.
- Cause: the offset's slope came from the pads moved by the trims +-12 mV, so it was taken around the
  two searches' common modes rather than between them. Across the bend of the input pairs' hand-over
  (0.374 V at ss_cold mc4) it was -0.064 where the chord is -0.028, and a pad read 0.39 mV high was
  corrected to 0.51 mV low.
- Fix: the cross pairs of LEVELS leave the slope only the part of the offset they cannot reach.

## CI time

### CI past its 60 minutes after the trim's rework
- Symptom: the CI of commit 58458e3 (clean clone, empty HOME, 2026-12-23) took 92 min 21 s, against 62
  min 18 s for commit 04968fb; every row passed (`SIGNOFF PASS`, 41 of 41).
- Cause: the flow took 10216 CPU-s against 4719. The sequencer's LEVELS' repeats (with the cross
  pairs, REPEATS, the per-pad cross codes and moves) grew the logic from 16520 to 20040 cells, and the
  detailed route's first two iterations grew from 20 and 24.5 to 36 and 39 CPU-min. The flow is the
  18th job of the sign-off and started 28 minutes into the rows, so it ended them, and the planted
  faults (the logic bench, 817 CPU-s) came after. The driver runs (1733 to 2024 CPU-s against 1092 to
  1256) and the lane (1.21 to 1.51 CPU-s a bit against 0.74 to 0.85) cost more too; their causes were
  not isolated (the LSB condition takes 93 CPU-s at tt, a calibration about 15 s).
- Fix: none yet. Cell padding and the global router's layer capacity saved 0 and about 15 % of the
  detailed route (attempts record ci-time, 8 and 9), and a sequencer with its pad pairs' slopes kept
  once and its working registers without reset saved 5 % of the flow (attempt 11, 9659 CPU-s); the logic harness and the plant's cache save about
  a quarter of a calibration in the logic bench. The item stays on signoff/pending (`ci-time`) for
  the work that halves CI's CPU.


### The lane's operating point after the far end was held
- Symptom: the lane took 1.21 to 1.51 CPU-s a bit in the CI of commit 58458e3, against 0.74 to 0.85 in
  the release run of commit 5e88bc3, with the same 7274 time points at ss_hot.
- Cause: mostly the machine's load (one deck took a fifth more CPU at a load of 10 on the 8 cores than
  at 2, with the same iterations). The deck's own part is its operating point. With the termination
  supply holding the far end's centre at vdd/2 and the IP's supplies at 0, gmin stepping took 1250 to
  1700 Newton iterations (25 to 42 CPU-s) instead of 25; the transient's time points and iterations did
  not change.
- Fix: the lane deck goes straight to source stepping (`.option noopiter gminsteps=0`), 88 to 94
  iterations at every corner and code setting tried, with the same eyes and level means. The plain
  Newton solve first was not kept because it still meets "singular matrix" at some ff_cold codes. The
  deck logs its time points and iterations after the run (Attempts, lane-cpu-per-bit).
