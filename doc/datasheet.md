# pam4tx datasheet

pam4tx is a PAM4 transmitter slice for 16 GBd (32 Gb/s) on ASAP7 LVT FinFETs at 0.7 V. It takes 32-bit
words on a 1 GHz word clock and four 4 GHz quarter phases, and drives a 100 ohm differential twin-axial
cable (34 AWG, about 1.2 m with two connectors and two substrate traces, 10 dB at 8 GHz) through a
source-series-terminated (SST) driver with a three-tap FFE. The slice trains itself: after reset, the
logic measures a replica and both pads through one comparator against a 1024-tap ladder, and sets the
driver's impedance code and its inner and outer level trim.

The design is pre-layout. Every figure below comes from the schematic (transistors in ngspice 45 with the
kit's BSIM-CMG models, ideal resistors and capacitors scaled by the corner, the estimated wire loads of
the floorplan) or from the model, as each table says. Nothing is extracted. Each figure names the run
that made it, and limits are those of the specification.

## Features

- 16 GBd PAM4, 32 Gb/s, binary or Gray mapping, from a 32-bit word at 1 GHz
- three-tap FFE: post-cursor 0 to 18 units (0 to 8.9 dB), pre-cursor 0 to 10 units (0 to 3.8 dB),
  largest step 0.83 dB
- 50 ohm a side, set by a 6-bit impedance code against an external 1 % resistor
- inner and outer levels trimmed independently, +-10 % of a level step in 1/8-unit steps
- on-chip calibration: replica, selector, StrongARM comparator with input swap, 10-bit ladder, run by
  the logic in about 9200 decisions (92 us at the default comparator clock)
- PRBS7 generator and self-synchronising checker
- 0.33 pJ/bit at tt, retimer to pad, clock buffers included, a running link with the far end's
  termination up (schematic, lane bench of the CI of commit 58458e3: 0.3291)
- one supply, 0.7 V +-5 %, -20 to 85 C

## Block diagram

```
            1 GHz word clock                 4 GHz quarter phases CK0/90/180/270
                 |                                   |
  word[31:0] ->[ logic ]  d2g[47:0] @2 GHz  [ clkbuf x4 ]--+-------------------+
   registers <->[       ]------------------>[ ser21 x24 ]   |  [ clkdiv ]-> ck2g, sel23, ck1g
                  ^   |                          | q[23:0] @4 Gb/s
                  |   | zpu, zpd, trim, ffe      v
                  |   |                     [ mux4 x6 ] pre/main/post x MSB/LSB @16 GBd
                  |   +--------------+           v
                  |                  +->[ ffe_decode, predrv, sst_unit x56, sst_trim ]--[ pad ]--> padp, padn
                  |                                                                        |
           cmp_out|  ckcal, swap    ladder_code     cal_sel            +-------------------+
                  |     |               |              |               v
             [ comparator ]<-- vref --[ refladder ]  [ selector ]<-- node A, node B --[ replica ]-- rext
                  ^                                       |
                  +------------------ cin ----------------+
```

The serialiser (clkbuf, clkdiv, ser21, mux4) turns the logic's 48 d2g lines at 2 GHz into six 16 GBd
streams, the MSB and LSB of the pre, main and post taps. The driver weights them into the two pads:
per side, 56 tap units (28 always main, 18 main or post, 10 main or pre) and four trim segments.
ffe_decode sets the post and pre units from FFE_POST and FFE_PRE, which the logic holds at 0 (every unit
on main) outside READY. The
calibration path (replica, selector, comparator, refladder) is idle in mission mode. The blocks are
described in Blocks of the data path, Calibration path, Comparator and selector, and Logic.

## Pins

| pin | direction | clock | function |
|---|---|---|---|
| `ck0` `ck90` `ck180` `ck270` | input | | 4 GHz quarter phases from the clock source, 50 ohm, edges 15 ps or faster |
| `rstb` | input | async | reset, active low; release while CK0 is low, at least 40 ps before its next rise |
| `ck1g` | output | | 1 GHz word clock (CK0 / 4), clock of every other digital pin |
| `word[31:0]` | input | `ck1g` | mission word; symbol k is `word[2k+1:2k]`, symbol 0 sent first |
| `addr[5:0]` `wdata[15:0]` `we` `re` | input | `ck1g` | register port |
| `rdata[15:0]` | output | `ck1g` | the addressed register, registered on the edge that sees `re` |
| `padp` `padn` | output | | the differential line, 50 ohm a side, DC-coupled to a 100 ohm differential far end |
| `rext` | analog | | calibration resistor, 1.5 kOhm 1 % to `vss` |
| `vdd_tx` | supply | | 0.7 V +-5 %, every block of the slice |
| `vss` | ground | | |

The line must be DC-coupled to its 100 ohm differential termination while the slice calibrates, because
the levels are trimmed in the load of the line. An open, grounded or shorted far end ends the calibration
in FAIL with cause load.

## Registers

