package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib mismatch.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc text_of {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc deviation {values} {
    return [expr {[mismatch::three_sigma $values] / 3.0}]
}

# SAMPLES

test normals-sigma {4000 normals of seed 1 have mean 0 and sigma 1 within 5 percent} -body {
    set values [mismatch::normals 1 4000]
    list [expr {abs([measure::mean $values]) < 0.05}] [expr {abs([deviation $values] - 1.0) < 0.05}]
} -result {1 1}

test normals-repeat {a seed repeats its values and another seed does not} -body {
    list [expr {[mismatch::normals 3 5] eq [mismatch::normals 3 5]}] \
        [expr {[mismatch::normals 3 5] eq [mismatch::normals 4 5]}]
} -result {1 0}

test normals-seed {a seed that is not a positive integer fails} -body {
    mismatch::normals 0 5
} -returnCodes error -match glob -result {*positive integer*}

test sigma-fins {sigma is 20 mV over the root of the fin count} -body {
    list [format %.4f [mismatch::sigma 4]] [format %.4f [mismatch::sigma 16]]
} -result {0.0100 0.0050}

test three-sigma-known {three sample deviations of a known set, in both orders} -body {
    list [format %.4f [mismatch::three_sigma {1 2 3 4 5}]] [format %.4f [mismatch::three_sigma {5 4 3 2 1}]]
} -result {4.7434 4.7434}

test three-sigma-short {fewer than three values fail} -body {
    mismatch::three_sigma {1 2}
} -returnCodes error -match glob -result {*at least three*}

test three-sigma-garbled {a value that is not a number fails} -body {
    mismatch::three_sigma {1 2 x}
} -returnCodes error -match glob -result {*not a finite number*}

# NETLIST REWRITE

test rewrite-known {every device of the named cells gets its value and other lines stay} -body {
    set text [text_of [file join $cases mismatch_known.spice]]
    lassign [mismatch::rewrite $text {eislock_cp eislock_pfd} {1 -2 0.5 9}] rewritten used
    set old [split $text \n]
    set new [split $rewritten \n]
    set changed {}
    foreach a $old b $new {
        if {$a ne $b} {
            lappend changed [lindex $b 0] [regexp -inline {delvtrand=\S+} $b]
        }
    }
    list $used [llength $old] [llength $new] $changed
} -result {3 16 16 {Nfirst delvtrand=1.000000e-02 Nsecond delvtrand=-1.000000e-02 Nthird delvtrand=1.000000e-02}}

test rewrite-sigma {a seed's values on 4-fin devices have sigma 10 mV within 10 percent} -body {
    set lines [list ".subckt eislock_cp a vss"]
    for {set k 0} {$k < 400} {incr k} {
        lappend lines "N$k a a vss vss nmos_lvt nfin=4"
    }
    lappend lines .ends
    set text [join $lines \n]
    set draws [mismatch::normals 1 [mismatch::devices $text eislock_cp]]
    lassign [mismatch::rewrite $text eislock_cp $draws] rewritten
    set values [regexp -all -inline {delvtrand=(\S+)} $rewritten]
    set values [lmap {whole value} $values {set value}]
    list [llength $values] [expr {abs([deviation $values] / 0.010 - 1.0) < 0.1}]
} -result {400 1}

test rewrite-devices {devices are counted in the named cells only} -body {
    mismatch::devices [text_of [file join $cases mismatch_known.spice]] {eislock_cp eislock_pfd}
} -result 3

test rewrite-nofin {a device line with no nfin fails} -body {
    mismatch::rewrite [text_of [file join $cases mismatch_nofin.spice]] eislock_cp {1 1}
} -returnCodes error -match glob -result {*no nfin*Nsecond*}

test rewrite-garbled {a garbled fin count fails} -body {
    mismatch::rewrite [text_of [file join $cases mismatch_garbled.spice]] eislock_cp {1}
} -returnCodes error -match glob -result {*garbled nfin*}

test rewrite-missing-cell {a cell missing from the netlist fails} -body {
    mismatch::rewrite [text_of [file join $cases mismatch_known.spice]] {eislock_cp eislock_bias} {1 1 1}
} -returnCodes error -match glob -result {*no subcircuit eislock_bias*}

test rewrite-short {too few values for the devices fail} -body {
    mismatch::rewrite [text_of [file join $cases mismatch_known.spice]] {eislock_cp eislock_pfd} {1 1}
} -returnCodes error -match glob -result {*too few*}

test rewrite-twice {a netlist that already carries delvtrand fails} -body {
    set text [text_of [file join $cases mismatch_known.spice]]
    lassign [mismatch::rewrite $text eislock_cp {1 1}] once
    mismatch::rewrite $once eislock_cp {1 1}
} -returnCodes error -match glob -result {*already has delvtrand*}

# FIGURES

test derive-known {figures of a seed with known currents, charge and levels} -body {
    set values {iup 31e-6 iup15 30e-6 idown 29e-6 pulse_charge 0.138e-15 low 0.25 high 0.45}
    set result [mismatch::derive $values 25e-6 0.25]
    lmap key {current_pct icp_error step_pct offset_ps span_error gain_error} {format %.4f [dict get $result $key]}
} -result {6.6667 0.2000 3.2258 -4.6000 -0.2000 0.5000}

test derive-swapped {swapping up and down turns the signs of mismatch and offset} -body {
    set values {iup 29e-6 idown 31e-6 pulse_charge -0.138e-15}
    set result [mismatch::derive $values 25e-6 0.25]
    lmap key {current_pct offset_ps} {format %.4f [dict get $result $key]}
} -result {-6.6667 4.6000}

test estimate-known {the pulse estimate of known currents and widths, in both orders} -body {
    list [format %.4f [mismatch::estimate {iup 31e-6 idown 29e-6 up_width 40e-12 dn_width 38e-12}]] \
        [format %.4f [mismatch::estimate {iup 29e-6 idown 31e-6 up_width 38e-12 dn_width 40e-12}]]
} -result {-4.6000 4.6000}

test derive-negative {a current of the wrong sign fails} -body {
    mismatch::derive {iup 31e-6 idown -29e-6} 25e-6 0.25
} -returnCodes error -match glob -result {*both be positive*}

test figures-parts {each set of parts yields its own keys} -body {
    list [mismatch::figures {currents}] [mismatch::figures {levels}] [mismatch::figures {currents detector levels}]
} -result {{current_pct icp_error step_pct} span_error {current_pct icp_error step_pct offset_ps gain_error span_error}}

test width-known {a pulse from 1 ns to 1.04 ns is 40 ps wide} -body {
    set times {0 0.99e-9 1.01e-9 1.03e-9 1.05e-9 2e-9}
    set values {-0.7 -0.7 0.7 0.7 -0.7 -0.7}
    lassign [mismatch::width $times $values 0.5e-9] rise width
    list [format %.3g $rise] [format %.3g $width]
} -result {1e-09 4e-11}

test width-open {a pulse that does not end fails} -body {
    mismatch::width {0 1e-9 2e-9} {-0.7 0.7 0.7} 0
} -returnCodes error -match glob -result {*does not end*}

test run-parts {an unknown part fails before any run} -body {
    mismatch::run [file join [file dirname $cases] .. build tests mismatch] 2 {currents noise}
} -returnCodes error -match glob -result {*unknown part 'noise'*}

test run-count {a count that is not a positive integer fails} -body {
    mismatch::run [file join [file dirname $cases] .. build tests mismatch] 0
} -returnCodes error -match glob -result {*positive integer*}

test netlist-missing {a netlist that cannot be read fails} -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) [file join $cases no_such.spice]
} -body {
    mismatch::netlist [file join [file dirname $cases] .. build tests mismatch] 1
} -cleanup {
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -returnCodes error -match glob -result {*cannot be read*}

# OPERATING POINT

test nodeset-known {node voltages become a nodeset, without branches or device-internal nodes} -body {
    ngspice::nodeset [file join $cases mismatch_op_known.log]
} -result {.nodeset v(dn)=1.753323000e-08 v(en)=6.650000000e-01 v(xbias.tap86)=5.719624000e-01}

test nodeset-nan {a voltage that is not a number fails} -body {
    ngspice::nodeset [file join $cases mismatch_op_nan.log]
} -returnCodes error -match glob -result {*xbias.tap86 is not a finite number*}

test nodeset-cut {a log whose block of voltages does not end fails} -body {
    ngspice::nodeset [file join $cases mismatch_op_cut.log]
} -returnCodes error -match glob -result {*no block of node voltages*}

test detector-deck-start {the detector deck starts from the nodeset it is given, and fails without one} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) [file join $cases mismatch_known.spice]
    set ::env(SIGNOFF_VDD) 0.7
} -body {
    set deck [split [mismatch::detector_deck cells.spice 0.35 1.2e-9 {.nodeset v(dn)=0 v(en)=0.7}] \n]
    set at [lsearch -exact $deck .control]
    list [lindex $deck [expr {$at - 1}]] [catch {mismatch::detector_deck cells.spice 0.35 1.2e-9 ""} message] $message
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_VDD)
    array set ::env $saved
} -result {{.nodeset v(dn)=0 v(en)=0.7} 1 {the detector deck needs the nominal operating point as a .nodeset line}}

test dc-deck-start {the currents deck takes plain Newton from a nodeset, gmin stepping without one, and fails on another line} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) [file join $cases mismatch_known.spice]
    set ::env(SIGNOFF_VDD) 0.7
} -body {
    set started [split [mismatch::dc_deck cells.spice 0.35 {.nodeset v(dn)=0 v(en)=0.7}] \n]
    set at [lsearch -exact $started .control]
    set plain [split [mismatch::dc_deck cells.spice 0.35] \n]
    list [lindex $started [expr {$at - 1}]] [llength [lsearch -all $started ".option noopiter"]] \
        [llength [lsearch -all $plain ".option noopiter"]] [llength [lsearch -all -glob $plain ".nodeset*"]] \
        [catch {mismatch::dc_deck cells.spice 0.35 {.ic v(dn)=0}} message] $message
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_VDD)
    array set ::env $saved
} -result {{.nodeset v(dn)=0 v(en)=0.7} 0 1 0 1 {the start of the currents deck must be a .nodeset line}}

cleanupTests
