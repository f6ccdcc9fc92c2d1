# ck2g gets no tree: the d2g flops hang in two halves on strong buffers among them and the other
# 2 GHz flops on a third, because the d2g launch must land within R + 140 ps at the slow corner
# and a two-level tree alone takes 75 ps there
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]

proc sink_location {pins} {
    set x 0.0
    set y 0.0
    foreach pin $pins {
        set inst [[ord::get_db_block] findInst [get_full_name [get_cells -of_objects $pin]]]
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
    if {[string match {*u_serializer.d2g*} [get_full_name $pin]]} {
        set inst [[ord::get_db_block] findInst [get_full_name [get_cells -of_objects $pin]]]
        lappend launch [list [lindex [$inst getLocation] 1] $pin]
    } else {
        lappend rest $pin
    }
}
if {[llength $launch] != 48 || [llength $rest] == 0} {
    error "ck2g: [llength $launch] d2g flops of 48 and [llength $rest] others"
}
set launch [lmap item [lsort -integer -index 0 $launch] {lindex $item 1}]
set halves [list [lrange $launch 0 23] [lrange $launch 24 end]]
foreach half $halves name {ck2g_launch_low ck2g_launch_high} {
    insert_buffer -buffer_cell BUFx24_ASAP7_75t_L -net ck2g -load_pins $half \
        -location [sink_location $half] -buffer_name $name
}
insert_buffer -buffer_cell BUFx24_ASAP7_75t_L -net ck2g -load_pins $rest \
    -location [sink_location $rest] -buffer_name ck2g_rest

# each d2g pin driven by one inverter strong enough for the pin and its wire
foreach port [get_ports {d2g[*]}] {
    set driver [get_pins -of_objects [get_nets -of_objects $port] -filter "direction == output"]
    set cell [get_cells -of_objects $driver]
    if {[string match BUF* [get_property $cell ref_name]]} {
        remove_buffers $cell
        set driver [get_pins -of_objects [get_nets -of_objects $port] -filter "direction == output"]
        set cell [get_cells -of_objects $driver]
    }
    if {[string match INV* [get_property $cell ref_name]]} {
        replace_cell $cell INVx3_ASAP7_75t_L
    }
}
detailed_placement
