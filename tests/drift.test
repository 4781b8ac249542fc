package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib drift.tcl]

set cases [file join [file dirname [info script]] cases]

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Sixteen falling counts with band 5 at first and band 6 at second.
proc counts_at {first second} {
    set counts {}
    for {set band 0} {$band < 16} {incr band} {
        lappend counts [expr {100.0 - 8 * $band}]
    }
    lset counts 5 $first
    lset counts 6 $second
    return $counts
}

# A straight tuning curve, 4 GHz at 0.25 V rising 10 GHz/V to 6 GHz at 0.45 V.
proc straight {} {
    set points {}
    foreach v {0.25 0.30 0.35 0.40 0.45} {
        lappend points [list $v [expr {4e9 + 10e9 * ($v - 0.25)}]]
    }
    return [model::fit_curve $points]
}

proc result {vlock {bandwidth 10e6} {phase_margin 60}} {
    return [dict create vlock $vlock bandwidth $bandwidth phase_margin $phase_margin]
}

# CONDITION HEADERS

test header-known {only the .temp line and the vdd parameter change} -body {
    drift::header_text [read_text [file join $cases drift_header.spice]] 0.665 -40
} -result "* tt\n.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm\n.option seed=1 \n.temp -40\n.param vdd=0.665\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n"

test header-no-temp {a header without a .temp line fails} -body {
    drift::header_text [read_text [file join $cases drift_header_notemp.spice]] 0.665 -40
} -returnCodes error -match glob -result {*0 .temp lines*}

test header-two-vdd {a header that sets vdd twice fails} -body {
    drift::header_text [read_text [file join $cases drift_header_twovdd.spice]] 0.735 125
} -returnCodes error -match glob -result {*vdd on 2 lines*}

test header-shared-line {a vdd line that sets another parameter too fails} -body {
    drift::header_text ".temp 25\n.param vdd=0.7 rscale=1.0\n" 0.735 125
} -returnCodes error -match glob -result {*sets more than vdd*}

test header-option-temp {a temperature set by an option fails} -body {
    drift::header_text ".temp 25\n.param vdd=0.7\n.options temp=25\n" 0.735 125
} -returnCodes error -match glob -result {*temperature in an option*}

test header-garbled {a garbled supply fails} -body {
    drift::header_text [read_text [file join $cases drift_header.spice]] 0.7x 25
} -returnCodes error -match glob -result {*not a finite number*}

test header-folder {a condition's header lands in its own folder} -setup {
    set dir [makeDirectory drift_conditions]
} -body {
    set folder [drift::condition_folder $dir [file join $cases drift_header.spice] 0.735 125]
    set text [read_text [file join $folder header.spice]]
    list [file tail $folder] [regexp -line {^\.temp 125$} $text] [regexp -line {^\.param vdd=0.735$} $text]
} -cleanup {
    removeDirectory drift_conditions
} -result {vdd_0.735_temp_125 1 1}

test header-missing {a missing header fails} -body {
    drift::condition_folder [temporaryDirectory] [file join $cases no_such.spice] 0.735 125
} -returnCodes error -match glob -result {*cannot be read*}

# BAND SEARCH

test counts-known {6.4 GHz at N = 16 counts 64, and 3.2 GHz counts 32} -body {
    set frequencies [lrepeat 16 3.2e9]
    lset frequencies 0 6.4e9
    lrange [drift::counts $frequencies 16 400e6] 0 1
} -result {64.0 32.0}

test counts-garbled {a garbled band frequency fails} -body {
    drift::counts [linsert [lrepeat 15 5e9] 3 abc] 16 400e6
} -returnCodes error -match glob -result {*not a finite number*}

test counts-short {fifteen band frequencies fail} -body {
    drift::counts [lrepeat 15 5e9] 16 400e6
} -returnCodes error -match glob -result {*sixteen band frequencies*}

test search-lower {a search that ends on band 5 counts band 6 next} -body {
    drift::search [counts_at 70 60]
} -result {5 6}

test search-upper {a search that ends on band 7 counts band 6 next} -body {
    set counts [counts_at 70 66]
    lset counts 7 60
    drift::search $counts
} -result {7 6}

