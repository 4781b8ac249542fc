package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib phasenoise.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tests phasenoise]
file delete -force $scratch
file mkdir $scratch

proc read_case {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set ring_nodes {ring1 ring2 ring3 ring_feed}

# CELL TEXT

test elements-known {the cell's ports and elements are read, a continuation line joined} -body {
    lassign [phasenoise::elements [read_case phasenoise_cell.spice] eislock_vco] ports elements
    list $ports [llength $elements] [lindex $elements 3]
} -result {{vctrl band0 vco vdd vss} 14 {Npout {ring_feed mirror_gate vdd vdd} {pmos_lvt nfin=64}}}

test elements-unknown {an element the reader does not know fails} -body {
    phasenoise::elements [read_case phasenoise_unknown.spice] eislock_vco
} -returnCodes error -match glob -result {*an element this reader does not know}

test elements-cut {a device line cut short fails} -body {
    phasenoise::elements [read_case phasenoise_cut.spice] eislock_vco
} -returnCodes error -match glob -result {*cut short*}

test elements-missing {a netlist without the cell fails} -body {
    phasenoise::elements [read_case phasenoise_cell.spice] eislock_nocell
} -returnCodes error -result {no subcircuit eislock_nocell in the netlist}

test part-feed {the feed is traced from vctrl and stops at ring_feed} -body {
    lassign [phasenoise::elements [read_case phasenoise_cell.spice] eislock_vco] ports elements
    lmap element [phasenoise::part $ports $elements feed] {lindex $element 0}
} -result {Nvin Rdegen Npref Npout}

test part-feed-bands {a band-driven branch joins the feed, but the band pin ends it before the bank} -body {
    lassign [phasenoise::elements [read_case phasenoise_banded.spice] eislock_vco] ports elements
    lmap element [phasenoise::part $ports $elements feed] {lindex $element 0}
} -result {Nin Npout Rbranch Nbranch Ninvp Ninvn}

test part-ring {the ring part holds everything the feed does not} -body {
    lassign [phasenoise::elements [read_case phasenoise_cell.spice] eislock_vco] ports elements
    list [llength [phasenoise::part $ports $elements ring]] [llength [phasenoise::part $ports $elements all]]
} -result {10 14}

test subcircuit-port {an extra port that the part does not hold fails} -body {
    lassign [phasenoise::elements [read_case phasenoise_cell.spice] eislock_vco] ports elements
    phasenoise::subcircuit $ports [phasenoise::part $ports $elements feed] feed_only {ring1}
} -returnCodes error -match glob -result {node ring1 is not in*}

test branches-known {ring nodes get own branches and each pmos a branch from ring_feed} -body {
    lassign [phasenoise::elements [read_case phasenoise_cell.spice] eislock_vco] ports elements
    phasenoise::branches [phasenoise::part $ports $elements ring] $ring_nodes
} -result {{ring1 ring1 {}} {ring2 ring2 {}} {ring3 ring3 {}} {ring_feed>ring1 ring1 ring_feed} {ring_feed>ring2 ring2 ring_feed} {ring_feed>ring3 ring3 ring_feed}}

test branches-wiring {a pmos drain goes to its branch, its source and the wire held directly} -body {
    lassign [phasenoise::elements [read_case phasenoise_cell.spice] eislock_vco] ports elements
    lassign [phasenoise::branch_subcircuit $ports [phasenoise::part $ports $elements ring] $ring_nodes held] text
    set lines [split $text \n]
    list [lindex $lines 0] [lsearch -inline $lines Nringp1*] [lsearch -inline $lines Nringn1*] \
        [lsearch -inline $lines Cw_ring_feed*]
} -result {{.subckt held vctrl band0 vco vdd vss ring1 ring2 ring3 ring1_from_ring_feed ring2_from_ring_feed ring3_from_ring_feed direct_ring1 direct_ring2 direct_ring3 direct_ring_feed} {Nringp1 ring2_from_ring_feed ring1 direct_ring_feed vdd pmos_lvt nfin=24} {Nringn1 ring2 ring1 vss vss nmos_lvt nfin=24} {Cw_ring_feed direct_ring_feed vss {cwire}}}

# WAVEFORMS

test sample-known {a value between two points is interpolated} -body {
    phasenoise::sample {0 1e-12 2e-12 3e-12} {0 0.2 0.6 0.6} 1.5e-12
} -result 0.4

test sample-outside {a time outside the waveform fails} -body {
    phasenoise::sample {0 1e-12} {0 1} 2e-12
} -returnCodes error -match glob -result {*outside the waveform}

test period-parity {alternate cycles of 99 and 101 ps average to 100 ps} -body {
    near [phasenoise::period {0 99e-12 200e-12 299e-12 400e-12 499e-12}] 100e-12 1e-18
} -result 1

test period-short {two crossings give no period} -body {
    phasenoise::period {0 1e-10}
} -returnCodes error -match glob -result {*at least three*}

test phases-known {each kick is placed after the last reference before it} -body {
    lmap tau [phasenoise::phases {150e-12 260e-12} {100e-12 200e-12 300e-12} 100e-12] {format %.1f [expr {$tau * 1e12}]}
} -result {50.0 60.0}

test phases-early {a kick ahead of every reference fails} -body {
    phasenoise::phases {50e-12} {100e-12 200e-12} 100e-12
} -returnCodes error -match glob -result {no reference crossing*}

# PHASE SHIFTS

test shifts-ahead {a copy crossing 1 ps early over a 100 ps cycle is 0.0628 rad ahead} -body {
    set shifts [phasenoise::shifts {0 100e-12 200e-12} {-1e-12 99e-12 199e-12} 100e-12]
    lmap s $shifts {format %.4f $s}
} -result {0.0628 0.0628 0.0628}

test shifts-behind {a copy crossing 2 ps late is behind by twice as much} -body {
    set shifts [phasenoise::shifts {0 100e-12} {2e-12 102e-12} 100e-12]
    format %.4f [lindex $shifts 0]
} -result -0.1257

test shifts-slipped {copies more than a quarter cycle apart fail} -body {
    phasenoise::shifts {0 100e-12} {0 130e-12} 100e-12
} -returnCodes error -match glob -result {*quarter cycle*}

test shifts-count {copies with crossing counts two apart fail} -body {
    phasenoise::shifts {0 100e-12 200e-12} {0} 100e-12
} -returnCodes error -match glob -result {copies have 3 and 1 crossings}

set edges {}
for {set n 0} {$n < 9} {incr n} {
    lappend edges [expr {$n * 100e-12}]
}
set steps {0 0 0 0.5 0.9 1.0 1.2 1.45 1.5}

test lasting-known {the shift at the last crossing before the next kick is kept} -body {
    phasenoise::lasting $edges $steps {230e-12 530e-12} 100e-12 1.8 2e-12 860e-12
} -result {0 {1.0 0.9} {1.5 1.45}}

test lasting-delay {a crossing too soon after its kick fails} -body {
    phasenoise::lasting $edges $steps {230e-12 530e-12} 100e-12 3.0 2e-12 860e-12
} -returnCodes error -match glob -result {*no crossing 3.0 cycles after it}

test lasting-crowded {kicks with one crossing between them fail} -body {
    phasenoise::lasting $edges $steps {230e-12 330e-12} 100e-12 0.5 2e-12 860e-12
} -returnCodes error -match glob -result {fewer than two crossings*}

test responses-known {shifts per coulomb, the doubled kick and the settling} -body {
    lassign [phasenoise::responses {0 {1.0 0.9} {1.5 1.45} {2.5 2.5}} {10e-12 60e-12 10e-12} {1e-15 1e-15 2e-15} 2] \
        points peak doubled phases settling
    list [lmap p $points {format %.3g [lindex $p 1]}] [format %.3g $peak] [format %.3g [lindex $doubled 0]] [format %.3f $settling]
} -result {{1e+15 5e+14} 1e+15 5e+14 0.100}

test responses-settling-order {the worst settling is found in either kick} -body {
    set first [lindex [phasenoise::responses {0 {1.0 0.7} {1.5 1.45}} {10e-12 60e-12} {1e-15 1e-15} 2] 4]
    set second [lindex [phasenoise::responses {0 {1.0 0.95} {1.5 1.2}} {10e-12 60e-12} {1e-15 1e-15} 2] 4]
    list [format %.2f $first] [format %.2f $second]
} -result {0.30 0.30}

test responses-none {kicks that move no phase fail} -body {
    phasenoise::responses {0 {0 0} {0 0}} {10e-12 60e-12} {1e-15 1e-15} 2
} -returnCodes error -result {the kicks moved no phase}

test periodic-wrap {interpolation wraps around the cycle} -body {
    set points {{10 1.0} {50 5.0} {90 -3.0}}
    lmap tau {30 95 5 105} {format %.2f [phasenoise::periodic $points 100 $tau]}
} -result {3.00 -2.00 0.00 0.00}

test moments-known {mean and rms of 0.2 + cos over a cycle, in any order} -body {
    set points {}
    for {set k 31} {$k >= 0} {incr k -1} {
        set tau [expr {$k * 100e-12 / 32}]
        lappend points [list $tau [expr {0.2 + cos(2 * acos(-1) * $k / 32.0)}]]
    }
    lassign [phasenoise::cycle_moments $points 100e-12] mean rms
    list [format %.4f $mean] [format %.4f $rms]
} -result {0.2000 0.7348}

test moments-span {points over more than a cycle fail} -body {
    phasenoise::cycle_moments {{0 1} {120e-12 1}} 100e-12
} -returnCodes error -match glob -result {*more than one cycle}

# NOISE

set frequencies {}
for {set k 0} {$k <= 70} {incr k} {
    lappend frequencies [expr {1e3 * 10 ** ($k / 10.0)}]
}

test fit-known {white and flicker are recovered from their sum} -body {
    set densities [lmap f $frequencies {expr {2e-21 + 3e-15 / $f}}]
    lassign [phasenoise::fit $frequencies $densities 1e3 1e10] white flicker
    list [near $white 2e-21 2e-27] [near $flicker 3e-15 3e-21] [format %.0f [expr {$flicker / $white}]]
} -result {1 1 1500000}

test fit-range {points outside the range are left out} -body {
    set densities [lmap f $frequencies {expr {$f > 1.01e9 ? 1e-18 : 2e-21 + 3e-15 / $f}}]
    lassign [phasenoise::fit $frequencies $densities 1e3 1e9] white flicker
    list [near $white 2e-21 2e-27] [near $flicker 3e-15 3e-21]
} -result {1 1}

test fit-rising {a density that rises with frequency gets no negative flicker} -body {
    set densities [lmap f $frequencies {expr {1e-21 * (1 + ($f / 1e9) ** 2)}}]
    lassign [phasenoise::fit $frequencies $densities 1e3 1e10] white flicker
    list [expr {$white > 1e-21}] $flicker
} -result {1 0.0}

test fit-flicker {a pure flicker density gets no negative white} -body {
    set densities [lmap f $frequencies {expr {4e-15 / $f}}]
    lassign [phasenoise::fit $frequencies $densities 1e3 1e10] white flicker
    list [expr {$white >= 0}] [near $flicker 4e-15 4e-21]
} -result {1 1}

test fit-few {fewer than three points fail} -body {
    phasenoise::fit {1e3 1e4} {1e-20 1e-21} 1e3 1e10
} -returnCodes error -match glob -result {fewer than three*}

test fit-zero {a zero density fails} -body {
    phasenoise::fit {1e3 1e4 1e5} {1e-20 0 1e-21} 1e3 1e10
} -returnCodes error -match glob -result {density 0 at*}

test departure-known {a point at twice the fit departs by its own size} -body {
    set densities {2e-21 2e-21 4e-21}
    list [phasenoise::departure {1e3 1e4 1e5} $densities $densities 2e-21 0 1e3 1e10] \
        [phasenoise::departure {1e3 1e4 1e5} $densities {8e-21 8e-21 8e-21} 2e-21 0 1e3 1e10]
} -result {0.5 0.25}

test spectrum-known {a density table is read as frequencies and densities} -body {
    phasenoise::spectrum [file join $cases phasenoise_spectrum.txt]
} -result {{1.00000000e+03 1.00000000e+04 1.00000000e+05} {2.00000000e-10 7.00000000e-11 3.00000000e-11}}

test spectrum-garbled {a table with a value that is not a number fails} -body {
    phasenoise::spectrum [file join $cases phasenoise_spectrum_garbled.txt]
} -returnCodes error -match glob -result {density is not a finite number*}

test spectrum-missing {a missing table fails} -body {
    phasenoise::spectrum [file join $cases no_such_spectrum.txt]
} -returnCodes error -match glob -result {no waveform file*}

test noise-resistor {a held node senses 4kT/R from a 1 kOhm resistor at 27 C} -setup {
    set saved $phasenoise::nodes
    set phasenoise::nodes {a}
} -body {
    set head {{resistor noise} {.option sparse} {Vhold_a hold_a 0 dc 0 ac 1} {Vsense hold_a a 0}
        {Hsense sense 0 Vsense 1} {R1 a 0 1k}}
    lassign [phasenoise::noise_runs $scratch resistor $head {{r sense Vhold_a}} {{a 0.1}}] frequencies spectra
    lassign [phasenoise::fit $frequencies [lindex [dict get $spectra r] 0] 1e3 1e10] white flicker
    list [near $white 1.6576e-23 0.02e-23] [expr {$flicker < $white * 1e3}] [llength $frequencies]
} -cleanup {
    set phasenoise::nodes $saved
} -result {1 1 71}

# FREE-RUNNING ESTIMATE

proc flat {value} {
    set points {}
    for {set k 0} {$k < 8} {incr k} {
        lappend points [list [expr {$k * 100e-12 / 8}] $value]
    }
    return $points
}

test free-white {a constant ISF of 1e12 rad/C on 1e-21 A^2/Hz gives -108.97 dBc/Hz at 1 MHz} -body {
    set isf [dict create period_s 100e-12 isf [dict create ring1 [flat 1e12]]]
    set sources [dict create ring1 [lmap p [flat 0] {list [lindex $p 0] 1e-21 0.0}] flicker_corner_hz 0]
    set estimate [phasenoise::free_running $isf $sources 1e6]
    list [format %.2f [dict get $estimate white_dbc]] [dict get $estimate corner_hz]
} -result {-108.97 0.0}

test free-flicker {flicker of 1e-15 A^2 on the same ISF meets the white part at 1 MHz} -body {
    set isf [dict create period_s 100e-12 isf [dict create ring1 [flat 1e12]]]
    set sources [dict create ring1 [lmap p [flat 0] {list [lindex $p 0] 1e-21 1e-15}] flicker_corner_hz 1e6]
    set estimate [phasenoise::free_running $isf $sources 1e6]
    list [format %.3g [dict get $estimate corner_hz]] [format %.2f [dict get $estimate total_dbc]]
} -result {1e+06 -105.96}

test free-sign {an ISF with no mean takes up no flicker} -body {
    set points {}
    for {set k 0} {$k < 8} {incr k} {
        lappend points [list [expr {$k * 100e-12 / 8}] [expr {$k % 2 ? 1e12 : -1e12}]]
    }
    set isf [dict create period_s 100e-12 isf [dict create ring1 $points]]
    set sources [dict create ring1 [lmap p $points {list [lindex $p 0] 1e-21 1e-15}] flicker_corner_hz 1e6]
    set estimate [phasenoise::free_running $isf $sources 1e6]
    list [format %.2f [dict get $estimate white_dbc]] [expr {[dict get $estimate corner_hz] < 1e-6}]
} -result {-108.97 1}

test free-branches {two equal branches add 3 dB} -body {
    set isf [dict create period_s 100e-12 isf [dict create ring1 [flat 1e12] ring2 [flat 1e12]]]
    set list [lmap p [flat 0] {list [lindex $p 0] 1e-21 0.0}]
    set estimate [phasenoise::free_running $isf [dict create ring1 $list ring2 $list flicker_corner_hz 0] 1e6]
    format %.2f [dict get $estimate white_dbc]
} -result -105.96

test free-missing {a source without an ISF fails} -body {
    set isf [dict create period_s 100e-12 isf [dict create ring1 [flat 1e12]]]
    phasenoise::free_running $isf [dict create ring9 {{0 1e-21 0}} flicker_corner_hz 0] 1e6
} -returnCodes error -match glob -result {no ISF for the branch ring9}

cleanupTests
