source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval oscillator {
    # The converter's amplifier settles within 2.5 ns of the supply ramp at slow devices,
    # -40 C and 0.25 V, so edges are read from 2 ns.
    variable settle 2.0e-9
    variable stop 5.0e-9
    # Length of the short runs of the model and drift benches
    variable short 3.5e-9
}

# The ring with its supply, control and band sources. The levels are those of band3 to
# band0.
proc oscillator::ring {{vctrl 0.35} {levels {0 0 0 0}}} {
    set lines [list "* BENCH" "* The supply ramps up so that the ring starts from a defined state." \
        "Vdd vdd 0 pwl(0 0 50p {vdd})" "Vctrl vctrl 0 $vctrl"]
    foreach name {Vb3 Vb2 Vb1 Vb0} node {band3 band2 band1 band0} level $levels {
        lappend lines "$name $node 0 $level"
    }
    lappend lines "Vref ref 0 0" "Vbypass bypass 0 0" "Xvco vctrl band3 band2 band1 band0 vco vdd 0 eislock_vco"
    return [join $lines \n]
}

# The output buffer driving the spine repeater, its two-device equivalent (108 fins each)
proc oscillator::spine {} {
    return {Xbuf vco ref bypass clkout vdd 0 eislock_buf
Cspine clkout 0 4f
Nrepp spine clkout vdd vdd pmos_lvt nfin=108
Nrepn spine clkout 0 0 nmos_lvt nfin=108
Cspineout spine 0 2f}
}

# Two inverters on fb that stand for the detector's input
proc oscillator::fb_load {} {
    return {Nfbp1 fbin fb vdd vdd pmos_lvt nfin=3
Nfbn1 fbin fb 0 0 nmos_lvt nfin=2
Nfbp2 fbin2 fb vdd vdd pmos_lvt nfin=3
Nfbn2 fbin2 fb 0 0 nmos_lvt nfin=2}
}

# The oscillator with its two loads, the divide-by-two and the output buffer driving
# the spine repeater. With feedback, the divide-by-5-to-8 follows the divide-by-two and
# drives the detector's input.
proc oscillator::bench {feedback} {
    set text "\n[ring]\nXdiv2 vco half halfb vdd 0 eislock_div2\n[spine]\n"
    if {$feedback} {
        append text "\n* FEEDBACK\nVnsel1 nsel1 0 0\nVnsel0 nsel0 0 0\nXdiv58 half nsel1 nsel0 fb vdd 0 eislock_div58\n[fb_load]\n"
    }
    return "$text.option method=trap"
}

# One run a point. A point is {band vctrl} at the deck's supply, or {band vctrl supply} with
# the supply ramp and the band bits moved to that supply, as the logic that drives the bits
# shares it.
proc oscillator::deck {points vdd stop step {title "oscillator sweep"}} {
    set lines [list $title [ngspice::preamble] [bench 0] ".control"]
    set index 0
    foreach point $points {
        set own_supply [expr {[llength $point] == 3}]
        if {$own_supply} {
            lassign $point band vctrl supply
            set level [format %g $supply]
            lappend lines "alter @Vdd\[pwl\] = \[ 0 0 50p $level \]"
            set vctrl [format %.6g $vctrl]
        } else {
            lassign $point band vctrl
            set level $vdd
        }
        foreach bit [ngspice::bits $band 4] name {Vb3 Vb2 Vb1 Vb0} {
            set bit_level [expr {$bit * $level}]
            if {$own_supply} {
                set bit_level [format %g $bit_level]
            }
            lappend lines "alter $name dc = $bit_level"
        }
        lappend lines "alter Vctrl dc = $vctrl"
        lappend lines "tran 0.5p [format %g $stop] 0 $step"
        lappend lines "wrdata point$index.txt v(vco)"
        lappend lines "destroy all"
        incr index
    }
    lappend lines "echo RUN COMPLETE" ".endc" ".end"
    return [join $lines \n]
}

