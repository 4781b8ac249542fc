source [file join [file dirname [info script]] .. lib cputime.tcl]
source [file join [file dirname [info script]] .. lib oscillator.tcl]
source [file join [file dirname [info script]] .. lib bias.tcl]
source [file join [file dirname [info script]] .. lib loopdesign.tcl]
source [file join [file dirname [info script]] .. lib loopfit.tcl]
source [file join [file dirname [info script]] .. lib phasenoise isf.tcl]
source [file join [file dirname [info script]] .. lib phasenoise sources.tcl]
source [file join [file dirname [info script]] .. lib phasenoise feed.tcl]
source [file join [file dirname [info script]] .. lib pll.tcl]
source [file join [file dirname [info script]] .. lib noisesources.tcl]
source [file join [file dirname [info script]] .. lib pushing.tcl]
package require json::write

set dir [ngspice::env SIGNOFF_DIR]
set corner [ngspice::env SIGNOFF_CORNER]
set temp [measure::number [ngspice::env SIGNOFF_TEMP] temperature]
set fref 400e6
set divides {10 12 14 16}
set started [clock milliseconds]

# Assumed phase noise of the 400 MHz reference at the detector, single sideband
set reference_floor_dbc -150.0
set reference_flicker_dbc -135.0

proc figure {name value {format %.4g}} {
    puts [format "%s = $format" $name $value]
}

# FITTED LOOP
# As in the loop bench, the band is chosen at the middle preset level and the trim from
# the counts at the low and high levels, at this corner. The short sweeps of the model serve
# here, since the budget needs Kvco to a few percent.
set levels [bias::levels $dir]
lassign $levels low middle high
set filter [model::filter $dir]
set reset [model::reset_width $dir $middle]
set loops [loopfit::loops $dir $divides $fref $levels]

# SUPPLY PUSHING
# This bench's own pushing at each N's band and lock control, with the corner's supply
# moved 10 mV either way. The budget turns it into the time error of a 5 mV supply
# sinusoid through the loop's transfer from the oscillator.
set supply [measure::number [ngspice::env SIGNOFF_VDD] supply]
set ripple_v 0.005
set points {}
foreach divide $divides {
    foreach move {-1 1} {
        lappend points [list [dict get $loops $divide band] [dict get $loops $divide vlock] \
            [expr {$supply + $move * $pushing::step}]]
    }
}
foreach divide $divides {low high} [pushing::sweep $dir pushing $points] {
    dict set loops $divide pushing [pushing::slope [list [expr {$supply - $pushing::step}] $low] \
        [list [expr {$supply + $pushing::step}] $high]]
}

