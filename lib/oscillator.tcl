source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval oscillator {
    variable settle 1.0e-9
    variable stop 4.0e-9
}

proc oscillator::bits {code width} {
    set bits {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        lappend bits [expr {($code >> $k) & 1}]
    }
    return $bits
}

# The oscillator with its two loads, the divide-by-two and the output buffer driving
# the spine repeater. The repeater is its two-device equivalent (108 fins each).
proc oscillator::deck {points vdd} {
    variable stop
    set lines [list "oscillator sweep" [ngspice::preamble]]
    lappend lines {
* BENCH
* The supply ramps up so that the ring starts from a defined state.
Vdd vdd 0 pwl(0 0 50p {vdd})
Vctrl vctrl 0 0.35
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Vref ref 0 0
Vbypass bypass 0 0
Xvco vctrl band3 band2 band1 band0 vco vdd 0 eislock_vco
Xdiv2 vco half halfb vdd 0 eislock_div2
Xbuf vco ref bypass clkout vdd 0 eislock_buf
Cspine clkout 0 4f
Nrepp spine clkout vdd vdd pmos_lvt nfin=108
Nrepn spine clkout 0 0 nmos_lvt nfin=108
Cspineout spine 0 2f
.option method=trap
.control
}
    set index 0
    foreach point $points {
        lassign $point band vctrl
        foreach bit [bits $band 4] name {Vb3 Vb2 Vb1 Vb0} {
            lappend lines "alter $name dc = [expr {$bit * $vdd}]"
        }
        lappend lines "alter Vctrl dc = $vctrl"
        lappend lines "tran 0.5p [format %g $stop] 0 1p"
        lappend lines "wrdata point$index.txt v(vco)"
        lappend lines "destroy all"
        incr index
    }
    lappend lines "echo RUN COMPLETE" ".endc" ".end"
    return [join $lines \n]
}

# Frequency at each {band vctrl} point, in the same order.
proc oscillator::sweep {dir name points} {
    variable settle
    variable stop
    set vdd [ngspice::env SIGNOFF_VDD]
    set folder [ngspice::run $dir $name [deck $points $vdd]]
    set result {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        lassign [ngspice::columns [file join $folder point$index.txt] 1] times values
        ngspice::reached $times $stop
        set edges [measure::crossings $times $values [expr {$vdd / 2.0}] rise $settle]
        lappend result [measure::frequency $edges]
    }
    return $result
}