# Rising edges of one point of a sweep's run after the settling time. The run must have
# reached its stop time.
proc oscillator::edges {folder index stop vdd} {
    variable settle
    lassign [ngspice::columns [file join $folder point$index.txt] 1] times values
    ngspice::reached $times $stop
    return [measure::crossings $times $values [expr {$vdd / 2.0}] rise $settle]
}

# Frequency at each {band vctrl} point, in the same order. A shorter run with a longer
# step limit may be asked for where a coarser figure serves.
proc oscillator::sweep {dir name points {stop ""} {step 1p}} {
    if {$stop eq ""} {
        set stop $oscillator::stop
    }
    set vdd [ngspice::env SIGNOFF_VDD]
    set folder [ngspice::run $dir $name [deck $points $vdd $stop $step]]
    set result {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lappend result [measure::frequency [edges $folder $index $stop $vdd]]
    }
    return $result
}

# Frequency over 0.25 to 0.45 V in one band, as {vctrl frequency} points, from the runs of
# the sweep command given. known holds {vctrl frequency} points of this band that a sweep of
# the same runs already gave, and those are not run again.
proc oscillator::fine {dir name band {known {}} {runner oscillator::sweep}} {
    set have [dict create]
    foreach point $known {
        lassign $point vctrl frequency
        dict set have [format %.3f $vctrl] $frequency
    }
    set voltages {}
    set points {}
    for {set k 0} {$k <= 10} {incr k} {
        set vctrl [expr {0.25 + 0.02 * $k}]
        lappend voltages $vctrl
        if {![dict exists $have [format %.3f $vctrl]]} {
            lappend points [list $band $vctrl]
        }
    }
    set swept [dict create]
    if {[llength $points]} {
        foreach point $points frequency [$runner $dir $name $points] {
            dict set swept [format %.3f [lindex $point 1]] $frequency
        }
    }
    set sweep {}
    foreach vctrl $voltages {
        set key [format %.3f $vctrl]
        lappend sweep [list $vctrl [expr {[dict exists $swept $key] ? [dict get $swept $key] : [dict get $have $key]}]]
    }
    return $sweep
}

# CEILING
# Band 0 with the control at the supply is the fastest the ring can run. Every feedback
# period there must hold exactly 2M oscillator periods, for each M. Returns the ring's
# frequency and the number of feedback periods that held another count.
proc oscillator::ceiling {dir name} {
    set vdd [ngspice::env SIGNOFF_VDD]
    set stop 10e-9
    set lines [list "dividers at the ring's ceiling" [ngspice::preamble] [bench 1] ".control"]
    lappend lines "alter Vctrl dc = $vdd"
    foreach modulus {5 6 7 8} {
        lassign [ngspice::bits [expr {$modulus - 5}] 2] high low
        lappend lines "alter Vnsel1 dc = [expr {$high * $vdd}]" "alter Vnsel0 dc = [expr {$low * $vdd}]"
        lappend lines "tran 0.5p [format %g $stop] 0 1p" "wrdata ceiling$modulus.txt v(vco) v(fb)" "destroy all"
    }
    lappend lines "echo RUN COMPLETE" ".endc" ".end"
    set folder [ngspice::run $dir $name [join $lines \n]]
    set miscounts 0
    set frequencies {}
    foreach modulus {5 6 7 8} {
        lassign [ngspice::columns [file join $folder ceiling$modulus.txt] 2] times vco fb
        ngspice::reached $times $stop
        set vco_edges [measure::crossings $times $vco [expr {$vdd / 2}] rise 1e-9]
        set fb_edges [measure::crossings $times $fb [expr {$vdd / 2}] rise 3e-9]
        if {[llength $fb_edges] < 4} {
            error "only [llength $fb_edges] feedback edges at the ceiling with M = $modulus"
        }
        foreach count [measure::counts_between $vco_edges $fb_edges] {
            if {$count != 2 * $modulus} {
                incr miscounts
            }
        }
        lappend frequencies [measure::frequency $vco_edges]
    }
    return [list [measure::smallest $frequencies] $miscounts]
}
