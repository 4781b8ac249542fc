# Each test file runs in its own tclsh. A file that prints no summary counts as failed.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
    } else {
        puts "[file tail $path]: no summary, counted as one failure"
        incr failed
    }
}

# The noise budget's tests are Python. A run that prints no count counts as failed.
set status [catch {exec python3 -m unittest discover -s $here -p test_*.py 2>@1} output]
puts $output
if {[regexp {Ran (\d+) tests?} $output -> ran]} {
    if {!$status && [regexp {\nOK} $output]} {
        incr passed $ran
    } else {
        set broken 0
        foreach kind {failures errors} {
            if {[regexp "$kind=(\\d+)" $output -> count]} {
                incr broken $count
            }
        }
        incr passed [expr {$ran - $broken}]
        incr failed [expr {max($broken, 1)}]
    }
} else {
    puts "python unit tests: no count, counted as one failure"
    incr failed
}
puts "unit tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
