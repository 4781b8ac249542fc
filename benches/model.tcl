source [file join [file dirname [info script]] .. lib cputime.tcl]
source [file join [file dirname [info script]] .. lib model.tcl]
source [file join [file dirname [info script]] .. lib loopdesign.tcl]
source [file join [file dirname [info script]] .. lib mismatch.tcl]

set dir [ngspice::env SIGNOFF_DIR]
set fref 400e6
set divides {10 12 14 16}
set started [clock milliseconds]

proc figure {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

# PRESET LEVELS
set levels [bias::levels $dir]
lassign $levels low middle high

# BANDS AT THE THREE LEVELS
set points {}
for {set band 0} {$band < 16} {incr band} {
    foreach level $levels {
        lappend points [list $band $level]
    }
}
set frequencies [model::sweep $dir bands $points]
set curves {}
set middles {}
foreach {f_low f_middle f_high} $frequencies {
    lappend curves [list [list $low $f_low] [list $middle $f_middle] [list $high $f_high]]
    lappend middles $f_middle
}

# FINE SWEEP OF THE BANDS THE SEARCH SHOULD PICK
# Four more points over 0.25 to 0.45 V join the three levels, so a chosen band gets a cubic.
proc fine {band} {
    global dir curves
    set voltages {0.25 0.30 0.40 0.45}
    set swept [model::sweep $dir fine$band [lmap v $voltages {list $band $v}]]
    set curve [lindex $curves $band]
    foreach v $voltages f $swept {
        lappend curve [list $v $f]
    }
    lset curves $band $curve
}
set fine {}
foreach divide $divides {
    set band [loopdesign::nearest_band $middles [expr {$divide * $fref}]]
    if {$band ni $fine} {
        fine $band
        lappend fine $band
    }
}

# PUMP, FILTER, DETECTOR AND PRESET
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}
set currents [model::icp $dir $codes $middle]
set filter [model::filter $dir]
set reset [model::reset_width $dir $middle]
set settle [model::preset_settle $dir]

# COLD STARTS
set rows {}
foreach divide $divides {
    set params [dict create ndiv $divide fref $fref curves $curves currents $currents \
        r1 [dict get $filter r1] c1 [dict get $filter c1] c2 [dict get $filter c2] \
        levels $levels tpreset [dict get $settle tau_s] reset $reset]
    set cold [model::cold $dir cold$divide $params]
    if {[dict get $cold locked] && [dict get $cold nsel] != $divide / 2 - 5} {
        error "the logic locked N = $divide with nsel [dict get $cold nsel]"
    }
    set band [dict get $cold band]
    if {$band ni $fine} {
        fine $band
        lappend fine $band
    }
    set curve [model::fit_curve [lindex $curves $band]]
    set trim [dict get $cold trim]
    # A band that misses N fref is read at the control voltage where the run ended.
    if {[catch {model::curve_solve $curve [expr {$divide * $fref}]} vlock]} {
        set vlock [dict get $cold vctrl]
    }
    dict set cold vlock $vlock
    dict set cold kvco [model::curve_slope $curve $vlock]
    dict set cold icp [lindex $currents $trim]

    # SETTLING FROM THE CLOSE
    # The cold start places edges to about 10 ps, too coarse for the transistor loop's
    # two-window rule, so a fine run starts at its last close from the band, trim, control
    # voltage and release phase that it reached. A release within 10 ps after a feedback
    # edge, below the cold start's precision, is moved to 10 ps after it, since the fine
    # run would otherwise have the detector take or miss that edge by chance.
    dict set cold lock_flag_s [dict get $cold lock_s]
    if {[dict get $cold locked] && [dict get $cold closed]} {
        set vstart [dict get $cold vctrl_close_v]
        set feedback [expr {$divide / [model::curve_value $curve $vstart]}]
        set fb_after [dict get $cold fb_after_s]
        set params [dict create ndiv $divide fref $fref icp [dict get $cold icp] \
            r1 [dict get $filter r1] c1 [dict get $filter c1] c2 [dict get $filter c2] \
            curve [lindex $curves $band] reset $reset vstart $vstart \
            release [expr {max(-$fb_after, 10e-12 - $feedback)}] \
            compare [expr {[dict get $cold ref_after_s] - $fb_after}]]
        set settled [model::settle_run $dir settle$divide $params 1024]
        set close [expr {[dict get $cold close_s] - $model::release}]
        dict set cold close_s $close
        dict set cold settled [dict get $settled window_settled]
        dict set cold settle_s [dict get $settled window_settle_s]
        dict set cold slips [dict get $settled slips]
        if {[dict get $settled window_settled]} {
            dict set cold lock_s [expr {max([dict get $cold lock_s], $close + [dict get $settled window_settle_s])}]
        } else {
            dict set cold lock_s [expr {$model::stop - $model::release}]
        }
    }
    lappend rows $divide $cold
}

