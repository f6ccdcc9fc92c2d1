# Logic

The logic is synthesisable SystemVerilog under `rtl/`, one module a file, with `pam4tx_logic` on top. It
serialises the 1 GHz mission word into the 48 d2g lines at 2 GHz with the pre, main and post taps, makes
and checks PRBS7, holds the register block, and runs the bring-up sequencer that calibrates the driver's
impedance and level trim through the one comparator of the calibration path. All calibration work runs on
`ck1g`, and only the last stage of the serialiser runs on `ck2g`.

| module | file | contents |
|---|---|---|
| `pam4tx_logic` | `pam4tx_logic.sv` | top: word path, overrides, registered trim pins and FFE codes |
| `reset_sync` | `reset_sync.sv` | asynchronous reset, released on the second edge of each clock |
| `d2g_serializer` | `d2g_serializer.sv` | word to halves of eight symbols, the three taps, d2g flops |
| `prbs7_gen` | `prbs7_gen.sv` | PRBS7, 32 bits a cycle, optional run-in word |
| `prbs7_check` | `prbs7_check.sv` | self-synchronising PRBS7 checker with an error count |
| `logic_regs` | `logic_regs.sv` | register block, legal-range checks, read-back |
| `trim_decode` | `trim_decode.sv` | trim code to segment choices (generated from the driver's map) |
| `cal_search` | `cal_search.sv` | `ckcal`, majority votes, ladder searches and swapped measurements |
| `cal_sequencer` | `cal_sequencer.sv` | the sequencer, its code searches, trims, load window and time-outs |
| `cal_arith` | `cal_arith.sv` | signed multiply and divide for the sequencer, one bit a cycle |
| `cal_level_check` | `cal_level_check.sv` | RLM >= 0.95 of the levels measured after trim |

## Ports

| port | dir | width | timing | function |
|---|---|---|---|---|
| `ck1g` | in | 1 | | 1 GHz word clock from `clkdiv` |
| `ck2g` | in | 1 | | 2 GHz clock from `clkdiv`; every `ck1g` rise follows a `ck2g` rise |
| `rstb` | in | 1 | async | active low; asserts every flop with a reset at once, releases on the second edge of each clock, and holds d2g at its reset pattern while low |
| `word` | in | 32 | `ck1g` | mission word; symbol k is `word[2k+1:2k]` (MSB `2k+1`), symbol 0 first; PRBS checker input |
| `d2g` | out | 48 | `ck2g` rising | line = tap*16 + slot*2 + bit (tap 0 pre, 1 main, 2 post; bit 1 MSB); pre and post inverted |
| `addr` `wdata` `we` `re` | in | 6, 16, 1, 1 | `ck1g` | register port |
| `rdata` | out | 16 | `ck1g` | the addressed register, registered on the edge that sees `re` |
| `cal_sel` | out | 4 | `ck1g` | one-hot: bit 0 node A, 1 node B, 2 pad P, 3 pad N; all 0 outside calibration |
| `cal_swap` | out | 1 | `ck1g` | comparator input swap |
| `ladder_code` | out | 10 | `ck1g` | reference ladder tap |
| `ckcal` | out | 1 | `ck1g` | comparator clock, `ck1g / (2 ckcal_half)`, low outside calibration |
| `cmp_out` | in | 1 | see below | comparator decision (`outp` of its SR latch) |
| `zpu` `zpd` | out | 6 | `ck1g` | impedance codes of the units and replicas, both sides |
| `trim_selm_p` `trim_sell_p` `trim_pos_p` | out | 6 each | `ck1g` | pad P's trim segments; bit i is segment i, bit 0 the 2-unit segment |
| `trim_selm_n` `trim_sell_n` `trim_pos_n` | out | 6 each | `ck1g` | pad N's; `trim_pos_n` is the inverse of `trim_pos_p` |
| `ffe_pre` `ffe_post` | out | 4, 5 | `ck1g` | FFE units on the pre (0..10) and post (0..18) taps; 0 except in READY |

No complement leaves the logic. The `_b` nets of the selector (`s_b`), comparator (`swap_b`), ladder
(`code_b`), replica and units (`en_pu_b`, `en_pd_b`) and trim segments (`posb`) are made by inverters in the
analog wiring beside each block. `trim_sell` is always the inverse of `trim_selm`, but both are given
because `sst_trim` has both pins. The FFE codes are binary. The driver's ffe_decode turns them into the
tap selects of its unit groups (Blocks of the data path, ffe_decode).

## Data path

In READY the word comes from `word` or from the PRBS generator (CTRL `prbs`). Otherwise the logic sends a
held level: the level under measurement while calibrating, -3 in RESET and FAIL. Gray mapping (CTRL `gray`:
00 -3, 01 -1, 11 +1, 10 +3) is applied to the data words only. The serialiser loads the word into the
`ck2g` domain one `ck2g` cycle after `ck1g` launched it, found by a toggle flop sampled across the two
clocks, and sends the lower half first. It keeps the next half for the pre tap and the last symbol of the
previous half for the post tap, so the taps follow the stream across word boundaries exactly as
`pam4tx.prbs.d2g_cycles` gives them. The flops hold the idle lines (main 00, pre and post 11) in reset.

The generator is PRBS7 (x^7 + x^6 + 1) from all ones, 32 bits a `ck1g` cycle with word bit i = b[32w + i],
restarted each time PRBS is selected. With CTRL `run_in` (the default) one run-in word (eight +3 then
eight -3) precedes it, so d2g carries exactly the lane's reference stream of `pam4tx.prbs.lane_stream`.
The checker predicts every bit as b[n-7] ^ b[n-6] from the bits before it, locks on the first non-zero
word without an error, and counts the bits that differ after that (a single flipped bit counts three). Its
input is `word`, or the generator with CTRL `check_loop`. Each word's miss count is registered before it
is added to the error count, so the error count and the lock lag the word by one `ck1g` cycle.

## Comparator timing

`ckcal` is high for `ckcal_half` `ck1g` cycles and low for as many (4 and 4 by default, 125 MHz). The
comparator decides on the rising edge. The logic samples `cmp_out` on the `ck1g` edge that takes `ckcal`
low, half a period after the decision. The SR latch holds the decision through the reset phase that this
edge starts. One `ck1g` cycle later the vote is counted and the next ladder code, select, swap, held level
and codes are set, which leaves `ckcal_half - 1` cycles (3 ns) before the next decision. That is too
short for the selector and the pads after a change of node or level, and for the reference ladder, which
takes up to 6.2 ns to settle to 0.25 LSB after its slowest step (Crossed corners, refladder, at ss_hot).
Two rules therefore drop decisions without counting them.

A new node, swap or held level discards the first decision after it, so it settles for one whole
`ckcal` cycle. A held level reaches d2g 2.5 `ck1g` cycles after it is set, and the pads later still,
which the discarded decision covers for every legal `ckcal_half`.

A decision counts only when the ladder code has stood for at least 7 `ck1g` cycles at its `ckcal` rise.
Every code change is treated alike, because even the one-code carry 511 to 512 was still 0.46 LSB off
after 3 ns at ss_hot. At the default `ckcal_half` of 4 this drops the first decision after each ladder
step, so the first counted one is taken 11 ns after the step. At `ckcal_half` 2 it drops two (9 ns), and
from `ckcal_half` 8 up it drops none. The rule is fixed in `cal_search` and has no register.

Each decision used is the majority of `nvote` comparator decisions (7 by default), and the vote stops as
soon as (nvote + 1)/2 of them agree.

A write to `ckcal_half` or `nvote` is refused with the error bit while `ckcal` runs (a calibrating state,
or CTRL `ckcal` forced on). A half period changed within a `ckcal` period raised `ckcal` again one
`ck1g` cycle after the ladder stepped, and the decision taken on that rise was counted (R31).

## Calibration

A ladder search is a 10-bit binary search that ends on k, the highest code whose tap lies below the node
(with the offset), so the node lies between taps k and k + 1 and is taken as k + 1/2. The sequencer keeps
levels in half ladder codes to stay exact. A node is measured by two searches, with `swap` = 0 (k_a) and
`swap` = 1 (k_b): node = (k_a + k_b + 1)/2 and offset o = (k_a - k_b)/2. A plain search is the search
with `swap` = 0 alone, and reads the node as k + 1/2 - o. A code search is a 6-bit binary search by
single decisions against the ladder set to target + o, and ends on the nearer of the two codes around the
target, found by plain searches (the lower one on a tie).

The comparator's offset moves with its common mode, by up to 30 mV across the hand-over of its n and p
input pairs near vdd/2 (Calibration path, comparator convention), and the two searches of a measurement
sit at the common modes node + o/2 and node - o/2. A measured node therefore reads high by half the change
of the offset between those two points, about s o / 2 for a slope s, and a decision against target + o
is taken at the common mode target + o/2, where the offset is not the one measured at the node. The
sequencer removes both errors where they reach a code. The pull-up search measures its offset where its
decisions sit, the pull-down search compares node B with node A under one swap at one common mode (R4),
and LEVELS measures the pads in cross pairs whose two searches sit at one common mode, correcting only
what those leave with the offset's slope measured at each pad (R24, R37).

### Impedance codes

ZCAL_PU measures node A at `zpu_init`, searches `zpu` against `zcal_target` with that offset, and
measures node A again at the code found. It then measures node A at the code whose node lies at
target + o/2: the code moves by (target + o/2 - node) over the node's change per code between the two
measurements, or over an assumed 8 half codes a code when the first search ended within 8 ladder codes
of the first node. The offset measured there, plus slope times what is left between that node and
target + o/2, is the offset of the second search and of its plain searches. The slope is the offset's
change over the node's between the last two measurements, clamped to +-1.5. It counts only when the node
moved at least 8 ladder codes and the offset at least 3, because comparator noise alone moves a measured
offset by about a code.

ZCAL_PD takes as its target node A at the found `zpu` as the comparator sees it with `swap` = 0, the mean
of four plain searches, and searches `zpd` with `swap` = 0 and no offset added. When node B equals node A
both meet the ladder at the same common mode with the same swap, so they carry the same offset, which
drops out. Node B is measured with both swaps at the code found, as a check of the comparator and the
rails, before the nearer code is picked. Node B equals node A when the pull-down's conductance is
1/R_ext, so the pull-down code does not depend on the pull-up code (R5). `zpd_init` is only the
pull-down code held until ZCAL_PD.

### Levels and trims

LEVELS measures each inner pad (-1 and +1) 16 times and each outer pad twice, checks every measurement
for the comparator's span, the ladder's rails and the pad window before it is summed, and keeps each
pad's level and offset in 32nds of a code (the sum of its measurements times 16 over their count). The
counts are powers of two in the REPEATS register, fixed for each state and refused while `ckcal` runs,
and no state stops on a measured scatter. The outer error takes the inner span three times over, so the
inner pads are measured the more often.

A pad's first measurement is the usual pair of swapped searches at neutral trim. Each repeat after it is
a cross pair: the swap-0 search runs with the pad's own trim (inner code for the inner pads, outer code
for the outer ones) at +c and the swap-1 search at -c, where c is half the first measurement's offset
in ladder codes, taken as one ladder code a trim code, clamped at 16 and signed so that the swap-0
search's pad moves against the offset. The two searches of a plain pair decide half an offset above and
below the pad, so an offset that changes with common mode reads the pad high by half its change there;
in a cross pair both decide at about the pad's own common mode, and the mean of +c and -c is the neutral
level because the trim moves a pad linearly. P+1, N-1, P+3 and N-3 rise with their trim code. The
cross codes of each pad are summed with its measurements.