Addresses are on `addr[5:0]`. A write is refused, with STATUS `error` set and nothing changed, when the
value is outside its field's legal range, sets a reserved bit, or goes to a read-only or unused address.
The error bit stays until a write of CTRL with bit 15 set.

| addr | name | access | reset | legal values and meaning |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0x000a | bit 0 start (pulse), 1 autostart, 2 PRBS data, 3 run-in, 4 Gray, 5 checker on the generator, 6 checker enable, 7 checker clear (pulse), 8 bypass calibration, 9 `ckcal` forced on, 15 clear error (pulse); bits 14:10 reserved |
| 0x01 | STATUS | ro | | bits 2:0 state, 3 busy, 4 ready, 5 fail, 6 compression beyond trim, 7 outer rail, 8 inner rail, 9 error, 10 last sampled `cmp_out`, 11 checker locked, 12 `rlm_low` (RLM below 0.95 after trim) |
| 0x02 | CAUSE | ro | | bits 2:0 cause, 6:4 state that failed |
| 0x03 | FFE_PRE | rw | 0 | 0..10 pre-tap units |
| 0x04 | FFE_POST | rw | 0 | 0..18 post-tap units |
| 0x05 | NVOTE | rw | 7 | odd, 1..15; refused while `ckcal` runs |
| 0x06 | CKCAL_HALF | rw | 4 | 2..255 `ck1g` cycles in each half of `ckcal`; refused while `ckcal` runs |
| 0x07 | SPAN | rw | 128 | 1..511 ladder codes of offset allowed (87.5 mV at 0.7 V) |
| 0x08 | PAD_LOW | rw | 154 | 0..1023 ladder code |
| 0x09 | PAD_HIGH | rw | 870 | 0..1023 |
| 0x0a | SWING_LOW | rw | 154 | 0..1023 |
| 0x0b | SWING_HIGH | rw | 819 | 0..1023 |
| 0x0c | MID_LOW | rw | 461 | 0..1023 |
| 0x0d | MID_HIGH | rw | 563 | 0..1023 |
| 0x0e | ZCAL_TARGET | rw | 1024 | 0..2046 half ladder codes; 1024 is tap 512, vdd/2 on a string whose tap 0 is `vss` |
| 0x0f | ZINIT | rw | 0x2020 | bits 5:0 `zpu_init`, 13:8 `zpd_init` (held until ZCAL_PD) |
| 0x10..0x14 | TIMEOUT | rw | 2048, 2048, 8192, 8192, 8192 | 1..65535 `ckcal` cycles for ZCAL_PU, ZCAL_PD, LEVELS, TRIM_OUTER, TRIM_INNER |
| 0x18 | OVR_ZPU | rw | 0 | bit 15 enable, 5:0 code |
| 0x19 | OVR_ZPD | rw | 0 | bit 15 enable, 5:0 code |
| 0x1a | OVR_INNER | rw | 0 | bit 15 enable, 5:0 signed code within +-16 |
| 0x1b | OVR_OUTER | rw | 0 | bit 15 enable, 5:0 signed code within +-16 |
| 0x1c | OVR_LADDER | rw | 0 | bit 15 enable, 9:0 ladder code |
| 0x1d | OVR_CAL | rw | 0 | bit 15 enable, 4 swap, 3:0 select (one-hot or 0) |
| 0x20..0x23 | FOUND | ro | | `zpu`, `zpd`, inner and outer trim (signed) as the sequencer holds them |
| 0x24 | NODE_A | ro | | the pull-down search's target: node A at the found `zpu` with `swap` = 0, half codes |
| 0x25, 0x26 | OFFSET_A, OFFSET_B | ro | | offset at node A at the first search's code, at node B at the found `zpd`, signed half codes |
| 0x27 | CHECK_ERRORS | ro | | checker bit errors, saturating |
| 0x28..0x2f | PAD_LEVEL | ro | | LEVELS: P-3, N-3, P-1, N-1, P+1, N+1, P+3, N+3, eighth codes, less slope times half the offset from TRIM_OUTER on |
| 0x30..0x37 | PAD_OFFSET | ro | | offsets at the same nodes, signed eighth codes |
| 0x38..0x3b | OUTER_LEVEL | ro | | TRIM_INNER's second measurement: P+3, N+3, N-3, P-3, each less slope times half its offset |
| 0x3c, 0x3d | DECISIONS | ro | | comparator decisions counted since RESET, low and high halves |
| 0x3f | ID | ro | 0x7a41 | |

An override takes its pin in every state, so it is meant for bring-up by hand or for codes set after
READY. With CTRL bit 9, the ladder and select overrides and STATUS bit 10 a node can be read by hand.

## Modes

| mode | entered by | pads | calibration path |
|---|---|---|---|
| reset | `rstb` low, or a start written in any state (through RESET, 32 `ck1g` cycles) | -3 held | idle |
| calibration | CTRL `autostart` (default) or a start; states ZCAL_PU to TRIM_INNER | one level held, FFE off | selector on, `ckcal` running |
| mission | the end of calibration (STATUS `ready`) | `word`, binary or Gray, with the FFE codes of FFE_PRE and FFE_POST | selector off, `ckcal` stopped |
| PRBS | mission with CTRL `prbs`: one run-in word (eight +3, eight -3), then PRBS7 | PRBS7 | idle |
| bypass | CTRL `bypass`: RESET goes straight to READY with the override or initial codes | as mission | idle |
| fail | a calibration state fails (STATUS `fail`, CAUSE) | -3 held, codes as they were | idle |

