package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib model.tcl]

set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1) <= $tolerance}]
}

# A filter response of known parts, {frequencies real imaginary}.
proc response {r1 c1 c2} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {1e4 * 10 ** ($k / 10.0)}]
        lassign [model::filter_impedance $r1 $c1 $c2 [expr {2 * $::pi * $f}]] zr zi
        lappend frequencies $f
        lappend real $zr
        lappend imaginary $zi
    }
    return [list $frequencies $real $imaginary]
}

# LINEAR ALGEBRA

test squares-known {an exact system of three unknowns is solved} -body {
    lmap value [model::least_squares {{1 0 0 2} {0 2 0 6} {1 1 1 6} {0 0 1 1}}] {format %.6f $value}
} -result {2.000000 3.000000 1.000000}

test squares-singular {a column of zeros fails} -body {
    model::least_squares {{1 0 2} {2 0 4}}
} -returnCodes error -match glob -result {*singular*}

# FILTER FIT

test filter-known {R1, C1 and C2 come back from their own response} -body {
    set fit [model::fit_filter {*}[response 1.9e3 45e-12 1.3e-12]]
    list [near [dict get $fit r1] 1.9e3 1e-6] [near [dict get $fit c1] 45e-12 1e-6] [near [dict get $fit c2] 1.3e-12 1e-6]
} -result {1 1 1}

test filter-c1-doubled {a response with C1 doubled gives C1 twice as large, the rest unchanged} -body {
    set fit [model::fit_filter {*}[response 1.9e3 90e-12 1.3e-12]]
    list [near [dict get $fit c1] 90e-12 1e-6] [near [dict get $fit r1] 1.9e3 1e-6] [near [dict get $fit c2] 1.3e-12 1e-6]
} -result {1 1 1}

test filter-swapped {C1 and C2 swapped are told apart} -body {
    set fit [model::fit_filter {*}[response 1.9e3 1.3e-12 45e-12]]
    list [near [dict get $fit c1] 1.3e-12 1e-5] [near [dict get $fit c2] 45e-12 1e-5]
} -result {1 1}

test filter-resistor {a plain resistor does not fit the filter} -body {
    model::fit_filter {1e4 1e5 1e6 1e7} {1e3 1e3 1e3 1e3} {0 0 0 0}
} -returnCodes error -match regexp -result {does not fit|singular}

test filter-garbled {a garbled impedance fails} -body {
    lassign [response 1.9e3 45e-12 1.3e-12] frequencies real imaginary
    lset real 7 1.2e3x
    model::fit_filter $frequencies $real $imaginary
} -returnCodes error -match glob -result {*not a finite number*}

test filter-short {a response with an imaginary part missing fails} -body {
    lassign [response 1.9e3 45e-12 1.3e-12] frequencies real imaginary
    model::fit_filter $frequencies $real [lrange $imaginary 0 end-1]
} -returnCodes error -match glob -result {*one real and one imaginary*}

# TUNING CURVES

test curve-cubic {a cubic comes back from eleven of its points} -body {
    set points {}
    for {set k 0} {$k <= 10} {incr k} {
        set v [expr {0.25 + 0.02 * $k}]
        set x [expr {$v - 0.35}]
        lappend points [list $v [expr {6.4e9 + 10e9 * $x - 8e9 * $x ** 2 + 20e9 * $x ** 3}]]
    }
    set curve [model::fit_curve $points]
    list [near [dict get $curve c0] 6.4e9 1e-9] [near [dict get $curve c1] 10e9 1e-6] \
        [near [dict get $curve c2] -8e9 1e-6] [near [dict get $curve c3] 20e9 1e-5]
} -result {1 1 1 1}

test curve-three {three points give the quadratic through them} -body {
    set curve [model::fit_curve {{0.45 5.0e9} {0.25 3.0e9} {0.35 4.2e9}}]
    list [format %.4g [model::curve_value $curve 0.25]] [format %.4g [model::curve_value $curve 0.35]] \
        [format %.4g [model::curve_value $curve 0.45]] [format %.4g [dict get $curve c3]]
} -result {3e+09 4.2e+09 5e+09 0}

