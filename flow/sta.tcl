# OpenSTA on the routed logic, one library corner loaded; lines "sta: NAME VALUE" in seconds,
# watts, um^2 or counts for benches/flow.py
set results $::env(FLOW_RESULTS)
foreach lib $::env(STA_LIBS) {
    read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

proc emit {name value} {
    puts [format "sta: %s %.6e" $name $value]
}

proc worst_end_slack {delay} {
    set ends [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1]
    if {[llength $ends] == 0} {
        error "no $delay path to time"
    }
    return [[lindex $ends 0] slack]
}

# slack
emit setup_slack [worst_end_slack max]
emit hold_slack [worst_end_slack min]
emit setup_violations [sta::endpoint_violation_count max]
emit hold_violations [sta::endpoint_violation_count min]

# d2g arrival after the ck2g fall F at the port, the edge that launches it: every line must start at
# a flop on the fall, and its arrival counts from the start of the clock's period, so the fall's time
# comes off (half the period: the SDC gives ck2g the default waveform, rise at 0)
set ck2g_fall [expr {[sta::time_ui_sta [get_property [get_clocks ck2g] period]] / 2}]
proc d2g_arrivals {delay} {
    global ck2g_fall
    set values {}
    foreach end [find_timing_paths -to [get_ports {d2g[*]}] -path_delay $delay \
                     -group_path_count 1000 -endpoint_path_count 1] {
        set start [get_property $end startpoint]
        set master [get_property [get_cells -of_objects $start] ref_name]
        if {![string match DFFL* $master]} {
            error "d2g path from [get_full_name $start] ($master), not a flop on the ck2g fall"
        }
        set port_point [lindex [get_property $end points] end]
        lappend values [expr {[sta::time_ui_sta [get_property $port_point arrival]] - $ck2g_fall}]
    }
    if {[llength $values] != 48} {
        error "[llength $values] d2g paths of 48"
    }
    return $values
}
set late [d2g_arrivals max]
set early [d2g_arrivals min]
emit d2g_latest [tcl::mathfunc::max {*}$late]
emit d2g_earliest [tcl::mathfunc::min {*}$early]

# derate as applied: every delay from the ck2g port to a d2g port scales with it, so the ratio of
# the arrivals with and without it is the derate itself
unset_timing_derate
set plain_late [tcl::mathfunc::max {*}[d2g_arrivals max]]
set plain_early [tcl::mathfunc::min {*}[d2g_arrivals min]]
emit derate_late [expr {[tcl::mathfunc::max {*}$late] / $plain_late}]
emit derate_early [expr {[tcl::mathfunc::min {*}$early] / $plain_early}]

# size, and power with the words at random
if {[info exists ::env(STA_POWER)]} {
    set cells 0
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getType] eq "CORE"} {
            incr cells
        }
    }
    emit cells $cells
    report_design_area
    set_power_activity -input -activity 0.5
    set_power_activity -input_port rstb -activity 0
    report_power
}
puts "sta: done 1"