The PRBS checker takes `word`, or the generator itself with CTRL `check_loop`, and counts bit errors in
CHECK_ERRORS after it locks. The codes of the states in STATUS and of the causes in CAUSE are listed in
Logic (Calibration).

## Bring-up

1. Ramp `vdd_tx` with `rstb` low, start the four quarter phases and connect the line with its far-end
   termination.
2. Release `rstb` while CK0 is low. The divider starts on the next CK0 rise, and `ck1g` runs from there.
3. The logic holds RESET for 32 `ck1g` cycles and, with CTRL `autostart` set (the reset value), starts
   the calibration. Without it, write CTRL bit 0.
4. Poll STATUS until `busy` drops. The calibration takes 9095 to 9286 comparator decisions in 11418 to
   11608 `ckcal` cycles at the locked corners, 91.3 to 92.9 us with `ckcal_half` = 4 (logic bench in the
   CI of commit 58458e3, the RTL on the model; 4930 to 5059 decisions, 49.3 to 50.4 us, before LEVELS'
   repeats). STATUS `ready` means every code is set. On `fail`,
   CAUSE gives the cause and the state that failed (see Registers).
5. Write FFE_PRE and FFE_POST for the channel. For the 10 dB channel of the specification the model's
   choice is pre 1, post 15 at tt and ff_cold, pre 1, post 16 at ss_hot and ss_cold and pre 0, post 16
   at ff_hot (`model` bench on the driver with its FFE decode: tt, ss_hot and ff_hot in the CI of commit
   8bf4d97, ss_cold and ff_cold by hand after it). The FFE codes reach the driver only in READY.
6. For a link test, set CTRL `prbs` (and `run_in`), and check the far end, or loop the checker on the
   generator with `check_loop` to test the logic alone.

A start written from READY goes back through RESET and calibrates again. The codes found can be read from
FOUND, and the measured pad levels from PAD_LEVEL.

## Operating conditions

| corner | process | vdd (V) | temp (C) | res_scale | cap_scale | rext_scale |
|---|---|---|---|---|---|---|
| tt | tt | 0.700 | 25 | 1.00 | 1.00 | 1.00 |
| ss_cold | ss | 0.665 | -20 | 1.15 | 1.15 | 1.01 |
| ss_hot | ss | 0.665 | 85 | 1.15 | 1.15 | 1.01 |
| ff_cold | ff | 0.735 | -20 | 0.85 | 0.85 | 0.99 |
| ff_hot | ff | 0.735 | 85 | 0.85 | 0.85 | 0.99 |

ASAP7 has no passive corners, so the spread of the resistors and capacitors (+-15 %) and of the 1 %
calibration resistor are parameters of the corner. Seven crossed corners, in which the transistors,
supply, temperature and passives move apart inside the same ranges, were run by hand on every block's
shortest bench (Corners and crossings). Every block met every sign-off row and first-cut constraint
there. Only the return loss with small resistors and large capacitors at ss_cold (11.08 dB, against
11.66 dB at ss_cold) was worse than the locked corners by more than a few tenths, with 3 dB to spare.

## Electrical characteristics

Typical is the tt corner (the median of the five mismatch seeds for a driver figure). Minimum and
maximum are over the five locked corners and, for the driver, the five seeds `mc1`..`mc5` (threshold
shifts of 15 mV / sqrt(m) on every device), each with its own calibration. The corner of each extreme is
given beside it. Every figure comes from the CI of commit 58458e3 (`.ci/run` on a clean clone with an empty HOME and nothing else on the machine,
2026-12-23, 92 min 21 s on 8 cores, ending in `SIGNOFF PASS` with all 41 spec items and the 3 planted
faults of a CI run passed), whose bench each row names, and the table is made from that run's logs by
`make datasheet-table`.

