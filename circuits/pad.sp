* pad: one output pad and the wire to it from its side's SST units.
* Wire: 20 um of wide driver metal, 4 fF (circuits/wires.md, "unit out"), as a pi of 2 + 2 fF with
* 1 ohm of series metal (a wide top-metal strap; the value is an estimate, it only separates the nodes).
* Pad: 150 fF (the specification), * cap_scale. The pad node budget beside the pad (the architecture,
* section 4, R9) is <= 130 fF nominal; the driver's share of it (drains, wire, leg nodes) is kept
* <= 115 fF, leaving >= 15 fF for the calibration selector's off-state switch (not built yet).
.subckt pad out pad vdd vss
Cw1 out vss {2f*cap_scale*wire_scale}
Rw out pad {1*res_scale}
Cw2 pad vss {2f*cap_scale*wire_scale}
Cpad pad vss {150f*cap_scale}
.ends pad
