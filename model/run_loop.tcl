#!/usr/bin/env tclsh

set modelDir [file dirname [file normalize [info script]]]
set repoDir [file dirname $modelDir]
foreach library {measure ngspice loopdesign} {
    source [file join $repoDir lib $library.tcl]
}

# DECK PARAMETERS THAT MAY BE SET
set deckParams {fref ndiv icp mismatch leak r1 c1 c2 rscale cscale f0 kgain kvco v0 tfirst tskew tstop tmax tgate treset}

# SETTLING WINDOW
set windowCycles 20
set windowSpread 0.5e-12

proc usage {} {
    puts stderr "usage: tclsh run_loop.tcl ?-build dir? ?-run name? ?-param value ...?"
    puts stderr "parameters: $::deckParams"
    exit 2
}

proc fail {message} {
    puts stderr "run_loop: $message"
    exit 1
}

# ARGUMENTS
set buildDir [file join $repoDir build model]
set runName ""
set overrides [dict create]
if {[llength $argv] % 2} usage
foreach {option value} $argv {
    set name [string range $option 1 end]
    if {[string index $option 0] ne "-"} usage
    switch -- $name {
        build { set buildDir [file normalize $value] }
        run { set runName $value }
        default {
            if {$name ni $deckParams} usage
            if {![string is double -strict $value]} { fail "$option needs a number, got '$value'" }
            dict set overrides $name $value
        }
    }
}

# DECK DEFAULTS
# Values are read from the deck, so the loop equations below use what ngspice runs.
set deckFile [file join $modelDir eislock_loop.sp]
set handle [open $deckFile]
set deckText [read $handle]
close $handle

proc deck_value {name} {
    if {[dict exists $::overrides $name]} { return [dict get $::overrides $name] }
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $::deckText -> text]} {
        fail "no .param $name in the deck"
    }
    return $text
}

set values [dict create]
foreach name {fref ndiv icp r1 c1 c2 rscale cscale kgain v0 tskew tstop tmax} {
    set text [deck_value $name]
    if {![string is double -strict $text]} { fail ".param $name is not a plain number ($text)" }
    dict set values $name $text
}
dict with values {}
set kvco [deck_value kvco]
if {![string is double -strict $kvco]} {
    set kvco [expr {$kgain*$ndiv*$fref}]
}
if {$ndiv != int($ndiv) || $ndiv < 2 || int($ndiv) % 2} { fail "ndiv must be an even integer" }
if {$tmax > 2e-12} { fail "tmax above 2 ps" }
if {$tstop > 600e-9} { fail "tstop above 600 ns" }
set tref [expr {1.0/$fref}]

# LOOP EQUATIONS
set loop [dict create icp $icp kvco $kvco ndiv $ndiv fref $fref \
    r1 [expr {$r1*$rscale}] c1 [expr {$c1*$cscale}] c2 [expr {$c2*$cscale}]]
if {[catch {
    set zero [loopdesign::zero $loop]
    set pole [loopdesign::pole $loop]
    set crossover [loopdesign::crossover $loop]
    set phaseMargin [loopdesign::phase_margin $loop]
    set bandwidth [loopdesign::bandwidth $loop]
    set peaking [loopdesign::peaking $loop]
} message]} { fail $message }

# RUN DECK
# Each override replaces its .param line, so the run folder keeps the exact deck that ran.
if {$runName eq ""} { set runName "loop_n[expr {int($ndiv)}]" }
set runText $deckText
dict for {name value} $overrides {
    set count [regsub -line "^\\.param\\s+$name\\s*=.*\$" $runText ".param $name = $value" runText]
    if {$count != 1} { fail ".param $name appears $count times in the deck" }
}

# OSCILLATOR MODEL
set vaFile [file join $modelDir eislock_osc.va]
set osdiFile [file join $buildDir eislock_osc.osdi]
if {![file exists $osdiFile] || [file mtime $osdiFile] < [file mtime $vaFile]} {
    if {[catch {exec openvaf $vaFile -o $osdiFile 2>@1} message]} { fail "openvaf: $message" }
}
set runDir [file join $buildDir $runName]
file mkdir $runDir
file copy -force $osdiFile [file join $runDir eislock_osc.osdi]

# SIMULATION
# The folder keeps the deck as $runName.sp with its log beside it.
file delete [file join $runDir loop.dat] [file join $runDir phase_error.dat]
set start [clock milliseconds]
if {[catch {ngspice::run $buildDir $runName [string trimright $runText]} message]} { fail $message }
set wallTime [expr {([clock milliseconds] - $start)/1000.0}]
set handle [open [file join $runDir $runName.log]]
set log [read $handle]
close $handle
if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $log -> cpuTime]} {
    fail "ngspice printed no analysis time"
}
regexp -line {^Accepted timepoints = (\S+)} $log -> timePoints

