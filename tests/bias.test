package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib bias.tcl]

set cases [file join [file dirname [info script]] cases]

test levels-known {three echoed levels read in select order} -body {
    bias::read_levels [file join $cases levels_known.log] 3
} -result {0.25 0.35 0.45}

test levels-swapped {levels that do not rise with the select code fail} -body {
    bias::read_levels [file join $cases levels_swapped.log] 3
} -returnCodes error -match glob -result {*do not rise*}

test levels-garbled {a garbled level fails} -body {
    bias::read_levels [file join $cases levels_garbled.log] 3
} -returnCodes error -match glob -result {*not a finite number*}

test levels-short {a log with a level missing fails} -body {
    bias::read_levels [file join $cases levels_known.log] 4
} -returnCodes error -match glob -result {*gives no level3*}

test levels-missing {a missing log fails} -body {
    bias::read_levels [file join $cases no_such.log] 3
} -returnCodes error -match glob -result {*no log*}

cleanupTests
