#!/usr/bin/env tclsh
# refladder.tcl: writes circuits/refladder.sp, the 32 x 32 reference ladder (one flat subcircuit),
# or with -reduced circuits/refladder_reduced.sp, the same ladder at one tap for the calibration decks
#   tclsh scripts/refladder.tcl circuits/refladder.sp
#   tclsh scripts/refladder.tcl -reduced circuits/refladder_reduced.sp
set reduced 0
if {[lindex $argv 0] eq "-reduced"} { set reduced 1; set argv [lrange $argv 1 end] }
if {[llength $argv] != 1} { puts stderr "usage: refladder.tcl \[-reduced\] OUT.sp"; exit 2 }
set out [lindex $argv 0]

set RUNIT 5
set NCOL 2
set NROW 4

set L {}
set DEVS {}
proc emit {s} { global L; lappend L $s }

# a FinFET line, written once every device is known, so that its junctions follow the conventions
proc fet {name d g s b model nfin {mult 1}} {
    global L DEVS
    lappend DEVS [list [llength $L] $name $d $g $s $b $model $nfin $mult]
    lappend L ""
}

set ports {}
for {set i 9} {$i >= 0} {incr i -1} { lappend ports code$i }
for {set i 9} {$i >= 0} {incr i -1} { lappend ports code_b$i }

