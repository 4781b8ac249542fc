# CPU TIME
# The CPU time of this process and of every child it has waited for, from /proc. A bench
# runs its simulations one after another as children, so the sum is the bench's own cost.

namespace eval cputime {}

# Seconds from the text of a /proc/PID/stat file: utime, stime, cutime and cstime, fields
# 14 to 17, counted after the command name, which may hold spaces and brackets.
proc cputime::from_stat {text ticks} {
    set close [string last ")" $text]
    if {$close < 0} {
        error "stat text has no command name: '[string range $text 0 40]'"
    }
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    if {[llength $fields] < 15} {
        error "stat text has [llength $fields] fields after the command name, not 15 or more"
    }
    # Field 3 is the first after the name, so field k sits at index k - 3.
    set total 0
    foreach index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is entier -strict $value] || $value < 0} {
            error "stat field [expr {$index + 3}] is '$value', not a count of ticks"
        }
        incr total $value
    }
    if {![string is entier -strict $ticks] || $ticks <= 0} {
        error "clock ticks per second '$ticks' is not a positive count"
    }
    return [expr {double($total) / $ticks}]
}

proc cputime::ticks {} {
    set ticks [string trim [exec getconf CLK_TCK]]
    if {![string is entier -strict $ticks] || $ticks <= 0} {
        error "getconf CLK_TCK gave '$ticks'"
    }
    return $ticks
}

# This process and its waited-for children, in seconds.
proc cputime::seconds {{path /proc/self/stat}} {
    if {![file readable $path]} {
        error "no CPU time: $path cannot be read"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return [from_stat $text [ticks]]
}

# The figure line that every bench prints last.
proc cputime::report {} {
    puts [format "bench_cpu_s = %.1f" [seconds]]
}
