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
  the logic in about 5000 decisions (50 us at the default comparator clock)
- PRBS7 generator and self-synchronising checker
- 0.35 pJ/bit at tt, retimer to pad, clock buffers included (schematic)
- one supply, 0.7 V +-5 %, -20 to 85 C

## Block diagram

```
            1 GHz word clock                 4 GHz quarter phases CK0/90/180/270
                 |                                   |
  word[31:0] ->[ logic ]  d2g[47:0] @2 GHz  [ clkbuf x4 ]--+-------------------+
   registers <->[       ]------------------>[ ser21 x24 ]   |  [ clkdiv ]-> ck2g, sel23, ck1g
                  ^   |                          | q[23:0] @4 Gb/s
                  |   | zpu, zpd, trim           v
                  |   |                     [ mux4 x6 ] pre/main/post x MSB/LSB @16 GBd
                  |   +--------------+           v
                  |                  +->[ predrv, sst_unit x56, sst_trim ]--[ pad ]--> padp, padn
                  |                                                            |
           cmp_out|  ckcal, swap    ladder_code     cal_sel            +-------+
                  |     |               |              |               v
             [ comparator ]<-- vref --[ refladder ]  [ selector ]<-- node A, node B --[ replica ]-- rext
                  ^                                       |
                  +------------------ cin ----------------+
```

The serialiser (clkbuf, clkdiv, ser21, mux4) turns the logic's 48 d2g lines at 2 GHz into six 16 GBd
streams, the MSB and LSB of the pre, main and post taps. The driver weights them into the two pads:
per side, 56 tap units (28 always main, 18 main or post, 10 main or pre) and four trim segments. The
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
4. Poll STATUS until `busy` drops. The calibration takes 4875 to 5005 comparator decisions in 6096 to
   6226 `ckcal` cycles at the locked corners, 48.8 to 49.8 us with `ckcal_half` = 4 (logic bench, the
   RTL on the model). STATUS `ready` means every code is set. On `fail`,
   CAUSE gives the cause and the state that failed (see Registers).
5. Write FFE_PRE and FFE_POST for the channel. For the 10 dB channel of the specification the model's
   choice is pre 1, post 15 at every corner. The FFE codes reach the driver only in READY.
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
given beside it. Every figure comes from the sign-off in the release run of commit ba36d9e on a clean clone, whose bench each row names, and
the table is made from that run's logs by `make datasheet-table`.

