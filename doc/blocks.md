# Blocks of the data path

The data path from the logic's d2g lines to the pads is built from nine leaf blocks, each one subcircuit
in `circuits/`. The serialiser (clkbuf, clkdiv, ser21 and mux4) turns 48 d2g lines at 2 GHz into six
16 GBd streams, the MSB and LSB of the pre, main and post taps. The driver (ffe_decode, predrv, sst_unit,
sst_trim and pad) weights those streams into pad P and pad N. Every port list ends with `vdd vss`, which the
tables below leave out. sst_trim has one supply port more, and the wiring levels have one supply port for
each group of blocks (Supplies and energy by block). Loads between blocks are those of the floorplan
(Floorplan and wire loads), and the measured figures of each block are in the datasheet.

## clkbuf

clkbuf buffers one 4 GHz quarter phase with two inverters, so `out` follows `in`. Four are placed, one a
phase.

| port | direction | function |
|---|---|---|
| `in` | input | raw quarter phase from the bench |
| `out` | output | buffered quarter phase |

Each buffer drives six mux4 (14 fins of gate each: NMOS of 3, 2 and 1 fins, PMOS of 4, 3 and 1), six ser21
retime clocks (four gates, 6 fins), the clkdiv on CK0 and CK180 (TSPC clock gates) and the 12 fF wire of
the floorplan. That is about 130 fins of gate and 21 fF in all (estimate). The output edge must stay
within 15 ps (20-80 %) into that load at every corner, and ss_hot sets the size.

## clkdiv

clkdiv divides the buffered CK0 for the 2:1 stage and for the logic. Its flops are TSPC (true
single-phase clock) with an inverting output.

| port | direction | function |
|---|---|---|
| `ck0` | input | buffered CK0, root of the divider |
| `ck180` | input | buffered CK180, clock of the sel23 flop |
| `rstb` | input | reset, active low |
| `ck2g` | output | CK0 / 2, toggles on every CK0 rise |
| `ck2g_b` | output | complement of `ck2g` |
| `sel23` | output | `ck2g` re-timed on CK180 rising, select of ser21 groups 2 and 3 |
| `ck1g` | output | CK0 / 4, toggles on every `ck2g` rise, clock root of the logic |

| flop | clock | D | output |
|---|---|---|---|
| T1 | `ck0` | its own Q | `ck2g` |
| S | `ck180` | `ck2g_b` | `sel23`, the value of `ck2g` at the CK180 edge |
| T4 | `ck2g` | its own Q | `ck1g` |

Reset forces the precharge node of T1 and T4 high and pulls their Q low. T4 has a Q pull-down of its
own because its reset must hold while `ck2g` is stopped. `sel23` edges come one clock-to-q after the
CK180 rise, 125 ps after CK0.

`ck2g` leaves through two inverters into about 45 fF and `ck2g_b` through three smaller ones into about
35 fF (24 ser21 and the 16 fF wire). They are sized to arrive within a few ps of each other. The `sel23`
buffer drives about 20 fF (12 ser21 at 12 fins of gate and 8 fF of wire). The CK0 to `ck2g` delay
(t_div) is on the critical path of the 2:1 stage, because with the switching of the ser21 select node it
makes the select delay, which must stay within 85 ps. T4 and the `ck1g` buffer are not timing-critical.
The benches load `ck1g` with a stated stand-in for the logic. The block has 53 devices.

While `rstb` is low, `ck2g` and `ck1g` are held low and `sel23` goes low after one CK180 edge. CK0 and
CK180 keep running. `rstb` must be released while CK0 is low at the `ck0` pin, at least 40 ps before the
next CK0 rise, because a release while CK0 is high lets the divider toggle at the release itself. The
first CK0 rise after the release gives the first `ck2g` rise and, with it, the first `ck1g` rise.

## ser21

ser21 is the 2:1 stage. It takes two d2g lines at 2 GHz and gives one 4 Gb/s line to a mux4 input, and
24 are placed. da and db are captured on `ck2g` falling and db is re-timed once more on the next `ck2g`
rising. The select node x passes da while `sel` is low and db while `sel` is high, and a retime flop
samples x on its quarter phase.

| port | direction | function |
|---|---|---|
| `da` | input | d2g line of slot i (group i) |
| `db` | input | d2g line of slot i + 4 |
| `ck2g`, `ck2g_b` | input | 2 GHz clock and its complement |
| `sel` | input | `ck2g` for groups 0 and 1, `sel23` for groups 2 and 3 |
| `ckret` | input | buffered quarter phase (i + 2) x 90 deg for group i |
| `q` | output | the slot as sent, to one mux4 input |

Back-to-back latches that share a phase are merged, which leaves 35 devices:

| path | stage | circuit | node |
|---|---|---|---|
| da | capture master | C2MOS latch, open while `ck2g` high | a1 = not da |
| da | select leg A, capture slave | C2MOS latch, open while `ck2g` and `sel` are low | x = da |
| db | capture master | transmission gate, open while `ck2g` high | b1 = db |
| db | capture slave, re-time master | C2MOS latch, open while `ck2g` low | b2 = not db |
| db | select leg B, re-time slave | C2MOS latch, open while `ck2g` and `sel` are high | x = db |
| x | retime | TSPC flop on `ckret` rising, then an inverter | q = x |

Every C2MOS stage inverts and db passes one latch more than da, so the db capture master is a
non-inverting transmission gate. Its input is a driven d2g line, so it shares no charge when it opens.
Both paths invert twice and `q` carries the slot as sent.

