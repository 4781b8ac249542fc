package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib oscillator.tcl]

# A stand-in sweep that gives 10 GHz per volt of control and records what it was asked.
rename oscillator::sweep oscillator::sweep_kept
proc oscillator::sweep {dir name points {stop ""} {step 1p}} {
    lappend ::asked {*}[lmap point $points {lindex $point 1}]
    return [lmap point $points {expr {1e10 * [lindex $point 1]}}]
}

test fine-known {known points are taken as given and only the others are run} -setup {
    set ::asked {}
} -body {
    set sweep [oscillator::fine dir fine 4 {{0.25 1.0} {0.35 2.0} {0.45 3.0}}]
    list [llength $sweep] [lindex $sweep 0] [lindex $sweep 5] [lindex $sweep 10] [lindex $sweep 1 1] \
        [llength $::asked] [expr {0.35 in $::asked}]
} -result {11 {0.25 1.0} {0.35 2.0} {0.45 3.0} 2700000000.0 8 0}

test fine-none-known {without known points all eleven are run in order} -setup {
    set ::asked {}
} -body {
    set sweep [oscillator::fine dir fine 4]
    list [llength $::asked] [lindex $sweep 0 0] [lindex $sweep end 0]
} -result {11 0.25 0.45}

test fine-runner {the sweep command given runs the points} -setup {
    set ::asked {}
    proc short {dir name points} {
        return [lmap point $points {expr {2.0 * [lindex $point 1]}}]
    }
} -body {
    set sweep [oscillator::fine dir fine 4 {} short]
    list [llength $::asked] [lindex $sweep 0 1]
} -result {0 0.5}

cleanupTests
