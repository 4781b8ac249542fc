package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches flow.tcl]
source [file join $here .. benches placed.tcl]

proc case_text {name} {
    return [flow::text [file join $::here cases flow $name]]
}

proc rounded {values} {
    return [lmap value $values {format %.6f $value}]
}

# FIGURES REPORT
test figures-known {slack in ns at each corner, cells, area and power in mW} -body {
    set result [flow::figures [case_text figures_known.rpt]]
    set slack [dict get $result slack]
    concat [rounded [list [dict get $slack slow setup] [dict get $slack slow hold] \
        [dict get $slack fast setup] [dict get $slack fast hold]]] \
        [dict get $result cells] [dict get $result area_um2] [rounded [dict get $result power_mw]]
} -result {0.165094 0.073483 0.317515 0.016474 2418 295.362 0.222170}

test figures-worst-slow-setup {setup is worst at slow and hold at fast} -body {
    set slack [dict get [flow::figures [case_text figures_known.rpt]] slack]
    list [rounded [lindex [flow::worst $slack setup] 0]] [lindex [flow::worst $slack setup] 1] \
        [rounded [lindex [flow::worst $slack hold] 0]] [lindex [flow::worst $slack hold] 1]
} -result {0.165094 slow 0.016474 fast}

test figures-worst-fast-setup {setup is worst at fast and hold at slow} -body {
    set slack [dict get [flow::figures [case_text figures_swapped.rpt]] slack]
    list [rounded [lindex [flow::worst $slack setup] 0]] [lindex [flow::worst $slack setup] 1] \
        [rounded [lindex [flow::worst $slack hold] 0]] [lindex [flow::worst $slack hold] 1]
} -result {0.288125 fast 0.009875 slow}

test worst-order {the worst corner does not depend on the order of the corners} -body {
    list [flow::worst {slow {hold 0.02} fast {hold -0.01}} hold] [flow::worst {fast {hold -0.01} slow {hold 0.02}} hold]
} -result {{-0.01 fast} {-0.01 fast}}

test figures-negative {a violated hold path reads negative} -body {
    set slack [dict get [flow::figures [case_text figures_negative.rpt]] slack]
    list [rounded [lindex [flow::worst $slack hold] 0]] [lindex [flow::worst $slack hold] 1]
} -result {-0.042750 fast}

test figures-unit {a report in ns is not scaled again} -body {
    set text [string map {" time 1ps" " time 1ns"} [case_text figures_known.rpt]]
    rounded [dict get [flow::figures $text] slack slow setup]
} -result {165.094000}

test figures-unknown-unit {an unknown time unit fails} -body {
    flow::figures [string map {" time 1ps" " time 1furlong"} [case_text figures_known.rpt]]
} -returnCodes error -result {unknown time unit '1furlong'}

test figures-verdict {a negative slack read as met fails} -body {
    flow::figures [string map {"-42.750   slack (VIOLATED)" "-42.750   slack (MET)"} [case_text figures_negative.rpt]]
} -returnCodes error -match glob -result {line * slack -42.75 reads MET}

test figures-corner-named {a path of another corner under a corner fails} -body {
    flow::figures [string map {"Corner: fast" "Corner: slow"} [case_text figures_known.rpt]]
} -returnCodes error -match glob -result {line *: a path of corner 'slow' under corner fast}

test figures-nohold {a corner without a hold path fails} -body {
    flow::figures [case_text figures_nohold.rpt]
} -returnCodes error -match glob -result {line * is not part of a path: No paths found.}

test figures-cut {a report cut before its end fails} -body {
    flow::figures [case_text figures_cut.rpt]
} -returnCodes error -result {the report ends before its end line}

test figures-garbled {a garbled power row fails} -body {
    flow::figures [case_text figures_garbled.rpt]
} -returnCodes error -match glob -result {power on line * is not a finite number: '2.22l7e-04'}

test figures-empty {an empty report fails} -body {
    flow::figures ""
} -returnCodes error -result {the report ends before its end line}

test figures-missing {a missing report fails} -body {
    case_text figures_absent.rpt
} -returnCodes error -match glob -result {no report *figures_absent.rpt}

# PLACED LAYOUT
test figures-placed {the report of the placed layout after the clock tree} -body {
    set slack [dict get [flow::figures [case_text figures_placed.rpt]] slack]
    rounded [list [dict get $slack slow setup] [dict get $slack slow hold] \
        [dict get $slack fast setup] [dict get $slack fast hold]]
} -result {0.010301 0.068984 0.113920 0.020013}

# SLACK LINES
test slack-lines-known {each corner's slack, then the worst of each side} -body {
    flow::slack_lines [dict get [flow::figures [case_text figures_placed.rpt]] slack]
} -result {{setup_slack_slow_ns = 0.0103} {hold_slack_slow_ns = 0.0690} {setup_slack_fast_ns = 0.1139} {hold_slack_fast_ns = 0.0200} {note: worst setup slack at slow} {setup_slack_ns = 0.0103} {note: worst hold slack at fast} {hold_slack_ns = 0.0200}}

test slack-lines-swapped {setup worst at fast and hold worst at slow} -body {
    lrange [flow::slack_lines {slow {setup 0.3 hold -0.01} fast {setup 0.2 hold 0.05}}] 4 end
} -result {{note: worst setup slack at fast} {setup_slack_ns = 0.2000} {note: worst hold slack at slow} {hold_slack_ns = -0.0100}}

test slack-lines-order {the worst does not depend on the order of the corners} -body {
    lrange [flow::slack_lines {fast {setup 0.2 hold 0.05} slow {setup 0.3 hold -0.01}}] 4 end
} -result {{note: worst setup slack at fast} {setup_slack_ns = 0.2000} {note: worst hold slack at slow} {hold_slack_ns = -0.0100}}

test slack-lines-nohold {a corner without hold slack fails} -body {
    flow::slack_lines {slow {setup 0.3 hold 0.02} fast {setup 0.2}}
} -returnCodes error -result {no hold slack at corner fast}

test slack-lines-garbled {a slack that is not a number fails} -body {
    flow::slack_lines {slow {setup 0.3 hold 0.02} fast {setup 0.2 hold 0.0l}}
} -returnCodes error -result {hold slack at fast is not a finite number: '0.0l'}

test slack-lines-empty {no corner fails} -body {
    flow::slack_lines {}
} -returnCodes error -result {no corner has setup slack}

# DETAILED ROUTING
test route-clean {the last count of a completed route, with an empty report} -body {
    flow::route_violations [case_text route_clean.log] ""
} -result 0

test route-two {two violations in the log and the report} -body {
    flow::route_violations [case_text route_two.log] [case_text route_two_drc.rpt]
} -result 2

test route-disagree {a report that disagrees with the log fails} -body {
    flow::route_violations [case_text route_clean.log] [case_text route_two_drc.rpt]
} -returnCodes error -result {the route log counts 0 violations, its report 2}

test route-cut {a route log that stops before routing completes fails} -body {
    flow::route_violations [case_text route_cut.log] ""
} -returnCodes error -result {the route log has no completed detailed route with a violation count}

test route-garbled {a garbled line in the route report fails} -body {
    flow::route_violations [case_text route_two.log] "[case_text route_two_drc.rpt]\nshort somewhere\n"
} -returnCodes error -match glob -result {line * of the route report is garbled: short somewhere}

cleanupTests
