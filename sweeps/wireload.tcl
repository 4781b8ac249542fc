source [file join [file dirname [info script]] .. lib sweep.tcl]

set options [sweep::options $argv {
    jobs 4 run 1 base {} benches {osc pump model loop noise} corners {tt ss ff} cwire 0.3e-15 out build/wireload
    record {loop.settle_ns loop.static_phase_error_nominal_ps osc.kvco_ghz_per_v}
}]
dict with options {}
set cwire [measure::number $cwire cwire]
set rows [sweep::limits [file join $sweep::root signoff eislock.limits.toml]]
set out [file normalize $out]

# RUNS
# Each bench runs at each corner where one of its rows applies, once as it stands and once
# with every local wire load at cwire.
set pairs {}
foreach bench $benches {
    set where {}
    foreach row $rows {
        if {[dict get $row bench] eq $bench} {
            foreach corner [dict get $row corners] {
                if {$corner in $corners && $corner ni $where} {
                    lappend where $corner
                }
            }
        }
    }
    if {![llength $where]} {
        error "bench $bench has no row at the corners $corners"
    }
    foreach corner $where {
        lappend pairs $bench $corner
    }
}
# With -base FOLDER the figures as they stand come from a whole signoff run of the same
# commit (build/signoff/eislock after make test) in place of runs of their own.
set work {}
foreach {bench corner} $pairs {
    set wire [file join $out wire $bench-$corner]
    if {$base eq ""} {
        set before [file join $out base $bench-$corner]
        lappend work [list base/$bench-$corner [sweep::simulation $bench $corner {} $before] $before.log]
    }
    lappend work [list wire/$bench-$corner [sweep::simulation $bench $corner [list cwire=$cwire] $wire] $wire.log]
}
# With -run 0 the table is made from the runs already in the output folder.
if {$run} {
    sweep::pool $work $jobs
}

# TABLE
set missing 0
set outside 0
set lines [list \
    "| Row | Corner | Limit | Unit | 0.15 fF | [format %.2f [expr {$cwire * 1e15}]] fF | Margin before | Margin after | Margin kept |" \
    "|---|---|---|---|---|---|---|---|---|"]
foreach {bench corner} $pairs {
    set found {}
    foreach side {base wire} {
        set path [file join $out $side $bench-$corner spec values.csv]
        if {$side eq "base" && $base ne ""} {
            set path [file join $base spec values.csv]
        }
        if {[catch {sweep::values $path} table]} {
            puts stderr $table
            set table {}
        }
        dict set found $side $table
    }
    foreach row $rows {
        if {[dict get $row bench] ne $bench || $corner ni [dict get $row corners]} {
            continue
        }
        set cells {}
        set margins {}
        foreach side {base wire} {
            set key "[dict get $row name] $corner"
            if {[dict exists $found $side $key]} {
                set value [sweep::worst $row [dict get $found $side $key]]
                lappend cells [sweep::format_value $value]
                lappend margins [sweep::margin $row $value]
            } else {
                lappend cells "not measured"
                lappend margins ""
                incr missing
            }
        }
        lassign $margins before after
        set kept ""
        if {$before ne "" && $after ne ""} {
            if {$before > 0} {
                set kept [format "%.0f%%" [expr {100.0 * $after / $before}]]
            }
            if {$after < 0 && ![dict get $row stretch]} {
                set kept "out"
                incr outside
            }
        }
        set name [dict get $row name]
        if {[dict get $row stretch]} {
            append name " (stretch)"
        }
        lappend lines "| $name | $corner | [sweep::limit_text $row] | [dict get $row unit] | [join $cells { | }]\
            | [sweep::format_value $before] | [sweep::format_value $after] | $kept |"
    }
}

# RECORDED FIGURES
lappend lines "" "| Figure | Corner | 0.15 fF | [format %.2f [expr {$cwire * 1e15}]] fF |" "|---|---|---|---|"
foreach item $record {
    lassign [split $item .] bench figure
    foreach {run corner} $pairs {
        if {$run ne $bench} {
            continue
        }
        set cells {}
        foreach side {base wire} {
            set folder [file join $out $side $bench-$corner]
            if {$side eq "base" && $base ne ""} {
                set folder $base
            }
            if {[catch {sweep::printed [sweep::command_log $folder $bench $corner]} printed]
                    || ![dict exists $printed $figure]} {
                lappend cells "not printed"
                incr missing
            } else {
                lappend cells [dict get $printed $figure]
            }
        }
        lappend lines "| $item | $corner | [join $cells { | }] |"
    }
}

set text [join $lines \n]
set file [open [file join $out table.md] w]
puts $file $text
close $file
puts $text
puts "wire load table in [file join $out table.md]: $outside rows out of their limit, $missing figures not measured"
exit [expr {$missing > 0 || $outside > 0}]
