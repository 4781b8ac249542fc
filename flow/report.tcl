# LIBRARIES AND LAYOUT
# The flow's `make run` sets RESULTS_DIR, REPORTS_DIR and the library lists. EISLOCK_LAYOUT
# is routed, for the final database with the router's parasitics, or placed, for the
# database after the clock tree with parasitics estimated from placement as its repair saw.
set figures [file join $::env(REPORTS_DIR) eislock_figures.rpt]
file delete $figures
set layout $::env(EISLOCK_LAYOUT)
if {$layout ni {routed placed}} {
    error "EISLOCK_LAYOUT is '$layout', not routed or placed"
}

define_corners slow fast typical
foreach corner {slow fast typical} key {SLOW_LIB_FILES FAST_LIB_FILES TC_NLDM_LIB_FILES} {
    foreach library $::env($key) {
        read_liberty -corner $corner $library
    }
}
if {$layout eq "routed"} {
    read_db [file join $::env(RESULTS_DIR) 6_final.odb]
} else {
    read_db [file join $::env(RESULTS_DIR) 4_cts.odb]
}
set ::clock_tree_built 1
read_sdc $::env(EISLOCK_CTRL_SDC)
if {$layout eq "routed"} {
    read_spef [file join $::env(RESULTS_DIR) 6_final.spef]
} else {
    source [file join $::env(PLATFORM_DIR) setRC.tcl]
    estimate_parasitics -placement
}

# LOGIC CELLS
# Fill, decap and tap cells are left out.
set cells 0
set area 0.0
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL}} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
}

# REPORT
set out [open $figures w]
puts $out "eislock figures"
close $out
sta::redirect_string_begin
report_units
set out [open $figures a]
puts -nonewline $out [sta::redirect_string_end]
close $out
foreach corner {slow fast} {
    set out [open $figures a]
    puts $out "corner $corner"
    close $out
    report_checks -path_delay max -scenes $corner -format full -digits 3 >> $figures
    report_checks -path_delay min -scenes $corner -format full -digits 3 >> $figures
}

# POWER
# The power is at 400 MHz on both clocks with OpenSTA's input activity of 0.1. fb is
# timed at its fastest count rate but runs at the reference rate once locked, so it is
# set to 2500 ps here. The input activity takes its rate from the clocks when it is set,
# so it is set after fb.
create_clock -name fb -period 2500 [get_ports fb]
set_propagated_clock [get_clocks fb]
set_power_activity -input -activity 0.1
set out [open $figures a]
puts $out "corner typical"
puts $out "cells $cells"
puts $out [format "area_um2 %.3f" $area]
close $out
report_power -corner typical -digits 4 >> $figures
set out [open $figures a]
puts $out "end"
close $out
