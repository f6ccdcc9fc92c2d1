# Calibration references

The calibration path compares its nodes with two references built here. The reference ladder
(`refladder`) gives the comparator's `inn` one of 1024 fractions of the supply, and the replica
(`replica`) gives the selector node A and node B, whose crossings set the driver's pull-up and
pull-down codes (Calibration path). Both are leaf cells of transistors, resistors and capacitors.

## Reference ladder

A string of 1024 resistors of 5 ohm runs from `vss` to `vdd`, so tap k sits at k vdd / 1024: code 0 is
`vss`, code 512 is vdd/2 and the step is 0.684 mV at 0.7 V. The taps form 32 rows of 32. A column
decoder on `code4..code0` closes column j in every row, which joins tap 32 r + j to row bus r, and a row
decoder on `code9..code5` joins one row bus to `vref`. Every path from a tap to `vref` passes two
transmission gates (two fins in the columns, four in the rows), and no node carries more than 32
switches. Each decoder predecodes two bits with NAND2 gates and three with NAND3 gates, active low,
and forms each select with a NOR2 and its complement with an inverter. The cell is flat and is written
by scripts/refladder.tcl (`make refladder-netlist`), which gives every device its junction areas by the
rule of the conventions: the terminals of one polarity on a net pair up in the order written, so each
NAND stack node and each pair of column switches on a row bus share one diffusion.

The string draws 137 uA at typical and 113 uA at ss_cold (measured), and by the same arithmetic
(vdd over 5.12 kOhm times `res_scale`) 169 uA at the fast corners. The switches set the source resistance at `vref`, not the string: the
string contributes at most 1.3 kOhm at mid-scale. At rest the tree carries only the leakage of its off
switches, which moves `vref` away from its tap near the rails, where the off devices see no reverse
bias. `vref` has no decoupling capacitor of its own: the comparator holds each input on 30 fF behind
its swap switches, and a larger capacitor would only slow the code steps.

| port | dir | function |
|---|---|---|
| `code9` .. `code0` | in | tap code, high bit first; code 0 is the lowest tap |
| `code_b9` .. `code_b0` | in | complements of the code |
| `vref` | out | the selected tap, to the comparator's `inn` |
| `vdd`, `vss` | supply | `vdd_tx` |

The code lines come from the logic with 20 fF of wire each (Floorplan and wire loads); the loads inside
the ladder (row buses, column and row selects, 6.4 fF for a line across the array) are in the cell.

### Reduced ladder

The comparator's offset and noise decks hold one code for the whole deck, so they use a reduced model
of the cell, `refladder_reduced` (circuits/refladder_reduced.sp), written by the same script with
`-reduced` (`make refladder-netlist`). It takes the code as the parameter `tap` and keeps the same
ports, the code pins unused. It contains:

- the string as its Thevenin equivalent at the tap, `5 tap` and `5 (1024 - tap)` ohm times `res_scale`;
- the selected column switch and row switch with their junction areas, the row bus's 6.4 fF and
  `vref`'s 6.4 fF, each switch gate on the rail its select holds;
- the row's other 31 column switches as one device copy (`m=31`) on the row bus, tied to the mean of
  their taps behind the string's Thevenin there;
- the other 31 row switches one by one on `vref`, each tied to its row's tap in the selected column
  behind the string's Thevenin there, with 0.15 fF on every tie.

The row switches are kept one by one because their leakage is exponential in the row bus voltages,
which span the supply. At ff_hot it moves `vref` from its tap by -74 to +53 uV at the eight offset codes
(operating points of both cells, schematic, by hand, 2026-12-23), and the reduced model gives the same
shift within 0.3 uV. With all 31 as one copy at the buses' mean voltage the shift was off by up to
42 uV (Design failures, reference ladder and replica). The decoders, the other taps and the other row
buses are left out, so the model holds 68 of the cell's 2624 devices. Only the comparator's offset and
noise decks use it, and the comparison with the whole cell is in Comparator and selector, section
Results. The taps of the calibration curves, the ladder's settling bench and the comparator's block
bench use the whole cell.

## Replica

Replica A holds N_r = 2 copies of the SST unit's pull-up path: both sub-legs, each a base leg and six
binary legs with the unit's devices and resistors, the pull-up devices' gates low for a bit that is set
and the base legs' gates on a data line held low, as the pre-driver holds it. The copies pull up through
a strap of 60 / N_r = 30 ohm, the pad's 1 ohm of series metal scaled from 60 units, into the `rext`
pin. `node_a` is a Kelvin sense of that pin and carries no current. The bench resistor R_ext =
3 kOhm / N_r times `rext_scale` (1.5 kOhm, 1 %) runs from `rext` to `vss`, so node A is at vdd/2 where
one unit with its share of the strap is 3 kOhm. Replica B holds another copy of the same pull-up path on
the same code and a copy of the pull-down path, each through its own 30 ohm strap, meeting at `node_b`.
Both replicas draw current whenever the supply is up (about 0.47 mA together at their crossing codes),
because the cell has no enable.