With `sel` = `ck2g` (groups 0 and 1) one leg always drives x. With `sel` = `sel23` (groups 2 and 3) both
legs are off for about 100 ps after each `ck2g` edge and x holds its value dynamically. The retime flop of
group 3 samples within that hold. In the select legs the `sel` devices sit next to x and the `ck2g`
devices one node in. With `ck2g` next to x, the edge that ends one leg's drive joined x to the other
stack's discharged inner node and x lost 90 to 110 mV. The select legs are 3-stacks, PMOS of 4 fins and
NMOS of 2, because x must switch within about 20 ps of a `sel` edge at ss_hot with the junctions. Elsewhere the data device sits at the rail.

The dynamic nodes a1, b1 and b2 hold for at most 250 ps (half a `ck2g` period) and x for about 100 ps.
On the block bench (benches/blocks/ser21.py, schematic) a held node moved at most 31 mV from its rail at
tt, ss_hot and ff_hot, leakage and clock coupling together, and x of group 2 at most 27 mV. The off
current of one fin at ff_hot with Vds = vdd is about 2 nA (NMOS) and 3 nA (PMOS).

## mux4

mux4 is the quarter-rate CMOS 4:1 of one stream, four 4 Gb/s inputs to 16 GBd. Six are placed, for MSB
and LSB of the pre, main and post taps. The output y equals d_i while CK(i x 90) is high and
CK((i + 1) x 90) is low, so slot j leaves at T0 + 62.5 j ps. T0 is the CK0 rise at the block's `ck0` pin
plus its clock-to-y delay.

| port | direction | function |
|---|---|---|
| `d0` .. `d3` | input | data of windows 0 to 3, from ser21 groups 0 to 3 |
| `ck0`, `ck90`, `ck180`, `ck270` | input | buffered quarter phases |
| `y` | output | the 16 GBd stream |
| `drive` | parameter | 1 for a main stream (8 fF of wire and 19 fF of predrv and trim inputs of both sides, Floorplan and wire loads), 0.5 for pre and post (6 fF of wire and 5 fF of inputs) |

Each mux4 makes its own four windows from the phases at its pins. Window i is open while CK(i) is high
and CK(i + 1) is low. Its PMOS enable wb_i is a NAND2 of CK(i) and CK(i + 3), and its NMOS enable w_i a
NOR2 of CK(i + 1) and CK(i + 2). Both open on the complementary pair CK(i) rising and CK(i + 2) falling
and close on the next pair, and in each gate the input of the opening edge drives the device next to
the output. The four windows come from identical gates, so their width and delay do not depend on the
slot. They open about 10 ps after the CK(i) rise at the pins and are 68 ps wide at ss_hot (65 ps at
ff_cold), so neighbouring windows overlap by a few picoseconds. Between different bits the two
branches then oppose each other briefly, in the same way at every edge. Between equal bits they drive m
the same way and y does not move.

Each branch is a 2-stack clocked inverter onto the shared node m, which is not d_i in window i. The data
device sits at the rail and the window device next to m, so only the branch whose window is open
touches m. The data arrives 125 ps before its window (ser21 retime), and m switches on the opening edge
of a window. The inner node of the side whose data device is off floats and joins m when the window
opens. Each inner node is therefore reset to its rail outside its own window (p_i to vdd while w_i is
low, n_i to vss while wb_i is high, 1 fin each), so that it brings the same charge to m whatever the
branch's previous bit was. Without the resets that bit, four symbols back, moved the clock-to-y delay by
3.3 ps at ss_hot. Each phase drives 12 fins of gate a mux4.

The output stage is three inverters (y = not m = d_i), the last two scaled by `drive`. The last one is
sized for 12 ps edges (20-80 %) into a main stream's load at ss_hot. The P to N ratios of the window
devices and of the output stage were set so that the rising and falling delays of y agree within 0.6 ps
at every corner below. The block has 62 devices.

| figure (limit) | ss_hot | ss_cold | tt | ff_cold |
|---|---|---|---|---|
| data-dependent delay, main / pre and post, ps (<= 1.7) | 0.57 / 0.50 | 0.16 / 0.44 | 0.07 / 0.30 | 0.27 / 0.32 |
| clock-to-y delay, main / pre and post, ps | 63.6 / 58.6 | 57.3 / 52.7 | 46.4 / 42.2 | 34.9 / 31.6 |
| output edges 20-80 %, main, rise / fall, ps (<= 12 at ss_hot) | 11.8 / 11.7 | 10.0 / 10.4 | 8.0 / 8.3 | 5.7 / 6.1 |
| power of one mux4, PRBS, uW | 88 | 86 | 97 | 109 |

The data-dependent delay is the largest less the smallest clock-to-y delay over every edge of y (rising
and falling, every branch, every preceding bit pattern). The figures are from the block bench
(`python3 benches/blocks/mux4.py --corner <corner>`), run by hand on the schematic on 2026-12-21, with
the slot order right at each corner. ff_hot was not run.

## Serialiser wiring

`circuits/top/serializer.sp` wires four clkbuf, the clkdiv, 24 ser21 and six mux4. It is written by
scripts/serializer.tcl (`make serializer-netlist`) and is not edited by hand.

| port | direction | function |
|---|---|---|
| `d2g47` .. `d2g0` | input | from the logic, line = tap x 16 + slot x 2 + bit (tap 0 pre, 1 main, 2 post, bit 1 the MSB) |
| `ck0`, `ck90`, `ck180`, `ck270` | input | raw 4 GHz quarter phases, buffered inside by clkbuf |
| `rstb` | input | reset, active low |
| `prem`, `prel`, `mainm`, `mainl`, `postm`, `postl` | output | the six 16 GBd streams |
| `ck2g`, `ck1g` | output | clocks of the logic |
| `vdd_clock` | supply | the four clkbuf |
| `vdd_ser` | supply | clkdiv and the 24 ser21 |
| `vdd_mux` | supply | the six mux4 |
| `vss` | supply | ground |