test curve-outside {outside its range a curve goes on along its end slope} -body {
    set curve [model::fit_curve {{0.25 3.0e9} {0.35 4.2e9} {0.45 5.0e9}}]
    set slope [model::curve_slope $curve 0.45]
    list [format %.4g $slope] [expr {abs([model::curve_value $curve 0.50] - 5.0e9 - 0.05 * $slope) < 1}]
} -result {6e+09 1}

test curve-solve {the control voltage for a frequency is found on the curve} -body {
    set curve [model::fit_curve {{0.25 3.0e9} {0.35 4.0e9} {0.45 5.0e9}}]
    format %.6f [model::curve_solve $curve 4.5e9]
} -result 0.400000

test curve-solve-outside {a frequency beyond the curve fails} -body {
    model::curve_solve [model::fit_curve {{0.25 3.0e9} {0.35 4.0e9} {0.45 5.0e9}}] 5.5e9
} -returnCodes error -match glob -result {*outside the curve*}

test curve-falling {a falling curve cannot be solved} -body {
    model::curve_solve [model::fit_curve {{0.25 5.0e9} {0.35 4.0e9} {0.45 3.0e9}}] 4.5e9
} -returnCodes error -match glob -result {*does not rise*}

test curve-outlier {a point a factor of 2 off the other ten fails the fit} -body {
    set points {}
    for {set k 0} {$k <= 10} {incr k} {
        set v [expr {0.25 + 0.02 * $k}]
        lappend points [list $v [expr {4e9 + 8e9 * ($v - 0.35)}]]
    }
    lset points 4 1 [expr {2 * [lindex $points 4 1]}]
    model::fit_curve $points
} -returnCodes error -match glob -result {*misses the point*}

test curve-garbled {a garbled frequency fails} -body {
    model::fit_curve {{0.25 3.0e9} {0.35 nan} {0.45 5.0e9}}
} -returnCodes error -match glob -result {*not a finite number*}

test curve-double {two points at one control voltage fail} -body {
    model::fit_curve {{0.25 3.0e9} {0.25 3.1e9} {0.45 5.0e9}}
} -returnCodes error -match glob -result {*two points*}

# NGSPICE OUTPUT

test table-known {a wrdata table is read by columns} -body {
    model::read_table [file join $cases model_table.txt] {zr zi} frequency
} -result {{10000.0 100000.0 1000000.0} {1950.0 1800.0 1790.0} {-340000.0 -34000.0 -3500.0}}

test table-cut {a row with a column missing fails} -body {
    model::read_table [file join $cases model_table_cut.txt] {zr zi} frequency
} -returnCodes error -match glob -result {*expected 3 columns*}

test table-header {columns other than those asked for fail} -body {
    model::read_table [file join $cases model_table.txt] {zi zr} frequency
} -returnCodes error -match glob -result {*has the columns*}

# COLD START WAVEFORMS
# Presets at the middle level to 40 ns, the low level to 80 ns and the high level to
# 120 ns, then the loop closed. Rows after the end are zero, as linearize leaves them.
proc cold_file {path end} {
    set out [open $path w]
    puts $out "time v(vctrl) v(preset) v(sel1) v(sel0) v(hold) v(locked) v(calfail) v(bandcode) v(trimcode) v(nselcode)"
    for {set t 0} {$t <= 200} {incr t} {
        if {$t > $end} {
            set row [lrepeat 10 0]
        } elseif {$t <= 40} {
            set row {0.35 1 0 1 1 0 0 5 13 1}
        } elseif {$t <= 80} {
            set row {0.26 1 0 0 1 0 0 5 13 1}
        } elseif {$t <= 120} {
            set row {0.44 1 1 0 1 0 0 5 13 1}
        } else {
            set row {0.33 0 0 1 0 0 0 5 13 1}
        }
        puts $out "[expr {$t * 1e-9}] $row"
    }
    close $out
    return $path
}
set names {v(vctrl) v(preset) v(sel1) v(sel0) v(hold) v(locked) v(calfail) v(bandcode) v(trimcode) v(nselcode)}

