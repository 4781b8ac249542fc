source [file join [file dirname [info script]] oscillator.tcl]

namespace eval divider {
    # The code may change up to this many vco cycles after a rising fb edge (eislock_divf).
    variable window 5
    # Feedback periods after the settling time that are not judged, while the counter and
    # code register settle
    variable skip 3
    # Ramp of the code pins from the digital source
    variable ramp 10e-12
    # A feedback period further than this from a whole number of half cycles is undecided.
    # A half-step error up to 0.3 of a half cycle still counts right, and a swapped edge is
    # a whole half cycle off.
    variable undecided 0.3
}

# CODES
# A code is {mp ms mh}: P - 4, S and h. Its whole-cycle count is N = 2P + S.

proc divider::modulus {code} {
    lassign $code mp ms mh
    return [expr {2 * ($mp + 4) + $ms}]
}

proc divider::code_of {modulus h} {
    if {$modulus < 8 || $modulus > 19 || $h ni {0 1}} {
        error "no code gives N = $modulus with h = $h"
    }
    return [list [expr {$modulus / 2 - 4}] [expr {$modulus % 2}] $h]
}

# The code sequence of one run, one code for each fb cycle: warm-up at N = 8, every whole
# modulus with h held at 0, h toggling every cycle at N = 8, and the code alternating between
# the lowest and the highest modulus with h toggling, so that all five bits switch together.
proc divider::sequence {warmup} {
    set codes {}
    for {set k 0} {$k < $warmup} {incr k} {
        lappend codes [code_of 8 0]
    }
    for {set n 8} {$n <= 19} {incr n} {
        lappend codes [code_of $n 0]
    }
    foreach h {1 0 1 0 1 0} {
        lappend codes [code_of 8 $h]
    }
    foreach n {19 8 19 8 19 8} h {1 0 1 0 1 0} {
        lappend codes [code_of $n $h]
    }
    # Two more, because a code sets the period two fb edges later
    lappend codes [code_of 8 0] [code_of 8 0] [code_of 8 0]
    return $codes
}

# State file of the XSPICE d_state source: one state for each code, stepped by every rising
# fb edge, outputs mp2 mp1 mp0 ms mh. The last state holds.
proc divider::state_file {codes} {
    set lines {}
    set last [expr {[llength $codes] - 1}]
    set index 0
    foreach code $codes {
        lassign $code mp ms mh
        set bits [lmap b [concat [ngspice::bits $mp 3] $ms $mh] {expr {$b ? "1s" : "0s"}}]
        set next [expr {min($index + 1, $last)}]
        foreach input {0 1} {
            lappend lines "$index [join $bits] $input -> $next"
        }
        incr index
    }
    return [join $lines \n]
}

# DECK
# The ring with its output buffer and spine repeater as in the oscillator bench, eislock_divf
# in place of the integer dividers, two inverters on fb for the detector input, and the code
# pins driven by the digital source a fixed delay after each rising fb edge.
proc divider::deck {band vctrl vdd delay stop step} {
    variable ramp
    set levels [lmap bit [ngspice::bits $band 4] {expr {$bit * $vdd}}]
    set lines [list "fractional divider" [ngspice::preamble] [oscillator::ring $vctrl $levels] \
        [oscillator::spine] "Xdiv vco mp2 mp1 mp0 ms mh fb vdd 0 eislock_divf" [oscillator::fb_load]]
    lappend lines {
* CODE SOURCE
* The state machine steps on each rising fb edge and sets the code after the window delay.
Vzero zero 0 0
Azero [zero] [zero_d] fbadc
Afb [fb] [fb_d] fbadc
Aseq [zero_d] fb_d zero_d [p2_d p1_d p0_d s_d h_d] sequence
Acode [p2_d p1_d p0_d s_d h_d] [mp2 mp1 mp0 ms mh] codedac
}
    lappend lines [format ".model fbadc adc_bridge(in_low=%g in_high=%g rise_delay=1e-15 fall_delay=1e-15)" \
        [expr {$vdd / 2 - 0.001}] [expr {$vdd / 2}]]
    lappend lines [format ".model sequence d_state(clk_delay=%g reset_delay=1e-12 state_file=\"sequence.txt\" reset_state=0)" \
        [expr {$delay - $ramp / 2}]]
    lappend lines [format ".model codedac dac_bridge(out_low=0 out_high=%g out_undef=%g t_rise=%g t_fall=%g)" \
        $vdd [expr {$vdd / 2}] $ramp $ramp]
    lappend lines ".option method=trap" ".control"
    # Ten digits, so the run's end meets the stop time that read_run checks to 1 ppm
    lappend lines "tran 0.5p [format %.10g $stop] 0 $step"
    lappend lines "wrdata run.txt v(vco) v(fb) v(mp2) v(mp1) v(mp0) v(ms) v(mh) v(xdiv.clk) v(xdiv.clkb)"
    lappend lines "echo RUN COMPLETE" ".endc" ".end"
    return [join $lines \n]
}

