package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib phasenoise cell.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc read_case {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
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

cleanupTests
