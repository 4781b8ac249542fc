package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib pushing.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set ::env(SIGNOFF_HEADER) [file join $cases drift_header.spice]
set ::env(SIGNOFF_NETLIST) [file join $cases noisesources_netlist.spice]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Rising edges of an oscillator whose frequency is f0 + deviation sin(2 pi fm t + phase)
# + drift t, from start for count cycles, each edge solved by Newton's method on the
# phase in cycles.
proc modulated {f0 deviation fm phase drift start count} {
    set pi [expr {acos(-1)}]
    set cycles [list apply {{t f0 deviation fm phase drift pi} {
        expr {$f0 * $t + $drift * $t * $t / 2 - $deviation / (2 * $pi * $fm) * cos(2 * $pi * $fm * $t + $phase)}
    }}]
    set origin [{*}$cycles $start $f0 $deviation $fm $phase $drift $pi]
    set edges {}
    set t $start
    for {set k 0} {$k < $count} {incr k} {
        for {set i 0} {$i < 20} {incr i} {
            set f [expr {$f0 + $drift * $t + $deviation * sin(2 * $pi * $fm * $t + $phase)}]
            set t [expr {$t - ([{*}$cycles $t $f0 $deviation $fm $phase $drift $pi] - $origin - $k) / $f}]
        }
        lappend edges $t
    }
    return $edges
}

# DECKS

test deck-supply {each point sets the supply, its band bits at that supply, and its control} -body {
    set lines [split [pushing::deck {{5 0.3631 0.655}} 5e-9 1p] \n]
    lmap line {
        "alter @Vdd\[pwl\] = \[ 0 0 50p 0.655 \]" "alter Vb3 dc = 0" "alter Vb2 dc = 0.655" "alter Vb1 dc = 0"
        "alter Vb0 dc = 0.655" "alter Vctrl dc = 0.3631" "tran 0.5p 5e-09 0 1p"
    } {expr {$line in $lines}}
} -result {1 1 1 1 1 1 1}

test deck-order {points keep their order in the files they write} -body {
    set deck [pushing::deck {{4 0.36 0.69} {4 0.36 0.71}} 5e-9 1p]
    list [expr {[string first "0 0 50p 0.69 " $deck] < [string first "point0.txt" $deck]}] \
        [expr {[string first "point0.txt" $deck] < [string first "0 0 50p 0.71 " $deck]}] \
        [expr {[string first "0 0 50p 0.71 " $deck] < [string first "point1.txt" $deck]}]
} -result {1 1 1}

test deck-short-point {a point without its supply fails} -body {
    pushing::deck {{4 0.36}} 5e-9 1p
} -returnCodes error -match glob -result {*is not {band vctrl supply}}

test deck-garbled-supply {a garbled supply fails} -body {
    pushing::deck {{4 0.36 0.7x}} 5e-9 1p
} -returnCodes error -match glob -result {supply is not a finite number*}

test deck-band {a band code beyond 15 fails} -body {
    pushing::deck {{16 0.36 0.7}} 5e-9 1p
} -returnCodes error -match glob -result {band '16' is not a code*}

test ripple-deck-source {the ripple sits in series with the supply source, band bits on the rippled supply} -body {
    set deck [pushing::ripple_deck 5 0.3631 0.7 0.005 50e6 42.5e-9 1p]
    list [string match "*\nVdd supply 0 pwl(0 0 50p 0.7)\n*" $deck] \
        [string match "*\nVripple vdd supply sin(0 0.005 5e+07)\n*" $deck] \
        [string match "*\nVb3 band3 0 0\n*" $deck] [string match "*\nVb2 band2 vdd 0\n*" $deck] \
        [string match "*\nVb1 band1 0 0\n*" $deck] [string match "*\nVb0 band0 vdd 0\n*" $deck] \
        [string match "*alter Vctrl dc = 0.3631\n*" $deck] [string match "*Vdd vdd 0*" $deck]
} -result {1 1 1 1 1 1 1 0}

test ripple-deck-supply-written {the run writes the supply beside the output, for the edge level} -body {
    string match "*\nwrdata ripple.txt v(vco) v(vdd)\n*" [pushing::ripple_deck 5 0.3631 0.7 0.005 50e6 42.5e-9 1p]
} -result 1