# MEASUREMENT

# The code on the pins at time t, each pin read against half the supply.
proc divider::code_at {times pins t vdd} {
    set i [measure::index_at $times $t]
    set bits {}
    foreach values $pins {
        set v [measure::number [lindex $values $i] "code pin"]
        if {abs($v - $vdd / 2.0) < 0.05 * $vdd} {
            error "a code pin is between levels at $t"
        }
        lappend bits [expr {$v > $vdd / 2.0}]
    }
    lassign $bits p2 p1 p0 s h
    return [list [expr {4 * $p2 + 2 * $p1 + $p0}] $s $h]
}

# Expected half cycles of each period from the codes: period k, from fb edge k to k + 1,
# holds 2N + h - h' of the code taken after edge k - 1 (h) and the one before it (h').
# codes holds the code after each fb edge, from edge 0. Returns one value for each period
# from period 2 on, in order.
proc divider::expected {codes} {
    set result {}
    for {set k 2} {$k < [llength $codes]} {incr k} {
        set code [lindex $codes [expr {$k - 1}]]
        set before [lindex $codes [expr {$k - 2}]]
        lappend result [expr {2 * [modulus $code] + [lindex $code 2] - [lindex $before 2]}]
    }
    return $result
}

# Half cycles in one feedback period: the period over half the mean vco period, rounded.
# It does not depend on where fb sits against the vco crossings. A period more than
# `undecided` half cycles from every whole number returns "".
proc divider::half_count {seconds half} {
    variable undecided
    set ratio [expr {[measure::number $seconds period] / [measure::number $half "half vco period"]}]
    set count [expr {round($ratio)}]
    if {abs($ratio - $count) > $undecided} {
        return ""
    }
    return $count
}

