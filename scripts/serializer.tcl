#!/usr/bin/env tclsh
# netlister of the serialiser wiring

set out [lindex $argv 0]
if {$out eq ""} { puts stderr "usage: serializer.tcl OUT"; exit 2 }
set f [open $out w]

set taps {pre main post}
# mux4 drive: a main stream carries 8 fF of wire and 19 fF of predrv inputs, pre or post 6 and 5 fF
array set drive {pre 0.5 main 1 post 0.5}
set phases {0 90 180 270}

set ports {}
for {set n 47} {$n >= 0} {incr n -1} { lappend ports d2g$n }
lappend ports ck0 ck90 ck180 ck270 rstb prem prel mainm mainl postm postl ck2g ck1g vdd_clock vdd_ser vdd_mux vss

set title [string trim {
* serializer: wiring of the serialiser, clkbuf x4, clkdiv, ser21 x24 and mux4 x6
* written by scripts/serializer.tcl (make serializer-netlist), do not edit
* supplies: vdd_clock clkbuf, vdd_ser clkdiv and ser21, vdd_mux mux4 (one vdd_tx on chip)
* the six stream wires to the pre-drivers belong to the driver (circuits/top/driver.tcl)
}]
set f_ports [join $ports " "]

puts $f $title
puts $f ".subckt serializer $f_ports"
puts $f "* clock buffers"
foreach p $phases {
    puts $f "xcb$p ck$p ckb$p vdd_clock vss clkbuf"
    puts $f "Cw_ckb$p ckb$p vss {12f*cap_scale}"
}
puts $f "* divider"
puts $f "xdiv ckb0 ckb180 rstb ck2g ck2g_b sel23 ck1g vdd_ser vss clkdiv"
puts $f "Cw_ck2g ck2g vss {16f*cap_scale}"
puts $f "Cw_ck2g_b ck2g_b vss {16f*cap_scale}"
puts $f "Cw_sel23 sel23 vss {8f*cap_scale}"
puts $f "* d2g wires"
for {set n 47} {$n >= 0} {incr n -1} { puts $f "Cw_d2g$n d2g$n vss {6f*cap_scale}" }

for {set t 0} {$t < 3} {incr t} {
    set tap [lindex $taps $t]
    foreach bit {1 0} {
        set bn [expr {$bit ? "m" : "l"}]
        puts $f "* stream $tap$bn"
        for {set i 0} {$i < 4} {incr i} {
            set da [expr {$t*16 + $i*2 + $bit}]
            set db [expr {$t*16 + ($i+4)*2 + $bit}]
            set sel [expr {$i < 2 ? "ck2g" : "sel23"}]
            set ckret ckb[lindex $phases [expr {($i+2) % 4}]]
            puts $f "xs${t}_${bit}_$i d2g$da d2g$db ck2g ck2g_b $sel $ckret q${t}_${bit}_$i vdd_ser vss ser21\
 ; group $i: slots $i and [expr {$i+4}], select on $sel, retime on $ckret"
            puts $f "Cw_q${t}_${bit}_$i q${t}_${bit}_$i vss {2f*cap_scale}"
        }
        puts $f "xm${t}_$bit q${t}_${bit}_0 q${t}_${bit}_1 q${t}_${bit}_2 q${t}_${bit}_3 ckb0 ckb90 ckb180 ckb270\
 $tap$bn vdd_mux vss mux4 drive=$drive($tap)"
    }
}
puts $f ".ends serializer"
close $f
