source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] bias.tcl]
source [file join [file dirname [info script]] oscillator.tcl]
source [file join [file dirname [info script]] loopdesign.tcl]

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

# Waveform file written by wrdata with wr_singlescale and wr_vecnames: a header of the
# expected vector names, then one row of numbers for each time point.
proc model::read_table {path names {scale time}} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set in [open $path]
    gets $in header
    set data [read $in]
    close $in
    set header [regexp -all -inline {\S+} $header]
    if {$header ne [linsert $names 0 $scale]} {
        error "$path has the columns '$header', not '$scale $names'"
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

    # Every unknown's column is scaled to unit length first, because the unknowns of a
    # filter fit differ by twelve decades.
    set scales {}
    for {set j 0} {$j < $n} {incr j} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        if {$sum == 0} {
            error "least squares system is singular"
        }
        lappend scales [expr {sqrt($sum)}]
    }
    set rows [lmap row $rows {
        set scaled {}
        foreach value [lrange $row 0 end-1] scale $scales {
            lappend scaled [expr {$value / $scale}]
        }
        lappend scaled [lindex $row end]
    }]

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
        lappend solution [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i] / [lindex $scales $i]}]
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
proc model::oscillator_card {curves fnom phase0 tfine {prescale 1}} {
    variable centre
    set low [measure::smallest [lmap curve $curves {dict get $curve vlow}]]
    set high [measure::largest [lmap curve $curves {dict get $curve vhigh}]]
    set words [list fnom=[format_value $fnom] vcentre=$centre phase0=[format_value $phase0] \
        tfine=[format_value $tfine] prescale=$prescale vmid=0.35 vamp=0.35]
    set band 0
    foreach curve $curves {
        foreach k {0 1 2 3} {
            lappend words c${k}_$band=[format_value [dict get $curve c$k]]
        }
        incr band
    }
    if {[llength $curves] ni {1 16}} {
        error "the oscillator takes one curve or sixteen, not [llength $curves]"
    }
    # Every band shares one range, the widest of their fits.
    lappend words vlow=[format_value $low] vhigh=[format_value $high]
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

# A reference edge (the digital edge after the bridge) lies at edge, and every period
# from it.
proc model::reference {fref {edge ""}} {
    variable gate
    variable ramp
    variable first
    if {$edge eq ""} {
        set edge $first
    }
    set period [expr {1.0 / $fref}]
    set start [expr {$edge - $ramp - $gate}]
    set start [expr {$start - floor($start / $period) * $period}]
    set high [expr {0.5 / $fref - $ramp}]
    return [join [list \
        "* REFERENCE" \
        "* The bridge threshold sits at the top of a 1 ps ramp, and the ramp end is a" \
        "* breakpoint, so the digital reference edge carries no time-step jitter." \
        "Vref refin 0 pulse(0 1 [format_value $start] [format_value $ramp] [format_value $ramp] [format_value $high] [format_value $period])" \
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
# The loop from fixed band and trim. The detector is held while the oscillator runs at its
# start frequency, and is released between two feedback edges, as in the transistor loop.
# The reference is then placed against the known feedback edges, so a phase step of any
# size up to half a period lies on the reference, not in the oscillator's start phase.
# A closing run places its start frequency and first edges the same way.

namespace eval model {
    # Feedback edge, counted from 0, that the release and the compared edge are placed by
    variable anchor 2
}

# Returns the deck and the times of the release and the compared reference edge. Without
# release and compare the detector is released half a period after a feedback edge and the
# next reference edge leads the next feedback edge by step. With them, each is a time from
# the first feedback edge after the release, as the transistor loop gives them.
proc model::step_deck {params} {
    variable gate
    variable first
    variable anchor
    foreach name {ndiv fref icp r1 c1 c2 curve reset cycles} {
        if {![dict exists $params $name]} {
            error "step needs $name"
        }
    }
    set placed [expr {[dict exists $params release] && [dict exists $params compare]}]
    if {!$placed && ![dict exists $params step]} {
        error "step needs step, or release and compare"
    }
    dict with params {}
    foreach name {ndiv fref icp r1 c1 c2 reset cycles} {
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
    foreach {name default} {mismatch 0 leak 0 fstep 0} {
        if {![dict exists $params $name]} {
            set $name $default
        }
        set $name [measure::number [set $name] $name]
    }
    set fitted [fit_curve $curve]
    set target [expr {$ndiv * $fref * (1 + $fstep)}]
    if {[dict exists $params vstart]} {
        set vstart [measure::number [dict get $params vstart] vstart]
    } else {
        set vstart [curve_solve $fitted $target]
    }
    set fstart [curve_value $fitted $vstart]
    set period [expr {1.0 / $fref}]
    set feedback [expr {$ndiv / $fstart}]

    # d_fdiv counts an input that starts high as a rising edge, so the oscillator starts
    # in its low half, and its first rising crossing makes the first fb edge at first.
    set lead [expr {$fstart * ($first - 2 * $gate)}]
    if {$lead <= 0 || $lead >= 0.5} {
        error "the first feedback edge at $first s does not fit in the low half of the first oscillator cycle"
    }
    set next [expr {$first + $anchor * $feedback}]
    if {$placed} {
        set release [expr {$next + [measure::number $release release]}]
        set compare [expr {$next + [measure::number $compare compare]}]
    } else {
        set release [expr {$next - $feedback + $period / 2}]
        set compare [expr {$next - [measure::number $step step]}]
    }
    if {$release <= $next - $feedback + 10 * $gate || $release >= $next + $feedback - 10 * $gate} {
        error "the release must lie within a feedback period of the placed edge"
    }
    if {$compare <= $release || $compare - $period >= $release} {
        error "the compared edge must be the first reference edge after the release"
    }
    set stop [expr {$compare + ($cycles + 0.5) * $period}]
    set lines [list "eislock behavioural loop, phase step" [reference $fref $compare] [detector $reset]]
    lappend lines \
        "* HOLD UNTIL THE RELEASE" \
        "Vhold holdin 0 pwl(0 1 [format_value [expr {$release - $gate - 1e-12}]] 1 [format_value [expr {$release - $gate}]] 0)" \
        "aholdadc \[holdin\] \[dhold\] holdadc" \
        ".model holdadc adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = [format_value $gate] fall_delay = [format_value $gate])" \
        "" "* FIXED CODES" "Vlow low 0 0" \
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
        ".option method = trap"
    set netlist [join $lines \n]
    set control [list "save v(ref) v(fb) v(vctrl)" "tran 2p [format_value $stop] 0 2p uic"]
    # The stop falls on a reference edge, where the solver's last steps can be 5e-20 s. Twelve
    # digits printed two of them as one time at 0.4 us (loop bench at ff), so 15 are written.
    set deck [join [list $netlist ".control" [osdi_lines] {*}$control "rusage totiter" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt = 15" \
        "wrdata loop.dat v(ref) v(fb) v(vctrl)" "echo RUN COMPLETE" ".endc" ".end"] \n]
    return [dict create deck $deck netlist "$netlist\n.end" stop $stop vstart $vstart \
        release $release compare $compare period $period placed $placed]
}

# Phase errors from the release, one for each reference cycle, paired as the detector
# pairs its edges, from the rising edges of reference and feedback. Returns {ref_edges
# errors slips}. The last half period before end holds no reference edge whose feedback
# edge is sure to be in the record.
proc model::pair_rises {ref_rises fb_rises fref release end} {
    set period [expr {1.0 / [measure::number $fref fref]}]
    set ref_edges {}
    foreach edge $ref_rises {
        if {$edge > $release && $edge < $end - $period / 2} {
            lappend ref_edges $edge
        }
    }
    set fb_edges {}
    foreach edge $fb_rises {
        if {$edge > $release} {
            lappend fb_edges $edge
        }
    }
    set pairs [measure::detector_pairs $ref_edges $fb_edges]
    return [list [dict get $pairs refs] [dict get $pairs errors] [dict get $pairs slips]]
}

# The same from the probes' waveforms.
proc model::phase_errors {times ref fb fref release} {
    return [pair_rises [measure::crossings $times $ref 0.5 rise $release] \
        [measure::crossings $times $fb 0.5 rise $release] $fref $release [lindex $times end]]
}

# Edges of digital nodes from eprint: a header naming them, then one row a change with
# the time and each node's level and strength (0s, 1s, Us), up to the next section's
# heading. Returns a dict of rise and fall, each one list of times for each name, in
# order. A node may be unknown until its first level, and an unknown level after that
# fails.
proc model::read_events {path names} {
    if {![file readable $path]} {
        error "no event file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set count [llength $names]
    set rises [lrepeat $count {}]
    set falls [lrepeat $count {}]
    set levels [lrepeat $count ""]
    set rows 0
    set last -Inf
    set seen 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$seen < $count} {
            if {[string trim $line] in $names} {
                incr seen [expr {[lsearch -exact $names [string trim $line]] == $seen}]
            }
            continue
        }
        if {![llength $words]} continue
        if {[string match {\*\*\*\**} [lindex $words 0]]} {
            break
        }
        if {[llength $words] != $count + 1} {
            error "$path: expected [expr {$count + 1}] columns, got '$line'"
        }
        set time [measure::number [lindex $words 0] "event time in $path"]
        if {$time < $last} {
            error "$path: event times fall at $time s"
        }
        set last $time
        for {set k 0} {$k < $count} {incr k} {
            set word [lindex $words [expr {$k + 1}]]
            if {![regexp {^([01U])[srzu]$} $word -> level]} {
                error "$path: '$word' is not a level at $time s"
            }
            set before [lindex $levels $k]
            if {$level eq "U" && $before ni {"" U}} {
                error "$path: [lindex $names $k] is unknown at $time s"
            }
            if {$level eq "1" && $before eq "0"} {
                lset rises $k end+1 $time
            } elseif {$level eq "0" && $before eq "1"} {
                lset falls $k end+1 $time
            }
            lset levels $k $level
        }
        incr rows
    }
    if {$seen < $count} {
        error "$path does not name the nodes '$names' in order"
    }
    if {$rows < 2} {
        error "$path holds fewer than two rows"
    }
    return [dict create rise $rises fall $falls]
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

# Figures of a step run from its paired edges {ref_edges errors slips}. The first paired
# reference edge must be the compared edge, seen lag later (half a gate delay through the
# probe's bridge, none on the digital node), and a phase step's first error must be the
# step: the pump has acted on C2 alone for the step's own time by then, which moves a
# 60 ps step by under 0.1 ps.
proc model::step_result {built params paired lag} {
    set release [dict get $built release]
    set compare [dict get $built compare]
    lassign $paired ref_edges errors slips
    if {![llength $ref_edges] || abs([lindex $ref_edges 0] - $compare - $lag) > 0.1e-12} {
        error "the first paired reference edge is not the compared edge at $compare s"
    }
    if {![dict get $built placed]} {
        set step [dict get $params step]
        if {abs([lindex $errors 0] - $step) > 0.1e-12 + 0.002 * abs($step)} {
            error "first phase error [lindex $errors 0] s, not $step s, so the start is misaligned"
        }
    }
    lassign [settling $errors] index final
    set settled [expr {$index >= 0}]
    if {!$settled} {
        set index [expr {[llength $errors] - $model::window}]
    }
    return [dict create \
        errors $errors \
        edges $ref_edges \
        slips $slips \
        final $final \
        settled $settled \
        settle_s [expr {[lindex $ref_edges $index] - [lindex $ref_edges 0]}] \
        vstart [dict get $built vstart] \
        release $release \
        compare $compare]
}

proc model::step {dir name params} {
    variable gate
    set built [step_deck $params]
    set folder [file join $dir $name]
    compile $folder
    file delete [file join $folder loop.dat]
    ngspice::run $dir $name [dict get $built deck]
    lassign [read_table [file join $folder loop.dat] {v(ref) v(fb) v(vctrl)}] times ref fb vctrl
    ngspice::reached $times [dict get $built stop]
    set paired [phase_errors $times $ref $fb [dict get $params fref] [dict get $built release]]
    set result [step_result $built $params $paired [expr {$gate / 2}]]
    dict set result vctrl_means [measure::cycle_means $times $vctrl [dict get $result edges]]
    dict set result vctrl [lindex $vctrl end]
    return $result
}

# BLOCK MEASUREMENTS

# Band frequencies at {band vctrl} points, from the oscillator bench cut to
# 3.5 ns at a 2 ps step limit, which reads each band within about 0.1% in under half the time.
# A band under about 1.3 GHz shows fewer than three edges after the settling time in the
# short run, as at slow devices and -40 C. Such a point is run again at full length, alone,
# so that one slow band does not send the whole batch to the long run.
proc model::sweep {dir name points} {
    set vdd [ngspice::env SIGNOFF_VDD]
    set stop $oscillator::short
    set folder [ngspice::run $dir $name [oscillator::deck $points $vdd $stop 2p]]
    set result {}
    set slow {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        set edges [oscillator::edges $folder $index $stop $vdd]
        if {[llength $edges] < 3} {
            lappend slow $index
            lappend result ""
        } else {
            lappend result [measure::frequency $edges]
        }
    }
    if {[llength $slow]} {
        set again [oscillator::sweep $dir ${name}_long [lmap index $slow {lindex $points $index}]]
        foreach index $slow frequency $again {
            lset result $index $frequency
        }
    }
    return $result
}

# One batch of a band search: the bands at one control level on the short runs, each batch
# in a folder of its own, name then name2, name3 and on.
proc model::band_batch {dir name level bands} {
    variable batches
    set key [file join $dir $name]
    set count [incr batches($key)]
    set folder [expr {$count == 1 ? $name : "$name$count"}]
    return [sweep $dir $folder [lmap band $bands {list $band $level}]]
}

# Pump current for each trim code, the mean of the up and down currents into the middle
# preset level, from operating points of eislock_bias feeding eislock_cp. The first code's
# up side is found by gmin stepping from zero, and every operating point of the sweep starts
# from it as a .nodeset by plain Newton iteration.
proc model::icp {dir codes {level ""}} {
    set vdd [ngspice::env SIGNOFF_VDD]
    if {$level eq ""} {
        set level [lindex [bias::levels $dir] 1]
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "trim code must be 0 to 31, not '$code'"
        }
    }
    set first {}
    foreach bit [ngspice::bits [lindex $codes 0] 5] k {4 3 2 1 0} {
        lappend first "alter Vtrim$k dc = [expr {$bit * $vdd}]"
    }
    lappend first "alter Vup dc = $vdd" "alter Vupb dc = 0" "alter Vdn dc = 0" "alter Vdnb dc = $vdd"
    set start [ngspice::operating_point $dir icp_start [icp_circuit $level 1] $first]

    set lines [icp_circuit $level 0 $start]
    lappend lines ".control"
    foreach code $codes {
        foreach bit [ngspice::bits $code 5] k {4 3 2 1 0} {
            lappend lines "alter Vtrim$k dc = [expr {$bit * $vdd}]"
        }
        foreach side {up down} {
            set up [expr {$side eq "up"}]
            lappend lines "alter Vup dc = [expr {$up * $vdd}]" "alter Vupb dc = [expr {(1 - $up) * $vdd}]" \
                "alter Vdn dc = [expr {(1 - $up) * $vdd}]" "alter Vdnb dc = [expr {$up * $vdd}]" \
                "op" "let current = i(Vout)" "echo \"${side}$code = \$&current\"" "destroy all"
        }
    }
    lappend lines "echo RUN COMPLETE" ".endc" ".end"
    set folder [ngspice::run $dir icp [join $lines \n]]
    set names {}
    foreach code $codes {
        lappend names up$code down$code
    }
    set values [ngspice::echoed [file join $folder icp.log] $names]
    set currents {}
    foreach code $codes {
        # Vout takes the sourced current in at its positive node.
        set up [dict get $values up$code]
        set down [expr {-[dict get $values down$code]}]
        if {$up <= 0 || $down <= 0} {
            error "pump code $code gives up $up A and down $down A, not two positive currents"
        }
        lappend currents [expr {($up + $down) / 2.0}]
    }
    return $currents
}

# The pump current deck up to the end of its circuit, with gmin stepping from zero or with
# a .nodeset start.
proc model::icp_circuit {level operating_points {start ""}} {
    set lines [list "pump current for each trim code" [ngspice::preamble] [bias::pump_fixture $operating_points] [bias::pump_drive] {
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
} "Vout out 0 [format_value $level]"]
    if {$start ne ""} {
        lappend lines $start
    }
    return $lines
}

# R1, C1 and C2 from Z(s) = (1 + s R1 C1)/(s (C1 + C2)(1 + s R1 C1 C2/(C1 + C2))). With
# Y = 1/Z this is Y (1 + s c) = s a + s^2 b, linear in a = C1 + C2, b = R1 C1 C2 and c = R1 C1.
# Each equation is divided by |Y (1 + s c)| from the previous pass (Sanathanan and Koerner),
# so that every frequency counts alike and not only those above the zero.
proc model::fit_filter {frequencies real imaginary} {
    if {[llength $frequencies] < 3 || [llength $real] != [llength $frequencies] || [llength $imaginary] != [llength $frequencies]} {
        error "filter fit needs at least three frequencies with one real and one imaginary part each"
    }
    set samples {}
    foreach f $frequencies zr $real zi $imaginary {
        set f [measure::number $f frequency]
        set zr [measure::number $zr "real part of Z"]
        set zi [measure::number $zi "imaginary part of Z"]
        set magnitude [expr {hypot($zr, $zi)}]
        if {$f <= 0 || $magnitude == 0} {
            error "filter response has a zero frequency or impedance"
        }
        set w [expr {2 * acos(-1) * $f}]
        lappend samples [list $w $zr $zi [expr {$zr / ($magnitude ** 2)}] [expr {-$zi / ($magnitude ** 2)}]]
    }
    set c 0.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set rows {}
        foreach sample $samples {
            lassign $sample w zr zi yr yi
            set weight [expr {1.0 / (hypot($yr, $yi) * hypot(1, $w * $c))}]
            # unknowns a b c
            lappend rows [list 0 [expr {-$w * $w * $weight}] [expr {$w * $yi * $weight}] [expr {$yr * $weight}]]
            lappend rows [list [expr {$w * $weight}] 0 [expr {-$w * $yr * $weight}] [expr {$yi * $weight}]]
        }
        lassign [least_squares $rows] a b c
        if {$a <= 0 || $b <= 0 || $c <= 0} {
            error "filter response does not fit R1 in series with C1 beside C2 (a $a, b $b, c $c)"
        }
    }
    set c2 [expr {$b / $c}]
    set c1 [expr {$a - $c2}]
    if {$c1 <= 0} {
        error "filter fit gives C1 of $c1 F"
    }
    set r1 [expr {$c / $c1}]
    set worst 0
    foreach sample $samples {
        lassign $sample w zr zi
        set fitted [filter_impedance $r1 $c1 $c2 $w]
        set error [expr {hypot([lindex $fitted 0] - $zr, [lindex $fitted 1] - $zi) / hypot($zr, $zi)}]
        set worst [expr {max($worst, $error)}]
    }
    if {$worst > 0.02} {
        error "filter fit misses the response by [format %.1f [expr {100 * $worst}]]%"
    }
    return [dict create r1 $r1 c1 $c1 c2 $c2 fit_error $worst]
}

# Z of R1 in series with C1, beside C2, at angular frequency w, as {real imaginary}.
proc model::filter_impedance {r1 c1 c2 w} {
    # Y = j w C2 + 1/(R1 + 1/(j w C1))
    set sr $r1
    set si [expr {-1.0 / ($w * $c1)}]
    set d [expr {$sr * $sr + $si * $si}]
    set yr [expr {$sr / $d}]
    set yi [expr {-$si / $d + $w * $c2}]
    set e [expr {$yr * $yr + $yi * $yi}]
    return [list [expr {$yr / $e}] [expr {-$yi / $e}]]
}

# Filter values at the corner, from an AC run of eislock_lf with the preset switch open.
proc model::filter {dir} {
    set lines [list "loop filter impedance" [ngspice::preamble] {
* BENCH
* The pump drives the filter as a current, and the open preset switch sits at the middle level.
Vdd vdd 0 {vdd}
Vpreset preset 0 0
Vlevel vpreset 0 0.35
Iin 0 in dc 0 ac 1
Xlf in preset vpreset vdd 0 eislock_lf
.control
ac dec 10 10k 10g
let zr = real(v(in))
let zi = imag(v(in))
set wr_singlescale
set wr_vecnames
option numdgt = 12
wrdata filter.txt zr zi
echo RUN COMPLETE
.endc
.end
}]
    set folder [ngspice::run $dir filter [join $lines \n]]
    lassign [read_table [file join $folder filter.txt] {zr zi} frequency] frequencies real imaginary
    if {[llength $frequencies] != 61} {
        error "filter run gave [llength $frequencies] frequencies, not 61"
    }
    return [fit_filter $frequencies $real $imaginary]
}

# Widths of the up and dn pulses of eislock_pfd at zero phase error, as {up dn} at half
# the supply. The detector drives the pump at code 16, so its outputs carry their own load.
proc model::pulse_widths {dir {level 0.35}} {
    set vdd [ngspice::env SIGNOFF_VDD]
    set stop 3.0e-9
    set lines [list "detector reset pulse" [ngspice::preamble] [bias::pump_fixture] {
Xpfd ref fb hold up upb dn dnb vdd 0 eislock_pfd
* The detector starts in hold, because its operating point is undefined at ff otherwise.
Vhold hold 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Vrefclk refsource 0 pulse(0 {vdd} 0.7n 20p 20p 0.48n 1n)
Rrefclk refsource ref 50
Vfbclk fbsource 0 pulse(0 {vdd} 0.7n 20p 20p 0.48n 1n)
Rfbclk fbsource fb 50
} "Vout out 0 [format_value $level]"]
    foreach bit [ngspice::bits 16 5] k {4 3 2 1 0} {
        lappend lines "Vtrim$k trim$k 0 [expr {$bit * $vdd}]"
    }
    lappend lines ".option method=trap" ".control" "tran 0.5p [format %g $stop] 0 1p" \
        "wrdata pulses.txt v(up) v(dn)" "echo RUN COMPLETE" ".endc" ".end"
    set folder [ngspice::run $dir pulses [join $lines \n]]
    lassign [ngspice::columns [file join $folder pulses.txt] 2] times up dn
    ngspice::reached $times $stop
    return [list [pulse_width $times $up [expr {$vdd / 2}] 1.5e-9] [pulse_width $times $dn [expr {$vdd / 2}] 1.5e-9]]
}

# Mean width of the high pulses that start after a time and end inside the waveform.
proc model::pulse_width {times values level after} {
    set rises [measure::crossings $times $values $level rise $after]
    set falls [measure::crossings $times $values $level fall $after]
    set widths {}
    foreach rise $rises {
        foreach fall $falls {
            if {$fall > $rise} {
                lappend widths [expr {$fall - $rise}]
                break
            }
        }
    }
    if {[llength $widths] < 2} {
        error "only [llength $widths] whole pulses after $after s"
    }
    return [measure::mean $widths]
}

# The reset pulse of the detector: the mean of the up and dn widths.
proc model::reset_width {dir {level 0.35}} {
    return [measure::mean [pulse_widths $dir $level]]
}

# PRESET SETTLING
# eislock_bias drives eislock_lf with the preset switch closed. The select steps from the
# low level to the high one and back, 120 ns each. Returns the times after which both
# capacitor nodes stay within 1 mV of where each step ends (up_s, down_s), settled (0 when
# a node was still moving 10 ns before the end of its step, which then counts as the
# settling time), and the time constant tau_s that gives the slower of them for the larger step.
proc model::preset_settle {dir} {
    set vdd [ngspice::env SIGNOFF_VDD]
    set step 5e-9
    set back 125e-9
    set stop 245e-9
    set lines [list "preset settling into the filter" [ngspice::preamble] {
* BENCH
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel0 sel0 0 0
Xbias en sel1 sel0 iu vbn vbp vpreset vdd 0 eislock_bias
Vunit iu 0 0.2
Vpreset preset 0 {vdd}
Xlf vctrl preset vpreset vdd 0 eislock_lf
} "Vsel1 sel1 0 pwl(0 0 [format_value $step] 0 [format_value [expr {$step + 20e-12}]] $vdd [format_value $back] $vdd [format_value [expr {$back + 20e-12}]] 0)" \
        ".option method=trap" ".control" "tran 10p [format %g $stop] 0 20p" \
        "wrdata settle.txt v(vctrl) v(xlf.zero_node)" "echo RUN COMPLETE" ".endc" ".end"]
    set folder [ngspice::run $dir settle [join $lines \n]]
    lassign [ngspice::columns [file join $folder settle.txt] 2] times vctrl zero
    ngspice::reached $times $stop
    return [settle_times $times [list $vctrl $zero] [list up_s $step $back down_s $back $stop]]
}

# Settling of each node after each step, {name start end ...}, within 1 mV of its value at
# the end of the step.
proc model::settle_times {times nodes steps} {
    set tolerance 1e-3
    set result [dict create settled 1]
    set tau 0
    foreach {name start end} $steps {
        set worst 0
        foreach node $nodes {
            set final [lindex $node [lsearch -sorted -real -bisect $times $end]]
            set begin [lindex $node [lsearch -sorted -real -bisect $times $start]]
            set size [expr {abs($final - $begin)}]
            if {$size < 10 * $tolerance} {
                error "preset step of $size V is too small to time"
            }
            set last $start
            foreach t $times v $node {
                if {$t > $start && $t <= $end && abs($v - $final) > $tolerance} {
                    set last $t
                }
            }
            if {$last > $end - 10e-9} {
                dict set result settled 0
                set last $end
            }
            set worst [expr {max($worst, $last - $start)}]
            set tau [expr {max($tau, ($last - $start) / log($size / $tolerance))}]
        }
        dict set result $name $worst
    }
    dict set result tau_s $tau
    return $result
}

# COLD START
# The logic through d_cosim from reset to lock. The oscillator follows the band code with
# one curve for each band, the pump follows the trim code with one current for each code,
# the filter's preset switch follows preset and vpreset_sel, and hold keeps the detector
# in reset. The feedback divider follows nsel.

namespace eval model {
    variable rtl [file join $root rtl]
    # Reset release and the run's stop time, past the cold start limit
    variable release 10e-9
    variable stop 5.5e-6
}

# The logic and its wrapper compiled by Icarus into the run folder, with DIVIDE = nsel.
proc model::build_logic {folder nsel} {
    variable root
    variable rtl
    set sources [list [file join $rtl eislock_pkg.sv]]
    foreach path [lsort [glob -nocomplain -directory $rtl *.sv]] {
        if {[file tail $path] ne "eislock_pkg.sv"} {
            lappend sources $path
        }
    }
    if {[file join $rtl eislock_ctrl.sv] ni $sources} {
        error "no eislock_ctrl.sv in $rtl"
    }
    lappend sources [file join $root model eislock_model_ctrl.sv]
    file mkdir $folder
    if {[catch {exec iverilog -g2012 -o [file join $folder ctrl.vvp] -s eislock_model_ctrl \
            -Peislock_model_ctrl.Divide=$nsel {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }
}

proc model::cold_deck {params} {
    variable gate
    variable release
    variable stop
    foreach name {ndiv fref curves currents r1 c1 c2 levels tpreset reset} {
        if {![dict exists $params $name]} {
            error "cold start needs $name"
        }
    }
    dict with params {}
    if {[llength $curves] != 16} {
        error "cold start needs sixteen band curves, got [llength $curves]"
    }
    if {[llength $currents] != 32} {
        error "cold start needs 32 pump currents, got [llength $currents]"
    }
    if {[llength $levels] != 3} {
        error "cold start needs three preset levels, got [llength $levels]"
    }
    lassign $levels low middle high
    set g [format_value $gate]
    set fitted [lmap curve $curves {fit_curve $curve}]
    # hold is first watched after the reset, while the bias settles with hold high.
    set watched [expr {$release + 100e-9}]

    set lines [list "eislock behavioural loop, cold start" [reference $fref] [detector $reset]]
    lappend lines \
        "* RESET" \
        "Vreset resetin 0 pwl(0 0 [format_value $release] 0 [format_value [expr {$release + 1e-12}]] 1)" \
        "aresetadc \[resetin\] \[drst\] resetadc" \
        ".model resetadc adc_bridge(in_low = 0.5 in_high = 0.5 rise_delay = $g fall_delay = $g)" \
        "" "* CONTROL LOGIC" \
        "actrl \[drst dref dfb\] \[den dhold dpreset dbypass dsel1 dsel0 dband3 dband2 dband1 dband0" \
        "+ dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dnsel1 dnsel0 dlocked dcalfail\] control" \
        ".model control d_cosim simulation = \"ivlng\" sim_args = \[\"ctrl.vvp\"\] delay = $g" \
        "acodes \[dpreset dsel1 dsel0 dband3 dband2 dband1 dband0 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0" \
        "+ dnsel1 dnsel0 dlocked dcalfail dhold\] \[preset sel1 sel0 band3 band2 band1 band0 trim4 trim3 trim2" \
        "+ trim1 trim0 nsel1 nsel0 locked calfail hold\] codedac" \
        ".model codedac dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 input_load = 0 t_rise = $g t_fall = $g)" \
        "" "* PUMP" \
        "Npump up dn trim4 trim3 trim2 trim1 trim0 vctrl pump" \
        [pump_card $currents 0 0] \
        "" "* LOOP FILTER WITH ITS PRESET SWITCH" \
        "Nfilter vctrl zero preset sel1 sel0 filter" \
        ".model filter eislock_filter r1=[format_value $r1] c1=[format_value $c1] c2=[format_value $c2]" \
        "+ vlow=[format_value $low] vmiddle=[format_value $middle] vhigh=[format_value $high] tpreset=[format_value $tpreset]" \
        "" "* OSCILLATOR WITH ITS DIVIDE-BY-TWO" \
        "* Edges need no better than 10 ps here, since the cold start is judged on counts." \
        "* The oscillator gives the half-rate clock itself, which halves the time points." \
        "Nosc vctrl band3 band2 band1 band0 half oscillator" \
        [oscillator_card $fitted [expr {$ndiv * $fref}] 0.75 10e-12 2] \
        "" "* FEEDBACK DIVIDER" \
        "ahalfadc \[half\] \[dhalf\] halfadc" \
        ".model halfadc adc_bridge(in_low = 0.35 in_high = 0.35 rise_delay = $g fall_delay = $g)"
    foreach divide {10 12 14 16} {
        set modulus [expr {$divide / 2}]
        lappend lines "adivide$divide dhalf dfb$divide divide$divide" \
            ".model divide$divide d_fdiv(div_factor = $modulus high_cycles = [expr {$modulus / 2}] i_count = 0" \
            "+ rise_delay = $g fall_delay = $g freq_in_load = 0)"
    }
    lappend lines \
        "* nsel picks one of the four dividers" \
        "anotsel1 dnsel1 dnsel1b selinv" \
        "anotsel0 dnsel0 dnsel0b selinv" \
        ".model selinv d_inverter(rise_delay = $g fall_delay = $g input_load = 0)" \
        "apick10 \[dfb10 dnsel1b dnsel0b\] dpick10 pick" \
        "apick12 \[dfb12 dnsel1b dnsel0\] dpick12 pick" \
        "apick14 \[dfb14 dnsel1 dnsel0b\] dpick14 pick" \
        "apick16 \[dfb16 dnsel1 dnsel0\] dpick16 pick" \
        ".model pick d_and(rise_delay = $g fall_delay = $g input_load = 0)" \
        "ajoin \[dpick10 dpick12 dpick14 dpick16\] dfb join" \
        ".model join d_or(rise_delay = $g fall_delay = $g input_load = 0)" \
        "" "* CODES AS NUMBERS" \
        "Bband bandcode 0 v = 8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)" \
        "Btrim trimcode 0 v = 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)" \
        "Bnsel nselcode 0 v = 2*v(nsel1) + v(nsel0)" \
        "" \
        ".ic v(vctrl) = [format_value $middle] v(zero) = [format_value $middle]" \
        ".option method = trap" \
        ".control" [osdi_lines] \
        "save v(vctrl) v(zero) v(preset) v(sel1) v(sel0) v(hold) v(locked) v(calfail) v(bandcode) v(trimcode)" \
        "+ v(nselcode)" \
        "stop when v(locked) > 0.5" \
        "tran 1n [format_value $stop] 0 50p uic" \
        "rusage totiter" \
        "let last = time\[length(time) - 1\]" \
        "echo \"end_s = \$&last\"" \
        "* The filter nodes at the last close. Its edges come from the digital nodes." \
        "meas tran holdlow min v(hold) from = [format_value $watched]" \
        "if holdlow < 0.5" \
        "meas tran close_s when v(hold) = 0.5 fall = last" \
        "meas tran vctrl_close_v find v(vctrl) at = \$&close_s" \
        "meas tran zero_close_v find v(zero) at = \$&close_s" \
        "echo \"closed = 1\"" \
        "echo \"close_s = \$&close_s\"" \
        "echo \"vctrl_close_v = \$&vctrl_close_v\"" \
        "echo \"zero_close_v = \$&zero_close_v\"" \
        "else" "echo \"closed = 0\"" "end" \
        "eprint dhold dref dfb > edges.txt" \
        "linearize v(vctrl) v(preset) v(sel1) v(sel0) v(hold) v(locked) v(calfail) v(bandcode) v(trimcode) v(nselcode)" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt = 8" \
        "wrdata cold.dat v(vctrl) v(preset) v(sel1) v(sel0) v(hold) v(locked) v(calfail) v(bandcode) v(trimcode) v(nselcode)" \
        "echo RUN COMPLETE" ".endc" ".end"
    return [join $lines \n]
}

# Runs the cold start and returns lock_s (from reset release, or the stop time when the
# logic never locked), locked, cal_fail, band, trim, nsel, vctrl at the end, and the
# control voltage at the end of the last low and high trim presets (trim_low_v, trim_high_v).
proc model::cold {dir name params} {
    variable release
    variable stop
    set folder [file join $dir $name]
    compile $folder
    set ndiv [dict get $params ndiv]
    if {$ndiv ni {10 12 14 16}} {
        error "N must be 10, 12, 14 or 16, not $ndiv"
    }
    build_logic $folder [expr {$ndiv / 2 - 5}]
    file delete [file join $folder cold.dat] [file join $folder edges.txt]
    ngspice::run $dir $name [cold_deck $params]
    set names {v(vctrl) v(preset) v(sel1) v(sel0) v(hold) v(locked) v(calfail) v(bandcode) v(trimcode) v(nselcode)}
    set log [file join $folder $name.log]
    set end [dict get [ngspice::echoed $log end_s] end_s]
    set result [read_cold [file join $folder cold.dat] $names $end]
    return [dict merge $result [read_close $log [file join $folder edges.txt] [dict get $params fref]]]
}

# The last close of a cold start from its log and its digital edges: closed, and when it
# closed, the release (close_s, the last fall of hold, from the run's start), the first
# feedback and reference edges after it (fb_after_s, ref_after_s, from the release) and
# the two filter nodes there. The log's own close, read on the analog hold to six digits,
# must agree with the digital one within 20 ps.
proc model::read_close {path events fref} {
    set closed [dict get [ngspice::echoed $path closed] closed]
    if {$closed != 0 && $closed != 1} {
        error "$path gives closed = $closed, not 0 or 1"
    }
    if {$closed == 0} {
        return [dict create closed 0]
    }
    set values [ngspice::echoed $path {close_s vctrl_close_v zero_close_v}]
    set edges [read_events $events {dhold dref dfb}]
    set holds [lindex [dict get $edges fall] 0]
    lassign [lrange [dict get $edges rise] 1 2] ref_rises fb_rises
    if {![llength $holds]} {
        error "$events holds no fall of hold, where $path closes"
    }
    set release [lindex $holds end]
    if {abs($release - [dict get $values close_s]) > 20e-12} {
        error "$events closes at $release s, $path at [dict get $values close_s] s"
    }
    set period [expr {1.0 / $fref}]
    foreach name {ref fb} rises [list $ref_rises $fb_rises] {
        set after ""
        foreach edge $rises {
            if {$edge > $release} {
                set after [expr {$edge - $release}]
                break
            }
        }
        if {$after eq "" || $after > ($name eq "ref" ? 1 : 2) * $period} {
            error "$events has no $name edge within [expr {$name eq "ref" ? 1 : 2}] periods after the close at $release s"
        }
        dict set values ${name}_after_s $after
    }
    dict set values close_s $release
    return [dict merge [dict create closed 1] $values]
}

# SETTLING FROM THE CLOSE
# A step run judged as it goes by the transistor loop's rule, two windows of 20 cycles
# each within 0.5 ps peak to peak whose means agree within 0.2 ps, and stopped once they
# hold or at limit cycles. Returns the figures of step_result with window_settled and
# window_settle_s, the time from the release to the first of the two windows (the run's
# end when they never held). Each judgement reads the digital edges from the start, and
# the first waits for 200 cycles, past the settling of most closes.
namespace eval model {
    variable first_judged 200
    variable judged_every 40
}

proc model::settle_run {dir name params limit} {
    variable modules
    variable window
    variable first_judged
    variable judged_every
    dict set params cycles $limit
    set built [step_deck $params]
    set folder [file join $dir $name]
    compile $folder
    set init [lmap module $modules {string cat "osdi " $module.osdi}]
    set run [ngspice::session $dir $name [dict get $built netlist] 30 $init]
    set period [dict get $built period]
    set compare [dict get $built compare]
    set stop [dict get $built stop]
    ngspice::send $run "save v(vctrl)"
    set pause [expr {$compare + ($first_judged + 1) * $period}]
    set status [catch {
        ngspice::send $run "stop when time > [format_value $pause]"
        ngspice::send $run "tran 2p [format_value $stop] 0 2p uic"
        while {1} {
            file delete [file join $folder edges.txt]
            ngspice::send $run "eprint dref dfb > edges.txt"
            lassign [dict get [read_events [file join $folder edges.txt] {dref dfb}] rise] ref_rises fb_rises
            set paired [pair_rises $ref_rises $fb_rises [dict get $params fref] [dict get $built release] $pause]
            set result [step_result $built $params $paired 0]
            set errors [dict get $result errors]
            # The last cycle cannot close a window yet, as in the transistor loop's judgement.
            set earlier [loopdesign::settled [lrange $errors 0 end-1] $window $loopdesign::tolerance \
                $loopdesign::agreement]
            if {$earlier >= 0 || $pause >= $stop} {
                break
            }
            set pause [expr {min($pause + $judged_every * $period, $stop)}]
            ngspice::send $run "delete all"
            if {$pause < $stop} {
                ngspice::send $run "stop when time > [format_value $pause]"
            }
            ngspice::send $run "resume"
        }
    } message options]
    ngspice::finish $run
    if {$status} {
        return -options $options $message
    }
    if {$earlier < 0} {
        dict set result window_settled 0
        dict set result window_settle_s [expr {$stop - [dict get $built release]}]
    } else {
        dict set result window_settled 1
        dict set result window_settle_s [expr {[lindex [dict get $result edges] $earlier] - [dict get $built release]}]
    }
    return $result
}

# Figures of a cold start from its waveforms, linearised to 1 ns, and the time at which
# the run ended. The run stops when locked rises, and linearize fills the rest of the
# grid with zeros, so rows after the end are dropped.
proc model::read_cold {path names end} {
    variable release
    variable stop
    lassign [read_table $path $names] times vctrl preset sel1 sel0 hold locked calfail band trim nsel
    set end [measure::number $end "end of the run"]
    set last [lsearch -sorted -real -bisect $times [expr {$end - 1e-9}]]
    if {$last < 1} {
        error "the cold start ended at $end s, before its first nanosecond"
    }
    if {$end < $stop * (1 - 1e-6)} {
        set lock_s [expr {$end - $release}]
        set locked_now 1
    } else {
        set lock_s [expr {$stop - $release}]
        set locked_now [expr {[lindex $locked $last] > 0.5}]
    }

    # Trim presets: preset high with the low (0) or high (2) select.
    set trim_low ""
    set trim_high ""
    foreach p [lrange $preset 0 $last] s1 [lrange $sel1 0 $last] s0 [lrange $sel0 0 $last] v [lrange $vctrl 0 $last] {
        if {$p > 0.5 && $s1 < 0.5 && $s0 < 0.5} {
            set trim_low $v
        }
        if {$p > 0.5 && $s1 > 0.5 && $s0 < 0.5} {
            set trim_high $v
        }
    }
    set result [dict create \
        lock_s $lock_s \
        locked $locked_now \
        cal_fail [expr {[lindex $calfail $last] > 0.5}] \
        band [expr {round([lindex $band $last])}] \
        trim [expr {round([lindex $trim $last])}] \
        nsel [expr {round([lindex $nsel $last])}] \
        vctrl [lindex $vctrl $last]]
    if {$trim_low ne "" && $trim_high ne ""} {
        dict set result trim_low_v $trim_low
        dict set result trim_high_v $trim_high
    }
    return $result
}
