source [file join [file dirname [info script]] .. lib oscillator.tcl]
source [file join [file dirname [info script]] .. lib loopdesign.tcl]

set dir [ngspice::env SIGNOFF_DIR]
set target 6.4e9

# BANDS
set points {}
for {set band 0} {$band < 16} {incr band} {
    foreach vctrl {0.25 0.35 0.45} {
        lappend points [list $band $vctrl]
    }
}
set frequencies [oscillator::sweep $dir bands $points]
set bands {}
set middle {}
foreach {low mid high} $frequencies {
    lappend bands [list $low $high]
    lappend middle $mid
}

set spans {}
foreach band $bands mid $middle {
    lassign $band low high
    lappend spans [expr {100.0 * ($high - $low) / $mid}]
}
set steps {}
foreach mid [lrange $middle 0 end-1] slower [lrange $middle 1 end] {
    lappend steps [expr {100.0 * ($mid / $slower - 1)}]
}

# FINE SWEEP
set nearest [loopdesign::nearest_band $middle $target]
set sweep [oscillator::fine $dir fine $nearest]
set vlock [measure::solve $sweep $target]

# FIGURES
puts [format "range_bottom_ghz = %.4f" [expr {[measure::smallest [lmap b $bands {lindex $b 0}]] / 1e9}]]
puts [format "range_top_ghz = %.4f" [expr {[measure::largest [lmap b $bands {lindex $b 1}]] / 1e9}]]
puts [format "band_overlap_pct = %.2f" [measure::least_overlap_pct $bands]]
puts [format "band_span_min_pct = %.2f" [measure::smallest $spans]]
puts [format "top_step_pct = %.2f" [lindex $steps 0]]
puts "kvco_band = $nearest"
puts [format "kvco_vctrl_v = %.4f" $vlock]
puts [format "kvco_ghz_per_v = %.4f" [expr {[measure::slope $sweep $vlock] / 1e9}]]
for {set band 0} {$band < 16} {incr band} {
    lassign [lindex $bands $band] low high
    puts [format "band%d_ghz_025 = %.4f" $band [expr {$low / 1e9}]]
    puts [format "band%d_ghz_045 = %.4f" $band [expr {$high / 1e9}]]
}

# CURVES
# Every swept point, for the datasheet's tuning curves
set out [open [file join $dir curves.txt] w]
puts $out "sweep band vctrl_v frequency_ghz"
foreach point $points frequency $frequencies {
    lassign $point band vctrl
    puts $out [format "bands %d %.3f %.6f" $band $vctrl [expr {$frequency / 1e9}]]
}
foreach point $sweep {
    lassign $point vctrl frequency
    puts $out [format "fine %d %.3f %.6f" $nearest $vctrl [expr {$frequency / 1e9}]]
}
close $out

# DIVIDERS AT THE CEILING
lassign [oscillator::ceiling $dir ceiling] ceiling miscounts
puts [format "ceiling_ghz = %.3f" [expr {$ceiling / 1e9}]]
puts "divider_miscounts = $miscounts"
