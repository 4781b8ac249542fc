source [file join [file dirname [info script]] .. lib cputime.tcl]
source [file join [file dirname [info script]] .. lib loopfit.tcl]

set dir [ngspice::env SIGNOFF_DIR]
set fref 400e6
set divides {10 12 14 16}

proc figure {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

# FITTED LOOP AT EACH N
# The loop equations at the band and trim of the calibration's count rules, from short runs
# of the blocks at this corner. The model bench gives the same figures at the band and trim
# that the logic chose in its cold starts.
set levels [bias::levels $dir]
set filter [model::filter $dir]
set loops [loopfit::loops $dir $divides $fref $levels]
set bandwidths {}
set margins {}
foreach divide $divides {
    set fitted [dict get $loops $divide]
    set loop [loopfit::loop $fitted $divide $fref $filter]
    set bandwidth [loopdesign::bandwidth $loop]
    set margin [loopdesign::phase_margin $loop]
    lappend bandwidths $bandwidth
    lappend margins $margin
    figure fit_n${divide}_band [dict get $fitted band] %d
    figure fit_n${divide}_trim [dict get $fitted trim] %d
    figure fit_n${divide}_vctrl_lock_v [dict get $fitted vlock]
    figure fit_n${divide}_kvco_ghz_per_v [expr {[dict get $fitted kvco] / 1e9}]
    figure fit_n${divide}_icp_ua [expr {[dict get $fitted icp] * 1e6}] %.3f
    figure fit_n${divide}_bandwidth_mhz [expr {$bandwidth / 1e6}] %.3f
    figure fit_n${divide}_phase_margin_deg $margin %.2f
}
figure r1_ohm [dict get $filter r1] %.1f
figure c1_pf [expr {[dict get $filter c1] * 1e12}] %.3f
figure c2_pf [expr {[dict get $filter c2] * 1e12}] %.4f

# WORST N
figure fit_bandwidth_min_mhz [expr {[measure::smallest $bandwidths] / 1e6}] %.3f
figure fit_bandwidth_max_mhz [expr {[measure::largest $bandwidths] / 1e6}] %.3f
figure fit_phase_margin_min_deg [measure::smallest $margins] %.2f
cputime::report
