package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib phasenoise sources.tcl]

set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests phasenoise]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# RING DEVICE NOISE

test noise-resistor {a held node senses 4kT/R from a 1 kOhm resistor at 27 C} -setup {
    set saved $phasenoise::nodes
    set phasenoise::nodes {a}
} -body {
    set head {{resistor noise} {.option sparse} {Vhold_a hold_a 0 dc 0 ac 1} {Vsense hold_a a 0}
        {Hsense sense 0 Vsense 1} {R1 a 0 1k}}
    lassign [phasenoise::noise_runs $scratch resistor $head {{r sense Vhold_a}} {{a 0.1}}] frequencies spectra
    lassign [phasenoise::fit $frequencies [lindex [dict get $spectra r] 0] 1e3 1e10] white flicker
    list [near $white 1.6576e-23 0.02e-23] [expr {$flicker < $white * 1e3}] [llength $frequencies]
} -cleanup {
    set phasenoise::nodes $saved
} -result {1 1 71}

cleanupTests