| parameter | min | typ | max | unit | limit | kind | bench |
|---|---|---|---|---|---|---|---|
| symbol errors, 127 PRBS7 symbols compared | 0 | 0 | 0 | symbols | 0 | schematic | `lane`, the release run of commit ba36d9e |
| smallest far-end eye height | 53.31 (ss_hot) | 58.98 | 62.60 (ff_cold) | mV | >= 20 at ss | schematic | `lane`, the release run of commit ba36d9e |
| smallest far-end eye width | 0.345 (ss_hot) | 0.356 | 0.356 (tt) | UI | >= 0.25 at ss | schematic | `lane`, the release run of commit ba36d9e |
| energy, retimer to pad, PRBS at the lane's FFE | 0.3073 (ss_hot) | 0.3530 | 0.3940 (ff_cold) | pJ/bit | <= 0.5 at tt | schematic | `lane`, the release run of commit ba36d9e |
| model against lane, smallest eye | 1.09 (ss_hot) | 4.81 | 5.77 (ff_hot) | % | <= 20 | model and schematic | `lane`, the release run of commit ba36d9e |
| lane-condition eye at the model's FFE | 53.89 (ss_hot) | 61.82 | 64.98 (ff_cold) | mV | >= 30 at ss_hot | model | `model`, the release run of commit ba36d9e |
| eye at 1e-12, 10 dB channel, estimate | 28.86 (ss_hot) | 29.55 | 32.83 (ff_hot) | mV | >= 10 (stretch) | model | `model`, the release run of commit ba36d9e |
| eye at 1e-12, 14 dB channel, estimate | 11.52 (ss_hot) | 13.74 | 15.85 (ff_cold) | mV | >= 0 (stretch) | model | `model`, the release run of commit ba36d9e |
| DC swing, FFE off, 100 ohm differential | 0.612 (ss_cold) | 0.656 | 0.704 (ff_cold) | Vppd | >= 0.40 at ss | schematic | `driver`, the release run of commit ba36d9e |
| RLM before trim | 0.9926 (ff_cold) | 0.9982 | 0.9983 (tt) |  | (stretch) | schematic | `driver`, the release run of commit ba36d9e |
| RLM after trim | 0.9744 (ff_hot) | 0.9893 | 0.9988 (ff_cold) |  | >= 0.95 | schematic | `driver`, the release run of commit ba36d9e |
| output impedance, lowest level and side | 47.46 (ss_hot) | 49.84 | 50.41 (ss_cold) | ohm | >= 45 | schematic | `driver`, the release run of commit ba36d9e |
| output impedance, highest level and side | 49.66 (ff_cold) | 50.33 | 53.48 (ss_cold) | ohm | <= 55 | schematic | `driver`, the release run of commit ba36d9e |
| post-cursor de-emphasis range | 8.80 (ff_cold) | 8.86 | 8.93 (ss_cold) | dB | >= 7 | schematic | `driver`, the release run of commit ba36d9e |
| post-cursor largest step | 0.81 (ff_cold) | 0.82 | 0.83 (ss_cold) | dB | <= 1 | schematic | `driver`, the release run of commit ba36d9e |
| pre-cursor de-emphasis range | 3.79 (ff_cold) | 3.81 | 3.83 (ss_cold) | dB | >= 3 | schematic | `driver`, the release run of commit ba36d9e |
| pre-cursor largest step | 0.46 (ff_cold) | 0.47 | 0.47 (ss_cold) | dB | <= 1 | schematic | `driver`, the release run of commit ba36d9e |
| differential return loss, 10 MHz to 8 GHz | 11.67 (ss_cold) | 12.68 | 13.39 (ff_cold) | dB | >= 8 | schematic | `driver`, the release run of commit ba36d9e |
| pad-node capacitance beside the pad, 1 GHz | 50.0 (ff_cold) | 52.3 | 78.9 (ss_hot) | fF |  | schematic | `driver`, the release run of commit ba36d9e |
| level step, single-ended | 205.6 (ss_hot) | 217.9 | 230.8 (ff_cold) | mV |  | schematic | `driver`, the release run of commit ba36d9e |
| level trim reach, least of inner and outer | 10.20 (ff_cold) | 10.77 | 11.24 (ff_hot) | % of a step | >= 8 | schematic | `driver`, the release run of commit ba36d9e |
| level trim step, single-ended | 0.671 (ss_cold) | 0.738 | 0.813 (ff_hot) | mV |  | schematic | `driver`, the release run of commit ba36d9e |
| reference ladder step | 0.649 (ss_cold) | 0.684 | 0.718 (ff_cold) | mV |  | schematic | `driver`, the release run of commit ba36d9e |
| selector off-state load on each pad | 1.80 (ff_cold) | 2.09 | 2.38 (ss_cold) | fF | <= 15 | schematic | `driver`, the release run of commit ba36d9e |
| comparator wrong decisions, 1 mV at 0.10 and 0.62 V | 0 | 0 | 0 | of 36 | 0 | schematic | `comparator`, the release run of commit ba36d9e |
| comparator noise, rms | 0.83 (ss_cold) | 1.49 | 1.64 (ff_hot) | mV |  | schematic | `comparator`, the release run of commit ba36d9e |
| comparator offset span over 0.10-0.62 V | 0.91 (ss_hot) | 1.34 | 2.23 (ff_cold) | mV |  | schematic | `comparator`, the release run of commit ba36d9e |
| comparator decision time after the clock edge | 562 (ff_hot) | 960 | 1497 (ss_cold) | ps |  | schematic | `comparator`, the release run of commit ba36d9e |
| 2:1 stage, least sample-to-edge margin | 47.7 (ss_hot) | 68.8 | 81.8 (ff_cold) | ps | >= 40 | schematic | `timing`, the release run of commit ba36d9e |
| quarter-phase skew at the mux4 inputs | 0.49 (ff_cold) | 0.53 | 0.59 (ss_hot) | ps |  | schematic | `timing`, the release run of commit ba36d9e |
| mux4 delay spread over the slots | 1.3 (ss_cold) | 1.6 | 2.2 (ff_hot) | ps |  | schematic | `timing`, the release run of commit ba36d9e |
| serialiser power, clkbuf to mux4 | 769 (ss_cold) | 816 | 886 (ff_hot) | uW |  | schematic | `timing`, the release run of commit ba36d9e |