test search-ends {all bands slow ends on bands 1 and 0, all fast on bands 15 and 14} -body {
    list [drift::search [lrepeat 16 10]] [drift::search [lrepeat 16 100]]
} -result {{1 0} {15 14}}

test pick-nearer {the nearer band is kept, whichever the search counted first} -body {
    set upper [counts_at 70 66]
    lset upper 7 60
    list [drift::candidates [counts_at 64.5 50]] [drift::candidates [counts_at 80 63]] \
        [drift::candidates $upper]
} -result {5 6 6}

test pick-tie-lower {within one count, both bands are judged, search ending on band 5} -body {
    list [drift::candidates [counts_at 64.6 63.8]] [drift::candidates [counts_at 65.5 63.5]] \
        [drift::candidates [counts_at 65.6 63.5]]
} -result {{5 6} {5 6} 6}

test pick-tie-upper {within one count, both bands are judged, search ending on band 7} -body {
    set counts [counts_at 80 64.5]
    lset counts 7 63.8
    set apart [counts_at 80 66]
    lset apart 7 63.2
    list [drift::candidates $counts] [drift::candidates $apart]
} -result {{6 7} 7}

test pick-lazy {a search on empty counts asks for the bands it reaches, one at a time, and ends as on full counts} -body {
    set full [counts_at 70 60]
    set known [lrepeat 16 ""]
    set asked {}
    while {[lindex [set picked [drift::pick $known]] 0] eq "need"} {
        set band [lindex $picked 1]
        lappend asked $band
        lset known $band [lindex $full $band]
    }
    list $asked [lindex $picked 1] [drift::candidates $full]
} -result {{8 4 6 5} 6 6}

test pick-empty {no count at all asks for band 8} -body {
    drift::pick [lrepeat 16 ""]
} -result {need 8}

test search-empty {a full search that reaches an empty count fails} -body {
    drift::search [lreplace [counts_at 70 60] 8 8 ""]
} -returnCodes error -match glob -result {*reached band 8, which has no count*}

test search-garbled {a garbled count fails} -body {
    drift::search [linsert [lrepeat 15 60] 8 nan]
} -returnCodes error -match glob -result {*not a finite number*}

test search-short {fifteen counts fail} -body {
    drift::candidates [lrepeat 15 60]
} -returnCodes error -match glob -result {*sixteen counts*}

# LOCK POINT AND MARGIN

test lock-inside {5 GHz on the straight curve locks at 0.35 V} -body {
    format %.6f [drift::lock_point [straight] 5e9]
} -result 0.350000

test lock-outside {past either end the curve goes on along its end slope} -body {
    list [format %.6f [drift::lock_point [straight] 6.5e9]] [format %.6f [drift::lock_point [straight] 3.5e9]]
} -result {0.500000 0.200000}

test lock-falling {a falling curve fails} -body {
    drift::lock_point [model::fit_curve {{0.25 6e9} {0.35 5e9} {0.45 4e9}}] 5e9
} -returnCodes error -match glob -result {*does not rise*}

test margin-inside {0.30 V and 0.42 V lie 50 and 30 mV inside} -body {
    list [format %.3f [drift::margin_mv 0.30]] [format %.3f [drift::margin_mv 0.42]]
} -result {50.000 30.000}

test margin-edge {a lock point at either end has no margin} -body {
    list [format %.3f [drift::margin_mv 0.25]] [format %.3f [drift::margin_mv 0.45]]
} -result {0.000 0.000}

test margin-outside {outside the range the margin is negative} -body {
    list [format %.3f [drift::margin_mv 0.20]] [format %.3f [drift::margin_mv 0.47]] \
        [format %.3f [drift::margin_mv [drift::lock_point [straight] 6.5e9]]]
} -result {-50.000 -20.000 -50.000}

test margin-garbled {a garbled lock point fails} -body {
    drift::margin_mv 0.3.1
} -returnCodes error -match glob -result {*not a finite number*}

# CASES

test faults-none {a case inside every bound holds} -body {
    drift::faults [result 0.35]
} -result {}

