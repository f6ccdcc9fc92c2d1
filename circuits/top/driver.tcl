#!/usr/bin/env tclsh
# driver.tcl: wiring of the SST driver, both sides with their pads, and the FFE decode
#
# usage: tclsh driver.tcl -out FILE
# It writes the one driver netlist of the design. Every control is a pin, as the slice's wiring drives it
# from the logic: the FFE codes (ffe_pre[3:0], ffe_post[4:0], decoded here by ffe_decode into the unit
# groups' tap selects), the impedance codes and their complements, and the trim segments' selects.
# PAM4TX_TRIMMAP="TI,TO;..." in the environment prints each code's segment choices and exits.

set opts [dict create -out ""]
if {[llength $argv] % 2} { puts stderr "driver.tcl: options come in pairs"; exit 2 }
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "driver.tcl: unknown option $k"; exit 2 }
    dict set opts $k $v
}
proc fail {msg} { puts stderr "driver.tcl: $msg"; exit 2 }
proc intin {name v lo hi} {
    if {![string is integer -strict $v] || $v < $lo || $v > $hi} { fail "$name must be an integer $lo..$hi, not '$v'" }
    return $v
}

# trim segments in eighths of a unit, segment 0 first
set W {16 8 4 2 1 1}

# Segment choices 0 +M, 1 -M, 2 +L, 3 -L: of the 4^6 assignments that sum to a = ti + to on M and
# b = to - ti on L, the one with the fewest distinct choices, the first in order (segment 0 the most
# significant digit). The logic's decode and pam4tx.driverdc.trim_segments follow the same rule.
proc trim_segments {ti to} {
    global W
    set a [expr {$ti + $to}]; set b [expr {$to - $ti}]
    set best ""; set bestk 99
    for {set n 0} {$n < 4096} {incr n} {
        set ch {}; set sa 0; set sb 0
        for {set i 0} {$i < 6} {incr i} {
            set c [expr {($n >> (2 * (5 - $i))) & 3}]
            lappend ch $c
            set w [lindex $W $i]
            switch $c { 0 {incr sa $w} 1 {incr sa -$w} 2 {incr sb $w} 3 {incr sb -$w} }
        }
        if {$sa == $a && $sb == $b} {
            set k [llength [lsort -unique $ch]]
            if {$k < $bestk} { set bestk $k; set best $ch }
        }
    }
    if {$best eq ""} { fail "trim code $ti,$to is out of reach" }
    return $best
}

if {[info exists ::env(PAM4TX_TRIMMAP)]} {
    foreach t [split $::env(PAM4TX_TRIMMAP) ";"] {
        lassign [split $t ,] ti to
        puts "$ti,$to [trim_segments [intin ti $ti -16 16] [intin to $to -16 16]]"
    }
    exit 0
}

set out [dict get $opts -out]
if {$out eq ""} { fail "-out FILE is required" }

set L {}
proc emit {s} { global L; lappend L $s }

# code nets of side s, high bit first; the trim segments take the top three bits
proc codes_of {s {lo 0}} {
    set r {}
    foreach d {pu pd} {
        foreach pol {"" "_b"} {
            for {set i 5} {$i >= $lo} {incr i -1} { lappend r en_${d}${pol}_$s$i }
        }
    }
    return $r
}
set codenets [concat [codes_of p] [codes_of n]]
set trimports {}
foreach s {p n} {
    for {set i 0} {$i < 6} {incr i} { lappend trimports tselm_$s$i tsell_$s$i tpos_$s$i tposb_$s$i }
}
set ffeports {ffe_pre3 ffe_pre2 ffe_pre1 ffe_pre0 ffe_post4 ffe_post3 ffe_post2 ffe_post1 ffe_post0}

