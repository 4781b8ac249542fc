package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib noisesources.tcl]

set cases [file join [file dirname [info script]] cases]

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1) <= $tolerance}]
}

# White plus flicker from 100 Hz to 100 GHz, ten points a decade, as the pump sweep.
proc spectrum {white flicker} {
    set points {}
    for {set k 0} {$k <= 90} {incr k} {
        set f [expr {100 * 10 ** ($k / 10.0)}]
        lappend points [list $f [expr {$white + $flicker / $f}]]
    }
    return $points
}

# A spectrum written as ngspice writes it, square roots of the density.
proc write_spectrum {path points} {
    set out [open $path w]
    puts $out " frequency           onoise_spectrum    "
    foreach point $points {
        lassign $point f s
        puts $out [format " %.12e  %.12e " $f [expr {sqrt($s)}]]
    }
    close $out
}

# A pump run folder with four spectra and the echoed steering nodes.
proc pump_folder {name {leave ""}} {
    set folder [makeDirectory $name]
    foreach state {idle both up down} white {1e-28 2e-23 4e-22 4e-22} {
        if {$state ne $leave} {
            write_spectrum [file join $folder $state.txt] [spectrum $white 0]
        }
    }
    set out [open [file join $folder pump.log] w]
    foreach state {idle both} {
        puts $out "psteer_c_$state = 1.5e-15\npsteer_v_$state = 2e-3\nnsteer_c_$state = 1.25e-15\nnsteer_v_$state = 2.4e-3"
    }
    close $out
    return $folder
}

