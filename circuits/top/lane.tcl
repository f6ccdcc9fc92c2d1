# lane.tcl: the lane deck -- serialiser, driver, pads and channel, with the bench's sources and loads.
#
# Wiring only: it includes the corner header, the cells netlist, circuits/top/serializer.sp, the driver
# netlist of circuits/top/driver.tcl, its control pins file and model/spice/channel_10db.sp, and adds the
# bench around them:
#   - one source for each group of IP blocks (0 -> vdd in 50 ps at start-up, then DC), so that each
#     group's energy is measured alone: vdd_clock (clkbuf), vdd_ser (clkdiv, ser21), vdd_mux (mux4),
#     vdd_predrv (predrv, ffe_decode, the trim segments' front ends), vdd_out (sst_unit, the trim legs,
#     pads); with -padload, vdd_tx feeds the calibration path in mission mode; vdd_bench: the logic's
#     launch drivers and clock pins, the same ramp.
#   - four 4 GHz quarter phases CK0/90/180/270, trapezoids (15 ps edges, 50 % duty at their midpoints;
#     all low at t = 0, CK0's first rise at 100 ps) through 50 ohm into the serialiser;
#   - rstb: a PWL with a 20 ps edge, released at -rst_release (seconds), through 200 ohm;
#   - the 48 d2g lines: PWL sources (the stimulus file written by benches/lane.py from pam4tx/prbs.py,
#     each line's complement), each through 1 kOhm into a transistor inverter on vdd_bench (the logic's
#     flop output) into the serialiser, whose d2g wires are its own;
#   - ck2g and ck1g each load one inverter on vdd_bench (the logic's clock pin);
#   - the driver's control pins (FFE, impedance and trim codes): the -pins file, written by benches/lane.py,
#     holds a DC source through 1 kOhm on each (the logic's register flop). Every port of the driver
#     subckt is wired to the net of its name, the supplies to vdd_predrv, vdd_out and 0, and a driver
#     whose control pins are not all driven by the pins file is refused. These sources are the bench's,
#     outside the IP's supply groups;
#   - driver pads into channel_10db per side; far end 50 ohm per side to a common node (100 ohm
#     differential) and 150 fF per side to ground (bench parts, not scaled with the IP's corners); the
#     common node held at vdd/2 by the receiver's termination supply through 5 ohm, up from the start;
#   - .tran 1p <stop> 0 2.4p (with -accuracy reference: default tolerances and 0.5 ps), and wrdata of
#     the far end, the pads, each supply (supply_<group>.txt), the termination (termination.txt) and ck2g,
#     and the solver's counts (rusage) in the log.
# Mode "clock" (the bench's first short run) leaves out the driver and channel: clocks, rstb, the
# serialiser with its d2g drivers held at the stimulus file's values, and ck2g written out; each
# serialiser output then carries the driver's stream wire (8 fF main, 6 fF pre and post) and a
# stand-in for the predrv and trim inputs (19 fF main, 5 fF pre and post).
# Mode "flight" (the bench's second short run): a 20 ps step from a 50 ohm source into one side of the
# channel, with the far end's 50 ohm and 150 fF; writes the source and far-end voltages.
#
# usage: tclsh lane.tcl -out deck.sp -header H -cells C -serializer S [-driver D -pins P -channel CH]
#                       -stim STIM -stop 18n -rst_release 7.55e-10 [-mode lane|clock]
#                       [-accuracy bench|reference]
#        tclsh lane.tcl -out deck.sp -mode flight -header H -channel CH -stop 12n

proc die {msg} { puts stderr "lane.tcl: $msg"; exit 1 }

