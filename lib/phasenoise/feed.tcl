source [file join [file dirname [info script]] pilot.tcl]
source [file join [file dirname [info script]] spectra.tcl]

namespace eval phasenoise {
    # The feed moves only the frequency, so its fit need hold only up to the top of the
    # jitter band, 200 MHz as in the noise budget. The held drain's loop rolls its density off
    # from about 100 MHz, 28% down in amplitude at 1 GHz at ss.
    variable feed_high 2e8
}

# FEED CONVERTER

# Input-referred noise at vctrl of the voltage-to-current converter and the feed mirror,
# with ring_feed held at its mean over the cycle and vctrl as the input source.
proc phasenoise::feed {dir name band vctrl} {
    variable nodes
    variable sweep
    variable fit_low
    variable feed_high
    variable fit_limit
    set pilot [operating_point $dir ${name}_pilot $band $vctrl]
    set node [lindex $nodes end]
    lassign [netlist] ports elements
    set lines [list "feed noise" [ngspice::preamble] ".option sparse"]
    lappend lines [subcircuit $ports [part $ports $elements feed] eislock_vco_feed [list $node]]
    lappend lines {*}[held_sources $band $vctrl 1]
    lappend lines "Xfeed vctrl band3 band2 band1 band0 vco vdd 0 $node eislock_vco_feed"
    lappend lines "Vhold hold 0 [format %.6g [dict get $pilot mean $node]]" "Vsense hold $node 0" "Hsense sense 0 Vsense 1"
    lappend lines ".control" "noise v(sense) Vctrl $sweep" "setplot previous" \
        "wrdata feed.txt inoise_spectrum" "echo RUN COMPLETE" ".endc" ".end"
    set folder [ngspice::run $dir $name [join $lines \n]]
    lassign [spectrum [file join $folder feed.txt]] frequencies densities
    set densities [lmap v $densities {expr {$v * $v}}]
    lassign [fit $frequencies $densities $fit_low $feed_high] white flicker
    set worst [departure $frequencies $densities $densities $white $flicker $fit_low $feed_high]
    if {$white <= 0} {
        error "the feed shows no white noise"
    }
    if {$worst > $fit_limit} {
        error "the feed's density departs from white plus flicker by [format %.2f $worst] of itself"
    }
    return [dict create white_v2_per_hz $white flicker_v2 $flicker \
        corner_hz [expr {$flicker / $white}] ring_feed_v [dict get $pilot mean $node] fit_error $worst]
}