# Judges one run. fb edges from the settling time on, the code after each edge read just
# before the next one. Each period is counted in half cycles of the run's mean vco period,
# and a period that is undecided fails the run. Returns a dict: miscounts, periods (a list
# of {k count expected seconds h_step tvco offset}, offset the period's distance in half
# cycles from its count), offset (the largest of them), held (dict of modulus -> periods
# with h held), half_errors, code_delays (cycles from each fb edge to each code change that
# follows it) and vco.
proc divider::judge {times vco fb pins vdd settle} {
    variable skip
    variable undecided
    set level [expr {$vdd / 2.0}]
    set rising [measure::crossings $times $vco $level rise $settle]
    set falling [measure::crossings $times $vco $level fall $settle]
    set fb_edges [measure::crossings $times $fb $level rise $settle]
    if {[llength $fb_edges] < $skip + 6} {
        error "only [llength $fb_edges] feedback edges after [format %g $settle] s"
    }
    set codes {}
    foreach edge [lrange $fb_edges 1 end] {
        lappend codes [code_at $times $pins [expr {$edge - 1e-12}] $vdd]
    }
    set expected [expected $codes]
    set tvco [expr {1.0 / [measure::frequency $rising]}]
    set miscounts 0
    set periods {}
    set held [dict create]
    set half_errors {}
    set offsets {}
    set unsure {}
    # Period k + 2 runs from fb edge k + 2 to k + 3
    for {set k $skip} {$k < [llength $expected]} {incr k} {
        set period [expr {$k + 2}]
        set start [lindex $fb_edges $period]
        set stop [lindex $fb_edges [expr {$period + 1}]]
        set seconds [expr {$stop - $start}]
        set count [half_count $seconds [expr {$tvco / 2.0}]]
        set ratio [expr {$seconds / ($tvco / 2.0)}]
        if {$count eq ""} {
            lappend unsure [format "period %d of %.4g s is %.3f half cycles" $period $seconds $ratio]
            continue
        }
        set offset [expr {$ratio - $count}]
        lappend offsets $offset
        set want [lindex $expected $k]
        if {$count != $want} {
            incr miscounts
        }
        set inside [lmap e $rising {expr {$e >= $start && $e <= $stop ? $e : [continue]}}]
        set local [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
        set code [lindex $codes [expr {$period - 1}]]
        set step [expr {[lindex $code 2] - [lindex $codes [expr {$period - 2}] 2]}]
        set n [modulus $code]
        lappend periods [list $period $count $want $seconds $step $local $offset]
        if {$step == 0} {
            dict lappend held $n $seconds
        } else {
            lappend half_errors [expr {($seconds - $n * $local) * $step - $local / 2.0}]
        }
    }
    if {[llength $unsure]} {
        error "undecided count, more than $undecided half cycle from a whole number: [join $unsure {, }]"
    }
    # Code changes: crossings of any pin, measured from the fb edge before them
    set delays {}
    foreach values $pins {
        foreach edge {rise fall} {
            foreach t [measure::crossings $times $values $level $edge $settle] {
                set before ""
                foreach e $fb_edges {
                    if {$e <= $t} {
                        set before $e
                    }
                }
                if {$before ne ""} {
                    lappend delays [expr {($t - $before) / $tvco}]
                }
            }
        }
    }
    return [dict create miscounts $miscounts periods $periods held $held half_errors $half_errors \
        offset [worst $offsets] code_delays $delays vco [expr {1.0 / $tvco}] rising $rising falling $falling]
}

# Duty cycle of vco in percent: high time over period, averaged.
proc divider::duty_pct {rising falling} {
    set highs {}
    foreach r [lrange $rising 0 end-1] {
        foreach f $falling {
            if {$f > $r} {
                lappend highs [expr {$f - $r}]
                break
            }
        }
    }
    return [expr {100.0 * [measure::mean $highs] * [measure::frequency $rising]}]
}

# Skew of the edge-select clocks: the delay from a falling vco edge to the next rising edge
# of clkb, less the delay from a rising vco edge to the next rising edge of clk, the median
# over the run. It adds to every half step.
proc divider::clock_skew {vco_rising vco_falling clk_rising clkb_rising} {
    set skews {}
    foreach r $vco_rising f $vco_falling {
        if {$r eq "" || $f eq ""} {
            break
        }
        set a [next_after $clk_rising $r]
        set b [next_after $clkb_rising $f]
        if {$a eq "" || $b eq ""} {
            break
        }
        lappend skews [expr {($b - $f) - ($a - $r)}]
    }
    if {[llength $skews] < 3} {
        error "too few clock edges for the skew"
    }
    set sorted [measure::ordered $skews]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

proc divider::next_after {edges t} {
    foreach e $edges {
        if {$e > $t} {
            return $e
        }
    }
    return ""
}

# Columns of a run's waveform file: time, vco, fb, the five code pins, clk and clkb. The run
# must have reached its stop time.
proc divider::read_run {path stop} {
    set columns [ngspice::columns $path 9]
    ngspice::reached [lindex $columns 0] $stop
    return $columns
}

# Largest magnitude of a list, the worst of the half-step errors.
proc divider::worst {values} {
    return [measure::largest [lmap v $values {expr {abs([measure::number $v value])}}]]
}

# The code source's state file in the run's folder, where the deck reads it
proc divider::write_sequence {dir name codes} {
    set folder [file join $dir $name]
    file mkdir $folder
    set out [open [file join $folder sequence.txt] w]
    puts $out [state_file $codes]
    close $out
}

# RUN
# One run at {band vctrl}: the run's stop time covers the sequence at the frequency given.
# Returns the judged dict with clock skew and duty added.
proc divider::run {dir name band vctrl frequency step} {
    variable window
    variable skip
    set vdd [ngspice::env SIGNOFF_VDD]
    set tvco [expr {1.0 / $frequency}]
    set settle $oscillator::settle
    # Warm-up codes cover the settling time and the periods not judged at N = 8, with two
    # to spare, then the judged ones. The run ends two N = 8 periods after the sequence. The
    # vco runs faster than the short runs that give its frequency here, so the sequence ends
    # early, not late.
    set codes [sequence [expr {int(ceil($settle / (8 * $tvco))) + $skip + 2}]]
    set cycles 0
    foreach code $codes {
        incr cycles [modulus $code]
    }
    set stop [expr {$settle + ($cycles + 16) * $tvco}]
    set delay [expr {$window * $tvco}]
    write_sequence $dir $name $codes
    # ASAP7 at fast devices and -40 C can stop with a time step too small at a longer step
    # limit, so such a run is repeated once at 1 ps.
    if {[catch {ngspice::run $dir $name [deck $band $vctrl $vdd $delay $stop $step] 20} folder options]} {
        if {![string match "*Timestep too small*" $folder] || $step eq "1p"} {
            return -options $options $folder
        }
        set name ${name}_1p
        write_sequence $dir $name $codes
        set folder [ngspice::run $dir $name [deck $band $vctrl $vdd $delay $stop 1p] 20]
    }
    lassign [read_run [file join $folder run.txt] $stop] times vco fb p2 p1 p0 s h clk clkb
    set result [judge $times $vco $fb [list $p2 $p1 $p0 $s $h] $vdd $settle]
    set level [expr {$vdd / 2.0}]
    set rising [dict get $result rising]
    set falling [dict get $result falling]
    dict set result skew [clock_skew $rising $falling \
        [measure::crossings $times $clk $level rise $settle] [measure::crossings $times $clkb $level rise $settle]]
    dict set result duty [duty_pct $rising $falling]
    return $result
}