Pre and post arrive already inverted by the logic and nothing inverts them here, so every output
carries its d2g bits as sent. The wiring holds the floorplan's loads (times `cap_scale`): 6 fF on each
d2g line, 12 fF on each buffered phase, 16 fF on `ck2g` and on `ck2g_b`, 8 fF on `sel23` and 2 fF on each
ser21 output. The stream wires on the mux4 outputs (8 fF main, 6 fF pre and post, also times
`wire_scale`) belong to the driver's netlister. The predrv inputs and the logic's clock inputs on `ck2g`
and `ck1g` are not included either, and benches without the driver load each stream with its wire and a
stated stand-in of the inputs (Floorplan and wire loads).

### Timing

R is a `ck2g` rising edge at the serialiser's `ck2g` port, and F the fall before it (R less the
clock's low time). The logic launches the word of R's cycle on F, and the serialiser captures it on
the next fall, C = F + 500 ps = R + 250 ps, one whole `ck2g` cycle after the launch (architecture,
section 2). The d2g lines may change within F + 60 ps to F + 400 ps at the serialiser's d2g ports: the
early end is 60 ps after the capture of the word before, the late end 100 ps before the capture of this
word. T0 is the buffered-CK0 rise at the mux4 at which slot 0 of R's word leaves. T0 = R + 500 ps -
t_div, where t_div is the delay from the buffered CK0 rise to the `ck2g` rise. Slot j leaves the mux4
outputs (50 % crossing) at T0 + 62.5 j + t_mux, where t_mux is the delay from the buffered phase to
the output. t_div and t_mux move together, so slot 0 crosses at R + 500.5 to 503.8 ps at all five
corners.

| corner | t_div (ps) | T0 - R (ps) | t_mux (ps) | slot 0 - R (ps) |
|---|---|---|---|---|
| tt | 41.4 | 458.7 | 43.1 | 501.8 |
| ss_cold | 50.8 | 449.4 | 53.8 | 503.1 |
| ss_hot | 55.8 | 444.3 | 59.5 | 503.8 |
| ff_cold | 32.0 | 468.2 | 32.3 | 500.5 |
| ff_hot | 35.1 | 465.0 | 35.8 | 500.9 |

The timing bench (benches/timing.py, the `timing` bench of sign-off) launches its four words
alternately at the two ends of the d2g window at every corner, late (F + 400 ps) and early
(F + 60 ps), measured at the d2g ports, with F taken from the `ck2g` rises and falls that its first
run measures. A late launch followed by an early one leaves the data valid for 160 ps around its
capture, 100 ps before it and 60 ps after. Each d2g source is set ahead of its aimed port crossing by
the delay of the bench's d2g driver, which the bench's first run measures. Because that run predicts R
1 to 7 ps late, every launch is aimed 10 ps past its end, and the bench fails when a d2g edge falls
short of it. The least margin is taken over every element and both ends. The capture margins of each
end are charged to the d2g edges of that end, the hold side after an early edge and the setup side
before a late one. At tt and the fast corners the early end's hold side now holds the least margin; at
the slow corners the retime flops do, as before.

| corner | latest early edge - F (ps) | earliest late edge - F (ps) | capture margin, early (ps) | capture margin, late (ps) | least margin (ps) | slot order |
|---|---|---|---|---|---|---|
| tt | 52.3 | 412.3 | 52.0 | 86.5 | 52.0 | right |
| ss_cold | 55.0 | 414.8 | 54.5 | 83.5 | 51.3 | right |
| ss_hot | 55.4 | 415.0 | 54.4 | 82.9 | 44.0 | right |
| ff_cold | 50.3 | 410.5 | 50.2 | 88.7 | 50.2 | right |
| ff_hot | 50.3 | 410.4 | 50.1 | 88.6 | 50.1 | right |

The figures in both tables are from benches/timing.py (schematic), run by hand once at each corner on
the working tree of the d2g launch on the fall (2026-12-22, one job a corner, five at once beside the
flow). `--launch-ps EARLY LATE` (`make timing LAUNCH_PS="EARLY LATE"`) moves the window ends, after F,
for hand runs. The first contract launched on R within R - 60 to R + 140 ps; its figures are in the
history of this file.

### Reset

`rstb` must be held low for at least two CK0 periods and released while CK0 is low at the clkdiv, at
least 40 ps before the next CK0 rise. The bench releases it 40 ps after a raw CK0 falling edge. The first
buffered-CK0 rise after the release gives the first `ck2g` rise (R_1) and the first `ck1g` rise. The word
of R_1's cycle is the first word sent, and its slot 0 leaves at about R_1 + 500 ps.

## predrv

predrv is the pre-driver of one unit pair. Unit i of side P and unit i of side N share it, because the
tap select is the same on both sides. It selects stream a (main) or stream b (pre or post) statically,
splits the result into the two sides' polarities and buffers each side's data lines to sst_unit. The
impedance codes act in sst_unit.

| port | direction | function |
|---|---|---|
| `am`, `al` | input | stream a (main), MSB and LSB |
| `bm`, `bl` | input | stream b (pre or post), MSB and LSB |
| `sel`, `selb` | input | static, `sel` = 1 takes stream a and `sel` = 0 stream b, `selb` its complement |
| `pm`, `pl` | output | side P data lines (MSB, LSB), low pulls up so that pad P follows the data |
| `nm`, `nl` | output | side N data lines, the complement, so that pad N follows the inverted data |
| `mult` | parameter | number of unit pairs with identical static controls |

Each bit passes an AOI22 tap select (2 fins, 2 fins of gate on each input), a splitter (1 fin), an
inverter of 3 fins and an inverter of 8 fins into its data line. The N-side inversion sits in the
splitter: side N takes the select output through an inverter and side P through an always-on
transmission gate of the same size, so both sides see one stage of equal delay there. Everything after
the splitter is alike on both sides.

