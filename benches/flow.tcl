namespace eval flowbench {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
}
source [file join $flowbench::root lib flow.tcl]
source [file join $flowbench::root lib cputime.tcl]

# RUN
proc flowbench::main {} {
    variable root
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE, the Python with klayout, is not set"
    }
    lassign [flow::start flow] dir work log

    flow::make "the flow" $work $log
    set figures [flow::report routed $work $log]

    set reports [file join $work reports $flow::design]
    set violations [flow::route_violations [flow::text [file join $work logs $flow::design 5_2_route.log]] \
        [flow::text [file join $reports 5_route_drc.rpt]]]

    set gds [file join $work results $flow::design 6_final.gds]
    set png [file join $dir eislock_ctrl_layout.png]
    file delete $png
    if {[catch {exec $::env(PYTHON_EXE) [file join $root flow layout_png.py] $gds $png 2>@1} message]} {
        error "the layout picture failed: $message"
    }
    if {![file isfile $png]} {
        error "the layout picture was not written"
    }

    foreach line [flow::slack_lines [dict get $figures slack]] {
        puts $line
    }
    puts "route_violations = $violations"
    puts "cells = [dict get $figures cells]"
    puts [format "area_um2 = %.3f" [dict get $figures area_um2]]
    puts [format "power_mw = %.5f" [dict get $figures power_mw]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flowbench::main} message]} {
        puts stderr "flow bench: $message"
        exit 1
    }
    cputime::report
}