TRIM_OUTER then measures both trims' gain and the offset's slope at every pad: the four inner pads at
inner codes -16 and +16 (outer 0), then the four outer pads at outer codes -16 and +16 (inner 0), each
as many times as REPEATS gives (once at reset). A span's change over the 32 codes, summed over the
repeats, is that trim's gain. The pads P+1 and N-1, N+1 and P-1, P+3 and N-3, N+3 and P-3 sit at the
same voltage, so each pair's changes pool into one slope, offset change over level change, which counts
under the pull-up's limits times the repeats. What is left of a pad's spread of common modes is its
offset sum plus its move between the cross codes (its pair's change over 32 codes times the cross
codes' sum over 128 repeats). It comes from the first measurement, the clamp at 16 codes for offsets
beyond about 24 mV, and the trim step's difference from a ladder step (-7 to +25 % over the corners).
Each neutral level is taken less slope times half of it.

The trims move the levels linearly in their codes, so each code follows by division from the error at
neutral trim, E = (V+3 - V-3) - 3 (V+1 - V-1) on the levels of LEVELS, and the gains G_o and G_i (the
change of each trim's own span from code -16 to +16, per repeat):

| step | code | kept at 0 while |
|---|---|---|
| outer | -32 E / G_o | \|code\| < 1 |
| inner, only when the outer code is at its rail | 32 (E + G_o x outer code / 32) / (3 G_i) | never |
| outer again, after an inner code | -32 (E - 3 G_i x inner code / 32) / G_o | \|code\| < 1 |

Each code is rounded to the nearer one and clamped at -16 and +16, where it sets its rail bit. The inner
code stays 0 unless the outer code has reached its rail, because one inner code moves RLM about three
times as far as an outer one (0.013 against 0.0045) and would otherwise take a third of any outer error
that is held. It then takes what the outer rail leaves, and the outer code is set again from the same
levels and both gains. "Compression beyond trim" is set when both codes end at a rail (R14). A gain
that is not positive ends in FAIL with cause levels.

A code of either trim moves a pad by 0.67 to 0.81 mV over the corners, about one ladder step. On the 25
curves of the driver bench's CI run of commit 04968fb the outer code computed from these measurements
scatters by 0.18 to 0.32 code rms, and its mean lies within 0.16 code of the true error on 23 curves and
0.28 and 0.60 code low on ss_cold mc3 and mc4, whose high inner pads carry a 28 mV offset beyond the
cross pairs' reach where the input pairs hand over (Python model of this sequencer on the plant, 100
noise seeds a curve; attempts record trim-never-worsens). Three times the scatter plus the bias is 0.68
to 1.15 codes, so the one-code hold lies below it on six of the 25 curves, by up to 0.15 code.

### Levels after trim

After both trims the four levels are measured once more at the codes found, each pad less its slope times
half its offset, and `cal_level_check` tests RLM >= 0.95 without a divider. With S = V+3 - V-3,
a = V+3 + V-3 - 2 V-1 and b = 2 V+1 - V+3 - V-3, RLM >= 0.95 holds when S > 0, 19 S <= 60 a <= 21 S and
19 S <= 60 b <= 21 S. Below 0.95 the sequence ends in FAIL with cause levels and sets STATUS `rlm_low`.
With compression beyond trim it ends in READY as R14 requires, and `rlm_low` reports the low RLM.

### States and causes

| state | code | work | fails with |
|---|---|---|---|
| RESET | 0 | clears status and codes (`zpu_init`, `zpd_init`, trims 0) for 32 `ck1g` cycles, then starts when CTRL `autostart` is set or a start was written; with CTRL `bypass` it goes straight to READY | |
| ZCAL_PU | 1 | measures node A at `zpu_init`, searches `zpu`, measures node A at the code found and at the code aimed at target + o/2, and searches again | comparator, rail |
| ZCAL_PD | 2 | four plain searches of node A at the found `zpu`, then searches `zpd` against them and measures node B at the code found (R5) | comparator, rail |
| LEVELS | 3 | holds -3, -1, +1, +3 in turn and measures pad P and pad N at each, as often as REPEATS gives (inner pads 16 times, outer pads twice), each repeat after the first a cross pair; differential level = P - N | comparator, load |
| TRIM_OUTER | 4 | measures the inner pads at inner codes -16 and +16 and the outer pads at outer codes -16 and +16, corrects the neutral levels, sets the outer code | comparator, load, levels |
| TRIM_INNER | 5 | with the outer code at its rail, sets the inner code and the outer code again; measures the four levels and checks RLM | comparator, load, levels |
| READY | 6 | selector off, `ckcal` stopped, FFE codes applied, mission or PRBS data | |
| FAIL | 7 | selector off, `ckcal` stopped, -3 held, codes as they were | |

Every calibrating state counts `ckcal` cycles against its own time-out register and fails with cause
time-out when it is reached. The count restarts one `ck1g` cycle after a change of state, and that cycle
is not compared, because LEVELS' count would otherwise meet TRIM_OUTER's time-out on its first cycle. A
start written in any state goes back through RESET.

Each time-out covers its state at `nvote` 15 and `ckcal_half` 2 with at least a quarter to spare, at
the reset repeat counts. Larger repeat counts need larger time-outs, written with them.

| state | time-out at reset (`ckcal` cycles) | cycles at `nvote` 15, `ckcal_half` 2, offset -30 mV: tt, ss_hot, ff_cold | cycles at reset values, tt |
|---|---|---|---|
| ZCAL_PU | 2048 | 1054, 1051, 1035 | 401 |
| ZCAL_PD | 2048 | 965, 973, 961 | 473 |
| LEVELS | 21504 | 16256, 16223, 16215 | 7994 |
| TRIM_OUTER | 5120 | 3603, 3635, 3660 | 1768 |
| TRIM_INNER | 2560 | 1794, 1795, 1810 | 869 |

The tt figures are those of the logic bench's cases `nvote15_fast_ckcal` and `nominal_tt` (RTL, model,
noise seed 1), which print each state's cycles against its time-out; ss_hot and ff_cold were run by
hand the same way. With the outer code at its rail TRIM_INNER adds about 50 `ck1g` cycles of arithmetic.

