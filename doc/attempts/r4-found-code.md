# r4-found-code: found pull-up code against the replica's crossing at ss_cold

R4 asks that the code the logic finds on the model lie within one code of the code at which the
transistor replica crosses its target. In the CI run of 14ef006 the driver bench's seed mc4 at ss_cold
found zpu 37 against a crossing at 39 (zpd 38 against 38), with the output impedance at 48.52 to
52.37 ohm. The cause is the error of about o s / 2 that the two swapped searches leave where the
comparator's offset o moves with common mode at slope s (Calibration path, comparator convention).

## Attempts

| # | what was tried | ss_cold mc4: zpu found / crossing | result |
|---|---|---|---|
| 1 | after the first search the offset is measured again at the code found and the search runs once more | (stand-in replicas: 53 against 51 became 51) | recorded in the failure note "Impedance codes two steps off when the offset moves with common mode" |
| 2 | comparator input pairs m=2 to m=4 (half the offset and half its slope) | 36 / 39, 55.19 ohm at most | recorded in the failure note "The pull-up code two to three codes low at ss_cold with mismatch" (its symptom) |
| 3 | input pairs m=8, d and e capacitors doubled to 100 and 80 fF | 37 / 39, 52.37 ohm at most | the fix of the same note; the pending row |
| 4 | the logic estimates the slope from the two measurements of the node it already makes and corrects the searches' offset with it (below) | 38 / 39 (zpd 37 / 38), 53.49 ohm at most | within one code; proposed, not adopted |

## Attempt 4

### The slope at ss_cold, mc4

The comparator's offset was measured on a fine common-mode grid with the driver bench's own search
(comparator_common.offset_curve of git HEAD 14ef006, the cells listed and ordered as the driver bench
lists them, because the seed's draws run over the whole cells text). Run by hand, schematic, folder
build/attempts/r4/fine_head2 (script build/attempts/r4/offset_fine.py), bracket 0.25 mV:

| common mode (V) | 0.10 | 0.20 | 0.23 | 0.26 | 0.28 | 0.30 | 0.31 | 0.32 | 0.33 | 0.34 | 0.35 | 0.36 | 0.38 | 0.40 | 0.49 | 0.62 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset (mV) | -0.34 | +4.38 | +3.67 | +1.51 | -1.14 | -5.56 | -9.13 | -13.38 | -17.60 | -21.29 | -24.43 | -26.82 | -28.57 | -28.87 | -29.29 | -30.32 |

The five points that the driver bench measures (0.10, 0.23, 0.36, 0.49 and 0.62 V) agree with the CI run
within 0.1 mV. The hand-over of the n and p pairs is a step of 30 mV between 0.28 and 0.36 V, centred
near 0.32 V. Its slope there is about -0.42, against -0.235 for the straight line the plant draws from
0.23 to 0.36 V. Replica node A sits at vdd/2 = 0.3325 V, where the offset is about -19 mV, so the
searches read the node about o s / 2 = 4 mV high, or two pull-up codes (1.8 mV a code at node A).

The same calibration (the RTL of HEAD on the plant of the CI run's curves, build/attempts/r4/replay.py)
gives:

| plant's offset curve | zpu found (crossing 39) | zpd found (crossing 38) |
|---|---|---|
| the bench's five points | 37 | 38 |
| the fine curve above | 36 | 36 |
| constant -20 mV (no slope) | 39 | 39 |

With the fine curve the error is three codes, larger than the bench shows, because the plant
interpolates the offset linearly between points 0.13 V apart across a step. A sixth and seventh point
near 0.30 and 0.33 V in the bench's offset curve would make its plant closer to the comparator; that is a
stricter check, not part of this attempt.

### Remedies weighed

- Sizing that moves the hand-over. On the fine curve the weight of the n pair grows e-fold every 19 to
  20 mV of common mode, so scaling one path's gain by k moves the hand-over by about 20 ln k mV. Moving it
  the 70 to 80 mV that would clear nodes A and B (0.33 to 0.35 V) needs a factor of about 50 between the
  two paths, which the noise and the range of 0.10 to 0.62 V do not allow. Not tried.
- Larger input pairs again (m=16). The error scales as o s, so it would halve: about one and a half
  codes on the fine curve. Not tried.
- A search order that cancels the term. Every decision of the comparator between the node and the
  ladder sits half an offset from the node's common mode, and the two swaps put it on opposite sides but
  with the same sign of error: a search with swap = 0 at target + o and one with swap = 1 at target - o
  both end at node = target - s o / 2. No order cancels it without knowing s.
- The logic measuring s. ZCAL already measures node A with both swaps twice, at `zpu_init` and at the
  code the first search found, 13 mV apart at ss_cold. The difference of the two offsets over the
  difference of the two nodes is s. This was tried.

### The change tried

In a copy of rtl/ (build/attempts/r4/rtl_slope), after the second measurement of a node the sequencer:

- computes s = (o2 - o1) / (n2 - n1) in Q8, clamped to +-1.5, and takes s = 0 when the node moved less
  than 8 codes or the offset less than 3 codes between the two measurements (comparator noise moves a
  measured offset by about a code);
- sets the offset of the decision search to o2 + s (target - n2 + o2 / 2), the offset at the common mode
  where those decisions are taken, and that of the plain searches that pick the nearer code to
  o2 + s o2 / 2;
- takes node A at the found pull-up code, the pull-down search's target, as the measured node less
  s o / 2, so that both searches end unbiased.

The pull-down search estimates its own s from node B's two measurements. No decision is added. The
logic gains a 21-by-13-bit signed divider and two multipliers, which the flow (not built) would have to
take.

### Runs and figures

The judged run is the driver bench of HEAD with the calibration on the RTL copy
(build/attempts/r4/driver_slope.py, `--corner ss_cold --seeds mc4`, folder
build/attempts/r4/driver_ss_cold_mc4_slope, by hand, schematic, 471 CPU-s). The transistor curves it
measured are those of the CI run (offsets -0.43, 3.76, -26.74, -29.21, -30.24 mV; crossing 39 and 38).

| figure | CI run of 14ef006 (HEAD RTL) | RTL copy |
|---|---|---|
| zpu found / crossing | 37 / 39 | 38 / 39 |
| zpd found / crossing | 38 / 38 | 37 / 38 |
| trim inner, outer | 0, -1 | 0, 0 |
| output impedance (ohm) | 48.52 to 52.37 | 50.58 to 53.49 |
| RLM before / after trim | 0.9953 / 0.9906 | 0.9953 / 0.9949 |
| swing (Vppd) | 0.6120 | 0.6147 |
| decisions | 4858 | 4884 |

On the fine-curve plant the RTL copy finds zpu 40 and zpd 38 (crossings 39 and 38): one code high, from
the curvature of the step, against three codes low before.

Replayed on the CI run's curves of every corner and seed (25 calibrations, build/attempts/r4/replay_all.sh,
folders build/attempts/r4/replay/all_*), every zpu and zpd of the RTL copy lies within one code of the
crossing. HEAD's RTL misses only the row's own case (ss_cold mc4). The logic bench of HEAD on the RTL copy
(build/attempts/r4/logic_slope.py, folder build/attempts/r4/logic_slope2) passed 32 of 32 cases. A first
version without the 3-code floor on the offset's change failed two of them (`offset_p30mv`,
`offset_p65mv`), because with a constant offset of 30 to 65 mV the noise of the two measurements gave
a slope of a few hundredths and a shift of one to two codes.

