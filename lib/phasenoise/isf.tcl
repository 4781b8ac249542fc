source [file join [file dirname [info script]] pilot.tcl]

namespace eval phasenoise {
    # Time steps a cycle
    variable steps 200
    # Cycles from one kick to the next, and from a kick to the crossing that gives its shift.
    # Three cycles apart, the kick responses of the amplifier-fed converter still moved by 6%
    # of their peak before the next kick (ss, N = 10), over the 5% limit.
    variable spacing 5
    variable delay 1.8
    # Kick charge as a share of ring1's capacitance times its swing, and the kick's width
    variable share 0.01
    variable width 2e-12
    # Worst linearity and settling errors, as shares of the largest kick response
    variable linearity_limit 0.05
    variable settling_limit 0.05
}

# KICK PHASES

# Phase of each kick in the cycle, from the last reference crossing at or before it.
proc phasenoise::phases {kicks references period} {
    set phases {}
    foreach kick $kicks {
        set last ""
        foreach reference $references {
            if {$reference > $kick} break
            set last $reference
        }
        if {$last eq "" || $kick - $last > 1.1 * $period} {
            error "no reference crossing in the cycle before the kick at $kick s"
        }
        lappend phases [expr {$kick - $last}]
    }
    return $phases
}

# PHASE SHIFTS

# Shift of the kicked copy against the quiet one at each crossing, in radians of the cycle,
# positive where the kicked copy runs ahead.
proc phasenoise::shifts {quiet kicked period} {
    if {abs([llength $quiet] - [llength $kicked]) > 1} {
        error "copies have [llength $quiet] and [llength $kicked] crossings"
    }
    set pi [expr {acos(-1)}]
    set shifts {}
    foreach tq $quiet tk $kicked {
        if {$tq eq "" || $tk eq ""} break
        if {abs($tq - $tk) > $period / 4.0} {
            error "copies lie more than a quarter cycle apart at $tq s"
        }
        lappend shifts [expr {2.0 * $pi * ($tq - $tk) / $period}]
    }
    return $shifts
}

# Lasting shift after each kick: the shift at the last crossing before the next kick (or
# the stop), with the crossing before it to show how well it has settled. That last crossing
# must come at least delay cycles after its kick. Returns the shift at the last crossing
# ahead of the first kick, then {lasting earlier} for each kick.
proc phasenoise::lasting {edges shifts kicks period delay width stop} {
    if {[llength $shifts] > [llength $edges]} {
        error "more shifts than crossings"
    }
    set bounds [concat [lrange $kicks 1 end] $stop]
    set ahead {}
    foreach edge $edges shift $shifts {
        if {$shift eq ""} break
        if {$edge < [lindex $kicks 0] - $width} {
            lappend ahead $shift
        }
    }
    if {[llength $ahead] == 0} {
        error "no crossing ahead of the first kick"
    }
    set result [list [lindex $ahead end]]
    foreach kick $kicks bound $bounds {
        set window {}
        foreach edge $edges shift $shifts {
            if {$shift eq ""} break
            if {$edge > $kick && $edge < $bound - $width} {
                lappend window [list $edge $shift]
            }
        }
        if {[llength $window] < 2} {
            error "fewer than two crossings between the kick at $kick s and the next"
        }
        if {[lindex $window end 0] < $kick + $delay * $period} {
            error "the kick at $kick s has no crossing $delay cycles after it"
        }
        lappend result [list [lindex $window end 1] [lindex $window end-1 1]]
    }
    return $result
}

# Periodic linear interpolation through {tau value} points sorted by tau.
proc phasenoise::periodic {points period tau} {
    set tau [expr {fmod(fmod($tau, $period) + $period, $period)}]
    set last [lindex $points end]
    set extended [concat [list [list [expr {[lindex $last 0] - $period}] [lindex $last 1]]] $points \
        [list [list [expr {[lindex $points 0 0] + $period}] [lindex $points 0 1]]]]
    foreach p [lrange $extended 0 end-1] q [lrange $extended 1 end] {
        lassign $p x0 y0
        lassign $q x1 y1
        if {$tau >= $x0 && $tau <= $x1 && $x1 > $x0} {
            return [expr {$y0 + ($tau - $x0) * ($y1 - $y0) / ($x1 - $x0)}]
        }
    }
    error "phase $tau is not covered by the points"
}