# Columns of a path file: time, then voltage and capacitance of each node. Each node is
# a list of {time voltage} corners, joined by straight lines on a 0.5 ps grid.
proc columns {stop nodes} {
    set times {}
    for {set k 0} {$k * 0.5e-12 <= $stop} {incr k} {
        lappend times [expr {$k * 0.5e-12}]
    }
    set result [list $times]
    foreach node $nodes {
        lassign $node corners capacitance
        set values [lmap t $times {
            set value [lindex $corners end 1]
            foreach p [lrange $corners 0 end-1] q [lrange $corners 1 end] {
                lassign $p t0 v0
                lassign $q t1 v1
                if {$t <= $t0} {
                    set value $v0
                    break
                }
                if {$t <= $t1} {
                    set value [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                    break
                }
            }
            set value
        }]
        lappend result $values [lrepeat [llength $times] $capacitance]
    }
    return $result
}

# SPECTRA

test spectrum-known {a written spectrum is read back squared} -body {
    lmap point [noisesources::read_spectrum [file join $cases noisesources_spectrum.txt]] {
        format "%g %.3e" {*}$point
    }
} -result {{100 9.000e-22} {1000 4.000e-22} {10000 1.000e-22}}

test spectrum-missing {a missing spectrum fails} -body {
    noisesources::read_spectrum [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test spectrum-garbled {a garbled density fails} -body {
    noisesources::read_spectrum [file join $cases noisesources_spectrum_garbled.txt]
} -returnCodes error -match glob -result {*not a finite number*}

test spectrum-header {a spectrum of another vector fails} -body {
    noisesources::read_spectrum [file join $cases noisesources_spectrum_header.txt]
} -returnCodes error -match glob -result {*not 'frequency onoise_spectrum'*}

test spectrum-repeat {a frequency given twice fails} -body {
    noisesources::read_spectrum [file join $cases noisesources_spectrum_repeat.txt]
} -returnCodes error -match glob -result {*do not rise*}

test spectrum-short {a spectrum short of its sweep fails} -body {
    noisesources::read_spectrum [file join $cases noisesources_spectrum.txt] 91
} -returnCodes error -match glob -result {*holds 3 frequencies, not 91*}

test sweep-points {points of the pump and node sweeps} -body {
    list [noisesources::sweep_points {dec 10 100 100g}] [noisesources::sweep_points {dec 10 100 1t}] \
        [noisesources::sweep_points {dec 5 1k 1meg}]
} -result {91 101 16}

test density-log {density between two points follows a straight line on log scales} -body {
    format %.4e [noisesources::density {{100 1e-20} {1000 1e-22}} [expr {100 * sqrt(10)}]]
} -result {1.0000e-21}

test density-outside {a frequency beyond the spectrum fails} -body {
    noisesources::density {{100 1e-20} {1000 1e-22}} 2000
} -returnCodes error -match glob -result {*outside the spectrum*}

test fit-known {white and flicker parts come back from their own spectrum} -body {
    set parts [noisesources::fit [spectrum 2e-23 1e-19]]
    list [near [dict get $parts white] 2e-23 1e-6] [near [dict get $parts flicker] 1e-19 1e-6]
} -result {1 1}

test fit-flicker-doubled {twice the flicker gives twice the flicker part and the same white} -body {
    set parts [noisesources::fit [spectrum 2e-23 2e-19]]
    list [near [dict get $parts white] 2e-23 1e-6] [near [dict get $parts flicker] 2e-19 1e-6]
} -result {1 1}

test fit-white {a white spectrum has no flicker part} -body {
    set parts [noisesources::fit [spectrum 3e-24 0]]
    list [near [dict get $parts white] 3e-24 1e-9] [expr {[dict get $parts flicker] < 1e-30}]
} -result {1 1}

test fit-pole {a spectrum with a pole inside the fit range fails} -body {
    noisesources::fit [lmap point [spectrum 1e-23 0] {
        lassign $point f s
        list $f [expr {$s / (1 + ($f / 1e4) ** 2)}]
    }]
} -returnCodes error -match glob -result {*misses white plus flicker*}

test fit-range {a spectrum with fewer than three points in the fit range fails} -body {
    noisesources::fit {{1e7 1e-23} {1e8 1e-23} {1e9 1e-23}}
} -returnCodes error -match glob -result {*needs three points*}

test largest-rising {the largest density in a band at its top end} -body {
    format %.3e [noisesources::largest {{1e4 1e-30} {1e6 1e-29} {1e8 1e-27} {1e9 1e-26}} 1e5 2e8]
} -result {2.000e-27}

test largest-falling {the largest density in a band at its bottom end} -body {
    format %.3e [noisesources::largest {{1e4 1e-26} {1e6 1e-27} {1e8 1e-29} {1e9 1e-30}} 1e5 2e8]
} -result {3.162e-27}

# STEERING WINDOW

test steered-flat {wide white noise is weighted by the duty} -body {
    set parts [noisesources::steered [spectrum 1e-23 0] 0.01 4e8]
    list [near [dict get $parts white] 1e-25 1e-9] [expr {[dict get $parts flicker] < 1e-35}]
} -result {1 1}

test steered-double {twice the duty doubles the white part and quadruples the flicker} -body {
    set one [noisesources::steered [spectrum 1e-23 1e-19] 0.01 4e8]
    set two [noisesources::steered [spectrum 1e-23 1e-19] 0.02 4e8]
    list [format %.4f [expr {[dict get $two white] / [dict get $one white]}]] \
        [format %.4f [expr {[dict get $two flicker] / [dict get $one flicker]}]] \
        [near [dict get $one flicker] 1e-23 1e-6]
} -result {2.0000 4.0000 1}

test steered-narrow {noise that stops below the reference frequency is weighted by the duty squared} -body {
    set narrow [lmap point [spectrum 1e-23 0] {
        lassign $point f s
        list $f [expr {$f < 2.1e8 ? $s : 0.0}]
    }]
    near [dict get [noisesources::steered $narrow 0.01 4e8] white] 1e-27 1e-9
} -result 1

test steered-complement {the idle window weights wide white noise by the rest of the cycle} -body {
    set parts [noisesources::steered [spectrum 1e-23 1e-19] 0.01 4e8 1]
    list [near [dict get $parts white] 0.99e-23 1e-6] [near [dict get $parts flicker] [expr {0.99 ** 2 * 1e-19}] 1e-6]
} -result {1 1}

test window-weights {harmonics of a rectangular window} -body {
    set weights [noisesources::window 0.5 2]
    list [format %.4f [dict get $weights zero]] [lmap w [dict get $weights harmonics] {format %.4f $w}] \
        [dict get $weights total]
} -result {0.2500 {0.1013 0.0000} 0.5}

test window-duty {a duty outside 0 to 1 fails} -body {
    noisesources::window 1.2 10
} -returnCodes error -match glob -result {*between 0 and 1*}

# A node of 1 fF with 1 mV and one of 2 fF with 1 mV share one event: q = 3e-18 C,
# 2 fref q^2 = 2 * 4e8 * 9e-36.
test switching-known {charge of the steering nodes, added as correlated} -body {
    format %.3e [noisesources::switching {{{1e-15 1e-3} {2e-15 1e-3}}} 4e8]
} -result {7.200e-27}

test switching-two-events {two events a cycle add} -body {
    format %.3e [noisesources::switching {{{1e-15 1e-3}} {{2e-15 1e-3}}} 4e8]
} -result {4.000e-27}

test switching-negative {a negative node capacitance fails} -body {
    noisesources::switching {{{-1e-15 1e-3}}} 4e8
} -returnCodes error -match glob -result {*must not be negative*}

# PUMP FIGURES

# Flat spectra: both 2e-23, idle 1e-28. White = d 2e-23 + (1 - d)^2 1e-28 + switching,
# switching = 2 fref (1.5e-15 2e-3 + 1.25e-15 2.4e-3)^2 for each of two events,
# 2 4e8 2 (6e-18)^2.
test pump-known {pump figures from flat spectra and known steering nodes} -body {
    set figures [noisesources::read_pump [pump_folder pump_known] pump 0.012]
    set expected [expr {0.012 * 2e-23 + 0.988 ** 2 * 1e-28 + 2 * 4e8 * 2 * (6e-18) ** 2}]
    list [near [dict get $figures white_a2_per_hz] $expected 1e-6] \
        [near [dict get $figures switching_white_a2_per_hz] [expr {2 * 4e8 * 2 * (6e-18) ** 2}] 1e-6] \
        [near [dict get $figures common_white_a2_per_hz] 3.9e-22 1e-6] [dict get $figures duty]
} -result {1 1 1 0.012}

test pump-missing {a pump folder without one of its spectra fails} -body {
    noisesources::read_pump [pump_folder pump_missing down] pump 0.012
} -returnCodes error -match glob -result {*no waveform file*down.txt*}

test pump-log {a pump folder whose log lacks a steering node fails} -body {
    set folder [pump_folder pump_log]
    set out [open [file join $folder pump.log] w]
    puts $out "psteer_c_idle = 1.5e-15"
    close $out
    noisesources::read_pump $folder pump 0.012
} -returnCodes error -match glob -result {*gives no psteer_v_idle*}

test pump-deck-trim {a trim code outside 0 to 31 fails} -body {
    noisesources::pump_deck 32 0.35
} -returnCodes error -match glob -result {*trim code must be 0 to 31*}

# BIAS FIGURES

proc flat {value} {
    return [list [list 1e4 $value] [list 1e6 $value] [list 1e8 $value] [list 1e9 $value]]
}

test bias-low {the bias share is largest at the bottom of the band} -body {
    set figures [noisesources::bias_figures {{1e4 1e-16} {1e6 1e-17} {1e8 1e-18} {1e9 1e-18}} [flat 1e-15] [flat 1e-24]]
    list [dict get $figures white_v2_per_hz] [format %.3e [dict get $figures share]] [dict get $figures frequency_hz]
} -result {0.0 1.000e-08 1e6}

test bias-high {the bias share is largest at the top of the band} -body {
    set figures [noisesources::bias_figures {{1e4 1e-18} {1e6 1e-18} {1e8 1e-16} {1e9 1e-16}} [flat 1e-15] [flat 1e-24]]
    list [format %.3e [dict get $figures share]] [dict get $figures frequency_hz]
} -result {1.000e-07 1e8}

test bias-large {a bias path of 1% of the filter's own noise fails} -body {
    noisesources::bias_figures [flat 2e-10] [flat 1e-16] [flat 1e-24]
} -returnCodes error -match glob -result {*needs its own entry*}

# NODE CAPACITANCE

test capacitance-port {a port node sums the devices' own terms, less those between two terminals on it} -body {
    set circuits [noisesources::read_netlist [noisesources::read_file [file join $cases noisesources_netlist.spice]]]
    lindex [noisesources::capacitance $circuits out] 0
} -result {@n.x1.np[cdd] + @n.x1.nn[cdd] + @n.x1.nd[cdd] - @n.x1.nd[cdg] - @n.x1.nd[cgd] + @n.x1.nd[cgg] + @c.x1.cw[capacitance] + @cl[capacitance]}

test capacitance-internal {an internal node is named by its instance} -body {
    set circuits [noisesources::read_netlist [noisesources::read_file [file join $cases noisesources_netlist.spice]]]
    noisesources::capacitance $circuits x1.mid
} -result {{@n.x1.nn[css] + @n.x1.nfoot[cdd] + @c.x1.cm[capacitance]} {{@n.x1.nfoot[cdd]} {@n.x1.nn[css]}}}

test capacitance-unknown {a node that is not in the bench fails} -body {
    set circuits [noisesources::read_netlist [noisesources::read_file [file join $cases noisesources_netlist.spice]]]
    noisesources::capacitance $circuits x1.nowhere
} -returnCodes error -match glob -result {*no device or capacitor*}

test capacitance-nested {an instance inside a subcircuit fails} -body {
    set circuits [noisesources::read_netlist [noisesources::read_file [file join $cases noisesources_nested.spice]]]
    noisesources::capacitance $circuits out
} -returnCodes error -match glob -result {*one level is read*}

test capacitance-subcircuit {an instance of a missing subcircuit fails} -body {
    noisesources::capacitance [noisesources::read_netlist "X1 a b nokit_cell"] a
} -returnCodes error -match glob -result {*does not hold*}

test netlist-noends {a subcircuit without .ends fails} -body {
    noisesources::read_netlist [noisesources::read_file [file join $cases noisesources_noends.spice]]
} -returnCodes error -match glob -result {*has no .ends*}

test netlist-missing {a missing netlist fails} -body {
    noisesources::read_file [file join $cases no_such.spice]
} -returnCodes error -match glob -result {*cannot read*}

# EDGES

# kT at 300 K is 4.1419e-21 J; over 1 fF that is (2.0352 mV)^2, and at 1e11 V/s 20.352 fs.
test jitter-known {kT/C over the slew squared, worked by hand} -body {
    format %.4e [noisesources::edge_jitter 300 1e-15 1e11]
} -result {2.0352e-14}

test jitter-capacitance {four times the capacitance halves the jitter} -body {
    format %.4f [expr {[noisesources::edge_jitter 300 1e-15 1e11] / [noisesources::edge_jitter 300 4e-15 1e11]}]
} -result {2.0000}

test jitter-zero {a node of no capacitance fails} -body {
    noisesources::edge_jitter 300 0 1e11
} -returnCodes error -match glob -result {*positive*}

test slew-ramp {a ramp of 0.7 V in 10 ps slews at 7e10 V/s either way} -body {
    set c [columns 50e-12 {{{{0 0} {20e-12 0} {30e-12 0.7} {40e-12 0.7} {45e-12 0}} 1e-15}}]
    list [format %.4e [noisesources::slew [lindex $c 0] [lindex $c 1] 0.7 rise 25e-12]] \
        [format %.4e [noisesources::slew [lindex $c 0] [lindex $c 1] 0.7 fall 42.5e-12]]
} -result {7.0000e+10 1.4000e+11}

# One node falls at 20 ps and again at 50 ps, the other rises at 60 ps. Forward from
# 10 ps the first fall counts, back from the rise the second.
set edges_case [columns 80e-12 {
    {{{0 0.7} {15e-12 0.7} {25e-12 0} {30e-12 0} {40e-12 0.7} {45e-12 0.7} {55e-12 0}} 1e-15}
    {{{0 0} {57.5e-12 0} {62.5e-12 0.7}} 2e-15}
}]

test path-forward {edges forward from a start time, with their jitter} -body {
    set edges [noisesources::path_edges $edges_case {{a fall} {b rise}} 0.7 300 10e-12 0]
    lmap edge $edges {
        lassign $edge node edge t50 capacitance rate jitter
        format "%s %s %.1f %.3e %.4e" $node $edge [expr {$t50 * 1e12}] $rate $jitter
    }
} -result {{a fall 20.0 7.000e+10 2.9074e-14} {b rise 60.0 1.400e+11 1.0279e-14}}

test path-chain {edges back from the output, each the last before the one above it} -body {
    set edges [noisesources::path_edges [list [lindex $edges_case 0] {*}[lrange $edges_case 3 4] {*}[lrange $edges_case 1 2]] \
        {{b rise} {a fall}} 0.7 300 10e-12 1]
    lmap edge $edges {format "%s %.1f" [lindex $edge 0] [expr {[lindex $edge 2] * 1e12}]}
} -result {{b 60.0} {a 50.0}}

test path-jitter {jitter of a path is the root sum of squares} -body {
    format %.4e [noisesources::path_jitter {{a fall 0 0 0 3e-14} {b rise 0 0 0 4e-14}}]
} -result {5.0000e-14}

test path-missing-edge {a node without the edge asked for fails} -body {
    noisesources::path_edges $edges_case {{a rise} {b rise}} 0.7 300 60e-12 0
} -returnCodes error -match glob -result {*node a has no rise edge*}

test path-file-header {a path file with other columns fails} -body {
    noisesources::read_path [file join $cases noisesources_spectrum.txt] 1
} -returnCodes error -match glob -result {*not 'time node1 cap1'*}

test divider-stops {a divider run that met only one stop condition fails} -body {
    set folder [makeDirectory divider_stops]
    set out [open [file join $folder edges.txt] w]
    puts $out " time node1 cap1 node2 cap2 node3 cap3 node4 cap4"
    puts $out " 0 0 1e-15 0 1e-15 0 1e-15 0 1e-15"
    puts $out " 1e-9 0.7 1e-15 0 1e-15 0 1e-15 0 1e-15"
    close $out
    set out [open [file join $folder divider16.log] w]
    puts $out "1 : condition met: stop  when v(fb) < 0.07 when time > 5e-10"
    close $out
    noisesources::read_divider $folder divider16 0.7 300
} -returnCodes error -match glob -result {*did not fall and rise again*}

test divider-deck-n {a divide ratio the divider cannot give fails} -body {
    noisesources::divider_deck 9
} -returnCodes error -match glob -result {*N must be 10, 12, 14 or 16*}

cleanupTests
