source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] loopdesign.tcl]

namespace eval drift {
    # Reference cycles of a band count, read from the logic's package
    variable window [loopdesign::package_constant BandWindow]
    # Control range of the specification, and the narrower range a case must hold
    variable range {0.25 0.45}
    variable inner {0.27 0.43}
    # Loop figures a case must hold, Hz and degrees
    variable bandwidth {8e6 14e6}
    variable phase_margin 55
}

# CONDITION HEADERS
# A copy of the corner's header at another supply and temperature. Only the .temp line and
# the vdd parameter change. Each must stand alone on its line and appear exactly once, and
# no option may set the temperature, or the copy would not run where it says.
proc drift::header_text {text vdd temp} {
    set vdd [measure::number $vdd supply]
    set temp [measure::number $temp temperature]
    set lines [split $text \n]
    set temps [lsearch -all -regexp -nocase $lines {^\s*\.temp\M}]
    set supplies [lsearch -all -regexp -nocase $lines {^\s*\.param\M.*\mvdd\s*=}]
    if {[llength $temps] != 1} {
        error "the header has [llength $temps] .temp lines, not one"
    }
    if {[llength $supplies] != 1} {
        error "the header sets vdd on [llength $supplies] lines, not one"
    }
    if {[llength [lsearch -all -regexp -nocase $lines {^\s*\.options?\M.*\m(temp|tnom)\s*=}]]} {
        error "the header sets the temperature in an option"
    }
    set temp_line [lindex $lines [lindex $temps 0]]
    set vdd_line [lindex $lines [lindex $supplies 0]]
    if {![regexp -nocase {^\s*\.temp\s+\S+\s*$} $temp_line]} {
        error "the header's .temp line is not one value: '$temp_line'"
    }
    if {![regexp -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $vdd_line]} {
        error "the header's vdd line sets more than vdd: '$vdd_line'"
    }
    lset lines [lindex $temps 0] ".temp [format %g $temp]"
    lset lines [lindex $supplies 0] ".param vdd=[format %g $vdd]"
    return [join $lines \n]
}

# Folder name of a condition
proc drift::condition_name {vdd temp} {
    return [format "vdd_%.3f_temp_%g" [measure::number $vdd supply] [measure::number $temp temperature]]
}

# Writes the header of a condition into its own folder under dir and returns the folder.
proc drift::condition_folder {dir header vdd temp} {
    if {![file readable $header]} {
        error "header $header cannot be read"
    }
    set in [open $header]
    set text [read $in]
    close $in
    set folder [file join $dir [condition_name $vdd $temp]]
    file mkdir $folder
    set out [open [file join $folder header.spice] w]
    puts -nonewline $out [header_text $text $vdd $temp]
    close $out
    return $folder
}

# Points the block runs at a condition's header, supply and temperature.
proc drift::enter {folder vdd temp} {
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_VDD) [format %g $vdd]
    set ::env(SIGNOFF_TEMP) [format %g $temp]
}

# BAND SEARCH
# Band counts of the feedback clock, count = W f / (N fref), for W reference cycles.
proc drift::count {frequency divide fref} {
    variable window
    set divide [measure::number $divide N]
    set fref [measure::number $fref fref]
    if {$divide <= 0 || $fref <= 0} {
        error "N and fref must be positive"
    }
    set f [measure::number $frequency "band frequency"]
    if {$f <= 0} {
        error "band frequency must be positive, got $f"
    }
    return [expr {$window * $f / ($divide * $fref)}]
}

proc drift::counts {frequencies divide fref} {
    if {[llength $frequencies] != 16} {
        error "a band search needs sixteen band frequencies, got [llength $frequencies]"
    }
    return [lmap f $frequencies {count $f $divide $fref}]
}

# The logic's search as eislock_band steps it: four binary steps from band 8, keeping a
# trial bit while the band counts above the window, then the neighbour of the last trial.
# A count left empty has not been run. Returns {need BAND} at the first empty count the
# search reaches, or {pair LAST TRIAL} for the two bands at which it ends.
proc drift::walk {counts} {
    variable window
    if {[llength $counts] != 16} {
        error "a band search needs sixteen counts, got [llength $counts]"
    }
    set counts [lmap count $counts {
        expr {$count eq "" ? "" : [measure::number $count count]}
    }]
    set code 0
    set bit 8
    set trial 8
    while {1} {
        if {[lindex $counts $trial] eq ""} {
            return [list need $trial]
        }
        set fast [expr {[lindex $counts $trial] > $window}]
        if {$bit == 1} {
            if {!$fast} {
                return [list pair $trial [expr {$trial - 1}]]
            } elseif {$trial == 15} {
                return [list pair 15 14]
            }
            return [list pair $trial [expr {$trial + 1}]]
        }
        if {$fast} {
            set code $trial
        }
        set bit [expr {$bit >> 1}]
        set trial [expr {$code | $bit}]
    }
}

# The two bands at which the search ends, {last trial}, from all sixteen counts.
proc drift::search {counts} {
    set walked [walk $counts]
    if {[lindex $walked 0] eq "need"} {
        error "the band search reached band [lindex $walked 1], which has no count"
    }
    return [lrange $walked 1 2]
}

# Bands to judge: the one whose count lies nearer the window, or both where their
# distances differ by one count or less, since the count's quantisation may pick either.
proc drift::choose {counts last trial} {
    variable window
    set last_distance [expr {abs([lindex $counts $last] - $window)}]
    set trial_distance [expr {abs([lindex $counts $trial] - $window)}]
    if {abs($last_distance - $trial_distance) <= 1} {
        return [lsort -integer [list $last $trial]]
    }
    return [expr {$trial_distance < $last_distance ? $trial : $last}]
}

