namespace eval logicbench {
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
    variable rtl {
        rtl/eislock_pkg.sv
        rtl/eislock_count.sv
        rtl/eislock_band.sv
        rtl/eislock_trim.sv
        rtl/eislock_lockdet.sv
        rtl/eislock_seq.sv
        rtl/eislock_mod.sv
        rtl/eislock_ctrl.sv
    }
    variable sources [concat $rtl tests/logic/eislock_plant.sv tests/logic/eislock_tb.sv]
    # The mean-modulus cases, 2^20 feedback cycles each, run from a Verilator build of the
    # same logic.
    variable mean_sources [concat $rtl tests/logic/eislock_mean_tb.sv]
}
source [file join $logicbench::root lib cputime.tcl]

# OUTPUT OF THE TESTBENCH
# Every line of the run is either the testbench's own (prefix "logic: ") or the simulator's
# note that $finish was called, in Icarus's words or Verilator's. The summary must agree
# with the case lines before it. A fractional case names itself in a FRACTIONAL line before
# its case line, and a MEAN line inside it gives the sum of y over its cycles, in half
# oscillator cycles.
proc logicbench::parse {text} {
    set cases 0
    set failures 0
    set fail_lines 0
    set fractional 0
    set fractional_name {}
    set mean {}
    set means {}
    set pending {}
    set misses {}
    set notes {}
    set summary {}
    set complete 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {$complete} {
            if {[regexp {^\S+:\d+: \$finish called at } $line] || [regexp {^- \S+:\d+: Verilog \$finish$} $line]} {
                continue
            }
            error "line $number follows the end of the run: $line"
        }
        if {![regexp {^logic: (.*)$} $line -> body]} {
            error "line $number is not testbench output: $line"
        }
        if {[regexp {^CASE (\S+) (PASS|MISS) checks = (\d+) failures = (\d+)$} $body -> name verdict checks count]} {
            if {$summary ne ""} {
                error "line $number: case $name after the summary"
            }
            if {($verdict eq "PASS") != ($count == 0) || $checks == 0 || $count > $checks} {
                error "line $number: case $name reads $verdict with $count of $checks checks failed"
            }
            if {[llength [lsearch -all -exact $pending $name]] != $count} {
                error "line $number: case $name counts $count failures but [llength [lsearch -all -exact $pending $name]] FAIL lines name it"
            }
            if {[llength $pending] != $count} {
                error "line $number: FAIL lines of another case precede case $name"
            }
            if {$fractional_name ne "" && $fractional_name ne $name} {
                error "line $number: case $name follows the FRACTIONAL line of $fractional_name"
            }
            if {$fractional_name ne ""} {
                incr fractional
            }
            if {$mean ne ""} {
                lappend means $name $mean
            }
            set fractional_name {}
            set mean {}
            set pending {}
            incr cases
            incr failures $count
            if {$verdict eq "MISS"} {
                lappend misses $name
            }
        } elseif {[regexp {^FAIL (\S+): (.+)$} $body -> name message]} {
            lappend pending $name
            incr fail_lines
        } elseif {[regexp {^FRACTIONAL (\S+)$} $body -> name]} {
            if {$summary ne "" || $fractional_name ne ""} {
                error "line $number: FRACTIONAL $name outside the cases"
            }
            set fractional_name $name
        } elseif {[regexp {^MEAN (\S+) whole = (\d+) fraction = (\d+) cycles = (\d+) half_cycles = (\d+)$} $body -> name whole fraction cycles half]} {
            if {$name ne $fractional_name || $mean ne ""} {
                error "line $number: mean of $name outside its fractional case"
            }
            set mean [mean_error $whole $fraction $cycles $half]
        } elseif {[regexp {^NOTE (.+)$} $body -> message]} {
            lappend notes $message
        } elseif {[regexp {^ERROR (.+)$} $body -> message]} {
            lappend notes "error: $message"
        } elseif {[regexp {^SUMMARY cases = (\d+) failures = (\d+) reset_unknowns = (\d+)$} $body -> total failed unknowns]} {
            if {$summary ne ""} {
                error "line $number: a second summary"
            }
            set summary [list $total $failed $unknowns]
        } elseif {$body eq "COMPLETE"} {
            if {$summary eq ""} {
                error "line $number: the run completes without a summary"
            }
            set complete 1
        } else {
            error "line $number is garbled: $line"
        }
    }
    if {$summary eq ""} {
        error "the run printed no summary"
    }
    if {!$complete} {
        error "the run did not complete"
    }
    if {[llength $pending] > 0} {
        error "FAIL lines after the last case: [join $pending {, }]"
    }
    if {$fractional_name ne ""} {
        error "FRACTIONAL $fractional_name has no case line"
    }
    lassign $summary total failed unknowns
    if {$total != $cases || $failed != $failures} {
        error "the summary reads $total cases and $failed failures, the case lines $cases and $failures"
    }
    return [dict create cases $cases failures $failures reset_unknowns $unknowns misses $misses notes $notes \
        fractional_cases $fractional means $means]
}

