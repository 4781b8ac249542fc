source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] bias.tcl]
source [file join [file dirname [info script]] model.tcl]

namespace eval noisesources {
    variable fref 400e6
    variable boltzmann 1.380649e-23
    # Current sweeps, and the wider sweep of the steering nodes, whose own kT/C noise
    # reaches past 100 GHz
    variable sweep {dec 10 100 100g}
    variable node_sweep {dec 10 100 1t}
    # White plus flicker fit, below the bias cell's poles
    variable fit_low 100
    variable fit_high 1e6
    variable fit_tolerance 0.1
    # Jitter band, and the share of the filter's own noise under which the bias path is not counted
    variable band {1e5 2e8}
    variable share 0.01
    # Detector edges, after the hold is released
    variable release 0.2e-9
    variable edge 0.6e-9
    variable detector_stop 0.8e-9
    # Divider edges, after the start-up of the counter
    variable settle 0.5e-9
    # Edges that set the net charge of the detector: each side's rising edge and its reset.
    # The reset nodes shared by both sides move both pulse ends together and are left out.
    variable detector_path {
        {xpfd.up_stateb fall} {xpfd.up_state rise} {up rise} {upb fall}
        {xpfd.up_arm fall} {xpfd.up_stateb rise} {xpfd.up_state fall} {up fall} {upb rise}
        {xpfd.dn_stateb fall} {xpfd.dn_state rise} {dn rise} {dnb fall}
        {xpfd.dn_arm fall} {xpfd.dn_stateb rise} {xpfd.dn_state fall} {dn fall} {dnb rise}
    }
    # Edges that set the rising edge of fb, last first. Each is the last edge of its kind
    # before the one above it.
    variable divider_path {
        {fb rise} {xdiv58.bit4 fall} {half rise} {xdiv2.state fall}
    }
}

# SPECTRA
# A spectrum is a list of {frequency density} with the density one-sided and squared
# (A^2/Hz or V^2/Hz). ngspice writes noise densities as their square roots.

proc noisesources::read_spectrum {path {count ""}} {
    lassign [model::read_table $path onoise_spectrum frequency] frequencies roots
    if {$count ne "" && [llength $frequencies] != $count} {
        error "$path holds [llength $frequencies] frequencies, not $count"
    }
    set spectrum {}
    set last 0
    foreach f $frequencies root $roots {
        if {$f <= $last} {
            error "$path: frequencies do not rise at $f"
        }
        if {$root < 0} {
            error "$path: negative noise density at $f Hz"
        }
        lappend spectrum [list $f [expr {$root * $root}]]
        set last $f
    }
    return $spectrum
}

# Points of a sweep such as {dec 10 100 100g}.
proc noisesources::sweep_points {sweep} {
    lassign $sweep kind count low high
    if {$kind ne "dec" || ![string is integer -strict $count]} {
        error "sweep '$sweep' is not by decades"
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 {} 1}
    foreach value {low high} {
        if {![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k)?$} [set $value] -> number suffix]} {
            error "sweep '$sweep' has an end '[set $value]' that is not a frequency"
        }
        set $value [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {round($count * log10($high / $low)) + 1}]
}

# Density at f, interpolated on log scales between the two points that straddle it.
proc noisesources::density {spectrum f} {
    set f [measure::number $f frequency]
    set first [lindex $spectrum 0 0]
    set last [lindex $spectrum end 0]
    if {abs($f - $first) <= 1e-9 * $first} {
        set f $first
    }
    if {abs($f - $last) <= 1e-9 * $last} {
        set f $last
    }
    foreach p [lrange $spectrum 0 end-1] q [lrange $spectrum 1 end] {
        lassign $p f0 s0
        lassign $q f1 s1
        if {$f >= $f0 && $f <= $f1} {
            if {$s0 <= 0 || $s1 <= 0} {
                return [expr {$s0 + ($s1 - $s0) * ($f - $f0) / ($f1 - $f0)}]
            }
            set x [expr {log($f / $f0) / log($f1 / $f0)}]
            return [expr {exp(log($s0) + $x * (log($s1) - log($s0)))}]
        }
    }
    error "$f Hz lies outside the spectrum"
}

