source [file join [file dirname [info script]] .. lib sweep.tcl]

# CROSSINGS
# Each case is a sign-off corner with some of its conditions moved to the other end of the
# specification's ranges.
set cases {
    slow_cold        ss {temp=-40}
    fast_hot_low     ff {vdd=0.665 temp=125}
    slow_passive_low ss {rscale=0.8 cscale=0.8}
    fast_passive_high ff {rscale=1.2 cscale=1.2}
    fast_hot_high    ff {temp=125}
}

set options [sweep::options $argv {
    jobs 4 run 1 benches {osc pump mismatch model loop} out build/crossings
    record {osc.ceiling_ghz osc.divider_miscounts osc.kvco_ghz_per_v pump.detector_offset_ps
        pump.pulse_up_ps mismatch.offset_3sigma_ps model.gain_error_3sigma_pct model.preset_tau_ns
        loop.band loop.trim loop.kvco_ghz_per_v loop.settle_ns loop.model_settle_ns}
}]

# The loop bench runs at the least and the greatest division, each in a folder of its own.
proc runs {bench} {
    if {$bench eq "loop"} {
        return {loop_n10 {n=10} loop_n16 {n=16}}
    }
    return [list $bench {}]
}
dict with options {}
# The specification's rows and the project's own, supply pushing among them
set rows [concat [sweep::limits [file join $sweep::root signoff eislock.limits.toml]] \
    [sweep::limits [file join $sweep::root signoff eislock.toml]]]
set out [file normalize $out]

# RUNS
set work {}
foreach {name corner settings} $cases {
    foreach bench $benches {
        foreach {folder more} [runs $bench] {
            set folder [file join $out $name $folder]
            lappend work [list $name/[file tail $folder] \
                [sweep::simulation $bench $corner [concat $settings $more] $folder] $folder.log]
        }
    }
}
# With -run 0 the table is made from the runs already in the output folder.
if {$run} {
    sweep::pool $work $jobs
}

# TABLE
# Every row of a bench is shown at each case, whatever corners the row names, because the
# crossings stand for conditions that the sign-off corners do not reach.
set missing 0
set outside 0
set lines [list "| Case | Conditions | Row | Limit | Unit | Value | Margin | Status |" "|---|---|---|---|---|---|---|---|"]
foreach {name corner settings} $cases {
    foreach bench $benches {
        foreach {folder more} [runs $bench] {
            set conditions [join [concat $corner $settings $more] {, }]
            set path [file join $out $name $folder spec values.csv]
            if {[catch {sweep::values $path} table]} {
                puts stderr $table
                set table {}
            }
            foreach row $rows {
                if {[dict get $row bench] ne $bench} {
                    continue
                }
                set key "[dict get $row name] $corner"
                set label [dict get $row name]
                if {[dict get $row stretch]} {
                    append label " (stretch)"
                }
                if {![dict exists $table $key]} {
                    # A row that the sign-off corner leaves out is not run at its crossing either.
                    if {$corner ni [dict get $row corners]} {
                        continue
                    }
                    lappend lines "| $name | $conditions | $label | [sweep::limit_text $row] | [dict get $row unit] | not measured | | failed |"
                    incr missing
                    continue
                }
                set value [sweep::worst $row [dict get $table $key]]
                set margin [sweep::margin $row $value]
                set status [expr {$margin >= 0 ? "met" : "missed"}]
                if {$margin < 0 && ![dict get $row stretch]} {
                    incr outside
                }
                lappend lines "| $name | $conditions | $label | [sweep::limit_text $row] | [dict get $row unit]\
                    | [sweep::format_value $value] | [sweep::format_value $margin] | $status |"
            }
        }
    }
}

# RECORDED FIGURES
lappend lines "" "| Case | Figure | Value |" "|---|---|---|"
foreach {name corner settings} $cases {
    foreach item $record {
        lassign [split $item .] bench figure
        if {$bench ni $benches} {
            continue
        }
        foreach {folder more} [runs $bench] {
            set label [join [concat $item $more]]
            if {[catch {sweep::printed [sweep::command_log [file join $out $name $folder] $bench]} printed]
                    || ![dict exists $printed $figure]} {
                lappend lines "| $name | $label | not printed |"
                incr missing
            } else {
                lappend lines "| $name | $label | [dict get $printed $figure] |"
            }
        }
    }
}

set text [join $lines \n]
set file [open [file join $out table.md] w]
puts $file $text
close $file
puts $text
puts "crossing table in [file join $out table.md]: $outside rows missed, $missing figures not measured"
exit [expr {$missing > 0 || $outside > 0}]
