package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic.tcl]
source [file join $here cases logic plant_tables.tcl]

proc case_text {name} {
    set in [open [file join $::here cases logic $name]]
    set text [read $in]
    close $in
    return $text
}

# BENCH OUTPUT
test run-known {a run with one listed miss gives its figures} -body {
    set result [logicbench::parse [case_text run_known.log]]
    list [dict get $result cases] [dict get $result failures] [dict get $result reset_unknowns] [dict get $result misses]
} -result {3 2 4 band_edge_nearer_slower}

test run-garbled {a garbled case line fails} -body {
    logicbench::parse [case_text run_garbled.log]
} -returnCodes error -match glob -result {line 6 is garbled*}

test run-cut {a run without its summary fails} -body {
    logicbench::parse [case_text run_cut.log]
} -returnCodes error -result {the run printed no summary}

test run-disagrees {a summary that disagrees with the case lines fails} -body {
    logicbench::parse [case_text run_disagrees.log]
} -returnCodes error -match glob -result {the summary reads 3 cases and 0 failures, the case lines 3 and 2}

test run-uncounted {a case that counts fewer failures than its FAIL lines fails} -body {
    logicbench::parse [case_text run_uncounted.log]
} -returnCodes error -match glob -result {line 5: case band_edge_nearer_slower counts 1 failures but 2 FAIL lines*}

test run-foreign {a line that is not the testbench's fails} -body {
    logicbench::parse "ERROR: tests/logic/eislock_plant.sv:100: \$fscanf argument 4 is not assignable\n[case_text run_known.log]"
} -returnCodes error -match glob -result {line 1 is not testbench output*}

test run-empty {an empty run fails} -body {
    logicbench::parse ""
} -returnCodes error -result {the run printed no summary}

# FRACTIONAL CASES
test fractional-known {fractional cases counted and each mean against I + F} -body {
    set result [logicbench::parse [case_text run_fractional.log]]
    list [dict get $result cases] [dict get $result failures] [dict get $result fractional_cases] [dict get $result means]
} -result {4 1 3 {mean_i12_f1_4 0.0625 mean_16p0 -2.0}}

test fractional-integer-run {a run without fractional lines counts none} -body {
    set result [logicbench::parse [case_text run_known.log]]
    list [dict get $result fractional_cases] [dict get $result means]
} -result {0 {}}

test fractional-mean-error {the mean's error in LSBs of F, above and below} -body {
    list [logicbench::mean_error 12 16384 1048576 25690114] [logicbench::mean_error 16 0 1048576 33554368] \
        [logicbench::mean_error 10 32768 4 84]
} -result {0.0625 -2.0 0.0}

test fractional-worst {the worst mean is the largest magnitude in either order} -body {
    list [logicbench::worst_mean {a 0.5 b -2.0}] [logicbench::worst_mean {a -2.0 b 0.5}]
} -result {2.0 2.0}

test fractional-no-mean {no mean-modulus case fails} -body {
    logicbench::worst_mean {}
} -returnCodes error -result {the run printed no mean-modulus case}

test fractional-garbled {a garbled mean line fails} -body {
    logicbench::parse [case_text run_fractional_garbled.log]
} -returnCodes error -match glob -result {line 3 is garbled*}

test fractional-orphan {a mean line outside a fractional case fails} -body {
    logicbench::parse [case_text run_fractional_orphan.log]
} -returnCodes error -result {line 2: mean of mean_i12_f1_4 outside its fractional case}

test fractional-unclosed {a FRACTIONAL line followed by another case fails} -body {
    logicbench::parse [case_text run_fractional_unclosed.log]
} -returnCodes error -result {line 11: case fractional_tt_12p4 follows the FRACTIONAL line of fractional_tt_12p3}

test fractional-cut {a FRACTIONAL line with no case line fails} -body {
    logicbench::parse "logic: FRACTIONAL mean_10p0\nlogic: SUMMARY cases = 0 failures = 0 reset_unknowns = 0\nlogic: COMPLETE\n"
} -returnCodes error -result {FRACTIONAL mean_10p0 has no case line}