array set opt {-mode lane -rst_release 7.55e-10 -driver "" -pins "" -channel "" -padload "" -accuracy bench}
foreach {k v} $argv {
    if {![string match -* $k]} { die "bad argument $k" }
    set opt($k) $v
}
if {$opt(-mode) ni {lane clock flight}} { die "mode must be lane, clock or flight" }
if {$opt(-accuracy) ni {bench reference}} { die "accuracy must be bench or reference" }
if {$opt(-mode) eq "flight"} {
    foreach k {-out -header -channel -stop} {
        if {![info exists opt($k)]} { die "missing $k" }
    }
    foreach f [list $opt(-header) $opt(-channel)] {
        if {![file isfile $f]} { die "no such file: $f" }
    }
    set fh [open $opt(-out) w]
    puts $fh [join [list \
        "* pam4tx channel flight (one side), written by circuits/top/lane.tcl" \
        ".include [file normalize $opt(-header)]" \
        ".include [file normalize $opt(-channel)]" \
        "Vstep src 0 PWL(0 0 100p 0 120p {vdd/2})" \
        "Rsrc src in 50" \
        "Xch in far channel_10db" \
        "Rfar far 0 50" \
        "Cfar far 0 150f" \
        ".tran 1p $opt(-stop)" \
        ".control" "run" "wrdata flight.txt v(in) v(far)" ".endc" ".end"] "\n"]
    close $fh
    exit 0
}
foreach k {-out -header -cells -serializer -stim -stop} {
    if {![info exists opt($k)]} { die "missing $k" }
}
set files [list $opt(-header) $opt(-cells) $opt(-serializer) $opt(-stim)]
if {$opt(-mode) eq "lane"} {
    if {$opt(-driver) eq "" || $opt(-pins) eq "" || $opt(-channel) eq ""} {
        die "lane mode needs -driver, -pins and -channel"
    }
    lappend files $opt(-driver) $opt(-pins) $opt(-channel)
}
foreach f $files {
    if {![file isfile $f]} { die "no such file: $f" }
}

proc read_text {path} {
    set fh [open $path r]; set t [read $fh]; close $fh
    return $t
}

# ports of the driver subckt, continuation lines joined
proc driver_ports {path} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt" || [string tolower [lindex $words 1]] ne "driver"} {
            continue
        }
        set ports {}
        foreach p [lrange $words 2 end] {
            if {[string tolower $p] eq "params:" || [string first = $p] >= 0} { break }
            lappend ports $p
        }
        return $ports
    }
    die "no .subckt driver in $path"
}

# control pins driven by the pins file: a source on cs_<pin> and its 1 kOhm into the pin
proc driven_pins {path} {
    set sources {}
    set driven {}
    foreach line [split [read_text $path] "\n"] {
        if {[regexp -nocase {^v\S*\s+cs_(\S+)\s+0\s+\S} $line -> pin]} { lappend sources $pin }
    }
    foreach line [split [read_text $path] "\n"] {
        if {[regexp -nocase {^r\S*\s+cs_(\S+)\s+(\S+)\s+\S} $line -> pin net]
            && $pin eq $net && $pin in $sources} { lappend driven $pin }
    }
    return $driven
}

if {$opt(-mode) eq "lane"} {
    set streams {prem prel mainm mainl postm postl padp padn}
    set supply_map {vdd_predrv vdd_predrv vdd_out vdd_out vss 0}
    set drvports [driver_ports $opt(-driver)]
    foreach p [concat $streams [dict keys $supply_map]] {
        if {$p ni $drvports} { die "the driver in $opt(-driver) has no port $p" }
    }
    set driven [driven_pins $opt(-pins)]
    set undriven {}
    set drvnets {}
    foreach p $drvports {
        if {[dict exists $supply_map $p]} {
            lappend drvnets [dict get $supply_map $p]
            continue
        }
        if {$p ni $streams && $p ni $driven} { lappend undriven $p }
        lappend drvnets $p
    }
    if {[llength $undriven]} {
        die "control pins of the driver not driven by $opt(-pins): [join $undriven { }]"
    }
}

set d {}
proc out {args} { global d; lappend d [join $args " "] }

# source and drain junctions of a bench device, own diffusions: 918 nm^2 and 95 nm a fin (conventions)
proc junctions {nfin} {
    return "asej=[expr {918 * $nfin}]a adej=[expr {918 * $nfin}]a psej=[expr {95 * $nfin}]n pdej=[expr {95 * $nfin}]n"
}