# White and flicker parts of S(f) = white + flicker/f from the points between low and
# high, fitted in relative error so that every point counts alike. A spectrum that
# misses that form by more than the tolerance anywhere in the range fails.
proc noisesources::fit {spectrum {low ""} {high ""}} {
    variable fit_low
    variable fit_high
    variable fit_tolerance
    if {$low eq ""} {
        set low $fit_low
    }
    if {$high eq ""} {
        set high $fit_high
    }
    set points {}
    foreach point $spectrum {
        lassign $point f s
        if {$f >= $low * (1 - 1e-9) && $f <= $high * (1 + 1e-9)} {
            if {$s <= 0} {
                error "noise density is not positive at $f Hz"
            }
            lappend points [list $f $s]
        }
    }
    if {[llength $points] < 3} {
        error "white and flicker fit needs three points from $low to $high Hz, got [llength $points]"
    }
    set rows [lmap point $points {
        lassign $point f s
        list [expr {1.0 / $s}] [expr {1.0 / ($f * $s)}] 1.0
    }]
    lassign [model::least_squares $rows] white flicker
    if {$flicker < 0} {
        # No flicker part: the mean of the points, in relative error
        set sum 0.0
        foreach point $points {
            set sum [expr {$sum + 1.0 / [lindex $point 1]}]
        }
        set white [expr {[llength $points] / $sum}]
        set flicker 0.0
    }
    if {$white <= 0} {
        error "noise density misses white plus flicker, whose white part fits as $white"
    }
    foreach point $points {
        lassign $point f s
        set miss [expr {abs(($white + $flicker / $f) / $s - 1.0)}]
        if {$miss > $fit_tolerance} {
            error [format "noise density at %g Hz misses white plus flicker by %.0f%%" $f [expr {100 * $miss}]]
        }
    }
    return [dict create white $white flicker $flicker]
}

# Largest density between two frequencies, from the points inside and the two ends.
proc noisesources::largest {spectrum low high} {
    set values [list [density $spectrum $low] [density $spectrum $high]]
    foreach point $spectrum {
        lassign $point f s
        if {$f > $low && $f < $high} {
            lappend values $s
        }
    }
    return [measure::largest $values]
}

# STEERING WINDOW
# A source steered to the output for a fraction duty of each reference cycle is its noise
# times a rectangular window w(t). At low frequency the output density is
#   |W0|^2 S(0) + 2 sum |Wk|^2 S(k fref),  |Wk| = duty sinc(k duty),
# and the weights add up to duty (Parseval). White noise much wider than the pulse is
# therefore weighted by duty, and flicker, which is slow, by duty squared. The
# complement of the window has the same harmonics and the zeroth term 1 - duty.

proc noisesources::window {duty count {complement 0}} {
    set duty [measure::number $duty duty]
    if {$duty <= 0 || $duty >= 1} {
        error "steering duty must lie between 0 and 1, not $duty"
    }
    set pi [expr {acos(-1)}]
    set harmonics {}
    for {set k 1} {$k <= $count} {incr k} {
        set x [expr {$pi * $k * $duty}]
        lappend harmonics [expr {($duty * sin($x) / $x) ** 2}]
    }
    if {$complement} {
        return [dict create zero [expr {(1 - $duty) ** 2}] harmonics $harmonics total [expr {1 - $duty}]]
    }
    return [dict create zero [expr {$duty ** 2}] harmonics $harmonics total $duty]
}

# Output white and flicker parts of a spectrum behind the window. The harmonics run to
# the top of the spectrum, and the weight left above it takes the density at the top.
proc noisesources::steered {spectrum duty fref {complement 0}} {
    set parts [fit $spectrum]
    set top [lindex $spectrum end 0]
    set count [expr {int($top / $fref)}]
    if {$count < 1} {
        error "spectrum ends at $top Hz, below the reference frequency"
    }
    set weights [window $duty $count $complement]
    set zero [dict get $weights zero]
    set white [expr {$zero * [dict get $parts white]}]
    set used $zero
    set k 1
    foreach weight [dict get $weights harmonics] {
        set white [expr {$white + 2 * $weight * [density $spectrum [expr {$k * $fref}]]}]
        set used [expr {$used + 2 * $weight}]
        incr k
    }
    set rest [expr {max(0.0, [dict get $weights total] - $used)}]
    set white [expr {$white + $rest * [lindex $spectrum end 1]}]
    return [dict create white $white flicker [expr {$zero * [dict get $parts flicker]}]]
}

