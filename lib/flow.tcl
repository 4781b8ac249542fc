source [file join [file dirname [info script]] measure.tcl]

namespace eval flow {
    namespace export *
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable design asap7/eislock_ctrl/base
    # Corners of the flow and the library unit names we accept
    variable corners {slow fast}
    variable time_units {fs 1e-6 ps 1e-3 ns 1.0 us 1e3}
}

# STOCK FLOW
# Every run starts from an empty work folder, so no figure comes from an earlier run.
# Returns the run folder, the flow's work folder in it and the log.
proc flow::start {name} {
    variable root
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not hold OpenROAD-flow-scripts"
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set dir [file join $root build $name]
    }
    set work [file join $dir orfs]
    file delete -force $work
    file mkdir $work
    set log [file join $dir $name.log]
    file delete $log
    # yosys-abc hangs with a long TMPDIR
    set ::env(TMPDIR) /tmp
    return [list $dir $work $log]
}

proc flow::make {what work log args} {
    variable root
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work {*}$args]
    if {[catch {exec {*}$command >>& $log} message]} {
        error "$what failed, see $log: $message"
    }
}

# Runs flow/report.tcl on the routed layout or on the placed one after the clock tree, and
# reads its figures.
proc flow::report {layout work log} {
    variable root
    variable design
    make "the report of the $layout layout" $work $log run RUN_SCRIPT=[file join $root flow report.tcl] \
        RUN_LOG_NAME_STEM=eislock_figures EISLOCK_LAYOUT=$layout
    return [figures [text [file join $work reports $design eislock_figures.rpt]]]
}

proc flow::text {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# NUMBERS
proc flow::count {value what} {
    if {![string is digit -strict $value]} {
        error "$what is not a count: '$value'"
    }
    return [scan $value %d]
}

# Nanoseconds in one library time unit, from report_units' "time 1ps"
proc flow::time_scale {value} {
    variable time_units
    if {![regexp {^([0-9.]*)([a-z]+)$} $value -> size unit] || ![dict exists $time_units $unit]} {
        error "unknown time unit '$value'"
    }
    if {$size eq ""} {
        set size 1
    }
    return [expr {[measure::number $size "time unit"] * [dict get $time_units $unit]}]
}

# FIGURES OF THE ROUTED LAYOUT
# Reads what flow/report.tcl writes: the units, the worst paths of each path group at
# the slow and fast corners, then cells, area and power at the typical libraries.
# Returns slack (corner, then setup or hold, in ns), cells, area_um2 and power_mw.
proc flow::figures {text} {
    variable corners
    set state head
    set scale {}
    set slack {}
    set path {}
    set figures {}
    set power_header 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {$state eq "done"} {
            error "line $number follows the end of the report: $line"
        }
        if {$state eq "head"} {
            if {$line ne "eislock figures"} {
                error "line $number is not the report's head: $line"
            }
            set state units
            continue
        }
        if {[dict size $path] > 0} {
            # INSIDE A PATH
            if {[regexp {^Path Type: (\S+)$} $line -> type]} {
                if {$type ni {max min} || [dict exists $path type]} {
                    error "line $number: path type '$type' where one max or min is expected"
                }
                dict set path type $type
            } elseif {[regexp {^Corner: (\S+)$} $line -> named]} {
                if {$named ne $state || [dict exists $path corner]} {
                    error "line $number: a path of corner '$named' under corner $state"
                }
                dict set path corner $named
            } elseif {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)$} $line -> value verdict]} {
                set value [measure::number $value "slack on line $number"]
                if {($verdict eq "MET") != ($value >= 0)} {
                    error "line $number: slack $value reads $verdict"
                }
                if {![dict exists $path type] || ![dict exists $path corner]} {
                    error "line $number: a path without its type or corner"
                }
                set side [expr {[dict get $path type] eq "max" ? "setup" : "hold"}]
                set value [expr {$value * $scale}]
                if {![dict exists $slack $state $side] || $value < [dict get $slack $state $side]} {
                    dict set slack $state $side $value
                }
                set path {}
            } elseif {[string match "Startpoint: *" $line]} {
                error "line $number: a path starts before the last one ends"
            }
            continue
        }
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            if {$corner ni [list {*}$corners typical] || $corner in [dict keys $slack] || [dict exists $figures corner_$corner]} {
                error "line $number: corner '$corner' is unknown or repeated"
            }
            if {$scale eq ""} {
                error "line $number: no time unit before the first corner"
            }
            set state $corner
            dict set figures corner_$corner 1
            continue
        }
        switch -- $state {
            units {
                if {![regexp {^\s*([a-z]+) (\S+)$} $line -> quantity value]} {
                    error "line $number is not a unit: $line"
                }
                if {$quantity eq "time"} {
                    set scale [time_scale $value]
                }
            }
            typical {
                if {[regexp {^cells (\S+)$} $line -> value]} {
                    dict set figures cells [count $value "cells on line $number"]
                } elseif {[regexp {^area_um2 (\S+)$} $line -> value]} {
                    dict set figures area_um2 [measure::number $value "area on line $number"]
                } elseif {[regexp {^Group\s+Internal\s+Switching\s+Leakage\s+Total$} $line]} {
                    set power_header 1
                } elseif {[regexp {^\s+Power\s+Power\s+Power\s+Power \(Watts\)$} $line]} {
                    if {$power_header != 1} {
                        error "line $number: power units without the table's head"
                    }
                    set power_header 2
                } elseif {[regexp {^-+$} $line]} {
                } elseif {[regexp {^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%$} $line -> group internal switching leakage total share]} {
                    if {$power_header != 2} {
                        error "line $number: power in no known unit"
                    }
                    foreach value [list $internal $switching $leakage $total $share] {
                        measure::number $value "power on line $number"
                    }
                    if {$group eq "Total"} {
                        dict set figures power_mw [expr {[measure::number $total "total power"] * 1e3}]
                    }
                } elseif {[regexp {^\s+(\S+)%\s+(\S+)%\s+(\S+)%$} $line]} {
                } elseif {$line eq "end"} {
                    set state done
                } else {
                    error "line $number is garbled: $line"
                }
            }
            default {
                if {[string match "Startpoint: *" $line]} {
                    dict set path start $number
                } else {
                    error "line $number is not part of a path: $line"
                }
            }
        }
    }
    if {$state ne "done"} {
        error "the report ends before its end line"
    }
    foreach corner $corners {
        foreach side {setup hold} {
            if {![dict exists $slack $corner $side]} {
                error "no $side slack at corner $corner"
            }
        }
    }
    foreach name {cells area_um2 power_mw} {
        if {![dict exists $figures $name]} {
            error "no $name at the typical corner"
        }
    }
    return [dict create slack $slack cells [dict get $figures cells] \
        area_um2 [dict get $figures area_um2] power_mw [dict get $figures power_mw]]
}