if {$reduced} {
    emit "* refladder_reduced: the reference ladder at one tap for the comparator's calibration decks (written by scripts/refladder.tcl)"
    emit ".subckt refladder_reduced [join $ports { }] vref vdd vss params: tap=512"
    emit "* a deck holds one code throughout, so the decoders are left out and every switch gate sits on the rail"
    emit "* its select would hold; the code pins stay for the decks' register stand-ins and are unused here"
    emit ".param row={floor(tap/32)} col={tap-32*floor(tap/32)}"
    emit "* string: its Thevenin at the tap"
    emit "Rlo vss t {${RUNIT}*tap*res_scale}"
    emit "Rhi t vdd {${RUNIT}*(1024-tap)*res_scale}"
    emit "Ct t vss {0.15f*cap_scale}"
    emit "* selected column switch, and the row's other 31 as one copy tied to their mean tap (they leak"
    emit "* at a few LSB across them, where leakage is linear)"
    fet Nsn t vdd b vss nmos_lvt $NCOL
    fet Nsp t vss b vdd pmos_lvt $NCOL
    fet Nsnx tc vss b vss nmos_lvt $NCOL 31
    fet Nspx tc vdd b vdd pmos_lvt $NCOL 31
    emit "Rclo vss tc {${RUNIT}*(32*row+(496-col)/31)*res_scale}"
    emit "Rchi tc vdd {${RUNIT}*(1024-32*row-(496-col)/31)*res_scale}"
    emit "Ctc tc vss {0.15f*cap_scale}"
    emit "Cwb b vss {6.4f*cap_scale}"
    emit "* selected row switch, and the other 31 one by one, row + d (mod 32) on the tap of the selected column,"
    emit "* each behind the string's Thevenin there: their leakage, exponential in the bus voltages, moves vref by"
    emit "* up to 74 uV at ff_hot, and one copy at the buses' mean voltage missed that by up to 42 uV"
    fet Nrn b vdd vref vss nmos_lvt $NROW
    fet Nrp b vss vref vdd pmos_lvt $NROW
    for {set d 1} {$d < 32} {incr d} {
        fet Nrn$d u$d vss vref vss nmos_lvt $NROW
        fet Nrp$d u$d vdd vref vdd pmos_lvt $NROW
    }
    emit "* a bus on vss (column 0 of row 0) sits 50 mOhm above it"
    for {set d 1} {$d < 32} {incr d} {
        set p "(32*(row+$d-32*floor((row+$d)/32))+col)"
        emit "Rulo$d vss u$d {${RUNIT}*max($p,0.01)*res_scale}"
        emit "Ruhi$d u$d vdd {${RUNIT}*(1024-$p)*res_scale}"
        emit "Cu$d u$d vss {0.15f*cap_scale}"
    }
    emit "Cwv vref vss {6.4f*cap_scale}"
    emit ".ends refladder_reduced"
} else {
    emit "* refladder: 1024-tap segmented reference ladder, vss to vdd (written by scripts/refladder.tcl)"
    emit ".subckt refladder [join $ports { }] vref vdd vss"
    emit "* tap k = 32 r + j is string node t<k> at k vdd / 1024 (t0 is vss); column j (code4..0) joins tap 32 r + j"
    emit "* of every row to its row bus b<r>, row r (code9..5) joins b<r> to vref: two switches in any path"

    proc tap {k} { if {$k == 0} { return vss } ; return t$k }

    emit "* string: 1024 x ${RUNIT} ohm, [format %.0f [expr {0.7 / (1024 * $RUNIT) * 1e6}]] uA at 0.7 V; the switches, not the string, set"
    emit "* the source resistance (1.3 kOhm of the string at mid-scale against up to 8 kOhm at vref)"
    for {set k 0} {$k < 1024} {incr k} {
        set b [expr {$k == 1023 ? "vdd" : "t[expr {$k + 1}]"}]
        emit "Rs$k [tap $k] $b {${RUNIT}*res_scale}"
    }
    for {set k 1} {$k < 1024} {incr k} {
        emit "Ct$k t$k vss {0.15f*cap_scale}"
    }

    # one 5-to-32 decoder: predecode the top two bits (NAND2) and the low three (NAND3), active low,
    # then NOR2 to the active-high select and an inverter to its complement
    proc decoder {tag bits what} {
        lassign $bits a4 a3 a2 a1 a0
        emit "* $what decoder: code[join $bits {, }] -> ${tag}0..${tag}31 (active high) and ${tag}b0..${tag}b31"
        emit "* predecode of the top two bits, NAND2 active low, each driving 8 NOR2 (1.6 fF with wire)"
        for {set k 0} {$k < 4} {incr k} {
            set x [expr {($k & 2) ? "code$a4" : "code_b$a4"}]
            set y [expr {($k & 1) ? "code$a3" : "code_b$a3"}]
            set o ${tag}h$k
            fet N${o}n1 $o $x ${o}x vss nmos_lvt 2
            fet N${o}n2 ${o}x $y vss vss nmos_lvt 2
            fet N${o}p1 $o $x vdd vdd pmos_lvt 1
            fet N${o}p2 $o $y vdd vdd pmos_lvt 1
            emit "C${o}x ${o}x vss {0.15f*cap_scale}"
            emit "C$o $o vss {1.6f*cap_scale}"
        }
        emit "* predecode of the low three bits, NAND3 active low, each driving 4 NOR2"
        for {set m 0} {$m < 8} {incr m} {
            set x [expr {($m & 4) ? "code$a2" : "code_b$a2"}]
            set y [expr {($m & 2) ? "code$a1" : "code_b$a1"}]
            set z [expr {($m & 1) ? "code$a0" : "code_b$a0"}]
            set o ${tag}l$m
            fet N${o}n1 $o $x ${o}x vss nmos_lvt 2
            fet N${o}n2 ${o}x $y ${o}y vss nmos_lvt 2
            fet N${o}n3 ${o}y $z vss vss nmos_lvt 2
            fet N${o}p1 $o $x vdd vdd pmos_lvt 1
            fet N${o}p2 $o $y vdd vdd pmos_lvt 1
            fet N${o}p3 $o $z vdd vdd pmos_lvt 1
            emit "C${o}x ${o}x vss {0.15f*cap_scale}"
            emit "C${o}y ${o}y vss {0.15f*cap_scale}"
            emit "C$o $o vss {1.0f*cap_scale}"
        }
        emit "* selects: NOR2 of the two predecodes (P4 in series, so the rising select is not the slow edge) and"
        emit "* an inverter to the complement; each drives one gate of the 32 switches it selects"
        for {set i 0} {$i < 32} {incr i} {
            set h ${tag}h[expr {$i >> 3}]
            set l ${tag}l[expr {$i & 7}]
            set o $tag$i
            set ob ${tag}b$i
            fet N${o}p1 ${o}x $h vdd vdd pmos_lvt 4
            fet N${o}p2 $o $l ${o}x vdd pmos_lvt 4
            fet N${o}n1 $o $h vss vss nmos_lvt 2
            fet N${o}n2 $o $l vss vss nmos_lvt 2
            fet N${ob}p $ob $o vdd vdd pmos_lvt 4
            fet N${ob}n $ob $o vss vss nmos_lvt 3
            emit "C${o}x ${o}x vss {0.15f*cap_scale}"
        }
    }
    decoder c {4 3 2 1 0} column
    decoder r {9 8 7 6 5} row

    emit "* column selects run across the 32 rows (32 um); row selects reach one switch each (5 um)"
    for {set i 0} {$i < 32} {incr i} {
        emit "Cwc$i c$i vss {6.4f*cap_scale}"
        emit "Cwcb$i cb$i vss {6.4f*cap_scale}"
        emit "Cwr$i r$i vss {1.0f*cap_scale}"
        emit "Cwrb$i rb$i vss {1.0f*cap_scale}"
    }

    emit "* column switches, transmission gates N$NCOL/P$NCOL: with one fin vref's source resistance was 14 kOhm at"
    emit "* mid-scale; more fins load the row bus (32 switches) for little gain"
    for {set r 0} {$r < 32} {incr r} {
        for {set j 0} {$j < 32} {incr j} {
            set k [expr {32 * $r + $j}]
            fet Nsn$k [tap $k] c$j b$r vss nmos_lvt $NCOL
            fet Nsp$k [tap $k] cb$j b$r vdd pmos_lvt $NCOL
        }
    }
    emit "* row buses, 32 um each"
    for {set r 0} {$r < 32} {incr r} {
        emit "Cwb$r b$r vss {6.4f*cap_scale}"
    }
    emit "* row switches, transmission gates N$NROW/P$NROW: half the column switch's resistance"
    for {set r 0} {$r < 32} {incr r} {
        fet Nrn$r b$r r$r vref vss nmos_lvt $NROW
        fet Nrp$r b$r rb$r vref vdd pmos_lvt $NROW
    }
    emit "* output bus along the 32 rows; no decoupling: the comparator holds its inputs on 30 fF of its own"
    emit "Cwv vref vss {6.4f*cap_scale}"
    emit ".ends refladder"
}