| cause | code | raised when |
|---|---|---|
| none | 0 | |
| time-out | 1 | a state's `ckcal` count reaches its time-out register |
| rail | 2 | a replica measurement or plain search ends at ladder code 0 or 1023, or `zpu` or `zpd` ends at 0 or 63 |
| comparator | 3 | a measured offset exceeds `span` ladder codes, in any state; checked before the rails, so a stuck comparator (o near 512) reads as comparator |
| load | 4 | a pad measurement ends at a ladder rail or outside `pad_low..pad_high`, or pad P's span V(+3) - V(-3) lies outside `swing_low..swing_high`, or its midpoint outside `mid_low..mid_high` (R7, R13, R14) |
| levels | 5 | the levels measured after trim give RLM below 0.95 without compression beyond trim, or a trim's gain is not positive (R30) |

The window defaults are in ladder codes of vdd/1024: pads 0.15..0.85 vdd (154..870), pad P's span
0.15..0.80 vdd (154..819) and its midpoint vdd/2 +-10 % (461..563). An open far end, a far end at ground
and a P-N short all fall outside them.

### Arithmetic and pipeline

The sequencer registers the end and the decision of each `cal_search` request together with everything
derived from its codes (offset, node, the span, rail and window checks, the plain search's error), and
acts one `ck1g` cycle after `cal_search` ends. The spans and errors of the trims are registered in two
stages, and the scaled error that a trim code divides is registered once more, so the sequencer waits
three `ck1g` cycles (step S_SETTLE) after the last pad of LEVELS, after the pads' correction, before each
code after the first and after the check's last pad. A gain is summed from its four registered span
changes in a step of its own, and the inner code's product is registered before it is taken off the
outer error.

Multiplications and divisions run one at a time in `cal_arith`, one bit a `ck1g` cycle (10 cycles to
multiply by a slope, 11 to divide, quotient truncated and saturated at 1023), from registered operands
into a registered result. ZCAL_PU takes one multiplication and one division to aim, one division for the
slope and one multiplication for the offset. TRIM_OUTER takes four divisions for the slopes, sixteen
multiplications for the levels' correction (each pad's move between its cross codes, then the slope)
and one division for the code. TRIM_INNER takes eight multiplications for the check, and with the outer
code at its rail two divisions and a multiplication more. They add about 400 `ck1g` cycles to a
calibration of about 92 000.

