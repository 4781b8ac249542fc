source [file join [file dirname [info script]] .. lib cputime.tcl]
source [file join [file dirname [info script]] .. lib mismatch.tcl]

set dir [ngspice::env SIGNOFF_DIR]

# MISMATCH
# 32 seeds of threshold mismatch on every device of the pump, detector and bias. These
# offsets carry the sign of the loop's phase error, the opposite of detector_offset_ps.
set samples [mismatch::run [file join $dir mismatch] 32]
puts [format "offset_mean_ps = %.3f" [measure::mean [dict get $samples offset_ps]]]
puts [format "offset_3sigma_ps = %.3f" [mismatch::three_sigma [dict get $samples offset_ps]]]
puts [format "current_mismatch_3sigma_pct = %.3f" [mismatch::three_sigma [dict get $samples current_pct]]]
puts [format "dac_step_smallest_pct = %.3f" [measure::smallest [dict get $samples step_pct]]]
foreach name {icp gain span} {
    set values [lmap value [dict get $samples ${name}_error] {expr {100.0 * $value}}]
    puts [format "%s_error_3sigma_pct = %.3f" $name [mismatch::three_sigma $values]]
}

# SHORT RUN AGAINST THE FULL TRANSIENT
# Outside CI only, with --at compare=N: seeds 0 to N of the mismatch run's offset, of the
# estimate from currents and pulse widths alone, and of a full transient of detector and
# pump at zero phase error.
set compare [ngspice::env SIGNOFF_COMPARE 0]
if {$compare > 0} {
    foreach row [mismatch::compare [file join $dir compare] [expr {int($compare)}]] {
        lassign $row seed offset estimate full
        puts [format "compare_seed%d_offset_ps = %.3f" $seed $offset]
        puts [format "compare_seed%d_estimate_ps = %.3f" $seed $estimate]
        puts [format "compare_seed%d_full_ps = %.3f" $seed $full]
    }
}
cputime::report