# junctions: per fin 918a/95n of own diffusion, or 459a/34n for half of one shared with a neighbour.
# On each signal net the drains and sources of one polarity pair up in the order written, drain before
# source within a device, and an odd one keeps its own (pam4tx.junction.shared_terminals).
set supplies {vdd vss 0 gnd}
array set terms {}
foreach dev $DEVS {
    lassign $dev idx name d g s b model nfin mult
    if {$d eq $s} { continue }
    foreach role {drain source} net [list $d $s] {
        if {[string tolower $net] in $supplies} { continue }
        lappend terms($net/$model) [list $idx $role]
    }
}
array set shared {}
foreach key [array names terms] {
    set list $terms($key)
    for {set k 0} {$k + 1 < [llength $list]} {incr k 2} {
        foreach t [lrange $list $k [expr {$k + 1}]] { set shared([join $t /]) 1 }
    }
}
proc junction {nfin own} {
    if {$own} { return [list [expr {918 * $nfin}] [expr {95 * $nfin}]] }
    return [list [expr {459 * $nfin}] [expr {34 * $nfin}]]
}
foreach dev $DEVS {
    lassign $dev idx name d g s b model nfin mult
    lassign [junction $nfin [expr {![info exists shared($idx/source)]}]] as ps
    lassign [junction $nfin [expr {![info exists shared($idx/drain)]}]] ad pd
    set m [expr {$mult == 1 ? "" : " m=$mult"}]
    lset L $idx "$name $d $g $s $b $model l=20n nfin=$nfin$m asej=${as}a adej=${ad}a psej=${ps}n pdej=${pd}n"
}

set f [open $out w]
puts $f [join $L "\n"]
close $f
