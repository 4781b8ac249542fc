source [file join [file dirname [info script]] .. lib cputime.tcl]
source [file join [file dirname [info script]] .. lib ngspice.tcl]
source [file join [file dirname [info script]] .. lib measure.tcl]
source [file join [file dirname [info script]] .. lib mismatch.tcl]

set dir [ngspice::env SIGNOFF_DIR]
set vdd [ngspice::env SIGNOFF_VDD]
set codes {0 16 31}
set width 40e-12

# The bias generator feeds the pump as in the loop. Without the detector, the pump's
# logic levels come from sources through 100 ohm.
proc bench {sources} {
    set text [bias::pump_fixture]
    append text "Vout out 0 0.35\n"
    if {$sources} {
        append text {
Rup upsrc up 100
Rupb upbsrc upb 100
Rdn dnsrc dn 100
Rdnb dnbsrc dnb 100
Cup up 0 0.3f
Cupb upb 0 0.3f
Cdn dn 0 0.3f
Cdnb dnb 0 0.3f
}
    }
    return $text
}

# A transient deck's head, with the trim at code 16 unless another is given.
proc transient {title sources {code 16}} {
    set lines [list $title [ngspice::preamble] [bench $sources]]
    foreach bit [ngspice::bits $code 5] k {4 3 2 1 0} {
        lappend lines "Vtrim$k trim$k 0 [expr {$bit * $::vdd}]"
    }
    return $lines
}

# DC CURRENTS
set lines [list "pump currents" [ngspice::preamble] [bench 1]]
lappend lines "Vup upsrc 0 0" "Vupb upbsrc 0 $vdd" "Vdn dnsrc 0 0" "Vdnb dnbsrc 0 $vdd"
foreach bit [ngspice::bits 0 5] k {4 3 2 1 0} {
    lappend lines "Vtrim$k trim$k 0 0"
}
# A point that needs source stepping can stop 0.6% off in current at the default reltol,
# which is a fifth of the row's limit.
lappend lines ".option reltol=1e-4"
lappend lines ".control"
foreach code $codes {
    foreach bit [ngspice::bits $code 5] k {4 3 2 1 0} {
        lappend lines "alter Vtrim$k dc = [expr {$bit * $vdd}]"
    }
    foreach state {up down} {
        set up [expr {$state eq "up"}]
        lappend lines "alter Vup dc = [expr {$up * $vdd}]" "alter Vupb dc = [expr {(1 - $up) * $vdd}]"
        lappend lines "alter Vdn dc = [expr {(1 - $up) * $vdd}]" "alter Vdnb dc = [expr {$up * $vdd}]"
        lappend lines "dc Vout 0.25 0.45 0.01" "wrdata ${state}$code.txt i(Vout)" "destroy all"
    }
}
lappend lines "echo RUN COMPLETE" ".endc" ".end"
set currents [ngspice::run $dir currents [join $lines \n]]

set worst {}
foreach code $codes {
    lassign [ngspice::columns [file join $currents up$code.txt] 1] vout up
    lassign [ngspice::columns [file join $currents down$code.txt] 1] vout2 down
    if {$vout ne $vout2 || [llength $vout] != 21} {
        error "up and down sweeps of code $code do not cover the same 21 points"
    }
    set here {}
    foreach iup $up idown $down {
        lappend here [measure::mismatch_pct $iup [expr {-$idown}]]
    }
    lappend worst [measure::largest $here]
    puts [format "mismatch_code%d_pct = %.3f" $code [measure::largest $here]]
    puts [format "iup_code%d_ua = %.3f" $code [expr {[lindex $up 10] * 1e6}]]
    puts [format "idown_code%d_ua = %.3f" $code [expr {-[lindex $down 10] * 1e6}]]
    set current($code) [expr {([lindex $up 10] - [lindex $down 10]) / 2.0}]
}
puts [format "mismatch_pct = %.3f" [measure::largest $worst]]

# CHARGE PER PULSE
# Each case switches one side (or both) to the output for 40 ps, with 10 ps edges,
# and integrates the output current from before the pulse until it has died away.
set start 1.0e-9
set stop 2.5e-9
set high [format %g [expr {$width - 10e-12}]]
foreach case {up down both} {
    set up [expr {$case in {up both} ? $vdd : 0}]
    set dn [expr {$case in {down both} ? $vdd : 0}]
    set lines [transient "pump charge, $case" 1]
    lappend lines \
        "Vup upsrc 0 pulse(0 $up 1.2n 10p 10p $high 10n)" \
        "Vupb upbsrc 0 pulse($vdd [expr {$vdd - $up}] 1.2n 10p 10p $high 10n)" \
        "Vdn dnsrc 0 pulse(0 $dn 1.2n 10p 10p $high 10n)" \
        "Vdnb dnbsrc 0 pulse($vdd [expr {$vdd - $dn}] 1.2n 10p 10p $high 10n)" \
        ".option method=trap" ".control" \
        "tran 0.2p [format %g $stop] 0 0.5p" "wrdata $case.txt i(Vout)" \
        "echo RUN COMPLETE" ".endc" ".end"
    set folder($case) [ngspice::run $dir charge_$case [join $lines \n]]
}