# Mean and rms over the cycle of {tau value} points, by the trapezoid rule around the cycle.
proc phasenoise::cycle_moments {points period} {
    if {[llength $points] < 2} {
        error "cycle moments need at least two points"
    }
    set points [lsort -real -index 0 $points]
    if {[lindex $points end 0] - [lindex $points 0 0] >= $period} {
        error "points span more than one cycle"
    }
    set wrapped [concat $points [list [list [expr {[lindex $points 0 0] + $period}] [lindex $points 0 1]]]]
    set sum 0.0
    set square 0.0
    foreach p [lrange $wrapped 0 end-1] q [lrange $wrapped 1 end] {
        lassign $p x0 y0
        lassign $q x1 y1
        set dx [expr {$x1 - $x0}]
        set sum [expr {$sum + ($y0 + $y1) * $dx / 2.0}]
        set square [expr {$square + ($y0 * $y0 + $y1 * $y1) * $dx / 2.0}]
    }
    return [list [expr {$sum / $period}] [expr {sqrt($square / $period)}]]
}

# CAPACITANCE
# The held ring keeps its feed here, because the mirror's output is part of ring_feed.

# Capacitance of each ring node with the others held, from its current at 1 GHz.
proc phasenoise::capacitance {dir name band vctrl voltages} {
    variable nodes
    lassign [netlist] ports elements
    set lines [list "held ring capacitance" [ngspice::preamble] ".option sparse"]
    lappend lines [subcircuit $ports $elements eislock_vco_held $nodes] {*}[held_sources $band $vctrl 0]
    lappend lines "Xheld vctrl band3 band2 band1 band0 vco vdd 0 [join $nodes] eislock_vco_held"
    foreach node $nodes {
        lappend lines "Vhold_$node hold_$node 0 dc 0 ac 0" "Vsense_$node hold_$node $node 0"
    }
    lappend lines ".control" {*}[hold_lines $voltages]
    set pi [expr {acos(-1)}]
    set names {}
    foreach node $nodes {
        lappend lines "alter Vhold_$node acmag = 1" "ac lin 1 1g 1g" \
            "let cap = imag(i(Vsense_$node)) / (2 * $pi * 1e9)" "echo \"cap_$node = \$&cap\"" \
            "alter Vhold_$node acmag = 0" "destroy all"
        lappend names cap_$node
    }
    lappend lines "echo RUN COMPLETE" ".endc" ".end"
    set folder [ngspice::run $dir $name [join $lines \n]]
    set values [ngspice::echoed [file join $folder $name.log] $names]
    set result [dict create]
    foreach node $nodes name $names {
        set value [dict get $values $name]
        if {$value <= 0} {
            error "node $node shows no capacitance ($value F)"
        }
        dict set result $node $value
    }
    return $result
}

# KICKS

# A triangle of current for each kick, centred on its time, in one PWL source a node.
proc phasenoise::kick_source {name node times charges} {
    variable width
    set points {0 0}
    foreach t $times q $charges {
        set peak [expr {2.0 * $q / $width}]
        lappend points [format %.9e [expr {$t - $width / 2.0}]] 0 [format %.9e $t] [format %.6e $peak] \
            [format %.9e [expr {$t + $width / 2.0}]] 0
    }
    return "$name 0 $node pwl([join $points])"
}

# Kick responses of one node in rad per coulomb, from its lasting shifts in the order of the
# kicks. repeats lists the slots of the kicks at twice the charge. Returns the points
# {tau value} of the single kicks sorted by tau, the largest response, the values and phases
# of the repeated kicks, and the worst settling as a share of the largest response.
proc phasenoise::responses {means phases charges repeats} {
    set before [lindex $means 0]
    set values {}
    set settling {}
    foreach pair [lrange $means 1 end] charge $charges {
        lassign $pair late early
        lappend values [expr {($late - $before) / $charge}]
        lappend settling [expr {abs($late - $early) / $charge}]
        set before $late
    }
    set points {}
    set doubled {}
    set doubled_phases {}
    set slot 0
    foreach tau $phases value $values {
        if {$slot in $repeats} {
            lappend doubled $value
            lappend doubled_phases $tau
        } else {
            lappend points [list $tau $value]
        }
        incr slot
    }
    if {[llength $doubled] != [llength $repeats]} {
        error "repeats $repeats lie outside the [llength $values] kicks"
    }
    set points [lsort -real -index 0 $points]
    set peak [measure::largest [lmap p $points {expr {abs([lindex $p 1])}}]]
    if {$peak <= 0} {
        error "the kicks moved no phase"
    }
    return [list $points $peak $doubled $doubled_phases [expr {[measure::largest $settling] / $peak}]]
}

