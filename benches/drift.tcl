source [file join [file dirname [info script]] .. lib cputime.tcl]
source [file join [file dirname [info script]] .. lib drift.tcl]

set dir [ngspice::env SIGNOFF_DIR]
set header [ngspice::env SIGNOFF_HEADER]
set corner_env [list SIGNOFF_HEADER $header SIGNOFF_VDD [ngspice::env SIGNOFF_VDD] SIGNOFF_TEMP [ngspice::env SIGNOFF_TEMP]]
set fref 400e6
set divides {10 12 14 16}
# Both supply ends at every corner, whatever the corner's own supply
set supplies {0.665 0.735}
set temperatures {-40 25 125}
set started [clock milliseconds]

proc figure {name value {format %.4f}} {
    puts [format "%s = $format" $name $value]
}

# FILTER AT THE CORNER
set filter [model::filter $dir]

# LEVELS AT EACH CONDITION
foreach supply $supplies {
    foreach temp $temperatures {
        set folder [drift::condition_folder $dir $header $supply $temp]
        set folders($supply,$temp) $folder
        drift::enter $folder $supply $temp
        set levels($supply,$temp) [bias::levels $folder]
        set middles($supply,$temp) [lrepeat 16 ""]
        set batches($supply,$temp) 0
    }
}

# Bands at the middle level of one condition, which is all the search counts, in one batch.
proc run_bands {supply temp bands} {
    global folders levels middles batches
    set folder $folders($supply,$temp)
    drift::enter $folder $supply $temp
    set middle [lindex $levels($supply,$temp) 1]
    set name [expr {[incr batches($supply,$temp)] == 1 ? "bands" : "bands$batches($supply,$temp)"}]
    foreach band $bands frequency [model::sweep $folder $name [lmap band $bands {list $band $middle}]] {
        lset middles($supply,$temp) $band $frequency
    }
}

# BAND PICKS AT EACH CALIBRATION TEMPERATURE
# The search reaches five or six bands for each N, so only the bands that some search
# reaches are run, a batch for each condition and step of the searches.
foreach supply $supplies {
    while {1} {
        set needs [dict create]
        foreach divide $divides {
            foreach calibration $temperatures {
                set counts [lmap f $middles($supply,$calibration) {
                    expr {$f eq "" ? "" : [drift::count $f $divide $fref]}
                }]
                lassign [drift::pick $counts] kind value
                if {$kind eq "need"} {
                    dict lappend needs $calibration $value
                } else {
                    set picks($supply,$divide,$calibration) $value
                }
            }
        }
        if {![dict size $needs]} {
            break
        }
        dict for {temp bands} $needs {
            run_bands $supply $temp [lsort -integer -unique $bands]
        }
    }
    set picked($supply) {}
    foreach divide $divides {
        foreach calibration $temperatures {
            foreach band $picks($supply,$divide,$calibration) {
                if {$band ni $picked($supply)} {
                    lappend picked($supply) $band
                }
            }
        }
    }
    # Each picked band's middle point at every temperature, for its tuning curve
    foreach temp $temperatures {
        set missing [lmap band $picked($supply) {
            if {[lindex $middles($supply,$temp) $band] ne ""} continue
            set band
        }]
        if {[llength $missing]} {
            run_bands $supply $temp [lsort -integer $missing]
        }
    }
}

# TUNING CURVES OF THE PICKED BANDS
# Each picked band at each temperature, at 0.25 V, the low and high levels and 0.45 V, with
# the middle level from the band sweep. Against a 21-point sweep of the same short runs at
# tt and 0.665 V (band 1 at -40 C, band 4 at 125 C) the cubic through these five points put
# every lock point within 0.25 mV and Kvco within 1.6%.
foreach supply $supplies {
    foreach temp $temperatures {
        set folder $folders($supply,$temp)
        drift::enter $folder $supply $temp
        lassign $levels($supply,$temp) low middle high
        set voltages [list 0.25 $low $high 0.45]
        set points {}
        foreach band $picked($supply) {
            foreach vctrl $voltages {
                lappend points [list $band $vctrl]
            }
        }
        set frequencies [model::sweep $folder curves $points]
        foreach band $picked($supply) {
            set swept [lrange $frequencies 0 3]
            set frequencies [lrange $frequencies 4 end]
            set curve [list [list $middle [lindex $middles($supply,$temp) $band]]]
            foreach vctrl $voltages f $swept {
                lappend curve [list $vctrl $f]
            }
            set curves($supply,$temp,$band) [model::fit_curve $curve]
            set ends($supply,$temp,$band) [lrange $swept 1 2]
        }
    }
}

# TRIM AT EACH CALIBRATION TEMPERATURE
foreach supply $supplies {
    set codes($supply) {}
    foreach divide $divides {
        foreach calibration $temperatures {
            foreach band $picks($supply,$divide,$calibration) {
                lassign $ends($supply,$calibration,$band) f_low f_high
                set difference [loopdesign::count_difference $f_low $f_high $divide $fref]
                set code [loopdesign::trim $f_low $f_high $divide $fref]
                set trims($supply,$divide,$calibration,$band) [list $difference $code]
                if {$code ni $codes($supply)} {
                    lappend codes($supply) $code
                }
            }
        }
    }
}