out "* pam4tx lane deck ($opt(-mode)), written by circuits/top/lane.tcl"
out ".include [file normalize $opt(-header)]"
out ".include [file normalize $opt(-cells)]"
out ".include [file normalize $opt(-serializer)]"
if {$opt(-mode) eq "lane"} {
    out ".include [file normalize $opt(-driver)]"
    out ".include [file normalize $opt(-pins)]"
    if {$opt(-padload) ne ""} {
        if {![file isfile $opt(-padload)]} { die "no such file: $opt(-padload)" }
        out ".include [file normalize $opt(-padload)]"
    }
    out ".include [file normalize $opt(-channel)]"
}
out ".include [file normalize $opt(-stim)]"
out ""
# supply groups and their nets; the driver's two and the calibration path's only where they are in the deck
set supplies {clock vdd_clock ser vdd_ser mux vdd_mux}
if {$opt(-mode) eq "lane"} {
    lappend supplies predrv vdd_predrv out vdd_out
    if {$opt(-padload) ne ""} { lappend supplies calpath vdd_tx }
}
out "* supplies, one a group of IP blocks so that each group's energy is measured alone: vdd_clock clkbuf,"
out "* vdd_ser clkdiv and ser21, vdd_mux mux4, vdd_predrv predrv, ffe_decode and the trim segments' front"
out "* ends, vdd_out sst_unit, the trim legs and the pads, vdd_tx the calibration path in mission mode;"
out "* vdd_bench the logic's launch drivers and clock pins. All rise from 0 in 50 ps at start-up (an operating"
out "* point with every node of the IP but the driver's control pins at 0, as the serialiser's own bench"
out "* starts), then hold {vdd}; rstb clears the divider afterwards"
foreach {group net} $supplies { out "V$net $net 0 PWL(0 0 50p {vdd})" }
out "Vvdd_bench vdd_bench 0 PWL(0 0 50p {vdd})"
out ""
out "* quarter phases, 4 GHz: 15 ps edges, 110 ps flat top (50 % at the midpoints), 50 ohm source;"
out "* all four low at t = 0 (a clean operating point), CK0's first rise at 100 ps (50 %), CK90 62.5 ps later ..."
out "* The trapezoid is written as a B source, not a PULSE: a PULSE sets four breakpoints a period and"
out "* ngspice restarts at a tenth of its step after each, 8 % of the lane's time points for no accuracy."
foreach {name k} {ck0 0 ck90 1 ck180 2 ck270 3} {
    set td [format %.4e [expr {(100.0 + 62.5 * $k - 7.5) * 1e-12}]]
    set ph "(2.5e-10*((time-$td)/2.5e-10-floor((time-$td)/2.5e-10)))"
    out "B$name ${name}_src 0 V = time < $td ? 0 : {vdd}*max(0,min(1,min($ph/1.5e-11,(1.4e-10-$ph)/1.5e-11)))"
    out "R$name ${name}_src $name 50"
}
out ""
out "* rstb: low, then released with a 20 ps edge through 200 ohm"
set tr [expr {double($opt(-rst_release))}]
out "Vrstb rstb_src 0 PWL(0 0 [format %.4g $tr] 0 [format %.4g [expr {$tr + 20e-12}]] {vdd})"
out "Rrstb rstb_src rstb 200"
out ""
out "* d2g: stimulus PWL (the line's complement) -> 1 kOhm -> one inverter on vdd_bench (the logic's flop"
out "* output) -> the serialiser's own 6 fF wire. Keep a transistor stage on vdd_bench here: it holds every"
out "* d2g line at 0 V until vdd_bench rises, and a resistor alone changed the serialiser's power-up state,"
out "* the start of the pads' history and so the far-end figures by up to 2 mV (Design failures, lane bench)."
for {set i 0} {$i < 48} {incr i} {
    out "Rd2g$i d2g_src$i d2g_in$i 1k"
    out "Nd2g_p$i d2g$i d2g_in$i vdd_bench vdd_bench pmos_lvt l=20n nfin=4 [junctions 4] ; 6 fF wire in ~15 ps"
    out "Nd2g_n$i d2g$i d2g_in$i 0 0 nmos_lvt l=20n nfin=3 [junctions 3]"
}
out ""
set dl {}
for {set i 47} {$i >= 0} {incr i -1} { lappend dl d2g$i }
out "Xser [join $dl { }] ck0 ck90 ck180 ck270 rstb prem prel mainm mainl postm postl ck2g ck1g vdd_clock vdd_ser vdd_mux 0 serializer"
out ""
out "* the logic's clock pins on ck2g and ck1g: one inverter each (vdd_bench)"
foreach c {ck2g ck1g} {
    out "Nlg_p$c ${c}_lg $c vdd_bench vdd_bench pmos_lvt l=20n nfin=2 [junctions 2]"
    out "Nlg_n$c ${c}_lg $c 0 0 nmos_lvt l=20n nfin=2 [junctions 2]"
    out "Clg_$c ${c}_lg 0 {0.15f*cap_scale}"
}
out ""
if {$opt(-mode) eq "lane"} {
    out "* the driver, each port on the net of its name; its control pins driven by the pins file"
    set rows {}
    for {set i 0} {$i < [llength $drvnets]} {incr i 16} { lappend rows [join [lrange $drvnets $i [expr {$i + 15}]] " "] }
    out "Xdrv [join $rows "\n+ "] driver"
    out ""
    out "* channel, one per side, and the far end: 50 ohm per side to a common node, 150 fF per side"
    out "Xchp padp farp channel_10db"
    out "Xchn padn farn channel_10db"
    out "Rfarp farp farcm 50"
    out "Rfarn farn farcm 50"
    out "Cfarp farp 0 150f"
    out "Cfarn farn 0 150f"
    out "* the receiver's termination supply holds the common node at vdd/2 through 5 ohm and is up before"
    out "* the driver, so the operating point charges the cable's common mode. With the node floating the"
    out "* lane charged it through the pads for one round trip, about 11 ns, past the energy window (Design"
    out "* failures, lane energy)"
    out "Vrx_term rx_term 0 {vdd/2}"
    out "Rrx_term rx_term farcm 5"
} else {
    out "* clock mode: each serialiser output carries the driver's stream wire and a stand-in for the predrv"
    out "* and trim inputs of both sides (gate capacitance, Floorplan and wire loads)"
    foreach {s wire gates} {prem 6 5 prel 6 5 mainm 8 19 mainl 8 19 postm 6 5 postl 6 5} {
        out "Cw_$s $s 0 {${wire}f*cap_scale*wire_scale}"
        out "Cl_$s $s 0 ${gates}f"
    }
}
out ""
out "* operating point: straight to source stepping. The plain first Newton solve can meet a singular"
out "* matrix at zero bias on a bench inverter's node, and gmin stepping took 1250 to 1700 iterations"
out "* (25 to 40 CPU-s) once the termination supply held the far end at vdd/2, against about 50 here"
out ".option noopiter gminsteps=0"
out "* KLU, not the default Sparse 1.3: a third of the matrix time, the same waveforms"
out ".option klu"
if {$opt(-accuracy) eq "reference"} {
    out "* reference accuracy: ngspice's default tolerances and a 0.5 ps maximum step, to hold the bench's"
    out "* deck against (make lane-reference)"
    out ".option abstol=1e-12 vntol=1e-6 reltol=1e-3"
    out ".tran 0.1p $opt(-stop) 0 0.5p"
} else {
    out "* current and voltage tolerances: the default abstol of 1 pA lies below the numerical noise of ~2100"
    out "* ASAP7 devices, many at Vds = 0, and multiplies the Newton iterations (Design failures, serialiser)."
    out "* 1 nA, 1 mV and reltol 1e-2 take 8 % fewer iterations than 100 pA, 100 uV and 3e-3 and move the tt"
    out "* eyes by 0.01 mV (Design failures, lane bench)"
    out ".option abstol=1e-9 vntol=1e-3 reltol=1e-2"
    out "* the step sits at its maximum almost everywhere (the device charges lie far below chgtol), so the"
    out "* maximum step sets the cost. 2.4 ps keeps every far-end crossing within 0.5 ps and every level mean"
    out "* within 0.5 mV of the reference deck at ss_hot; 2.5 ps moved a crossing by 0.51 ps (attempts record"
    out "* lane-cpu-per-bit)"
    out ".tran 1p $opt(-stop) 0 2.4p"
}
out ".control"
if {$opt(-mode) eq "lane"} {
    set probes {}
    foreach {group net} $supplies { lappend probes "v($net) i(v$net)" }
    out "save v(farp) v(farn) v(padp) v(padn) [join $probes { }] v(farcm) i(vrx_term) v(ck2g)"
    out "run"
    out "* the solver's counts in the log: CPU seconds change with the machine's load (a fifth more on one"
    out "* deck at a load of 10 on 8 cores than at 2), time points and Newton iterations do not"
    out "rusage totiter traniter tranpoints accept rejected trantime tranloadtime"
    out "wrdata far.txt v(farp) v(farn)"
    out "wrdata pads.txt v(padp) v(padn)"
    foreach {group net} $supplies { out "wrdata supply_$group.txt v($net) i(v$net)" }
    out "wrdata termination.txt v(farcm) i(vrx_term)"
    out "wrdata ck2g_lane.txt v(ck2g)"
} else {
    out "save v(ck2g) v(ck0)"
    out "run"
    out "wrdata ck2g.txt v(ck2g) v(ck0)"
}
out ".endc"
out ".end"

set fh [open $opt(-out) w]
puts $fh [join $d "\n"]
close $fh
