source [file join [file dirname [info script]] .. lib cputime.tcl]
source [file join [file dirname [info script]] .. lib divider.tcl]
source [file join [file dirname [info script]] .. lib model.tcl]

set dir [ngspice::env SIGNOFF_DIR]
set vdd [measure::number [ngspice::env SIGNOFF_VDD] supply]
set started [clock milliseconds]

# POINTS
# Near 4.0 GHz, the lowest fractional output: the band nearest at 0.35 V, by a binary search
# of the bands, and the control that gives 4.0 GHz there, from short runs of the ring with
# its integer loads. The ceiling is band 0 with the control at the supply, as in the
# oscillator bench.
set target 4.0e9
lassign [loopdesign::band_search [list $target] [list model::band_batch $dir bands 0.35]] nearest
set low_band [lindex $nearest 0]
set ceiling_guess [lindex [oscillator::sweep $dir ceiling_guess [list [list 0 $vdd]] $oscillator::short 2p] 0]
set voltages {0.25 0.30 0.35 0.40 0.45}
set curve [lmap v $voltages f [oscillator::sweep $dir curve [lmap v $voltages {list $low_band $v}] $oscillator::short 2p] {list $v $f}]
set low_vctrl [measure::solve $curve $target]

# RUNS
# A 1 ps step at the ceiling and 1.5 ps near 4.0 GHz, over 30 steps a cycle at both.
# Each feedback period is counted in half cycles of the run's mean vco period, rounded, so
# the count does not depend on fb's delay after its vco edge. A period more than 0.3 half
# cycle from a whole number stops the bench. The half-step error, the measured half step
# less half the vco period, is its own figure.
set runs [list 4g0 [list $low_band $low_vctrl $target 1.5p] ceiling [list 0 $vdd $ceiling_guess 1p]]
set miscounts 0
set counted {}
set half_worst 0.0
foreach {point setting} $runs {
    lassign $setting band vctrl frequency step
    set result [divider::run $dir div_$point $band $vctrl $frequency $step]
    set held [dict get $result held]
    set half_errors [dict get $result half_errors]
    # The whole sequence must have been judged
    if {[dict size $held] != 12 || [llength $half_errors] < 12} {
        error "the $point run judged [dict size $held] held moduli and [llength $half_errors] half steps, not the whole sequence"
    }
    incr miscounts [dict get $result miscounts]
    lappend counted [dict size $held]
    set worst [divider::worst $half_errors]
    set half_worst [expr {max($half_worst, $worst)}]
    set delays [dict get $result code_delays]
    puts "${point}_band = $band"
    puts [format "%s_vctrl_v = %.4f" $point $vctrl]
    puts [format "vco_ghz_%s = %.4f" $point [expr {[dict get $result vco] / 1e9}]]
    puts [format "fb_ghz_n8_%s = %.4f" $point [expr {1e-9 / [measure::mean [dict get $held 8]]}]]
    puts "divider_miscounts_$point = [dict get $result miscounts]"
    puts "divider_periods_judged_$point = [llength [dict get $result periods]]"
    puts [format "count_offset_%s_half = %.3f" $point [dict get $result offset]]
    foreach n [lsort -integer [dict keys $held]] {
        puts [format "period_n%d_%s_ns = %.5f" $n $point [expr {[measure::mean [dict get $held $n]] * 1e9}]]
    }
    puts [format "half_step_error_%s_ps = %.3f" $point [expr {$worst * 1e12}]]
    puts [format "half_step_error_mean_%s_ps = %.3f" $point [expr {[measure::mean $half_errors] * 1e12}]]
    puts [format "edge_clock_skew_%s_ps = %.3f" $point [expr {[dict get $result skew] * 1e12}]]
    puts [format "vco_duty_%s_pct = %.2f" $point [dict get $result duty]]
    puts [format "code_delay_min_%s_cycles = %.3f" $point [measure::smallest $delays]]
    puts [format "code_delay_max_%s_cycles = %.3f" $point [measure::largest $delays]]
}

# FIGURES
puts "divider_moduli_counted = [measure::smallest $counted]"
puts [format "divider_half_step_error_ps = %.3f" [expr {$half_worst * 1e12}]]
puts "divider_miscounts = $miscounts"
puts [format "divider_bench_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
cputime::report