| parameter | min | typ | max | unit | limit | kind | bench |
|---|---|---|---|---|---|---|---|
| symbol errors, 127 PRBS7 symbols compared | 0 | 0 | 0 | symbols | 0 | schematic | `lane`, CI of commit 58458e3 |
| smallest far-end eye height | 51.87 (ss_cold) | 58.66 | 63.58 (ff_cold) | mV | >= 20 at ss | schematic | `lane`, CI of commit 58458e3 |
| smallest far-end eye width | 0.347 (ss_cold) | 0.349 | 0.368 (ss_hot) | UI | >= 0.25 at ss | schematic | `lane`, CI of commit 58458e3 |
| energy, retimer to pad, PRBS at the lane's FFE | 0.2825 (ss_hot) | 0.3291 | 0.3671 (ff_cold) | pJ/bit | <= 0.5 at tt | schematic | `lane`, CI of commit 58458e3 |
| model against lane, smallest eye | 0.60 (ss_hot) | 1.60 | 4.09 (ss_cold) | % | <= 20 | model and schematic | `lane`, CI of commit 58458e3 |
| lane-condition eye at the model's FFE | 53.65 (ss_hot) | 59.60 | 65.52 (ff_cold) | mV | >= 30 at ss_hot | model | `model`, CI of commit 58458e3 |
| eye at 1e-12, 10 dB channel, estimate | 23.69 (ss_cold) | 31.67 | 33.98 (ff_cold) | mV | >= 10 (stretch) | model | `model`, CI of commit 58458e3 |
| eye at 1e-12, 14 dB channel, estimate | 9.38 (ss_hot) | 12.98 | 14.76 (ff_cold) | mV | >= 0 (stretch) | model | `model`, CI of commit 58458e3 |
| DC swing, FFE off, 100 ohm differential | 0.617 (ss_hot) | 0.654 | 0.698 (ff_cold) | Vppd | >= 0.40 at ss | schematic | `driver`, CI of commit 58458e3 |
| RLM before trim | 0.9926 (ff_cold) | 0.9982 | 0.9984 (tt) |  | (stretch) | schematic | `driver`, CI of commit 58458e3 |
| RLM after trim | 0.9957 (ff_hot) | 0.9982 | 0.9989 (ff_cold) |  | >= 0.95 | schematic | `driver`, CI of commit 58458e3 |
| RLM after trim less RLM before | -0.0010 (tt) | -0.0000 | 0.0063 (ff_cold) |  | >= -0.005 | schematic | `driver`, CI of commit 58458e3 |
| found impedance code from the replica's crossing | 0 (tt) | 0 | 1 (tt) | codes | <= 1 | schematic | `driver`, CI of commit 58458e3 |
| output impedance, lowest level and side | 49.14 (ff_hot) | 49.84 | 50.48 (ss_cold) | ohm | >= 45 | schematic | `driver`, CI of commit 58458e3 |
| output impedance, highest level and side | 49.57 (ff_hot) | 50.31 | 51.05 (ss_cold) | ohm | <= 55 | schematic | `driver`, CI of commit 58458e3 |
| post-cursor de-emphasis range | 8.87 (ff_cold) | 8.93 | 8.93 (ff_hot) | dB | >= 7 | schematic | `driver`, CI of commit 58458e3 |
| post-cursor largest step | 0.82 (ff_cold) | 0.83 | 0.83 (ff_hot) | dB | <= 1 | schematic | `driver`, CI of commit 58458e3 |
| pre-cursor de-emphasis range | 3.81 (ff_cold) | 3.83 | 3.83 (ff_hot) | dB | >= 3 | schematic | `driver`, CI of commit 58458e3 |
| pre-cursor largest step | 0.47 | 0.47 | 0.47 | dB | <= 1 | schematic | `driver`, CI of commit 58458e3 |
| differential return loss, 10 MHz to 8 GHz | 11.25 (ss_cold) | 11.54 | 11.54 (tt) | dB | >= 8 | schematic | `driver`, CI of commit 58458e3 |
| pad-node capacitance beside the pad, 1 GHz | 92.9 (ss_cold) | 100.4 | 163.7 (ff_hot) | fF |  | schematic | `driver`, CI of commit 58458e3 |
| level step, differential | 205.7 (ss_hot) | 218.0 | 230.8 (ff_cold) | mV |  | schematic | `driver`, CI of commit 58458e3 |
| level trim reach, least of inner and outer | 10.20 (ff_cold) | 10.76 | 11.26 (ff_hot) | % of a step | >= 8 | schematic | `driver`, CI of commit 58458e3 |
| level trim step, single-ended | 0.671 (ss_cold) | 0.738 | 0.813 (ff_hot) | mV |  | schematic | `driver`, CI of commit 58458e3 |
| reference ladder step | 0.649 (ss_cold) | 0.684 | 0.718 (ff_cold) | mV |  | schematic | `driver`, CI of commit 58458e3 |
| selector off-state load on each pad | 2.14 (ff_cold) | 2.44 | 2.73 (ss_cold) | fF | <= 15 | schematic | `driver`, CI of commit 58458e3 |
| comparator wrong decisions, 1 mV at 0.10 and 0.62 V | 0 | 0 | 0 | of 36 | 0 | schematic | `comparator`, CI of commit 58458e3 |
| comparator noise, rms | 0.82 (ss_cold) | 1.25 | 1.66 (ff_hot) | mV |  | schematic | `comparator`, CI of commit 58458e3 |
| comparator offset span over 0.10-0.62 V | 0.86 (ff_cold) | 1.16 | 1.16 (tt) | mV |  | schematic | `comparator`, CI of commit 58458e3 |
| comparator decision time after the clock edge | 583 (ff_hot) | 993 | 1538 (ss_cold) | ps |  | schematic | `comparator`, CI of commit 58458e3 |
| 2:1 stage, least sample-to-edge margin | 44.0 (ss_hot) | 52.0 | 52.0 (tt) | ps | >= 40 | schematic | `timing`, CI of commit 58458e3 |
| quarter-phase skew at the mux4 inputs | 0.21 (ff_cold) | 0.23 | 0.29 (ss_hot) | ps |  | schematic | `timing`, CI of commit 58458e3 |
| mux4 delay spread over the slots | 0.3 (ff_cold) | 0.4 | 0.8 (ss_hot) | ps |  | schematic | `timing`, CI of commit 58458e3 |
| serialiser power, clkbuf to mux4 | 871 (ss_cold) | 977 | 1127 (ff_hot) | uW |  | schematic | `timing`, CI of commit 58458e3 |

