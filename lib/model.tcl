source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable modules {eislock_osc eislock_pump eislock_filter}
    # Delay of every XSPICE gate and bridge
    variable gate 1e-12
    # Reference ramp, ending on a breakpoint
    variable ramp 1e-12
    # First reference edge of a step run
    variable first 40e-12
    # Settling window, as in the transistor loop
    variable window 20
    variable tolerance 0.5e-12
    # Centre of every tuning curve
    variable centre 0.35
}

# VALUES
# Lines "name = value" from a log. Every name must appear once with a finite number.
proc model::read_values {path names} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set values [dict create]
    foreach name $names {
        set found [regexp -all -line -inline "^$name = (\\S*)\\s*\$" $text]
        if {[llength $found] == 0} {
            error "$path gives no $name"
        }
        if {[llength $found] > 2} {
            error "$path gives $name more than once"
        }
        dict set values $name [measure::number [lindex $found 1] $name]
    }
    return $values
}

# Waveform file written by wrdata with wr_singlescale and wr_vecnames: a header of the
# expected vector names, then one row of numbers for each time point.
proc model::read_table {path names} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set in [open $path]
    gets $in header
    set data [read $in]
    close $in
    set header [regexp -all -inline {\S+} $header]
    if {$header ne [linsert $names 0 time]} {
        error "$path has the columns '$header', not 'time $names'"
    }
    set count [llength $header]
    set columns [lrepeat $count {}]
    foreach line [split $data \n] {
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count} {
            error "$path: expected $count columns, got '$line'"
        }
        for {set k 0} {$k < $count} {incr k} {
            lset columns $k end+1 [measure::number [lindex $words $k] "[lindex $header $k] in $path"]
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path holds fewer than two rows"
    }
    return $columns
}

