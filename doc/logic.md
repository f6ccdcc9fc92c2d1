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
| `cal_sequencer` | `cal_sequencer.sv` | the sequencer, its code searches, load window and time-outs |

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
because `sst_trim` has both pins. The FFE codes are binary, and their decode into each unit's tap select
belongs to the driver's wiring.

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

## Calibration

A ladder search is a 10-bit binary search that ends on k, the highest code whose tap lies below the node
(with the offset), so the node lies between taps k and k + 1 and is taken as k + 1/2. The sequencer keeps
levels in half ladder codes to stay exact. A node is measured by two searches, with `swap` = 0 (k_a) and
`swap` = 1 (k_b): node = (k_a + k_b + 1)/2 and offset o = (k_a - k_b)/2 at that common mode. A code
search is a 6-bit binary search by single decisions against the ladder set to target + o, with o measured
at the node beforehand. The first o is taken at the initial code, where the node may lie tens of
millivolts from the target, so the node is measured again at the code found and the search runs once
more with that offset, now at the target's common mode. The search then measures the node at the two
codes around the target, by plain searches (node = k + 1/2 - o), and keeps the nearer one, the lower one
on a tie.

LEVELS measures each inner pad (-1 and +1) four times and each outer pad once, and keeps the pads' levels
and offsets in eighth codes: the sum of the four for an inner pad, four times the one for an outer pad.
The comparator's noise is about one ladder step rms a decision (0.77 mV in the tt curves), and a majority
vote sharpens each decision without averaging it, so one measurement of a pad scatters by about 0.26 mV
rms. The outer target takes the four inner pads three times over, 1.5 mV rms against an outer step of
2.9 mV in the differential span, and four measurements halve it.

| state | code | work | fails with |
|---|---|---|---|
| RESET | 0 | clears status and codes (`zpu_init`, `zpd_init`, trims 0) for 32 `ck1g` cycles, then starts when CTRL `autostart` is set or a start was written; with CTRL `bypass` it goes straight to READY | |
| ZCAL_PU | 1 | measures node A at `zpu_init`, searches `zpu` so that node A meets `zcal_target`, measures node A at the code found and searches again | comparator, rail |
| ZCAL_PD | 2 | measures node A at the found `zpu` and node B at `zpd_init`, then searches `zpd` the same way so that node B meets the measured node A (R5) | comparator, rail |
| LEVELS | 3 | holds -3, -1, +1, +3 in turn and measures pad P and pad N at each, the inner levels four times; differential level = P - N | comparator, load |
| TRIM_OUTER | 4 | searches the outer code, inner at 0, so that V(+3) - V(-3) = 3 (V(+1) - V(-1)) | |
| TRIM_INNER | 5 | measures pads P and N at +3 and -3 again, then searches the inner code so that 3 (V(+1) - V(-1)) = V(+3) - V(-3) | comparator, load |
| READY | 6 | selector off, `ckcal` stopped, FFE codes applied, mission or PRBS data | |
| FAIL | 7 | selector off, `ckcal` stopped, -3 held, codes as they were | |

Every calibrating state counts `ckcal` cycles against its own time-out register and fails with cause
time-out when it is reached. A start written in any state goes back through RESET.