The working registers have no reset: the cross codes, the gain sums and their changes, the pad pairs'
slopes and moves, the results held from one step to the next, the operands of `cal_arith` and its own
remainder, divisor, product and quotient. Each
is written before it is read, and the kit's only reset flop needs a tie cell and two pins more than the
plain one, which the detailed router pays for. A pad pair (pads i and 7 - i, parts p and p + 2 of a span)
shares one slope and one move, so these are kept once a pair.

## Registers

The register map, with every field, reset value and legal range, is in the datasheet (Registers).
The range checks and the read-back are in `logic_regs`. The calibration above sets or changes these:

| register | bits | contents |
|---|---|---|
| STATUS | 12 | `rlm_low`: the levels measured after trim gave RLM below 0.95 |
| CAUSE | 2:0 | 5 levels |
| NVOTE, CKCAL_HALF, REPEATS | | a write while `ckcal` runs is refused and sets `error` |
| REPEATS (0x15) | 2:0, 5:3, 7:6, 9:8 | log2 of the measurements of each inner pad (0..4, reset 4) and each outer pad (0..4, reset 1) in LEVELS, of each inner pad at each inner trim rail (0..2, reset 0) and each outer pad at each outer trim rail (0..2, reset 0); reset value 0x00c |
| TIMEOUT (0x10..0x14) | | reset 2048, 2048, 21504, 5120 and 2560 `ckcal` cycles (States and causes) |
| NODE_A | | the pull-down search's target: node A at the found `zpu` with `swap` = 0, half codes |
| OFFSET_A, OFFSET_B | | offset at node A at the first search's code, at node B at the found `zpd` |
| PAD_LEVEL, PAD_OFFSET | | LEVELS' levels and offsets in 32nds of a code; the levels less slope times half the offset from TRIM_OUTER on |
| OUTER_LEVEL | | the check's measurement of P+3, N+3, N-3 and P-3 at the codes found, each less slope times half its offset, half codes |

## Calibration on the model

