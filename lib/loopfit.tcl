source [file join [file dirname [info script]] model.tcl]

namespace eval loopfit {}

# FITTED LOOP
# The loop at each N from the blocks at this corner, with the band and trim that the
# calibration's count rules give: the band nearest N fref at the middle preset level, found
# by a binary search of the bands there, and the trim from the counts at the low and high
# levels. Kvco comes from six short runs over 0.25 to 0.45 V in that band and Icp from the
# pump at that trim into the middle level. Returns a dict of N to {band trim vlock kvco icp}.
proc loopfit::loops {dir divides fref levels} {
    lassign $levels low middle high
    set targets [lmap divide $divides {expr {$divide * $fref}}]
    lassign [loopdesign::band_search $targets [list model::band_batch $dir bands $middle]] nearest
    set loops {}
    foreach divide $divides band $nearest {
        set target [expr {$divide * $fref}]
        lassign [model::sweep $dir trim$divide [list [list $band $low] [list $band $high]]] f_low f_high
        set trim [loopdesign::trim $f_low $f_high $divide $fref]
        set voltages {0.25 0.29 0.33 0.37 0.41 0.45}
        set curve [lmap v $voltages f [model::sweep $dir fine$divide [lmap v $voltages {list $band $v}]] {list $v $f}]
        set vlock [measure::solve $curve $target]
        dict set loops $divide [dict create band $band trim $trim vlock $vlock \
            kvco [measure::slope $curve $vlock] icp [lindex [model::icp $dir [list $trim] $middle] 0]]
    }
    return $loops
}

# The loop equations' parameters of one fitted loop with the filter's fit.
proc loopfit::loop {fitted divide fref filter} {
    return [dict create icp [dict get $fitted icp] kvco [dict get $fitted kvco] ndiv $divide fref $fref \
        r1 [dict get $filter r1] c1 [dict get $filter c1] c2 [dict get $filter c2]]
}
