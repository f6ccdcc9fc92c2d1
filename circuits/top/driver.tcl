#!/usr/bin/env tclsh
# driver.tcl: wiring of the SST driver, both sides with their pads
#
# usage: tclsh driver.tcl -out FILE [-kpost K] [-kpre J] [-zpu C -zpd C | -zpu_p C ...]
#                         [-trim TI,TO | -trim_p TI,TO -trim_n TI,TO] [-codes ties|pins] [-trimnets ties|pins]
# PAM4TX_TRIMMAP="TI,TO;..." in the environment prints each code's segment choices and exits.

set opts [dict create -out "" -kpost 0 -kpre 0 -zpu 28 -zpd 28 -zpu_p "" -zpd_p "" -zpu_n "" -zpd_n "" \
              -trim "0,0" -trim_p "" -trim_n "" -codes ties -trimnets ties]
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
set trimnets [dict get $opts -trimnets]
if {$trimnets ni {ties pins}} { fail "-trimnets must be ties or pins" }

# b-input gate load of one predrv whose stream b is not selected (driver block bench, predrv_cin_b_ff)
set CIN_B_FF 0.15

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

emit "* driver: SST driver wiring, both sides (written by circuits/top/driver.tcl)"
emit "* options: [join $argv { }]"
emit "* kpost $kpost, kpre $kpre; codes P pu $code(pu,p) pd $code(pd,p), N pu $code(pu,n) pd $code(pd,n);\
 trim P $trim(p), N $trim(n); code nets: $codes; trim nets: $trimnets"
set ports "prem prel mainm mainl postm postl padp padn"
if {$codes eq "pins"} {
    emit "* code ports, in order: [join $codenets { }]"
    append ports " [join $codenets { }]"
}
if {$trimnets eq "pins"} {
    emit "* trim ports, in order: [join $trimports { }]"
    append ports " [join $trimports { }]"
}
emit "* supplies: vdd_predrv the pre-drivers and the trim segments' front ends, vdd_out the legs and pads\
 (one vdd_tx on chip)"
emit ".subckt driver $ports vdd_predrv vdd_out vss"

# code register outputs, static
if {$codes eq "ties"} {
    foreach s {p n} {
        foreach d {pu pd} {
            for {set i 5} {$i >= 0} {incr i -1} {
                set bit [expr {($code($d,$s) >> $i) & 1}]
                set t [expr {$bit ? "vdd_out" : "vss"}]; set tb [expr {$bit ? "vss" : "vdd_out"}]
                emit "Rtie_en_${d}_$s$i en_${d}_$s$i $t {10*res_scale}"
                emit "Rtie_en_${d}_b_$s$i en_${d}_b_$s$i $tb {10*res_scale}"
            }
        }
    }
}

emit "* stream wires from the mux4 outputs"
foreach {n c} {mainm 8 mainl 8 postm 6 postl 6 prem 6 prel 6} {
    emit "Cw_$n $n vss {${c}f*cap_scale*wire_scale}"
}

# unselected b inputs of the main-selected post- and pre-capable units, merged into the main instance
set nmain [expr {28 + (18 - $kpost) + (10 - $kpre)}]
set cpost [expr {(18 - $kpost) * $CIN_B_FF}]
set cpre [expr {(10 - $kpre) * $CIN_B_FF}]
if {$cpost > 0} {
    emit "* b inputs of [expr {18 - $kpost}] post-capable units on main"
    emit "Cb_postm postm vss {[format %.4g $cpost]f*cap_scale}"
    emit "Cb_postl postl vss {[format %.4g $cpost]f*cap_scale}"
}
if {$cpre > 0} {
    emit "* b inputs of [expr {10 - $kpre}] pre-capable units on main"
    emit "Cb_prem prem vss {[format %.4g $cpre]f*cap_scale}"
    emit "Cb_prel prel vss {[format %.4g $cpre]f*cap_scale}"
}

# units with the same tap select are one instance, mult = count
foreach {cls n bm bl sel selb} [list main $nmain vss vss vdd_predrv vss post $kpost postm postl vss vdd_predrv pre $kpre prem prel vss vdd_predrv] {
    if {$n == 0} { continue }
    emit "* $cls tap, $n units a side"
    emit "Xpd_$cls mainm mainl $bm $bl $sel $selb pm_$cls pl_$cls nm_$cls nl_$cls vdd_predrv vss predrv mult=$n"
    emit "Xu_p_$cls pm_$cls pl_$cls [join [codes_of p] { }] outp vdd_out vss sst_unit mult=$n"
    emit "Xu_n_$cls nm_$cls nl_$cls [join [codes_of n] { }] outn vdd_out vss sst_unit mult=$n"
}

# Trim: each segment is an sst_trim of its own weight (its eighths / 8 units). With ties, the two 1/8
# segments are one instance (mult = 2) when they take the same choice; with pins, each segment has its
# own select nets. Side N follows the inverted data, so its "+" passes the inverse of the stream.
foreach s {p n} {
    if {$trimnets eq "pins"} {
        emit "* trim side [string toupper $s], six segments on pins"
        for {set i 0} {$i < 6} {incr i} {
            set weight [format %g [expr {[lindex $W $i] / 8.0}]]
            emit "Xt_${s}_$i mainm mainl tselm_$s$i tsell_$s$i tpos_$s$i tposb_$s$i [join [codes_of $s 3] { }] out$s vdd_predrv vdd_out vss sst_trim mult=1 weight=$weight"
        }
        continue
    }
    lassign $trim($s) ti to
    set ch [trim_segments $ti $to]
    emit "* trim side [string toupper $s], code $ti,$to, segment choices $ch"
    set groups [dict create]
    for {set i 0} {$i < 6} {incr i} { dict lappend groups "[lindex $ch $i] [lindex $W $i]" $i }
    dict for {key segs} $groups {
        lassign $key c w
        set selm [expr {$c < 2 ? "vdd_predrv" : "vss"}]; set sell [expr {$c < 2 ? "vss" : "vdd_predrv"}]
        set plus [expr {$c % 2 == 0}]
        if {$s eq "n"} { set plus [expr {!$plus}] }
        set pos [expr {$plus ? "vdd_predrv" : "vss"}]; set posb [expr {$plus ? "vss" : "vdd_predrv"}]
        set weight [format %g [expr {$w / 8.0}]]
        emit "Xt_${s}_[join $segs {}] mainm mainl $selm $sell $pos $posb [join [codes_of $s 3] { }] out$s vdd_predrv vdd_out vss sst_trim mult=[llength $segs] weight=$weight"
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
