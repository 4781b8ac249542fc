package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib phasenoise spectra.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# DENSITIES

set frequencies {}
for {set k 0} {$k <= 70} {incr k} {
    lappend frequencies [expr {1e3 * 10 ** ($k / 10.0)}]
}

test fit-known {white and flicker are recovered from their sum} -body {
    set densities [lmap f $frequencies {expr {2e-21 + 3e-15 / $f}}]
    lassign [phasenoise::fit $frequencies $densities 1e3 1e10] white flicker
    list [near $white 2e-21 2e-27] [near $flicker 3e-15 3e-21] [format %.0f [expr {$flicker / $white}]]
} -result {1 1 1500000}

test fit-range {points outside the range are left out} -body {
    set densities [lmap f $frequencies {expr {$f > 1.01e9 ? 1e-18 : 2e-21 + 3e-15 / $f}}]
    lassign [phasenoise::fit $frequencies $densities 1e3 1e9] white flicker
    list [near $white 2e-21 2e-27] [near $flicker 3e-15 3e-21]
} -result {1 1}

test fit-rising {a density that rises with frequency gets no negative flicker} -body {
    set densities [lmap f $frequencies {expr {1e-21 * (1 + ($f / 1e9) ** 2)}}]
    lassign [phasenoise::fit $frequencies $densities 1e3 1e10] white flicker
    list [expr {$white > 1e-21}] $flicker
} -result {1 0.0}

test fit-flicker {a pure flicker density gets no negative white} -body {
    set densities [lmap f $frequencies {expr {4e-15 / $f}}]
    lassign [phasenoise::fit $frequencies $densities 1e3 1e10] white flicker
    list [expr {$white >= 0}] [near $flicker 4e-15 4e-21]
} -result {1 1}

test fit-few {fewer than three points fail} -body {
    phasenoise::fit {1e3 1e4} {1e-20 1e-21} 1e3 1e10
} -returnCodes error -match glob -result {fewer than three*}

test fit-zero {a zero density fails} -body {
    phasenoise::fit {1e3 1e4 1e5} {1e-20 0 1e-21} 1e3 1e10
} -returnCodes error -match glob -result {density 0 at*}

test departure-known {a point at twice the fit departs by its own size} -body {
    set densities {2e-21 2e-21 4e-21}
    list [phasenoise::departure {1e3 1e4 1e5} $densities $densities 2e-21 0 1e3 1e10] \
        [phasenoise::departure {1e3 1e4 1e5} $densities {8e-21 8e-21 8e-21} 2e-21 0 1e3 1e10]
} -result {0.5 0.25}

test spectrum-known {a density table is read as frequencies and densities} -body {
    phasenoise::spectrum [file join $cases phasenoise_spectrum.txt]
} -result {{1.00000000e+03 1.00000000e+04 1.00000000e+05} {2.00000000e-10 7.00000000e-11 3.00000000e-11}}

test spectrum-garbled {a table with a value that is not a number fails} -body {
    phasenoise::spectrum [file join $cases phasenoise_spectrum_garbled.txt]
} -returnCodes error -match glob -result {density is not a finite number*}

test spectrum-missing {a missing table fails} -body {
    phasenoise::spectrum [file join $cases no_such_spectrum.txt]
} -returnCodes error -match glob -result {no waveform file*}

cleanupTests