`pam4tx.calibrate.run_calibration(curves, workdir, *, seed=1, faults=None, timeout_cycles=None,
registers=None)` builds `rtl/*.sv` and the harness with Icarus into `workdir`, runs one calibration from
reset with `pam4tx.calibrate.SettlingPlant(curves)` (`model.plant.Plant` with a settling ladder) on
`cmp_out`, and returns a dict. `curves` is a `Curves`, its dict
or a JSON path; `faults` holds `Plant` keyword arguments (`load`, `offset_v`, `extra_offset_v`,
`outer_compression`, `level_shift_v`, `stuck`, `rext_open`, `noise`), the ladder's settling time
`ladder_settle_ns` and `stuck_from` (Verification); `seed` seeds the comparator noise;
`registers` (name or address to value) are written before the start. It raises `CalibrationError` when the
simulation does not end in READY or FAIL within `timeout_cycles` `ck1g` cycles (by default the sum of the
state time-outs, with room) or when the logic counts a decision that the harness rejects (Verification),
and `PlantError` on bad curves or an unknown fault.

| key | contents |
|---|---|
| `end_state`, `cause`, `fail_state` | READY or FAIL, the cause name, the state that failed (None in READY) |
| `status` | `compression`, `outer_rail`, `inner_rail`, `register_error`, `rlm_low` |
| `zpu`, `zpd`, `trim_inner`, `trim_outer` | the codes found, read through the register port |
| `pins` | `zpu`, `zpd`, the six trim pin words and the FFE pins, as integers |
| `decisions`, `ckcal_cycles`, `plant_decisions` | votes counted, `ckcal` cycles run, decisions the plant answered |
| `early_decisions_offered`, `early_wrong_decisions_offered` | decisions the plant answered with the ladder more than 0.25 LSB from its tap, and those of them that the settled tap would have answered otherwise (noise aside) |
| `early_wrong_step_codes` | the largest ladder step behind such a wrong early decision |
| `ladder_age_min_ns` | the shortest time a ladder code had stood at the `ckcal` rise of a counted decision |
| `ckcal_cycles_stuck` | `ckcal` cycles with a `stuck_from` comparator stuck |
| `state_cycles` | `ckcal` cycles in each calibrating state |
| `pad_levels_v`, `diff_levels_v` | LEVELS' measurement of each pad (`p-3` .. `n+3`) and P - N at -3, -1, +1, +3, volts on the curves' ladder |
| `outer_levels_v` | the check's measurement of the pads at +-3 after trim |
| `node_a_v` and the `*_half_codes` keys | the same measurements in half codes (LEVELS' pads to a sixteenth of one) |
| `trace` | one row a finished search or decision: decision count, state, codes, node, level, kind, ladder codes and, for a measurement, `node_v` and `offset_v` |
| `cpu_s`, `sim_ns` | simulator CPU time and simulated time of the run |

`pam4tx.calibrate.ideal_codes(plant, target_v, zpu, zpd, trim_outer=None, hold=(1, 0.5))` gives the
codes that a perfect comparator and ladder would choose on the same plant, each search given the codes
found before it, the outer code held at 0 within one code and the inner code set only at the outer rail
as the sequencer sets them, and `diff_levels(plant, zpu, zpd, ti, to)` the plant's differential levels
at any codes. The logic bench judges trims against the best pair of codes, not against these.

## Verification

`benches/logic.py` (the `logic` bench, `make logic-bench`) builds the RTL with Icarus 13 and runs the cases
of `benches/logic/logic_cases.py` in cocotb, each closed around `model.plant.Plant` and checking itself.
The plant answers `cmp_out` 400 ps after each `ckcal` rise and holds it. It answers x when no node is
selected, when a control pin is unknown, for the first decision after a change of node or swap, and
within 1 ns of a change of the level on d2g (which reaches d2g 2.5 `ck1g` cycles after the logic sets
it). The bench fails a case in which the logic counts such a decision. Impedance codes are checked
against `pam4tx.calibrate.ideal_codes`, the codes a perfect comparator and ladder would choose on the
same plant. A trim passes when RLM on the plant at the codes found is within 0.005 of the best pair of
trim codes, found by exhaustive search over all 33 x 33 of them, and the `trim_*` cases judge it so over
the noise seeds 1, 2 and 3.
A plant with `stuck_from` (a calibrating state and a value) answers normally until that state issues the
first request of its search (a decision in ZCAL, a measurement in the trims), and gives the value from
then on.

The plant's ladder settles (`pam4tx.calibrate.SettlingPlant`). After each change of `ladder_code`,
`vref` approaches the new tap from wherever it stood as exp(-t/tau), and every decision is answered from
`vref` at its `ckcal` rise. tau = t_settle / ln(2048) takes a step of 512 codes to 0.25 LSB in t_settle,
by default 6.2 ns (0.81 ns), the slowest step of the ladder bench's copy at ss_hot (Crossed corners,
refladder). The bench also fails a case in which the logic counts a decision taken with `vref` more than
0.25 LSB from its tap, or one whose ladder code had stood less than 7 ns at its `ckcal` rise. One time
constant is a rough fit. It leaves 12.8 LSB after 3 ns for the step
1023 to 511, where the bench copy gave 11.9, and is pessimistic for the other large steps (25.6 LSB
against 9.8 for 0 to 1023). It is optimistic for the one-code carry 511 to 512 (0.03 LSB against 0.46),
whose error comes from the decoder's switching, which is why the logic waits after every code change.