proc drift::candidates {counts} {
    lassign [search $counts] last trial
    return [choose $counts $last $trial]
}

# The bands to judge from counts that may still be empty, so that only the bands the search
# reaches are run. Returns {need BAND} for the next band to run, or {bands LIST}.
proc drift::pick {counts} {
    set walked [walk $counts]
    if {[lindex $walked 0] eq "need"} {
        return $walked
    }
    lassign $walked kind last trial
    foreach band [list $last $trial] {
        if {[lindex $counts $band] eq ""} {
            return [list need $band]
        }
    }
    return [list bands [choose $counts $last $trial]]
}

# LOCK POINT
# Control voltage at which a rising curve gives the target. Outside the curve's range the
# curve goes on along its end slope, as model::curve_value continues it, so a target the
# band cannot reach gives a lock point beyond the range and a negative margin.
proc drift::lock_point {curve target} {
    set target [measure::number $target target]
    set low [dict get $curve vlow]
    set high [dict get $curve vhigh]
    foreach end [list $low $high] {
        if {[model::curve_slope $curve $end] <= 0} {
            error "tuning curve does not rise at $end V"
        }
    }
    if {$target < [model::curve_value $curve $low]} {
        set end $low
    } elseif {$target > [model::curve_value $curve $high]} {
        set end $high
    } else {
        return [model::curve_solve $curve $target]
    }
    return [expr {$end + ($target - [model::curve_value $curve $end]) / [model::curve_slope $curve $end]}]
}

# Distance of a lock point from the nearer end of the range, in mV, negative outside.
proc drift::margin_mv {vlock} {
    variable range
    lassign $range low high
    set vlock [measure::number $vlock "lock point"]
    return [expr {1000.0 * min($vlock - $low, $high - $vlock)}]
}

# Reasons a case fails, empty when it holds. A case is a dict of vlock, bandwidth (Hz) and
# phase_margin (degrees).
proc drift::faults {case} {
    variable inner
    variable bandwidth
    variable phase_margin
    foreach name {vlock bandwidth phase_margin} {
        if {![dict exists $case $name]} {
            error "case has no $name"
        }
    }
    set vlock [measure::number [dict get $case vlock] "lock point"]
    set band_hz [measure::number [dict get $case bandwidth] bandwidth]
    set margin_deg [measure::number [dict get $case phase_margin] "phase margin"]
    lassign $inner low high
    lassign $bandwidth least most
    set faults {}
    if {$vlock < $low || $vlock > $high} {
        lappend faults "lock outside $low to $high V"
    }
    if {$band_hz < $least || $band_hz > $most} {
        lappend faults "bandwidth outside [format %g [expr {$least / 1e6}]] to [format %g [expr {$most / 1e6}]] MHz"
    }
    if {$margin_deg < $phase_margin} {
        lappend faults "phase margin under $phase_margin deg"
    }
    return $faults
}

# The worse of two results of one case: a failing one before a holding one, then the
# smaller margin. A tie keeps the first.
proc drift::worse {first second} {
    set a [llength [faults $first]]
    set b [llength [faults $second]]
    if {($a > 0) != ($b > 0)} {
        return [expr {$a > 0 ? $first : $second}]
    }
    if {[margin_mv [dict get $second vlock]] < [margin_mv [dict get $first vlock]]} {
        return $second
    }
    return $first
}

# The worst of the results of one case, whatever their order.
proc drift::worst {results} {
    if {[llength $results] == 0} {
        error "a case needs at least one result"
    }
    set worst [lindex $results 0]
    foreach result [lrange $results 1 end] {
        set worst [worse $worst $result]
    }
    return $worst
}

# Figures over cases: the least margin (mV), the least and largest bandwidth (Hz), the
# least phase margin (degrees), and the count of cases and of failed cases.
proc drift::summary {cases} {
    if {[llength $cases] == 0} {
        error "no cases to sum up"
    }
    set margins {}
    set bandwidths {}
    set phase_margins {}
    set failed 0
    foreach case $cases {
        if {[llength [faults $case]]} {
            incr failed
        }
        lappend margins [margin_mv [dict get $case vlock]]
        lappend bandwidths [dict get $case bandwidth]
        lappend phase_margins [dict get $case phase_margin]
    }
    return [dict create \
        margin_mv [measure::smallest $margins] \
        bandwidth_min [measure::smallest $bandwidths] \
        bandwidth_max [measure::largest $bandwidths] \
        phase_margin_min [measure::smallest $phase_margins] \
        cases [llength $cases] \
        failed $failed]
}

# CLOSING ERROR
# The sequencer closes the loop from the middle level, so the oscillator starts at the
# picked band's frequency there. Error in percent of N fref, positive when fast.
proc drift::closing_pct {frequency divide fref} {
    set frequency [measure::number $frequency "band frequency"]
    set target [expr {[measure::number $divide N] * [measure::number $fref fref]}]
    if {$frequency <= 0 || $target <= 0} {
        error "band frequency and N fref must be positive"
    }
    return [expr {100.0 * ($frequency / $target - 1)}]
}

# Closing cases ordered from the largest error to the smallest, whatever the sign. A case
# is a dict holding closing_pct.
proc drift::closing_order {cases} {
    if {![llength $cases]} {
        error "no closing cases to order"
    }
    set keyed [lmap case $cases {
        if {![dict exists $case closing_pct]} {
            error "closing case has no closing_pct"
        }
        list [expr {abs([measure::number [dict get $case closing_pct] "closing error"])}] $case
    }]
    return [lmap item [lsort -real -decreasing -index 0 $keyed] {lindex $item 1}]
}