The lane's figures are from 127 PRBS7 symbols (254 bits) compared at the far end of each run, out of
478-480 bits sent. That is a count of bits and not an error rate. The transient holds neither noise nor
jitter, so its eyes are pattern eyes. The 1e-12 eyes are model estimates with 1 mV rms noise and
0.01 UI rms jitter, each at its channel's best FFE setting. The driver's FFE table, return loss and
pad-node capacitance are taken at the first seed's codes without mismatch.

## Lane at each corner

Each lane run calibrates itself first. It measures the calibration path's curves on transistors at its
corner, runs the RTL sequencer in Icarus against the model built from them, and then runs the
transistor lane at the codes found and at the FFE setting with the model's largest smallest eye. The
runs are those of the release run of commit ba36d9e (sign-off `lane` bench, schematic). Its CPU time a
bit is 1.37 to 1.51 s at the five corners and 1.68 and 1.75 s with the wires doubled.

| corner | codes found zpu/zpd, trim inner/outer | FFE pre/post | errors / compared | eyes lower, middle, upper (mV) | smallest width (UI) | energy (pJ/bit) | model agreement (%) | lane CPU-s a bit |
|---|---|---|---|---|---|---|---|---|
| tt | 27/27, -1/0 | 1/15 | 0 / 127 | 60.79, 63.02, 58.98 | 0.356 | 0.3530 | 4.81 | 1.46 |
| ss_cold | 38/39, 0/1 | 1/15 | 0 / 127 | 56.65, 58.94, 56.27 | 0.347 | 0.3096 | 2.50 | 1.38 |
| ss_hot | 41/40, 0/1 | 1/15 | 0 / 127 | 55.17, 59.27, 53.31 | 0.345 | 0.3073 | 1.09 | 1.37 |
| ff_cold | 15/15, 0/1 | 1/15 | 0 / 127 | 63.44, 68.75, 62.60 | 0.353 | 0.3940 | 3.79 | 1.51 |
| ff_hot | 16/16, 0/-1 | 1/15 | 0 / 127 | 62.33, 67.79, 60.31 | 0.347 | 0.3704 | 5.77 | 1.40 |
| ss_cold, wires x2 | 38/39, 0/1 | 1/15 | 0 / 127 | 57.34, 58.83, 54.55 | 0.352 | 0.3292 | 3.72 | 1.75 |
| ss_hot, wires x2 | 41/40, 0/1 | 1/16 | 0 / 127 | 54.79, 52.06, 54.53 | 0.369 | 0.3280 | 3.06 | 1.68 |

## Energy by block

