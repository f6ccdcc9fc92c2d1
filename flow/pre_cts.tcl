# ck2g gets no tree: the d2g launch flops (on the ck2g fall) hang in four groups of twelve on a
# buffer among them each, and the other 2 GHz flops on a fifth. The launch was first on the rise and
# had to land within R + 140 ps at the slow corner, where a two-level tree alone takes 75 ps; on the
# fall its window is F + 60 to F + 400 ps, and the flow's hold repair pads the fastest lines
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]

proc sink_location {pins} {
    set x 0.0
    set y 0.0
    foreach pin $pins {
        set inst [sta::sta_to_db_inst [get_cells -of_objects $pin]]
        lassign [$inst getLocation] px py
        set x [expr {$x + $px}]
        set y [expr {$y + $py}]
    }
    set n [llength $pins]
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    return [list [expr {$x / $n / $dbu}] [expr {$y / $n / $dbu}]]
}

set launch {}
set rest {}
foreach pin [get_pins -of_objects [get_nets ck2g] -filter "direction == input"] {
    # the port itself
    if {[string first / [get_full_name $pin]] < 0} {
        continue
    }
    if {[string match {*u_serializer.launch_q*} [get_full_name $pin]]} {
        set inst [sta::sta_to_db_inst [get_cells -of_objects $pin]]
        lappend launch [list [lindex [$inst getLocation] 1] $pin]
    } else {
        lappend rest $pin
    }
}
if {[llength $launch] != 48 || [llength $rest] == 0} {
    error "ck2g: [llength $launch] d2g flops of 48 and [llength $rest] others"
}
set launch [lmap item [lsort -integer -index 0 $launch] {lindex $item 1}]
foreach group {0 1 2 3} {
    set pins [lrange $launch [expr {12 * $group}] [expr {12 * $group + 11}]]
    insert_buffer -buffer_cell BUFx12f_ASAP7_75t_L -net ck2g -load_pins $pins \
        -location [sink_location $pins] -buffer_name ck2g_launch_$group
}
insert_buffer -buffer_cell BUFx24_ASAP7_75t_L -net ck2g -load_pins $rest \
    -location [sink_location $rest] -buffer_name ck2g_rest

# each d2g pin driven by one gate strong enough for the pin and its wire
proc loads_of {pin} {
    return [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == input"]
}
foreach clock_pin $launch {
    set flop [get_cells -of_objects $clock_pin]
    foreach qn [get_pins -of_objects $flop -filter "direction == output"] {
        foreach load [loads_of $qn] {
            set gate [get_cells -of_objects $load]
            set kind [lindex [split [get_property $gate ref_name] x] 0]
            if {$kind ni {INV NAND2 NOR2}} {
                continue
            }
            set out [get_pins -of_objects $gate -filter "direction == output"]
            foreach next [loads_of $out] {
                set buffer [get_cells -of_objects $next]
                if {[string match BUF* [get_property $buffer ref_name]]} {
                    remove_buffers $buffer
                }
            }
            replace_cell $gate [dict get {INV INVx3 NAND2 NAND2x2 NOR2 NOR2x2} $kind]_ASAP7_75t_L
        }
    }
}
detailed_placement