In the unit the legs' gates are driven through a transmission gate from the data line and pulled off
when their bit is 0. The replica drives them straight from the code pins, which gives the same 0 V or
vdd at dc: replica curves with the unit's transmission gates copied differ from these by at most
1.2 uV at node A and 0.7 uV at node B (ff_hot, a design run), against a ladder step of 684 uV.

N_r comes from the impedance budget's line for replica mismatch and the replica's dc resistance against
the driver's small-signal impedance, 1.7 % (Architecture, section 4). Thirty seeds of threshold
mismatch at ss_cold (a design run at one code) gave these rms shifts of the resistance:

| N_r | pull-up (%) | pull-down, as calibrated (%) | R_ext (kOhm) |
|---|---|---|---|
| 1 | 0.17 | 0.22 | 3.0 |
| 2 | 0.12 | 0.16 | 1.5 |
| 4 | 0.08 | 0.11 | 0.75 |

With N_r = 2, three sigma of the pull-down (0.47 %) and the largest dc against small-signal difference
below (0.41 %) take 0.9 % of the line. The rest is left for the mismatch of the resistors, which the
kit's models do not carry and which averages over N_r copies too.

| port | dir | function |
|---|---|---|
| `en_pu5` .. `en_pu0`, `en_pu_b5` .. `en_pu_b0` | in | pull-up code of both replicas and its complement, as the units' |
| `en_pd5` .. `en_pd0`, `en_pd_b5` .. `en_pd_b0` | in | pull-down code of replica B and its complement |
| `node_a` | out | Kelvin sense of `rext`, to the selector |
| `node_b` | out | replica B's junction, to the selector |
| `rext` | pin | the bench resistor R_ext to `vss` |
| `vdd`, `vss` | supply | `vdd_tx` |

## Curve functions

The driver and lane benches call these (benches/blocks/calref_common.py) once per corner and
mismatch seed; each raises on a failed simulation. `header` and `cells` are the files of
`pam4tx.spice.header_and_cells`, and `seed` names a seed of `pam4tx.mismatch`.

| function | returns |
|---|---|
| `ladder_taps(workdir, header, cells, vdd, seed=None)` | the 1024 tap voltages (V), code 0 first |
| `replica_curves(workdir, header, cells, vdd, rext_scale, seed=None, pu_for_b=None)` | `node_a_v` (64, pull-up code 0 first), `node_b_pu_code`, `node_b_v` (64, against the pull-down code), `rext_ohm`, `nr` |
| `crossing_codes(curves, vdd)` | the pull-up code where node A crosses vdd/2 and the pull-down code where node B crosses node A at `node_b_pu_code`, each the nearer code |

The taps come from a transient of 9 ns from zero to rest, read at its end; the call fails if a tap
still moves by 2 uV in the last 0.2 ns, or if `vref` at code 512 is not its tap within 0.25 LSB. With
the junction areas the taps still moved 4.5 uV in the last 0.2 ns of 6 ns at ss_cold, and 0.04 uV of
9 ns (0.01 uV at ss_hot, 10 CPU-s each, by hand). The
replica's curves come from one operating point a code. `node_b_pu_code` is `pu_for_b`, or by default the
pull-up code nearest vdd/2. The measurements (crossings, INL and DNL, settling time, the replica's dc
resistances) are in `pam4tx.calref`. At the five corners, one run each without mismatch (schematic),
`ladder_taps` took 18-21 CPU-s (21 with seed mc3 at ss_cold) and `replica_curves` 7-12 CPU-s.

## Results

### Ladder

`make block-refladder` (benches/blocks/refladder_block.py), schematic, with the comparator cell on
`vref`, at typical and, once, at ss_cold (`CORNER=ss_cold`), where the switches are weakest. The
comparator is clocked at 125 MHz from the logic's inverter, and the code changes 1 ns after each
decision, which leaves 7 ns to the next one. The logic counts a decision only when its code has stood
for 7 ns (Logic, comparator timing), so 7 ns is the shortest settling time the ladder gets in use.
Settling is measured against `vref` at rest on the new code, and the error is read 10 ps before the
next rising edge of `ckcal`. The comparator's window
0.10-0.62 V spans codes 146-907 at typical and 154-955 at ss_cold.