An MSB data line carries one sst_unit sub-leg, about 37 fins of leg gates behind the gating
transmission gates, 12 gate nodes of 0.15 fF and 1 fF of wire, about 5 fF in all. An LSB line carries
about 22 fins (about 4 fF) behind the same inverters and is a little faster. A main stream loads the
predrv of all 56 unit pairs and the 12 trim front ends, 13.7 to 18.7 fF over the corners besides its 8 fF
of wire, and a post stream 3.6 to 5.0 fF (Floorplan and wire loads). A unit pair takes 40 devices.

## ffe_decode

ffe_decode turns the logic's FFE codes into the tap selects of the driver's unit groups. Of the 56 unit
pairs, 28 are always on main. The 18 post-capable pairs form groups of 1, 2, 4, 8 and 3 and the 10
pre-capable pairs groups of 1, 2, 4 and 3, and each group shares one select pair, so each group is one
instance of predrv and sst_unit.

| port | direction | function |
|---|---|---|
| `pre3` .. `pre0` | input | FFE_PRE, 0..10 units on the pre tap, 0 outside READY |
| `post4` .. `post0` | input | FFE_POST, 0..18 units on the post tap, 0 outside READY |
| `sel_po1` `selb_po1` .. `sel_po3` `selb_po3` | output | selects of the post-capable groups of 1, 2, 4, 8 and 3 units |
| `sel_pr1` `selb_pr1` .. `sel_pr3` `selb_pr3` | output | selects of the pre-capable groups of 1, 2, 4 and 3 units |

A group's `selb` is high when the group is on its tap, and its `sel` is the complement. With the post
code c, the 3-unit group takes c4, and the binary groups take c below 16 and c - 3 (13 to 15) from 16 to
18:

| group | on its tap when |
|---|---|
| 3 units | c4 |
| 8 units | c3 or c4 |
| 4 units | c2 or c4 |
| 2 units | c1, or c4 and c0 |
| 1 unit | c0 xor c4 |

The pre groups follow the same rule with the pre code's bit 3 in place of c4 (8 to 10 become 3 + 5 to
7). A code above the register's range (refused by the register block) gives some other count. The decode
is static CMOS on `vdd_predrv` (NOR2, AOI21 and AOI22 gates with an inverter for each complement, 66
devices). The gates have 2 fins so that a select settles within 300 ps at every corner into its group's
predrv selects (8 fins of gate a unit pair) and 4 fF of line. `benches/blocks/ffe_decode.py` steps FFE_POST
through 0 to 31 and FFE_PRE through 0 to 15 into those loads and counts the units on each tap at every
legal code (41 checks, in `make test` at tt; by hand at the other four corners with no error).

## Driver wiring

circuits/top/driver.tcl writes the one driver netlist of the design, both sides with their pads. Every
control is a pin, as the slice's wiring drives it from the logic and its code register.

| port | direction | function |
|---|---|---|
| `prem` `prel` `mainm` `mainl` `postm` `postl` | input | the six 16 GBd streams from mux4 |
| `padp` `padn` | output | the pads |
| `ffe_pre3` .. `ffe_pre0`, `ffe_post4` .. `ffe_post0` | input | FFE codes, to ffe_decode |
| `en_pu_p5` .. `en_pd_b_n0` | input | pull-up and pull-down codes and complements of side P and side N (48) |
| `tselm_p0` `tsell_p0` `tpos_p0` `tposb_p0` .. `tposb_n5` | input | trim segments' selects, six segments a side (48) |
| `vdd_predrv` `vdd_out` | supply | pre-drivers, ffe_decode and trim front ends; legs and pads |

The main group (28 units) has its select tied to main. Each FFE group is a predrv with `mult` = its
units, stream a from main and stream b from its tap, and an sst_unit of the same `mult` on each side.
Each trim segment is its own sst_trim. The FFE codes are 0 outside READY, so every unit is on main while
the slice calibrates and the levels are those of 56 units.

## sst_unit

sst_unit is one SST unit of one side, 3 kOhm (1/60 of the 50 ohm side). It carries both bits at 2:1, as
an MSB sub-leg of 4.5 kOhm and an LSB sub-leg of 9 kOhm. Each sub-leg has an always-on base leg (0.645
of its conductance) and six binary calibration legs (0.0125 to 0.4 of it). Every leg is a CMOS pair with
its own series resistor, so the conductance is linear in the code. The range is 0.645 to 1.432 of
nominal (impedance +55 % to -30 %), and the code LSB is 1.25 % of nominal.

| port | direction | function |
|---|---|---|
| `dm`, `dl` | input | MSB and LSB data lines from predrv, high pulls down (an inverter leg) |
| `en_pu5` .. `en_pu0`, `en_pu_b5` .. `en_pu_b0` | input | pull-up code and its complement, static from the code register |
| `en_pd5` .. `en_pd0`, `en_pd_b5` .. `en_pd_b0` | input | pull-down code and its complement |
| `out` | output | the side's output bus, to the pad block |
| `mult` | parameter | number of units with identical static controls (m on devices, R / mult, C x mult) |

A binary leg's gate is fed from the data line through a static transmission gate and pulled off when its
bit is 0, one transmission gate and one pull-off device a gate. A static enable device stacked in each
leg costs fewer devices (4 a leg against 8), but it adds a 0.15 fF stack node behind every data device
that the pad sees through the leg resistor, about 60 fF more on the pad node. A NAND or NOR gate per leg
costs 10 devices a leg. The unit has 100 devices.

The on-resistance of a 1-fin device at tt (Vds 0.05 to 0.35 V) is 5.4 to 9.3 kOhm (NMOS) and 7.4 to
11.6 kOhm (PMOS). The devices take 15 to 20 % of each big leg, so the leg is mostly resistor and the
levels stay linear. Each leg's share, resistance and device resistance are noted beside it in the file.

## sst_trim