test cold-locked {a run that stopped at lock gives its lock time, codes and trim levels} -body {
    set path [cold_file [file join [temporaryDirectory] cold_locked.dat] 150.5]
    set result [model::read_cold $path $names 150.5e-9]
    list [format %.1f [expr {[dict get $result lock_s] * 1e9}]] [dict get $result locked] \
        [dict get $result band] [dict get $result trim] [dict get $result nsel] \
        [dict get $result trim_low_v] [dict get $result trim_high_v]
} -result {140.5 1 5 13 1 0.26 0.44}

test cold-unlocked {a run that reached its stop time unlocked gives the stop time} -body {
    set model::stop 200e-9
    set path [cold_file [file join [temporaryDirectory] cold_unlocked.dat] 200]
    set result [model::read_cold $path $names 200e-9]
    list [format %.1f [expr {[dict get $result lock_s] * 1e9}]] [dict get $result locked]
} -cleanup {
    set model::stop 5.5e-6
} -result {190.0 0}

test cold-short {a run that ended early without lock is not taken for lock} -body {
    set path [cold_file [file join [temporaryDirectory] cold_short.dat] 200]
    model::read_cold $path $names 0.5e-9
} -returnCodes error -match glob -result {*before its first nanosecond*}

# SETTLING

test settling-known {a decay settles where its window first stays within 0.5 ps} -body {
    set errors [lmap k [lsort -integer [lmap k [lrepeat 200 0] {incr count}]] {expr {30e-12 * exp(-$k / 10.0)}}]
    lindex [model::settling $errors] 0
} -result 39

test settling-floor {a turning point that the tail leaves again does not count as settled} -body {
    set errors {}
    for {set k 0} {$k < 200} {incr k} {
        lappend errors [expr {$k < 60 ? 30e-12 * exp(-$k / 8.0) : 2e-12 * (1 - exp(-($k - 60) / 40.0))}]
    }
    set index [lindex [model::settling $errors] 0]
    expr {$index > 60}
} -result 1

test settling-never {a run that keeps moving is not settled} -body {
    set errors [lmap k [lrepeat 100 0] {expr {[incr step] * 0.1e-12}}]
    lindex [model::settling $errors] 0
} -result -1

# PULSES

test pulse-known {two pulses of 40 and 44 ps give a mean of 42 ps} -body {
    set times {0 1e-9 1.01e-9 1.04e-9 1.05e-9 2e-9 2.01e-9 2.044e-9 2.054e-9 3e-9}
    set values {0 0 1 1 0 0 1 1 0 0}
    format %.2f [expr {[model::pulse_width $times $values 0.5 0.5e-9] * 1e12}]
} -result 42.00

test pulse-one {a single pulse is not enough} -body {
    model::pulse_width {0 1e-9 1.01e-9 1.04e-9 1.05e-9 2e-9} {0 0 1 1 0 0} 0.5 0.5e-9
} -returnCodes error -match glob -result {*only 1 whole pulses*}

# PRESET SETTLING

proc preset_wave {tau} {
    set times {}
    set node {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        lappend times $t
        lappend node [expr {$t < 5e-9 ? 0.25 : 0.45 - 0.2 * exp(-($t - 5e-9) / $tau)}]
    }
    return [list $times $node]
}

test settle-known {a step of time constant 5 ns settles to 1 mV in 5 ln 200 ns, to its last sample outside} -body {
    lassign [preset_wave 5e-9] times node
    set result [model::settle_times $times [list $node] {up_s 5e-9 200e-9}]
    list [dict get $result settled] [format %.1f [expr {[dict get $result up_s] * 1e9}]] \
        [format %.2f [expr {[dict get $result tau_s] * 1e9}]]
} -result {1 26.4 4.98}

