#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plot_offsets.tcl]
source [file join $here .. scripts plot_trim_step.tcl]
proc fail {message} { error $message }
set cases [file join $here cases plots]

# OFFSETS
test offsets-1 {signed offsets before and after trim, one a draw, in folder order} -body {
    read_offsets [file join $cases selfcal]
} -result {{-12.5000 7.2500} {1.1000 -0.4000}}

test offsets-2 {a garbled offset fails} -body {
    read_offsets [file join $cases selfcal_garbled]
} -returnCodes error -match glob -result {*threshold_code16_mv*}

test offsets-3 {a folder without draws fails} -body {
    read_offsets [file join $cases nothing]
} -returnCodes error -match glob -result {no sample folders*}

test histogram-1 {2 mV bins from -32 mV, with a value at each edge of the range} -body {
    set counts [histogram {-31.5 -12.5 -12.1 0.5 31.9}]
    list [lindex $counts 0] [lindex $counts 9] [lindex $counts 16] [lindex $counts 31] [tcl::mathop::+ {*}$counts]
} -result {1 2 1 1 5}

test histogram-2 {a value beyond the plot fails rather than drop out} -body {
    histogram {40.0}
} -returnCodes error -match glob -result {*outside*}

# TRIM STEPS
test steps-1 {the step from code 16 to 15 at each tap, with taps 3 and 12 unequal} -body {
    lassign [read_steps [file join $cases steps.par]] corner steps
    list $corner [format %.2f [lindex $steps 2]] [format %.2f [lindex $steps 11]] [format %.2f [lindex $steps 0]]
} -result {slow 1.40 1.60 1.50}

test steps-2 {a missing comparator fails} -body {
    read_steps [file join $cases steps_missing.par]
} -returnCodes error -match glob -result {*0 shift lines for comparator 9*}

test steps-3 {a missing file fails} -body {
    read_steps [file join $cases none.par]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