# Charge that each steering node carries between the dump and the output. Each side moves
# its node's noise charge C v into the output when it turns on and takes it back from the
# output when it turns off, once a cycle each. Nodes are {capacitance rms} pairs for one
# switching event; the two sides share the dump buffer's noise, so their charges are
# added as if fully correlated. Returns the white density 2 fref q^2 summed over events.
proc noisesources::switching {events fref} {
    set total 0.0
    foreach event $events {
        set charge 0.0
        foreach node $event {
            lassign $node capacitance rms
            set capacitance [measure::number $capacitance "node capacitance"]
            set rms [measure::number $rms "node noise"]
            if {$capacitance < 0 || $rms < 0} {
                error "node capacitance and noise must not be negative, got $capacitance and $rms"
            }
            set charge [expr {$charge + $capacitance * $rms}]
        }
        set total [expr {$total + 2 * $fref * $charge ** 2}]
    }
    return $total
}

# NETLIST
# Node capacitance from the devices' own capacitances, so that a node keeps its real load
# at every point of a transient. The cells and the bench's top level are read as written,
# one level of subcircuits deep.

proc noisesources::statements {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        set cut [string first "\$" $line]
        if {$cut >= 0} {
            set line [string trim [string range $line 0 [expr {$cut - 1}]]]
        }
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Subcircuits and top-level elements of a netlist: a dict of subcircuit name to
# {ports elements}, and the top level under the name {}. Each element is {kind name nodes
# target}, with kind n (a device: drain gate source bulk), c (a capacitor) or x.
proc noisesources::read_netlist {text} {
    set circuits [dict create {} [list {} {}]]
    set current {}
    foreach line [statements $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "subcircuit [lindex $words 1] starts inside $current"
            }
            set current [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word] || $word eq "params:"} break
                set word
            }]
            dict set circuits $current [list $ports {}]
            continue
        }
        if {$first eq ".ends"} {
            if {$current eq ""} {
                error ".ends outside a subcircuit"
            }
            set current {}
            continue
        }
        if {[string index $first 0] eq "."} continue
        set kind [string index $first 0]
        switch -- $kind {
            n {
                if {[llength $words] < 6} {
                    error "device line '$line' has fewer than four nodes and a model"
                }
                set element [list n $first [lrange $words 1 4] [lindex $words 5]]
            }
            c {
                if {[llength $words] < 4} {
                    error "capacitor line '$line' has no value"
                }
                set element [list c $first [lrange $words 1 2] {}]
            }
            x {
                set nodes [lmap word [lrange $words 1 end] {
                    if {[string match *=* $word]} break
                    set word
                }]
                if {[llength $nodes] < 2} {
                    error "instance line '$line' names no subcircuit"
                }
                set element [list x $first [lrange $nodes 0 end-1] [lindex $nodes end]]
            }
            default {
                continue
            }
        }
        set entry [dict get $circuits $current]
        lset entry 1 end+1 $element
        dict set circuits $current $entry
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $circuits
}