test settle-slow {a step still moving at the end counts as unsettled, for its whole length} -body {
    lassign [preset_wave 60e-9] times node
    set result [model::settle_times $times [list $node] {up_s 5e-9 200e-9}]
    list [dict get $result settled] [format %.1f [expr {[dict get $result up_s] * 1e9}]]
} -result {0 195.0}

test settle-flat {a step too small to time fails} -body {
    lassign [preset_wave 5e-9] times node
    model::settle_times $times [list $node] {up_s 0 4e-9}
} -returnCodes error -match glob -result {*too small*}

# PHASE ERRORS

# Square waves of period 2.5 ns with 1 ps edges, fb delayed by the given time.
proc clocks {delay} {
    set times {}
    set ref {}
    set fb {}
    for {set k 0} {$k < 6} {incr k} {
        foreach {offset level} {0 0 1e-12 1 1.25e-9 1 1.251e-9 0} {
            set t [expr {$k * 2.5e-9 + 0.5e-9 + $offset}]
            lappend times $t
        }
    }
    set times [lsort -real -unique [concat $times [lmap t $times {expr {$t + $delay}}]]]
    foreach t $times {
        lappend ref [level_at $t 0]
        lappend fb [level_at $t $delay]
    }
    return [list $times $ref $fb]
}

proc level_at {t delay} {
    set phase [expr {fmod($t - 0.5e-9 - $delay + 10e-9, 2.5e-9)}]
    return [expr {$phase >= 0.5e-12 && $phase < 1.2505e-9 ? 1 : 0}]
}

test errors-trailing {fb trailing ref by 30 ps reads +30 ps} -body {
    lassign [clocks 30e-12] times ref fb
    lassign [model::phase_errors $times $ref $fb 400e6 0.4e-9] edges errors slips
    list [format %.1f [expr {[lindex $errors 2] * 1e12}]] [format %.4f [expr {[lindex $edges 0] * 1e9}]] $slips
} -result {30.0 0.5005 0}

test errors-leading {fb leading ref by 20 ps reads -20 ps} -body {
    lassign [clocks -20e-12] times ref fb
    lassign [model::phase_errors $times $ref $fb 400e6 0.4e-9] edges errors slips
    list [format %.1f [expr {[lindex $errors 2] * 1e12}]] $slips
} -result {-20.0 0}

test errors-release {edges before the release are not paired} -body {
    lassign [clocks 30e-12] times ref fb
    lassign [model::phase_errors $times $ref $fb 400e6 2.6e-9] edges errors slips
    list [format %.4f [expr {[lindex $edges 0] * 1e9}]] [llength $errors]
} -result {3.0005 5}

# DIGITAL EDGES

test events-known {eprint's rows give each node's rising edges} -body {
    lassign [dict get [model::read_events [file join $cases events_known.txt] {dref dfb}] rise] ref fb
    list [llength $ref] [llength $fb] [format %.6f [expr {[lindex $ref 0] * 1e9}]] [format %.6f [expr {[lindex $fb 1] * 1e9}]]
} -result {16 16 0.908262 2.424139}

test events-order {the nodes are read in the order asked, not swapped} -body {
    model::read_events [file join $cases events_known.txt] {dfb dref}
} -returnCodes error -match glob -result {*does not name the nodes*}

test events-unknown {an unknown level after the start fails} -body {
    model::read_events [file join $cases events_unknown.txt] {dref dfb}
} -returnCodes error -match glob -result {*dfb is unknown*}

test events-garbled {a garbled level fails} -body {
    model::read_events [file join $cases events_garbled.txt] {dref dfb}
} -returnCodes error -match glob -result {*'1q' is not a level*}

test events-cut {a row short of a node fails} -body {
    model::read_events [file join $cases events_cut.txt] {dref dfb}
} -returnCodes error -match glob -result {*expected 3 columns*}