The lane's figures are from 127 PRBS7 symbols (254 bits) compared at the far end of each run, out of
478-480 bits sent. That is a count of bits and not an error rate. The transient holds neither noise nor
jitter, so its eyes are pattern eyes. The 1e-12 eyes are model estimates with 1 mV rms noise and
0.01 UI rms jitter, each at its channel's best FFE setting. The driver's FFE table, return loss and
pad-node capacitance are taken at the first seed's codes without mismatch.

## Margins

Each binding row of the sign-off, the specification's locked rows and the project's own, with its worst
figure over the corners and seeds it binds, the limit, the margin to the nearer limit and where that
worst figure is set, as the report of the CI of commit 58458e3 gives them (`make margin-table`,
from build/signoff/pam4tx/report.json of that run). Stretch rows are left out. The logic's flow rows are
listed at tt, the one corner of the configuration that their bench runs at; their figures are those of
the flow's own slow and fast Liberty corners. A margin of 0 on a count (symbol errors, failed tests,
unknown bits, route violations) means none.

| row | locked | worst | unit | limit | margin | share of the limit | set at | values |
|---|---|---|---|---|---|---|---|---|
| `cable_5m` | yes | 16.997 | dB | at least 16.5, at most 17.5 | 0.497 | 3 % | tt | 1 |
| `channel_loss` | yes | 9.98 | dB | at least 9.5, at most 10.5 | 0.48 | 5 % | tt | 1 |
| `channel_pulse` | yes | 0.191 | % | at most 5 | 4.809 | 96 % | tt | 1 |
| `energy` | yes | 0.3291 | pJ/bit | at most 0.5 | 0.1709 | 34 % | tt | 1 |
| `eye_height` | yes | 51.87 | mV | at least 20 | 31.87 | 159 % | ss_cold | 2 |
| `eye_width` | yes | 0.347 | UI | at least 0.25 | 0.097 | 39 % | ss_cold | 2 |
| `flow_derate` | yes | 5 | % | at least 5 | 0 | 0 % | tt | 1 |
| `hold_slack_fast` | yes | 0.0074 | ns | at least 0 | 0.0074 |  | tt | 1 |
| `hold_slack_slow` | yes | 0.0313 | ns | at least 0 | 0.0313 |  | tt | 1 |
| `logic_failures` | yes | 0 | tests | at most 0 | 0 |  | tt | 1 |
| `logic_tests` | yes | 55 | tests | at least 10 | 45 | 450 % | tt | 1 |
| `model_agreement` | yes | 4.09 | % | at most 20 | 15.91 | 80 % | ss_cold | 5 |
| `post_range` | yes | 8.87 | dB | at least 7 | 1.87 | 27 % | ff_cold | 5 |
| `post_step` | yes | 0.828 | dB | at most 1 | 0.172 | 17 % | ff_hot | 5 |
| `prbs_corners` | yes | 0 | symbols | at most 0 | 0 |  | tt | 5 |
| `prbs_symbols` | yes | 127 | symbols | at least 127 | 0 | 0 % | tt | 5 |
| `prbs_typical` | yes | 0 | symbols | at most 0 | 0 |  | tt | 1 |
| `pre_range` | yes | 3.812 | dB | at least 3 | 0.812 | 27 % | ff_cold | 5 |
| `pre_step` | yes | 0.469 | dB | at most 1 | 0.531 | 53 % | tt | 5 |
| `reset_unknowns` | yes | 0 | bits | at most 0 | 0 |  | tt | 1 |
| `return_loss` | yes | 11.25 | dB | at least 8 | 3.25 | 41 % | ss_cold | 5 |
| `rlm_after_trim` | yes | 0.9957 |  | at least 0.95 | 0.0457 | 5 % | ff_hot | 19 |
| `route_violations` | yes | 0 | markers | at most 0 | 0 |  | tt | 1 |
| `setup_slack_fast` | yes | 0.1444 | ns | at least 0 | 0.1444 |  | tt | 1 |
| `setup_slack_slow` | yes | 0.0021 | ns | at least 0 | 0.0021 |  | tt | 1 |
| `swing` | yes | 0.617 | V | at least 0.4 | 0.217 | 54 % | ss_hot | 7 |
| `zout_high` | yes | 51.05 | ohm | at most 55 | 3.95 | 7 % | ss_cold | 19 |
| `zout_low` | yes | 49.14 | ohm | at least 45 | 4.14 | 9 % | ff_hot | 20 |
| `comparator_decisions` | project | 0 | decisions | at most 0 | 0 |  | tt | 5 |
| `d2g_window_early` | project | 72.4 | ps | at least 60 | 12.4 | 21 % | tt | 1 |
| `d2g_window_late` | project | 191 | ps | at most 400 | 209 | 52 % | tt | 1 |
| `found_code_error` | project | 1 | codes | at most 1 | 0 | 0 % | tt | 5 |
| `lsb_rlm_after_trim` | project | 0.9948 |  | at least 0.99 | 0.0048 | 0 % | tt | 1 |
| `lsb_rlm_recovered` | project | 0.0165 |  | at least 0.01 | 0.0065 | 65 % | tt | 1 |
| `lsb_trim_moves` | project | 1 |  | at least 1 | 0 | 0 % | tt | 1 |
| `pattern_eye_ss_hot` | project | 53.65 | mV | at least 30 | 23.65 | 79 % | ss_hot | 1 |
| `ser21_margin` | project | 44 | ps | at least 40 | 4 | 10 % | ss_hot | 5 |
| `slot_order` | project | 1 |  | at least 1 | 0 | 0 % | tt | 5 |
| `trim_never_worsens` | project | -0.001 |  | at least -0.005 | 0.004 | 80 % | tt | 5 |
| `trim_range` | project | 10.2 | % | at least 8 | 2.2 | 27 % | ff_cold | 5 |
| `trim_shortfall` | project | 0.004 |  | at most 0.005 | 0.001 | 20 % | ff_hot | 17 |

