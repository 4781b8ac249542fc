source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] bias.tcl]

namespace eval mismatch {
    # Cells whose devices get a threshold offset
    variable cells {eislock_cp eislock_pfd eislock_bias}
    # Threshold sigma of a 1-fin device, V
    variable sigma_fin 0.020
    variable parts_known {currents detector levels}
    # Reference period, release of the hold and the first edge after it
    variable period 2.5e-9
    variable release 0.2e-9
    variable edge 0.6e-9
}

# SAMPLES

# Standard normal values from a fixed seed, by the Box-Muller form on Tcl's own generator.
proc mismatch::normals {seed count} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed must be a positive integer, not '$seed'"
    }
    expr {srand($seed)}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        lappend values [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * $v)}]
    }
    return $values
}

proc mismatch::sigma {nfin} {
    variable sigma_fin
    return [expr {$sigma_fin / sqrt($nfin)}]
}

# Three times the sample standard deviation.
proc mismatch::three_sigma {values} {
    if {[llength $values] < 3} {
        error "three_sigma needs at least three values, got [llength $values]"
    }
    set mean [measure::mean $values]
    set sum 0.0
    foreach v $values {
        set sum [expr {$sum + ($v - $mean) ** 2}]
    }
    return [expr {3.0 * sqrt($sum / ([llength $values] - 1))}]
}

# NETLIST REWRITE
# Every device line (first word N...) inside the named subcircuits gets delvtrand, the
# next normal value times the sigma of its fin count. Other lines pass unchanged.
# Returns the new text and the number of values used.

proc mismatch::rewrite {text cells draws} {
    set inside ""
    set found {}
    set used 0
    set out {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            if {$name in $cells} {
                set inside $name
                lappend found $name
            }
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside ne "" && [string match n* $first]} {
            if {[regexp -nocase {delvtrand} $line]} {
                error "device line already has delvtrand: '$line'"
            }
            if {![regexp -nocase {\mnfin\s*=\s*(\S+)} $line -> nfin]} {
                error "device line has no nfin: '$line'"
            }
            if {![string is integer -strict $nfin] || $nfin < 1} {
                error "device line has a garbled nfin: '$line'"
            }
            if {$used >= [llength $draws]} {
                error "too few normal values for the devices of $cells"
            }
            set z [measure::number [lindex $draws $used] "normal value"]
            incr used
            append line [format " delvtrand=%.6e" [expr {$z * [sigma $nfin]}]]
        } elseif {$inside ne "" && [string match +* $first]} {
            error "continuation line inside $inside: '$line'"
        }
        lappend out $line
    }
    foreach name $cells {
        if {$name ni $found} {
            error "netlist has no subcircuit $name"
        }
    }
    return [list [join $out \n] $used]
}

# Devices in the named subcircuits, to size the draw of a seed.
proc mismatch::devices {text cells} {
    set inside 0
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] in $cells}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match n* $first]} {
            incr count
        }
    }
    return $count
}

# The netlist of a seed, written under dir. Seed 0 is the nominal netlist, unchanged.
proc mismatch::netlist {dir seed} {
    variable cells
    set text [ngspice::netlist_text]
    set draws [normals [expr {max($seed, 1)}] [devices $text $cells]]
    lassign [rewrite $text $cells $draws] rewritten used
    if {$seed == 0} {
        set rewritten $text
    }
    file mkdir $dir
    set copy [file join [file normalize $dir] cells_seed$seed.spice]
    set out [open $copy w]
    puts $out $rewritten
    close $out
    return $copy
}

# DECKS

proc mismatch::head {title netlist} {
    set header [ngspice::env SIGNOFF_HEADER]
    if {![file readable $header]} {
        error "SIGNOFF_HEADER names $header, which cannot be read"
    }
    return [list $title ".include $header" ".include $netlist"]
}

# Trim sources at code 16.
proc mismatch::trim_sources {vdd} {
    set lines {}
    foreach bit [ngspice::bits 16 5] k {4 3 2 1 0} {
        lappend lines "Vtrim$k trim$k 0 [expr {$bit * $vdd}]"
    }
    return $lines
}

