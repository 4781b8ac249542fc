#!/usr/bin/env tclsh

set modelDir [file dirname [file normalize [info script]]]
set repoDir [file dirname $modelDir]
foreach library {model loopdesign} {
    source [file join $repoDir lib $library.tcl]
}

# PARAMETERS THAT MAY BE SET
# The band is a straight line through N fref at v0 with kgain GHz/V for each GHz.
set values [dict create fref 400e6 ndiv 16 icp 144e-6 r1 475 c1 180e-12 c2 5.2e-12 \
    kgain 1.67 v0 0.35 step 30e-12 reset 33e-12 cycles 240 mismatch 0 leak 0]

proc usage {} {
    puts stderr "usage: tclsh run_loop.tcl ?-build dir? ?-run name? ?-param value ...?"
    puts stderr "parameters: [dict keys $::values]"
    exit 2
}

proc fail {message} {
    puts stderr "run_loop: $message"
    exit 1
}

# ARGUMENTS
set buildDir [file join $repoDir build model]
set runName ""
if {[llength $argv] % 2} usage
foreach {option value} $argv {
    set name [string range $option 1 end]
    if {[string index $option 0] ne "-"} usage
    switch -- $name {
        build { set buildDir [file normalize $value] }
        run { set runName $value }
        default {
            if {![dict exists $values $name]} usage
            if {![string is double -strict $value]} { fail "$option needs a number, got '$value'" }
            dict set values $name $value
        }
    }
}
dict with values {}
if {$runName eq ""} { set runName "loop_n[expr {int($ndiv)}]" }

# BAND
set target [expr {$ndiv * $fref}]
set kvco [expr {$kgain * $target}]
set curve {}
foreach v {0.25 0.30 0.35 0.40 0.45} {
    lappend curve [list $v [expr {$target + $kvco * ($v - $v0)}]]
}

# LOOP EQUATIONS
set loop [dict create icp $icp kvco $kvco ndiv $ndiv fref $fref r1 $r1 c1 $c1 c2 $c2]
if {[catch {
    set zero [loopdesign::zero $loop]
    set crossover [loopdesign::crossover $loop]
    set phaseMargin [loopdesign::phase_margin $loop]
    set bandwidth [loopdesign::bandwidth $loop]
} message]} { fail $message }

# STEP RUN
set params [dict create ndiv $ndiv fref $fref icp $icp r1 $r1 c1 $c1 c2 $c2 curve $curve \
    step $step reset $reset cycles [expr {int($cycles)}] mismatch $mismatch leak $leak]
file mkdir $buildDir
set start [clock milliseconds]
if {[catch {model::step $buildDir $runName $params} result]} { fail $result }
set wallTime [expr {([clock milliseconds] - $start) / 1000.0}]

# REPORT
proc figure {name value {format %.4g}} {
    puts [format "%-24s = $format" $name $value]
}

puts "run = [file join $buildDir $runName]"
figure ndiv [expr {int($ndiv)}] %d
figure icp_ua [expr {$icp * 1e6}]
figure kvco_ghz_per_v [expr {$kvco * 1e-9}]
figure zero_mhz [expr {$zero * 1e-6}]
figure crossover_mhz [expr {$crossover * 1e-6}]
figure phase_margin_deg $phaseMargin
figure bandwidth_mhz [expr {$bandwidth * 1e-6}]
figure first_error_ps [expr {[lindex [dict get $result errors] 0] * 1e12}]
figure undershoot_ps [expr {[measure::smallest [dict get $result errors]] * 1e12}]
figure cycles [llength [dict get $result errors]] %d
figure wall_s $wallTime
figure settled [dict get $result settled] %d
figure settle_ns [expr {[dict get $result settle_s] * 1e9}]
figure static_phase_error_ps [expr {[dict get $result final] * 1e12}]
exit [expr {![dict get $result settled]}]
