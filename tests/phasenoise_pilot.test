package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib phasenoise pilot.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# WAVEFORMS

test sample-known {a value between two points is interpolated} -body {
    phasenoise::sample {0 1e-12 2e-12 3e-12} {0 0.2 0.6 0.6} 1.5e-12
} -result 0.4

test sample-outside {a time outside the waveform fails} -body {
    phasenoise::sample {0 1e-12} {0 1} 2e-12
} -returnCodes error -match glob -result {*outside the waveform}

test period-parity {alternate cycles of 99 and 101 ps average to 100 ps} -body {
    near [phasenoise::period {0 99e-12 200e-12 299e-12 400e-12 499e-12}] 100e-12 1e-18
} -result 1

test period-short {two crossings give no period} -body {
    phasenoise::period {0 1e-10}
} -returnCodes error -match glob -result {*at least three*}

cleanupTests