# The bias cell feeding the pump with up on at code 16, into the middle level.
proc mismatch::dc_circuit {netlist middle {operating_points 1}} {
    set vdd [ngspice::env SIGNOFF_VDD]
    set lines [head "pump mismatch currents" $netlist]
    lappend lines [bias::pump_fixture $operating_points]
    lappend lines "Vout out 0 $middle" "Vup up 0 $vdd" "Vupb upb 0 0" "Vdn dn 0 0" "Vdnb dnb 0 $vdd"
    lappend lines {*}[trim_sources $vdd]
    return $lines
}

# Operating points: pump current with up on at codes 16 and 15 and with down on at the
# middle level, then the low and high preset levels. Each value is echoed as "name = value".
# Given the nominal operating point as a .nodeset, every operating point starts from it by
# plain Newton iteration in place of gmin stepping from zero.
proc mismatch::dc_deck {netlist middle {start ""}} {
    set vdd [ngspice::env SIGNOFF_VDD]
    if {$start ne "" && ![string match ".nodeset *" $start]} {
        error "the start of the currents deck must be a .nodeset line"
    }
    set lines [dc_circuit $netlist $middle [expr {$start eq ""}]]
    if {$start ne ""} {
        lappend lines $start
    }
    lappend lines ".control"
    lappend lines "op" "let value = i(Vout)" "echo \"iup = \$&value\"" "destroy all"
    foreach bit [ngspice::bits 15 5] k {4 3 2 1 0} {
        lappend lines "alter Vtrim$k dc = [expr {$bit * $vdd}]"
    }
    lappend lines "op" "let value = i(Vout)" "echo \"iup15 = \$&value\"" "destroy all"
    foreach bit [ngspice::bits 16 5] k {4 3 2 1 0} {
        lappend lines "alter Vtrim$k dc = [expr {$bit * $vdd}]"
    }
    lappend lines "alter Vup dc = 0" "alter Vupb dc = $vdd" "alter Vdn dc = $vdd" "alter Vdnb dc = 0"
    lappend lines "op" "let value = -i(Vout)" "echo \"idown = \$&value\"" "destroy all"
    foreach name {low high} select {{0 0} {1 0}} {
        lassign $select high low
        lappend lines "alter Vsel1 dc = [expr {$high * $vdd}]" "alter Vsel0 dc = [expr {$low * $vdd}]"
        lappend lines "op" "let value = v(vpreset)" "echo \"$name = \$&value\"" "destroy all"
    }
    lappend lines "echo RUN COMPLETE" ".endc" ".end"
    return [join $lines \n]
}

# The detector drives the pump from two clocks of equal phase, released from hold 0.4 ns
# before the first edge. Pulses are timed where the gates of each steering pair cross.
proc mismatch::detector_circuit {netlist middle} {
    variable period
    variable release
    variable edge
    set vdd [ngspice::env SIGNOFF_VDD]
    set high [format %g [expr {$period / 2 - 20e-12}]]
    set lines [head "pump mismatch detector" $netlist]
    lappend lines [bias::pump_fixture] {
Xpfd ref fb hold up upb dn dnb vdd 0 eislock_pfd
}
    lappend lines "Vout out 0 $middle" {*}[trim_sources $vdd]
    lappend lines \
        "Vrefclk refsource 0 pulse(0 $vdd $edge 20p 20p $high $period)" \
        "Rrefclk refsource ref 50" \
        "Vfbclk fbsource 0 pulse(0 $vdd $edge 20p 20p $high $period)" \
        "Rfbclk fbsource fb 50" \
        "Vhold hold 0 pwl(0 $vdd [format %g $release] $vdd [format %g [expr {$release + 20e-12}]] 0)" \
        ".option method=trap"
    return $lines
}

# The transient of a seed starts from the nominal operating point as its nodeset, which
# only sets the first Newton iterate.
proc mismatch::detector_deck {netlist middle stop operating_point} {
    if {![string match ".nodeset *" $operating_point]} {
        error "the detector deck needs the nominal operating point as a .nodeset line"
    }
    set lines [detector_circuit $netlist $middle]
    lappend lines $operating_point ".control" \
        "tran 0.5p [format %g $stop] 0 1p" \
        "wrdata pulses.txt v(up)-v(upb) v(dn)-v(dnb) i(Vout)" \
        "echo RUN COMPLETE" ".endc" ".end"
    return [join $lines \n]
}

