#!/usr/bin/env tclsh
# Runs every Tcl test file and the logic tests, and ends with one line 'N passed, M failed'.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# TCL TESTS
foreach file [lsort [glob -directory $here test_*.tcl]] {
    set name [file tail $file]
    if {[catch {exec tclsh $file 2>@1} output]} { set output $::errorInfo }
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} $output -> total pass skip fail]} {
        lappend broken "$name printed no totals"
        continue
    }
    if {$skip} { lappend broken "$name skipped $skip tests" }
    incr passed $pass
    incr failed $fail
}

# LOGIC TESTS
set runner [file join $here logic run.sh]
if {![file exists $runner]} {
    lappend broken "tests/logic/run.sh is missing"
} else {
    set status [catch {exec bash $runner 2>@1} output]
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} [lindex [split [string trim $output] \n] end] -> pass fail]} {
        lappend broken "the logic tests printed no totals"
    } else {
        incr passed $pass
        incr failed $fail
        if {$status && !$fail} { lappend broken "the logic tests exited with an error" }
    }
}

foreach problem $broken {
    puts "could not run: $problem"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
