source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval bias {
    # Select pins for the low, middle and high preset levels
    variable selects {{0 0} {0 1} {1 0}}
}

# The bias cell at the middle level feeding the pump, as in the loop. The preset output
# carries the filter's capacitance. With operating_points set, each operating point starts
# by gmin stepping: Newton found none for the preset buffer at ss, 0.735 V and -40 C, and at
# ff, seed 31, of the mismatch run. A DC sweep of the pump with this option failed at ff
# instead, so only decks of operating points take it.
proc bias::pump_fixture {{operating_points 0}} {
    set text {
* BENCH
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel1 sel1 0 0
Vsel0 sel0 0 {vdd}
Xbias en sel1 sel0 iu vbn vbp vpreset vdd 0 eislock_bias
Cpreset vpreset 0 185p
Xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 iu vbn vbp out vdd 0 eislock_cp
}
    if {$operating_points} {
        append text ".option noopiter\n"
    }
    return $text
}

# The pump's steering gates driven through 100 ohm from sources that start with the pump idle.
proc bias::pump_drive {} {
    return {Rup upsrc up 100
Rupb upbsrc upb 100
Rdn dnsrc dn 100
Rdnb dnbsrc dnb 100
Vup upsrc 0 0
Vupb upbsrc 0 {vdd}
Vdn dnsrc 0 0
Vdnb dnbsrc 0 {vdd}}
}

# The three preset levels of the bias cell at this corner, low first, from one operating
# point for each select code. The cell drives the filter's input capacitance alone, which
# does not change a DC level.
proc bias::levels {dir} {
    variable selects
    set vdd [ngspice::env SIGNOFF_VDD]
    set lines [list "preset levels" [ngspice::preamble] {
* BENCH
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel1 sel1 0 0
Vsel0 sel0 0 0
Xbias en sel1 sel0 iu vbn vbp vpreset vdd 0 eislock_bias
Vunit iu 0 0.2
Cpreset vpreset 0 185p
} ".control"]
    set index 0
    foreach select $selects {
        lassign $select high low
        lappend lines "alter Vsel1 dc = [expr {$high * $vdd}]" "alter Vsel0 dc = [expr {$low * $vdd}]"
        lappend lines "op" "let level = v(vpreset)" "echo \"level$index = \$&level\"" "destroy all"
        incr index
    }
    lappend lines "echo RUN COMPLETE" ".endc" ".end"
    set folder [ngspice::run $dir levels [join $lines \n]]
    return [read_levels [file join $folder levels.log] [llength $selects]]
}

# Levels echoed as "levelK = value", in order of K.
proc bias::read_levels {path count} {
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend names level$k
    }
    set levels [dict values [ngspice::echoed $path $names]]
    set sorted [lsort -real $levels]
    if {$sorted ne $levels || [llength [lsort -unique -real $levels]] != $count} {
        error "preset levels do not rise with the select code: $levels"
    }
    return $levels
}
