#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts selfcal.tcl]
set good [file join $here cases selfcal_ok.txt]

proc figures {text} {
    set path [makeFile $text selfcal_case.log]
    set result [exec tclsh $::script --score $path]
    set found {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $result] { dict set found $name $value }
    return $found
}

proc case {} {
    set channel [open $::good]
    set text [read $channel]
    close $channel
    return $text
}

# KNOWN ANSWERS
test known-1 {step, offset before trim, residual and margin of a known log} -body {
    set f [figures [case]]
    list [dict get $f trim_step_mv] [dict get $f offset_before_trim_mv] [dict get $f residual_offset_mv] [dict get $f trim_end_margin]
} -result {2.0500 11.2800 0.5000 9}

test steps-1 {the offset before trim in the draw's own steps keeps its sign} -body {
    list [dict get [figures [case]] offset_before_trim_steps] [dict get [figures [case]] tap]
} -result {-5.5024 8}

test steps-2 {a draw with twice the step reads half the steps} -body {
    dict get [figures [string map {"threshold_mv -3.08" "threshold_mv 4.92" "threshold_mv -19.48" "threshold_mv -27.88"} [case]]] offset_before_trim_steps
} -result -2.7512

test taps-1 {consecutive seeds take taps 8, 15 and 1} -body {
    set result {}
    foreach seed {1 2 3 30} { lappend result [exec tclsh << "source $script; puts \[sample_tap $seed\]"] }
    set result
} -result {8 15 1 1}

test taps-2 {a seed that is not a number fails} -body {
    exec tclsh << "source $script; sample_tap 3x"
} -returnCodes error -match glob -result {*not an integer*}

test taps-3 {a log from a tap the bench never uses fails} -body {
    exec tclsh $script --score [makeFile [string map {"calibration tap 8" "calibration tap 9"} [case]] tap.log]
} -returnCodes error -match glob -result {*tap '9'*}

test sign-1 {a positive residual reads the same as a negative one} -body {
    dict get [figures [string map {"threshold_mv -0.5" "threshold_mv 0.5"} [case]]] residual_offset_mv
} -result 0.5000

test margin-low-1 {code 3 is 3 codes from its end} -body {
    dict get [figures [string map {"code 22" "code 3"} [case]]] trim_end_margin
} -result 3

test margin-high-1 {code 29 is 2 codes from its end} -body {
    dict get [figures [string map {"code 22" "code 29"} [case]]] trim_end_margin
} -result 2

# BAD INPUT
test swapped-1 {a higher code that raises the threshold fails} -body {
    exec tclsh $script --score [makeFile [string map {"threshold_mv -3.08" "threshold_mv -19.48" "threshold_mv -19.48" "threshold_mv -3.08"} [case]] swapped.log]
} -returnCodes error -match glob -result {*did not lower*}

test range-1 {a threshold outside the search span fails} -body {
    exec tclsh $script --score [makeFile [string map {"top 1.20504 bottom 0.00059679" "top 0.0005 bottom 0.00059679"} [case]] range.log]
} -returnCodes error -match glob -result {*outside*}

test draw-1 {a changed draw fails} -body {
    exec tclsh $script --score [makeFile [string map {"signature_end_uv 14340.9" "signature_end_uv 14002.7"} [case]] draw.log]
} -returnCodes error -match glob -result {*different draws*}

test missing-1 {a log without the calibration fails} -body {
    exec tclsh $script --score [makeFile [regsub -line {^calibration.*$} [case] ""] nocal.log]
} -returnCodes error -match glob -result {*no calibration*}

test garbled-1 {a garbled threshold fails} -body {
    exec tclsh $script --score [makeFile [string map {"threshold_mv -0.5" "threshold_mv -0.5x"} [case]] garbled.log]
} -returnCodes error -match glob -result {*not a number*}

test absent-1 {a missing log fails} -body {
    exec tclsh $script --score /nonexistent/selfcal.log
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