sst_trim is a trim segment of one side: a sub-leg whose data is a static choice of the main MSB (M), the
main LSB (L) or their inverses. The differential levels then move as V ~ A m + B l (m, l = +-1), with the
inner levels at +-(A - B) and the outer at +-(A + B). Each side has 4 units of trim in six binary
segments (2, 1, 1/2, 1/4, 1/8 and 1/8 unit). Every segment always drives, so the total conductance is
constant. A constant choice (no data) is not offered, because a constant on one side offsets every
differential level alike.

| port | direction | function |
|---|---|---|
| `mm`, `ml` | input | main stream MSB and LSB (the mux4 outputs, shared with the units' predrv) |
| `selm`, `sell` | input | static, `selm` = 1 takes the MSB and `sell` = 1 the LSB (one of them high) |
| `pos`, `posb` | input | static, `pos` = 1 passes the bit (pad up when the bit is 1), `pos` = 0 its inverse |
| `en_pu5` .. `en_pu3`, `en_pu_b5` .. `en_pu_b3` | input | top three bits of the units' pull-up code and complement |
| `en_pd5` .. `en_pd3`, `en_pd_b5` .. `en_pd_b3` | input | top three bits of the units' pull-down code and complement |
| `out` | output | the side's output bus |
| `vdd_front` | supply | the front end, placed before `vdd vss` (the legs are on `vdd`) |
| `weight` | parameter | the segment's weight in units (2, 1, 1/2, 1/4 or 1/8) |
| `mult` | parameter | number of identical segments in the instance (whole copies, front ends too) |

### Trim code

The inner code `ti` and the outer code `to` each run from -16 to 16 and shift the inner and outer levels
in steps of 1/4 unit of the side's sum (0.73 mV single-ended at tt, 0.67 % of a level step). The sum on
M is a = ti + to and the sum on L is b = to - ti, both in 1/8 units. Each segment goes to one of +M, -M,
+L and -L (sign in the side's own sense, + follows the side's data) so that the signed sums are a and b,
with the fewest distinct choices first. The same search is in pam4tx/driverdc.py (`trim_segments`) and in
circuits/top/driver.tcl. The reach is 2 units (16 steps), +-10.7 % of a level step of the 56 tap units.
The neutral code (0, 0) sets +M on the 2-unit segment and -M on the rest (1 + 1/2 + 1/4 + 1/8 + 1/8),
which cancel and move nothing.

Measured on transistors at the first-cut codes without mismatch (`benches/driver_block.py --trim-range`,
by hand at ss_cold and tt on 2026-12-21, schematic), the first code (1/8 unit moved from -M to -L or +L)
shifted the inner levels by 0.672 % and the outer by 0.669 % (ss_cold) and 0.670 % (tt) of a level
step, and code 16 alone reached 10.70 % (ss_cold) and 10.78 % (tt). The other corners were not run with
these segments.

### Circuit

Each segment is drawn as its own instance at its own `weight` with its own select pins. Every device
has whole fins at every weight.

The front end is an AOI22 select (2 fins), a pass gate or inverter for the polarity (the splitter of
predrv), a static pick of two pass gates, an inverter of 3 fins and an inverter of 10 fins into the data
line. It has one pass gate more than the units' pre-driver. It does the pre-driver's work for the
segment, so it is on its own supply port, `vdd_front`, and the lane books its energy with the
pre-drivers. The legs, with their gating transmission gates and pull-off devices, are on `vdd`. On chip
both ports are `vdd_tx`. The front end is the same at every weight and is sized for the 2-unit segment,
whose data line carries about 94 fins of leg gates, 6 gate nodes and 1 fF of wire (about 8 fF). A
1/8-unit segment's data line carries 9 fins of leg gates.

Each leg is the one-unit leg scaled by 1 / `weight`. A device of k fins at one unit has
max(1, nint(k x `weight`)) fins, and the leg's resistor is the leg's resistance over `weight` less the
mean on-resistance of its P and N devices at those fins. Below one unit the devices are larger than
their share of the leg, so they take less of its resistance and the levels stay linear. The sizes at
`res_scale` = 1, fins P/N, resistor and the devices' share of the leg:

| weight (units) | base leg | bit 5 | bit 4 | bit 3 | gating devices |
|---|---|---|---|---|---|
| 2 | 24/18, 1.78 k, 18 % | 18/12, 3.20 k, 15 % | 8/6, 6.33 k, 16 % | 4/4, 12.95 k, 14 % | 2 fins |
| 1 | 12/9, 3.56 k, 18 % | 9/6, 6.40 k, 15 % | 4/3, 12.65 k, 16 % | 2/2, 25.90 k, 14 % | 1 fin |
| 1/2 | 6/4, 7.02 k, 19 % | 4/3, 12.66 k, 16 % | 2/2, 25.89 k, 14 % | 1/1, 51.80 k, 14 % | 1 fin |
| 1/4 | 3/2, 14.04 k, 19 % | 2/2, 25.88 k, 14 % | 1/1, 51.77 k, 14 % | 1/1, 111.8 k, 7 % | 1 fin |
| 1/8 | 2/1, 28.87 k, 17 % | 1/1, 51.75 k, 14 % | 1/1, 111.8 k, 7 % | 1/1, 231.8 k, 3 % | 1 fin |

The leg resistances at one unit are 4.35, 7.5, 15 and 30 kOhm, and the device resistances beside them
in the file are the tt estimates at the one-unit fins (0.79, 1.1, 2.35 and 4.1 kOhm). `nint` rounds a
half to the even integer in ngspice, so 4.5 fins become 4.

The segment takes the top three bits of the units' impedance code. Its base leg is 0.689 (0.645 plus half
the three dropped bits) and its binary legs are 0.4, 0.2 and 0.1. The trim is 4/60 of the side, so the
truncation (+-0.044 of its conductance) moves the side's impedance by at most 0.3 %. One unit of weight is
3 kOhm, 1.5 times the conductance of the unit's MSB sub-leg. A segment has 46 devices: 20 in the front
end, 2 in the base leg and 8 in each gated leg.

