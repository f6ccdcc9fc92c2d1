# Serialiser: design failures (clkbuf, clkdiv, ser21, mux4, their wiring, the timing bench)

Each entry: symptom, cause, fix. Runs are schematic (ngspice 45, ASAP7 BSIM-CMG), by hand.

## 1. Latch parity of the da and db paths
- Symptom (on paper, before any run): with C2MOS latches only, da passes two latches (capture master,
  select leg) and db three (capture master, re-time master, select leg), so at the select node da
  arrived true and db inverted.
- Cause: every C2MOS stage inverts; the two paths differ by one latch by construction (R1).
- Fix: the db capture master is a transmission-gate latch (2 devices, non-inverting; its input is a
  driven d2g line, so no charge sharing at opening). Both paths now invert twice; q = slot as sent.

## 2. No operating point for the whole serialiser
- Symptom: `ngspice` on the serialiser bench: gmin stepping, true gmin stepping and source stepping
  all fail, node voltages NaN, "Transient op failed, timestep too small" (60 s lost per attempt).
  `.option rshunt=1e12` did not help. A single ser21 found its point only by source stepping.
- Cause: the TSPC flops, C2MOS latches and the transmission-gate latch have dynamic nodes whose DC
  value is set only by leakage; with ~1100 such devices the DC problem is ill-posed.
- Fix: benches start without an operating point (`tran ... uic`) with the supplies ramped from 0 in
  50 ps; rstb holds the divider while the clocks run, so the state is known before the first word.

## 3. ngspice ten times slower than the device count predicts
- Symptom: 300 ps of the serialiser took 186 s; `rusage` showed ~25 Newton iterations a point and
  ~20 % of points rejected, against 3 iterations a point for the clock blocks alone.
- Cause: the default current tolerance abstol = 1 pA is below the numerical noise of ~1100 ASAP7
  devices, many sitting at Vds = 0; found by bisection (a bench with one ser21 and 48 idle d2g
  drivers was as slow; the same without the idle drivers was fast; abstol fixed both).
- Fix: `.option abstol=1e-10 vntol=1e-5` in every serialiser bench: 3 iterations a point, the full
  timing bench at tt in ~2.7 minutes. 100 pA is far below every current the benches time (uA-mA).

## 4. Slot order read as wrong at ss_hot while the outputs were right
- Symptom: `mux4_slot_order_ok = 0` and `mux4_delay_spread_ps = 61.5` at ss_hot, the margins fine.
- Cause: the measurement took the mux4 delay as the time since the latest quarter-phase edge. At
  ss_hot clock-to-y is ~61 ps, one UI less 1.5 ps, so some delays wrapped to ~1 ps, the median
  landed wrong and the samples were taken one UI off.
- Fix: `pam4tx.timing.delays_after(..., least=15 ps)`: the delay is sought in [15, 77.5) ps (four
  gates cannot be faster than 15 ps). A test holds a 61/64 ps case.

## 5. Run 1 of the timing bench placed R 5-11 ps late
- Symptom: "the ck2g edges of the main run are not where run 1 put them" at ss_hot (and in the
  fault copy at tt); the check allowed 10 ps.
- Cause: run 1 (clkbuf + clkdiv with lumped loads standing for the ser21 and mux4 gates) carried
  more load on ck2g than the real gates.
- Fix: smaller lumped loads, a 25 ps check (the logic's launch spread held is +-100 ps), and the
  bench prints the launch offset it really got (`d2g_launch_after_r_ps`).

## 6. mux4 data-dependent delay above 0.05 UI
- Symptom (block bench, tt): first sizing (last stage 28/25 fins) gave 25 ps output edges and a
  clock-to-y spread of 4.2 ps (main) and 5.6 ps (pre/post), falling delay 2-4 ps longer than rising.
  A first correction (o1 3P/5N) overshot: rise 8 ps slower than fall, spread 9 ps.
- Cause: slow output edges (ISI into the next UI) and unequal rise/fall paths through the PMOS
  3-stack and the inverter chain.
- Fix: PMOS stacks 4 fins against NMOS 3, o1 5/5, o2 17/14 and y 60/44 fins times `drive`: with
  the final clkbuf, spread 1.6 ps (main) and 2.2 ps (pre/post) at tt. At ss_hot it stays above
  0.05 UI (3.1 ps): see "Open" below.

## 7. Select node of groups 2-3 lost ~110 mV while holding
- Symptom (ser21 block bench, tt and ff_hot alike): x of group 2 moved 110 mV from its rail in the
  ~100 ps in which both select legs are off; the other dynamic nodes moved <= 40 mV.
- Cause: not leakage (the same at tt and ff_hot) but charge sharing: the ck2g device sat next to x,
  so the ck2g edge that ends one leg's drive turned on the other leg's ck2g device and joined x to
  that stack's discharged inner node.
- Fix: the sel devices sit next to x, the ck2g devices one node in. x now moves <= 27 mV (tt,
  ss_hot, ff_hot); margins unchanged (68.8 ps at tt).

## 8. clkbuf edge 20 ps at ss_hot
- Symptom: clkbuf block bench: 12.8 ps at tt but 19.9 ps (20-80 %) at ss_hot, against 15 ps.
- Cause: the first sizing (20/17 fins) was set at tt; ss_hot is ~1.6x slower than tt on these
  loads (ss_cold is close to tt).
- Fix: 32/27 fins with a 7/6 first stage: 8.9 ps at tt, 13.4 ps at ss_hot.

## Open
- mux4 data-dependent delay at ss_hot (block bench, final sizes): 3.4 ps on a main output and
  4.3 ps on a pre/post output, against 3.1 ps (0.05 UI) in the budget; 1.6 and 2.2 ps at tt.
  Breakdown at ss_hot: branch to branch ~1 ps, preceding bits <= 2.2 ps, rise against fall 0.9
  (main) and 2.0 ps (pre/post). Driving the main stream at 1.25 or pre/post at 0.55 did not help;
  not solved.