| case | plant | expected |
|---|---|---|
| `reset_unknowns` | | no x or z on any output during reset (clocks stopped) or 64 cycles after it |
| `nominal_<corner>` | `tests/cases/curves_<corner>.json` (a missing file fails) | READY, impedance codes within one of ideal, RLM >= 0.95, no compression or `rlm_low` bit |
| `trim_<corner>` | the same curves, noise seeds 1 to 3 | READY in every seed, trim within 0.005 of the best pair |
| `trim_ff_cold_fine_offset` | ff_cold's curves (outer levels 1.7 codes short) with the steepest offset curve of the attempts record (mc4 at ss_cold, 16 points, `tests/cases/offset_mc4_ss_cold_fine.json`) | the same, outer code +1 to +3 and inner code 0 in every seed |
| `trim_outer_0p96`, `trim_outer_1p3` | tt curves, outer levels compressed until they need 0.96 and 1.3 outer codes | the same, inner code 0 in every seed |
| `trim_outer_17p45` | compressed to 17.45 outer codes, beyond the outer trim's reach | the same, no compression bit |
| `trim_lsb_<plus\|minus>_<corner>` (ss_hot, ff_cold; tt runs on transistors in the driver bench) | the driver bench's LSB resistor condition (LSB sub-leg resistors 2 % high or low, seed `mc1`, `tests/cases/curves_lsb_*.json`) | the same, codes other than (0, 0) and RLM after trim at least 0.99 in every seed |
| `nominal_standin` | resistive stand-in | the same |
| `offset_p30mv`, `offset_m30mv`, `offset_p65mv`, `offset_m65mv` | offset +-30 and +-65 mV, inner levels +-8 mV off (RLM 0.962 to 0.965 untrimmed) | the same (R3) |
| `offset_slope_weak`, `offset_slope_strong` | stand-ins at 0.665 V and 0.78 of the unit strength, at 0.735 V and 1.25; offset from +20 mV at 0.10 V to -25 mV at 0.62 V | the same |
| `ckcal_half_write` | `nvote` 1; `ckcal_half` 8 written on the edge that steps the ladder by 128 codes or more in ZCAL_PU | the write refused, no vote counted less than 7 ns after a ladder step, READY with the codes checked (R31) |
| `nvote15_fast_ckcal` | offset -30 mV, `nvote` 15 and `ckcal_half` 2, the fastest `ckcal` | the same, each state within its time-out |
| `ladder_settling` | no noise, `nvote` 1, an offset (-9.0 mV at tt) that puts pad P's -3 level 3.2 codes above tap 256 | the same, and a decision taken early after the search's step of 256 codes would have been wrong |
| `rext_open` | R_ext open | FAIL(rail) in ZCAL_PU |
| `load_open_*`, `load_ground_*`, `load_short_*` | far end open, at ground, P-N short, offset +-30 mV | FAIL(load) in LEVELS (R7, R13) |
| `comparator_stuck_1`, `comparator_stuck_0` | comparator stuck | FAIL(comparator) in ZCAL_PU within its time-out; a start from FAIL goes through RESET |
| `stuck_<value>_<state>` | comparator stuck at 1 or 0 from the first request of the search of ZCAL_PU, ZCAL_PD, TRIM_OUTER or TRIM_INNER | FAIL(comparator) in that state within its time-out (R30) |
| `levels_timeout` | LEVELS time-out set to 100 | FAIL(time-out) in LEVELS |
| `compression_0p3` | outer levels compressed by 0.3 level step | READY, RLM >= 0.95, no compression bit (R14) |
| `compression_0p5` | by 0.5 level step | READY with the compression bit, both trims at a rail and `rlm_low` (RLM 0.90) (R14) |
| `restart_same_codes` | no comparator noise | a start from READY goes through RESET and ends with the same codes and pins; FFE codes only in READY |
| `serializer_lane_stream` | | mission words of `lane_stream(32, 256)` appear on d2g exactly as `d2g_cycles` |
| `prbs_generator` | | PRBS on d2g equals `lane_stream` (run-in then PRBS7); checker on the generator locked, 0 errors |
| `prbs_checker` | | `pam4tx.prbs.words` on `word`: locked, 0 errors; one flipped bit counts 3 |
| `gray_mapping` | | Gray symbols 00 01 11 10 leave as -3 -1 +1 +3 |
| `registers` | | 22 legal writes read back; 13 refused writes set the error bit and change nothing, and so do legal writes of `nvote`, `ckcal_half` and REPEATS while `ckcal` is forced on |

The bench prints `tests_run`, `failed_tests`, `unknown_output_bits` and one `case_<name>` line each,
with each calibrating state's `ckcal` cycles against its time-out and, for the `trim_*` cases, each
seed's codes, RLM before and after trim and the best pair. A case that fails
on the design as it stands is a listed miss (`LISTED_MISSES` in benches/logic.py, with its reason): it
still runs, is printed as `listed miss` and counted in `listed_misses`, not in `failed_tests`, and
stands on signoff/pending; a listed case that passes is printed as such. Every other failing case fails
the bench. With the corner curves and the LSB condition's curves committed under tests/cases/, 56 of
the 57 cases pass (RTL, run by hand with `python3 benches/logic.py` on commit c16b0fc, 1069 CPU seconds
with the machine loaded by other benches; the two LSB cases at tt were among them and have since been
dropped, so the bench holds 55). `trim_outer_1p3` misses and is the one listed miss:
in seeds 1 and 2 the outer code stays 0, RLM 0.9943 against the best pair's 0.9994 (0.0051 short), and
seed 3 ends at outer +1 (0.9988). With a scatter of about 0.3 code and the one-code hold, a level error
of 1.3 codes keeps the outer code at 0 in 19 of 100 seeds (Python model). The limit that R38 sets,
three times the scatter plus the bias below the hold, is not met here (Levels and trims).

