package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. sweeps rowchange.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc row {name corners min max} {
    return [dict create name $name bench b figure b.$name min $min max $max unit u corners $corners stretch 0]
}
set rows [list [row gain {tt ss} 5 ""] [row settle {tt} "" 300] [row margin {tt} 55 ""]]
set before [sweep::values [file join $cases rowchange_before.csv]]
set after [sweep::values [file join $cases rowchange_after.csv]]

test known {a row unchanged, one moved up by 10%, a worst of two by the row's own side and a new row} -body {
    lrange [split [rowchange::table $rows $before $after] \n] 2 end
} -result {{| gain | tt | u | 10 | 10 | same |} {| gain | ss | u | 8 | 8.8 | +10.00% |} {| settle | tt | u | 250 | 240 | -4.00% |} {| margin | tt | u | new row | 60 | |}}

test order {the worst of a corner's values is taken whichever order they come in} -body {
    set swapped [dict create "settle tt" {180 240}]
    set table [rowchange::table [list [row settle {tt} "" 300]] [dict create "settle tt" {250 200}] $swapped]
    lindex [split $table \n] 2
} -result {| settle | tt | u | 250 | 240 | -4.00% |}

test missing-after {a row the later run lacks fails} -body {
    rowchange::table $rows $after $before
} -returnCodes error -match glob -result {row margin has no value at tt in the later run}

test garbled {a garbled values table fails} -body {
    sweep::values [file join $cases columns_cut.txt]
} -returnCodes error -match glob -result {*does not start with the header*}

cleanupTests
