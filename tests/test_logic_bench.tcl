#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts logic_bench.tcl]
source $script
set cases [file join $here cases logic]

proc case {name} {
    set channel [open [file join $::cases $name.txt]]
    set text [read $channel]
    close $channel
    return $text
}

proc counts {path} {
    set result [read_bench_log $path]
    list [dict get $result checks] [dict get $result failures] [dict get $result unknown]
}

proc edited {name map} {
    return [makeFile [string map $map [case $name]] edited.txt]
}

# KNOWN ANSWERS
test clean-1 {a clean log counts six checks, no failure and no unknown output} -body {
    counts [file join $cases clean.txt]
} -result {6 0 0}

test order-1 {two failures ahead of the passes are both counted, apart from three unknown outputs} -body {
    counts [file join $cases failures_first.txt]
} -result {7 2 3}

test order-2 {two failures after the passes are both counted} -body {
    counts [file join $cases failures_last.txt]
} -result {7 2 3}

test results-1 {the result lines are kept in order, for the sign-off log} -body {
    set results [dict get [read_bench_log [file join $cases failures_last.txt]] results]
    list [llength $results] [lindex $results end]
} -result {7 {FAIL ratio.clk1.130ns_cal3.31ns  phase0.41:fault}}

test unknown-1 {an unknown count of 12 reads as 12} -body {
    lindex [counts [edited clean {"unknown_outputs 0" "unknown_outputs 12"}]] 2
} -result 12

# BAD INPUT
test no-end-1 {a log without its END line fails} -body {
    read_bench_log [file join $cases no_end.txt]
} -returnCodes error -match glob -result {no END line*}

test garbled-1 {a garbled failure count fails} -body {
    read_bench_log [file join $cases garbled_count.txt]
} -returnCodes error -match glob -result {unparsed line*}

test empty-1 {an empty log fails} -body {
    read_bench_log [file join $cases empty.txt]
} -returnCodes error -match glob -result {no END line*}

test missing-1 {a missing log fails} -body {
    read_bench_log /nonexistent/logic_bench.log
} -returnCodes error -match glob -result {cannot read*}

test mismatch-1 {an END line whose counts differ from the log fails} -body {
    read_bench_log [edited failures_first {"failures 2" "failures 1"}]
} -returnCodes error -match glob -result {*counts 7 checks and 1 failures*}

test reset-1 {a log without the reset figure fails} -body {
    read_bench_log [edited clean {"RESET unknown_outputs 0 samples 59825" ""}]
} -returnCodes error -match glob -result {no RESET line*}

test reset-2 {a garbled reset figure fails} -body {
    read_bench_log [edited clean {"unknown_outputs 0" "unknown_outputs x"}]
} -returnCodes error -match glob -result {unparsed line*}

test reset-3 {a reset test that sampled nothing fails} -body {
    read_bench_log [edited clean {"samples 59825" "samples 0"}]
} -returnCodes error -match glob -result {*sampled no outputs*}

test watchdog-1 {a watchdog stop fails} -body {
    read_bench_log [edited no_end {"RESET unknown_outputs 0 samples 59825" "WATCHDOG at 300.0 us"}]
} -returnCodes error -match glob -result {*watchdog*}

test simulator-1 {a simulator error fails even with an END line} -body {
    read_bench_log [edited clean {"humtri_adc: corner typ read from params.txt" "VVP ERROR: %cmp/u operand width mismatch"}]
} -returnCodes error -match glob -result {simulator message*}

test late-1 {a result after the END line fails} -body {
    read_bench_log [makeFile "[case clean]PASS late.check after the end\n" late.txt]
} -returnCodes error -match glob -result {result after the END line*}

test zero-1 {a log with no checks fails} -body {
    read_bench_log [makeFile "RESET unknown_outputs 0 samples 10\nEND logic_bench checks 0 failures 0\n" none.txt]
} -returnCodes error -match glob -result {no checks ran*}

test figure-1 {a result line holding ' = ' fails, so only the figures print it} -body {
    read_bench_log [edited clean {"0 misses in 300" "misses = 0"}]
} -returnCodes error -match glob -result {*' = '*}

test signoff-dir-1 {the bench refuses to run without SIGNOFF_DIR} -body {
    exec env -u SIGNOFF_DIR tclsh $script
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

cleanupTests