| figure (RTL, model, noise seed 1) | before LEVELS' repeats (commit 2cb66a9) | now |
|---|---|---|
| decisions, `nominal_tt` | 4954 | 9204 |
| `ckcal` cycles, `nominal_tt` (at 125 MHz) | 6179 (49 us) | 11505 (92 us) |
| decisions, `nvote15_fast_ckcal` | 10360 | 19036 |
| `ckcal` cycles, `nvote15_fast_ckcal` (at 250 MHz) | 12841 (51 us) | 23672 (95 us) |
| decisions on the driver bench's 25 curves of the CI run of commit 04968fb | 4943 to 5071 | 9066 to 9416 (1.83 to 1.87 times) |

The trims take these decisions: LEVELS 16 measurements of each inner pad and two of each outer pad
(72), TRIM_OUTER one of each pad at each trim rail (16), TRIM_INNER the eight pads of the check. The
wait for the ladder and the discarded decisions after a change of node, swap or level take about a
fifth of the `ckcal` cycles. In the offset cases the outer code alone corrects the inner levels' 8 mV
(codes 8, -7, -7 and 9, RLM 0.9964 to 0.9979 after trim), and the inner code stays 0.
`doc/plots/training_trace.png` (`make logic-trace`, one calibration of the RTL on the model, noise seed
1, with the committed tt curves or those of a named run, `make logic-trace CURVES=<curves json>
RUN_NAME="<run>"`) shows the codes and the differential levels that the logic measured against the
decision count; the trims' codes swing in LEVELS with the cross pairs. The committed plot is drawn on
the `driver` bench's tt curves of seed `mc1` in the CI of commit 58458e3 (`make run-plots`).

![training trace](plots/training_trace.png)

`tests/faults/logic_offset_swap_sign.patch` is the deliberate fault: it takes the offset with the swap
polarity reversed, so the pull-up search lands about 2o from its target and the cross pairs move their
pads with the offset instead of against it. With it applied 8 cases failed (run by hand on a patched copy
of commit b7fa36e; 10 of the 55 cases in the CI of commit 58458e3, whose sign-off planted it): the four offset cases, `offset_slope_strong`, `nvote15_fast_ckcal`,
`ladder_settling` and `trim_ff_cold_fine_offset`. `trim_outer_1p3`, which misses without the fault,
passes with it.

`make logic-gate` synthesises the RTL with its hierarchy kept and runs the same cases on the netlist in
Icarus. On the netlist from `read_slang` every case passed with the codes and decision counts of the
RTL, in about 750 CPU seconds. That run was made on the sequencer and checker before their pipelining
and has not been repeated since, nor on this sequencer. The harness now also reads `u_search`'s request
registers (`active`, `mode`, `count`, `bit_index`, `discard`, `early`) for `stuck_from` and
`ckcal_half_write`, which a netlist must keep under those names. The netlist from `read_verilog -sv`
gave the same before LEVELS measured the inner pads four times and has not been run since.

`make logic-synth` reads `rtl/*.sv` into Yosys with `read_slang`, runs `synth -top pam4tx_logic` and fails
on an error or any latch; it gives 17067 generic cells. It gave 17457 before the working registers
lost their reset and the pad pairs' slopes were kept once, 2646 more than before LEVELS' repeats, cross
pairs and the inner code at the outer rail (14811), and 5603 before that for the trims' gain, the
slopes and the check after trim (from 9208). Yosys's own `read_verilog -sv` reads the same files
(15412 cells before these repeats, not run since), for a flow without the slang front end. `tests/test_logic_rtl.py` checks `cal_arith` and
`cal_level_check` on known answers in Icarus. `tests/test_trim_map.py` checks the RTL's trim
decode against `circuits/top/driver.tcl` and `pam4tx.driverdc.trim_segments` for all 1089 codes.
`rtl/trim_decode.sv` is written from the driver's map by `make logic-trim-rom`.

## Layout and timing

The logic is placed and routed on ASAP7 by the kit's stock OpenROAD flow (OpenROAD-flow-scripts under
`$FLOW_HOME`, platform asap7, LVT cells) with the project's configuration `flow/config.mk` and
constraints `flow/pam4tx_logic.sdc`. `make flow` runs it into `build/flow/run`, and the `flow` bench
(`benches/flow.py`) runs it into its own folder and then times the routed database with its extracted
parasitics in OpenSTA (`flow/sta.tcl`), one Liberty corner a session: the slow corner (SS cells,
0.63 V, 100 C), the fast corner (FF cells, 0.77 V, 0 C) and, for size and power, the typical one.
The flow repairs timing at both corners at once. `make flow-plot` draws the routed layout from the
flow's own GDS through KLayout (doc/plots/logic_layout.png); no GDS is committed.

### Constraints

| item | value | reason |
|---|---|---|
| `ck2g`, `ck1g` | 500 ps and 1000 ps at their ports, 20 ps edges | from `clkdiv` |
| `ck1g` after `ck2g` | 20 to 45 ps source latency | `clkdiv` bench, 21 to 41 ps at the corners and crossings |
| uncertainty | 10 ps setup, 5 ps hold | the `ck2g` duty-cycle error (up to 4.6 ps) and jitter |
| derate | 0.95 early, 1.05 late, cells and nets | the specification's 5 % |
| d2g | output delay 100 ps (max) and -60 ps (min) against `ck2g` falling, 7 fF | the 2:1 stage's window below |
| word, register port | input delay 300 ps (max) and 100 ps (min) against `ck1g` | launched on the source's own copy of `ck1g` |
| `cmp_out` | input delay 500 ps (max) and 100 ps (min) against `ck1g` | sampled at the fall of `ckcal`, at least a cycle after its decision |
| codes, `ckcal`, `rdata` | output delay 500 ps (max) and 0 (min) against `ck1g`, 10 fF | the analog reads them cycles later |
| `rstb` | false path | asserted asynchronously, released by `reset_sync` in each domain; its gate at the d2g pins only holds the reset pattern |