test ripple-deck-zero {a ripple of no amplitude fails} -body {
    pushing::ripple_deck 5 0.36 0.7 0 50e6 42.5e-9 1p
} -returnCodes error -match glob -result {ripple needs a positive amplitude*}

test ripple-deck-garbled {a garbled ripple frequency fails} -body {
    pushing::ripple_deck 5 0.36 0.7 0.005 50MHz 42.5e-9 1p
} -returnCodes error -match glob -result {ripple frequency is not a finite number*}

# SLOPES

test slope-known {2 MHz more over 10 mV more is 0.2 GHz/V} -body {
    format %.6f [expr {[pushing::slope {0.70 6.400e9} {0.71 6.402e9}] / 1e9}]
} -result 0.200000

test slope-orders {the slope is the same whichever point comes first} -body {
    expr {[pushing::slope {0.70 6.400e9} {0.71 6.402e9}] == [pushing::slope {0.71 6.402e9} {0.70 6.400e9}]}
} -result 1

test slope-sign {a frequency that falls as the supply rises gives a negative slope} -body {
    format %.6f [expr {[pushing::slope {0.655 6.4063e9} {0.665 6.400e9}] / 1e9}]
} -result -0.630000

test slope-one-supply {two points at one supply fail} -body {
    pushing::slope {0.70 6.400e9} {0.70 6.402e9}
} -returnCodes error -match glob -result {pushing needs two supplies*}

test slope-short {a point without its frequency fails} -body {
    pushing::slope {0.70} {0.71 6.402e9}
} -returnCodes error -match glob -result {*is not {supply frequency}}

test slope-garbled {a garbled frequency fails} -body {
    pushing::slope {0.70 6.4e9} {0.71 nan}
} -returnCodes error -match glob -result {frequency is not a finite number*}

test worst-orders {the largest magnitude is found first, last or negative} -body {
    list [expr {[pushing::worst {-0.63e9 0.2e9 0.05e9}] / 1e9}] [expr {[pushing::worst {0.05e9 0.2e9 -0.63e9}] / 1e9}] \
        [expr {[pushing::worst {0.2e9 0.63e9 -0.05e9}] / 1e9}]
} -result {0.63 0.63 0.63}

test worst-empty {no slopes fail} -body {
    pushing::worst {}
} -returnCodes error -match glob -result {no values to compare}

test worst-garbled {a garbled slope fails} -body {
    pushing::worst {0.2e9 0.6e9x}
} -returnCodes error -match glob -result {slope is not a finite number*}

# LOCK POINTS

test lock-control-known {10 MHz short at 17 GHz/V moves the control up by 0.588 mV} -body {
    format %.6f [pushing::lock_control 0.3631 6.39e9 6.4e9 17e9]
} -result 0.363688

test lock-control-sign {a frequency above the target moves the control down} -body {
    format %.6f [pushing::lock_control 0.3631 6.41e9 6.4e9 17e9]
} -result 0.362512

test lock-control-reach {a lock point more than 20 mV away fails} -body {
    pushing::lock_control 0.3631 6.0e9 6.4e9 17e9
} -returnCodes error -match glob -result {the lock point moves by 23.5 mV*}

test lock-control-kvco {a negative Kvco fails} -body {
    pushing::lock_control 0.3631 6.39e9 6.4e9 -17e9
} -returnCodes error -match glob -result {Kvco must be positive*}

test lock-control-garbled {a garbled frequency fails} -body {
    pushing::lock_control 0.3631 {} 6.4e9 17e9
} -returnCodes error -match glob -result {frequency is not a finite number*}

test lock-error-known {3.2 MHz above 6.4 GHz is 0.05%, below is -0.05%} -body {
    list [format %.4f [pushing::lock_error_pct 6.4032e9 6.4e9]] [format %.4f [pushing::lock_error_pct 6.3968e9 6.4e9]]
} -result {0.0500 -0.0500}

test lock-error-far {a point 1% from its target fails} -body {
    pushing::lock_error_pct 6.464e9 6.4e9
} -returnCodes error -match glob -result {*is 1.00% from the target}