### Trim on transistors

The driver bench judges each seed's trim against the best pair of codes near it. From the seed's
levels at neutral trim and the level shifts measured at the first seed's trim extremes (linear in the
code, each trim from the extreme on its own side of zero), it predicts the levels of every pair within
four codes of the found one in each code and inside the trim's range, and takes the pair of highest RLM.
Where that is not the found pair, one held-level run on transistors measures it. `trim_shortfall` is the
largest over the seeds of that pair's RLM less the RLM at the found codes, never below zero, and it must
stay within 0.005, about one outer code. RLM does not change with the levels' scale, so pairs along a
line of about three outer codes to one inner code reach nearly the same RLM. Within 1e-9 of RLM the
search takes the pair that moves fewest codes in all, then the one that moves the inner code least.
The runs with doubled wires measure no best pair, because the wire-load study's rows read RLM and
impedance only.

A level error of the kind the trim exists for is a bench condition of its own. At the first seed the
bench writes its own copy of the seed's netlist with the resistors of every unit's LSB sub-leg (`Rlb` and
`Rl5` to `Rl0` of sst_unit) 2 % high, and in a second run 2 % low. It measures the pads' Thevenin sources
at neutral trim on that copy and keeps the seed's replica, comparator and trim steps, which the edit
does not touch. The logic calibrates on that plant, and the levels at neutral and at the found trim are
measured on the copy. The condition runs in the driver bench at tt, where its rows ask for codes other
than (0, 0), RLM after trim of at least 0.99 and a gain of at least 0.01 in both signs.
`make driver-lsb CORNER=<corner>` runs it alone and writes the condition's curves as logic-bench cases
(tests/cases/curves_lsb_<plus|minus>_<corner>.json).

| corner | LSB resistors | codes found (zpu, zpd, inner, outer) | RLM before trim | RLM after trim | change |
|---|---|---|---|---|---|
| tt | 2 % high | 27, 27, 0, +6 | 0.9753 | 0.9975 | +0.0222 |
| tt | 2 % low | 27, 27, 0, -6 | 0.9783 | 0.9948 | +0.0165 |
| ss_hot | 2 % high | 41, 40, 0, +5 | 0.9753 | 0.9984 | +0.0230 |
| ss_hot | 2 % low | 41, 40, 0, -5 | 0.9795 | 0.9973 | +0.0178 |
| ff_cold | 2 % high | 15, 15, 0, +7 | 0.9691 | 0.9991 | +0.0300 |
| ff_cold | 2 % low | 15, 15, 0, -5 | 0.9833 | 0.9954 | +0.0121 |

The figures are from runs by hand on 2026-12-23, schematic, first seed `mc1`, with the sequencer's
LEVELS' cross pairs and repeats (attempts record trim-never-worsens): tt from the driver bench
(`python3 benches/driver.py --corner tt`, commit 3865969, 93 CPU-s for both signs of 1721 for the
bench, with the machine loaded by a flow run), ss_hot and ff_cold from `make driver-lsb CORNER=<corner>`
(commit c16b0fc, 943 and 670 CPU-s). The condition needs 5 to 7 outer codes; the inner code stays 0 in
every run. The CI run's figures at tt are in the README. With the release's sequencer (three-code outer
hold) the same condition gave RLM 0.9967 to 0.9998 after trim (runs by hand at commits 27088cb to
7e39bd7).

The same tt run gave `trim_shortfall` 0.0001 to 0.0011 over the five seeds (the trim at (0, 0) but for
mc4 at outer +1, the best pair (-1, -3)), and the driver bench at ff_cold (commit 3865969, by hand,
1681 CPU-s) gave 0.0020: outer +1, +1, +2, +2 and +2 with inner 0 at the five seeds, RLM 0.9926 before
and 0.9968 to 0.9989 after trim, and `trim_never_worsens` +0.0042 there. Before LEVELS' repeats the release's
three-code outer hold left ff_cold at (0, 0) in four seeds (0.0063 short) and seed `mc5` moved the inner
code to -1 (RLM 0.9946, driver bench by hand at commit 7e39bd7).

## pad

pad is one output pad and the wire to it from its side's units.

| port | direction | function |
|---|---|---|
| `out` | input | the side's output bus from sst_unit and sst_trim |
| `pad` | output | the pad node, to the channel |

The wire is 20 um of wide driver metal, 4 fF on the floorplan ("unit out"), modelled as a pi of 2 + 2 fF
with 1 ohm of series metal. The 1 ohm is an estimate for a wide top-metal strap and only separates the
two nodes. The pad is 150 fF times `cap_scale`. The capacitance beside the pad must stay within 130 fF
nominal at 8 GHz, where it sets the return loss. The driver's share (drains, wire and leg nodes) is kept within 115 fF, which leaves 15 fF for
the off-state switch of the calibration selector.

No device sits on the pad node. The driver's share is the wire and the leg nodes of sst_unit and
sst_trim, whose device drains (with their junction areas) and 0.15 fF loads the pad sees through the leg
resistors. The base legs, behind the lowest resistance, stay in view at 8 GHz, while the nodes of the
small binary legs are partly hidden by their resistors. At tt the driver block bench (`--quick`, by
hand on 2026-12-21, schematic, first-cut codes, level +1) gave 97.9 fF at 1 GHz and 72.3 fF at 8 GHz,
and a differential return loss of 11.63 dB at 8 GHz, or 11.37 dB with each side's conductance moved to
1 / 55 ohm. At ss_cold the figures were 103.2 fF (pad P, 1 GHz), 53.5 fF (8 GHz), 11.51 dB and 11.27 dB.