test faults-each {each bound fails on its own side} -body {
    list [llength [drift::faults [result 0.265]]] [llength [drift::faults [result 0.435]]] \
        [llength [drift::faults [result 0.35 7.9e6]]] [llength [drift::faults [result 0.35 14.1e6]]] \
        [llength [drift::faults [result 0.35 10e6 54.9]]] [llength [drift::faults [result 0.20 15e6 50]]]
} -result {1 1 1 1 1 3}

test faults-missing {a case without its bandwidth fails} -body {
    drift::faults {vlock 0.35 phase_margin 60}
} -returnCodes error -match glob -result {*no bandwidth*}

test faults-garbled {a garbled phase margin fails} -body {
    drift::faults [result 0.35 10e6 sixty]
} -returnCodes error -match glob -result {*not a finite number*}

test worse-failing {a failing result is worse than a holding one, in both orders} -body {
    set holds [result 0.29]
    set fails [result 0.40 10e6 50]
    list [dict get [drift::worse $holds $fails] vlock] [dict get [drift::worse $fails $holds] vlock]
} -result {0.40 0.40}

test worse-margin {of two holding results the smaller margin is worse, in both orders} -body {
    set near [result 0.42]
    set far [result 0.33]
    list [dict get [drift::worse $near $far] vlock] [dict get [drift::worse $far $near] vlock]
} -result {0.42 0.42}

test worse-outside {of two failing results the one further outside is worse, in both orders} -body {
    set below [result 0.21]
    set above [result 0.47]
    list [dict get [drift::worse $below $above] vlock] [dict get [drift::worse $above $below] vlock]
} -result {0.21 0.21}

test worst-tie {of the two bands of a tie the worse is judged, whichever comes first} -body {
    set lower [dict merge [result 0.41] {band 5}]
    set upper [dict merge [result 0.26] {band 6}]
    list [dict get [drift::worst [list $lower $upper]] band] [dict get [drift::worst [list $upper $lower]] band] \
        [dict get [drift::worst [list $lower]] band]
} -result {6 6 5}

test worst-empty {a case without results fails} -body {
    drift::worst {}
} -returnCodes error -match glob -result {*at least one result*}

test closing-known {6.72 GHz at N = 16 starts 5% fast, 3.8 GHz at N = 10 starts 5% slow} -body {
    list [format %.3f [drift::closing_pct 6.72e9 16 400e6]] [format %.3f [drift::closing_pct 3.8e9 10 400e6]]
} -result {5.000 -5.000}

test closing-garbled {a garbled band frequency fails} -body {
    drift::closing_pct 6.7x9 16 400e6
} -returnCodes error -match glob -result {*not a finite number*}

test closing-order {the largest error first whatever its sign, in both orders} -body {
    set a [dict create name a closing_pct 3.1]
    set b [dict create name b closing_pct -7.2]
    set c [dict create name c closing_pct 5.0]
    list [lmap case [drift::closing_order [list $a $b $c]] {dict get $case name}] \
        [lmap case [drift::closing_order [list $c $b $a]] {dict get $case name}]
} -result {{b c a} {b c a}}

test closing-order-missing {a case without its error fails} -body {
    drift::closing_order [list [dict create closing_pct 1.0] [dict create band 3]]
} -returnCodes error -match glob -result {*has no closing_pct*}

test closing-order-empty {no cases fail} -body {
    drift::closing_order {}
} -returnCodes error -match glob -result {no closing cases*}

test summary-known {the extremes and counts over cases, in both orders} -body {
    set first [result 0.30 9e6 62]
    set second [result 0.44 13e6 58]
    set third [result 0.36 11e6 54]
    set forward [drift::summary [list $first $second $third]]
    set backward [drift::summary [list $third $second $first]]
    list [expr {$forward eq $backward}] [format %.3f [dict get $forward margin_mv]] \
        [dict get $forward bandwidth_min] [dict get $forward bandwidth_max] \
        [dict get $forward phase_margin_min] [dict get $forward cases] [dict get $forward failed]
} -result {1 10.000 9000000.0 13000000.0 54.0 3 2}

test summary-empty {no cases fail} -body {
    drift::summary {}
} -returnCodes error -match glob -result {*no cases*}

test summary-garbled {a garbled bandwidth fails} -body {
    drift::summary [list [result 0.30] [result 0.35 fast]]
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