test lock-error-garbled {a garbled target fails} -body {
    pushing::lock_error_pct 6.4e9 6.4G
} -returnCodes error -match glob -result {target is not a finite number*}

# EDGE LEVEL

test half-supply-known {an output of 0.36 V on a supply of 0.70 V sits 10 mV above half} -body {
    lmap value [pushing::half_supply {0.36 0.0 0.705} {0.70 0.70 0.71}] {format %.4f $value}
} -result {0.0100 -0.3500 0.3500}

test half-supply-tracks {a rippled supply moves the edge that a fixed level would read} -body {
    # A ramp of 10 mV/ps crosses half of 0.70 V at 35 ps and half of 0.71 V at 35.5 ps
    set times {30e-12 40e-12}
    list [format %.2f [expr {[lindex [measure::crossings $times [pushing::half_supply {0.30 0.40} {0.70 0.70}] 0.0 rise] 0] * 1e12}]] \
        [format %.2f [expr {[lindex [measure::crossings $times [pushing::half_supply {0.30 0.40} {0.71 0.71}] 0.0 rise] 0] * 1e12}]]
} -result {35.00 35.50}

test half-supply-length {an output and a supply of different lengths fail} -body {
    pushing::half_supply {0.3 0.4} {0.7}
} -returnCodes error -match glob -result {2 output values but 1 supply values}

test half-supply-garbled {a garbled supply value fails} -body {
    pushing::half_supply {0.3 0.4} {0.7 0.7V}
} -returnCodes error -match glob -result {supply is not a finite number*}

# MODULATION

test modulation-known {1 MHz of deviation in phase with the ripple} -body {
    set result [pushing::modulation [modulated 6.4e9 1e6 50e6 0.0 0.0 2e-9 270] 50e6]
    list [near [dict get $result amplitude] 1e6 2e3] [near [dict get $result phase] 0.0 0.5]
} -result {1 1}

test modulation-falling {a frequency that falls as the supply rises reads 180 degrees} -body {
    set result [pushing::modulation [modulated 6.4e9 0.25e6 50e6 [expr {acos(-1)}] 0.0 2e-9 270] 50e6]
    list [near [dict get $result amplitude] 0.25e6 1e3] [near [expr {abs([dict get $result phase])}] 180.0 0.5]
} -result {1 1}

test modulation-lag {a deviation lagging by 60 degrees reads -60} -body {
    set result [pushing::modulation [modulated 4.0e9 2e6 50e6 [expr {-acos(-1) / 3}] 0.0 2e-9 170] 50e6]
    list [near [dict get $result amplitude] 2e6 4e3] [near [dict get $result phase] -60.0 0.5]
} -result {1 1}

test modulation-drift {a slow drift of 10 MHz over the window does not leak into the amplitude} -body {
    set result [pushing::modulation [modulated 6.4e9 1e6 50e6 0.0 2.5e14 2e-9 270] 50e6]
    near [dict get $result amplitude] 1e6 5e3
} -result 1

test modulation-other-frequency {a deviation at 25 MHz over four of its periods reads near nothing at 50 MHz} -body {
    set result [pushing::modulation [modulated 6.4e9 1e6 25e6 0.0 0.0 2e-9 1025] 50e6]
    expr {[dict get $result amplitude] < 0.05e6}
} -result 1

test modulation-short {edges over less than two ripple periods fail} -body {
    pushing::modulation [modulated 6.4e9 1e6 50e6 0.0 0.0 2e-9 255] 50e6
} -returnCodes error -match glob -result {edges span 1.98 ripple periods, not two}

test modulation-order {edges out of order fail} -body {
    pushing::modulation {1e-9 2e-9 1.5e-9 3e-9 4e-9 5e-9} 50e6
} -returnCodes error -match glob -result {edges do not rise in time*}

test modulation-garbled {a garbled edge fails} -body {
    pushing::modulation {1e-9 2e-9 x 3e-9 4e-9 5e-9} 50e6
} -returnCodes error -match glob -result {edge is not a finite number*}

test modulation-few {fewer than five edges fail} -body {
    pushing::modulation {1e-9 2e-8 3e-8 5e-8} 50e6
} -returnCodes error -match glob -result {modulation needs at least five edges*}

cleanupTests
