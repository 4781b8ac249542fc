package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. lib divider.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A synthetic run on a 5 ps grid at 0.7 V: vco of 100 ps rises at 7.5 ps and falls at
# 57.5 ps in each cycle. fb rises latency after the vco crossing of each half-cycle index in
# marks (even on a rising edge, odd on a falling one), plus late on falling ones, and the
# code after fb edge j is codes(j), set 200 ps after that edge. A half cycle is 50 ps.
proc synthetic {marks codes {late 0.0} {latency 5e-12}} {
    set step 5e-12
    set edges {}
    foreach m $marks {
        set base [expr {100e-12 * ($m / 2) + ($m % 2 ? 57.5e-12 : 7.5e-12) + $latency}]
        if {$m % 2} {
            set base [expr {$base + $late}]
        }
        lappend edges $base
    }
    set stop [expr {[lindex $edges end] + 300e-12}]
    set times {}
    set vco {}
    set fb {}
    set pins {{} {} {} {} {}}
    for {set i 0} {$i * $step < $stop} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {fmod($t, 100e-12)}]
        lappend times $t
        lappend vco [expr {$phase >= 9e-12 && $phase < 59e-12 ? 0.7 : 0.0}]
        set high 0.0
        set code [lindex $codes 0]
        foreach e $edges c [lrange $codes 0 [expr {[llength $edges] - 1}]] {
            if {$t >= $e && $t < $e + 50e-12} {
                set high 0.7
            }
            if {$c ne "" && $t >= $e + 200e-12} {
                set code $c
            }
        }
        lappend fb $high
        lassign $code mp ms mh
        set k 0
        foreach b [concat [ngspice::bits $mp 3] $ms $mh] {
            lset pins $k end+1 [expr {0.7 * $b}]
            incr k
        }
    }
    return [list $times $vco $fb $pins]
}

# Codes after edges 0 to 7: N = 8, 8, 9, 9 with h, 19 with h, 8, 8, 8. Periods 2 to 7 hold
# 16, 18, 19, 38, 15 and 16 half cycles. Edges 5 and 6, marks 87 and 125, are on falling
# vco edges, so late moves both and period 5 between them keeps its length.
set codes {{0 0 0} {0 0 0} {0 1 0} {0 1 1} {5 1 1} {0 0 0} {0 0 0} {0 0 0} {0 0 0}}
set marks {2 18 34 50 68 87 125 140 156}

proc judged {marks codes {late 0.0} {latency 5e-12}} {
    set divider::skip 0
    lassign [synthetic $marks $::codes $late $latency] times vco fb pins
    divider::judge $times $vco $fb $pins 0.7 0.0
}

proc counts {result} {
    lmap p [dict get $result periods] {lindex $p 1}
}

# EXPECTED COUNTS

test expected-known {expected half cycles from the codes, h taken on the end edge} -body {
    divider::expected $codes
} -result {16 18 19 38 15 16 16}

test modulus-codes {N = 2P + S for both ends of the range} -body {
    list [divider::modulus {0 0 0}] [divider::modulus {5 1 1}] [divider::code_of 13 1]
} -result {8 19 {2 1 1}}

test code-out-of-range {a modulus the divider cannot make fails} -body {
    divider::code_of 20 0
} -returnCodes error -match glob -result {no code gives N = 20*}

# JUDGING A SYNTHETIC RUN

test judge-known {every period of a known run counts right, in half cycles} -body {
    set r [judged $marks $codes]
    list [dict get $r miscounts] [counts $r] \
        [lsort -integer [dict keys [dict get $r held]]] [llength [dict get $r half_errors]]
} -result {0 {16 18 19 38 15 16} {8 9 19} 2}

test judge-late-counts {falling-edge fb edges 0.2 half cycle late still count right, and the offset reads 0.2} -body {
    set r [judged $marks $codes 10e-12]
    list [dict get $r miscounts] [counts $r] [near [dict get $r offset] 0.2 1e-9]
} -result {0 {16 18 19 38 15 16} 1}

test judge-late-undecided {falling-edge fb edges 0.4 half cycle late leave the periods into and out of them undecided, and fail} -body {
    judged $marks $codes 20e-12
} -returnCodes error -match glob -result {undecided count*period 4 of * is 19.400 half cycles, period 6 of * is 14.600 half cycles}

test judge-latency {fb 45 ps after its vco edge and 8 ps late on the falling one counts right, where counting crossings would not} -body {
    set r [judged $marks $codes 8e-12 45e-12]
    list [dict get $r miscounts] [counts $r]
} -result {0 {16 18 19 38 15 16}}

test judge-garbled-value {a vco sample that is not a number fails} -body {
    set divider::skip 0
    lassign [synthetic $marks $codes] times vco fb pins
    divider::judge $times [lreplace $vco 40 40 nan] $fb $pins 0.7 0.0
} -returnCodes error -match glob -result {value is not a finite number*}

test half-count-rounds {a period rounds to the nearest half cycle within 0.3, either side} -body {
    list [divider::half_count 814.5e-12 50e-12] [divider::half_count 785.5e-12 50e-12] \
        [divider::half_count 800e-12 100e-12] [divider::half_count 800e-12 50e-12]
} -result {16 16 8 16}