# WAVEFORMS
set handle [open [file join $runDir loop.dat]]
gets $handle header
if {[llength $header] != 4 || [lindex $header 1] ne "v(ref)" || [lindex $header 2] ne "v(fb)"} {
    fail "unexpected columns in loop.dat: $header"
}
set times {}
set refSamples {}
set fbSamples {}
set vctrlSamples {}
while {[gets $handle line] >= 0} {
    lassign $line time ref fb vctrl
    lappend times $time
    lappend refSamples $ref
    lappend fbSamples $fb
    lappend vctrlSamples $vctrl
}
close $handle
if {[llength $times] < 1000} { fail "loop.dat holds only [llength $times] points" }
if {[catch {ngspice::reached $times $tstop} message]} { fail $message }

# EDGES
# The probes swing 0 to 1.
if {[catch {
    set refEdges [measure::crossings $times $refSamples 0.5 rise]
    set fbEdges [measure::crossings $times $fbSamples 0.5 rise]
} message]} { fail $message }
if {[llength $refEdges] < $windowCycles + 1 || [llength $fbEdges] < $windowCycles + 1} {
    fail "too few edges (ref [llength $refEdges], fb [llength $fbEdges])"
}

# PHASE ERROR
if {[catch {measure::phase_errors $refEdges $fbEdges $tref} errors]} { fail $errors }
if {abs([lindex $errors 0] - $tskew) > 0.1e-12} {
    fail "first phase error [lindex $errors 0] s, not $tskew s, so the start is misaligned"
}

set handle [open [file join $runDir phase_error.dat] w]
puts $handle "cycle ref_edge_s phase_error_s"
set cycle 0
foreach refEdge $refEdges error $errors {
    puts $handle "[incr cycle] $refEdge $error"
}
close $handle

# SETTLING
set settled [measure::settled $errors $windowCycles $windowSpread]

# FINAL VALUE
# A slow undershoot can pass the window test at its turning point, so we also give
# the time from which the error never again leaves the final window mean by more
# than half the window spread.
set final [lrange $errors end-[expr {$windowCycles - 1}] end]
set finalSpread [measure::spread $final]
set finalMean [measure::mean $final]
set held -1
if {$finalSpread < $windowSpread} {
    set held [llength $errors]
    while {$held > 0 && abs([lindex $errors $held-1] - $finalMean) <= $windowSpread/2} {
        incr held -1
    }
}
set undershoot [measure::smallest $errors]

# REPORT
proc figure {name value {format %.4g}} {
    puts [format "%-28s = $format" $name $value]
}

puts "run = $runDir"
figure ndiv [expr {int($ndiv)}] %d
figure icp_ua [expr {$icp*1e6}]
figure r1_kohm [expr {$r1*1e-3}]
figure c1_pf [expr {$c1*1e12}]
figure c2_pf [expr {$c2*1e12}]
figure kvco_ghz_per_v [expr {$kvco*1e-9}]
figure zero_mhz [expr {$zero*1e-6}]
figure pole_mhz [expr {$pole*1e-6}]
figure crossover_mhz [expr {$crossover*1e-6}]
figure phase_margin_deg $phaseMargin
figure bandwidth_mhz [expr {$bandwidth*1e-6}]
figure peaking_db $peaking
figure first_error_ps [expr {[lindex $errors 0]*1e12}]
figure cpu_s $cpuTime
figure wall_s $wallTime
figure time_points $timePoints %d
figure cycles [llength $errors] %d
figure undershoot_ps [expr {$undershoot*1e12}]
figure final_error_ps [expr {$finalMean*1e12}]
if {$held >= 0} {
    figure hold_ns [expr {([lindex $refEdges $held] - [lindex $refEdges 0])*1e9}]
}

if {$settled < 0} {
    figure settled 0 %d
    figure last_spread_ps [expr {$finalSpread*1e12}]
    exit 1
}

set stepTime [lindex $refEdges 0]
set windowStart [lindex $refEdges $settled]
set windowEnd [expr {[lindex $refEdges [expr {$settled + $windowCycles - 1}]] + $tref}]
set window [lrange $errors $settled [expr {$settled + $windowCycles - 1}]]
set windowSamples {}
foreach time $times vctrl $vctrlSamples {
    if {$time >= $windowStart && $time <= $windowEnd} {
        lappend windowSamples $vctrl
    }
}
set windowFb [lmap refEdge [lrange $refEdges $settled [expr {$settled + $windowCycles - 1}]] error $window {
    expr {$refEdge + $error}
}]
set fbFrequency [measure::frequency $windowFb]

figure settled 1 %d
figure settle_start_ns [expr {($windowStart - $stepTime)*1e9}]
figure settle_end_ns [expr {($windowEnd - $stepTime)*1e9}]
figure settle_spread_ps [expr {[measure::spread $window]*1e12}]
figure static_phase_error_ps [expr {[measure::mean $window]*1e12}]
figure ripple_mv [expr {[measure::amplitude $windowSamples]*1e3}]
figure vctrl_v [expr {([measure::largest $windowSamples] + [measure::smallest $windowSamples])/2}]
figure frequency_error_ppm [expr {($fbFrequency/$fref - 1)*1e6}]