# OPERATING POINT
# From zero, ngspice reaches this deck's operating point only by gmin stepping, which
# fails on about one seed in a hundred at ss, 0.665 V and -40 C. Each seed therefore starts
# from the nominal operating point and converges from there without stepping.

# The nominal operating point of the currents deck at its first setting, by gmin stepping,
# as a .nodeset line.
proc mismatch::dc_operating_point {dir netlist middle} {
    return [ngspice::operating_point $dir dc_operating_point [dc_circuit $netlist $middle]]
}

# The nominal operating point of the detector deck as a .nodeset line.
proc mismatch::operating_point {dir netlist middle} {
    return [ngspice::operating_point $dir operating_point [detector_circuit $netlist $middle]]
}

# READERS

# Width of the pulse that starts at the first rising zero crossing after start.
proc mismatch::width {times values start} {
    set rise [lindex [measure::crossings $times $values 0 rise $start] 0]
    if {$rise eq ""} {
        error "no pulse after $start s"
    }
    set fall [lindex [measure::crossings $times $values 0 fall $rise] 0]
    if {$fall eq ""} {
        error "pulse at $rise s does not end"
    }
    return [list $rise [expr {$fall - $rise}]]
}

# RUNS

# Currents, levels and pulses of one seed under dir. Each part returns its own keys. The
# net output charge of the first pulse pair, until the steering nodes have recovered, is
# the charge of a steady cycle at zero phase error. The detector part starts from the
# nominal operating point, and so do the currents and levels where dc_start gives it.
proc mismatch::sample {dir seed parts middle {operating_point ""} {dc_start ""}} {
    variable edge
    set netlist [netlist $dir $seed]
    set result {}
    if {"currents" in $parts || "levels" in $parts} {
        set folder [ngspice::run $dir dc_seed$seed [dc_deck $netlist $middle $dc_start]]
        set values [ngspice::echoed [file join $folder dc_seed$seed.log] {iup iup15 idown low high}]
        set result [dict merge $result $values]
    }
    if {"detector" in $parts} {
        set stop [expr {$edge + 0.6e-9}]
        set folder [ngspice::run $dir detector_seed$seed [detector_deck $netlist $middle $stop $operating_point]]
        lassign [ngspice::columns [file join $folder pulses.txt] 3] times up dn current
        ngspice::reached $times $stop
        set start [expr {$edge - 0.1e-9}]
        lassign [width $times $up $start] up_rise up_width
        lassign [width $times $dn $start] dn_rise dn_width
        dict set result up_width $up_width
        dict set result dn_width $dn_width
        dict set result pulse_charge [measure::integral $times $current $start $stop]
    }
    return $result
}

# Net output charge a cycle of a seed in a full transient of detector and pump at zero
# phase error, over the last cycles after one cycle of settling.
proc mismatch::charge {dir seed middle cycles operating_point} {
    variable edge
    variable period
    set netlist [netlist $dir $seed]
    set stop [expr {$edge + ($cycles + 0.5) * $period}]
    set folder [ngspice::run $dir transient_seed$seed [detector_deck $netlist $middle $stop $operating_point]]
    lassign [ngspice::columns [file join $folder pulses.txt] 3] times up dn current
    ngspice::reached $times $stop
    set start [expr {$stop - $cycles * $period}]
    return [expr {[measure::integral $times $current $start $stop] / $cycles}]
}