# LINEAR ALGEBRA
# Least squares solution of rows {a1 .. an b}, by the normal equations and Gaussian
# elimination with partial pivoting.
proc model::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $n} {
        error "least squares needs at least $n rows, got [llength $rows]"
    }
    set matrix {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j <= $n} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
            if {abs([lindex $matrix $k $i]) > abs([lindex $matrix $pivot $i])} {
                set pivot $k
            }
        }
        set swap [lindex $matrix $i]
        lset matrix $i [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set head [lindex $matrix $i $i]
        if {$head == 0} {
            error "least squares system is singular"
        }
        for {set k 0} {$k < $n} {incr k} {
            if {$k == $i} continue
            set factor [expr {[lindex $matrix $k $i] / $head}]
            for {set j $i} {$j <= $n} {incr j} {
                lset matrix $k $j [expr {[lindex $matrix $k $j] - $factor * [lindex $matrix $i $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $n} {incr i} {
        lappend solution [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# TUNING CURVES
# A curve is a dict of c0 .. c3 (Hz, about the centre voltage) and the range vlow to
# vhigh over which it was fitted. Three points give a quadratic, four or more a cubic.
proc model::fit_curve {points} {
    variable centre
    if {[llength $points] < 3} {
        error "a tuning curve needs at least three points, got [llength $points]"
    }
    set points [lsort -real -index 0 [lmap point $points {
        if {[llength $point] != 2} {
            error "curve point '$point' is not {vctrl frequency}"
        }
        list [measure::number [lindex $point 0] vctrl] [measure::number [lindex $point 1] frequency]
    }]]
    if {[llength [lsort -unique -real -index 0 $points]] != [llength $points]} {
        error "curve has two points at one control voltage"
    }
    set order [expr {min(3, [llength $points] - 1)}]
    # Scaled to 0.1 V and the first frequency so that the normal equations stay well conditioned
    set scale [lindex $points 0 1]
    set rows {}
    foreach point $points {
        lassign $point v f
        set x [expr {($v - $centre) / 0.1}]
        set row {}
        for {set k 0} {$k <= $order} {incr k} {
            lappend row [expr {$x ** $k}]
        }
        lappend rows [linsert $row end [expr {$f / $scale}]]
    }
    set solution [least_squares $rows]
    set curve [dict create vlow [lindex $points 0 0] vhigh [lindex $points end 0]]
    for {set k 0} {$k <= 3} {incr k} {
        set value 0.0
        if {$k <= $order} {
            set value [expr {[lindex $solution $k] * $scale / (0.1 ** $k)}]
        }
        dict set curve c$k $value
    }
    foreach point $points {
        lassign $point v f
        if {abs([curve_value $curve $v] / $f - 1) > 0.01} {
            error "tuning curve misses the point at $v V by more than 1%"
        }
    }
    return $curve
}

# Frequency of a curve, continued along its end slope outside the fitted range as in the oscillator.
proc model::curve_value {curve vctrl} {
    variable centre
    dict with curve {}
    set x [expr {$vctrl - $centre}]
    set fit [expr {min(max($x, $vlow - $centre), $vhigh - $centre)}]
    return [expr {$c0 + $fit * ($c1 + $fit * ($c2 + $fit * $c3)) + ($x - $fit) * ($c1 + $fit * (2 * $c2 + 3 * $fit * $c3))}]
}

proc model::curve_slope {curve vctrl} {
    variable centre
    dict with curve {}
    set x [expr {min(max($vctrl - $centre, $vlow - $centre), $vhigh - $centre)}]
    return [expr {$c1 + $x * (2 * $c2 + 3 * $x * $c3)}]
}

# Control voltage at which a rising curve gives the target, inside its fitted range.
proc model::curve_solve {curve target} {
    set low [dict get $curve vlow]
    set high [dict get $curve vhigh]
    if {[curve_slope $curve $low] <= 0 || [curve_slope $curve $high] <= 0} {
        error "tuning curve does not rise over its range"
    }
    if {($target - [curve_value $curve $low]) * ($target - [curve_value $curve $high]) > 0} {
        error "target $target Hz lies outside the curve's range"
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[curve_value $curve $middle] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# DECK PARTS

proc model::format_value {value} {
    return [format %.10g $value]
}

# The oscillator's model card, from one curve for each band (band 0 first).
proc model::oscillator_card {curves fnom phase0 tfine} {
    variable centre
    set low [measure::smallest [lmap curve $curves {dict get $curve vlow}]]
    set high [measure::largest [lmap curve $curves {dict get $curve vhigh}]]
    set words [list fnom=[format_value $fnom] vcentre=$centre phase0=[format_value $phase0] \
        tfine=[format_value $tfine] vmid=0.35 vamp=0.35]
    set band 0
    foreach curve $curves {
        foreach k {0 1 2 3} {
            lappend words c${k}_$band=[format_value [dict get $curve c$k]]
        }
        incr band
    }
    if {[llength $curves] == 16} {
        # Every band shares one range, the widest of their fits.
        lappend words vlow=[format_value $low] vhigh=[format_value $high]
    } elseif {[llength $curves] == 1} {
        lappend words vlow=[format_value $low] vhigh=[format_value $high]
    } else {
        error "the oscillator takes one curve or sixteen, not [llength $curves]"
    }
    set lines {}
    set line ".model oscillator eislock_osc"
    foreach word $words {
        if {[string length "$line $word"] > 100} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return [join $lines \n]
}

proc model::pump_card {currents mismatch leak} {
    if {[llength $currents] < 1 || [llength $currents] > 32} {
        error "the pump takes 1 to 32 currents, got [llength $currents]"
    }
    set lines [list ".model pump eislock_pump mismatch=[format_value $mismatch] leak=[format_value $leak]"]
    set code 0
    foreach current $currents {
        lappend lines "+ icp_$code=[format_value [measure::number $current "pump current of code $code"]]"
        incr code
    }
    return [join $lines \n]
}

# Phase frequency detector. hold joins the delayed reset, so the reset pulse is three
# gate delays and the reset buffer.
proc model::detector {reset} {
    variable gate
    set buffer [expr {$reset - 3 * $gate}]
    if {$buffer < $gate} {
        error "reset pulse $reset s is shorter than the detector's own gates"
    }
    return [string map [list @GATE@ [format_value $gate] @BUFFER@ [format_value $buffer]] {
* PHASE FREQUENCY DETECTOR
apullup dhigh tiehigh
.model tiehigh d_pullup(load = 0)
aupflop dhigh dref null dreset dup null pfdflop
adnflop dhigh dfb null dreset ddn null pfdflop
.model pfdflop d_dff(clk_delay = @GATE@ set_delay = @GATE@ reset_delay = @GATE@
+ rise_delay = @GATE@ fall_delay = @GATE@ data_load = 0 clk_load = 0 set_load = 0 reset_load = 0)
aboth [dup ddn] dboth pfdand
.model pfdand d_and(rise_delay = @GATE@ fall_delay = @GATE@ input_load = 0)
aresetdelay dboth dboth_late resetdelay
.model resetdelay d_buffer(rise_delay = @BUFFER@ fall_delay = @BUFFER@ input_load = 0)
aresetor [dboth_late dhold] dreset resetor
.model resetor d_or(rise_delay = @GATE@ fall_delay = @GATE@ input_load = 0)

* CHARGE PUMP
apumpdac [dup ddn] [up dn] pumpdac
.model pumpdac dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 input_load = 0
+ t_rise = @GATE@ t_fall = @GATE@)
}]
}

proc model::reference {fref} {
    variable gate
    variable ramp
    variable first
    set start [expr {$first - $ramp - $gate}]
    set high [expr {0.5 / $fref - $ramp}]
    return [join [list \
        "* REFERENCE" \
        "* The bridge threshold sits at the top of a 1 ps ramp, and the ramp end is a" \
        "* breakpoint, so the digital reference edge carries no time-step jitter." \
        "Vref refin 0 pulse(0 1 [format_value $start] [format_value $ramp] [format_value $ramp] [format_value $high] [format_value [expr {1.0 / $fref}]])" \
        "arefadc \[refin\] \[dref\] refadc" \
        ".model refadc adc_bridge(in_low = 0.99 in_high = 0.99 rise_delay = [format_value $gate] fall_delay = [format_value $gate])"] \n]
}

# Verilog-A models compiled into the run folder.
proc model::compile {folder} {
    variable root
    variable modules
    file mkdir $folder
    foreach module $modules {
        set source [file join $root model $module.va]
        if {[catch {exec openvaf $source -o [file join $folder $module.osdi] 2>@1} message]} {
            error "openvaf $module: $message"
        }
    }
}

proc model::osdi_lines {} {
    variable modules
    return [join [lmap module $modules {string cat "pre_osdi " $module.osdi}] \n]
}

# STEP RESPONSE
# The loop from fixed band and trim, started at its own equilibrium with fb trailing ref
# by the step at the first compared edge.
proc model::step_deck {params} {
    variable gate
    variable first
    foreach name {ndiv fref icp r1 c1 c2 curve step reset cycles} {
        if {![dict exists $params $name]} {
            error "step needs $name"
        }
    }
    dict with params {}
    foreach name {ndiv fref icp r1 c1 c2 step reset cycles} {
        set $name [measure::number [set $name] $name]
    }
    if {$ndiv != int($ndiv) || $ndiv < 2} {
        error "ndiv must be an integer of at least 2, got $ndiv"
    }
    if {$cycles < 130} {
        error "a step run needs at least 130 cycles, got $cycles"
    }
    if {$icp <= 0 || $r1 <= 0 || $c1 <= 0 || $c2 <= 0 || $fref <= 0} {
        error "icp, r1, c1, c2 and fref must be positive"
    }
    foreach {name default} {mismatch 0 leak 0} {
        if {![dict exists $params $name]} {
            set $name $default
        }
    }
    set fitted [fit_curve $curve]
    set target [expr {$ndiv * $fref}]
    if {[dict exists $params vstart]} {
        set vstart [measure::number [dict get $params vstart] vstart]
    } else {
        set vstart [curve_solve $fitted $target]
    }
    set fstart [curve_value $fitted $vstart]

    # d_fdiv counts an input that starts high as a rising edge, so the oscillator starts
    # in its low half, and its first rising crossing makes the first compared fb edge.
    set lead [expr {$fstart * ($first + $step - 2 * $gate)}]
    if {$lead <= 0 || $lead >= 0.5} {
        error "step $step s does not fit in the low half of the first oscillator cycle"
    }
    set stop [expr {$first + ($cycles + 0.5) / $fref}]
    set lines [list "eislock behavioural loop, phase step" [reference $fref] [detector $reset]]
    lappend lines {
* FIXED CODES
apulldown dhold tielow
.model tielow d_pulldown(load = 0)
Vlow low 0 0
} \
        "Npump up dn low low low low low vctrl pump" \
        [pump_card [list $icp] $mismatch $leak] \
        "" "* LOOP FILTER" \
        "Nfilter vctrl zero low low low filter" \
        ".model filter eislock_filter r1=[format_value $r1] c1=[format_value $c1] c2=[format_value $c2]" \
        "" "* OSCILLATOR" \
        "Nosc vctrl low low low low vco oscillator" \
        [oscillator_card [list $fitted] $fstart [expr {1 - $lead}] 10e-15] \
        "" "* FEEDBACK DIVIDER" \
        "avcoadc \[vco\] \[dvco\] vcoadc" \
        ".model vcoadc adc_bridge(in_low = 0.35 in_high = 0.35 rise_delay = [format_value $gate] fall_delay = [format_value $gate])" \
        "adivider dvco dfb divider" \
        ".model divider d_fdiv(div_factor = [expr {int($ndiv)}] high_cycles = [expr {int($ndiv) / 2}] i_count = 0" \
        "+ rise_delay = [format_value $gate] fall_delay = [format_value $gate] freq_in_load = 0)" \
        "" "* PROBES" \
        "aprobe \[dref dfb\] \[ref fb\] probedac" \
        ".model probedac dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 input_load = 0" \
        "+ t_rise = [format_value $gate] t_fall = [format_value $gate])" \
        "" \
        ".ic v(vctrl) = [format_value $vstart] v(zero) = [format_value $vstart]" \
        ".option method = trap" \
        ".control" [osdi_lines] \
        "save v(ref) v(fb) v(vctrl)" \
        "tran 2p [format_value $stop] 0 2p uic" \
        "rusage totiter" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt = 12" \
        "wrdata loop.dat v(ref) v(fb) v(vctrl)" \
        "echo RUN COMPLETE" ".endc" ".end"
    return [dict create deck [join $lines \n] stop $stop vstart $vstart]
}

# Phase errors of a run, one for each reference edge from the first compared edge.
proc model::phase_errors {times ref fb fref} {
    variable first
    set period [expr {1.0 / $fref}]
    set end [lindex $times end]
    set ref_edges {}
    foreach edge [measure::crossings $times $ref 0.5 rise] {
        if {$edge < $end - $period / 2} {
            lappend ref_edges $edge
        }
    }
    set fb_edges [measure::crossings $times $fb 0.5 rise]
    return [list $ref_edges [measure::phase_errors $ref_edges $fb_edges $period]]
}

# The first window of cycles within the tolerance peak to peak whose mean the last
# window repeats within half the tolerance, so a slow tail cannot pass at its turning
# point. Returns {index mean}, index -1 when no window holds.
proc model::settling {errors} {
    variable window
    variable tolerance
    if {[llength $errors] < 2 * $window} {
        error "settling needs at least [expr {2 * $window}] cycles, got [llength $errors]"
    }
    set last [lrange $errors end-[expr {$window - 1}] end]
    set last_mean [measure::mean $last]
    if {[measure::spread $last] < $tolerance} {
        for {set k 0} {$k + $window <= [llength $errors]} {incr k} {
            set here [lrange $errors $k [expr {$k + $window - 1}]]
            if {[measure::spread $here] < $tolerance && abs([measure::mean $here] - $last_mean) < $tolerance / 2} {
                return [list $k [measure::mean $here]]
            }
        }
    }
    return [list -1 $last_mean]
}

proc model::step {dir name params} {
    set built [step_deck $params]
    set folder [file join $dir $name]
    compile $folder
    file delete [file join $folder loop.dat]
    ngspice::run $dir $name [dict get $built deck]
    lassign [read_table [file join $folder loop.dat] {v(ref) v(fb) v(vctrl)}] times ref fb vctrl
    ngspice::reached $times [dict get $built stop]
    lassign [phase_errors $times $ref $fb [dict get $params fref]] ref_edges errors
    set step [dict get $params step]
    if {abs([lindex $errors 0] - $step) > 0.1e-12} {
        error "first phase error [lindex $errors 0] s, not $step s, so the start is misaligned"
    }
    lassign [settling $errors] index final
    set settled [expr {$index >= 0}]
    if {!$settled} {
        set index [expr {[llength $errors] - $model::window}]
    }
    return [dict create \
        errors $errors \
        final $final \
        settled $settled \
        settle_s [expr {[lindex $ref_edges $index] - [lindex $ref_edges 0]}] \
        vstart [dict get $built vstart] \
        vctrl [lindex $vctrl end]]
}