### Pad-node capacitance and the impedance code

The capacitance beside the pad at 1 GHz follows the impedance code more than the corner. A binary leg
whose bit is 0 has both devices off, so its drain node floats, and the pad sees that node's junctions and
0.15 fF load in series with the leg's resistor. An enabled leg ties its node to a rail through an on
device of a fraction of the leg's resistance, which hides the node. The legs of bits 0 to 3 sit behind
655 ohm to 12.7 kOhm for the 56 main units, so a floating node of theirs counts almost in full at 1 GHz
and mostly not at 8 GHz. Code 16 (binary 010000) turns bits 0 to 3 off in every unit, both sub-legs,
and it is the code that the calibration finds at ff_hot. That is the 163.7 fF of the driver bench at
ff_hot against 92.9 to 100.4 fF at the other corners, whose codes (about 14 at ff_cold, 27 at tt and
39 to 42 at the slow corners in the impedance search of each corner) leave fewer small legs off. At tt, code 16 gives 169.9 fF, so no device near
conduction at hot fast is behind it.

The table gives the capacitance with one device group's capacitance taken out at a time
(`python3 benches/driver.py --corner <corner> --ac-split ZPU,ZPD`, the driver bench's AC deck at neutral
trim without mismatch, level +1, run by hand on 2026-12-23 at commit 7e39bd7, schematic). Output stage
means sst_unit, trim segments sst_trim. There is no ESD device. At that commit the FFE units were part of
the main instance, because the netlist then tied the taps (Design failures, the FFE codes reached no
driver).

| group taken out | ff_hot, code 16: 1 / 8 GHz (fF) | ff_hot, code 15 | tt, code 27 | tt, code 16 |
|---|---|---|---|---|
| none | 163.7 / 101.2 | 107.8 / 98.2 | 100.4 / 74.8 | 169.9 / 97.2 |
| calibration path (selector, comparator) | 161.5 / 99.1 | 105.6 / 96.1 | 97.9 / 72.3 | 167.5 / 94.8 |
| output stage, every junction | 98.0 / 65.6 | 55.1 / 53.2 | 55.5 / 45.2 | 107.0 / 65.7 |
| output stage, 0.15 fF local nets | 104.4 / 81.8 | 79.7 / 75.7 | 68.5 / 61.3 | 104.0 / 78.9 |
| output stage, bit 0 to 3 leg nodes (junctions and local nets) | 82.8 / 76.1 | 107.3 / 97.7 | 75.7 / 68.0 | 85.2 / 75.8 |
| trim segments, every junction | 160.3 / 98.5 | 103.9 / 95.0 | 97.8 / 72.6 | 166.5 / 94.6 |
| trim segments, 0.15 fF local nets | 162.2 / 100.4 | 106.3 / 97.3 | 99.5 / 74.2 | 168.2 / 96.4 |
| pre-drivers, every junction | 163.7 / 101.2 | 107.8 / 98.2 | 100.4 / 74.8 | 169.9 / 97.2 |
| pad block's wire (2 + 2 fF) | 160.3 / 97.9 | 104.4 / 94.9 | 96.5 / 70.9 | 166.0 / 93.3 |

At ff_hot the small legs' nodes carry 81 fF of the 1 GHz figure at code 16 and 0.5 fF at code 15, where
they are enabled. Over codes 12 to 24 at ff_hot the 1 GHz figure runs from 107.8 fF (15) to 163.7 fF
(16), and the 8 GHz figure from 81.4 to 103.5 fF (the same runs at codes 12, 13, 14, 17, 18, 20 and 24:
148.6, 130.8, 125.6, 145.9, 140.6, 138.5 and 136.3 fF at 1 GHz). Return loss is set at 8 GHz, where
the driver's share stays within its 115 fF at every code run, and it is 11.29 to 12.02 dB at ff_hot
over those codes. The 1 GHz figure is therefore no fault of the circuit. Parking a disabled leg's
node on a rail would make the leg conduct, and a stacked enable device puts a stack node behind every
data device (sst_unit).

## Supplies and energy by block

On chip every block is on the one supply `vdd_tx`. The wiring levels bring it out as one port for each
group of blocks, so that the lane deck can feed each group from its own source and measure its energy
alone. Every other bench ties the ports of a level to its one supply node.

| level | supply port | blocks on it |
|---|---|---|
| serializer | `vdd_clock` | clkbuf x4 |
| serializer | `vdd_ser` | clkdiv, ser21 x24 |
| serializer | `vdd_mux` | mux4 x6 |
| driver | `vdd_predrv` | predrv, ffe_decode, the front ends of sst_trim (`vdd_front`), the static trim selects |
| driver | `vdd_out` | sst_unit, the legs of sst_trim, pad, the static impedance code |

The gate charge of an enabled calibration leg in sst_unit and sst_trim flows from the data line through
the leg's transmission gate, so it is drawn by the buffer that drives the data line and booked with the
pre-drivers. The pull-off devices, which hold the disabled legs' gates static, and the wells of the
transmission gates are on the legs' supply. They carry only leakage and the charge coupled from the data
line, so the output stage's share is the current of the leg devices into the pads and the termination
and their crowbar current.

| group | cells | supply | energy (pJ/bit) | share (%) |
|---|---|---|---|---|
| clock buffers | clkbuf x4 | `vdd_clock` | 0.0068 | 2.1 |
| divider and 2:1 stages | clkdiv, ser21 x24 | `vdd_ser` | 0.0074 | 2.3 |
| muxes | mux4 x6 | `vdd_mux` | 0.0141 | 4.4 |
| pre-drivers and trim front ends | predrv, ffe_decode, front end of sst_trim | `vdd_predrv` | 0.1297 | 40.7 |
| output stage | sst_unit, legs of sst_trim, pad | `vdd_out` | 0.1604 | 50.4 |
| sum of the groups | | | 0.3185 | 100 |

