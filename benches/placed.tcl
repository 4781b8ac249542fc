namespace eval placedbench {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
}
source [file join $placedbench::root lib flow.tcl]
source [file join $placedbench::root lib cputime.tcl]

# RUN
# The stock flow through the clock tree and its repair, then the slack of the placed layout
# with parasitics estimated from placement, at the slow and fast corners.
proc placedbench::main {} {
    lassign [flow::start placed] dir work log
    flow::make "the flow through the clock tree" $work $log cts
    set figures [flow::report placed $work $log]
    foreach line [flow::slack_lines [dict get $figures slack]] {
        puts $line
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {placedbench::main} message]} {
        puts stderr "placed bench: $message"
        exit 1
    }
    cputime::report
}
