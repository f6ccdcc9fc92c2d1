#!/usr/bin/env tclsh
# Writes circuits/top/serializer.sp: the serialiser's wiring (clkbuf x4, clkdiv, ser21 x24, mux4 x6)
# and the wire loads of the floorplan (circuits/wires.md). Usage: tclsh scripts/serializer.tcl OUT
# The timing contract printed at the top is the one measured by benches/timing.py (see its comments).

set out [lindex $argv 0]
if {$out eq ""} { puts stderr "usage: serializer.tcl OUT"; exit 2 }
set f [open $out w]

set taps {pre main post}
# mux4 output drive: main streams drive all main-capable units of both sides (~45 fF),
# pre and post only their own units (~20 fF)
array set drive {pre 0.5 main 1 post 0.5}
set phases {0 90 180 270}

set ports {}
for {set n 47} {$n >= 0} {incr n -1} { lappend ports d2g$n }
lappend ports ck0 ck90 ck180 ck270 rstb prem prel mainm mainl postm postl ck2g ck1g vdd vss

set contract [string trim {
* serializer: wiring of the serialiser (architecture, sections 2-3). Written by scripts/serializer.tcl
* (make serializer-netlist); do not edit by hand.
*
* Ports: d2g[47:0] from the logic (line = tap*16 + slot*2 + bit; tap 0 pre, 1 main, 2 post; bit 1 MSB),
* the four raw 4 GHz quarter phases ck0..ck270 (buffered here by clkbuf, out = in), rstb (active low),
* the six 16 GBd streams prem/prel, mainm/mainl, postm/postl (pre and post arrive already inverted
* by the logic; nothing inverts them here: every output carries its d2g bits as sent), and ck2g,
* ck1g for the logic.
*
* Loads included here (circuits/wires.md, x cap_scale): d2g 6 fF each, buffered phases 12 fF each,
* ck2g and ck2g_b 16 fF each, sel23 8 fF, ser21 q 2 fF each, mux4 outputs 8 fF (main) and 6 fF
* (pre, post), those two also x wire_scale. NOT included: the predrv inputs on the six outputs and
* the logic's clock inputs on ck2g and ck1g; the benches load them with stated stand-ins.
*
* TIMING CONTRACT (for the lane bench and the logic). R = a ck2g rising edge at this block's ck2g
* port (the logic launches d2g on it). T0 = the buffered-CK0 rise (at the mux4) at which slot 0 of
* the word launched at R leaves the mux4. Figures from benches/timing.py (schematic, by hand).
*  - d2g may change in R + 40 ps +- 100 ps (the launch spread R1 holds): capture is on ck2g falling,
*    R + 250 ps. The bench launches at R + 40 ps by default; --launch-ps checks the spread.
*  - T0 = R + 500 ps - t_div, t_div = buffered CK0 rise -> ck2g rise here:
*      t_div = 37 (tt), 45 (ss_cold), 50 (ss_hot), 28 (ff_cold), 31 ps (ff_hot);
*      T0 - R = 463, 455, 450, 472, 469 ps.
*    Slot j of the word leaves the mux4 outputs (50 % crossing) at T0 + 62.5 j + t_mux, with
*      t_mux (buffered phase -> output) = 36, 45, 50, 28, 31 ps at the same corners,
*    so slot 0 crosses at R + 500 ps +- 1 ps at all five corners (t_div and t_mux move together).
*    The launch spread was run at tt only (R - 56 ps and R + 144 ps: margins and order unchanged).
*  - The buffered phases lag the raw ones at ck0..ck270 by the clkbuf delay: 16-18 ps at tt,
*    21-23 ps at ss_hot.
*  - Reset: hold rstb low for >= 2 CK0 periods, and release it (rising) while CK0 is low at the
*    clkdiv, >= 40 ps before the next CK0 rise; the bench releases at the raw CK0 falling edge
*    + 40 ps. The first buffered-CK0 rise after the release gives the first ck2g rise (R_1) and the
*    first ck1g rise; the word launched at R_1 is the first word sent, its slot 0 leaves at
*    R_1 + ~500 ps.
}]
set f_ports [join $ports " "]

puts $f $contract
puts $f ".subckt serializer $f_ports"
puts $f "* --- clock buffers: raw phase -> buffered phase ckb<phase> (non-inverting), 12 fF wire each"
foreach p $phases {
    puts $f "xcb$p ck$p ckb$p vdd vss clkbuf"
    puts $f "Cw_ckb$p ckb$p vss {12f*cap_scale}"
}
puts $f "* --- divider: root CK0, sel23 on CK180"
puts $f "xdiv ckb0 ckb180 rstb ck2g ck2g_b sel23 ck1g vdd vss clkdiv"
puts $f "Cw_ck2g ck2g vss {16f*cap_scale}"
puts $f "Cw_ck2g_b ck2g_b vss {16f*cap_scale}"
puts $f "Cw_sel23 sel23 vss {8f*cap_scale}"
puts $f "* --- d2g wires from the logic's flops, 6 fF each"
for {set n 47} {$n >= 0} {incr n -1} { puts $f "Cw_d2g$n d2g$n vss {6f*cap_scale}" }

for {set t 0} {$t < 3} {incr t} {
    set tap [lindex $taps $t]
    foreach bit {1 0} {
        set bn [expr {$bit ? "m" : "l"}]
        puts $f "* --- stream $tap$bn (tap $t, bit $bit)"
        for {set i 0} {$i < 4} {incr i} {
            set da [expr {$t*16 + $i*2 + $bit}]
            set db [expr {$t*16 + ($i+4)*2 + $bit}]
            set sel [expr {$i < 2 ? "ck2g" : "sel23"}]
            set ckret ckb[lindex $phases [expr {($i+2) % 4}]]
            puts $f "xs${t}_${bit}_$i d2g$da d2g$db ck2g ck2g_b $sel $ckret q${t}_${bit}_$i vdd vss ser21\
 ; group $i: slots $i and [expr {$i+4}], select on $sel, retime on $ckret"
            puts $f "Cw_q${t}_${bit}_$i q${t}_${bit}_$i vss {2f*cap_scale}"
        }
        set wire [expr {$tap eq "main" ? "8f" : "6f"}]
        puts $f "xm${t}_$bit q${t}_${bit}_0 q${t}_${bit}_1 q${t}_${bit}_2 q${t}_${bit}_3 ckb0 ckb90 ckb180 ckb270\
 $tap$bn vdd vss mux4 drive=$drive($tap)"
        puts $f "Cw_$tap$bn $tap$bn vss {$wire*cap_scale*wire_scale}"
    }
}
puts $f ".ends serializer"
close $f
