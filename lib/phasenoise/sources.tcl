source [file join [file dirname [info script]] pilot.tcl]
source [file join [file dirname [info script]] spectra.tcl]

# RING DEVICE NOISE

# Runs one .noise for each output in the list {label output source} at each set of hold
# voltages. Returns the frequencies and a dict label -> power densities at each set.
proc phasenoise::noise_runs {dir name head runs points} {
    variable sweep
    set lines [concat $head [list ".control"]]
    set index 0
    foreach voltages $points {
        lappend lines {*}[hold_lines $voltages]
        foreach run $runs {
            lassign $run label output source
            lappend lines "noise v($output) $source $sweep" "setplot previous" \
                "wrdata ${label}_$index.txt onoise_spectrum" "destroy all"
        }
        incr index
    }
    lappend lines "echo RUN COMPLETE" ".endc" ".end"
    set folder [ngspice::run $dir $name [join $lines \n]]
    set result [dict create]
    set common ""
    for {set k 0} {$k < $index} {incr k} {
        foreach run $runs {
            set label [lindex $run 0]
            lassign [spectrum [file join $folder ${label}_$k.txt]] frequencies densities
            if {$common eq ""} {
                set common $frequencies
            } elseif {$frequencies ne $common} {
                error "${label}_$k.txt has other frequencies than the first table"
            }
            dict lappend result $label [lmap v $densities {expr {$v * $v}}]
        }
    }
    return [list $common $result]
}

# Short-circuit current noise into each branch of the ring at bias points through the cycle.
# The ring without its feed is held at the node voltages of the pilot at each point, so each
# stage's input and output are fixed, and each branch is sensed by a zero-volt source whose
# current an H source turns into a voltage. H sources are noiseless.
proc phasenoise::sources {dir name band vctrl {points 24}} {
    variable nodes
    variable fit_low
    variable fit_high
    variable fit_limit
    if {![string is integer -strict $points] || $points < 4} {
        error "points must be an integer of at least 4, not '$points'"
    }
    set pilot [operating_point $dir ${name}_pilot $band $vctrl]
    set period [dict get $pilot period]
    lassign [netlist] ports elements
    lassign [branch_subcircuit $ports [part $ports $elements ring] $nodes eislock_vco_branches] text branches

    # Deck
    set head [list "held ring noise" [ngspice::preamble] ".option sparse" $text {*}[held_sources $band $vctrl 0]]
    set connections {}
    foreach branch $branches {
        lappend connections [branch_node [lindex $branch 0]]
    }
    foreach node $nodes {
        lappend connections hold_$node
        lappend head "Vhold_$node hold_$node 0 dc 0 ac 1"
    }
    lappend head "Xheld vctrl band3 band2 band1 band0 vco vdd 0 [join $connections] eislock_vco_branches"
    set runs {}
    set index 0
    foreach branch $branches {
        lassign $branch key to
        set node [branch_node $key]
        lappend head "Vsense$index hold_$to $node 0" "Hsense$index sense$index 0 Vsense$index 1"
        lappend runs [list branch$index sense$index Vhold_$to]
        incr index
    }
    set taus {}
    set biases {}
    for {set k 0} {$k < $points} {incr k} {
        set tau [expr {$k * $period / $points}]
        lappend taus $tau
        lappend biases [voltages $pilot $tau]
    }
    lassign [noise_runs $dir ${name}_noise $head $runs $biases] frequencies spectra

    # Fits, each judged against the total of every branch at its bias point
    set result [dict create]
    set white_sum 0.0
    set flicker_sum 0.0
    set worst 0.0
    for {set k 0} {$k < $points} {incr k} {
        set total [lrepeat [llength $frequencies] 0.0]
        for {set index 0} {$index < [llength $branches]} {incr index} {
            set total [lmap a $total b [lindex [dict get $spectra branch$index] $k] {expr {$a + $b}}]
        }
        set index 0
        foreach branch $branches {
            set densities [lindex [dict get $spectra branch$index] $k]
            lassign [fit $frequencies $densities $fit_low $fit_high] white flicker
            set worst [expr {max($worst, [departure $frequencies $densities $total $white $flicker $fit_low $fit_high])}]
            dict lappend result [lindex $branch 0] [list [lindex $taus $k] $white $flicker]
            set white_sum [expr {$white_sum + $white}]
            set flicker_sum [expr {$flicker_sum + $flicker}]
            incr index
        }
    }
    if {$worst > $fit_limit} {
        error "a density departs from white plus flicker by [format %.2f $worst] of its bias point's total"
    }
    if {$white_sum <= 0} {
        error "the ring shows no white noise"
    }
    dict set result flicker_corner_hz [expr {$flicker_sum / $white_sum}]
    return $result
}
