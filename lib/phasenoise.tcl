source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval phasenoise {
    variable cell eislock_vco
    # Ring nodes brought out of the cell, ring_feed last
    variable nodes {ring1 ring2 ring3 ring_feed}
    # Nodes that end the feed when it is traced from vctrl. The band pins reach both the
    # converter's branches and the bank, so they end it too.
    variable feed_ends {ring_feed vdd vss band3 band2 band1 band0}
    # Start-up before the first kick, and the pilot's run after it
    variable settle 1.5e-9
    variable tail 1.0e-9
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
    # Noise sweep and the range of its white and flicker fit
    variable sweep {dec 10 1k 10g}
    variable fit_low 1e3
    variable fit_high 1e10
    # The feed moves only the frequency, so its fit stops below the converter's own roll-off
    variable feed_high 1e9
    # Worst relative error of the fit over its range
    variable fit_limit 0.25
}

# CELL TEXT
# The signed-off oscillator cell, read element by element from $SIGNOFF_NETLIST, so that the
# ring nodes can be brought out as ports and the ring and its feed simulated apart.

# Ports and elements of one subcircuit, each element as {name nodes rest}. Devices have four
# nodes, resistors, capacitors and sources two. Any other element fails, so that a new kind
# is never dropped.
proc phasenoise::elements {text cell} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim [regsub {\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation line with nothing before it: '$line'"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set found 0
    set ports {}
    set elements {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "subcircuit inside $cell: '$line'"
            }
            if {[string tolower [lindex $words 1]] eq $cell} {
                set inside 1
                set found 1
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        switch -glob -- $first {
            n* {set count 4}
            r* - c* - v* - i* {set count 2}
            default {error "$cell holds '$line', an element this reader does not know"}
        }
        if {[llength $words] < $count + 2} {
            error "$cell element is cut short: '$line'"
        }
        lappend elements [list [lindex $words 0] [lrange $words 1 $count] [join [lrange $words [expr {$count + 1}] end]]]
    }
    if {!$found} {
        error "no subcircuit $cell in the netlist"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    if {[llength $elements] == 0} {
        error "subcircuit $cell holds no elements"
    }
    return [list $ports $elements]
}

proc phasenoise::netlist {} {
    variable cell
    set text [ngspice::netlist_text]
    return [elements $text $cell]
}

# Names of the elements reached from start, traced through every node but the ends.
proc phasenoise::feed_elements {elements start ends} {
    set reached [list $start]
    set taken {}
    set grown 1
    while {$grown} {
        set grown 0
        foreach element $elements {
            lassign $element name nodes
            if {$name in $taken} continue
            foreach node $nodes {
                if {$node in $reached} {
                    lappend taken $name
                    foreach other $nodes {
                        if {$other ni $reached && $other ni $ends} {
                            lappend reached $other
                        }
                    }
                    set grown 1
                    break
                }
            }
        }
    }
    return $taken
}

# Elements of one part: all, ring (everything not fed from vctrl) or feed.
proc phasenoise::part {ports elements part} {
    variable feed_ends
    if {[lindex $ports 0] ne "vctrl"} {
        error "the cell's first port is [lindex $ports 0], not vctrl"
    }
    set feed [feed_elements $elements vctrl $feed_ends]
    if {[llength $feed] == 0} {
        error "nothing in the cell is fed from vctrl"
    }
    set chosen {}
    foreach element $elements {
        set in_feed [expr {[lindex $element 0] in $feed}]
        switch -- $part {
            all {lappend chosen $element}
            ring {if {!$in_feed} {lappend chosen $element}}
            feed {if {$in_feed} {lappend chosen $element}}
            default {error "part must be all, ring or feed, not '$part'"}
        }
    }
    return $chosen
}

# A subcircuit of the elements with the cell's ports and some inner nodes as extra ports.
# Every extra port must be a node of the elements.
proc phasenoise::subcircuit {ports elements name extra} {
    set lines [list ".subckt $name [join [concat $ports $extra]]"]
    set used {}
    foreach element $elements {
        lassign $element element_name nodes rest
        lappend lines "$element_name [join $nodes] $rest"
        lappend used {*}$nodes
    }
    foreach node $extra {
        if {$node ni $used} {
            error "node $node is not in the chosen part of the cell"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# BRANCHES
# A device whose drain and source both sit on held nodes (a ring pmos from ring_feed to its
# output) puts its channel noise into both at once, with opposite signs. Its output terminal
# is sensed on a branch of its own and its other terminal is held without a sense, so the
# branch can be weighted by the difference of the two nodes' ISFs. Every other terminal on a
# held node goes to that node's own branch.

# Branches as {key to from}: key is "from>to", or the node's own name for a branch from
# ground. The node listed later in nodes is the from side. A node without noisy terminals
# of its own gets no branch.
proc phasenoise::branches {elements nodes} {
    set own {}
    set pairs {}
    foreach element $elements {
        lassign $element name terminals
        set kind [string tolower [string index $name 0]]
        set channel [channel $name $terminals $nodes]
        set index -1
        foreach node $terminals {
            incr index
            if {$node ni $nodes} continue
            if {$channel ne "" && $index in {0 2}} continue
            if {$kind in {n r} && $node ni $own} {
                lappend own $node
            }
        }
        if {$channel ne ""} {
            lassign $channel to from
            set key "$from>$to"
            if {$key ni [lmap pair $pairs {lindex $pair 0}]} {
                lappend pairs [list $key $to $from]
            }
        }
    }
    set result {}
    foreach node $nodes {
        if {$node in $own} {
            lappend result [list $node $node ""]
        }
    }
    foreach pair [lsort -index 0 $pairs] {
        lappend result $pair
    }
    return $result
}

# For a device with drain and source on two different held nodes, {to from}; else "".
proc phasenoise::channel {name terminals nodes} {
    if {[string tolower [string index $name 0]] ne "n"} {
        return ""
    }
    set drain [lsearch -exact $nodes [lindex $terminals 0]]
    set source [lsearch -exact $nodes [lindex $terminals 2]]
    if {$drain < 0 || $source < 0 || $drain == $source} {
        return ""
    }
    if {$drain < $source} {
        return [list [lindex $nodes $drain] [lindex $nodes $source]]
    }
    return [list [lindex $nodes $source] [lindex $nodes $drain]]
}

# The ring part with a port for every branch and a direct port for each held node, in the
# order: cell ports, then for each branch its sensed node, then for each node its direct node.
proc phasenoise::branch_subcircuit {ports elements nodes name} {
    set branches [branches $elements $nodes]
    set lines {}
    foreach element $elements {
        lassign $element element_name terminals rest
        set channel [channel $element_name $terminals $nodes]
        set mapped {}
        set index -1
        foreach node $terminals {
            incr index
            if {$node ni $nodes} {
                lappend mapped $node
            } elseif {$channel ne "" && $index in {0 2}} {
                lassign $channel to from
                if {$node eq $to} {
                    lappend mapped [branch_node "$from>$to"]
                } else {
                    lappend mapped direct_$node
                }
            } elseif {$node in [lmap branch $branches {lindex $branch 0}]} {
                lappend mapped $node
            } else {
                lappend mapped direct_$node
            }
        }
        lappend lines "$element_name [join $mapped] $rest"
    }
    set extra [lmap branch $branches {branch_node [lindex $branch 0]}]
    foreach node $nodes {
        lappend extra direct_$node
    }
    return [list ".subckt $name [join [concat $ports $extra]]\n[join $lines \n]\n.ends $name" $branches]
}

proc phasenoise::branch_node {key} {
    set sides [split $key >]
    if {[llength $sides] == 1} {
        return $key
    }
    return "[lindex $sides 1]_from_[lindex $sides 0]"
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

# Value at time t by linear interpolation, searching the sorted times by halves.
proc phasenoise::sample {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times $low] || $t > [lindex $times $high]} {
        error "time $t lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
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
# Every ring node held by a source. The capacitance deck keeps the feed, because the mirror's
# output is part of ring_feed. .noise needs the Sparse solver, because KLU gives wrong noise.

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

# Kick responses of one node in rad per coulomb, from its lasting shifts. Returns the points
# {tau value} of the single kicks sorted by tau, the worst linearity error of the repeated
# kicks at twice the charge and the worst settling, both as shares of the largest response.
proc phasenoise::responses {means phases charges count} {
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
    foreach tau [lrange $phases 0 [expr {$count - 1}]] value [lrange $values 0 [expr {$count - 1}]] {
        lappend points [list $tau $value]
    }
    set points [lsort -real -index 0 $points]
    set peak [measure::largest [lmap p $points {expr {abs([lindex $p 1])}}]]
    if {$peak <= 0} {
        error "the kicks moved no phase"
    }
    return [list $points $peak [lrange $values $count end] [lrange $phases $count end] \
        [expr {[measure::largest $settling] / $peak}]]
}

# ISF at one band and control voltage, for each ring node and for each branch between two
# ring nodes. Each node gets a kicked copy of its own beside one quiet copy in the same deck,
# so that every copy takes the same time steps. The kicks step through the cycle, one every
# few cycles, and two more at twice the charge repeat the phases a quarter and three quarters
# of the way through, as a check of linearity.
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
    set repeats [list [expr {$kicks / 4}] [expr {3 * $kicks / 4}]]
    set targets {}
    set charges {}
    for {set k 0} {$k < $kicks} {incr k} {
        lappend targets [expr {($k + 0.5) * $period / $kicks}]
        lappend charges $charge
    }
    foreach k $repeats {
        lappend targets [lindex $targets $k]
        lappend charges [expr {2.0 * $charge}]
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
        lassign [responses $means $phases $charges $kicks] points peak doubled doubled_phases node_settling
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

# NOISE

# Density table written by wrdata: frequency and value in each row, as two lists.
proc phasenoise::spectrum {path} {
    lassign [ngspice::columns $path 1] frequencies values
    foreach f $frequencies v $values {
        measure::number $f frequency
        measure::number $v density
        if {$f <= 0 || $v < 0} {
            error "$path: density $v at $f Hz"
        }
    }
    return [list $frequencies $values]
}

# White plus flicker, W + F/f, fitted to a power density over low to high by least squares
# on the relative error, with neither part below zero. Returns {W F}.
proc phasenoise::fit {frequencies densities low high} {
    set rows {}
    foreach f $frequencies s $densities {
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} continue
        if {$s <= 0} {
            error "density $s at $f Hz cannot be fitted"
        }
        lappend rows [list [expr {1.0 / $s}] [expr {1.0 / ($f * $s)}]]
    }
    if {[llength $rows] < 3} {
        error "fewer than three densities between $low and $high Hz"
    }
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sa 0.0
    set sb 0.0
    foreach row $rows {
        lassign $row a b
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sa [expr {$sa + $a}]
        set sb [expr {$sb + $b}]
    }
    set det [expr {$saa * $sbb - $sab * $sab}]
    if {$det <= 0} {
        error "the densities do not separate white from flicker noise"
    }
    set white [expr {($sa * $sbb - $sb * $sab) / $det}]
    set flicker [expr {($saa * $sb - $sab * $sa) / $det}]
    if {$flicker < 0} {
        return [list [expr {$sa / $saa}] 0.0]
    }
    if {$white < 0} {
        return [list 0.0 [expr {$sb / $sbb}]]
    }
    return [list $white $flicker]
}

# Largest error of a fit over low to high, as a share of the reference density at each
# frequency (the density itself, or the total it is part of).
proc phasenoise::departure {frequencies densities references white flicker low high} {
    set worst 0.0
    foreach f $frequencies s $densities reference $references {
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} continue
        if {$reference <= 0} {
            error "reference density $reference at $f Hz"
        }
        set worst [expr {max($worst, abs($white + $flicker / $f - $s) / $reference)}]
    }
    return $worst
}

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

# FREE-RUNNING ESTIMATE
# Phase noise of the free-running ring at an offset, from the ISF and the sources by the
# linear time-variant model. White noise folds in through the mean of h^2 W over the cycle,
# flicker through the square of the mean of h sqrt(F), each branch on its own. Returns
# white_dbc, flicker_dbc, total_dbc and corner_hz, where the 1/f^3 part meets the 1/f^2 part.
proc phasenoise::free_running {isf sources offset} {
    set period [dict get $isf period_s]
    set white 0.0
    set flicker 0.0
    set count 0
    dict for {key list} $sources {
        if {$key eq "flicker_corner_hz"} continue
        if {![dict exists $isf isf $key]} {
            error "no ISF for the branch $key"
        }
        set points [dict get $isf isf $key]
        set squares {}
        set roots {}
        foreach entry $list {
            lassign $entry tau w f
            set h [periodic $points $period $tau]
            lappend squares [list $tau [expr {$h * $h * $w}]]
            lappend roots [list $tau [expr {$h * sqrt($f)}]]
        }
        set white [expr {$white + [lindex [cycle_moments $squares $period] 0]}]
        set flicker [expr {$flicker + [lindex [cycle_moments $roots $period] 0] ** 2}]
        incr count
    }
    if {$count == 0 || $white <= 0} {
        error "no source with white noise to estimate from"
    }
    set scale [expr {8.0 * acos(-1) ** 2 * $offset ** 2}]
    set white_l [expr {$white / $scale}]
    set flicker_l [expr {$flicker / ($scale * $offset)}]
    return [dict create white_dbc [expr {10.0 * log10($white_l)}] \
        flicker_dbc [expr {$flicker > 0 ? 10.0 * log10($flicker_l) : -Inf}] \
        total_dbc [expr {10.0 * log10($white_l + $flicker_l)}] corner_hz [expr {$flicker / $white}]]
}