Apart from the counts, the tightest rows are the routed logic's slacks (setup 2.1 ps at the slow
corner, hold 7.4 ps at the fast one), the found impedance code (one code from the replica's crossing,
the most allowed, at tt), the 2:1 stage's sample-to-edge margin (4 ps above its 40 ps at ss_hot),
`trim_shortfall` (0.0040 against 0.005 at ff_hot) and `trim_never_worsens` (-0.0010 at tt, where seed
`mc4` took outer +1 on levels that needed none).

## Lane at each corner

Each lane run calibrates itself first. It measures the calibration path's curves on transistors at its
corner, runs the RTL sequencer in Icarus against the model built from them, and then runs the
transistor lane at the codes found and at the FFE setting with the model's largest smallest eye. The
runs are those of the CI of commit 58458e3 (sign-off `lane` bench, schematic). Its CPU time a
bit is 1.21 to 1.51 s at the five corners and 1.30 and 1.28 s with the wires doubled, against 0.74 to
0.85 s in the release run of commit 5e88bc3 (CPU seconds of the
lane's transient runs over the 478 to 480 bits each simulates, eight benches at once on the 8 cores).
The lane deck runs at a 2.4 ps maximum step; against a reference deck at ngspice's default tolerances
and a 0.5 ps step its level means lie within 0.5 mV and its far-end crossings within 0.5 ps (Attempts,
lane-cpu-per-bit).

| corner | codes found zpu/zpd, trim inner/outer | FFE pre/post | errors / compared | eyes lower, middle, upper (mV) | smallest width (UI) | energy (pJ/bit) | model agreement (%) | lane CPU-s a bit |
|---|---|---|---|---|---|---|---|---|
| tt | 27/27, 0/0 | 1/15 | 0 / 127 | 58.66, 63.15, 58.69 | 0.349 | 0.3291 | 1.60 | 1.31 |
| ss_cold | 39/38, 0/0 | 0/16 | 0 / 127 | 52.45, 53.83, 51.87 | 0.347 | 0.2858 | 4.09 | 1.21 |
| ss_hot | 42/40, 0/0 | 1/16 | 0 / 127 | 54.12, 53.33, 53.78 | 0.368 | 0.2825 | 0.60 | 1.27 |
| ff_cold | 15/15, 0/2 | 1/15 | 0 / 127 | 63.58, 69.81, 64.63 | 0.353 | 0.3671 | 3.06 | 1.51 |
| ff_hot | 16/16, 0/0 | 0/16 | 0 / 127 | 59.62, 63.12, 60.50 | 0.351 | 0.3351 | 3.25 | 1.30 |
| ss_cold, wires x2 | 39/38, 0/0 | 1/16 | 0 / 127 | 53.31, 52.53, 53.14 | 0.361 | 0.3036 | 2.43 | 1.30 |
| ss_hot, wires x2 | 42/40, 0/0 | 2/15 | 0 / 127 | 56.24, 56.39, 50.02 | 0.351 | 0.3002 | 2.07 | 1.28 |

## Energy by block

Each block group has its own supply in the lane deck, and the far end's centre is held at vdd/2 by the
receiver's termination supply, up from the operating point on, so the window sees a running link
rather than the cable's common mode charging (Blocks of the data path, energy of a running link). At tt
(sign-off `lane` bench, the CI of commit 58458e3, schematic, PRBS at the lane's FFE setting, over the
127 compared symbols):

| group | cells | supply | energy (pJ/bit) | share of the groups (%) |
|---|---|---|---|---|
| clock buffers | clkbuf x4 | `vdd_clock` | 0.0068 | 2.1 |
| divider and 2:1 stages | clkdiv, ser21 x24 | `vdd_ser` | 0.0074 | 2.3 |
| muxes | mux4 x6 | `vdd_mux` | 0.0141 | 4.4 |
| pre-drivers and trim front ends | predrv, front ends of sst_trim | `vdd_predrv` | 0.1297 | 40.7 |
| output stage | sst_unit, legs of sst_trim, pads | `vdd_out` | 0.1604 | 50.4 |
| of it: the ideal SST's static current | | | 0.1109 | |
| of it: the trim legs' static current | | | 0.0054 | |
| of it: the FFE's static current | | | 0.0156 | |
| of it: switching | | | 0.0286 | |
| sum of the groups | | | 0.3185 | 100 |
| calibration path, mission mode | selector, comparator, bench dividers for the replica and ladder | `vdd_tx` | 0.0106 | |
| `energy_pj_per_bit`, all six supplies (limit 0.5 at tt) | | | 0.3291 | |

The pads' common mode stays within 337.5 to 349.0 mV at tt with 0.45 mV of drift over the window (1.40
mV at most, at ss_hot). Before the termination supply the lane started with the centre floating and
the output stage took 0.2318 pJ/bit at tt (release run of commit 5e88bc3), about 0.07 of it the cable's
common-mode charge. The calibration path sits on the pads in mission mode with its own source. Nearly
all of its share is drawn by the bench's dividers that stand for the replica nodes and the ladder
behind the selector. The replica and the ladder themselves have no power-down and would draw about 0.43
mW (0.013 pJ/bit) in mission mode, which the lane's deck does not hold.

