source [file join [file dirname [info script]] .. lib oscillator.tcl]

set dir [ngspice::env SIGNOFF_DIR]
set vdd [ngspice::env SIGNOFF_VDD]
set target 6.4e9

# BANDS
set points {}
for {set band 0} {$band < 16} {incr band} {
    foreach vctrl {0.25 0.35 0.45} {
        lappend points [list $band $vctrl]
    }
}
set frequencies [oscillator::sweep $dir bands $points]
set bands {}
set middle {}
foreach {low mid high} $frequencies {
    lappend bands [list $low $high]
    lappend middle $mid
}

set spans {}
foreach band $bands mid $middle {
    lassign $band low high
    lappend spans [expr {100.0 * ($high - $low) / $mid}]
}
set steps {}
foreach mid [lrange $middle 0 end-1] slower [lrange $middle 1 end] {
    lappend steps [expr {100.0 * ($mid / $slower - 1)}]
}

# FINE SWEEP
set nearest 0
set best Inf
for {set band 0} {$band < 16} {incr band} {
    set distance [expr {abs([lindex $middle $band] - $target)}]
    if {$distance < $best} {
        set best $distance
        set nearest $band
    }
}
set fine {}
for {set k 0} {$k <= 8} {incr k} {
    lappend fine [list $nearest [expr {0.25 + 0.025 * $k}]]
}
set sweep {}
foreach point $fine frequency [oscillator::sweep $dir fine $fine] {
    lappend sweep [list [lindex $point 1] $frequency]
}
set vlock [measure::solve $sweep $target]

# FIGURES
puts [format "range_bottom_ghz = %.4f" [expr {[measure::smallest [lmap b $bands {lindex $b 0}]] / 1e9}]]
puts [format "range_top_ghz = %.4f" [expr {[measure::largest [lmap b $bands {lindex $b 1}]] / 1e9}]]
puts [format "band_overlap_pct = %.2f" [measure::least_overlap_pct $bands]]
puts [format "band_span_min_pct = %.2f" [measure::smallest $spans]]
puts [format "top_step_pct = %.2f" [lindex $steps 0]]
puts "kvco_band = $nearest"
puts [format "kvco_vctrl_v = %.4f" $vlock]
puts [format "kvco_ghz_per_v = %.4f" [expr {[measure::slope $sweep $vlock] / 1e9}]]
for {set band 0} {$band < 16} {incr band} {
    lassign [lindex $bands $band] low high
    puts [format "band%d_ghz_025 = %.4f" $band [expr {$low / 1e9}]]
    puts [format "band%d_ghz_045 = %.4f" $band [expr {$high / 1e9}]]
}

# DIVIDERS AT THE CEILING
# Band 0 with the control at the supply is the fastest the ring can run. Every feedback
# period there must hold exactly 2M oscillator periods, for each M.
set lines [list "dividers at the ring's ceiling" [ngspice::preamble]]
lappend lines {
* The supply ramps up so that the ring starts from a defined state.
Vdd vdd 0 pwl(0 0 50p {vdd})
Vctrl vctrl 0 {vdd}
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Vref ref 0 0
Vbypass bypass 0 0
Vnsel1 nsel1 0 0
Vnsel0 nsel0 0 0
Xvco vctrl band3 band2 band1 band0 vco vdd 0 eislock_vco
Xdiv2 vco half halfb vdd 0 eislock_div2
Xdiv58 half nsel1 nsel0 fb vdd 0 eislock_div58
Xbuf vco ref bypass clkout vdd 0 eislock_buf
Cspine clkout 0 4f
Nrepp spine clkout vdd vdd pmos_lvt nfin=108
Nrepn spine clkout 0 0 nmos_lvt nfin=108
Cspineout spine 0 2f
* Two inverters stand for the detector's feedback input.
Nfbp1 fbin fb vdd vdd pmos_lvt nfin=3
Nfbn1 fbin fb 0 0 nmos_lvt nfin=2
Nfbp2 fbin2 fb vdd vdd pmos_lvt nfin=3
Nfbn2 fbin2 fb 0 0 nmos_lvt nfin=2
.option method=trap
.control
}
foreach modulus {5 6 7 8} {
    lassign [oscillator::bits [expr {$modulus - 5}] 2] high low
    lappend lines "alter Vnsel1 dc = [expr {$high * $vdd}]" "alter Vnsel0 dc = [expr {$low * $vdd}]"
    lappend lines "tran 0.5p 10n 0 1p" "wrdata ceiling$modulus.txt v(vco) v(fb)" "destroy all"
}
lappend lines "echo RUN COMPLETE" ".endc" ".end"
set folder [ngspice::run $dir ceiling [join $lines \n]]
set miscounts 0
set ceilings {}
foreach modulus {5 6 7 8} {
    lassign [ngspice::columns [file join $folder ceiling$modulus.txt] 2] times vco fb
    ngspice::reached $times 10e-9
    set vco_edges [measure::crossings $times $vco [expr {$vdd / 2}] rise 1e-9]
    set fb_edges [measure::crossings $times $fb [expr {$vdd / 2}] rise 3e-9]
    if {[llength $fb_edges] < 4} {
        error "only [llength $fb_edges] feedback edges at the ceiling with M = $modulus"
    }
    foreach count [measure::counts_between $vco_edges $fb_edges] {
        if {$count != 2 * $modulus} {
            incr miscounts
        }
    }
    lappend ceilings [measure::frequency $vco_edges]
}
puts [format "ceiling_ghz = %.3f" [expr {[measure::smallest $ceilings] / 1e9}]]
puts "divider_miscounts = $miscounts"
