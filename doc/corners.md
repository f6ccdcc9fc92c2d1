# Corners and crossings

The sign-off corners (tt, ss_cold, ss_hot, ff_cold and ff_hot, listed in the datasheet's operating
conditions) move the transistors, the supply, the temperature and the passives together: slow devices
with the low supply and the high resistor, capacitor and bench-resistor scales, fast devices with the
opposite. The specification allows each of them to move on its own, so seven crossed corners are kept in
benches/crossed_corners.toml. Every hand-run bench takes them as `--corner <crossing>`, and
`make crossed JOBS=3` runs every block's shortest bench at each of them and writes the results to
Crossed corners (doc/crossed_corners.md). They are a study by hand and never a sign-off corner.

## Crossings

| crossing | process, temp, vdd | res, cap, rext | why |
|---|---|---|---|
| x_ss_cold_fastrc | ss, -20 C, 0.665 V | 0.85, 0.85, 0.99 | slow devices carry their largest share of every leg and switch |
| x_ff_hot_lowvdd_slowrc | ff, 85 C, 0.665 V | 1.15, 1.15, 1.01 | fast hot devices on the low supply against the largest loads |
| x_ff_hot_lowvdd_fastrc | ff, 85 C, 0.665 V | 0.85, 0.85, 0.99 | leaky devices on the low supply with the smallest capacitors |
| x_ff_cold_slowrc | ff, -20 C, 0.735 V | 1.15, 1.15, 1.01 | the fastest devices against the largest loads |
| x_ss_hot_slowrc_lowrext | ss, 85 C, 0.665 V | 1.15, 1.15, 0.99 | top of the impedance code range |
| x_ff_cold_fastrc_highrext | ff, -20 C, 0.735 V | 0.85, 0.85, 1.01 | bottom of the impedance code range |
| x_ss_cold_lowres_highcap | ss, -20 C, 0.665 V | 0.85, 1.15, 0.99 | least resistance in front of the legs' device capacitance, with the largest pad |

x_ss_hot_slowrc_lowrext and x_ff_cold_fastrc_highrext differ from ss_hot and ff_cold in the bench resistor
alone. The impedance calibration needs the most legs when slow devices and high leg resistors meet a low
bench resistor, and the fewest in the opposite case.

x_ss_cold_lowres_highcap splits the passives. The driver block bench was first run by hand at two such
splits (res 0.85, cap 1.15): the return loss came out 11.20 dB with ff devices at -20 C and 0.735 V and
11.08 dB with ss devices at -20 C and 0.665 V, below the 11.60 dB of x_ff_cold_slowrc and the 11.66 dB of
ss_cold. A smaller leg resistor hides less of the device capacitance behind it from the pad, so the
capacitance beside the pad rose to 84.5 fF against 66.6 fF at ss_cold. The table keeps the worse of the
two. The reverse split (res 1.15, cap 0.85) was not run, because it hides the device capacitance better
and lowers the pad's, and every RC product of these blocks (ladder, pre-driver wires, pad) is largest with
both scales high. Every crossing uses `wire_scale` 1.

## Results

`make crossed JOBS=3` ran by hand on 2026-12-21: 91 runs (13 benches at 7 crossings, schematic, and model
for the model bench) in 4.81 CPU-hours. The first six crossings ran on commit 14ef006, the seventh on
2fc1f3c, and the benches that hold the mux4 (clkbuf, ser21, mux4, timing) ran again at every crossing on
2fc1f3c after its mux4 change. The driver_tran runs of the first six crossings were made on 89ea937, whose
supply split of the driver gave the same figures as 14ef006 to the last digit. Each run ended normally
and met every sign-off row, first-cut constraint and test of its own that Crossed corners applies to it.
The figures nearest their limits were these:

| figure (limit) | crossings, worst | crossing | sign-off corners, worst |
|---|---|---|---|
| 2:1 stage margin (>= 40 ps) | 47.6 ps | x_ss_hot_slowrc_lowrext | 47.6 ps (ss_hot) |
| clkbuf output edge (<= 15 ps) | 13.3 ps | x_ss_hot_slowrc_lowrext | 13.4 ps (ss_hot) |
| return loss, driver block (>= 8 dB) | 11.08 dB | x_ss_cold_lowres_highcap | 11.66 dB (ss_cold) |
| driver impedance at the replica's crossings (45..55 ohm) | 49.12 / 50.87 ohm | x_ff_hot_lowvdd_fastrc / x_ff_cold_fastrc_highrext | 49.14 / 50.47 ohm |
| replica crossing codes (off the rails 0 and 63) | 13 and 43 | x_ff_cold_fastrc_highrext, x_ss_hot_slowrc_lowrext | 15 and 42 |
| half the code step (1.3 % budget) | 1.29 % (code 16) | x_ff_hot_lowvdd_fastrc | 1.29 % (ff_hot, code 15) |
| comparator's slowest decision (< 4 ns) | 1497 ps | x_ss_cold_lowres_highcap | 1497 ps (ss_cold) |
| lane-condition eye of the model (>= 30 mV) | 56.48 mV | x_ss_hot_slowrc_lowrext | 54.15 mV (ss_hot) |
| 1e-12 eye, 10 dB (stretch, >= 10 mV) | 29.53 mV | x_ss_cold_fastrc | 27.83 mV (ss_cold) |
| ladder, error at the next decision (<= 0.25 LSB) | 0.096 LSB | x_ss_hot_slowrc_lowrext | 0.064 LSB (ss_cold) |
| mux4 data-dependent delay (3.1 ps budget) | 1.65 ps | x_ss_hot_slowrc_lowrext | |

The sign-off corners' figures are those of the datasheet and of Calibration references (CI run of commit
c68b64e and the block benches by hand). Only the return loss at x_ss_cold_lowres_highcap is worse than
every sign-off corner by more than a few tenths, and it keeps 3 dB of margin. The sign-off corners bound
the other figures of these blocks.

The benches that do not see the bench resistor give the same figures at x_ss_hot_slowrc_lowrext and
x_ff_cold_fastrc_highrext as at ss_hot and ff_cold, to the last digit printed (comparator bench 0 errors,
1443 ps, 1.197 mV at ss_hot in CI and here; timing margin 47.6 and 81.8 ps; driver_tran, run by hand at
ss_hot and ff_cold at the same codes 42/41 and 14/14). This shows that a crossing's header reaches the
decks as a sign-off corner's does.

## Found on the way

The ladder's settling was measured with the next code set 1 ns after a decision, which leaves 7 ns. The
logic's search (module cal_search) registers the next ladder code one `ck1g` cycle after it samples the
decision, 5 ns after the `ckcal` edge, which leaves 3 ns at the default `ckcal_half` of 4. The slowest
step of the ladder bench takes 4.08 to 6.20 ns to settle to 0.25 LSB at the crossings, more than 3 ns at
every one. The ladder bench with its code delay set to 5 ns (a copy by hand, at x_ss_hot_slowrc_lowrext,
which for the ladder is ss_hot) gave errors at the next decision of 11.86 LSB (1023 to 511), 9.80 LSB (0
to 1023), 6.08 LSB (906 to 256), 0.18 LSB (256 to 0) and 0.46 LSB for the one-code carry 511 to 512,
against at most 0.096 LSB with 7 ns. The first decision after every ladder step was therefore taken
against an unsettled reference. This was fixed in the logic. The search now counts a decision only when
the ladder code has stood for at least 7 `ck1g` cycles at its `ckcal` rise, so at the default
`ckcal_half` of 4 the first decision after each step is dropped and the first counted one comes 11 ns
after the step (9 ns at `ckcal_half` 2, where two are dropped). The calibration takes about 20 % more
`ckcal` cycles (Logic, comparator timing).

At 85 C the ladder's `vref` at rest sits up to 0.50 LSB from its tap at the top of the comparator's window
(code 955 at 0.665 V), and 1.1 and 1.95 LSB at codes 0 and 1023, from the leakage of the tree's off
switches. The ladder bench had been run at tt and ss_cold only (0.015 and 0.006 LSB). The pads and the
replica nodes lie between about codes 256 and 770, where the error stays within about 0.15 LSB.

The selector's leakage per node at ss_hot is 4.27 nA with the current cell (trial by hand, and the same
at x_ss_hot_slowrc_lowrext), against the 727 pA in Comparator and selector, whose figure predates the
parked comparator input. It shifts a replica node by 4.3 uV at most (9.4 uV at the hot ff crossings).

## Not run

The transistor lane and the `driver` bench (five mismatch seeds) were not run at any crossing. The
model's eyes at every crossing lie above those of ss_hot, and the driver's impedance at the replica's
crossings stays within 49.1 to 50.9 ohm, so neither run is needed to close these crossings. If one
`driver` run is made, x_ss_cold_lowres_highcap is the one to take, because it holds the lowest return
loss, which that bench measures at the codes its calibration found. x_ss_hot_slowrc_lowrext comes next,
because its target impedance is the lowest (49.5 ohm) where the seeds spread most (47.46 to 53.05 ohm at
ss_hot). The trim's reach (`--trim-range`) and the driver's DC table were not run either.