The sequencer's arithmetic is pipelined for timing at 1 GHz at the slow Liberty corner. It registers
the end and the decision of each `cal_search` request together with everything derived from its codes
(offset, node, the span, rail and window checks, the plain search's error and the trim term), and acts
one `ck1g` cycle after `cal_search` ends. The trim decision, the inner and outer trim targets and the
load-window checks read sums and levels from further registers, so the sequencer waits three `ck1g`
cycles (step S_SETTLE) after the last measurement of a trim trial, after the last pad of LEVELS and
after the outer levels are measured again in TRIM_INNER. Apart from these cycles the behaviour is
unchanged, and every case of the logic bench passes.

The trim searches run over the 33 codes -16..16. Each trial sets the code, measures the four pads it needs
by plain searches (each with the offset that LEVELS measured at that pad and level) and compares the
differential span with its target. The lowest code is measured only when every trial lands above the
target. The outer target is three inner spacings as LEVELS measured them, because the outer code does not
move the inner levels (second review, case 3). An outer or inner code that ends at -16 or +16 sets its
rail bit. "Compression beyond trim" is set only when the inner code ends at its rail after the outer one
has, and the sequence still ends in READY (R14).

| cause | code | raised when |
|---|---|---|
| none | 0 | |
| time-out | 1 | a state's `ckcal` count reaches its time-out register |
| rail | 2 | a replica measurement ends at ladder code 0 or 1023, or `zpu` or `zpd` ends at 0 or 63 |
| comparator | 3 | a measured offset exceeds `span` ladder codes; checked before the rails, so a stuck comparator (o near 512) reads as comparator |
| load | 4 | a pad measurement ends at a ladder rail or outside `pad_low..pad_high`, or pad P's span V(+3) - V(-3) lies outside `swing_low..swing_high`, or its midpoint outside `mid_low..mid_high` (R7, R13, R14) |

The window defaults are in ladder codes of vdd/1024: pads 0.15..0.85 vdd (154..870), pad P's span
0.15..0.80 vdd (154..819) and its midpoint vdd/2 +-10 % (461..563). An open far end, a far end at ground
and a P-N short all fall outside them.

## Registers

The register map, with every field, reset value and legal range, is in the datasheet (Registers).
The range checks and the read-back are in `logic_regs`.

## Calibration on the model

`pam4tx.calibrate.run_calibration(curves, workdir, *, seed=1, faults=None, timeout_cycles=None,
registers=None)` builds `rtl/*.sv` and the harness with Icarus into `workdir`, runs one calibration from
reset with `pam4tx.calibrate.SettlingPlant(curves)` (`model.plant.Plant` with a settling ladder) on
`cmp_out`, and returns a dict. `curves` is a `Curves`, its dict
or a JSON path; `faults` holds `Plant` keyword arguments (`load`, `offset_v`, `extra_offset_v`,
`outer_compression`, `level_shift_v`, `stuck`, `rext_open`, `noise`) and the ladder's settling time
`ladder_settle_ns` (Verification); `seed` seeds the comparator noise;
`registers` (name or address to value) are written before the start. It raises `CalibrationError` when the
simulation does not end in READY or FAIL within `timeout_cycles` `ck1g` cycles (by default the sum of the
state time-outs, with room) or when the logic counts a decision that the harness rejects (Verification),
and `PlantError` on bad curves or an unknown fault.

| key | contents |
|---|---|
| `end_state`, `cause`, `fail_state` | READY or FAIL, the cause name, the state that failed (None in READY) |
| `status` | `compression`, `outer_rail`, `inner_rail`, `register_error` |
| `zpu`, `zpd`, `trim_inner`, `trim_outer` | the codes found, read through the register port |
| `pins` | `zpu`, `zpd`, the six trim pin words and the FFE pins, as integers |
| `decisions`, `ckcal_cycles`, `plant_decisions` | votes counted, `ckcal` cycles run, decisions the plant answered |
| `early_decisions_offered`, `early_wrong_decisions_offered` | decisions the plant answered with the ladder more than 0.25 LSB from its tap, and those of them that the settled tap would have answered otherwise (noise aside) |
| `early_wrong_step_codes` | the largest ladder step behind such a wrong early decision |
| `pad_levels_v`, `diff_levels_v` | LEVELS' measurement of each pad (`p-3` .. `n+3`) and P - N at -3, -1, +1, +3, volts on the curves' ladder |
| `outer_levels_v` | TRIM_INNER's second measurement of the pads at +-3 |
| `node_a_v` and the `*_half_codes` keys | the same measurements in half codes (LEVELS' pads in quarters of one) |
| `trace` | one row a finished search or decision: decision count, state, codes, node, level, kind, ladder codes and, for a measurement, `node_v` and `offset_v` |
| `cpu_s`, `sim_ns` | simulator CPU time and simulated time of the run |

`pam4tx.calibrate.ideal_codes(plant, target_v, zpu, zpd, trim_outer)` gives the codes that a perfect
comparator and ladder would choose on the same plant, each search given the codes found before it, and
`diff_levels(plant, zpu, zpd, ti, to)` the plant's differential levels at any codes.

## Verification

`benches/logic.py` (the `logic` bench, `make logic-bench`) builds the RTL with Icarus 13 and runs the cases
of `benches/logic/logic_cases.py` in cocotb, each closed around `model.plant.Plant` and checking itself.
The plant answers `cmp_out` 400 ps after each `ckcal` rise and holds it. It answers x when no node is
selected, when a control pin is unknown, for the first decision after a change of node or swap, and
within 1 ns of a change of the level on d2g (which reaches d2g 2.5 `ck1g` cycles after the logic sets
it). The bench fails a case in which the logic counts such a decision. Codes are checked against
`pam4tx.calibrate.ideal_codes`, the codes a perfect comparator and ladder would choose on the same plant.

The plant's ladder settles (`pam4tx.calibrate.SettlingPlant`). After each change of `ladder_code`,
`vref` approaches the new tap from wherever it stood as exp(-t/tau), and every decision is answered from
`vref` at its `ckcal` rise. tau = t_settle / ln(2048) takes a step of 512 codes to 0.25 LSB in t_settle,
by default 6.2 ns (0.81 ns), the slowest step of the ladder bench's copy at ss_hot (Crossed corners,
refladder). The bench also fails a case in which the logic counts a decision taken with `vref` more than
0.25 LSB from its tap. One time constant is a rough fit. It leaves 12.8 LSB after 3 ns for the step
1023 to 511, where the bench copy gave 11.9, and is pessimistic for the other large steps (25.6 LSB
against 9.8 for 0 to 1023). It is optimistic for the one-code carry 511 to 512 (0.03 LSB against 0.46),
whose error comes from the decoder's switching, which is why the logic waits after every code change.

| case | plant | expected |
|---|---|---|
| `reset_unknowns` | | no x or z on any output during reset (clocks stopped) or 64 cycles after it |
| `nominal_<corner>` | `tests/cases/curves_<corner>.json` (a missing file fails) | READY, every code within one of ideal, RLM >= 0.95, no status bit |
| `nominal_standin` | resistive stand-in | the same |
| `offset_p30mv`, `offset_m30mv`, `offset_p65mv`, `offset_m65mv` | offset +-30 and +-65 mV, inner levels +-2 mV off | the same (R3) |
| `offset_slope_weak`, `offset_slope_strong` | stand-ins at 0.665 V and 0.78 of the unit strength, at 0.735 V and 1.25; offset from +20 mV at 0.10 V to -25 mV at 0.62 V | the same |
| `nvote15_fast_ckcal` | offset -30 mV, `nvote` 15 and `ckcal_half` 2 | the same |
| `ladder_settling` | no noise, `nvote` 1, an offset (-9.0 mV at tt) that puts pad P's -3 level 3.2 codes above tap 256 | the same, and a decision taken early after the search's step of 256 codes would have been wrong |
| `rext_open` | R_ext open | FAIL(rail) in ZCAL_PU |
| `load_open_*`, `load_ground_*`, `load_short_*` | far end open, at ground, P-N short, offset +-30 mV | FAIL(load) in LEVELS (R7, R13) |
| `comparator_stuck_1`, `comparator_stuck_0` | comparator stuck | FAIL(comparator) in ZCAL_PU within its time-out; a start from FAIL goes through RESET |
| `levels_timeout` | LEVELS time-out set to 100 | FAIL(time-out) in LEVELS |
| `compression_0p3` | outer levels compressed by 0.3 level step | READY, RLM >= 0.95, no compression bit (R14) |
| `compression_0p5` | by 0.5 level step | READY with the compression bit, both trims at a rail (R14) |
| `restart_same_codes` | no comparator noise | a start from READY goes through RESET and ends with the same codes and pins; FFE codes only in READY |
| `serializer_lane_stream` | | mission words of `lane_stream(32, 256)` appear on d2g exactly as `d2g_cycles` |
| `prbs_generator` | | PRBS on d2g equals `lane_stream` (run-in then PRBS7); checker on the generator locked, 0 errors |
| `prbs_checker` | | `pam4tx.prbs.words` on `word`: locked, 0 errors; one flipped bit counts 3 |
| `gray_mapping` | | Gray symbols 00 01 11 10 leave as -3 -1 +1 +3 |
| `registers` | | 21 legal writes read back; 12 refused writes set the error bit and change nothing |

The bench prints `tests_run`, `failed_tests`, `unknown_output_bits` and one `case_<name>` line each. With
the corner curves committed under tests/cases/, every case passes. The whole bench took 119 CPU seconds
(RTL, run by hand). A nominal calibration on the stand-in takes 4695 decisions (5916 `ckcal` cycles,
47 us at 125 MHz) and about 5 CPU seconds in the simulator. The wait for the ladder
takes about 1000 of these cycles (20 %), and in 550 of them the plant's `vref` was still more than
0.25 LSB from its tap. With offsets the outer trim often lands one code above ideal. The logic's
roundings carry no bias, but in the offset cases the ideal code leaves the differential span 1.0 to 1.2 mV short of its
target and the next code up 1.8 to 2.0 mV over, so a small error in the measured spans moves the choice
up. `doc/plots/training_trace.png` (`make logic-trace`, one calibration of the RTL on the model with
the tt curves, seed 1, run by hand after the pipelining) shows the codes and the differential levels
that the logic measured against the decision count. It took 4973 decisions.

![training trace](plots/training_trace.png)

`tests/faults/logic_offset_swap_sign.patch` is the deliberate fault: it takes the offset with the swap
polarity reversed, so every code search lands 2o from its target. With it applied 13 cases fail: the
four offset cases, the two offset-slope cases, `nvote15_fast_ckcal`, `ladder_settling`, the three +30 mV
load cases, `nominal_ff_cold` and `nominal_ff_hot`.

`make logic-gate` synthesises the RTL with its hierarchy kept and runs the same cases on the netlist in
Icarus. On the netlist from `read_slang` every case passed with the codes and decision counts of the
RTL, in about 750 CPU seconds. That run was made on the sequencer and checker before their pipelining
and has not been repeated since. The netlist from `read_verilog -sv` gave the same before LEVELS
measured the inner pads four times and has not been run since.

`make logic-synth` reads `rtl/*.sv` into Yosys with `read_slang`, runs `synth -top pam4tx_logic` and fails
on an error or any latch; it gives 9208 generic cells. Yosys's own `read_verilog -sv` reads the same
files (9431 cells), for a flow without the slang front end. `tests/test_trim_map.py` checks the RTL's trim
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
| d2g | output delay 110 ps (max) and -190 ps (min) against `ck2g` falling, 7 fF | the 2:1 stage's window below |
| word, register port | input delay 300 ps (max) and 100 ps (min) against `ck1g` | launched on the source's own copy of `ck1g` |
| `cmp_out` | input delay 500 ps (max) and 100 ps (min) against `ck1g` | sampled at the fall of `ckcal`, at least a cycle after its decision |
| codes, `ckcal`, `rdata` | output delay 500 ps (max) and 0 (min) against `ck1g`, 10 fF | the analog reads them cycles later |
| `rstb` | false path | asserted asynchronously, released by `reset_sync` in each domain; its gate at the d2g pins only holds the reset pattern |

The serialiser captures d2g on `ck2g` falling at R + 250 ps, where R is the `ck2g` rise at its port,
and its window allows a change between R - 60 ps and R + 140 ps (Data path, serialiser, Timing). The
maximum output delay of 110 ps puts the setup end at R + 140 ps. The minimum of -190 ps against the
previous fall puts the hold end at R - 60 ps. Because R is the edge at the port and the clocks are
propagated, the launch flops' tree latency is part of every d2g arrival. The bench also reads the
latest and earliest d2g arrival after R straight off the routed design, against the window itself
rather than against the SDC, so that a constraint on the wrong edge can't hide a late line.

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

### Results

The `flow` bench in the release run of commit ba36d9e (`signoff run --release` by hand on a clean clone),
routed design, extracted parasitics:

| figure | slow (SS, 0.63 V, 100 C) | fast (FF, 0.77 V, 0 C) | limit |
|---|---|---|---|
| worst setup slack | -5.7 ps (31 d2g outputs) | 54.6 ps | >= 0 |
| worst hold slack | 32.1 ps | 15.2 ps | >= 0 |
| d2g arrival after R, earliest to latest | 97.4 to 135.7 ps | 55.2 to 75.4 ps | R - 60 to R + 140 ps |
| derate as applied (late and early) | 5.00 % | 5.00 % | >= 5 % |

The router left no violation. The logic has 10319 standard cells in 1500 um^2, 59 % of its core, and
OpenSTA estimates 10.2 mW at the typical corner with every input toggling at random once a `ck1g`
cycle, the register port included, so the figure is an upper bound for mission mode. The flow took
6835 CPU seconds on 4 threads, most of them in detailed routing. The only miss is the d2g setup check
at the slow corner: the lines land inside the window, but not with the 10 ps uncertainty on top
(attempts record flow-d2g-window).

![routed logic](plots/logic_layout.png)

`tests/faults/d2g_output_delay_rising_edge.patch` is the layout fault: the d2g output delays written
against the `ck2g` rising edge. It reruns the whole flow, so it runs only with `signoff run --release`,
and must fail the bench's `d2g_window_late` row. In the release run of commit ba36d9e its flow passed the bench's time-out of 45 minutes (now 90) while another run shared the machine, so that run gave no value. Run again by hand on a copy of that commit with the patch applied (the bench alone, 8 threads, 31 minutes), the flow held every d2g line late to meet the false hold check: the latest line reached its pin 378.3 ps after R at the slow corner, so `d2g_window_late` fails, and the hold slack at the fast corner was still -51.8 ps. The setup slack at the slow corner read +1.7 ps, which is why the bench checks the window itself.

