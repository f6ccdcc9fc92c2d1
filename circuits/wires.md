# Floorplan and wire loads

Wire capacitance is 0.2 fF/um of routed length, times `cap_scale`. Wires of the driver and its
pre-drivers are also scaled by `wire_scale`. Every local net (inside a block, between neighbouring devices) carries
0.15 fF times `cap_scale`. Lengths are estimates on the floorplan below, before layout.

## Floorplan (one slice, about 120 um x 60 um)

```
 +--------------------+-----------------+-------------------------------+------+
 | logic (d2g flops)  | ser21 x24       | mux4 x6 | predrv | SST units  | pads |
 | clkdiv             | clkbuf x4 (CK)  |         |        | P and N    |      |
 +--------------------+-----------------+-------------------------------+------+
```

## Nets between blocks

Each wire is written by one netlist, its owner, so a deck that joins two levels counts it once. A
bench that leaves the owner out of its deck carries the same wire itself.

| net | from -> to | length (um) | load (fF, nominal) | scaled by | owner |
|---|---|---|---|---|---|
| d2g[47:0] | logic flops -> ser21 da/db | 30 | 6.0 | cap_scale | scripts/serializer.tcl |
| ck0/90/180/270 (buffered) | clkbuf -> 6 mux4 + 6 ser21 retime + clkdiv | 60 | 12.0 | cap_scale | scripts/serializer.tcl |
| ck2g, ck2g_b | clkdiv -> 24 ser21 (and the logic) | 80 | 16.0 | cap_scale | scripts/serializer.tcl |
| sel23 | clkdiv -> 12 ser21 (groups 2-3) | 40 | 8.0 | cap_scale | scripts/serializer.tcl |
| q[23:0] | ser21 -> mux4 d | 10 | 2.0 | cap_scale | scripts/serializer.tcl |
| mux4 y (main) | mux4 -> predrv of all main-capable units, P and N | 40 | 8.0 | cap_scale, wire_scale | circuits/top/driver.tcl |
| mux4 y (pre, post) | mux4 -> predrv of the pre or post units, P and N | 30 | 6.0 | cap_scale, wire_scale | circuits/top/driver.tcl |
| ffe_pre[3:0], ffe_post[4:0] | logic -> ffe_decode beside the pre-drivers | 100 | 20.0 | cap_scale | circuits/top/driver.tcl |
| sel, selb of each FFE group | ffe_decode -> the group's predrv | 20 | 4.0 | cap_scale, wire_scale | circuits/top/driver.tcl |
| unit out | SST unit -> pad, per side | 20 | 4.0 | cap_scale, wire_scale | circuits/pad.sp |
| padp, padn (selector tap) | pad -> its selector switch | 10 | 2.0 | cap_scale | circuits/selector.sp |
| node_a, node_b | replica -> its selector switch | 20 | 4.0 | cap_scale | circuits/selector.sp |
| cin | selector -> comparator inp | 10 | 2.0 | cap_scale | calibration benches (benches/blocks/comparator_common.py) |
| vref (at the comparator) | refladder -> comparator inn | 10 | 2.0 | cap_scale | calibration benches |
| ckcal | logic's clock inverter -> comparator clk | 100 | 20.0 | cap_scale | calibration benches |
| swap, swap_b | logic -> comparator | 100 | 20.0 | cap_scale | calibration benches |
| cmp outp, outn | comparator -> logic | 100 | 20.0 | cap_scale | calibration benches |
| s[3:0], s_b[3:0] | logic -> selector | 100 | 20.0 | cap_scale | calibration benches |
| code[9:0], code_b[9:0] | logic -> refladder | 100 | 20.0 | cap_scale | calibration benches |
| en_pu, en_pd and complements (replica) | code register -> replica | 100 | 20.0 | cap_scale | none (static lines, in no deck) |

The selector sits beside the pad column and the comparator next to it, so the calibration path's
control and output nets cross the slice from the logic (about 100 um).

The stream wires are the driver's, because they are pre-driver wires scaled by `wire_scale`. The lane
deck therefore carries them once, through the driver, and the serialiser wiring ends at the mux4
outputs. The driver's own benches, which include the same netlist, see the same 8 and 6 fF.

Loads inside a block (pre-driver to leg gates, leg to output) are stated in that block's file and in
Blocks of the data path.

## Loads on the serialiser outputs

Besides its wire, each stream loads the pre-driver inputs of both sides. A main stream drives the a
input of the predrv of all 56 unit pairs and the M or L input of the 12 trim segments, a post stream
the b input of the 18 post-capable units and a pre stream that of the 10 pre-capable ones. The load
was measured on the driver as circuits/top/driver.tcl writes it, junctions included, with every unit
and trim segment selected on main and, in a second copy, every pre and post unit selected on its tap.
Each stream was stepped through 100 ohm and its charge on an edge was divided by the swing, less the
driver's own wire. The largest of MSB and LSB, and of pre and post, is given.

| corner | main (fF) | pre or post (fF) |
|---|---|---|
| tt | 15.81 | 4.14 |
| ss_cold | 13.68 | 3.55 |
| ss_hot | 13.94 | 3.66 |
| ff_cold | 18.54 | 4.85 |
| ff_hot | 18.74 | 4.95 |

Figures from `python3 benches/blocks/mux4.py --stream-loads --corner <corner>`, schematic, run by hand
on 2026-12-21. The serialiser's benches (benches/timing.py, benches/blocks/mux4.py) and the lane
bench's clock mode (circuits/top/lane.tcl) load each stream with its wire and a stand-in of 19 fF
(main) or 5 fF (pre, post), the largest figure rounded up. The stand-ins are gate capacitance, which
follows the device models and not `cap_scale`, so they are not scaled by the corner.
