package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib cputime.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# A stat line with utime 300, stime 50, cutime 1200 and cstime 150 ticks and a command name
# that holds a space and a bracket.
set known {4242 (tcl sh) x) S 1 4242 4242 0 -1 4194304 10 0 0 0 300 50 1200 150 20 0 1 0 99 3366912 420}

test known-sum {the four times add up at 100 ticks a second} -body {
    cputime::from_stat $known 100
} -result 17.0

test ticks-scale {a faster clock divides the same ticks} -body {
    cputime::from_stat $known 1000
} -result 1.7

test own-and-children {own time and children's time both count} -body {
    set own {1 (a) S 1 1 1 0 -1 0 0 0 0 0 400 0 0 0 20}
    set children {1 (a) S 1 1 1 0 -1 0 0 0 0 0 0 0 400 0 20}
    list [cputime::from_stat $own 100] [cputime::from_stat $children 100]
} -result {4.0 4.0}

test short-line {a stat line cut short fails} -body {
    cputime::from_stat {1 (a) S 1 1 1 0 -1 0 0 0 0 0 400} 100
} -returnCodes error -match glob -result {*fields after the command name*}

test garbled-field {a field that is not a count fails} -body {
    cputime::from_stat {1 (a) S 1 1 1 0 -1 0 0 0 0 0 4x0 0 0 0 20} 100
} -returnCodes error -match glob -result {*not a count of ticks*}

test no-name {a line without a command name fails} -body {
    cputime::from_stat {1 a S 1 1 1} 100
} -returnCodes error -match glob -result {*no command name*}

test bad-ticks {a zero tick rate fails} -body {
    cputime::from_stat $known 0
} -returnCodes error -match glob -result {*not a positive count*}

test missing-file {a missing stat file fails} -body {
    cputime::seconds [file join $cases no_such_stat]
} -returnCodes error -match glob -result {no CPU time*}

# A child that spins for about half a second of CPU is counted once it has been waited for,
# and the count cannot exceed the wall time that passed.
test child-counted {a waited-for child adds its CPU time} -body {
    set before [cputime::seconds]
    set started [clock milliseconds]
    exec sh -c {i=0; while [ $i -lt 400000 ]; do i=$((i+1)); done}
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set spent [expr {[cputime::seconds] - $before}]
    list [expr {$spent > 0.5 * $wall}] [expr {$spent <= $wall + 0.05}]
} -result {1 1}

cleanupTests
