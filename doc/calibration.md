# Calibration path

The calibration path reads four nodes through one comparator against a resistor ladder: replica node A,
replica node B, pad P and pad N. The logic picks the node, sets the ladder code and the swap, clocks the
comparator with `ckcal` and reads its decision. In mission mode the selector is off and `ckcal` stops.
The blocks are described in the comparator and selector document and in the reference ladder and
replica document; the sequencer in the logic document.

## Blocks and nets

| block | ports (then `vdd vss`) | role |
|---|---|---|
| replica | `en_pu[5:0] en_pu_b[5:0] en_pd[5:0] en_pd_b[5:0] node_a node_b rext` | A: pull-up copy against the bench resistor on `rext`; B: pull-up copy over pull-down copy |
| selector | `node_a node_b padp padn s[3:0] s_b[3:0] cin` | one node to `cin`; all selects low in mission mode |
| refladder | `code[9:0] code_b[9:0] vref` | 1024 taps from `vss` to `vdd` |
| comparator | `inp inn swap swap_b clk outp outn` | `inp` from `cin`, `inn` from `vref`; decides on `clk` rising |

Select lines are one-hot: `s0` node A, `s1` node B, `s2` pad P, `s3` pad N. The bench resistor
R_ext = 3 kOhm / N_r (times `rext_scale`) runs from `rext` to `vss`, with N_r = 2. Codes grow with
conductance, so node A rises with the pull-up code and node B falls with the pull-down code. The ladder
voltage grows with its code, and tap k sits at k vdd / 1024.

## Comparator convention

The swap switches exchange the two inputs ahead of the comparator, whose own offset stays on its
positive side. With `swap` = 0 the positive side sees `inp`; with `swap` = 1 it sees `inn`. The decision
`outp` = 1 when V(positive side) - V(negative side) + V_os > 0. A binary search of the ladder code with
`swap` = 0 therefore ends at c_a = node + o, and with `swap` = 1 at c_b = node - o, so the node is
(c_a + c_b)/2 and the offset o = (c_a - c_b)/2 (in ladder codes, at that common mode).

The two searches end at common modes half an offset apart, so an offset that changes with common mode
leaves an error of about o s / 2 in the node, with s the offset's slope against common mode. The
comparator's n and p input pairs carry different offsets, so s is largest where the two hand over.

## Ladder settling

The reference ladder takes up to 6.2 ns to settle to 0.25 LSB after its slowest step (Crossed corners,
refladder, at ss_hot), and even the one-code carry from 511 to 512 was still 0.46 LSB off after 3 ns.
Those runs had no junction areas; with them the slowest step took 6.88 ns at ss_cold (Calibration
references, results), and ss_hot was not run again.
The logic therefore counts a decision only when the ladder code has stood for at least 7 `ck1g` cycles
at its `ckcal` rise, whatever the size of the step. At the default `ckcal_half` of 4 this drops the
first decision after each ladder step, and the first counted one is taken 11 ns after the step. At
`ckcal_half` 2 two decisions are dropped (9 ns), and from 8 up none. The wait costs about 20 % more
`ckcal` cycles (Logic, comparator timing).

## Driver state during calibration

Every tap unit is on main (FFE off) and the data path holds one PAM4 level from the logic's d2g lines.
The trim code (inner `ti`, outer `to`, each -16..16) is one code for both sides; the logic decodes it
into each side's segment choices (`selm`, `sell`, `pos` of the six `sst_trim` segments). Bit i of each
6-bit pin word belongs to segment i, so bit 0 is the 2-unit segment and bits 4 and 5 the two 1/8-unit
segments. Pad N's `pos` is the inverse of pad P's for the same choice, because pad N follows the
inverted data.

## The plant

The logic calibrates in Icarus with `model/plant.py` answering its comparator, through a ladder that
settles with one time constant (`pam4tx.calibrate.SettlingPlant`, 6.2 ns to 0.25 LSB for a step of 512
codes). The plant is built from
block curves that the bench measures on transistors at its own corner and mismatch seed
(`benches/calcurves.py`):

