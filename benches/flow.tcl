namespace eval flowbench {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable design asap7/eislock_ctrl/base
}
source [file join $flowbench::root lib flow.tcl]
source [file join $flowbench::root lib cputime.tcl]

proc flowbench::text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# STOCK FLOW
# Every run starts from an empty work folder, so no figure comes from an earlier run.
proc flowbench::make {what work log args} {
    variable root
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work {*}$args]
    if {[catch {exec {*}$command >>& $log} message]} {
        error "$what failed, see $log: $message"
    }
}

# RUN
proc flowbench::main {} {
    variable root
    variable design
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold OpenROAD-flow-scripts"
    }
    if {![info exists ::env(PYTHON_EXE)]} {
        error "PYTHON_EXE, the Python with klayout, is not set"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build flow]
    }
    set work [file join $dir orfs]
    file delete -force $work
    file mkdir $work
    set log [file join $dir flow.log]
    file delete $log
    # yosys-abc hangs with a long TMPDIR
    set ::env(TMPDIR) /tmp

    make "the flow" $work $log
    make "the report of the routed layout" $work $log run RUN_SCRIPT=[file join $root flow report.tcl] RUN_LOG_NAME_STEM=eislock_figures

    set reports [file join $work reports $design]
    set figures [flow::figures [text [file join $reports eislock_figures.rpt]]]
    set violations [flow::route_violations [text [file join $work logs $design 5_2_route.log]] \
        [text [file join $reports 5_route_drc.rpt]]]

    set gds [file join $work results $design 6_final.gds]
    set png [file join $dir eislock_ctrl_layout.png]
    file delete $png
    if {[catch {exec $::env(PYTHON_EXE) [file join $root flow layout_png.py] $gds $png 2>@1} message]} {
        error "the layout picture failed: $message"
    }
    if {![file isfile $png]} {
        error "the layout picture was not written"
    }

    set slack [dict get $figures slack]
    dict for {corner sides} $slack {
        dict for {side value} $sides {
            puts [format "%s_slack_%s_ns = %.4f" $side $corner $value]
        }
    }
    foreach side {setup hold} {
        lassign [flow::worst $slack $side] value corner
        puts "note: worst $side slack at $corner"
        puts [format "%s_slack_ns = %.4f" $side $value]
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