# The ngspice expression for the capacitance of a flattened node (a top-level net, or
# instance.node inside a subcircuit): for every device with terminals T on the node, the
# sum over T of c_ii less the c_ij between them (BSIM-CMG gives c_ij = -dQi/dVj), and
# every capacitor with one end on it. Returns {expression vectors}, the vectors to save.
proc noisesources::capacitance {circuits node} {
    set node [string tolower $node]
    set members {}
    foreach element [lindex [dict get $circuits {}] 1] {
        lassign $element kind name nodes target
        if {$kind in {n c}} {
            lappend members [list $kind $name $nodes]
            continue
        }
        if {![dict exists $circuits $target]} {
            error "instance $name uses subcircuit $target, which the netlist does not hold"
        }
        lassign [dict get $circuits $target] ports elements
        if {[llength $ports] != [llength $nodes]} {
            error "instance $name gives [llength $nodes] nodes to the [llength $ports] ports of $target"
        }
        set map [dict create]
        foreach port $ports net $nodes {
            dict set map $port $net
        }
        foreach inner $elements {
            lassign $inner innerkind innername innernodes
            if {$innerkind eq "x"} {
                error "subcircuit $target holds instance $innername; one level is read"
            }
            set flat [lmap local $innernodes {
                if {[dict exists $map $local]} {
                    dict get $map $local
                } elseif {$local in {0 gnd}} {
                    set local
                } else {
                    set local "$name.$local"
                }
            }]
            lappend members [list $innerkind "$innerkind.$name.$innername" $flat]
        }
    }
    set terms {}
    set vectors {}
    foreach member $members {
        lassign $member kind name nodes
        set on {}
        foreach terminal [expr {$kind eq "n" ? {d g s e} : {a b}}] net $nodes {
            if {$net eq $node} {
                lappend on $terminal
            }
        }
        if {[llength $on] == 0} continue
        if {$kind eq "c"} {
            if {[llength $on] == 1} {
                lappend terms "@$name\[capacitance\]"
            }
            continue
        }
        foreach i $on {
            foreach j $on {
                set vector "@$name\[c$i$j\]"
                lappend terms [expr {$i eq $j ? $vector : "-$vector"}]
                lappend vectors $vector
            }
        }
    }
    if {[llength $terms] == 0} {
        error "node $node has no device or capacitor in the bench"
    }
    set expression [string map {"+ -" "- "} [join $terms " + "]]
    return [list $expression [lsort -unique $vectors]]
}

# EDGES

# Time and slew rate of an edge whose half-supply crossing is at t50. The slew is taken
# between 40% and 60% of the supply around it.
proc noisesources::slew {times values vdd edge t50} {
    set low [expr {0.4 * $vdd}]
    set high [expr {0.6 * $vdd}]
    set first [expr {$edge eq "rise" ? $low : $high}]
    set second [expr {$edge eq "rise" ? $high : $low}]
    set before [lindex [lmap t [measure::crossings $times $values $first $edge] {
        if {$t > $t50} break
        set t
    }] end]
    set after [lindex [measure::crossings $times $values $second $edge $t50] 0]
    if {$before eq "" || $after eq "" || $after <= $before} {
        error "the $edge edge at $t50 s does not cross 40% and 60% of the supply"
    }
    return [expr {0.2 * $vdd / ($after - $before)}]
}

# Random timing of one edge from the thermal charge of its node, kT/C over the slew squared.
proc noisesources::edge_jitter {temp_k capacitance slew} {
    variable boltzmann
    set temp_k [measure::number $temp_k temperature]
    set capacitance [measure::number $capacitance "node capacitance"]
    set slew [measure::number $slew slew]
    if {$temp_k <= 0 || $capacitance <= 0 || $slew <= 0} {
        error "edge jitter needs a positive temperature, capacitance and slew, got $temp_k, $capacitance and $slew"
    }
    return [expr {sqrt($boltzmann * $temp_k / $capacitance) / $slew}]
}

# Figures of each edge of a path: {node edge time capacitance slew jitter}. Columns are
# the time, then for each node its voltage and capacitance. Crossings are the first of
# their kind after start, or with chain set, the last before the edge listed above them.
proc noisesources::path_edges {columns path vdd temp_k start chain} {
    set times [lindex $columns 0]
    set result {}
    set limit ""
    set index 1
    foreach step $path {
        lassign $step node edge
        set values [lindex $columns $index]
        set capacitances [lindex $columns [expr {$index + 1}]]
        incr index 2
        set crossings [measure::crossings $times $values [expr {$vdd / 2.0}] $edge $start]
        if {$chain && $limit ne ""} {
            set crossings [lmap t $crossings {
                if {$t >= $limit} break
                set t
            }]
            set t50 [lindex $crossings end]
        } else {
            set t50 [lindex $crossings 0]
        }
        if {$t50 eq ""} {
            error "node $node has no $edge edge in the run"
        }
        set rate [slew $times $values $vdd $edge $t50]
        set capacitance [measure::interpolate [lmap t $times c $capacitances {list $t $c}] $t50]
        lappend result [list $node $edge $t50 $capacitance $rate [edge_jitter $temp_k $capacitance $rate]]
        set limit $t50
    }
    return $result
}