Not run: the driver bench at the other seeds and corners (the replays above stand for its calibration
step only), the lane and model benches, the gate-level netlist of the logic, and noise seeds beyond the
bench's own.

### Conclusion

With the slope taken from the two measurements the logic already makes, the found codes at ss_cold mc4
are within one code of the crossing on the bench's plant (38 against 39) and on the fine-curve plant (40
against 39), and every other corner and seed stays within one code. The row would be met by this RTL
change, which is not adopted yet (see the end of this record). The diff:

```diff
--- a/rtl/cal_sequencer.sv
+++ b/rtl/cal_sequencer.sv
@@ -81,6 +81,10 @@
     logic [3:0]  search_sel;
     logic [10:0] target;
     logic signed [11:0] offset;
+    logic signed [11:0] plain_offset;
+    logic signed [11:0] first_offset;
+    logic        [10:0] first_node;
+    logic signed [11:0] slope;
     logic [5:0]  result;
     logic [2:0]  bit_index;
     logic [13:0] error_low;
@@ -107,8 +111,27 @@
     wire meas_rail     = code_a == 10'd0 || code_a == 10'd1023 || code_b == 10'd0 || code_b == 10'd1023;
     wire meas_window   = meas_node < {pad_low, 1'b0} || meas_node > {pad_high, 1'b0};
 
+    // offset slope against common mode, from the measurements of one node at two codes (Q8, clamped
+    // to +-1.5); zero when the node moved less than 8 codes or the offset less than 3 codes between
+    // them, because comparator noise alone moves a measured offset by about a code
+    wire signed [12:0] slope_dn  = $signed({2'b0, meas_node}) - $signed({2'b0, first_node});
+    wire signed [12:0] slope_do  = $signed({meas_offset[11], meas_offset}) - $signed({first_offset[11], first_offset});
+    wire        [12:0] slope_dn_abs = slope_dn[12] ? 13'(-slope_dn) : slope_dn;
+    wire        [12:0] slope_do_abs = slope_do[12] ? 13'(-slope_do) : slope_do;
+    wire signed [21:0] slope_q   = (slope_dn_abs < 13'd16 || slope_do_abs < 13'd6) ? 22'sd0
+                                 : ($signed({slope_do, 8'b0}) / $signed(slope_dn));
+    wire signed [11:0] slope_new = (slope_q > 22'sd384) ? 12'sd384 : (slope_q < -22'sd384) ? -12'sd384 : slope_q[11:0];
+
+    // the searches' decisions sit half an offset from the measured node's common mode: the offset
+    // there is the measured one plus slope times that distance
+    wire signed [13:0] lever_decide = $signed({3'b0, target}) - $signed({3'b0, meas_node}) + (meas_offset >>> 1);
+    wire signed [25:0] shift_decide = (slope_new * lever_decide) >>> 8;
+    wire signed [25:0] shift_plain  = (slope_new * (meas_offset >>> 1)) >>> 8;
+    // a pair measurement of a node reads slope times half the offset high
+    wire signed [23:0] node_bias    = (slope * meas_offset) >>> 9;
+
     // plain search: node = 2k + 1 - offset, in half codes
-    wire signed [13:0] plain_node  = $signed({3'b0, code_a, 1'b1}) - offset;
+    wire signed [13:0] plain_node  = $signed({3'b0, code_a, 1'b1}) - plain_offset;
     wire signed [14:0] plain_delta = plain_node - $signed({4'b0, target});
     wire        [13:0] plain_error = plain_delta[14] ? 14'(-plain_delta) : 14'(plain_delta);
 
@@ -219,6 +242,10 @@
             search_sel  <= '0;
             target      <= '0;
             offset      <= '0;
+            plain_offset <= '0;
+            first_offset <= '0;
+            first_node  <= '0;
+            slope       <= '0;
             result      <= '0;
             bit_index   <= '0;
             error_low   <= '0;
@@ -289,6 +316,10 @@
                                 offset_a   <= meas_offset;
                                 node_a     <= meas_node;
                                 offset     <= meas_offset;
+                                plain_offset <= meas_offset;
+                                first_offset <= meas_offset;
+                                first_node <= meas_node;
+                                slope      <= '0;
                                 target     <= zcal_target;
                                 falling    <= 1'b0;
                                 refined    <= 1'b0;
@@ -333,7 +364,9 @@
                                 fail_state <= state;
                                 step       <= S_IDLE;
                             end else begin
-                                offset    <= meas_offset;
+                                offset    <= meas_offset + shift_decide[11:0];
+                                plain_offset <= meas_offset + shift_plain[11:0];
+                                slope     <= slope_new;
                                 if (falling) offset_b <= meas_offset;
                                 else         offset_a <= meas_offset;
                                 refined   <= 1'b1;
@@ -407,12 +440,16 @@
                                 fail_state <= state;
                                 step       <= S_IDLE;
                             end else if (step == S_MEAS_A2) begin
-                                node_a   <= meas_node;
+                                node_a   <= 11'($signed({1'b0, meas_node}) - node_bias);
                                 offset_a <= meas_offset;
                                 step     <= S_MEAS_B;
                             end else begin
                                 offset_b   <= meas_offset;
                                 offset     <= meas_offset;
+                                plain_offset <= meas_offset;
+                                first_offset <= meas_offset;
+                                first_node <= meas_node;
+                                slope      <= '0;
                                 target     <= node_a;
                                 falling    <= 1'b1;
                                 refined    <= 1'b0;
```