The figures are from the lane bench at tt by hand on 2026-12-23 (commit 60859a8, schematic), with the
cable's common mode settled (Energy of a running link). They are taken over the 127 compared PRBS
symbols at the lane's codes (zpu 27, zpd 27, neutral trim) and FFE setting (pre 1, post 15). The lane
prints them as `energy_<group>_pj_per_bit` and their sum as `energy_sum_pj_per_bit`.

The calibration path in mission mode is on the pads in the lane and has its own source, `vdd_tx`
(`energy_calpath_pj_per_bit`, 0.0106 pJ/bit in the same run). All of it but about 0.01 uW is drawn by
the bench's dividers that stand for the replica nodes and the ladder behind the selector (0.339 mW), not
by the selector or the comparator. `energy_pj_per_bit` is the energy of all six sources, 0.3291 pJ/bit
in the same run.

## Energy of a running link

A running link draws no charge for the cable's common mode, so the lane deck starts with it settled.
The far end's centre node is held at vdd/2 by the receiver's termination supply through 5 ohm. That
source is DC and is up in the operating point, while the IP's supplies still rise from 0 in 50 ps, so
the cable sits at vdd/2 before the driver starts and the output stage draws only what it draws in
steady state. The termination supply's energy is the receiver's and is not booked. With the centre
floating, the lane charged the cable's common mode through the pads for one round trip, past the
energy window (Design failures, lane energy).

The output stage's energy splits into the static energy of an ideal SST and the rest. In the ideal SST
each side is a 50 ohm source at its pull-up share of vdd into 50 ohm to vdd/2, and each unit pulls up
with 2/3 of its conductance on its tap's MSB and 1/3 on its LSB. The pair then draws vdd^2/200 at the
outer levels and 17/9 of that at the inner ones. The neutral trim holds 2 of the 4 trim units of each
side up and 2 down whatever the data, and the pre and post taps pull against the main tap. Both bring a
side's share toward one half, where the current through its legs is largest. What the output stage
draws beyond the ideal SST is the charge of the pads, the legs' nodes and their junctions at each
transition, the crowbar current of the leg devices while they switch, and the departures of the real
legs from the ideal. The static figures are arithmetic on the compared symbols and the lane's codes,
the others are measured.

| part | supply | tt (pJ/bit) | ss_hot (pJ/bit) |
|---|---|---|---|
| ideal SST, every unit on the main tap | `vdd_out` | 0.1109 | 0.1000 |
| trim segments at their codes (neutral) | `vdd_out` | 0.0054 | 0.0049 |
| FFE taps (pre 1 and post 15 at tt, pre 1 and post 16 at ss_hot) | `vdd_out` | 0.0156 | 0.0146 |
| switching and the rest of the output stage | `vdd_out` | 0.0286 | 0.0227 |
| output stage | `vdd_out` | 0.1604 | 0.1423 |
| pre-drivers and trim front ends | `vdd_predrv` | 0.1297 | 0.1049 |
| serialiser (muxes, divider and 2:1 stages, clock buffers) | `vdd_mux`, `vdd_ser`, `vdd_clock` | 0.0283 | 0.0259 |
| sum of the groups | | 0.3185 | 0.2730 |

Both columns are from lane bench runs by hand on 2026-12-23 (commit 60859a8, schematic), each with its
own calibration. The lane prints the parts of the output stage as `energy_out_static_ideal_pj_per_bit`,
`energy_out_static_trim_pj_per_bit`, `energy_out_static_ffe_pj_per_bit` and
`energy_out_switching_pj_per_bit`, the last being the measured output stage less the three static
parts.

The lane also prints the common mode and the centre of the far-end levels over the window. The pads'
common mode is averaged over each symbol of the energy window, and the drift is the mean of the last
quarter of the symbols less that of the first. The far end's figures are taken over the same symbols
one flight later. The drifts are from the same runs' outputs measured again at commit 1c1d5a8
(`--measure-only`).

| figure | printed as | tt | ss_hot |
|---|---|---|---|
| pads' common mode, lowest and highest symbol, mV | `pad_cm_min_mv`, `pad_cm_max_mv` | 337.52, 348.96 | 322.36, 340.21 |
| pads' common mode, mean and drift, mV | `pad_cm_mean_mv`, `pad_cm_drift_mv` | 342.81, 0.45 | 329.31, 1.40 |
| far end's centre node, mean, mV (vdd/2: 350 and 332.5) | `far_cm_mean_mv` | 349.42 | 332.61 |
| current into the termination supply, uA | `far_termination_current_ua` | -115.97 | 22.22 |
| centre of the four far-end level means, mV | `far_level_centre_mv` | -3.404 | -0.869 |

The spread of the pads' common mode comes with the transitions, not the levels. At tt the symbols of
each level have mean common modes within 0.4 mV of each other (342.62 to 343.02 mV), and each level
spreads over about 10 mV with its neighbours (by hand from the tt run's pads), which points to a rising
side and a falling side that are not each other's mirror. The driver's own common mode lies below
vdd/2 at tt, so the termination supply delivers 116 uA. That raises the pads' common mode by about
2.9 mV on the driver's 25 ohm of common-mode source and lowers the output stage's energy by about
0.0013 pJ/bit against a floating centre settled at the driver's own common mode (arithmetic).

The far-end level means are not centred at tt. The offset is the same with the centre floating
(-3.48 mV), so it is not the common mode's, and the pads' levels are centred within 0.14 mV (by hand
from the tt run's pads). About half of it is the start of the lane's stream, the idle level and the
run-in before the compared PRBS, seen through the channel's slow tail. The model on the lane's stream
puts the centre at -1.60 mV, and with two PRBS periods before the compared one at +0.10 mV (model at tt
from the lane's own calibration, by hand). The rest was not traced.