## Link budget

The link budget (Link budget, `make link-budget`, by hand on 2026-12-23 against the lanes of the
release run of commit 5e88bc3; not made again from the CI of commit 58458e3, whose eyes at these three
corners are 58.66, 51.87 and 53.33 mV) follows the signal at tt, ss_cold and ss_hot from the driver's swing to
the far-end eye, block by block, with each line marked model or schematic. Its smallest eye is 53.88,
47.78 and 50.45 mV against the lane's 58.19, 51.44 and 53.05 mV, so it is conservative by 2.60 mV or
more. The width is budgeted as the architecture's revised Budgets give it: the terms fixed in time in ps
(quarter-phase skew, clkbuf duty-cycle distortion, ser21 and mux4 data-dependent delay, the start-up
through the cable's tail) add up to 2.60 to 2.88 ps against 6.25 ps, and ISI at the model's FFE closes
0.630, 0.638 and 0.630 UI against the 0.65 UI it may take. The budget's smallest eye width, 0.316 UI at
worst (ss_cold), is narrower than the lane's at every corner (0.348 UI at worst), so the budget adds up.

## Wire-load study

With every wire load of the driver and its pre-drivers doubled, each bench calibrating itself again
(the CI of commit 58458e3, schematic), the smallest far-end eye is 52.53 mV at ss_cold and 50.02 mV at
ss_hot against 51.87 and 53.33 mV at nominal wires, with widths of 0.361 and 0.351 UI and energy of
0.3036 and 0.3002 pJ/bit. The driver at tt, ss_hot and ff_cold keeps RLM 0.9926 or more before and
0.9968 or more after trim, impedance 49.46 to 50.96 ohm and return loss 11.34 dB or more on its first two
seeds. Every figure stays within its limit. The study's table and plot (Wire-load study) are from the
same run.

## Block figures

At tt from the block benches that the README's test command runs (`make test` by hand on the clean
clone of commit 5e88bc3 after its release run, 2026-12-23; not changed since), and at all five corners
from the release run's sign-off benches unless a row names the CI of commit 58458e3; schematic. The block documents
hold the other corners and the runs by hand.

