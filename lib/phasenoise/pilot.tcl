source [file join [file dirname [info script]] .. ngspice.tcl]
source [file join [file dirname [info script]] .. measure.tcl]
source [file join [file dirname [info script]] cell.tcl]

namespace eval phasenoise {
    # Start-up before the first kick, and the pilot's run after it
    variable settle 1.5e-9
    variable tail 1.0e-9
}

# BENCH
# One copy of the ring with its loads as in the oscillator bench, tagged so that copies can
# share a deck and so its time steps. The band pins come through 1 kOhm from shared sources.
# vctrl is held at the pin as in the oscillator bench, where the loop's lock voltage comes
# from. Behind the loop filter's R1 and C2 every kick would leave a tail of some nanoseconds,
# which belongs to the loop.
proc phasenoise::copy {tag} {
    set text {
* COPY @
Rb3_@ b3 band3_@ 1k
Rb2_@ b2 band2_@ 1k
Rb1_@ b1 band1_@ 1k
Rb0_@ b0 band0_@ 1k
Xvco_@ ctrl band3_@ band2_@ band1_@ band0_@ vco_@ vdd 0 ring1_@ ring2_@ ring3_@ ring_feed_@ eislock_vco_open
Xdiv2_@ vco_@ half_@ halfb_@ vdd 0 eislock_div2
Xbuf_@ vco_@ ref bypass clkout_@ vdd 0 eislock_buf
Cspine_@ clkout_@ 0 4f
Nrepp_@ spine_@ clkout_@ vdd vdd pmos_lvt nfin=108
Nrepn_@ spine_@ clkout_@ 0 0 nmos_lvt nfin=108
Cspineout_@ spine_@ 0 2f
}
    return [string map [list @ $tag] $text]
}

# The opened cell and the shared sources of a transient deck. The supply ramps up so that
# the ring starts from a defined state.
proc phasenoise::transient_head {title band vctrl} {
    variable nodes
    set vdd [ngspice::env SIGNOFF_VDD]
    lassign [netlist] ports elements
    set lines [list $title [ngspice::preamble] [subcircuit $ports $elements eislock_vco_open $nodes]]
    lappend lines "* SHARED SOURCES" "Vdd vdd 0 pwl(0 0 50p {vdd})" "Vctrl ctrl 0 $vctrl"
    foreach bit [ngspice::bits $band 4] name {b3 b2 b1 b0} {
        lappend lines "V$name $name 0 [expr {$bit * $vdd}]"
    }
    lappend lines "Vref ref 0 0" "Vbypass bypass 0 0" ".option method=trap"
    return $lines
}

# WAVEFORMS

# Value at time t by linear interpolation.
proc phasenoise::sample {times values t} {
    set low [measure::index_at $times $t]
    set high [expr {min($low + 1, [llength $times] - 1)}]
    if {$high == $low} {
        return [lindex $values $low]
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Period from rising crossings, over an even number of cycles because the divide-by-two
# loads alternate cycles differently.
proc phasenoise::period {edges} {
    if {[llength $edges] < 3} {
        error "a period needs at least three crossings, got [llength $edges]"
    }
    if {[llength $edges] % 2 == 0} {
        set edges [lrange $edges 1 end]
    }
    return [expr {1.0 / [measure::frequency $edges]}]
}

# PILOT
# The quiet ring alone, for its period, the phase reference and the node waveforms. Phases
# are measured from ring1's rising crossing of the middle of its own swing. ring1 swings from
# ground to ring_feed only, so vdd/2 can lie near its top.
proc phasenoise::pilot {dir name band vctrl} {
    variable nodes
    variable settle
    variable tail
    set vdd [ngspice::env SIGNOFF_VDD]
    set stop [format %.6g [expr {$settle + $tail}]]
    set vectors [lmap node [concat $nodes vco] {string cat "v(${node}_q)"}]
    set lines [transient_head "ring pilot" $band $vctrl]
    lappend lines [copy q] ".control" "tran 1p $stop 0 1p"
    lappend lines "wrdata pilot.txt [join $vectors]" "echo RUN COMPLETE" ".endc" ".end"
    set folder [ngspice::run $dir $name [join $lines \n]]
    set columns [ngspice::columns [file join $folder pilot.txt] [llength $vectors]]
    set times [lindex $columns 0]
    ngspice::reached $times $stop
    set period [period [measure::crossings $times [lindex $columns end] [expr {$vdd / 2.0}] rise $settle]]
    set result [dict create period $period times $times]

    # Levels over the last cycle
    set start [expr {$stop - 1.05 * $period}]
    set first [lsearch -real -sorted -bisect $times $start]
    foreach node $nodes column [lrange $columns 1 end-1] {
        set window [lrange $column $first end]
        set low [measure::smallest $window]
        set high [measure::largest $window]
        dict set result swing $node [expr {$high - $low}]
        dict set result mean $node [measure::mean $window]
        dict set result wave $node $column
    }

    # Phase reference
    set ring [lindex $columns 1]
    set level [expr {[measure::smallest [lrange $ring $first end]] + [dict get $result swing [lindex $nodes 0]] / 2.0}]
    set references [measure::crossings $times $ring $level rise $settle]
    if {[llength $references] < 2} {
        error "ring1 crosses the middle of its swing fewer than twice after the start-up"
    }
    dict set result level $level
    dict set result references $references
    return $result
}

# Pilot of a band and control voltage, kept for the rest of the process so that the ISF,
# the sources and the feed of one operating point share one start-up run.
proc phasenoise::operating_point {dir name band vctrl} {
    variable pilots
    set key [list $dir $band $vctrl [ngspice::env SIGNOFF_HEADER] [ngspice::env SIGNOFF_NETLIST] [ngspice::env SIGNOFF_VDD]]
    if {![info exists pilots] || ![dict exists $pilots $key]} {
        dict set pilots $key [pilot $dir $name $band $vctrl]
    }
    return [dict get $pilots $key]
}

# Node voltages at tau after the second-last reference crossing of the pilot.
proc phasenoise::voltages {pilot tau} {
    variable nodes
    set t [expr {[lindex [dict get $pilot references] end-1] + $tau}]
    set result [dict create]
    foreach node $nodes {
        dict set result $node [sample [dict get $pilot times] [dict get $pilot wave $node] $t]
    }
    return $result
}

# HELD RING
# Every ring node held by a source. .noise needs the Sparse solver, because KLU gives wrong
# noise.

proc phasenoise::held_sources {band vctrl ac} {
    set vdd [ngspice::env SIGNOFF_VDD]
    set lines [list "* BENCH" "Vdd vdd 0 {vdd}" "Vctrl vctrl 0 dc $vctrl ac $ac"]
    foreach bit [ngspice::bits $band 4] name {band3 band2 band1 band0} {
        lappend lines "V$name $name 0 [expr {$bit * $vdd}]"
    }
    return $lines
}

proc phasenoise::hold_lines {voltages} {
    variable nodes
    set lines {}
    foreach node $nodes {
        lappend lines "alter Vhold_$node dc = [format %.6g [dict get $voltages $node]]"
    }
    return $lines
}