test half-count-undecided {a period 0.31 half cycle off a whole number, either side, is undecided} -body {
    list [divider::half_count 815.5e-12 50e-12] [divider::half_count 784.5e-12 50e-12]
} -result {{} {}}

test half-count-garbled {a period that is not a number fails} -body {
    divider::half_count nan 50e-12
} -returnCodes error -match glob -result {period is not a finite number*}

test judge-held-period {a held period of N = 8 is 800 ps} -body {
    set r [judged $marks $codes]
    near [lindex [dict get [dict get $r held] 8] 0] 800e-12 1e-15
} -result 1

test judge-swapped-edge {an fb edge on the rising vco edge where h asks for the falling one is two miscounts} -body {
    dict get [judged [lreplace $marks 5 5 88] $codes] miscounts
} -result 2

test judge-shifted-edge {an fb edge one half cycle early is two miscounts} -body {
    dict get [judged [lreplace $marks 4 4 67] $codes] miscounts
} -result 2

test judge-half-step {half steps of exactly half the vco period have no error} -body {
    set r [judged $marks $codes]
    lmap e [dict get $r half_errors] {near $e 0.0 1e-15}
} -result {1 1}

test judge-half-step-late {falling-edge feedback 10 ps late is +10 ps on the step up and on the step down} -body {
    set r [judged $marks $codes 10e-12]
    list [dict get $r miscounts] {*}[lmap e [dict get $r half_errors] {near $e 10e-12 1e-15}]
} -result {0 1 1}

test judge-few-edges {a run with too few fb edges fails} -body {
    judged [lrange $marks 0 3] $codes
} -returnCodes error -match glob -result {only 4 feedback edges*}

test worst-both-orders {the worst half-step error is the largest magnitude whichever comes first} -body {
    list [divider::worst {1e-12 -3e-12 2e-12}] [divider::worst {2e-12 -3e-12 1e-12}] \
        [divider::worst {-1e-12 3e-12}] [divider::worst {3e-12 -1e-12}]
} -result {3e-12 3e-12 3e-12 3e-12}

# CLOCKS AND DUTY

test clock-skew-sign {clkb late against clk gives a positive skew, early a negative one} -body {
    set rise {0 100e-12 200e-12 300e-12}
    set fall {50e-12 150e-12 250e-12 350e-12}
    set clk {10e-12 110e-12 210e-12 310e-12}
    set late {62e-12 162e-12 262e-12 362e-12}
    set early {58e-12 158e-12 258e-12 358e-12}
    list [near [divider::clock_skew $rise $fall $clk $late] 2e-12 1e-18] \
        [near [divider::clock_skew $rise $fall $clk $early] -2e-12 1e-18]
} -result {1 1}

test duty-known {a 30% high vco reads 30%} -body {
    near [divider::duty_pct {0 100e-12 200e-12 300e-12} {30e-12 130e-12 230e-12 330e-12}] 30.0 1e-9
} -result 1

# SOURCE

test sequence-covers {the sequence holds every modulus from 8 to 19 and valid codes only} -body {
    set codes [divider::sequence 2]
    list [lsort -integer -unique [lmap c $codes {divider::modulus $c}]] [lindex $codes 0]
} -result {{8 9 10 11 12 13 14 15 16 17 18 19} {0 0 0}}

test state-file {each state lists both input values and steps to the next, the last holds} -body {
    split [divider::state_file {{0 0 0} {5 1 1}}] \n
} -result {{0 0s 0s 0s 0s 0s 0 -> 1} {0 0s 0s 0s 0s 0s 1 -> 1} {1 1s 0s 1s 1s 1s 0 -> 1} {1 1s 0s 1s 1s 1s 1 -> 1}}

test code-between-levels {a code pin between levels at the sampling time fails} -body {
    divider::code_at {0 1e-12 2e-12} {{0 0 0} {0 0.35 0.7} {0 0 0} {0 0 0} {0 0 0}} 1e-12 0.7
} -returnCodes error -match glob -result {a code pin is between levels*}

# RUN FILES

test read-missing {a missing run file fails} -body {
    divider::read_run [file join $cases no_such_run.txt] 1e-9
} -returnCodes error -match glob -result {no waveform file*}

test read-garbled {a run file with a short row fails} -body {
    divider::read_run [file join $cases divider_run_garbled.txt] 2e-12
} -returnCodes error -match glob -result {*expected 18 columns*}

test read-cut {a run that stopped short of its stop time fails} -body {
    divider::read_run [file join $cases divider_run_cut.txt] 10e-12
} -returnCodes error -match glob -result {transient stopped at*}

test read-known {a whole run file gives ten columns} -body {
    llength [divider::read_run [file join $cases divider_run_cut.txt] 2e-12]
} -result 10

test deck-stop {the deck's stop time is the run's own to ten digits, so a run that reaches it passes the 1 ppm check} -setup {
    set cases [file join [file dirname [file normalize [info script]]] cases]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) [file join $cases pll_header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $cases pll_header.spice]
} -body {
    set stop 1.6124932933669405e-8
    set deck [split [divider::deck 0 0.7 0.7 1.25e-9 $stop 1p] \n]
    set line [lsearch -inline $deck {tran *}]
    set written [lindex $line 2]
    list $line [catch {ngspice::reached [list 0 $written] $stop}]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -result {{tran 0.5p 1.612493293e-08 0 1p} 0}

cleanupTests