Each block group has its own supply in the lane deck. At tt (sign-off `lane` bench, the release run of commit ba36d9e,
schematic, PRBS at the lane's FFE setting, over the 127 compared symbols):

| group | cells | supply | energy (pJ/bit) | share of the groups (%) |
|---|---|---|---|---|
| clock buffers | clkbuf x4 | `vdd_clock` | 0.0054 | 1.6 |
| divider and 2:1 stages | clkdiv, ser21 x24 | `vdd_ser` | 0.0045 | 1.3 |
| muxes | mux4 x6 | `vdd_mux` | 0.0112 | 3.3 |
| pre-drivers and trim front ends | predrv, front ends of sst_trim | `vdd_predrv` | 0.0982 | 28.7 |
| output stage | sst_unit, legs of sst_trim, pads | `vdd_out` | 0.2231 | 65.2 |
| sum of the groups | | | 0.3424 | 100 |
| calibration path, mission mode | selector, comparator, bench dividers for the replica and ladder | `vdd_tx` | 0.0106 | |
| `energy_pj_per_bit`, all six supplies (limit 0.5 at tt) | | | 0.3530 | |

The calibration path sits on the pads in mission mode with its own source. Nearly all of its share is
drawn by the bench's dividers that stand for the replica nodes and the ladder behind the selector. The
replica and the ladder themselves have no power-down and would draw about 0.43 mW (0.013 pJ/bit) in
mission mode, which the lane's deck does not hold.

## Link budget

The link budget (Link budget) follows the signal at tt and ss_hot from the driver's swing to the far-end
eye, block by block, with each line marked model or schematic, against the lanes of the release run of commit ba36d9e. At tt the budget's smallest eye is 55.16 mV against the lane's 58.98 mV, and at ss_hot 43.83 mV against 53.31 mV, so the budget is conservative by 3.82 and 9.48 mV. Most of that margin is the serialiser's timing lines (quarter-phase skew, clkbuf duty-cycle distortion, ser21 and mux4 data-dependent delay), which the budget adds linearly at their peaks. ISI closes 0.613 (tt) and 0.636 UI (ss_hot) of the width, over the architecture's 0.40 UI share, which is listed on the pending list as out of reach. ser21 with mux4 take 0.042 UI at ss_hot, within their 0.05 UI share with ser21 counted in full. The lane's widths, 0.356 and 0.345 UI, meet the 0.25 UI limit.

## Wire-load study

With every wire load of the driver and its pre-drivers doubled, each bench calibrating itself again,
the smallest far-end eye falls by 1.73 mV at ss_cold (to 54.11 mV) and 1.08 mV at ss_hot (to 52.40 mV), the energy rises by 0.020 pJ/bit (6.4 and 6.7 %), the return loss falls by 0.16 to 0.17 dB, and the levels and impedance move only where the calibration chose another trim code (ss_hot, RLM after trim 0.9974, impedance 46.83 to 53.35 ohm). Every figure stays within its limit. The table, the reasons for each move and the plot are in Wire-load study.

## Block figures

Block benches by hand (2026-12-20, and 2026-12-21 for clkbuf, mux4 and driver_tran after the mux4
change), at the first-cut codes of benches/lane_codes.toml where the driver is concerned, and the `timing`
bench of the CI run of commit 2fc1f3c; schematic.

| block | figure | value | corner | from |
|---|---|---|---|---|
| clkbuf | output edge (limit 15 ps) | 9.2 ps; 13.3 ps | tt; ss_hot | benches/blocks/clkbuf.py, schematic |
| clkbuf | delay, in to out (non-inverting) | 16-18 ps | tt | same |
| clkdiv | CK0 to ck2g | 35 / 31 ps (rise/fall); 48 / 42 ps | tt; ss_hot | benches/blocks/clkdiv.py |
| clkdiv | sel23 after CK180; ck1g after ck2g | 27 ps; 29 ps | tt | same |
| ser21 | retime clock to q | 24 / 23 ps; 38 / 34 ps | tt; ss_hot | benches/blocks/ser21.py |
| ser21 | droop of dynamic nodes while holding | <= 31 mV | tt, ss_hot, ff_hot | same |
| serialiser | least sample-to-edge margin (R1, >= 40 ps) | 68.8 / 54.4 / 47.7 / 81.8 / 78.2 ps, d2g launched at both ends of its window | tt / ss_cold / ss_hot / ff_cold / ff_hot | benches/timing.py (the `timing` bench, the release run of commit ba36d9e) |
| serialiser | slot order at the mux4 outputs | in order | all five | same |
| serialiser | quarter-phase skew (budget 0.03 UI = 1.9 ps) | 0.50-0.59 ps | all five | same |
| mux4 | output edge into 45 fF (main) / 20 fF (pre, post) | 12.3-13.3 / 11.0-12.0 ps; 20.2-20.5 / 18.1-18.4 ps | tt; ss_hot | benches/blocks/mux4.py |
| mux4 | data-dependent delay, main / pre-post (budget 0.05 UI = 3.1 ps) | 0.92 / 0.31; 0.63 / 0.62; 1.08 / 1.65; 1.54 / 1.17; 1.57 / 1.03 ps | tt; ss_cold; ss_hot; ff_cold; ff_hot | same |
| driver | levels into 50 ohm per side to vdd/2 | +-326.9 / +-109.2 mV, RLM 0.999 before trim | tt | benches/driver_block.py |
| driver | output impedance, four levels, both sides | 49.85-50.31 ohm (codes 27) | tt | same |
| driver | impedance code step (limit 1.5 %) | 1.24-1.29 % | tt | same |
| driver | trim step | 0.729 mV single-ended (1/8 unit, from the unit count) | tt | same |
| driver | trim reach: inner levels, outer levels, each alone | +-10.84 %, +-10.79 % of a level step; the other set moves 0.00 % | tt | benches/driver_block.py --trim-range |
| driver | pad-node capacitance beside the pad | 50 fF (1 GHz), 40 fF (8 GHz) | tt | same, .ac |
| driver | differential return loss, 10 MHz-8 GHz | 12.8 dB worst (at 8 GHz) | tt | same, .ac |
| driver | post-cursor 0..18 units; pre 0..10 units | 0..8.93 dB, step <= 0.83 dB; 0..3.83 dB, step <= 0.47 dB | tt | doc/driver_dc_table.md |
| driver | pad rise / fall (20-80 %) at 16 GBd, codes 27 | 9.9 / 12.9 ps | tt | benches/blocks/driver_tran.py |
| channel | 5 m loss at 2.56 GHz; whole channel at 8 GHz | 17.00 dB; 9.98 dB (14 dB variant 13.97 dB) | - | benches/channel.py, model and ngspice .ac |
| channel | far-end delay (pulse peak) | 5.59 ns | - | model/spice/channel.sp header |
| comparator | input pairs m=8 (n and p), integration capacitors 100 / 80 fF | design values | | circuits/comparator.sp |
| selector | off-state load on each pad, its 2 fF of wire included | 1.80-2.38 fF | all five | `driver` bench, the CI run of commit 2fc1f3c, .ac |
| refladder | 1024 taps, 5 ohm units | step 0.649-0.718 mV | all five | `driver` bench, the CI run of commit 2fc1f3c |
| replica | pull-up and pull-up over pull-down copies, N_r = 2, R_ext 1.5 kOhm | crossing codes 27/27 (tt) to 42/40 (ss_hot) | all five | `lane` bench, the CI run of commit 2fc1f3c |

## Plots

| plot | made by | from |
|---|---|---|
| ![channel loss](plots/channel_loss.png) | `make channel-plot` | the channel's model and its ngspice netlist |
| ![far-end eye, tt](plots/lane_eye_tt.png) | `make eye-plots` (or `make lane`) | lane at tt, the release run of commit ba36d9e, schematic |
| ![far-end eye, ss_hot](plots/lane_eye_ss_hot.png) | `make eye-plots` | lane at ss_hot, the release run of commit ba36d9e, schematic |
| ![bathtub at 1e-12](plots/bathtub_tt.png) | `make model-plot` | model at tt from the driver's step at the first-cut codes, pre 1 / post 15 |
| ![training trace](plots/training_trace.png) | `make logic-trace` | RTL sequencer in Icarus on the model with the tt curves, run by hand, 4973 decisions |
| ![wire study](plots/wire_study.png) | `make wire-study` | the CI run of commit 2fc1f3c, schematic |
| ![routed logic](plots/logic_layout.png) | `make flow-plot` | the logic routed by the kit's stock flow in the release run of commit ba36d9e (metal layers M1 to M7) |

`make datasheet-plots` makes all of them. The eye plots and the wire study read a sign-off run
(`SIGNOFF_RUN`, by default build/signoff/pam4tx).

## Limitations

- The design is pre-layout: no analog block is drawn, and the wire loads are estimates. The logic is
  placed and routed on ASAP7 by the kit's stock flow (Logic, Layout and timing), and its timing is
  signed off at the cells' slow and fast Liberty corners, not at the analog corners. At the slow one
  (0.63 V, 100 C) the d2g lines reach their pins 135.7 ps after the `ck2g` rise, inside the
  serialiser's R + 140 ps, but their setup slack with the 10 ps uncertainty is -5.7 ps.
- The lane samples all three eyes at one instant, the middle eye's centre. The outer eyes' open
  ranges sit 0.014 to 0.030 UI later (model), so their early side is the shorter one.
- The slowest buffered quarter-phase edge in the serialiser's timing bench at ss_hot is 15.0 ps
  (20 to 80 %), at the clkbuf's 15 ps limit.
- The lane's eyes are pattern eyes of 127 symbols without noise or jitter. Rates come only from the
  model, as estimates.
- Where the comparator's offset moves with common mode near vdd/2, the swapped searches leave the
  pull-up code two codes below the replica's crossing for one seed at ss_cold (three on a finer offset
  curve), with the impedance at the code found still within 45 to 55 ohm.
- The replica and the ladder have no power-down.

The items still open are on signoff/pending, which CI prints.
