#!/usr/bin/env tclsh
# driver.tcl: netlister of the SST driver's wiring (both sides, their pads and the stated wire loads).
# Writes `.subckt driver prem prel mainm mainl postm postl padp padn vdd vss` (wiring only) to -out.
#
# Options (all optional except -out):
#   -out FILE        the netlist to write
#   -kpost K         units on the post tap, 0..18 (default 0)
#   -kpre J          units on the pre tap, 0..10 (default 0)
#   -zpu C -zpd C    impedance codes 0..63 for both sides (default 28)
#   -zpu_p C -zpd_p C -zpu_n C -zpd_n C   the same per side (override -zpu/-zpd)
#   -trim "TI,TO"    trim code of both sides: inner and outer shift, -16..16 each, in 1/4 unit (default 0,0)
#   -trim_p "TI,TO" -trim_n "TI,TO"       per side
#   -codes ties|pins ties (default): the code nets are tied to vdd/vss inside the wiring through the code
#                    register's output (10 ohm, static); pins: the code nets become ports after padn, in
#                    the order listed in the header comment of the output (for code sweeps)
# Structure (the architecture, section 3, with the project's corrections): per side 56 tap units
# (28 always main, 18 main or post, 10 main or pre) and 4 units of trim. Units with identical static
# controls are one instance with mult = count; a count of zero is not written. One predrv serves unit i
# of both sides (same tap select); the N side's data inversion is inside predrv.
set opts [dict create -out "" -kpost 0 -kpre 0 -zpu 28 -zpd 28 -zpu_p "" -zpd_p "" -zpu_n "" -zpd_n "" \
              -trim "0,0" -trim_p "" -trim_n "" -codes ties]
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
set out [dict get $opts -out]
if {$out eq ""} { fail "-out FILE is required" }
set kpost [intin -kpost [dict get $opts -kpost] 0 18]
set kpre [intin -kpre [dict get $opts -kpre] 0 10]
foreach s {p n} {
    foreach d {pu pd} {
        set v [dict get $opts -z${d}_$s]
        if {$v eq ""} { set v [dict get $opts -z$d] }
        set code($d,$s) [intin -z${d}_$s $v 0 63]
    }
    set t [dict get $opts -trim_$s]
    if {$t eq ""} { set t [dict get $opts -trim] }
    set parts [split $t ,]
    if {[llength $parts] != 2} { fail "-trim_$s must be TI,TO, not '$t'" }
    set trim($s) [list [intin "trim inner" [lindex $parts 0] -16 16] [intin "trim outer" [lindex $parts 1] -16 16]]
}
set codes [dict get $opts -codes]
if {$codes ni {ties pins}} { fail "-codes must be ties or pins" }

# Trim segments, in 1/8 unit, and the search that maps a code to their choices (the same search as
# pam4tx.driverdc.trim_segments): choices 0 +M, 1 -M, 2 +L, 3 -L; all 4^6 assignments in order, segment 0
# the most significant digit; among those giving a = ti + to on M and b = to - ti on L, the fewest
# distinct choices, then the first.
set W {16 8 4 2 1 1}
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
# Allow `tclsh driver.tcl -out - -trimmap "TI,TO"`-free use by tests: env PAM4TX_TRIMMAP prints the map.
if {[info exists ::env(PAM4TX_TRIMMAP)]} {
    foreach t [split $::env(PAM4TX_TRIMMAP) ";"] {
        lassign [split $t ,] ti to
        puts "$ti,$to [trim_segments $ti $to]"
    }
    exit 0
}

# Input capacitance of one predrv's unselected b input (measured by the driver's block bench,
# predrv_cin_b_ff): the main-selected post- and pre-capable units are merged into the main instance
# with b tied off, so their b-input gate load on the post and pre streams stands here as a capacitor.
set CIN_B_FF 0.15

set L {}
proc emit {s} { global L; lappend L $s }
set codenets {}
foreach s {p n} {
    foreach d {pu pd} {
        foreach pol {"" "_b"} {
            for {set i 5} {$i >= 0} {incr i -1} { lappend codenets en_${d}${pol}_$s$i }
        }
    }
}
emit "* driver: wiring of the SST driver, both sides (written by circuits/top/driver.tcl; do not edit)"
emit "* options: [join $argv { }]"
emit "* kpost $kpost, kpre $kpre; codes P pu $code(pu,p) pd $code(pd,p), N pu $code(pu,n) pd $code(pd,n);\
 trim P $trim(p), N $trim(n); code nets: $codes"