# LOOP EQUATIONS AT THE TRIM THE LOGIC CHOSE
proc loop {divide cold gain} {
    global fref filter
    return [dict create icp [expr {[dict get $cold icp] * $gain}] kvco [dict get $cold kvco] ndiv $divide \
        fref $fref r1 [dict get $filter r1] c1 [dict get $filter c1] c2 [dict get $filter c2]]
}

foreach {divide cold} $rows {
    figure ndiv $divide %d
    figure band [dict get $cold band] %d
    figure trim [dict get $cold trim] %d
    figure locked [dict get $cold locked] %d
    figure cal_fail [dict get $cold cal_fail] %d
    if {[dict exists $cold settled]} {
        figure close_us [expr {[dict get $cold close_s] * 1e6}] %.3f
        figure settled_from_close [dict get $cold settled] %d
        figure settle_from_close_ns [expr {[dict get $cold settle_s] * 1e9}] %.1f
        figure close_slips [dict get $cold slips] %d
    }
    figure lock_flag_us [expr {[dict get $cold lock_flag_s] * 1e6}] %.3f
    figure lock_time_us [expr {[dict get $cold lock_s] * 1e6}] %.3f
    if {[dict exists $cold trim_low_v]} {
        figure trim_low_v [dict get $cold trim_low_v]
        figure trim_high_v [dict get $cold trim_high_v]
    }
    figure icp_ua [expr {[dict get $cold icp] * 1e6}] %.3f
    figure r1_ohm [dict get $filter r1] %.1f
    figure c1_pf [expr {[dict get $filter c1] * 1e12}] %.3f
    figure c2_pf [expr {[dict get $filter c2] * 1e12}] %.4f
    figure vctrl_lock_v [dict get $cold vlock]
    figure kvco_ghz_per_v [expr {[dict get $cold kvco] / 1e9}]
    set loop [loop $divide $cold 1.0]
    figure bandwidth_mhz [expr {[loopdesign::bandwidth $loop] / 1e6}] %.3f
    figure phase_margin_deg [loopdesign::phase_margin $loop] %.2f
}

# ONCE A CORNER
figure vpreset_low_v $low
figure vpreset_mid_v $middle
figure vpreset_high_v $high
set band 0
foreach {f_low f_middle f_high} $frequencies {
    foreach name {low mid high} value [list $f_low $f_middle $f_high] {
        figure band${band}_${name}_ghz [expr {$value / 1e9}]
    }
    incr band
}
figure reset_ps [expr {$reset * 1e12}] %.2f
figure preset_settled [dict get $settle settled] %d
figure preset_settle_up_ns [expr {[dict get $settle up_s] * 1e9}] %.2f
figure preset_settle_down_ns [expr {[dict get $settle down_s] * 1e9}] %.2f
figure preset_tau_ns [expr {[dict get $settle tau_s] * 1e9}] %.3f
figure filter_fit_error_pct [expr {[dict get $filter fit_error] * 100}] %.3f

# LOOP GAIN AT THE 3-SIGMA MISMATCH
# The gain error of the pump current and the trim span moves Icp Kvco/N by that factor.
# The worst N is printed: the least bandwidth and margin at the low gain, the largest
# bandwidth and the least margin at the high gain. A 3-sigma error of 100% or more leaves
# the low-gain loop no gain at all, which is printed as no bandwidth and no margin.
set samples [mismatch::run [file join $dir mismatch] 32 {currents levels}]
set spread [mismatch::three_sigma [dict get $samples gain_error]]
figure gain_error_3sigma_pct [expr {$spread * 100}] %.2f
set low_bandwidth {}
set low_margin {}
set high_bandwidth {}
set high_margin {}
foreach {divide cold} $rows {
    if {$spread < 1} {
        set loop [loop $divide $cold [expr {1 - $spread}]]
        lappend low_bandwidth [loopdesign::bandwidth $loop]
        lappend low_margin [loopdesign::phase_margin $loop]
    } else {
        lappend low_bandwidth 0
        lappend low_margin 0
    }
    set loop [loop $divide $cold [expr {1 + $spread}]]
    lappend high_bandwidth [loopdesign::bandwidth $loop]
    lappend high_margin [loopdesign::phase_margin $loop]
}
figure bandwidth_3sigma_low_mhz [expr {[measure::smallest $low_bandwidth] / 1e6}] %.3f
figure phase_margin_3sigma_low_deg [measure::smallest $low_margin] %.2f
figure bandwidth_3sigma_high_mhz [expr {[measure::largest $high_bandwidth] / 1e6}] %.3f
figure phase_margin_3sigma_high_deg [measure::smallest $high_margin] %.2f
figure bench_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
cputime::report
