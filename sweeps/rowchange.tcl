source [file join [file dirname [info script]] .. lib sweep.tcl]

namespace eval rowchange {}

# Each row's figure at each corner in two signoff runs, from their spec/values.csv, as the
# row judges it: the value with the least margin where a corner has several. A row the
# earlier run did not have is marked new, and a row missing from the later run fails.
proc rowchange::table {rows before after} {
    set lines [list "| Row | Corner | Unit | Before | After | Change |" "|---|---|---|---|---|---|"]
    foreach row $rows {
        foreach corner [dict get $row corners] {
            set key "[dict get $row name] $corner"
            if {![dict exists $after $key]} {
                error "row [dict get $row name] has no value at $corner in the later run"
            }
            set new [sweep::worst $row [dict get $after $key]]
            if {![dict exists $before $key]} {
                lappend lines "| [dict get $row name] | $corner | [dict get $row unit] | new row |\
                    [sweep::format_value $new] | |"
                continue
            }
            set old [sweep::worst $row [dict get $before $key]]
            if {$old == $new} {
                set change same
            } elseif {$old != 0} {
                set change [format %+.2f%% [expr {100.0 * ($new - $old) / abs($old)}]]
            } else {
                set change [format %+g [expr {$new - $old}]]
            }
            lappend lines "| [dict get $row name] | $corner | [dict get $row unit] |\
                [sweep::format_value $old] | [sweep::format_value $new] | $change |"
        }
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh sweeps/rowchange.tcl BEFORE/values.csv AFTER/values.csv"
        exit 2
    }
    lassign $::argv before after
    set rows [concat [sweep::limits [file join $sweep::root signoff eislock.limits.toml]] \
        [sweep::limits [file join $sweep::root signoff eislock.toml]]]
    puts [rowchange::table $rows [sweep::values $before] [sweep::values $after]]
}
