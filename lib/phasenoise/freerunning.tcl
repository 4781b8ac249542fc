source [file join [file dirname [info script]] isf.tcl]

# FREE-RUNNING ESTIMATE
# Phase noise of the free-running ring at an offset, from the ISF and the sources by the
# linear time-variant model. White noise folds in through the mean of h^2 W over the cycle,
# flicker through the square of the mean of h sqrt(F), each branch on its own. Returns
# white_dbc, flicker_dbc, total_dbc and corner_hz, where the 1/f^3 part meets the 1/f^2 part.
proc phasenoise::free_running {isf sources offset} {
    set period [dict get $isf period_s]
    set white 0.0
    set flicker 0.0
    set count 0
    dict for {key list} $sources {
        if {$key eq "flicker_corner_hz"} continue
        if {![dict exists $isf isf $key]} {
            error "no ISF for the branch $key"
        }
        set points [dict get $isf isf $key]
        set squares {}
        set roots {}
        foreach entry $list {
            lassign $entry tau w f
            set h [periodic $points $period $tau]
            lappend squares [list $tau [expr {$h * $h * $w}]]
            lappend roots [list $tau [expr {$h * sqrt($f)}]]
        }
        set white [expr {$white + [lindex [cycle_moments $squares $period] 0]}]
        set flicker [expr {$flicker + [lindex [cycle_moments $roots $period] 0] ** 2}]
        incr count
    }
    if {$count == 0 || $white <= 0} {
        error "no source with white noise to estimate from"
    }
    set scale [expr {8.0 * acos(-1) ** 2 * $offset ** 2}]
    set white_l [expr {$white / $scale}]
    set flicker_l [expr {$flicker / ($scale * $offset)}]
    return [dict create white_dbc [expr {10.0 * log10($white_l)}] \
        flicker_dbc [expr {$flicker > 0 ? 10.0 * log10($flicker_l) : -Inf}] \
        total_dbc [expr {10.0 * log10($white_l + $flicker_l)}] corner_hz [expr {$flicker / $white}]]
}
