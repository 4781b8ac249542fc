source [file join [file dirname [info script]] .. lib oscillator.tcl]
source [file join [file dirname [info script]] .. lib loopdesign.tcl]

set dir [ngspice::env SIGNOFF_DIR]
set vdd [ngspice::env SIGNOFF_VDD]
set divide [expr {int([ngspice::env SIGNOFF_N 16])}]
if {$divide ni {10 12 14 16}} {
    error "N must be 10, 12, 14 or 16, not $divide"
}
set fref 400e6
set period [expr {1.0 / $fref}]
set target [expr {$divide * $fref}]
set started [clock milliseconds]

# BAND, TRIM AND PRESET
set middle [oscillator::sweep $dir bands [lmap band {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {list $band 0.35}]]
set band [loopdesign::nearest_band $middle $target]
set sweep [oscillator::fine $dir fine $band]
set trim [loopdesign::trim [lindex $sweep 0 1] [lindex $sweep end 1] $divide $fref]
set vpreset [measure::solve $sweep $target]
set kvco [measure::slope $sweep $vpreset]

puts "band = $band"
puts "trim = $trim"
puts [format "kvco_ghz_per_v = %.4f" [expr {$kvco / 1e9}]]

# LOOP DECK
proc deck {vdd band trim divide vpreset delay release stop} {
    set nsel [expr {$divide / 2 - 5}]
    set lines [list "eislock loop" [ngspice::preamble] ".include [ngspice::cell eislock_pll.spice]"]
    lappend lines {
* SUPPLY AND CONTROLS
* The supply ramps up so that the bias loops and the ring start from a defined state.
Vdd vdd 0 pwl(0 0 50p {vdd})
Ven en 0 {vdd}
Vpreset preset 0 0
Vsel1 vsel1 0 0
Vsel0 vsel0 0 {vdd}
Vbypass bypass 0 0
}
    foreach bit [ngspice::bits $band 4] k {3 2 1 0} {
        lappend lines "Vband$k band$k 0 [expr {$bit * $vdd}]"
    }
    foreach bit [ngspice::bits $trim 5] k {4 3 2 1 0} {
        lappend lines "Vtrim$k trim$k 0 [expr {$bit * $vdd}]"
    }
    foreach bit [ngspice::bits $nsel 2] k {1 0} {
        lappend lines "Vnsel$k nsel$k 0 [expr {$bit * $vdd}]"
    }
    set high [expr {$::period / 2 - 20e-12}]
    lappend lines \
        "* REFERENCE" \
        "Vref refsource 0 pulse(0 $vdd [format %.12g $delay] 20p 20p [format %.6g $high] [format %.6g $::period])" \
        "Rref refsource ref 50" \
        "Vhold hold 0 pwl(0 $vdd [format %.12g $release] $vdd [format %.12g [expr {$release + 20e-12}]] 0)"
    lappend lines {
* PLL AND SPINE LOAD
Xpll ref band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 nsel1 nsel0 hold preset vsel1 vsel0 bypass en
+ clkout fb vdd 0 eislock_pll
Cspine clkout 0 4f
* The spine repeater is its two-device equivalent, 108 fins of each type.
Nrepp spine clkout vdd vdd pmos_lvt nfin=108
Nrepn spine clkout 0 0 nmos_lvt nfin=108
Cspineout spine 0 2f
}
    lappend lines \
        ".ic v(xpll.vctrl)=[format %.6f $vpreset] v(xpll.[loopdesign::filter_node])=[format %.6f $vpreset]" \
        ".option method=trap" \
        ".save v(ref) v(fb) v(xpll.vctrl) i(vdd)" \
        ".end"
    return [join $lines \n]
}

# PHASE ALIGNMENT
# A first run with the detector held and the reference still finds the feedback edges.
# The settling run is the same deck until the detector is released half a cycle after a
# feedback edge, so its first reference edge can be placed to lead the next feedback edge
# by the chosen phase error. The dividers start from an arbitrary state, so the two runs
# must not differ before the release.
# Start-up moves the filter charge a little, so the preset is corrected from the
# feedback period of the held run until the start lies within 0.1% of N fref.
set step 30e-12
set quiet 1e-6
for {set attempt 1} {1} {incr attempt} {
    set run [ngspice::session $dir align$attempt [deck $vdd $band $trim $divide $vpreset $quiet $quiet 14e-9]]
    ngspice::send $run "tran 2p 14n 0 2p"
    ngspice::send $run "wrdata align.txt v(fb)"
    ngspice::finish $run
    lassign [ngspice::columns [file join $dir align$attempt align.txt] 1] times values
    ngspice::reached $times 14e-9
    set edges [measure::crossings $times $values [expr {$vdd / 2}] rise 4e-9]
    if {[llength $edges] < 3} {
        error "fewer than three feedback edges after 4 ns in the alignment run"
    }
    set start [expr {[measure::frequency $edges] * $divide}]
    set preset_ppm [expr {1e6 * ($start / $target - 1)}]
    if {abs($preset_ppm) <= 1000 || $attempt == 3} {
        break
    }
    set vpreset [expr {$vpreset + ($target - $start) / $kvco}]
}
puts [format "vctrl_preset_v = %.5f" $vpreset]
puts [format "preset_error_ppm = %.1f" $preset_ppm]
set release [expr {[lindex $edges 0] + $period / 2}]
set compare [expr {[lindex $edges 1] - $step}]
set delay [expr {$compare - 10e-12}]

# SETTLING RUN
set stop 600e-9
set run [ngspice::session $dir loop [deck $vdd $band $trim $divide $vpreset $delay $release $stop]]
set pauses {150e-9}
for {set t 175e-9} {$t < $stop - 1e-12} {set t [expr {$t + 25e-9}]} {
    lappend pauses $t
}
set window 20
ngspice::send $run "stop when time > [format %g [lindex $pauses 0]]"
ngspice::send $run "tran 2p [format %g $stop] 0 2p"
set index 0
while {1} {
    ngspice::send $run "wrdata loop.txt v(ref) v(fb) v(xpll.vctrl) i(vdd)"
    lassign [ngspice::columns [file join $dir loop loop.txt] 4] times ref fb vctrl supply
    set result [loopdesign::judge $times $ref $fb $vctrl $supply $vdd $compare $period $window]
    if {[dict get $result settled] || $index == [llength $pauses]} {
        break
    }
    incr index
    ngspice::send $run "delete all"
    if {$index < [llength $pauses]} {
        ngspice::send $run "stop when time > [format %g [lindex $pauses $index]]"
    }
    ngspice::send $run "resume"
}
set usage [ngspice::send $run "rusage all"]
ngspice::finish $run
if {![dict get $result settled]} {
    ngspice::reached $times $stop
}

# FIGURES
set frequency_ppm [dict get $result ppm]
set level [dict get $result vctrl]
set locked [expr {[dict get $result settled] && abs($frequency_ppm) <= 100 && $level >= 0.25 && $level <= 0.45}]
puts "locked = $locked"
puts [format "static_phase_error_nominal_ps = %.3f" [expr {[dict get $result error] * 1e12}]]
puts [format "initial_phase_error_ps = %.3f" [expr {[dict get $result initial] * 1e12}]]
puts [format "settle_ns = %.1f" [expr {[dict get $result settle] * 1e9}]]
puts [format "frequency_error_ppm = %.2f" $frequency_ppm]
puts [format "vctrl_locked_v = %.4f" $level]
puts [format "ripple_mv = %.4f" [expr {[dict get $result ripple] * 1e3}]]
puts [format "spur_dbc = %.2f" [measure::spur_dbc [dict get $result ripple] $kvco $fref]]
puts [format "power_mw = %.3f" [expr {[dict get $result power] * 1e3}]]
foreach line $usage {
    if {[regexp {^Total analysis time \(seconds\) = (\S+)} $line -> seconds]} {
        puts [format "loop_analysis_s = %.1f" $seconds]
    }
    if {[regexp {^Accepted timepoints = (\S+)} $line -> points]} {
        puts "loop_timepoints = $points"
    }
}
puts [format "job_wall_s = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