# SOURCES AND BUDGET AT EACH N
# The ring's impulse sensitivity and device noise are taken in the band and at the control
# voltage where the loop locks, so each N has its own.
set bias_noise [noisesources::bias $dir bias $middle]
puts "bias path to vctrl: [dict get $bias_noise reason]"
set budgets {}
foreach divide $divides {
    dict with loops $divide {}
    # 6.4 GHz carries the row, so it gets the full set. Six kicks read the ISF about 5% low,
    # which serves the other bands, kept for the record.
    if {$divide == 16} {
        lassign {24 48} kicks points
    } else {
        lassign {6 16} kicks points
    }
    set isf [phasenoise::isf $dir isf$divide $band $vlock $kicks]
    set ring [phasenoise::sources $dir ring$divide $band $vlock $points]
    set feed [phasenoise::feed $dir feed$divide $band $vlock]
    set pump [noisesources::pump $dir pump$divide $trim $middle $reset]
    set timing [noisesources::timing $dir timing$divide $divide]

    set isf_nodes {}
    set source_nodes {}
    # Noise branches, each with the ISF of its own pair of nodes
    set branches [lsearch -all -inline -not -exact [dict keys $ring] flicker_corner_hz]
    foreach node $branches {
        lappend isf_nodes $node [json::write array {*}[lmap pair [dict get $isf isf $node] {
            json::write array {*}$pair
        }]]
        lappend source_nodes $node [json::write array {*}[lmap row [dict get $ring $node] {
            json::write array {*}$row
        }]]
    }
    set input [json::write object \
        corner [json::write string $corner] \
        temp_c $temp \
        fout_hz [expr {$divide * $fref}] \
        loop [json::write object ndiv $divide fref_hz $fref icp_a $icp kvco_hz_per_v $kvco \
            r1_ohm [dict get $filter r1] c1_f [dict get $filter c1] c2_f [dict get $filter c2] \
            delay_s [expr {0.5 / $fref}]] \
        vco [json::write object period_s [dict get $isf period_s] \
            isf [json::write object {*}$isf_nodes] sources [json::write object {*}$source_nodes]] \
        vctrl [json::write object \
            feed [json::write object white_v2_per_hz [dict get $feed white_v2_per_hz] flicker_v2 [dict get $feed flicker_v2]] \
            bias [json::write object white_v2_per_hz [dict get $bias_noise white_v2_per_hz] \
                flicker_v2 [dict get $bias_noise flicker_v2]]] \
        pump [json::write object white_a2_per_hz [dict get $pump white_a2_per_hz] flicker_a2 [dict get $pump flicker_a2]] \
        r1 [json::write object ohm [dict get $filter r1] temp_k [expr {$temp + 273.15}]] \
        timing [json::write object detector_s [dict get $timing detector_s] divider_s [dict get $timing divider_s]] \
        reference [json::write object floor_dbc_per_hz $reference_floor_dbc \
            flicker_dbc_per_hz_at_10khz $reference_flicker_dbc] \
        supply [json::write object pushing_hz_per_v $pushing ripple_v $ripple_v]]
    set path [file join $dir budget$divide.json]
    set out [open $path w]
    puts $out $input
    close $out
    set printed [exec python3 [file join $ngspice::root model noise_budget.py] $path \
        --table [file join $dir budget$divide.txt] 2>@1]
    set figures {}
    foreach line [split [string trim $printed] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            error "the noise budget printed '$line'"
        }
        dict set figures $name [measure::number $value $name]
    }
    foreach name {jitter_ps vco_flicker_corner_hz ripple_jitter_ps ripple_worst_hz} {
        if {![dict exists $figures $name]} {
            error "the noise budget printed no $name for N = $divide"
        }
    }
    dict set figures ring_flicker_corner_hz [dict get $ring flicker_corner_hz]
    dict set figures pump_white_a2_per_hz [dict get $pump white_a2_per_hz]
    dict set figures detector_s [dict get $timing detector_s]
    dict set figures divider_s [dict get $timing divider_s]
    dict set budgets $divide $figures
}

# FIGURES
# ngspice has no periodic noise analysis and its devices are silent in transient, so every
# jitter and phase noise figure here is an estimate from simulated impulse sensitivity and
# device noise. The row takes the worst N, with its sources.
puts "Random jitter and phase noise are estimates from impulse sensitivity and .noise runs."
set worst [lindex $divides 0]
foreach divide $divides {
    set jitter [dict get $budgets $divide jitter_ps]
    figure jitter_n${divide}_ps $jitter %.4f
    # Sources at every N
    set contributors {}
    dict for {name value} [dict get $budgets $divide] {
        if {[regexp {^jitter_(.+)_ps$} $name -> contributor]} {
            figure jitter_n${divide}_${contributor}_ps $value %.4f
            lappend contributors $contributor
        }
    }
    if {$divide == [lindex $divides 0]} {
        set first_contributors $contributors
    } elseif {$contributors ne $first_contributors || [llength $contributors] == 0} {
        error "the noise budget gave the sources {$contributors} at N = $divide and {$first_contributors} at N = [lindex $divides 0]"
    }
    if {$jitter > [dict get $budgets $worst jitter_ps]} {
        set worst $divide
    }
}
figure jitter_worst_n $worst %d