| figure | tt | ss_cold | ss_cold, junctions on every device |
|---|---|---|---|
| LSB | 0.6836 mV | 0.6494 mV | 0.6494 mV |
| INL, DNL | 0.005, below 0.0001 LSB | 0.003, below 0.0001 LSB | 0.003, below 0.0001 LSB |
| `vref` against its tap at rest, inside the window | 0.015 LSB at most | 0.006 LSB at most | 0.006 LSB at most |
| `vref` against its tap at rest, codes 0 and 1023 | +0.079, -0.130 LSB | +0.005, -0.013 LSB | +0.005, -0.013 LSB |
| string current | 136.8 uA | 113.0 uA | 113.0 uA |
| settling to 0.25 LSB, slowest step (1023 to 511) | 3.86 ns of 7 ns | 5.96 ns of 7 ns | 6.88 ns of 7 ns |
| error at the next decision, largest | 0.004 LSB | 0.064 LSB | 0.219 LSB |
| CPU time of the bench | 1109 s | 974 s | 498 s |

The first two columns are runs without junction areas on any device. The third is a run by hand
(`python3 benches/blocks/refladder_block.py --corner ss_cold`) after the ladder and every other
hand-written block got their junction areas, with `inp` from a pad-like node through the selector;
with junctions on the comparator but none yet on the ladder, and `inp` from a source behind
2 kOhm as the bench had it, it gave 6.41 ns and 0.117 LSB. The junctions leave 0.12 ns of the 7 ns at ss_cold. The bench was not run at ss_hot,
the slowest corner of the crossed-corner runs before the junctions (6.2 ns).

The settling plot is not among the datasheet's plots, because no sign-off run makes it. `make
refladder-plot` runs `make block-refladder` at typical and writes it to build/plots/refladder_settle.png.
The steps are 906 to 256 (larger than any step of a search), 256 to 0, 0 to
1023, 1023 to 511 and the major carry 511 to 512. The kicks 3 ns after each step come from the
comparator's reset on the falling edge of `ckcal`; they are gone within 1 ns. The ladder's bench was not
run at ss_hot, ff_cold or ff_hot; its taps (`ladder_taps`) were computed at all five corners.

### Replica and the driver's impedance at its crossings

`make block-replica CORNER=...` (benches/blocks/replica_block.py), schematic, each corner once. The
driver's impedance is measured at the replica's crossing codes by the driver block bench's method (each
pad 50 ohm to vdd/2, the termination stepped by 20 mV, FFE off, neutral trim): pull-up of side P at
level +3, pull-down of side P at level -3; side N gives the same values. The target is R_ext / N_r
scaled to 60 units, 50 ohm times `rext_scale`, so the error from 50 ohm includes the bench resistor's
1 %. "Against replica" compares the driver's small-signal impedance with the replica's dc resistance at
the same code, scaled to 60 units. The seeds are the five named mismatch seeds; their shift is the
replica's resistance at the nominal crossing code against the seedless one.

| corner | R_ext (ohm) | codes pu, pd | driver pull-up (ohm) | from 50 ohm (%) | against replica (%) | driver pull-down (ohm) | from 50 ohm (%) | against replica (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 1500 | 27, 27 | 50.19 | +0.39 | -0.05 | 49.85 | -0.29 | +0.01 |
| ss_cold | 1515 | 39, 39 | 50.46 | +0.93 | +0.28 | 50.40 | +0.80 | +0.29 |
| ss_hot | 1515 | 42, 40 | 50.16 | +0.32 | -0.21 | 50.47 | +0.94 | -0.30 |
| ff_cold | 1485 | 15, 15 | 49.47 | -1.07 | +0.33 | 49.51 | -0.98 | +0.32 |
| ff_hot | 1485 | 16, 16 | 49.14 | -1.72 | -0.36 | 49.26 | -1.48 | -0.41 |

| corner | crossing codes over the seeds mc1..mc5 (pu/pd) | seed shift rms, pull-up / pull-down (%) | largest seed shift (%) | replica_curves CPU-s | bench CPU-s |
|---|---|---|---|---|---|
| tt | 27/27 27/27 27/27 27/27 27/27 | 0.10 / 0.15 | 0.27 | 9.3 | 78 |
| ss_cold | 39/39 39/39 39/39 39/38 39/38 | 0.09 / 0.13 | 0.23 | 9.8 | 71 |
| ss_hot | 42/40 42/40 41/40 41/40 41/40 | 0.12 / 0.16 | 0.29 | 6.9 | 79 |
| ff_cold | 15/15 15/15 15/15 15/15 15/15 | 0.07 / 0.10 | 0.18 | 10.1 | 99 |
| ff_hot | 16/16 16/16 16/16 16/16 16/16 | 0.09 / 0.14 | 0.23 | 12.2 | 91 |

The largest difference between the driver's small-signal impedance and the replica's dc resistance is
0.41 % (ff_hot, pull-down), and the largest shift over the seeds 0.29 % (ss_hot), against the budget's 1.7 %. The
errors from 50 ohm hold the code quantisation, which the logic's search ends within half a step of.