test events-back {event times that fall fail} -body {
    model::read_events [file join $cases events_back.txt] {dref dfb}
} -returnCodes error -match glob -result {*times fall*}

test events-missing {a missing file fails} -body {
    model::read_events [file join $cases no_such_events.txt] {dref dfb}
} -returnCodes error -match glob -result {*no event file*}

test pair-known {edges are paired from the release, and the last half period is left out} -body {
    set ref {1e-9 3.5e-9 6e-9 8.5e-9 11e-9}
    set fb {1.03e-9 3.53e-9 5.98e-9 8.52e-9 11.01e-9}
    lassign [model::pair_rises $ref $fb 400e6 2e-9 10e-9] edges errors slips
    list [llength $edges] [lmap e $errors {format %.1f [expr {$e * 1e12}]}] $slips
} -result {3 {30.0 -20.0 20.0} 0}

test pair-slip {two reference edges with no feedback edge between them count a slip} -body {
    set ref {1e-9 3.5e-9 6e-9 8.5e-9 11e-9}
    set fb {1.03e-9 6.03e-9 8.53e-9 11.03e-9}
    lassign [model::pair_rises $ref $fb 400e6 0.5e-9 20e-9] edges errors slips
    set slips
} -result 1

# STEP DECK

test step-cycles {a step run shorter than 130 cycles is refused} -body {
    model::step_deck [dict create ndiv 16 fref 400e6 icp 36e-6 r1 1.9e3 c1 45e-12 c2 1.3e-12 \
        curve {{0.25 5.4e9} {0.35 6.4e9} {0.45 7.3e9}} step 30e-12 reset 33e-12 cycles 100]
} -returnCodes error -match glob -result {*at least 130 cycles*}

test step-missing {a step run without its filter is refused} -body {
    model::step_deck [dict create ndiv 16 fref 400e6 icp 36e-6 r1 1.9e3 c1 45e-12 \
        curve {{0.25 5.4e9} {0.35 6.4e9} {0.45 7.3e9}} step 30e-12 reset 33e-12 cycles 130]
} -returnCodes error -match glob -result {*needs c2*}

test step-start {a step run starts where its curve gives N fref} -body {
    set built [model::step_deck [dict create ndiv 16 fref 400e6 icp 36e-6 r1 1.9e3 c1 45e-12 c2 1.3e-12 \
        curve {{0.25 5.4e9} {0.35 6.2e9} {0.45 7.0e9}} step 30e-12 reset 33e-12 cycles 130]]
    format %.4f [dict get $built vstart]
} -result 0.3750

proc step_params {args} {
    return [dict merge [dict create ndiv 16 fref 400e6 icp 36e-6 r1 1.9e3 c1 45e-12 c2 1.3e-12 \
        curve {{0.25 5.4e9} {0.35 6.2e9} {0.45 7.0e9}} reset 33e-12 cycles 130] $args]
}

test step-placed {a 30 ps step releases half a period after a feedback edge and leads the next by 30 ps} -body {
    set built [model::step_deck [step_params step 30e-12]]
    list [format %.3f [expr {[dict get $built release] * 1e9}]] [format %.3f [expr {[dict get $built compare] * 1e9}]]
} -result {3.790 5.010}

test step-digits {the step run prints times finely enough for the solver's last steps before its stop} -body {
    set deck [dict get [model::step_deck [step_params step 30e-12]] deck]
    list [regexp -all {option numdgt = 15\n} $deck] [regexp -all {numdgt = 12} $deck]
} -result {1 0}