# Root sum of squares of the edges' jitter.
proc noisesources::path_jitter {edges} {
    if {[llength $edges] == 0} {
        error "a path needs at least one edge"
    }
    set sum 0.0
    foreach edge $edges {
        set sum [expr {$sum + [measure::number [lindex $edge end] jitter] ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Control lines that save every node's voltage and capacitance and write them as
# node1 cap1 node2 cap2 ... to a file.
proc noisesources::path_lines {circuits path file} {
    set saves {}
    set lets {}
    set names {}
    set index 1
    foreach step $path {
        set node [lindex $step 0]
        lassign [capacitance $circuits $node] expression vectors
        lappend saves "v($node)" {*}$vectors
        lappend lets "let node$index = v($node)" "let cap$index = $expression"
        lappend names node$index cap$index
        incr index
    }
    return [list "save [join [lsort -unique $saves]]" $lets "wrdata $file [join $names]" $names]
}

# PUMP AT LOCK

# The bias cell feeding the pump as in the loop, the output held at the lock level
# through a noiseless current sense, the steering gates driven through 100 ohm.
proc noisesources::pump_deck {trim middle} {
    variable sweep
    variable node_sweep
    if {![string is integer -strict $trim] || $trim < 0 || $trim > 31} {
        error "trim code must be 0 to 31, not '$trim'"
    }
    set vdd [ngspice::env SIGNOFF_VDD]
    set middle [measure::number $middle "lock level"]
    set lines [list "pump noise at lock" [ngspice::preamble] [bias::pump_fixture] [bias::pump_drive] {
* The sense current drives a unit transresistance, so the noise of v(sense) is the
* output current noise in A/sqrt(Hz).
Vsense out hold 0
Hsense sense 0 Vsense 1
} "Vhold hold 0 dc [model::format_value $middle] ac 1"]
    foreach bit [ngspice::bits $trim 5] k {4 3 2 1 0} {
        lappend lines "Vtrim$k trim$k 0 [expr {$bit * $vdd}]"
    }
    # KLU breaks .noise, so the deck uses the sparse solver.
    lappend lines ".options sparse" ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt = 12"
    set circuits [read_netlist "[read_file [ngspice::env SIGNOFF_NETLIST]]\n[join [lrange $lines 1 end] \n]"]
    foreach state {idle both up down} up {0 1 1 0} down {0 1 0 1} {
        lappend lines "alter Vup dc = [expr {$up * $vdd}]" "alter Vupb dc = [expr {(1 - $up) * $vdd}]" \
            "alter Vdn dc = [expr {$down * $vdd}]" "alter Vdnb dc = [expr {(1 - $down) * $vdd}]" \
            "noise v(sense) Vhold $sweep" "setplot previous" "wrdata $state.txt onoise_spectrum" "destroy all"
        if {$state in {idle both}} {
            foreach node {psteer nsteer} {
                set expression [lindex [capacitance $circuits xcp.$node] 0]
                lappend lines "op" "let capacitance = $expression" \
                    "echo \"${node}_c_$state = \$&capacitance\"" "destroy all" \
                    "noise v(xcp.$node) Vhold $node_sweep" "let rms = onoise_total" \
                    "echo \"${node}_v_$state = \$&rms\"" "destroy all"
            }
        }
    }
    lappend lines "echo RUN COMPLETE" ".endc" ".end"
    return [join $lines \n]
}

proc noisesources::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Average current noise into the filter node over a reference cycle at lock. Both sources
# are steered to the output for the reset pulse, and to the dump for the rest of it.
proc noisesources::pump {dir name trim middle reset} {
    variable fref
    set reset [measure::number $reset "reset pulse"]
    set duty [expr {$reset * $fref}]
    set folder [ngspice::run $dir $name [pump_deck $trim $middle]]
    return [read_pump $folder $name $duty]
}

# The pump's figures from its run folder: the four spectra and the echoed steering nodes.
proc noisesources::read_pump {folder name duty} {
    variable sweep
    set names {}
    foreach state {idle both} {
        foreach node {psteer nsteer} {
            lappend names ${node}_c_$state ${node}_v_$state
        }
    }
    set nodes [ngspice::echoed [file join $folder $name.log] $names]
    foreach state {idle both up down} {
        set spectrum($state) [read_spectrum [file join $folder $state.txt] [sweep_points $sweep]]
    }
    return [pump_figures $duty [array get spectrum] $nodes]
}

# The pump's figures from the four spectra (idle, both, up, down) and the steering nodes.
proc noisesources::pump_figures {duty spectra nodes} {
    variable fref
    variable band
    set steered [steered [dict get $spectra both] $duty $fref]

    # Idle sources and the dump buffer reach the output through the off switches and the
    # buffer's input, rising with frequency. They count at their largest density in the band.
    set idle [expr {(1 - $duty) ** 2 * [largest [dict get $spectra idle] {*}$band]}]

    set events {}
    foreach state {idle both} {
        set event {}
        foreach node {psteer nsteer} {
            lappend event [list [dict get $nodes ${node}_c_$state] [dict get $nodes ${node}_v_$state]]
        }
        lappend events $event
    }
    set switching [switching $events $fref]

    set white [expr {[dict get $steered white] + $idle + $switching}]
    set flicker [dict get $steered flicker]
    set sources [fit [dict get $spectra both]]
    set up [fit [dict get $spectra up]]
    set down [fit [dict get $spectra down]]
    set result [dict create \
        white_a2_per_hz $white \
        flicker_a2 $flicker \
        flicker_corner_hz [expr {$flicker / $white}] \
        duty $duty \
        steered_white_a2_per_hz [dict get $steered white] \
        idle_white_a2_per_hz $idle \
        switching_white_a2_per_hz $switching \
        sources_white_a2_per_hz [dict get $sources white] \
        sources_flicker_a2 [dict get $sources flicker] \
        sources_corner_hz [expr {[dict get $sources flicker] / [dict get $sources white]}] \
        up_white_a2_per_hz [dict get $up white] \
        down_white_a2_per_hz [dict get $down white] \
        common_white_a2_per_hz [expr {([dict get $up white] + [dict get $down white] - [dict get $sources white]) / 2}]]
    dict for {key value} $nodes {
        dict set result $key $value
    }
    return $result
}

# BIAS AT VCTRL
# The bias cell reaches vctrl other than through the pump current only through the open
# preset switch of the filter. Its current there is the preset output's noise times the
# switch's transfer admittance. The dump buffer and the mirrors are counted in the pump.

proc noisesources::bias_deck {middle} {
    variable sweep
    set middle [model::format_value [measure::number $middle "lock level"]]
    return [join [list "bias noise at vctrl" [ngspice::preamble] {
* BENCH
* The bias cell at the middle level feeds the pump, whose steering is idle and whose output
* sits at the lock level apart from vctrl. The filter's preset switch is open.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel1 sel1 0 0
Vsel0 sel0 0 {vdd}
Xbias en sel1 sel0 iu vbn vbp vpreset vdd 0 eislock_bias
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vtrim4 trim4 0 {vdd}
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Xcp up upb dn dnb trim4 trim3 trim2 trim1 trim0 iu vbn vbp pump vdd 0 eislock_cp
Vpreset preset 0 0
* The probe is noiseless and carries the AC drive for the switch's transfer admittance.
Vprobe vpreset filter_preset dc 0 ac 1
Xlf vctrl preset filter_preset vdd 0 eislock_lf
Vsense vctrl hold 0
Hsense sense 0 Vsense 1
} "Vpump pump 0 $middle" "Vhold hold 0 $middle" \
        ".options sparse" ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt = 12" \
        "ac $sweep" "let admittance = mag(v(sense))" "wrdata admittance.txt admittance" "destroy all" \
        "noise v(filter_preset) Vprobe $sweep" "setplot previous" "wrdata preset.txt onoise_spectrum" "destroy all" \
        "noise v(sense) Vprobe $sweep" "setplot previous" "wrdata vctrl.txt onoise_spectrum" "destroy all" \
        "echo RUN COMPLETE" ".endc" ".end"] \n]
}

proc noisesources::bias {dir name middle} {
    return [read_bias [ngspice::run $dir $name [bias_deck $middle]]]
}

proc noisesources::read_bias {folder} {
    variable sweep
    set count [sweep_points $sweep]
    lassign [model::read_table [file join $folder admittance.txt] admittance frequency] frequencies admittances
    if {[llength $frequencies] != $count} {
        error "the bias run's AC sweep holds [llength $frequencies] frequencies, not $count"
    }
    set transfer [lmap f $frequencies y $admittances {list $f [expr {$y * $y}]}]
    return [bias_figures $transfer [read_spectrum [file join $folder preset.txt] $count] \
        [read_spectrum [file join $folder vctrl.txt] $count]]
}

# The bias path's current (|Y|^2 times the preset output's noise) against the whole
# current noise at vctrl in the same run, which is the filter's own (R1 and the switch),
# at each frequency of the band. The largest share decides.
proc noisesources::bias_figures {transfer preset vctrl} {
    variable band
    variable share
    lassign $band low high
    set worst ""
    foreach point $vctrl {
        lassign $point f total
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} continue
        if {$total <= 0} {
            error "current noise at vctrl is not positive at $f Hz"
        }
        set current [expr {[density $transfer $f] * [density $preset $f]}]
        set ratio [expr {$current / $total}]
        if {$worst eq "" || $ratio > [lindex $worst 0]} {
            set worst [list $ratio $f $current $total]
        }
    }
    if {$worst eq ""} {
        error "the bias run has no frequency from $low to $high Hz"
    }
    lassign $worst ratio f current total
    if {$ratio >= $share} {
        error [format "the bias cell's current through the preset switch is %.2g of the filter's own noise at %g Hz; it needs its own entry" $ratio $f]
    }
    return [dict create white_v2_per_hz 0.0 flicker_v2 0.0 \
        current_a2_per_hz $current filter_a2_per_hz $total share $ratio frequency_hz $f \
        reason [format "no voltage path to vctrl; through the open preset switch the bias cell puts %.3g A^2/Hz at %.3g Hz, %.2g of the filter's own %.3g A^2/Hz" $current $f $ratio $total]]
}

# TIMING

# The detector from hold into the pump at the lock level, with a reference and a feedback
# edge of equal phase through 50 ohm.
proc noisesources::detector_deck {middle} {
    variable release
    variable edge
    variable detector_stop
    variable detector_path
    set vdd [ngspice::env SIGNOFF_VDD]
    set lines [list "detector timing" [ngspice::preamble] [bias::pump_fixture] \
        "Vout out 0 [model::format_value $middle]" \
        "Vhold hold 0 pwl(0 {vdd} [format %g $release] {vdd} [format %g [expr {$release + 20e-12}]] 0)" \
        "Vrefclk refsource 0 pulse(0 {vdd} [format %g $edge] 20p 20p 1n 2.5n)" \
        "Rrefclk refsource ref 50" \
        "Vfbclk fbsource 0 pulse(0 {vdd} [format %g $edge] 20p 20p 1n 2.5n)" \
        "Rfbclk fbsource fb 50" \
        "Xpfd ref fb hold up upb dn dnb vdd 0 eislock_pfd"]
    foreach bit [ngspice::bits 16 5] k {4 3 2 1 0} {
        lappend lines "Vtrim$k trim$k 0 [expr {$bit * $vdd}]"
    }
    lappend lines ".option method=trap"
    set circuits [read_netlist "[read_file [ngspice::env SIGNOFF_NETLIST]]\n[join [lrange $lines 1 end] \n]"]
    lassign [path_lines $circuits $detector_path edges.txt] save lets write
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt = 12" \
        [string map {"save " "save v(ref) "} $save] "tran 0.5p [format %g $detector_stop] 0 1p" \
        "let reference = v(ref)" "wrdata reference.txt reference" {*}$lets $write \
        "echo RUN COMPLETE" ".endc" ".end"
    return [join $lines \n]
}

# The dividers from a clock at N times the reference through 100 ohm with 15 ps edges, as
# the ring's restorer drives them, into the detector's feedback input. After the counter's
# start-up the run stops first with fb low and then once fb has risen past 90% of the
# supply, so that it holds one whole rising edge of fb. ngspice reports each stop as a
# run without convergence, so the run is judged by its waveform and its log.
proc noisesources::divider_deck {divide} {
    variable fref
    variable settle
    variable divider_path
    if {$divide ni {10 12 14 16}} {
        error "N must be 10, 12, 14 or 16, not '$divide'"
    }
    set vdd [ngspice::env SIGNOFF_VDD]
    set period [expr {1.0 / ($divide * $fref)}]
    set high [format %g [expr {$period / 2 - 15e-12}]]
    lassign [ngspice::bits [expr {$divide / 2 - 5}] 2] nsel1 nsel0
    set stop [expr {$settle + 2.0 / $fref}]
    set lines [list "divider timing" [ngspice::preamble] \
        "* The supply ramps up, because the counter's operating point does not converge at ff." \
        "Vdd vdd 0 pwl(0 0 50p {vdd})" \
        "Vclock clocksource 0 pulse(0 {vdd} 100p 15p 15p $high [format %g $period])" \
        "Rclock clocksource vco 100" \
        "Xdiv2 vco half halfb vdd 0 eislock_div2" \
        "Vnsel1 nsel1 0 [expr {$nsel1 * $vdd}]" \
        "Vnsel0 nsel0 0 [expr {$nsel0 * $vdd}]" \
        "Xdiv58 half nsel1 nsel0 fb vdd 0 eislock_div58" \
        "* The detector in hold loads fb with its own input." \
        "Vref ref 0 0" "Vhold hold 0 {vdd}" \
        "Xpfd ref fb hold up upb dn dnb vdd 0 eislock_pfd" \
        ".option method=trap"]
    set circuits [read_netlist "[read_file [ngspice::env SIGNOFF_NETLIST]]\n[join [lrange $lines 1 end] \n]"]
    lassign [path_lines $circuits $divider_path edges.txt] save lets write
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt = 12" $save \
        "stop when v(fb) < [expr {0.1 * $vdd}] when time > [format %g $settle]" \
        "tran 0.5p [format %g $stop] 0 1p" "delete all" \
        "stop when v(fb) > [expr {0.9 * $vdd}]" "resume" {*}$lets $write \
        "echo RUN COMPLETE" ".endc" ".end"
    return [join $lines \n]
}

# Random timing a reference edge of the detector and of the dividers at divide N, from
# kT/C over the slew squared at each switching node whose edge sets the output edge.
proc noisesources::timing {dir name divide} {
    set vdd [ngspice::env SIGNOFF_VDD]
    set temp_k [expr {[ngspice::env SIGNOFF_TEMP] + 273.15}]
    set middle [lindex [bias::levels [file join $dir $name]] 1]

    set folder [ngspice::run [file join $dir $name] detector [detector_deck $middle]]
    set detector [read_detector $folder $vdd $temp_k]
    set folder [ngspice::run [file join $dir $name] divider$divide [divider_deck $divide]]
    set divider [read_divider $folder divider$divide $vdd $temp_k]
    return [dict create detector_s [path_jitter $detector] divider_s [path_jitter $divider] \
        detector_edges $detector divider_edges $divider]
}

# Edges of the detector run, timed from the reference edge.
proc noisesources::read_detector {folder vdd temp_k} {
    variable detector_path
    variable detector_stop
    variable edge
    set columns [read_path [file join $folder edges.txt] [llength $detector_path]]
    ngspice::reached [lindex $columns 0] $detector_stop
    lassign [model::read_table [file join $folder reference.txt] reference] times reference
    set start [lindex [measure::crossings $times $reference [expr {$vdd / 2.0}] rise $edge] 0]
    if {$start eq ""} {
        error "the reference edge does not reach the detector in $folder"
    }
    return [path_edges $columns $detector_path $vdd $temp_k $start 0]
}

# Edges of a divider run, back from the rising edge of fb. The run must have met both
# of its stop conditions.
proc noisesources::read_divider {folder name vdd temp_k} {
    variable divider_path
    variable settle
    set columns [read_path [file join $folder edges.txt] [llength $divider_path]]
    set log [read_file [file join $folder $name.log]]
    if {[regexp -all {condition met} $log] != 2 || [lindex $columns 1 end] < 0.9 * $vdd} {
        error "fb did not fall and rise again after the start-up of the counter in $folder"
    }
    return [path_edges $columns $divider_path $vdd $temp_k $settle 1]
}

# Columns of a path file: time, then a voltage and a capacitance for each node.
proc noisesources::read_path {path count} {
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names node$k cap$k
    }
    return [model::read_table $path $names]
}