# Unit groups a side: 28 units always on main, the 18 post-capable units in groups of 1, 2, 4, 8 and 3,
# the 10 pre-capable units in groups of 1, 2, 4 and 3 (ffe_decode gives each group its select). Units of
# one group share their select, so each group is one instance with mult = its count.
# name, units, b streams, select nets
set groups {
    main 28 {vss vss} {vdd_predrv vss}
    po1 1 {postm postl} {sel_po1 selb_po1}
    po2 2 {postm postl} {sel_po2 selb_po2}
    po4 4 {postm postl} {sel_po4 selb_po4}
    po8 8 {postm postl} {sel_po8 selb_po8}
    po3 3 {postm postl} {sel_po3 selb_po3}
    pr1 1 {prem prel} {sel_pr1 selb_pr1}
    pr2 2 {prem prel} {sel_pr2 selb_pr2}
    pr4 4 {prem prel} {sel_pr4 selb_pr4}
    pr3 3 {prem prel} {sel_pr3 selb_pr3}
}
set total 0
foreach {g n b sel} $groups { incr total $n }
if {$total != 56} { fail "the unit groups hold $total units, not 56" }

emit "* driver: SST driver wiring, both sides, and the FFE decode (written by circuits/top/driver.tcl)"
emit "* ffe ports, in order: [join $ffeports { }]"
emit "* code ports, in order: [join $codenets { }]"
emit "* trim ports, in order: [join $trimports { }]"
emit "* supplies: vdd_predrv the pre-drivers, the FFE decode and the trim segments' front ends, vdd_out the legs\
 and pads (one vdd_tx on chip)"
set ports "prem prel mainm mainl postm postl padp padn [join $ffeports { }] [join $codenets { }] [join $trimports { }]"
emit ".subckt driver $ports vdd_predrv vdd_out vss"

emit "* stream wires from the mux4 outputs"
foreach {n c} {mainm 8 mainl 8 postm 6 postl 6 prem 6 prel 6} {
    emit "Cw_$n $n vss {${c}f*cap_scale*wire_scale}"
}

emit "* FFE code lines from the logic (100 um) and the decode beside the pre-drivers; FFE_PRE 0..10 and"
emit "* FFE_POST 0..18 units, 0 (every unit on main) outside READY"
foreach n $ffeports { emit "Cw_$n $n vss {20f*cap_scale}" }
set selnets {}
foreach {g n b sel} $groups { if {$g ne "main"} { lappend selnets {*}$sel } }
emit "Xffe [join $ffeports { }] [join $selnets { }] vdd_predrv vss ffe_decode"
emit "* select lines along the pre-driver column to each group (20 um)"
foreach n $selnets { emit "Cw_$n $n vss {4f*cap_scale*wire_scale}" }

foreach {g n b sel} $groups {
    if {$g eq "main"} {
        emit "* main tap, $n units a side, always on main"
    } else {
        emit "* [expr {[string match po* $g] ? "post" : "pre"}]-capable group $g, $n units a side: main or its tap by [lindex $sel 0]"
    }
    emit "Xpd_$g mainm mainl [join $b { }] [join $sel { }] pm_$g pl_$g nm_$g nl_$g vdd_predrv vss predrv mult=$n"
    emit "Xu_p_$g pm_$g pl_$g [join [codes_of p] { }] outp vdd_out vss sst_unit mult=$n"
    emit "Xu_n_$g nm_$g nl_$g [join [codes_of n] { }] outn vdd_out vss sst_unit mult=$n"
}

# Trim: each segment is an sst_trim of its own weight (its eighths / 8 units) with its own select nets.
# Side N follows the inverted data, so the logic gives it the inverse "+" (trim_pos_n).
foreach s {p n} {
    emit "* trim side [string toupper $s], six segments"
    for {set i 0} {$i < 6} {incr i} {
        set weight [format %g [expr {[lindex $W $i] / 8.0}]]
        emit "Xt_${s}_$i mainm mainl tselm_$s$i tsell_$s$i tpos_$s$i tposb_$s$i [join [codes_of $s 3] { }] out$s vdd_predrv vdd_out vss sst_trim mult=1 weight=$weight"
    }
}

emit "Xpad_p outp padp vdd_out vss pad"
emit "Xpad_n outn padn vdd_out vss pad"
emit ".ends driver"
if {$out eq "-"} {
    puts [join $L "\n"]
} else {
    set f [open $out w]; puts $f [join $L "\n"]; close $f
}
