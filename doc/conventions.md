# Conventions

The circuits of pam4tx are hand-written SPICE subcircuits, one leaf block a file, and its benches are
Python scripts that run ngspice. The blocks, ports and budgets are those of the architecture, and this
page fixes what the architecture leaves to the project.

## Circuit files

Each leaf block is one file, `circuits/<block>.sp`, holding `.subckt <block> <ports> vdd vss [params: ...]`.
The file opens with a title line (`* <block>: what it is`) followed by the `.subckt`. Reasons for sizes
are short comments beside the devices. Ports and operating notes are kept in the block documents (Blocks
of the data path, Calibration path). Buses are spelled out high bit first, so `en_pu[5:0]` is
`en_pu5 en_pu4 en_pu3 en_pu2 en_pu1 en_pu0`.

Devices are ASAP7 LVT FinFETs only, written `N<name> d g s b nmos_lvt l=20n nfin=<k>`. Their names must
start with N. No behavioural source, switch, delay or amplifier is used. Passive values carry the
corner's scale factors:

| element | value |
|---|---|
| resistor | `{<value>*res_scale}` |
| capacitor or wire load | `{<value>*cap_scale}` |
| wire of the driver or a pre-driver | `{<value>*cap_scale*wire_scale}` |
| every local net, stack nodes too | `0.15f*cap_scale` |

Longer nets carry the loads stated in Floorplan and wire loads (length times 0.2 fF/um on its floorplan).
A bench that leaves out the next stage's gates loads the net with a stated stand-in capacitor, which is
not scaled by `cap_scale`, because gate capacitance follows the device models. It takes the largest
figure over the corners.

Every FinFET carries its source and drain junctions, `asej adej psej pdej`. The kit's BSIM-CMG cards
model junction capacitance (0.5 fF/um^2 of area and 0.5 fF/um of perimeter at zero bias), but the four
instance parameters default to zero, and a device line without them has none: a 1-fin drain at 0.35 V
goes from 0.011 to 0.055 fF once they are given (typical card). The geometry comes from the kit's design
rules:

| rule | value |
|---|---|
| fin pitch, exact (FIN.S.1) | 27 nm |
| gate pitch, exact (GATE.S.1) | 54 nm |
| gate length, exact (GATE.W.1) | 20 nm |
| active width, an integer number of fin pitches (ACTIVE.W.2) | 27 nm a fin |

Gates lie on the fixed 54 nm pitch, with a diffusion break on a dummy gate at each end of a row, so
every source or drain is the 34 nm between two gate edges. The project reads this geometry per fin: each
fin owns a slice of active one fin pitch wide with both 34 nm sides, and a device of k fins carries k
times the per-fin figures.

| terminal, per fin | area | perimeter |
|---|---|---|
| own diffusion (outer edge and both sides) | 27 x 34 = 918 nm^2 | 27 + 2 x 34 = 95 nm |
| half of a diffusion shared with a neighbour | 459 nm^2 | 34 nm (its two sides) |

The gate edge is not counted in the perimeter. The figures are written with the suffixes `a` (nm^2) and
`n` (nm), for example `nfin=2 asej=1836a adej=918a psej=190n pdej=68n`.

The per-fin reading is pessimistic. The drawn active of a k-fin device is one slice 27k nm wide, whose
own diffusion has a perimeter of 27k + 68 nm and whose shared half has 34 nm at any k, with the same
areas as above. At 8 fins the per-fin reading gives 760 nm against 284 nm for an own diffusion (2.7
times) and 272 nm against 34 nm for a shared half (8 times). On an 8-fin NMOS drain at 0.35 V the
junction is 0.347 fF against 0.132 fF and the whole drain node 0.438 fF against 0.222 fF (typical card,
gate at 0 V, AC at 1 GHz, by hand on 2026-12-23). Every block and every figure of the project is made with
the per-fin reading, so the junction loads on the pad, the stream lines and the clock nodes are
overstated, never understated.