if {$codes eq "pins"} {
    emit "* code ports, in order: [join $codenets { }]"
    emit ".subckt driver prem prel mainm mainl postm postl padp padn [join $codenets { }] vdd vss"
} else {
    emit ".subckt driver prem prel mainm mainl postm postl padp padn vdd vss"
    foreach s {p n} {
        foreach d {pu pd} {
            for {set i 5} {$i >= 0} {incr i -1} {
                set bit [expr {($code($d,$s) >> $i) & 1}]
                set t [expr {$bit ? "vdd" : "vss"}]; set tb [expr {$bit ? "vss" : "vdd"}]
                emit "Rtie_en_${d}_$s$i en_${d}_$s$i $t {10*res_scale}"
                emit "Rtie_en_${d}_b_$s$i en_${d}_b_$s$i $tb {10*res_scale}"
            }
        }
    }
}
emit "* stream wires from the mux4 outputs (circuits/wires.md): main 40 um 8 fF, pre and post 30 um 6 fF"
foreach {n c} {mainm 8 mainl 8 postm 6 postl 6 prem 6 prel 6} {
    emit "Cw_$n $n vss {${c}f*cap_scale*wire_scale}"
}
set nmain [expr {28 + (18 - $kpost) + (10 - $kpre)}]
set cpost [expr {(18 - $kpost) * $CIN_B_FF}]
set cpre [expr {(10 - $kpre) * $CIN_B_FF}]
if {$cpost > 0} {
    emit "* gate load of the [expr {18 - $kpost}] main-selected post-capable units' b inputs (in the main instance)"
    emit "Cb_postm postm vss {[format %.4g $cpost]f*cap_scale}"
    emit "Cb_postl postl vss {[format %.4g $cpost]f*cap_scale}"
}
if {$cpre > 0} {
    emit "* gate load of the [expr {10 - $kpre}] main-selected pre-capable units' b inputs (in the main instance)"
    emit "Cb_prem prem vss {[format %.4g $cpre]f*cap_scale}"
    emit "Cb_prel prel vss {[format %.4g $cpre]f*cap_scale}"
}
# Code pins of side s, high bit first, bits hi..lo of each: the units take all six (5..0), the trim
# segments the top three (5..3).
proc codes_of {s {lo 0}} {
    set r {}
    foreach d {pu pd} {
        foreach pol {"" "_b"} {
            for {set i 5} {$i >= $lo} {incr i -1} { lappend r en_${d}${pol}_$s$i }
        }
    }
    return [join $r { }]
}
set sigma_note "mismatch for the later runs: 15 mV/sqrt(count)"
foreach {cls n bm bl sel selb} [list main $nmain vss vss vdd vss post $kpost postm postl vss vdd pre $kpre prem prel vss vdd] {
    if {$n == 0} { continue }
    emit "* $cls tap: $n units a side (mult = $n, $sigma_note)"
    emit "Xpd_$cls mainm mainl $bm $bl $sel $selb pm_$cls pl_$cls nm_$cls nl_$cls vdd vss predrv mult=$n"
    emit "Xu_p_$cls pm_$cls pl_$cls [codes_of p] outp vdd vss sst_unit mult=$n"
    emit "Xu_n_$cls nm_$cls nl_$cls [codes_of n] outn vdd vss sst_unit mult=$n"
}
set cname {pM mM pL mL}
foreach s {p n} {
    lassign $trim($s) ti to
    set ch [trim_segments $ti $to]
    emit "* trim side [string toupper $s]: code $ti,$to -> segment choices $ch (0 +M, 1 -M, 2 +L, 3 -L; segments 2 1 1/2 1/4 1/8 1/8 unit)"
    for {set c 0} {$c < 4} {incr c} {
        set w 0; set nseg 0
        for {set i 0} {$i < 6} {incr i} {
            if {[lindex $ch $i] == $c} { incr w [lindex $W $i]; incr nseg }
        }
        if {$nseg == 0} { continue }
        set selm [expr {$c < 2 ? "vdd" : "vss"}]; set sell [expr {$c < 2 ? "vss" : "vdd"}]
        set plus [expr {$c % 2 == 0}]
        # side N follows the inverted data: its "+" passes the inverse of the stream
        if {$s eq "n"} { set plus [expr {!$plus}] }
        set pos [expr {$plus ? "vdd" : "vss"}]; set posb [expr {$plus ? "vss" : "vdd"}]
        set mult [format %g [expr {$w / 8.0}]]
        emit "Xt_${s}_[lindex $cname $c] mainm mainl $selm $sell $pos $posb [codes_of $s 3] out$s vdd vss sst_trim mult=$mult nseg=$nseg"
    }
}
emit "Xpad_p outp padp vdd vss pad"
emit "Xpad_n outn padn vdd vss pad"
emit ".ends driver"
if {$out eq "-"} {
    puts [join $L "\n"]
} else {
    set f [open $out w]; puts $f [join $L "\n"]; close $f
}