# PUMP CURRENT AT EACH TEMPERATURE
# The codes chosen at each calibration temperature, run at every temperature into the
# middle level there.
foreach supply $supplies {
    set codes($supply) [lsort -integer $codes($supply)]
    foreach temp $temperatures {
        set folder $folders($supply,$temp)
        drift::enter $folder $supply $temp
        set middle [lindex $levels($supply,$temp) 1]
        foreach code $codes($supply) current [model::icp $folder $codes($supply) $middle] {
            set currents($supply,$temp,$code) $current
        }
    }
}
foreach {name value} $corner_env {
    set ::env($name) $value
}

# CASES
# A case is a supply, N, calibration temperature and temperature. Where two bands tie at
# calibration, both are judged, the case line gives the worse, and the figures take both.
set results {}
set cases {}
foreach supply $supplies {
    set supply_results($supply) {}
    foreach divide $divides {
        set target [expr {$divide * $fref}]
        foreach calibration $temperatures {
            set choices $picks($supply,$divide,$calibration)
            foreach temp $temperatures {
                set here {}
                foreach band $choices {
                    lassign $trims($supply,$divide,$calibration,$band) difference code
                    set curve $curves($supply,$temp,$band)
                    set vlock [drift::lock_point $curve $target]
                    set kvco [model::curve_slope $curve $vlock]
                    set icp $currents($supply,$temp,$code)
                    set loop [dict create icp $icp kvco $kvco ndiv $divide fref $fref \
                        r1 [dict get $filter r1] c1 [dict get $filter c1] c2 [dict get $filter c2]]
                    set result [dict create band $band difference $difference code $code vlock $vlock \
                        kvco $kvco icp $icp bandwidth [loopdesign::bandwidth $loop] \
                        phase_margin [loopdesign::phase_margin $loop]]
                    lappend here $result
                    lappend results $result
                    lappend supply_results($supply) $result
                }
                set worst [drift::worst $here]
                lappend cases $worst
                set faults [drift::faults $worst]
                set verdict [expr {[llength $faults] ? "fail, [join $faults {, }]" : "holds"}]
                set tie [expr {[llength $choices] > 1 ? " of bands [join $choices { and }]" : ""}]
                puts [format "case vdd %.3f V, N %d, calibrated at %g C, run at %g C: band %d%s, dC %d, code %d, lock %.4f V, margin %.1f mV, Kvco %.2f GHz/V, Icp %.2f uA, bandwidth %.2f MHz, phase margin %.1f deg, %s" \
                    $supply $divide $calibration $temp [dict get $worst band] $tie \
                    [dict get $worst difference] [dict get $worst code] [dict get $worst vlock] \
                    [drift::margin_mv [dict get $worst vlock]] [expr {[dict get $worst kvco] / 1e9}] \
                    [expr {[dict get $worst icp] * 1e6}] [expr {[dict get $worst bandwidth] / 1e6}] \
                    [dict get $worst phase_margin] $verdict]
            }
        }
    }
}

# CLOSING ERRORS
# Each supply, N and calibration temperature closes from the middle level in its picked
# band, or in the band of a tie that starts further off.
set closings {}
foreach supply $supplies {
    foreach divide $divides {
        foreach calibration $temperatures {
            set here {}
            foreach band $picks($supply,$divide,$calibration) {
                set frequency [lindex $middles($supply,$calibration) $band]
                lappend here [dict create vdd $supply divide $divide calibration $calibration band $band \
                    closing_pct [drift::closing_pct $frequency $divide $fref]]
            }
            lappend closings [lindex [drift::closing_order $here] 0]
        }
    }
}
set closings [drift::closing_order $closings]
foreach case $closings {
    puts [format "closing vdd %.3f V, N %d, calibrated at %g C: band %d, start %+.2f%% from N fref" \
        [dict get $case vdd] [dict get $case divide] [dict get $case calibration] [dict get $case band] \
        [dict get $case closing_pct]]
}

# FIGURES
foreach name {closing_error_worst_pct closing_error_second_pct} case [lrange $closings 0 1] {
    figure $name [dict get $case closing_pct] %.3f
}
foreach supply $supplies name {low_supply high_supply} {
    set summary [drift::summary $supply_results($supply)]
    figure drift_${name}_margin_mv [dict get $summary margin_mv] %.1f
    figure drift_${name}_bandwidth_min_mhz [expr {[dict get $summary bandwidth_min] / 1e6}] %.3f
    figure drift_${name}_bandwidth_max_mhz [expr {[dict get $summary bandwidth_max] / 1e6}] %.3f
    figure drift_${name}_phase_margin_min_deg [dict get $summary phase_margin_min] %.2f
}
set summary [drift::summary $results]
figure drift_margin_mv [dict get $summary margin_mv] %.1f
figure drift_bandwidth_min_mhz [expr {[dict get $summary bandwidth_min] / 1e6}] %.3f
figure drift_bandwidth_max_mhz [expr {[dict get $summary bandwidth_max] / 1e6}] %.3f
figure drift_phase_margin_min_deg [dict get $summary phase_margin_min] %.2f
set judged [drift::summary $cases]
figure drift_cases [dict get $judged cases] %d
figure drift_failed_cases [dict get $judged failed] %d
figure drift_bench_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
cputime::report