The logic launches d2g on the `ck2g` fall F, and the serialiser captures it on the fall C = F + 500 ps,
one whole cycle later; its window allows a change between F + 60 ps and F + 400 ps (architecture,
section 2; Data path, serialiser, Timing). The launch flops are the logic's only flops on the fall, and
the half cycle from the rise that updates the word's halves is their only path in. The maximum output
delay of 100 ps against the next fall puts the setup end at F + 400 ps, and the minimum of -60 ps against
the launching fall puts the hold end at F + 60 ps. Because F is the edge at the port and the clocks are
propagated, the launch flops' tree latency is part of every d2g arrival. The bench also reads the
latest and earliest d2g arrival after F straight off the routed design (every line must start at a flop
on the fall), against the window itself rather than against the SDC, so that a constraint on the wrong
edge can't hide a line out of the window. The first contract launched on the rise R = C - 250 ps and
allowed R - 60 to R + 140 ps; the routed logic's latest line missed its setup end by 5.7 ps with the
10 ps uncertainty (design review, R20).

### What the flow is told beyond its defaults

- Synthesis at the slow corner, repair at both (`CORNERS = WC BC`), hold margin 10 ps.
- Adders from the prefix carry network (`ADDER_MAP_FILE` empty), because the full-adder chains of the
  default map were too slow for the sequencer's sums.
- `ck2g` gets no tree. A pre-CTS step (`flow/pre_cts.tcl`) hangs the 48 d2g launch flops in four
  groups on a BUFx12f each and the other 2 GHz flops on a BUFx24, each placed among its flops, and
  gives each d2g pin one gate of drive 2 or 3 with no buffer after it. `ck1g` gets the flow's tree.
- Outputs are not buffered, and the Q flop (DFFHQx4) is not used, because its clock-to-q is slower than
  QN and an inverter into a d2g pin.
- `SYNTH_MEMORY_MAX_BITS` admits the trim decoder's 4096-word table, which is mapped to gates.

The calibration's multiplications and divisions need no multicycle path and no new constraint, because
`cal_arith` takes one bit a cycle between registers. Its longest paths are the 26-bit add of a
multiplication step and the 26-bit subtract and select of a division step. In `cal_sequencer` the
longest new paths run from the registered result: its magnitude, a rounding add, the clamp and a
negation into the trim codes (26, 11 and 6 bits), and its magnitude, an 8-bit add and a clamp into the
aimed code. The spans of the trims are four-term sums registered before the three-term error, and
`cal_level_check` registers its sums before the constant multiples and compares.

### Results

The `flow` bench by hand on the working tree of the d2g launch on the fall (2026-12-22,
`python3 benches/flow.py`, 8 threads, the machine shared with five timing-bench runs and the link
budget), routed design, extracted parasitics:

| figure | slow (SS, 0.63 V, 100 C) | fast (FF, 0.77 V, 0 C) | limit |
|---|---|---|---|
| worst setup slack | 44.9 ps | 156.3 ps | >= 0 |
| worst hold slack | 35.8 ps | 8.5 ps | >= 0 |
| d2g arrival after F, earliest to latest | 129.8 to 194.2 ps | 73.5 to 101.3 ps | F + 60 to F + 400 ps |
| derate as applied (late and early) | 5.00 % | 5.00 % | >= 5 % |

No setup or hold violation is left and the router left no violation. The logic has 16520 standard
cells in 2362 um^2, 59 % of its core, and OpenSTA estimates 15.3 mW at the typical corner with every
input toggling at random once a `ck1g` cycle, the register port included, so the figure is an upper
bound for mission mode. The flow's hold repair inserted 368 hold buffers on 260 endpoints; the d2g
lines' earliest arrival at the fast corner is 73.5 ps after F against the 60 ps of the window. Detailed routing took 8.5 minutes on 8 threads (48 CPU-minutes). With the launch on the rise
(the CI run of commit b6eee53) the worst setup slack at the slow corner was -5.7 ps on the d2g lines,
whose latest reached its pin 135.7 ps after R against R + 140 ps (attempts record flow-d2g-window).

![routed logic](plots/logic_layout.png)

Two layout faults rerun the whole flow, so they run only with `signoff run --release`. Each was run by
hand on a copy of the working tree of the launch on the fall with its patch applied (the `flow` bench
alone, 8 threads, 2026-12-22):

- `tests/faults/d2g_output_delay_rising_edge.patch` writes the d2g output delays against the `ck2g`
  rise, the edge of the first contract. The setup check then asks the lines to settle 150 ps after F,
  which the routed logic misses: setup slack -30.8 ps at the slow corner, 48 setup violations, so
  `setup_slack_slow` fails. Against the new window this slip no longer moves a line out of it (d2g
  69.6 to 170.8 ps after F over both corners), so it now names `setup_slack_slow`; with the launch on
  the rise it had named `d2g_window_late`.
- `tests/faults/d2g_multicycle_setup_only.patch` adds a two-cycle setup multicycle path to the d2g
  outputs without the hold multicycle that goes with it, a slip that "one whole cycle ahead" invites.
  The hold check moves to the capture itself, and the flow pads every line (1394 hold buffers, against
  368): the latest reaches its pin 791.2 ps after F at the slow corner, so `d2g_window_late` fails,
  while the setup slack at the slow corner reads +44.6 ps, which is why the bench checks the window
  itself.