If adopted, the logic document (the ZCAL steps) and the Calibration path document (comparator
convention and limitations, which name the replica node's place as the remedy) would change with it.

## Not adopted in this issue

The slope correction of attempt 4 is not in the tree. Its signed divider and two multipliers are one
combinational path between registers at `ck1g` (1 GHz), which no flow has timed yet, and the change ran
on one seed and corner of the driver bench only. It is to be taken up with the logic's place and route,
as a divider over several cycles if the path does not close. Until then the row stays on the pending
list with HEAD's figure (37 against 39, and 36 against 39 on the finer offset curve of this attempt).

## Attempts 5 to 7

Attempts 5 to 7 were made together with the record trim-never-worsens, because the same error of the
offset's slope reaches the pads' levels. They were judged by replaying the RTL calibration on the plant
(`pam4tx.calibrate.run_calibration`, as the driver bench calls it) on the committed curves of the five
corners (no mismatch, crossing codes recorded with the curves), and on the same curves with the offset
curve replaced by the five points of mc4 at ss_cold (the driver bench's plant), by the fine curve of
attempt 4 and by that curve's negative. Per-seed curves of a driver run were not available. Replays are
by hand, model, 2026-12-21, four noise seeds each, run folders under build/logic-helper/replay.
To see more noise seeds, the sequencer was also written as a Python model on the same plant
(build/logic-helper/ana/emu.py, integer arithmetic as the RTL, no ladder settling), 100 noise seeds a
case.

| # | what was tried | both codes within one of the crossing | result |
|---|---|---|---|
| 5 | attempt 4 in the RTL, with the division one bit a cycle (`cal_arith`), for both searches | RTL: 11 of 20 on the fine curve, worst 3 (ss_cold zpd 36 against 39), 20 of 20 without mismatch; Python model: 18 % to 97 % of seeds a case on the mc4 curves | the slope between the initial and the found code misses the curvature of the hand-over |
| 6 | the slope from two measurements centred on the found code (4, 6 or 8 codes each side) | Python model, fine curve: worst 2 to 3 at every spread | the first search's code is several codes off, and the centred slope is taken in the wrong place |
| 7 | pull-up: the offset measured where the decisions sit (the node at target + o/2), a slope only for what is left; pull-down: against node A's swap-0 trip, no offset | RTL: 80 of 80 within one; Python model: 93 % to 100 % a case on the mc4 curves, 100 % on the five-point one | adopted |

### Attempt 7

The decisions of a pull-up search against target + o sit at the common mode target + o/2, and the
offset that matters is the one there. After the first search and the measurement at its code, the
sequencer measures node A once more at the code whose node lies at target + o/2. The code step is the
node's change per code between the first two measurements (a multiplication and a division in
`cal_arith`), or an assumed 8 half codes a code when the two nodes lie closer than 8 ladder codes. The
offset measured there, plus the slope between the last two measurements times what is left between that
node and target + o/2, is the offset of the second search and of its plain searches. The measurement
costs about 90 decisions.

The pull-down search now needs no offset. Its target is node A at the found pull-up code as the
comparator sees it with `swap` = 0 (four plain searches), and node B is searched with `swap` = 0
against that. Where node B equals node A the two meet the ladder at the same common mode under the same
swap, so their offsets are equal and drop out. Node B equals node A when the pull-down's conductance is
1/R_ext, so the pull-down code does not follow an error of the pull-up code either.

| offset curve | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| none (RTL, crossing 27/27, 39/39, 42/40, 15/15, 16/16) | 27/27 x4 | 39/38, 39/39, 38/38, 39/38 | 42/40, 42/40, 41/40, 42/40 | 15/14, 15/15 x3 | 16/16 x4 |
| mc4, five points (RTL) | 28/27, 28/27, 27/27, 28/27 | 39/38 x4 | 42/40, 42/40, 41/40, 42/40 | 15/15 x3, 15/14 | 16/16, 17/16, 16/16, 16/16 |
| mc4, fine (RTL) | 28/27, 28/27, 27/27, 28/26 | 39/39, 39/38, 38/39, 39/38 | 42/40, 43/41, 41/40, 43/40 | 15/15 x3, 15/14 | 16/16, 17/16, 16/16, 16/16 |
| mc4, fine, negated (RTL) | 27/27, 26/27, 27/27, 27/26 | 38/38, 38/39, 38/39, 38/38 | 41/40 x3, 42/40 | 14/15 x3, 15/15 | 16/16 x4 |
| mc4, fine (Python model, share within one) | 0.94 (worst 2) | 0.99 (2) | 1.00 | 1.00 | 1.00 |
| mc4, fine, negated (Python model) | 1.00 | 1.00 | 0.93 (2) | 1.00 | 1.00 |
| the fine curve's step 1.5 times larger and negated (Python model) | 0.99 (2) | 0.01 (2) | 0.00 (3) | 1.00 | 1.00 |

RTL folders: build/logic-helper/replay/final (RTL as committed here) and build/logic-helper/replay/b1
(attempt 5 with the trims of trim-never-worsens attempt 1). The Python model's figures are in
build/logic-helper/zstats.txt. The same replays with the RTL before this change (folder
build/logic-helper/replay/base) put zpu at 35, 34, 35 and 36 against 39 at ss_cold on the fine curve.

Where the offset's step is 1.5 times that of mc4 (45 mV across 80 mV of common mode) the pull-up code
still lands two codes low at the slow corners: the offset at target + o/2 then differs by several
codes from the one measured half a code step away, and one slope does not cover it. No seed of the
driver bench has been seen with such a step.

Not run with this attempt: the driver bench (no per-seed curves of it were at hand), the lane, the
gate-level netlist and the flow.

Attempt 7 is in the logic (Logic, Calibration). The driver bench then ran with it: at ss_cold by hand on
commit bae48ec (five seeds, every pull-up code at the replica's crossing, mc4 39 against 39), and in the
CI run of commit 8485213 at every corner and seed, where every found code lies within one code of the
crossing (project row `found_code_error`, 1 at most).