A diffusion shared by two devices of one polarity on the same net, such as the inner node of a stack or
the common drain of parallel devices, is one diffusion: each of the two terminals carries half of it.
The terminals of one polarity on a signal net are paired in the order written, and an odd one keeps its
own diffusion. Supply terminals are never paired and keep their own diffusions. The supply nets are
`vdd`, `vss` and `0` (or `gnd`), sst_trim's front-end supply `vdd_front`, and `vddb` and `vdd_bench` of
the bench stand-ins. `pam4tx.junction` holds the numbers and the supply nets, writes the junctions of
the bench stand-ins, and reads every block for the rules, each device's four figures included. No
device is below one fin: `nfin` times `m` (and the `mult` of every instance) is at least one.

ngspice 45 does not apply a subcircuit instance's `m` to OSDI (BSIM-CMG) devices, though it does to
resistors and capacitors (Design failures, ngspice and the kit). A block that may stand for several
identical units therefore takes a parameter `mult` and applies it itself, as `m={mult}` on each
transistor, `R/mult` and `C*mult`. An instance with `mult` = N stands for N units with identical static
controls, which a comment beside it states. A count of zero is left out by the netlister, never instanced.

Levels above the leaves (driver, transmitter, lane) are wiring only and live under `circuits/top/`.
Where they depend on codes they are written by Tcl netlisters (make targets). Benches include them with
`.include`, and they are never listed as cells in signoff/.

## Benches

Command benches are Python scripts (`benches/<name>.py`) run from the project's root. Under
`signoff run` they read `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. Run by hand, they get the same two
files for a named corner from `pam4tx.spice.header_and_cells`. A bench runs its ngspice jobs one after
another through `pam4tx.spice.run` (one thread, the OSDI model, the log read for errors), exits non-zero
when a simulation fails and prints `name = value`. Benches share no results and write no cache. Each
works in its own run folder, `$SIGNOFF_DIR` under sign-off or `build/<bench>/<corner>/` by hand.

Clocks and data enter through a real source impedance with real edges. Each block is loaded by its next
stage or by a transistor copy of its input. The corners reach both ends of the temperature range, and
`set num_threads=1` is written into the run folder's `.spiceinit`. Measurements are Python under
`pam4tx/`, each with pytest on known signals under `tests/`.

The maximum time step is 1 ps, with two exceptions shown not to move their figures. The lane runs at
2.4 ps, which keeps its level means within 0.24 mV and its far-end threshold crossings within 0.43 ps
of the same deck at ngspice's default tolerances and a 0.5 ps step at ss_hot (`make lane-reference`,
attempts record lane-cpu-per-bit). Decks that read only held DC states of the driver or the calibration
blocks run at 10 ps, with each source breaking only where its value changes, and again at 5 ps and
then 2 ps where ngspice stops on a time step too small; their reads match the 5 ps decks within
0.09 uV (driver bench at ss_hot and tt, by hand, 2026-12-22). The lane runs
with the trapezoidal rule and, where it stops on a time step too small, again with gear (Design
failures, lane bench). The comparator's decks, like the serialiser's, solve no operating point: they
start from zero with the supplies ramped. The comparator's decks with the reference ladder on `inn` are
the exception: they start from an operating point with the ladder's nodes held at rest (Design
failures, ladder decks of the comparator).

Mismatch is a threshold shift (`delvtrand`) on every device, drawn from N(0, 15 mV / sqrt(m)) by
`pam4tx.mismatch` from a named seed (`mc1` to `mc5`), each instance of a subcircuit with its own draws.
The draws depend on the whole netlist text, so every deck of one seed in a bench uses the same text.

## Supplies

In the lane deck each block group has its own supply and source, so that its energy is measured alone:
`vdd_clock` (clkbuf), `vdd_ser` (clkdiv and ser21), `vdd_mux` (mux4), `vdd_predrv` (predrv and the
sst_trim front ends) and `vdd_out` (sst_unit, the sst_trim legs and the pads), with the calibration path
on `vdd_tx`. The other decks tie these ports to `vdd_tx`. Bench stand-ins (the logic's launch drivers,
clock sources) use `vdd_bench`. The lane's far end is the receiver's: 50 ohm a side to a centre node
that the receiver's termination supply holds at vdd/2 through 5 ohm. That supply is DC, so the operating
point settles the cable's common mode before the IP's supplies rise, and its energy is not booked.