test fractional-zero-cycles {a mean over no cycles fails} -body {
    logicbench::mean_error 12 0 0 0
} -returnCodes error -result {a mean of 0 cycles at fraction 0}

test mean-verilator {a Verilator run ends with its own finish line and gives its means} -body {
    set result [logicbench::parse [case_text run_mean_verilator.log]]
    list [dict get $result cases] [dict get $result failures] [dict get $result fractional_cases] \
        [dict get $result misses] [dict get $result means]
} -result {2 1 2 mean_10p0 {mean_i12_f0 0.0625 mean_10p0 3.0}}

test mean-verilator-before {a Verilator finish line before the end of the run fails} -body {
    logicbench::parse "- tests/logic/eislock_mean_tb.sv:176: Verilog \$finish\n[case_text run_mean_verilator.log]"
} -returnCodes error -match glob -result {line 1 is not testbench output*}

# TWO RUNS
test combine-known {two runs add their counts and join their misses and means in order} -body {
    set result [logicbench::combine [logicbench::parse [case_text run_fractional.log]] \
        [logicbench::parse [case_text run_mean_verilator.log]]]
    list [dict get $result cases] [dict get $result failures] [dict get $result fractional_cases] \
        [dict get $result reset_unknowns] [dict get $result misses] [logicbench::worst_mean [dict get $result means]]
} -result {6 2 5 0 {mean_16p0 mean_10p0} 3.0}

test combine-unknowns {unknowns of the first run are kept, in either order} -body {
    set first [logicbench::parse [case_text run_known.log]]
    set second [logicbench::parse [case_text run_mean_verilator.log]]
    list [dict get [logicbench::combine $first $second] reset_unknowns] [dict get [logicbench::combine $second $first] reset_unknowns]
} -result {4 4}

test combine-missing {a run without a count fails} -body {
    logicbench::combine [dict create cases 1 failures 0 fractional_cases 0 misses {} notes {} means {}] \
        [logicbench::parse [case_text run_mean_verilator.log]]
} -returnCodes error -result {a parsed run has no reset_unknowns}

# PLANT TABLES
test table-model {the model bench's levels and band frequencies in order} -body {
    lassign [plant::from_model [plant::figures [case_text model_known.log]]] levels bands
    list $levels [lindex $bands 0] [lindex $bands 15]
} -result {{0.2660 0.3500 0.4270} {7.0000 8.0000 9.0000} {2.5000 3.5000 4.5000}}

test table-model-missing {a missing band figure fails} -body {
    plant::from_model [plant::figures [case_text model_missing.log]]
} -returnCodes error -result {no figure band7_mid_ghz}

test table-garbled {a garbled figure fails} -body {
    plant::figures [case_text model_garbled.log]
} -returnCodes error -result {figure band3_high_ghz is not a number: 8.1x}

test table-osc {the osc stand-in takes the geometric mean and the supply fractions} -body {
    lassign [plant::from_osc [plant::figures [case_text osc_known.log]] 0.7] levels bands
    list [lmap level $levels {format %.3f $level}] [lmap f [lindex $bands 0] {format %.3f $f}] [lmap f [lindex $bands 15] {format %.3f $f}]
} -result {{0.266 0.350 0.427} {4.000 6.000 9.000} {2.500 3.873 6.000}}

test table-osc-falling {a band that does not tune upwards fails} -body {
    plant::from_osc [plant::figures [case_text osc_falling.log]] 0.7
} -returnCodes error -result {band 5 does not tune upwards: 3.5000 GHz to 3.0000 GHz}

test table-format {a table reads back as the plant's line format} -body {
    plant::format_table "header" 0.7 {0.266 0.35 0.427} [lrepeat 16 {1 2 3}]
} -match glob -result "# header\nvdd 0.7000\nlevel 0.2660 0.3500 0.4270\nband 0 1.0000 2.0000 3.0000\nband 1 *band 15 1.0000 2.0000 3.0000\n"

cleanupTests