| key | contents | measured by |
|---|---|---|
| `corner`, `seed`, `vdd` | where they were measured (`seed` is null without mismatch) | |
| `ladder_v` | 1024 tap voltages, code 0 first | one DC solution of the ladder |
| `node_a_v` | 64 node A voltages, pull-up code 0 first, with R_ext times `rext_scale` | DC sweep of the replica |
| `node_b_pu_code`, `node_b_v` | 64 node B voltages against the pull-down code, at that pull-up code | DC sweep of the replica |
| `pad` | each side's Thevenin voltage and impedance at each level, at the replica's crossing codes and the trim codes listed | the driver held at each level, termination stepped by 20 mV |
| `load` | the pads' load during calibration | the bench |
| `cmp_cm_v`, `cmp_offset_v` | the comparator's input-referred offset at eight points, the ladder held at the codes nearest 0.10, 0.23, 0.26, 0.30, 0.33, 0.36, 0.49 and 0.62 V; each common mode is that of the inputs at the trip point | trip point bracketed in transient with `inn` on the reference ladder (a seed: on the ladder's stand-in, moved by the ladder's shift without mismatch) |
| `cmp_sigma_v` | the comparator's input-referred noise, rms, with `inn` on the ladder | `.noise` frozen mid-integration |

A pad's voltage at other codes follows from the replica's conductance ratios, and at other trim codes
from a fit that is linear in the segments' signed sums, as the plant's own documentation gives. The
logic sees these nodes through the comparator's offset at the common mode of each decision and its
noise, drawn from a seeded generator. The plant draws straight lines between the offset's points, so
three of them (0.26, 0.30 and 0.33 V) sit where the comparator's n and p input pairs hand over: with
mismatch the offset steps by about 30 mV between 0.28 and 0.36 V there, under replica nodes A and B
(attempts record r4-found-code).

## Calibration in the benches

| bench | load on the pads | mismatch | curves | codes then used for |
|---|---|---|---|---|
| `driver` | 50 ohm a side to vdd/2 | five named seeds `mc1`..`mc5` | per seed; the trim points at the first seed only, the others taking its trim steps on their own neutral levels | levels, RLM, swing and impedance of that seed; FFE table and return loss at the first seed's codes without mismatch |
| `lane`, `model` | 100 ohm across through the channel's 1.4 ohm a side | none | once | the driver's step, the model and the transistor lane |

The `logic` bench runs its corner cases on curves committed under tests/cases/, generated by
`make curves-cases` (benches/calcurves.py) the same way at each corner with the driver bench's load
and no mismatch, so their offset curve is the one measured on the ladder.

## Limitations

- The replica (about 0.47 mA through R_ext at tt) and the ladder (0.14 mA) have no power-down pin, so
  in mission mode they draw about 0.43 mW beside the lane, which the lane's energy row does not count
  because neither sits in the lane's deck.
- The swapped searches leave an error of about o s / 2 where the comparator's offset o moves with
  common mode at slope s. Replica node A and node B sit near vdd/2, where the n and p input pairs
  hand over and s is largest; at ss_cold with mismatch this put the pull-up code up to two codes
  below the replica's crossing (Design failures, comparator and selector). A slope correction in the
  sequencer removes it on a copy (attempts record r4-found-code), and is not in the logic yet. Since
  the offset curve has points at 0.26, 0.30 and 0.33 V, the plant carries the comparator's slope
  across the hand-over rather than a straight line from 0.23 to 0.36 V, and on that attempt's fine
  curve the same searches ended three codes low.
- LEVELS' cross pairs put both searches of a pad at one common mode only while the pad's offset lies
  within their reach, about 24 mV (16 trim codes each way). Beyond it the rest is corrected by the
  offset's slope measured over the trims' moves of +-12 mV, which misses a bend of the input pairs'
  hand-over inside that span. The high inner pads of mismatch seed mc4 at ss_cold (0.385 V, -28 mV)
  are such a case, and there the outer code is computed 0.6 code low on the model (attempts record
  trim-never-worsens). An offset trim of the comparator, taken before the pads are measured, would
  bring every pad within the cross pairs' reach; it is not in the design.
- The trim steps of seeds other than the first are taken from the first seed. The found codes are
  checked on the transistor driver of each seed, so this can cost accuracy but cannot hide an error.
