#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow report.tcl]
set cases [file join $here cases flow]

proc case {name} { read_report [file join $::cases $name] $name }

# SLACK
test slack-negative-1 {a negative setup slack and a small hold slack read as written} -body {
    set text [case timing_slow.log]
    list [worst_slack $text max] [worst_slack $text min]
} -result {-0.1234 0.0567}

test slack-positive-1 {a positive setup slack reads with its sign} -body {
    worst_slack [case timing_fast.log] max
} -result 0.3456

test path-1 {the worst paths are named from start to end} -body {
    set text [case timing_slow.log]
    list [worst_path $text max] [worst_path $text min]
} -result {{therm[7]$_DFF_NN0_/Q to code[2]$_DFF_PN0_/D} {dout_meta[4]$_DFF_PN0_/Q to dout_sync[4]$_DFF_PN0_/D}}

test worst-order-1 {the lower setup slack wins in either order of the corners} -body {
    list [worst_corner {slow -0.1234 fast 0.3456}] [worst_corner {fast 0.3456 slow -0.1234}]
} -result {{slow -0.1234} {slow -0.1234}}

test worst-order-2 {the lower hold slack wins in either order, here at fast} -body {
    list [worst_corner {slow 0.0567 fast 0.0210}] [worst_corner {fast 0.0210 slow 0.0567}]
} -result {{fast 0.0210} {fast 0.0210}}

test worst-none-1 {no corner timed fails} -body {
    worst_corner {}
} -returnCodes error -result {no corner was timed}

test annotation-1 {the tree's dummy loads are the only drivers allowed without parasitics} -body {
    list [unannotated_drivers [case timing_slow.log]] [unannotated_drivers [case timing_fast.log]] \
        [unannotated_drivers [case timing_unannotated.log]]
} -result {0 0 1}

# ROUTING
test route-last-1 {the router's last count counts, not the first or the largest} -body {
    list [route_violations [case route.log]] [route_violations [case route_rising.log]]
} -result {0 5}

test antenna-last-1 {the last antenna check counts, whether it found more or fewer} -body {
    list [antenna_violations [case route.log]] [antenna_violations [case route_rising.log]]
} -result {0 2}

test route-unfinished-1 {a route log that never completed fails} -body {
    route_violations [case route_unfinished.log]
} -returnCodes error -match glob -result {*detailed routing complete*}

test antenna-missing-1 {a route log without an antenna check fails} -body {
    antenna_violations [case route_unfinished.log]
} -returnCodes error -match glob -result {*no antenna check*}

# KLAYOUT DRC
test drc-markers-1 {markers are counted by rule} -body {
    drc_markers [case drc_markers.lyrdb] {M1.a LU.a}
} -result {M1.a 2 M1.b 1}

test drc-clean-1 {a clean report gives no marker} -body {
    drc_markers [case drc_clean.lyrdb] {M1.a M1.b LU.a}
} -result {}

test drc-rules-1 {a report that lacks a required rule fails} -body {
    drc_markers [case drc_clean.lyrdb] {M1.a LBE.f}
} -returnCodes error -result {the DRC report does not declare rule LBE.f}

test drc-truncated-1 {a truncated report fails} -body {
    drc_markers [case drc_truncated.lyrdb] {M1.a}
} -returnCodes error -result {the DRC report is no KLayout report database}

test drc-log-1 {a deck that completed passes and one that stopped fails} -body {
    drc_completed [case drc_main.log] main
    drc_completed [case drc_stopped.log] main
} -returnCodes error -result {the main DRC deck did not complete}

# PARASITICS
test cuts-1 {cut layers give their resistance, and a commented value is ignored} -body {
    cut_resistances [case tech.lef]
} -result {Via1 20 Via3 20 TopVia2 2.2}

test cuts-2 {a cut layer without a resistance fails} -body {
    cut_resistances [case tech_noresistance.lef]
} -returnCodes error -result {cut layer Via1 has no resistance}

test capacitance-1 {the capacitance unit takes the corner's factor} -body {
    regexp -inline -line {^\*C_UNIT .*$} [scale_capacitance [case nominal.spef] 1.12]
} -result {{*C_UNIT 1.12 PF}}

test capacitance-2 {a SPEF in another unit fails} -body {
    scale_capacitance [string map {{1 PF} {1 FF}} [case nominal.spef]] 0.88
} -returnCodes error -match glob -result {*C_UNIT*}

# BAD INPUT
test missing-1 {a missing report fails} -body {
    read_report [file join $cases nonexistent.log] "the slow timing report"
} -returnCodes error -match glob -result {the slow timing report is missing*}

test garbled-1 {a slack of INF fails} -body {
    worst_slack [case timing_garbled.log] max
} -returnCodes error -result {worst max slack is not a number: 'INF'}

test garbled-2 {a slack with trailing text fails} -body {
    worst_slack [case timing_garbled.log] min
} -returnCodes error -result {worst min slack is not a number: '0.05x'}

test garbled-3 {a report without slack lines fails} -body {
    worst_slack [case route.log] max
} -returnCodes error -result {the timing report has no worst max slack}

test run-1 {the flow script stops when SIGNOFF_DIR is unset} -body {
    exec env -u SIGNOFF_DIR tclsh [file join $here .. flow run_flow.tcl]
} -returnCodes error -result {flow: SIGNOFF_DIR is not set}

cleanupTests
