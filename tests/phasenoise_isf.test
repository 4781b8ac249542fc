package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib phasenoise isf.tcl]

# KICK PHASES

test phases-known {each kick is placed after the last reference before it} -body {
    lmap tau [phasenoise::phases {150e-12 260e-12} {100e-12 200e-12 300e-12} 100e-12] {format %.1f [expr {$tau * 1e12}]}
} -result {50.0 60.0}

test phases-early {a kick ahead of every reference fails} -body {
    phasenoise::phases {50e-12} {100e-12 200e-12} 100e-12
} -returnCodes error -match glob -result {no reference crossing*}

# PHASE SHIFTS

test shifts-ahead {a copy crossing 1 ps early over a 100 ps cycle is 0.0628 rad ahead} -body {
    set shifts [phasenoise::shifts {0 100e-12 200e-12} {-1e-12 99e-12 199e-12} 100e-12]
    lmap s $shifts {format %.4f $s}
} -result {0.0628 0.0628 0.0628}

test shifts-behind {a copy crossing 2 ps late is behind by twice as much} -body {
    set shifts [phasenoise::shifts {0 100e-12} {2e-12 102e-12} 100e-12]
    format %.4f [lindex $shifts 0]
} -result -0.1257

test shifts-slipped {copies more than a quarter cycle apart fail} -body {
    phasenoise::shifts {0 100e-12} {0 130e-12} 100e-12
} -returnCodes error -match glob -result {*quarter cycle*}

test shifts-count {copies with crossing counts two apart fail} -body {
    phasenoise::shifts {0 100e-12 200e-12} {0} 100e-12
} -returnCodes error -match glob -result {copies have 3 and 1 crossings}

set edges {}
for {set n 0} {$n < 9} {incr n} {
    lappend edges [expr {$n * 100e-12}]
}
set steps {0 0 0 0.5 0.9 1.0 1.2 1.45 1.5}

test lasting-known {the shift at the last crossing before the next kick is kept} -body {
    phasenoise::lasting $edges $steps {230e-12 530e-12} 100e-12 1.8 2e-12 860e-12
} -result {0 {1.0 0.9} {1.5 1.45}}

test lasting-delay {a crossing too soon after its kick fails} -body {
    phasenoise::lasting $edges $steps {230e-12 530e-12} 100e-12 3.0 2e-12 860e-12
} -returnCodes error -match glob -result {*no crossing 3.0 cycles after it}

test lasting-crowded {kicks with one crossing between them fail} -body {
    phasenoise::lasting $edges $steps {230e-12 330e-12} 100e-12 0.5 2e-12 860e-12
} -returnCodes error -match glob -result {fewer than two crossings*}

test responses-known {shifts per coulomb, the doubled kick and the settling} -body {
    lassign [phasenoise::responses {0 {1.0 0.9} {1.5 1.45} {2.5 2.5}} {10e-12 60e-12 10e-12} {1e-15 1e-15 2e-15} {2}] \
        points peak doubled phases settling
    list [lmap p $points {format %.3g [lindex $p 1]}] [format %.3g $peak] [format %.3g [lindex $doubled 0]] [format %.3f $settling]
} -result {{1e+15 5e+14} 1e+15 5e+14 0.100}

test responses-settling-order {the worst settling is found in either kick} -body {
    set first [lindex [phasenoise::responses {0 {1.0 0.7} {1.5 1.45}} {10e-12 60e-12} {1e-15 1e-15} {}] 4]
    set second [lindex [phasenoise::responses {0 {1.0 0.95} {1.5 1.2}} {10e-12 60e-12} {1e-15 1e-15} {}] 4]
    list [format %.2f $first] [format %.2f $second]
} -result {0.30 0.30}

test responses-none {kicks that move no phase fail} -body {
    phasenoise::responses {0 {0 0} {0 0}} {10e-12 60e-12} {1e-15 1e-15} {}
} -returnCodes error -result {the kicks moved no phase}

test responses-repeat-between {a repeat right after its single kick is kept apart from the singles} -body {
    lassign [phasenoise::responses {0 {1.0 1.0} {3.0 3.0} {3.5 3.5}} {10e-12 11e-12 60e-12} {1e-15 2e-15 1e-15} {1}] \
        points peak doubled phases
    list [lmap p $points {format %.3g [lindex $p 1]}] [format %.3g [lindex $doubled 0]] [format %.0f [expr {[lindex $phases 0] * 1e12}]]
} -result {{1e+15 5e+14} 1e+15 11}

test responses-repeat-outside {a repeat slot past the kicks fails} -body {
    phasenoise::responses {0 {1.0 1.0} {1.5 1.5}} {10e-12 60e-12} {1e-15 1e-15} {2}
} -returnCodes error -match glob -result {repeats 2 lie outside*}

test periodic-wrap {interpolation wraps around the cycle} -body {
    set points {{10 1.0} {50 5.0} {90 -3.0}}
    lmap tau {30 95 5 105} {format %.2f [phasenoise::periodic $points 100 $tau]}
} -result {3.00 -2.00 0.00 0.00}

test moments-known {mean and rms of 0.2 + cos over a cycle, in any order} -body {
    set points {}
    for {set k 31} {$k >= 0} {incr k -1} {
        set tau [expr {$k * 100e-12 / 32}]
        lappend points [list $tau [expr {0.2 + cos(2 * acos(-1) * $k / 32.0)}]]
    }
    lassign [phasenoise::cycle_moments $points 100e-12] mean rms
    list [format %.4f $mean] [format %.4f $rms]
} -result {0.2000 0.7348}

test moments-span {points over more than a cycle fail} -body {
    phasenoise::cycle_moments {{0 1} {120e-12 1}} 100e-12
} -returnCodes error -match glob -result {*more than one cycle}

cleanupTests
