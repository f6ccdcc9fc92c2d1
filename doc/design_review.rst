Design review
=============

The plan was reviewed by readers who had no part in it. Findings R1 to R11 come from
the review of the plan, R12 to R16 from the review of the calibration plan after the first lane, R17 to
R22 from the review of the 25 GBd plan and of the timing budget, R23 to R31 from the review of the landed
16 GBd design, R32 to R36 from the review of the realism and calibration work, R37 to R40 from the
review of the trim-resolution plan, R41 from a check of the shipped driver netlist, and cases 1 to 5 from the second review of the plan. The reviews worked their cases on paper, so the figures
under "failing case" are theirs. The figures under "status" come from the runs named there, which are
schematic (ngspice 45 with the kit's BSIM-CMG models) or model, as marked. "The CI run" is the sign-off
run of CI on a clean clone of commit 2fc1f3c (2026-12-21), which runs the ``lane``, ``model``,
``driver``, ``comparator`` and ``timing`` benches at every corner and the ``logic`` bench once.

A finding is done when its test or run has been made and passes. An open finding waits for the part
that carries its fix, or for its test, and stands on the pending list until that part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 22 18 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - The eight retime samples of a 2 GHz word span 437.5 of 500 ps and all 48 d2g lines change at
       once, so some flop samples within 31 ps of its input edge. Slot order can come out 4 5 6 7 0 1 2 3.
     - symbol errors in every word
     - Capture da and db on ck2g falling and re-time db on the next ck2g rising. Groups 0-1 select on
       ck2g, groups 2-3 on sel23 (ck2g re-timed on CK180).
     - ``timing`` bench at every corner, rows ``ser21_margin`` (at least 40 ps) and ``slot_order``.
       PRBS symbol order in the lane.
     - Done. Least margin 68.8, 54.4, 47.6, 81.8 and 78.2 ps at tt, ss_cold, ss_hot, ff_cold and
       ff_hot, slots in order at all five. The lane sends 127 symbols without error at all five. The
       fault ``ser21_group2_on_ck2g`` gives 33.2 ps at tt.
   * - R2
     - Single-unit FFE steps break the 2:1 MSB:LSB weighting. Post 17 units as 11 MSB and 6 LSB give
       RLM 0.846, and 8 pre units give 2.69 dB.
     - binding rows missed (RLM, FFE)
     - Every unit carries both bits at 2:1 under one tap select. Post 0 to 18 units, pre 0 to 10.
     - Driver DC table at tt for every post and pre code. The locked FFE rows at every corner.
     - Done. DC table at tt: post 0 to 8.93 dB with steps up to 0.83 dB, pre 0 to 3.83 dB with steps
       up to 0.47 dB, inner to outer ratio within 0.17 % of 1/3. The CI run: post 8.74 to 8.93 dB
       with steps up to 0.83 dB, pre 3.77 to 3.83 dB with steps up to 0.47 dB at the five corners;
       RLM after trim at least 0.9881 over corners and seeds.
   * - R3
     - Comparator offset 10 mV, level error 2 mV and a trim range of 5.8 mV. Both swapped searches stop
       at opposite rails, the error stays and compression is flagged.
     - binding row missed (RLM), false compression flag
     - Swapped searches run over the ladder only and give the node and the offset. Code searches use
       plain decisions against the ladder target plus the offset.
     - Cocotb cases with comparator offsets of 30 mV of both signs and level errors of 2 mV. RLM over
       the mismatch seeds.
     - Done. Logic bench (CI run): offsets of +-30 and +-65 mV end in READY with RLM 0.9982 to 0.9985
       on the model. RLM after trim over five seeds at every corner at least 0.9881 (CI run). The
       searches' residual error where the offset moves with common mode is a known limit
       (Calibration path, limitations).
   * - R4
     - The model had no curves of node against code, level against trim, ladder or comparator offset,
       so rows could be met with codes that no logic found.
     - false pass
     - The ``driver`` and ``lane`` benches measure the curves in the same run, build the model, run the
       RTL calibration on it in Icarus and apply the codes it finds.
     - Found codes printed beside every figure, and the found code within one code of the code where
       the transistor replica crosses its target.
     - Done. The CI run of commit 8485213 prints the found codes beside every figure; project row
       ``found_code_error``: every pull-up and pull-down code of the 25 seed runs within one code of the
       replica's crossing (mc4 at ss_cold 39 against 39, where the CI run of 2fc1f3c found 37). The
       logic measures the offset at the searches' own common mode (Design failures, logic; attempts
       record r4-found-code).
   * - R5
     - Pull-down calibrated against the calibrated pull-up doubles the code error. At ss_hot with rext
       1.01 the impedance stack reaches 13 % (56.5 ohm).
     - binding row missed (impedance)
     - The pull-down is searched against the measured node A, with two replicas, 6-bit legs and the
       nearer code at each search end. Stack 8.5 %.
     - Cocotb cases with the replica curves of the extreme corners. ``zout_low`` and ``zout_high`` at
       every level, side and corner.
     - Done. Logic bench: nominal calibration on the curves of all five corners ends in READY
       (CI run). ``zout_low`` and ``zout_high`` over every level, side, corner and seed: 47.46 to
       53.05 ohm (CI run).
   * - R6
     - A 1e-12 eye with 1 mV rms noise loses about 14 mV against the noiseless transient, a 23 % error
       at a 60 mV eye with no real disagreement.
     - false fail (model agreement)
     - The model's lane-condition eye (same PRBS7 and codes, no noise, no jitter) is compared. No
       figure when the lane eye is not positive.
     - Pytest of the agreement figure on known eyes. ``model_agreement`` at every corner.
     - Done. Pytest of the agreement figure on known eyes (tests/test_model_eye.py).
       ``model_agreement`` in the CI run: 4.68, 2.17, 1.24, 3.11 and 4.75 % at tt, ss_cold,
       ss_hot, ff_cold and ff_hot.
   * - R7
     - A shorted far end puts every level at vdd/2 and an open one makes the levels linear from 0 to
       vdd. Both reach READY.
     - false pass (READY on a faulty load)
     - LEVELS ends in FAIL(load) when the pad span or midpoint leaves its window (window revised by
       R13 and R14).
     - Cocotb cases with an open and a shorted far end end in FAIL(load) within their time-out.
     - Done. Logic bench (CI run): open far end, far end to ground and P-N short end in FAIL(load)
       in LEVELS within their time-outs.
   * - R8
     - The eye budget (80 mV less 48 mV of ISI less 12 mV) closed at the 20 mV limit.
     - no margin on the binding eye row
     - Budget in mV with residual ISI at most 0.04 of the swing, about 44 mV expected. FFE chosen by the
       model for the largest smallest eye.
     - Lane eye rows at the slow corners. The model's pattern eye at ss_hot at least 30 mV.
     - Done. The CI run: the model chooses pre 1 / post 15 at every corner; its pattern eye at ss_hot
       is 54.15 mV (model). The lane at that setting and the found codes: smallest eye 58.63, 55.84
       and 53.48 mV at tt, ss_cold and ss_hot (127 symbols, schematic). The link budget at tt and
       ss_hot (Link budget) gives 52.98 and 42.29 mV for the same eyes, its serialiser lines added at
       their peaks.
   * - R9
     - The return-loss capacitance budget was worked at 50 ohm. At 55 ohm and 345 fF the return loss is
       7.62 dB.
     - binding row missed (return loss)
     - Pad-node capacitance at most 130 fF nominal beside the pad, 115 fF for the driver and 15 fF for
       the selector.
     - Pad-node capacitance printed by the driver's bench. ``return_loss`` at the ss corners at the
       calibrated code.
     - Done. The CI run, with the selector's off-state load: pad-node capacitance 50.0 to 93.7 fF at
       1 GHz over the corners; return loss 11.66 dB (ss_cold) and 11.86 dB (ss_hot), at least 11.66
       dB at all five.
   * - R10
     - The level-accuracy items add to 3.9 mV (1.5, 1.4 and 1.0 mV) against 2.9 mV per inner level at
       tt (2.6 mV at ss).
     - binding row missed (RLM)
     - Trim step 0.73 mV, 1024-tap ladder (0.68 mV), nearer code, residual offset at most 0.5 mV.
     - Trim and ladder steps printed by the driver bench. ``rlm_after_trim`` over the seeds.
     - Done. The CI run: trim step 0.671 to 0.813 mV single-ended, ladder step 0.649 to 0.718 mV;
       ``rlm_after_trim`` at least 0.9881 over corners and seeds.
   * - R11
     - LEVELS reads pads at 0.166 to 0.50 V at ss, and a single-type input pair is in subthreshold at
       one end.
     - binding rows missed (RLM, impedance)
     - Input common mode 0.15 to 0.57 V at every corner (widened by R15).
     - Comparator bench: correct decisions on 1 mV at 0.15 and 0.57 V at every corner.
     - Done. ``comparator`` bench in the CI run: no wrong decision on 1 mV at 0.10 and 0.62 V at
       any corner (36 decisions each).
   * - R12
     - The built RLM figure is smallest step over mean step. Levels of -300, -108, 108 and 300 mV give
       0.960 where the RLM formula gives 0.920.
     - false pass (RLM)
     - RLM by the ES formula everywhere (driver bench, model, the logic's targets, documents).
     - Pytest: those levels give 0.920 and [-0.3, -0.14, 0.1, 0.3] gives 0.6, in both orders.
       ``rlm_before_trim`` recomputed.
     - Done. Pytest of ``rlm()`` with both cases in both orders (tests/test_driverdc.py).
       ``rlm_before_trim`` from the ES formula in the CI run: 0.9921 to 0.9984.
   * - R13
     - With an open far end pad P sits at 0 V at level -3, so a swapped search ends at ladder code 0
       and the node measurement fails on a rail first.
     - wrong cause code (FAIL(rail) for a bad load)
     - In LEVELS a pad measurement at a ladder rail or outside 0.15 to 0.85 of vdd ends in FAIL(load).
       FAIL(rail) stays for replica nodes and codes.
     - Cocotb: open far end, far end shorted to ground and P-N short, each with comparator offsets of
       both signs, end in FAIL(load).
     - Done. Logic bench (CI run): the three loads with offsets of +-30 mV end in FAIL(load).
   * - R14
     - Pad-P span at ss_hot is 0.4665 of vdd, and an outer compression of 0.3 level step gives 0.373, a
       FAIL(load) on a part the trims can fix. Compression beyond the trims always fails the load.
     - false fail on good parts, compression case unreachable
     - Load window 0.15 to 0.80 of vdd on the pad-P span. The status bit is set only when the inner code
       rails after the outer one.
     - Cocotb: an outer compression of 0.3 level step ends in READY with RLM at least 0.95 and no bit,
       0.5 level step in READY with the bit.
     - Done. Logic bench (CI run): 0.3 level step ends in READY with RLM 0.9899 and no status bit,
       0.5 level step in READY with the bit set.
   * - R15
     - With 30 mV of offset the ladder input sits at 0.139 or 0.579 V when the pads sit at 0.169 or
       0.549 V, and with 63 mV at 0.106 or 0.612 V.
     - binding rows missed (RLM, impedance)
     - Each input anywhere in 0.10 to 0.62 V with up to 65 mV between them. FAIL(comparator) span at
       least 3 sigma.
     - Comparator bench at every corner: correct decisions on 1 mV at 0.10 and 0.62 V with 65 mV between
       the inputs. Offset against common mode for the model.
     - Done. ``comparator`` bench at every corner in the CI run (no wrong decision); offset against
       common mode measured in every calibration (curves of each bench and seed).
   * - R16
     - The pad's 1 ohm strap lies outside the replica (2.0 % at tt), and code steps at the found codes
       are 1.97 % (ss_cold) and 2.57 % (ff_hot). Stack 8.3 % at ss_cold before replica mismatch.
     - binding row missed (impedance)
     - Replica straps of 60/N_r ohm matching the pad's. Quantisation 1.3 %, replica mismatch and DC
       against small-signal 1.7 %, which sets N_r.
     - ``zout_low`` and ``zout_high`` at every corner and seed with the found codes. Found code printed
       beside the replica's crossing code.
     - Done, with the R4 miss. ``zout_low`` 47.46 ohm and ``zout_high`` 53.05 ohm at worst over
       corners and seeds (CI run); found code printed beside the crossing code.
   * - R17
     - The width budget's ISI share of 0.40 UI can't be met: the model's best FFE over the driver's range
       leaves 0.58 to 0.60 UI of ISI at half the eye's height, and the lane's eye loses 0.62 to 0.64 UI.
     - budget that no design meets
     - ISI takes what the channel and FFE leave, and the other terms are given in ps (architecture,
       section 4 as revised).
     - Link budget at tt and ss_hot against the lane's width, at both rates.
     - Done for 16 GBd. The link budget books ISI as the rest of the width, at most 0.65 UI: 0.630,
       0.638 and 0.630 UI at the model's FFE at tt, ss_cold and ss_hot, with the budget's smallest eye
       width 0.329, 0.316 and 0.324 UI against the lane's 0.349, 0.346 and 0.369 UI (Link budget, by
       hand against the lanes of the CI run of commit b6eee53). The 25 GBd rate waits for its mode.
   * - R18
     - At 25 GBd the retime of ser21 group 0 on CK180 comes 80 ps after CK0 while the path from CK0 to x
       takes 56 to 77 ps, so 2.7 ps remain at ss_hot against 25 ps.
     - 25 GBd mode fails its timing
     - The select path fits within 55 ps at ss_hot, or the divider's and retime flops' phases move, one
       plan for both rates or a static pick by ``rate25``.
     - Timing bench at the 25 GBd period at every corner, ``ser21`` margin at least 25 ps; the 16 GBd
       rows still met.
     - Open. Waits for the 25 GBd mode. Note that the junction areas lengthened that path (CK0 to x 102 ps
       at ss_hot before ser21 and clkdiv were resized).
   * - R19
     - A rate register bit can't change only while ``rstb`` is low: the register port runs on ``ck1g``,
       which ``clkdiv`` holds in reset, and a reset clears the bit.
     - 25 GBd mode can't be selected
     - ``rate25`` is a static input pin, set before ``rstb`` is released and shown read-only in STATUS.
     - Logic bench: reset at each rate with no unknown output; the lane at 25 GBd from reset.
     - Open. Waits for the 25 GBd mode.
   * - R20
     - With d2g launched on the ``ck2g`` rise, the latest routed line reaches its pin 135.7 ps after R
       against R + 140 ps, so no rate select fits in the launch clock.
     - 16 GBd release blocked (``setup_slack_slow``), 25 GBd launch impossible
     - Launch d2g on the ``ck2g`` fall one whole cycle before the capture: F + 60 to F + 400 ps at 16 GBd
       and F + 40 to F + 220 ps at 25 GBd.
     - Timing bench at both ends of each window; the flow's d2g window and slack rows of both modes.
     - Done for 16 GBd: the launch flops take the ``ck2g`` fall, the SDC holds d2g to F + 60 to
       F + 400 ps, and the flow bench by hand gives setup slack 44.9 ps at the slow corner and d2g
       arrivals 73.5 to 194.2 ps after F over both corners; the timing bench keeps at least 50.1 ps at
       the early end and 82.9 ps at the late end at every corner (by hand, 2026-12-22). The layout fault
       ``d2g_output_delay_rising_edge`` (output delays against the rise) fails ``setup_slack_slow``
       (-30.8 ps), and ``d2g_multicycle_setup_only`` (a setup multicycle without its hold) puts the
       latest line 791.2 ps after F and fails ``d2g_window_late``, both by hand. The 25 GBd window waits
       for the 25 GBd mode.
   * - R21
     - The revised width budget didn't add up: 0.65 UI of ISI with skew, duty-cycle distortion,
       data-dependent delay and the cable's start-up tail leave 0.223 UI.
     - budget that no design meets
     - Every fixed term in ps for both rates, 6.25 ps in all; ISI at most 0.65 UI at 16 GBd and 0.59 UI
       at 25 GBd.
     - Model's ISI at its best FFE at ss_cold and ss_hot, both rates; the eye-width rows.
     - Done for 16 GBd. The link budget gives each term fixed in time in ps against its share: 2.60 to
       2.88 ps in all against 6.25 ps at tt, ss_cold and ss_hot, the start-up through the cable's tail the
       largest (up to 1.08 ps), and it adds up against the lane at all three (Link budget). The 25 GBd
       figures wait for its mode.
   * - R22
     - The 25 GBd rows as first written pushed CI past 60 minutes: an ``at`` on the flow's rows reruns
       place and route, and seven more lanes add about 3500 CPU-s.
     - CI over its time
     - One place and route prints both modes' figures, no ``at`` on flow or channel rows, the long
       channel is a make target.
     - CI's printed time on a clean clone.
     - Open. Waits for the 25 GBd mode.
   * - R23
     - No device carries junction areas, and comments claim the cards model no junction capacitance. With
       one per-fin geometry the pad-node capacitance went from 50.2 to 100.6 fF at 1 GHz and the return
       loss at tt from 12.77 to 11.58 dB.
     - every figure optimistic
     - Per-fin junction area and perimeter from the kit's rules on every device, stated once (Conventions).
     - Every row again, with the change recorded (Design failures, before and after).
     - Done. Every FinFET of the blocks, the netlisters and the bench stand-ins carries ``asej adej psej
       pdej``; the pytest ``test_netlist_rules`` reads every block and the driver's netlists. The
       serialiser was resized and the mux4 redesigned to keep their margins. Rows: Design failures,
       before and after.
   * - R24
     - The level trim made RLM worse at four of five corners: worst before trim 0.9926, after 0.9744
       (ff_hot), 0.9819, 0.9878 and 0.9881.
     - trim defeats its purpose
     - Remove the offset's slope or correct it, and keep the neutral code unless the measured error
       exceeds a code and the measurement's uncertainty.
     - Project row ``trim_never_worsens`` (RLM after less RLM before at least -0.005, every corner and
       seed, ``driver`` bench).
     - Done in the logic (trim gains and pad slopes measured, neutral held within 1 and 3 codes) and in
       the driver bench (levels read after the 0.3 ns tail). CI run of commit 8485213: -0.0001 at worst
       over every corner and seed; 30 of 31 calibrations kept the neutral trim, and the one that moved (mc5 at
       ff_cold, inner -1) raised RLM from 0.9926 to 0.9946 (Design failures, before and after).
   * - R25
     - Stack nodes carry no local load: ser21's 15, mux4's 16 and clkdiv's 11 inner nodes, the nodes whose
       charge sharing the comments describe.
     - timing figures optimistic
     - 0.15 fF on every local net.
     - Timing and mux4 benches again: ``ser21`` margin and data-dependent delay.
     - Done. ``test_netlist_rules`` lists any net of a device without a load. mux4's data-dependent
       delay rose to 13.7 ps at ss_hot and was brought to 0.57 ps by local windows (Design failures).
   * - R26
     - The stream wire was in both the serialiser's wiring and the driver's netlister: 16 fF in the lane,
       8 fF in the driver bench and the model's step; the mux4 load given as 45 fF and as 8.4 fF.
     - lane and model disagree by construction
     - One owner for each wire; one stated mux4 load.
     - Lane and model agreement again; wire study.
     - Done. The driver's netlister owns the stream wires (Floorplan and wire loads names each wire's
       owner); the stream loads are measured once (``mux4.py --stream-loads``) and stated once; a
       pytest holds the benches to the stated figure.
   * - R27
     - The 1/8-unit trim segments ran at ``m=0.125``: 0.25 fin on a leg and 0.125 fin on a gating device.
     - can't be drawn as simulated
     - Whole-fin devices and longer resistors; ``mult`` only for whole copies.
     - Trim step and reach at every corner; return loss.
     - Done. sst_trim takes its weight (Design failures); ``test_netlist_rules`` fails on any device
       below one fin, in the driver's netlists too; ``trim_range`` at every corner.
   * - R28
     - An ideal source behind 5 kOhm stood in for the ladder in the comparator's curves, while the
       ladder's resistance at ``vref`` reaches 8 kOhm.
     - plant not as steep as the comparator
     - The ladder itself on ``inn`` at the codes the searches use.
     - Comparator bench and offset curves again.
     - Done in the driver bench and the logic bench's curves: the offset curve is measured on the ladder
       at the codes nearest eight common modes, three of them in the input pairs' hand-over (Comparator
       and selector). The lane and model benches take the same curve on the reduced ladder, which
       matches the whole ladder within 0.1 mV at every corner (Calibration references). The command
       bench's decision cases keep the stand-in, because they place both inputs anywhere in the range.
   * - R29
     - The datasheet's "single-ended" level step (217.9 mV at tt) is the differential one, and the
       doubled-wire eyes were 54.55 and 52.06 mV in one table and 54.11 and 52.40 mV in the text.
     - wrong figures published
     - Labels, and one run for each figure.
     - Datasheet generated from one run.
     - Done. The label is ``level step, differential``; the tables and text of the datasheet come from
       one CI run.
   * - R30
     - A comparator stuck at 1 from the first trial of TRIM_INNER's search ended in READY, cause none,
       inner code +16, RLM 0.78.
     - bad part reported good
     - Check the trim searches' results as the levels are checked, and measure the levels again after
       trim, failing below RLM 0.95.
     - Cocotb cases of a comparator stuck at 0 and at 1 in each search.
     - Done. Cases ``stuck_0_*`` and ``stuck_1_*`` for ZCAL_PU, ZCAL_PD, TRIM_OUTER and TRIM_INNER end in
       FAIL(comparator) within their time-out; FAIL(levels) below RLM 0.95 (logic bench).
   * - R31
     - With one vote, ``ckcal_half`` raised from 4 to 8 on the edge that steps the ladder let a decision
       1 ns after a 128-code step count.
     - unsettled decision counted
     - Refuse the write while calibrating, or latch it at the start of a ``ckcal`` period.
     - Cocotb case of that write: no vote counted before the settling time.
     - Done. The write is refused while ``ckcal`` runs; case ``ckcal_half_write``, and every case fails
       on a counted decision less than 7 ns after a ladder step.
   * - R32
     - The level trim never moved on transistors: 22 of 23 driver runs and every lane ended at (0, 0). At
       ff_cold the outer span is 1.73 outer codes short of three inner spans (RLM 0.9926, +2 gives
       0.9988) under the three-code outer hold; seed mc5 moved the inner code to -1 (RLM 0.9946).
     - the trim leaves a real compression in place
     - LEVELS' pad measurements repeated (inner pads 16 times, outer pads twice), each repeat after a
       pad's first a cross pair that decides both swaps at one common mode; outer code held at 0 only
       within one code; inner code only at the outer rail (Logic, levels and trims).
     - Driver bench at every corner and seed (``trim_shortfall``, ``trim_never_worsens``); the LSB
       resistor condition at tt in the driver bench, at ss_hot and ff_cold by ``make driver-lsb``.
     - Done (CI of commit 58458e3, driver bench, schematic): ff_cold outer +1, +1, +2, +2, +2, inner 0
       at every seed, RLM 0.9926 to 0.9968 at least; ``trim_shortfall`` 0.0003 to 0.0040 over the five
       corners (0.005 allowed), ``trim_never_worsens`` -0.0010 at worst (tt ``mc4``, outer +1). LSB
       condition at tt: codes 0/+6 and 0/-6, RLM 0.9753 to 0.9975 and 0.9783 to 0.9948; at ss_hot and
       ff_cold by ``make driver-lsb`` by hand: +5/-5 and +7/-5, RLM 0.9973 or more. RLM after trim is
       0.9957 or more at every corner and seed, so the aim of 0.995 is met.
   * - R33
     - The training trace showed the binary search of an older RTL; the datasheet's features gave 0.35
       pJ/bit against 0.4003 in its own run; the logic layout plot was 211 kB.
     - wrong figures published
     - Every plot from one sign-off run, its title naming the run: the benches draw their plots into
       their run folders, ``make run-plots SIGNOFF_RUN=... RUN_NAME=...`` copies them and draws the
       trace and the layout from the same run.
     - ``make run-plots`` on the CI run the README names.
     - Done: every plot of doc/plots from the CI of commit 58458e3 (``make run-plots``), the training
       trace by the current RTL (9211 decisions), the features' energy that run's (0.3291 pJ/bit at tt),
       the layout plot 156 kB. No check reads the titles; three of them were looked at in the PNGs.
   * - R34
     - 163.7 fF beside the pad at ff_hot against 92.9 to 100.4 fF at the other corners.
     - unexplained figure above its share
     - Split the capacitance by device group in the AC deck (``benches/driver.py --ac-split``).
     - Driver bench AC at ff_hot by device group, by hand.
     - Done (explained, not changed). Impedance code 16 turns off the legs of bits 0 to 3 in every unit,
       and each off leg's floating drain node is seen through its resistor at 1 GHz; at 8 GHz, where
       return loss is set, 101.2 fF, within the 115 fF (Blocks of the data path, pad).
   * - R35
     - The conventions read one slice of active a device, the code both sides of every fin;
       ``vdd_front``, ``vddb`` and ``vdd_bench`` were paired as signal nets.
     - junction figures read two ways
     - One reading, the per-fin one (pessimistic: 760 against 284 nm at 8 fins), stated in the
       conventions; the three nets are supplies.
     - ``test_netlist_rules``: a device of 8 fins, a terminal on each named supply, every block's
       figures against the pairing.
     - Done. sst_trim's four front-end supply sources own their diffusions; no bench was run for this
       change alone (each is tied to its body).
   * - R36
     - The lane started from zero with the far end's centre floating, so the energy window held the
       cable's common-mode charge (pads at 0.167 V, about 0.074 pJ/bit at tt).
     - energy of a link that does not run
     - The receiver's termination supply holds the far end's centre at vdd/2 through 5 ohm, up in the
       operating point; the lane prints the pads' common mode, its drift and the level-mean centre.
     - Lane at tt and ss_hot against the run before, by hand (commit 60859a8 against 2cb66a9).
     - Done. At tt the output stage takes 0.1604 pJ/bit (0.2318 before) and the lane 0.3291 (0.4004);
       the pads' common mode 337.5 to 349.0 mV with 0.45 mV drift over the window; energy split in
       Blocks of the data path. The CI of commit 58458e3 gives the same at tt, drift 1.40 mV at most
       (ss_hot).
   * - R37
     - The outer error comes from LEVELS, so repeats in the trim states left its scatter at 0.33 to 0.50
       code; the steepest offset curve adds 0.92 code.
     - outer code held on a real error
     - Repeat LEVELS' measurements; take the offset slope out at its source (the cross pairs, Logic).
     - Python model of the sequencer, 100 noise seeds on each of 25 curves (attempts record
       trim-never-worsens); logic cases on the five corners' curves and the mc4 fine curve, three noise
       seeds each (not the 40 the review proposed); driver bench at ff_cold.
     - Done but for the scatter's limit: computed outer code within 0.16 code of the truth on 23 of the
       25 curves (0.28 and 0.60 low on ss_cold mc3 and mc4), scatter 0.18 to 0.32 code;
       ``trim_ff_cold_fine_offset`` passes (outer +1 to +3 every seed); driver bench ff_cold as R32.
   * - R38
     - A held outer error hands a third of itself to the inner search; mc5's inner move.
     - inner code moved where the outer one should
     - Inner code 0 unless the outer code railed, then the nearer code of the rest and the outer code
       again; mc5's bias found (the held outer error, attempts record).
     - Logic cases ``trim_outer_0p96``, ``trim_outer_1p3``, ``trim_outer_17p45``; driver bench mc5 at
       ff_cold.
     - Partly met. Inner code 0 in every seed of 0.96 and 1.3, 17.45 within 0.005 of the best, mc5 at
       ff_cold (0, +2). ``trim_outer_1p3`` misses the shortfall in two of its three seeds (outer 0,
       0.0051 short): a listed miss of the logic bench, on signoff/pending. The rule of three times the
       scatter plus the bias within the one-code hold holds on 19 of 25 curves and misses by 0.01 to
       0.15 code on six (open, pending).
   * - R39
     - LEVELS at nvote 15 and the fastest ``ckcal`` would take about 8720 cycles against 8192.
     - a READY case times out
     - Fixed repeat counts in the REPEATS register, refused while ``ckcal`` runs; time-outs 21504, 5120
       and 2560 ``ckcal`` cycles for LEVELS and the trims.
     - Case ``nvote15_fast_ckcal`` and the ``registers`` case; the bench prints each state's cycles
       against its time-out.
     - Done at 16 GBd: LEVELS 16256 cycles of 21504 at tt (Logic). At 25 GBd not yet run (mode not
       built, pending ``mode-25g``).
   * - R40
     - Three LSB-error driver runs, doubled calibrations and the logic bench add 800 to 1000 CPU-s to a
       CI near its 60 minutes.
     - CI past its time
     - The LSB condition in CI at tt only; ss_hot and ff_cold by ``make driver-lsb`` with recorded
       results and as logic cases on their curves; the best pair predicted from each seed's levels and
       the measured trim steps.
     - CI's printed time.
     - Open. The condition costs 93 CPU-s of the tt driver bench (both signs). The CI of commit 58458e3
       took 92 min 21 s, past the 60 allowed, mostly from the flow of the larger sequencer (10216
       against 4719 CPU-s); on signoff/pending (``ci-time``).
   * - R41
     - The driver netlist ties 15 post and 1 pre unit. FFE codes reach nothing, and FFE off gives
       0.266 Vppd at ss_hot.
     - binding rows missed
     - ffe_decode sets the unit groups' selects.
     - Rows ``shipped_*``.
     - Met at tt, ss_hot, ff_hot in the CI of 8bf4d97 (0.6187 Vppd at ss_hot); cold corners by hand.
   * - case 1
     - No path from replica A, replica B, pad P and pad N to the one comparator, so calibration runs on
       the model only. A selector added late loads both pads.
     - no calibration on transistors, return-loss row at risk
     - A transistor selector from the four nodes, select lines from the sequencer. Its off-state load is
       counted in the pad-node budget (15 fF) and the model takes node voltages through it.
     - The selector's off-state load in ``return_loss``. Node voltages through the selector in the
       model's curves.
     - Done. Selector on transistors; its off-state load (1.80 to 2.38 fF a pad) sits in the
       ``driver`` bench's return-loss deck and in the lane, model and driver decks; the curves read
       every node through it (CI run).
   * - case 2
     - The planned trim segment had one data input, so no trim code could choose what a segment sends.
       A DC bench that sets each level by hand still passes.
     - false pass (trim unusable with data running)
     - Each trim segment takes a static choice of main MSB, main LSB or an inverse, from the running
       main streams (sst_trim).
     - The driver bench applying one fixed trim code across all four levels with data running.
     - Done. ``driver`` bench at tt (CI run): code (8, 8) with data running moves the levels by
       -11.71, -11.77, +11.68 and +11.67 mV against -11.74, -11.79, +11.79 and +11.73 mV at DC. (The
       CI run of commit 4b2a41a printed +8.83 mV for level +1 before a fix of the bench's windows;
       Design failures, driver.)
   * - case 3
     - Both outer-trim targets were the positions of the inner levels, so the outer trim runs to its
       rail and reports compression on a good part.
     - false compression on good parts
     - TRIM_OUTER runs first against V0 = 2 V1 - V2 and V3 = 2 V2 - V1. V0 and V3 are measured again and
       TRIM_INNER searches the one-third points.
     - Cocotb compression cases of R14.
     - Done. Logic bench compression cases of R14 (CI run).
   * - case 4
     - Two units of trim reach 5.8 mV, 5 % of a level step at tt, short of the 8 % planned.
     - binding row missed (RLM on compressed parts)
     - 56 tap units and 4 units of trim. Each segment picks M, L, not M or not L, so inner and outer
       levels move 2 units each (10 %), independently.
     - Row ``trim_range`` (at least 8 %) at every corner, from the ``driver`` bench.
     - Done. ``driver`` bench, first seed (CI run): 10.77, 10.29, 10.90, 10.20 and 11.24 % at tt,
       ss_cold, ss_hot, ff_cold and ff_hot. By hand at tt (driver block bench) the inner levels move
       10.84 % and the outer 10.79 % with the other set unmoved.
   * - case 5
     - The 2:1 stage captures d2g on ck2g falling, 250 ps after launch. An output constraint to the next
       rising edge reports slack where the capture has missed, and the lane launches its own d2g.
     - false pass (wrong symbols from the assembled transmitter)
     - d2g is constrained to the falling ck2g edge with maximum and minimum output delays that include
       the clock tree, setup and hold. The lane launches at the routed extremes.
     - The flow's slack rows with that constraint. The lane at the routed launch extremes.
     - Open. Comes with the flow (later).

The review of the plan also weighed the cost of the benches. A fault reruns its row at every corner, so
the project's faults aim at short benches and never at a lane row.