foreach case {up down both} {
    lassign [ngspice::columns [file join $folder($case) $case.txt] 1] times values
    ngspice::reached $times $stop
    set window [expr {$stop - $start}]
    set rest [measure::integral $times $values 0.5e-9 $start]
    set rest [expr {$rest / (0.5e-9)}]
    set charge($case) [expr {[measure::integral $times $values $start $stop] - $rest * $window}]
}
set ideal [expr {$current(16) * $width}]
puts [format "charge_up_fc = %.4f" [expr {$charge(up) * 1e15}]]
puts [format "charge_down_fc = %.4f" [expr {-$charge(down) * 1e15}]]
puts [format "charge_ideal_fc = %.4f" [expr {$ideal * 1e15}]]
puts [format "charge_both_fc = %.4f" [expr {$charge(both) * 1e15}]]
puts [format "charge_offset_ps = %.3f" [expr {$charge(both) / $current(16) * 1e12}]]

# WITH THE DETECTOR
# The detector drives the pump from a reference and a feedback clock of equal phase. The
# net charge in a cycle is the offset that the loop must cancel with a phase error.
# The detector starts in hold, because its operating point is undefined at ff otherwise.
# Edges come at 1 ns and every 2.5 ns after it, and the last four cycles are counted.
set stop 12.75e-9
set lines [transient "pump driven by the detector" 0]
lappend lines \
    "Vrefclk refsource 0 pulse(0 $vdd 1n 20p 20p 1.23n 2.5n)" \
    "Rrefclk refsource ref 50" \
    "Vfbclk fbsource 0 pulse(0 $vdd 1n 20p 20p 1.23n 2.5n)" \
    "Rfbclk fbsource fb 50" \
    "Vhold hold 0 pwl(0 $vdd 0.5n $vdd 0.52n 0)" \
    "Xpfd ref fb hold up upb dn dnb vdd 0 eislock_pfd" \
    ".option method=trap" ".control" \
    "tran 0.5p [format %g $stop] 0 1p" "wrdata detector.txt i(Vout) v(up)-v(upb) v(dn)-v(dnb)" \
    "echo RUN COMPLETE" ".endc" ".end"
set detector [ngspice::run $dir detector [join $lines \n]]
lassign [ngspice::columns [file join $detector detector.txt] 3] times values up dn
ngspice::reached $times $stop
set cycles 4
set net [expr {[measure::integral $times $values [expr {$stop - $cycles * 2.5e-9}] $stop] / $cycles}]
puts [format "detector_charge_fc = %.4f" [expr {$net * 1e15}]]
puts [format "detector_offset_ps = %.3f" [expr {$net / $current(16) * 1e12}]]

# The last pulse pair, timed where each steering pair's gates cross.
set last 10.9e-9
lassign [mismatch::width $times $up $last] up_rise up_width
lassign [mismatch::width $times $dn $last] dn_rise dn_width
set skew [expr {max(abs($up_rise - $dn_rise), abs($up_rise + $up_width - $dn_rise - $dn_width))}]
puts [format "pulse_up_ps = %.2f" [expr {$up_width * 1e12}]]
puts [format "pulse_down_ps = %.2f" [expr {$dn_width * 1e12}]]
puts [format "pulse_skew_ps = %.2f" [expr {$skew * 1e12}]]

# ONE SIDE ONLY
# Only one side pulses to the output, half of each cycle for 100 ns at code 31, as while
# the loop pulls in from far off frequency. The dump buffer then carries the whole pump
# current of the idle side, and the dump node must stay near the output.
set stop 100e-9
set on [format %g [expr {1.25e-9 - 10e-12}]]
foreach side {up down} {
    set up [expr {$side eq "up" ? $vdd : 0}]
    set dn [expr {$side eq "down" ? $vdd : 0}]
    set lines [transient "pump one side, $side" 1 31]
    lappend lines \
        "Vup upsrc 0 pulse(0 $up 1n 10p 10p $on 2.5n)" \
        "Vupb upbsrc 0 pulse($vdd [expr {$vdd - $up}] 1n 10p 10p $on 2.5n)" \
        "Vdn dnsrc 0 pulse(0 $dn 1n 10p 10p $on 2.5n)" \
        "Vdnb dnbsrc 0 pulse($vdd [expr {$vdd - $dn}] 1n 10p 10p $on 2.5n)" \
        ".option method=trap" ".control" \
        "tran 1p [format %g $stop] 0 20p" "wrdata side.txt v(xcp.dump)-v(out)" \
        "echo RUN COMPLETE" ".endc" ".end"
    set sided [ngspice::run $dir side_$side [join $lines \n]]
    lassign [ngspice::columns [file join $sided side.txt] 1] times values
    ngspice::reached $times $stop
    set settled {}
    foreach t $times v $values {
        if {$t >= 10e-9} {
            lappend settled [expr {abs($v)}]
        }
    }
    puts [format "dump_offset_%s_mv = %.2f" $side [expr {[measure::largest $settled] * 1e3}]]
}

cputime::report
