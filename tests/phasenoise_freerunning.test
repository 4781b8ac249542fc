package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib phasenoise freerunning.tcl]

# FREE-RUNNING ESTIMATE

proc flat {value} {
    set points {}
    for {set k 0} {$k < 8} {incr k} {
        lappend points [list [expr {$k * 100e-12 / 8}] $value]
    }
    return $points
}

test free-white {a constant ISF of 1e12 rad/C on 1e-21 A^2/Hz gives -108.97 dBc/Hz at 1 MHz} -body {
    set isf [dict create period_s 100e-12 isf [dict create ring1 [flat 1e12]]]
    set sources [dict create ring1 [lmap p [flat 0] {list [lindex $p 0] 1e-21 0.0}] flicker_corner_hz 0]
    set estimate [phasenoise::free_running $isf $sources 1e6]
    list [format %.2f [dict get $estimate white_dbc]] [dict get $estimate corner_hz]
} -result {-108.97 0.0}

test free-flicker {flicker of 1e-15 A^2 on the same ISF meets the white part at 1 MHz} -body {
    set isf [dict create period_s 100e-12 isf [dict create ring1 [flat 1e12]]]
    set sources [dict create ring1 [lmap p [flat 0] {list [lindex $p 0] 1e-21 1e-15}] flicker_corner_hz 1e6]
    set estimate [phasenoise::free_running $isf $sources 1e6]
    list [format %.3g [dict get $estimate corner_hz]] [format %.2f [dict get $estimate total_dbc]]
} -result {1e+06 -105.96}

test free-sign {an ISF with no mean takes up no flicker} -body {
    set points {}
    for {set k 0} {$k < 8} {incr k} {
        lappend points [list [expr {$k * 100e-12 / 8}] [expr {$k % 2 ? 1e12 : -1e12}]]
    }
    set isf [dict create period_s 100e-12 isf [dict create ring1 $points]]
    set sources [dict create ring1 [lmap p $points {list [lindex $p 0] 1e-21 1e-15}] flicker_corner_hz 1e6]
    set estimate [phasenoise::free_running $isf $sources 1e6]
    list [format %.2f [dict get $estimate white_dbc]] [expr {[dict get $estimate corner_hz] < 1e-6}]
} -result {-108.97 1}

test free-branches {two equal branches add 3 dB} -body {
    set isf [dict create period_s 100e-12 isf [dict create ring1 [flat 1e12] ring2 [flat 1e12]]]
    set list [lmap p [flat 0] {list [lindex $p 0] 1e-21 0.0}]
    set estimate [phasenoise::free_running $isf [dict create ring1 $list ring2 $list flicker_corner_hz 0] 1e6]
    format %.2f [dict get $estimate white_dbc]
} -result -105.96

test free-missing {a source without an ISF fails} -body {
    set isf [dict create period_s 100e-12 isf [dict create ring1 [flat 1e12]]]
    phasenoise::free_running $isf [dict create ring9 {{0 1e-21 0}} flicker_corner_hz 0] 1e6
} -returnCodes error -match glob -result {no ISF for the branch ring9}

cleanupTests