| block | figure | value | corner | from |
|---|---|---|---|---|
| clkbuf | output edge, 20-80 % (limit 15 ps) | 10.0 rise / 9.1 fall ps | tt | benches/blocks/clkbuf.py |
| clkbuf | delay, in to out (non-inverting) | 19.5 rise / 19.0 fall ps, duty-cycle distortion 0.49 ps | tt | same |
| clkdiv | CK0 to ck2g | 39.6 / 34.2 ps (rise/fall) | tt | benches/blocks/clkdiv.py |
| clkdiv | sel23 after CK180; ck1g after ck2g | 32.4 ps; 37.3 ps | tt | same |
| ser21 | retime clock to q, groups 0 and 2 | 26.9-27.5 ps, spread 0.47 and 0.50 ps | tt | benches/blocks/ser21.py |
| ser21 | droop of dynamic nodes while holding | <= 41.3 mV | tt | same |
| serialiser | least sample-to-edge margin (R1, >= 40 ps) | 52.0 / 51.3 / 44.0 / 50.2 / 50.1 ps, d2g launched at both ends of its window F + 60 to F + 400 ps | tt / ss_cold / ss_hot / ff_cold / ff_hot | benches/timing.py (the `timing` bench) |
| serialiser | slot order at the mux4 outputs | in order | all five | same |
| serialiser | quarter-phase skew | 0.21-0.29 ps | all five | same |
| mux4 | output edge, 20-80 %, main / pre-post | 8.0-8.3 / 7.0-7.3 ps | tt | benches/blocks/mux4.py |
| mux4 | data-dependent delay, main / pre-post | 0.07 / 0.30 ps | tt | same |
| driver | levels into 50 ohm per side to vdd/2 | +-326.93 / +-109.16 mV, RLM 0.9983 before trim | tt | benches/driver_block.py --quick |
| driver | output impedance, four levels, both sides | 49.84-50.30 ohm (codes 27) | tt | same |
| driver | trim step | 0.729 mV single-ended (1/8 unit, from the unit count) | tt | same |
| driver | pad-node capacitance beside the pad | 97.9 fF (1 GHz), 72.3 fF (8 GHz) | tt | same, .ac |
| driver | differential return loss, 10 MHz-8 GHz | 11.63 dB worst (at 8 GHz); 11.37 dB at 55 ohm | tt | same, .ac |
| driver | pad rise / fall (20-80 %) at 16 GBd, codes 27, pre and post streams as the logic sends them | 12.4 / 14.8 ps | tt | benches/blocks/driver_tran.py (`make blocks-driver` by hand on 2026-12-24, with the FFE decode; 12.2 / 15.7 ps before it) |
| channel | 5 m of cable at 2.56 GHz; whole channel at 8 GHz | 17.00 dB; 9.98 dB (14 dB variant 13.97 dB), pulse of model and netlist within 0.19 % | - | `channel` bench, model and ngspice .ac |
| selector | off-state load on each pad, its 2 fF of wire included | 2.14-2.73 fF | all five | `driver` bench, .ac |
| refladder | 1024 taps, 5 ohm units | step 0.649-0.718 mV | all five | `driver` bench |
| replica | pull-up and pull-up over pull-down copies, N_r = 2, R_ext 1.5 kOhm | crossing codes 27/27 (tt) to 42/40 (ss_hot) | all five | `lane` bench |

## Plots

Every plot comes from one sign-off run, the CI of commit 58458e3 (clean clone, empty HOME, 2026-12-23), and its title
names that run: `make run-plots SIGNOFF_RUN=<the run> RUN_NAME="<its name>"` copies the plots that its
benches drew into their run folders and draws the training trace, the wire study and the routed logic
from the same run's files.

| plot | drawn by | from |
|---|---|---|
| ![channel loss](plots/channel_loss.png) | the `channel` bench | the channel's model and its ngspice netlist |
| ![far-end eye, tt](plots/lane_eye_tt.png) | the `lane` bench at tt | the transistor lane, schematic |
| ![far-end eye, ss_hot](plots/lane_eye_ss_hot.png) | the `lane` bench at ss_hot | the transistor lane, schematic |
| ![bathtub at 1e-12](plots/bathtub_tt.png) | the `model` bench at tt | the model from the driver's step at the codes the logic found, with its chosen FFE; an estimate with 1 mV rms noise and 0.01 UI rms jitter |
| ![driver return loss](plots/driver_rl.png) | the `driver` bench at tt | the driver and pad at the first seed's codes, schematic .ac |
| ![training trace](plots/training_trace.png) | `make logic-trace` on the `driver` bench's tt curves of seed `mc1` | the RTL sequencer in Icarus on the model built from those curves, noise seed 1 |
| ![wire study](plots/wire_study.png) | `make wire-study` | the lane and driver runs at nominal and doubled wires, schematic |
| ![routed logic](plots/logic_layout.png) | `make flow-plot` on the `flow` bench's folder | the logic routed by the kit's stock flow (metal layers M1 to M7) |

## Limitations

- The design is pre-layout: no analog block is drawn, and the wire loads are estimates. The logic is
  placed and routed on ASAP7 by the kit's stock flow (Logic, Layout and timing), and its timing is
  signed off at the cells' slow and fast Liberty corners, not at the analog corners. The d2g lines,
  launched on the `ck2g` fall F, land 73.5 to 194.2 ps after it over both corners, inside the
  serialiser's F + 60 to F + 400 ps (the `flow` bench of the same run).
- The lane samples all three eyes at one instant, the middle eye's centre. By the model the outer
  eyes' open ranges sit a little later, so their early side is the shorter one.
- The clkbuf's 15 ps edge limit is checked by its block bench at tt in CI (10.0 ps); at ss_hot its
  edges come closest to the limit (block documents, runs by hand).
- The lane's eyes are pattern eyes of 127 symbols without noise or jitter. Rates come only from the
  model, as estimates.
- The comparator's offset moves with common mode where its n and p input pairs hand over; the
  calibration measures it on the ladder there, and every found code of the five seeds lies within one
  code of the replica's crossing at every corner (`driver` bench, CI of commit 58458e3).
- The replica and the ladder have no power-down.

The items still open are on signoff/pending, which CI prints.