# Two parsed runs as one: cases, failures, unknowns and fractional cases add up, and misses,
# notes and means follow each other in order.
proc logicbench::combine {first second} {
    set counts {cases failures reset_unknowns fractional_cases}
    set lists {misses notes means}
    foreach name [concat $counts $lists] {
        foreach run [list $first $second] {
            if {![dict exists $run $name]} {
                error "a parsed run has no $name"
            }
        }
    }
    set result [dict create]
    foreach name $counts {
        dict set result $name [expr {[dict get $first $name] + [dict get $second $name]}]
    }
    foreach name $lists {
        dict set result $name [concat [dict get $first $name] [dict get $second $name]]
    }
    return $result
}

# MEAN MODULUS
# mean - (I + F) in LSBs of F, with the mean y / 2 over the cycles and F in 1/65536.
proc logicbench::mean_error {whole fraction cycles half} {
    if {$cycles == 0 || $fraction > 65535} {
        error "a mean of $cycles cycles at fraction $fraction"
    }
    return [expr {double($half * 32768 - $cycles * ($whole * 65536 + $fraction)) / $cycles}]
}

# The largest |error| over name, error pairs.
proc logicbench::worst_mean {means} {
    if {[llength $means] == 0} {
        error "the run printed no mean-modulus case"
    }
    set worst -1.0
    foreach {name value} $means {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# RUN
proc logicbench::main {} {
    variable root
    variable sources
    variable mean_sources
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join $root build logic]
    }
    file mkdir $dir
    set image [file join $dir logic.vvp]
    set log [file join $dir logic.log]
    set paths [lmap source $sources {file join $root $source}]

    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} output]} {
        error "iverilog failed: $output"
    }
    if {[catch {exec vvp -n $image +tables=[file join $root tests cases logic] 2>@1} output]} {
        error "vvp failed: $output"
    }
    set out [open $log w]
    puts $out $output
    close $out

    # MEAN MODULUS RUN
    # One compile job, and the build's own report left out
    set build [file join $dir mean]
    file delete -force $build
    set mean_paths [lmap source $mean_sources {file join $root $source}]
    if {[catch {exec verilator --binary --timing -j 1 --Mdir $build --top-module eislock_mean_tb \
            {*}$mean_paths 2>@1} built]} {
        error "verilator failed: $built"
    }
    if {[catch {exec [file join $build Veislock_mean_tb] +verilator+quiet 2>@1} mean_output]} {
        error "the mean-modulus run failed: $mean_output"
    }
    set out [open [file join $dir mean.log] w]
    puts $out $mean_output
    close $out

    set result [combine [parse $output] [parse $mean_output]]
    foreach note [dict get $result notes] {
        puts "note: $note"
    }
    foreach miss [dict get $result misses] {
        puts "listed miss: $miss"
    }
    foreach {name value} [dict get $result means] {
        puts [format "note: mean modulus of %s off by %.4f LSB of F" $name $value]
    }
    set worst [worst_mean [dict get $result means]]
    foreach name {failures cases reset_unknowns fractional_cases} {
        puts "$name = [dict get $result $name]"
    }
    puts [format "mean_modulus_error_lsb = %.4f" $worst]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logicbench::main} message]} {
        puts stderr "logic bench: $message"
        exit 1
    }
    cputime::report
}