# POWER AND FIGURE OF MERIT AT N = 16
# The loop bench's deck of the whole PLL and its spine load, held at N = 16 with this
# corner's band, trim and lock control, the detector held and the reference still. It runs
# until its last eight feedback periods lie within 100 ppm with the pump's boosters still
# within 10 mV, the loop bench's rule for its release, and is averaged over them. The PLL's
# power is the sum of its blocks, without the bench's spine repeater. ASAP7 at fast devices
# and -40 C stops this deck with a time step too small at 50 points a cycle, so such a run
# is made again at 2 ps.
set vdd [ngspice::env SIGNOFF_VDD]
set power_started [clock milliseconds]
set boosters {v(xpll.xcp.ncascode_gate) v(xpll.xcp.pcascode_gate)}
set held [pll::deck $vdd [dict get $loops 16 band] [dict get $loops 16 trim] 16 \
    [dict get $loops 16 vlock] 1e-6 1e-6 [list v(fb) {*}$boosters]]
set power [pll::power $dir power $held $vdd 8 [list [pll::step 16] 2p] $boosters]
# The preset comes from the model's short sweeps, so the held loop runs near lock, not at it.
set held_error [expr {100.0 * (1.0 / ([dict get $power period_s] * $fref) - 1)}]
if {abs($held_error) > 1.0} {
    error "the held loop ran [format %.3f $held_error]% from 16 fref, not near lock"
}
set pll_power [expr {[dict get $power total_w] - [dict get $power repeater_w]}]
figure pll_power_mw [expr {$pll_power * 1e3}] %.4f
figure pll_power_repeater_mw [expr {[dict get $power repeater_w] * 1e3}] %.4f
figure pll_power_error_pct $held_error %.3f
figure pll_power_stop_ns [expr {[dict get $power stop_s] * 1e9}] %.1f
figure pll_power_step_ps [string trimright [dict get $power step] p] %s
figure pll_power_wall_s [expr {([clock milliseconds] - $power_started) / 1000.0}] %.1f
figure fom_db [pll::fom_db [expr {[dict get $budgets 16 jitter_ps] * 1e-12}] $pll_power] %.2f

# Sources and loop at the worst N
dict for {name value} [dict get $budgets $worst] {
    if {[string match jitter_* $name] || [string match pn_* $name]} {
        figure $name $value %.4f
    }
}
set figures [dict get $budgets $worst]
figure vco_free_pn_1m_dbc [dict get $figures vco_free_pn_1m_dbc] %.2f
figure vco_flicker_corner_mhz [expr {[dict get $figures vco_flicker_corner_hz] / 1e6}] %.3f
figure ring_device_flicker_corner_mhz [expr {[dict get $figures ring_flicker_corner_hz] / 1e6}] %.3f
figure detector_jitter_fs [expr {[dict get $figures detector_s] * 1e15}] %.2f
figure divider_jitter_fs [expr {[dict get $figures divider_s] * 1e15}] %.2f
dict with loops $worst {}
figure band $band %d
figure trim $trim %d
figure vctrl_lock_v $vlock %.4f
figure kvco_ghz_per_v [expr {$kvco / 1e9}] %.4f
figure icp_ua [expr {$icp * 1e6}] %.3f

# SUPPLY RIPPLE
# The ripple figures take their own worst N. They are an estimate from the static pushing
# and the loop equations.
set ripple_worst [lindex $divides 0]
foreach divide $divides {
    set ripple [dict get $budgets $divide ripple_jitter_ps]
    figure supply_pushing_n${divide}_ghz_per_v [expr {[dict get $loops $divide pushing] / 1e9}] %.4f
    figure ripple_jitter_n${divide}_ps $ripple %.4f
    if {$ripple > [dict get $budgets $ripple_worst ripple_jitter_ps]} {
        set ripple_worst $divide
    }
}
figure ripple_jitter_ps [dict get $budgets $ripple_worst ripple_jitter_ps] %.4f
figure ripple_worst_n $ripple_worst %d
figure ripple_worst_mhz [expr {[dict get $budgets $ripple_worst ripple_worst_hz] / 1e6}] %.3f
figure bench_s [expr {([clock milliseconds] - $started) / 1000.0}] %.1f
cputime::report