# WORST CORNER
# Returns the lowest slack of one side and the corner that gives it.
proc flow::worst {slack side} {
    set worst {}
    dict for {corner sides} $slack {
        if {![dict exists $sides $side]} {
            error "no $side slack at corner $corner"
        }
        set value [dict get $sides $side]
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    if {$worst eq ""} {
        error "no corner has $side slack"
    }
    return $worst
}

# SLACK LINES
# The figure lines of setup and hold slack at each corner, then the worst of each side.
proc flow::slack_lines {slack} {
    set lines {}
    dict for {corner sides} $slack {
        dict for {side value} $sides {
            set value [measure::number $value "$side slack at $corner"]
            lappend lines [format "%s_slack_%s_ns = %.4f" $side $corner $value]
        }
    }
    foreach side {setup hold} {
        lassign [worst $slack $side] value corner
        lappend lines "note: worst $side slack at $corner"
        lappend lines [format "%s_slack_ns = %.4f" $side $value]
    }
    return $lines
}

# DETAILED ROUTING
# The route log's last count must agree with the entries of the router's report.
proc flow::route_violations {log report} {
    set logged {}
    set complete 0
    foreach line [split $log \n] {
        if {[regexp {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $line -> value]} {
            set logged [count $value "violations in the route log"]
        }
        if {[regexp {\[INFO DRT-0198\] Complete detail routing\.} $line]} {
            set complete 1
        }
    }
    if {!$complete || $logged eq ""} {
        error "the route log has no completed detailed route with a violation count"
    }
    set entries 0
    set number 0
    foreach line [split $report \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr entries
        } elseif {$entries > 0 && [regexp {^\s+(srcs|congestion information|comment|bbox)\M} $line]} {
        } else {
            error "line $number of the route report is garbled: $line"
        }
    }
    if {$entries != $logged} {
        error "the route log counts $logged violations, its report $entries"
    }
    return $entries
}
