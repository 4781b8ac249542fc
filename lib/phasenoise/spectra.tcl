source [file join [file dirname [info script]] .. ngspice.tcl]
source [file join [file dirname [info script]] .. measure.tcl]

namespace eval phasenoise {
    # Noise sweep and the range of its white and flicker fit
    variable sweep {dec 10 1k 10g}
    variable fit_low 1e3
    variable fit_high 1e10
    # Worst relative error of the fit over its range
    variable fit_limit 0.25
}

# DENSITIES

# Density table written by wrdata: frequency and value in each row, as two lists.
proc phasenoise::spectrum {path} {
    lassign [ngspice::columns $path 1] frequencies values
    foreach f $frequencies v $values {
        measure::number $f frequency
        measure::number $v density
        if {$f <= 0 || $v < 0} {
            error "$path: density $v at $f Hz"
        }
    }
    return [list $frequencies $values]
}

# White plus flicker, W + F/f, fitted to a power density over low to high by least squares
# on the relative error, with neither part below zero. Returns {W F}.
proc phasenoise::fit {frequencies densities low high} {
    set rows {}
    foreach f $frequencies s $densities {
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} continue
        if {$s <= 0} {
            error "density $s at $f Hz cannot be fitted"
        }
        lappend rows [list [expr {1.0 / $s}] [expr {1.0 / ($f * $s)}]]
    }
    if {[llength $rows] < 3} {
        error "fewer than three densities between $low and $high Hz"
    }
    set saa 0.0
    set sab 0.0
    set sbb 0.0
    set sa 0.0
    set sb 0.0
    foreach row $rows {
        lassign $row a b
        set saa [expr {$saa + $a * $a}]
        set sab [expr {$sab + $a * $b}]
        set sbb [expr {$sbb + $b * $b}]
        set sa [expr {$sa + $a}]
        set sb [expr {$sb + $b}]
    }
    set det [expr {$saa * $sbb - $sab * $sab}]
    if {$det <= 0} {
        error "the densities do not separate white from flicker noise"
    }
    set white [expr {($sa * $sbb - $sb * $sab) / $det}]
    set flicker [expr {($saa * $sb - $sab * $sa) / $det}]
    if {$flicker < 0} {
        return [list [expr {$sa / $saa}] 0.0]
    }
    if {$white < 0} {
        return [list 0.0 [expr {$sb / $sbb}]]
    }
    return [list $white $flicker]
}

# Largest error of a fit over low to high, as a share of the reference density at each
# frequency (the density itself, or the total it is part of).
proc phasenoise::departure {frequencies densities references white flicker low high} {
    set worst 0.0
    foreach f $frequencies s $densities reference $references {
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} continue
        if {$reference <= 0} {
            error "reference density $reference at $f Hz"
        }
        set worst [expr {max($worst, abs($white + $flicker / $f - $s) / $reference)}]
    }
    return $worst
}