# Figures of seeds 1..count against a nominal run of the same decks.
proc mismatch::run {dir count {parts {currents detector levels}}} {
    variable parts_known
    if {![string is integer -strict $count] || $count < 1} {
        error "count must be a positive integer, not '$count'"
    }
    if {[llength $parts] == 0} {
        error "no parts to run"
    }
    foreach part $parts {
        if {$part ni $parts_known} {
            error "unknown part '$part', expected a subset of $parts_known"
        }
    }
    file mkdir $dir
    set middle [lindex [bias::levels $dir] 1]
    set dc_start [dc_operating_point $dir [netlist $dir 0] $middle]
    set nominal [sample $dir 0 {currents levels} $middle "" $dc_start]
    set operating_point ""
    if {"detector" in $parts} {
        set operating_point [operating_point $dir [netlist $dir 0] $middle]
    }
    set icp_nominal [expr {([dict get $nominal iup] + [dict get $nominal idown]) / 2.0}]
    set span_nominal [expr {[dict get $nominal high] - [dict get $nominal low]}]

    set result {}
    foreach key [figures $parts] {
        dict set result $key {}
    }
    for {set seed 1} {$seed <= $count} {incr seed} {
        set values [sample $dir $seed $parts $middle $operating_point $dc_start]
        dict for {key value} [derive $values $icp_nominal $span_nominal] {
            dict lappend result $key $value
        }
    }
    return $result
}

# The short run's offset, the pulse estimate and the full transient for seeds 0..count,
# at the middle level. Returns one {seed offset estimate full} list a seed, in ps with
# the loop's sign.
proc mismatch::compare {dir count} {
    file mkdir $dir
    set middle [lindex [bias::levels $dir] 1]
    set operating_point [operating_point $dir [netlist $dir 0] $middle]
    set dc_start [dc_operating_point $dir [netlist $dir 0] $middle]
    set rows {}
    for {set seed 0} {$seed <= $count} {incr seed} {
        set values [sample $dir $seed {currents detector} $middle $operating_point $dc_start]
        set icp [expr {([dict get $values iup] + [dict get $values idown]) / 2.0}]
        set offset [dict get [derive $values $icp 1.0] offset_ps]
        set full [expr {-[charge $dir $seed $middle 2 $operating_point] / $icp * 1e12}]
        lappend rows [list $seed $offset [estimate $values] $full]
    }
    return $rows
}

# The keys that a set of parts yields.
proc mismatch::figures {parts} {
    set keys {}
    if {"currents" in $parts} {
        lappend keys current_pct icp_error step_pct
        if {"detector" in $parts} {
            lappend keys offset_ps
        }
        if {"levels" in $parts} {
            lappend keys gain_error
        }
    }
    if {"levels" in $parts} {
        lappend keys span_error
    }
    return $keys
}

# Offset of a seed from its currents and pulse widths alone, Iup Tup - Idown Tdown over
# Icp, which leaves out the switching charge.
proc mismatch::estimate {values} {
    set up [dict get $values iup]
    set down [dict get $values idown]
    set charge [expr {$up * [dict get $values up_width] - $down * [dict get $values dn_width]}]
    return [expr {-$charge / (($up + $down) / 2.0) * 1e12}]
}

# Figures of one seed from its raw values. The loop cancels the net charge of a cycle at
# zero phase error with a phase error of that charge over Icp, of the opposite sign.
proc mismatch::derive {values icp_nominal span_nominal} {
    set result {}
    if {[dict exists $values iup]} {
        set up [dict get $values iup]
        set down [dict get $values idown]
        if {$up <= 0 || $down <= 0} {
            error "pump currents must both be positive, got $up and $down"
        }
        set icp [expr {($up + $down) / 2.0}]
        dict set result current_pct [expr {100.0 * ($up - $down) / $icp}]
        dict set result icp_error [expr {$icp / $icp_nominal - 1.0}]
        if {[dict exists $values iup15]} {
            dict set result step_pct [expr {100.0 * ($up - [dict get $values iup15]) / $up}]
        }
        if {[dict exists $values pulse_charge]} {
            dict set result offset_ps [expr {-[dict get $values pulse_charge] / $icp * 1e12}]
        }
    }
    if {[dict exists $values high]} {
        set span [expr {[dict get $values high] - [dict get $values low]}]
        set span_error [expr {$span / $span_nominal - 1.0}]
        dict set result span_error $span_error
        if {[dict exists $result icp_error]} {
            dict set result gain_error [expr {(1.0 + [dict get $result icp_error]) / (1.0 + $span_error) - 1.0}]
        }
    }
    return $result
}