# ISF at one band and control voltage, for each ring node and for each branch between two
# ring nodes. Each node gets a kicked copy of its own beside one quiet copy in the same deck,
# so that every copy takes the same time steps. The kicks step through the cycle, one every
# few cycles, and two more at twice the charge repeat the phases a quarter and three quarters
# of the way through, as a check of linearity. Each repeat follows its single kick at once,
# because every kick moves its copy on. Placed at the end of the schedule, the repeats landed
# up to 2.4 ps past their single kicks (ff, N = 16), where the line between two single kicks
# on ring1's steepest edge read 5% under the repeat. At one phase the two agreed within 0.6%.
proc phasenoise::isf {dir name band vctrl {kicks 24}} {
    variable nodes
    variable steps
    variable spacing
    variable delay
    variable share
    variable width
    variable linearity_limit
    variable settling_limit
    if {![string is integer -strict $kicks] || $kicks < 4} {
        error "kicks must be an integer of at least 4, not '$kicks'"
    }
    set pilot [operating_point $dir ${name}_pilot $band $vctrl]
    set period [dict get $pilot period]
    set level [dict get $pilot level]
    set capacitance [capacitance $dir ${name}_capacitance $band $vctrl [dict get $pilot mean]]
    set first [lindex $nodes 0]
    set charge [expr {$share * [dict get $capacitance $first] * [dict get $pilot swing $first]}]

    # Schedule
    set targets {}
    set charges {}
    set repeats {}
    for {set k 0} {$k < $kicks} {incr k} {
        lappend targets [expr {($k + 0.5) * $period / $kicks}]
        lappend charges $charge
        if {$k == $kicks / 4 || $k == 3 * $kicks / 4} {
            lappend repeats [llength $targets]
            lappend targets [lindex $targets end]
            lappend charges [expr {2.0 * $charge}]
        }
    }
    set times {}
    set slot 0
    set reference [lindex [dict get $pilot references] 0]
    foreach target $targets {
        lappend times [expr {$reference + $slot * $spacing * $period + $target}]
        incr slot
    }
    set stop [format %.6g [expr {[lindex $times end] + ($spacing + 0.2) * $period}]]
    set step [format %.4g [expr {$period / $steps}]]

    # Deck
    set lines [transient_head "ring kicks" $band $vctrl]
    set vectors [list v(ring1_q)]
    lappend lines [copy q]
    foreach node $nodes {
        lappend lines [copy $node] [kick_source Ikick_$node ${node}_$node $times $charges]
        lappend vectors v(ring1_$node)
    }
    lappend lines ".control" "tran $step $stop 0 $step"
    lappend lines "wrdata kicks.txt [join $vectors]" "echo RUN COMPLETE" ".endc" ".end"
    set folder [ngspice::run $dir ${name}_kicks [join $lines \n]]
    set columns [ngspice::columns [file join $folder kicks.txt] [llength $vectors]]
    set t [lindex $columns 0]
    ngspice::reached $t $stop

    # Responses
    set start [expr {$reference - 2.5 * $period}]
    set quiet [measure::crossings $t [lindex $columns 1] $level rise $start]
    set period [period $quiet]
    set result [dict create period_s $period nodes $nodes reference_v $level charge_c $charge]
    set linearity 0.0
    set settling 0.0
    foreach node $nodes column [lrange $columns 2 end] {
        # Every kick moves the copy on, so its phases are taken from its own crossings
        set kicked [measure::crossings $t $column $level rise $start]
        set phases [phases $times $kicked $period]
        set means [lasting $quiet [shifts $quiet $kicked $period] $times $period $delay $width $stop]
        lassign [responses $means $phases $charges $repeats] points peak doubled doubled_phases node_settling
        foreach value $doubled tau $doubled_phases {
            set single [periodic $points $period $tau]
            set linearity [expr {max($linearity, abs($value - $single) / $peak)}]
        }
        set settling [expr {max($settling, $node_settling)}]
        set qmax [expr {[dict get $capacitance $node] * [dict get $pilot swing $node]}]
        lassign [cycle_moments $points $period] mean rms
        dict set result isf $node $points
        dict set result swing_v $node [dict get $pilot swing $node]
        dict set result capacitance_f $node [dict get $capacitance $node]
        dict set result qmax_c $node $qmax
        dict set result gamma_dc $node [expr {$mean * $qmax}]
        dict set result gamma_rms $node [expr {$rms * $qmax}]
    }
    if {$linearity > $linearity_limit} {
        error "kicks at twice the charge differ from twice a single kick by [format %.3f $linearity] of the peak"
    }
    if {$settling > $settling_limit} {
        error "kick responses still move by [format %.3f $settling] of the peak a cycle before the next kick"
    }
    dict set result linearity $linearity
    dict set result settling $settling

    # Branches between two ring nodes
    lassign [netlist] ports elements
    foreach branch [branches [part $ports $elements ring] $nodes] {
        lassign $branch key to from
        if {$from eq ""} continue
        set points {}
        foreach p [dict get $result isf $to] {
            lassign $p tau value
            lappend points [list $tau [expr {$value - [periodic [dict get $result isf $from] $period $tau]}]]
        }
        dict set result isf $key $points
    }
    return $result
}