test step-large {a 60 ps step and a -60 ps step lie on the reference} -body {
    set lead [model::step_deck [step_params step 60e-12]]
    set lag [model::step_deck [step_params step -60e-12]]
    list [format %.3f [expr {[dict get $lead compare] * 1e9}]] [format %.3f [expr {[dict get $lag compare] * 1e9}]] \
        [regexp {Vref refin 0 pulse\(0 1 (\S+) } [dict get $lead deck] -> start] [format %.4f [expr {$start * 1e9}]]
} -result {4.980 5.100 1 2.4780}

test step-closing {a closing start is placed from the feedback edge and starts at its frequency error} -body {
    set built [model::step_deck [step_params fstep 0.05 release -100e-12 compare 1.1e-9]]
    list [format %.3f [expr {[dict get $built release] * 1e9}]] [format %.4f [dict get $built vstart]]
} -result {4.702 0.4150}

test step-order {a compared edge before the release is refused} -body {
    model::step_deck [step_params release 0.5e-9 compare 0.2e-9]
} -returnCodes error -match glob -result {*first reference edge after the release*}

test step-second {a compared edge a period after the release is refused} -body {
    model::step_deck [step_params release -1.0e-9 compare 1.6e-9]
} -returnCodes error -match glob -result {*first reference edge after the release*}

test step-far {a release beyond a feedback period of the placed edge is refused} -body {
    model::step_deck [step_params release -2.6e-9 compare -1.0e-9]
} -returnCodes error -match glob -result {*within a feedback period*}

test step-unplaced {a step run with neither a step nor a placement is refused} -body {
    model::step_deck [step_params]
} -returnCodes error -match glob -result {*needs step, or release and compare*}

# CLOSE OF A COLD START

proc close_of {log {events cold_close_events.txt}} {
    return [model::read_close [file join $::cases $log] [file join $::cases $events] 400e6]
}

test close-known {the close is the last fall of hold, with the first edges after it and the filter nodes} -body {
    set close [close_of cold_close_known.log]
    list [dict get $close closed] [format %.4f [expr {[dict get $close close_s] * 1e9}]] \
        [format %.2f [expr {[dict get $close fb_after_s] * 1e12}]] [format %.2f [expr {[dict get $close ref_after_s] * 1e12}]] \
        [dict get $close vctrl_close_v]
} -result {1 2623.7895 1340.60 1210.50 0.349995}

test close-open {a run that never closed reads closed 0 alone} -body {
    model::read_close [file join $cases cold_close_open.log] [file join $cases no_such_events.txt] 400e6
} -result {closed 0}

test close-cut {a log without the control voltage fails} -body {
    close_of cold_close_cut.log
} -returnCodes error -match glob -result {*gives no vctrl_close_v*}

test close-garbled {a garbled filter node fails} -body {
    close_of cold_close_garbled.log
} -returnCodes error -match glob -result {*not a finite number*}

test close-apart {a digital close 100 ps from the log's fails} -body {
    close_of cold_close_apart.log
} -returnCodes error -match glob -result {*closes at*}

test close-held {edges in which hold never falls fail} -body {
    close_of cold_close_known.log cold_close_events_held.txt
} -returnCodes error -match glob -result {*no fall of hold*}

test close-noref {no reference edge after the close fails} -body {
    close_of cold_close_known.log cold_close_events_noref.txt
} -returnCodes error -match glob -result {*no ref edge*}

test close-missing {a missing log fails} -body {
    close_of no_such_cold.log
} -returnCodes error -match glob -result {*no log*}

test events-falls {falling edges are read when asked} -body {
    lassign [dict get [model::read_events [file join $cases cold_close_events.txt] {dhold dref dfb}] fall] hold ref fb
    list [llength $hold] [llength $ref] [llength $fb]
} -result {1 2 1}

test events-start {a node unknown until its first level reads no edge there} -body {
    lassign [dict get [model::read_events [file join $cases cold_close_events.txt] {dhold dref dfb}] rise] hold ref fb
    list [llength $hold] [llength $ref] [llength $fb]
} -result {0 2 2}

foreach name {cold_locked.dat cold_unlocked.dat cold_short.dat} {
    file delete [file join [temporaryDirectory] $name]
}
cleanupTests
