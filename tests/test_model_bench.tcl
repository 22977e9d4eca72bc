#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_bench.tcl]
proc fail {message} { error $message }

# SYNTHETIC LOGS
# Slice k: tap 0.75 + k * 0.01875 V, threshold at code 16 of -0.5 mV and at code 15 of +1.3 mV
# (+1.9 mV at tap 4), balance falling by 1.5 mV a code (2.0 mV from 16 to 15 at tap 4), trimmed to
# code 15 at +1.0 mV. delays: {large1 large2} and {small1 ... small4} in ps.
proc slice_log {k {delays {300 320 380 340 350 330}} {drop ""}} {
    set text "tap $k [expr {0.75 + $k * 0.01875}]\n"
    for {set code 0} {$code < 32} {incr code} {
        set balance [expr {(16 - $code) * 1.5}]
        if {$k == 4 && $code <= 15} { set balance [expr {$balance + 0.5}] }
        append text "balance $k $code $balance\n"
    }
    append text "search $k code16 top 1.2 bottom 0.0 threshold_mv -0.5\n"
    append text "search $k code15 top 1.2 bottom 0.0 threshold_mv [expr {$k == 4 ? 1.9 : 1.3}]\n"
    append text "delay $k large [lrange $delays 0 1] small [lrange $delays 2 5]\n"
    foreach weight {16 8 4 2 1} { append text "vote $k $weight 16 8\n" }
    append text "trimmed $k code 15\nsearch $k trimmed top 1.2 bottom 0.0 threshold_mv 1.0\n"
    if {$drop ne ""} { regsub -all -line "^$drop.*\n" $text "" text }
    return $text
}

proc front_log {} {
    set text ""
    for {set k 1} {$k <= 15} {incr k} {
        append text "tap $k [expr {0.75 + $k * 0.01875}]\nbandwidth $k 2.0 1.5E+09\nnoise $k 0.001 2.0\n"
    }
    return $text
}

proc spread_log {} {
    set text ""
    for {set k 1} {$k <= 30} {incr k} { append text "spread $k [expr {$k % 2 ? 4.0 : -4.0}]\n" }
    return $text
}

proc slice_logs {args} {
    set logs {}
    for {set k 1} {$k <= 15} {incr k} { lappend logs [slice_log $k {*}$args] }
    return $logs
}

set clock_log "clock 400.0 600.0 390.0\n"

# KNOWN ANSWERS
test parse-1 {offset, shift from code 16, noise referred by the gain, bandwidth in GHz} -body {
    set r [parse $clock_log [front_log] [spread_log] [slice_logs]]
    list [dict get $r code16 1] [lindex [dict get $r shift 1] 15] [lindex [dict get $r shift 1] 16] \
         [dict get $r noise 1] [dict get $r bandwidth 1] [dict get $r code 1] [dict get $r clock]
} -result {-0.5 1.8 0.0 0.5 1.5 15 {400.0 600.0}}

test parse-4 {the DC shape is scaled to the threshold's step: 16 codes of 1.5 mV become 28.8 mV} -body {
    set r [parse $clock_log [front_log] [spread_log] [slice_logs]]
    list [format %.3f [lindex [dict get $r shift 1] 0]] [format %.3f [lindex [dict get $r shift 4] 0]] [dict get $r dc_step 4]
} -result {28.800 29.400 2.0}

test parse-2 {a larger step at one tap is kept at that tap only} -body {
    set r [parse $clock_log [front_log] [spread_log] [slice_logs]]
    list [format %.2f [lindex [dict get $r shift 4] 15]] [format %.2f [lindex [dict get $r shift 5] 15]]
} -result {2.40 1.80}

test parse-3 {the spread is the sample deviation of the draws: +-4 mV alternating gives 4.07} -body {
    format %.3f [dict get [parse $clock_log [front_log] [spread_log] [slice_logs]] spread]
} -result 4.068

test delay-1 {the delay is the later large one, and tau comes from the latest small one} -body {
    set a [dict get [parse $clock_log [front_log] [spread_log] [slice_logs {300 320 380 340 350 330}]] delay 1]
    set b [dict get [parse $clock_log [front_log] [spread_log] [slice_logs {320 300 330 340 350 380}]] delay 1]
    list [lindex $a 0] [format %.2f [lindex $a 1]] [lindex $b 0] [format %.2f [lindex $b 1]]
} -result {320 17.64 320 17.64}

test figures-1 {the transistor figures pick the worst tap} -body {
    set f [transistor_figures [parse $clock_log [front_log] [spread_log] [slice_logs]]]
    list [dict get $f trim_step_min_mv] [dict get $f trim_step_max_mv] [dict get $f transistor_residual_mv] [dict get $f transistor_trim_margin]
} -result {1.800 2.400 1.000 15}

test figures-2 {the DC steps are printed beside the threshold's} -body {
    set f [transistor_figures [parse $clock_log [front_log] [spread_log] [slice_logs]]]
    list [dict get $f trim_step_dc_min_mv] [dict get $f trim_step_dc_max_mv]
} -result {1.500 2.000}

test figures-3 {the offset at code 16 in steps is the worst tap's, whichever tap it is} -body {
    set logs [slice_logs]
    set a [transistor_figures [parse $clock_log [front_log] [spread_log] \
        [lreplace $logs 1 1 [string map {"threshold_mv -0.5" "threshold_mv -0.9"} [lindex $logs 1]]]]]
    set b [transistor_figures [parse $clock_log [front_log] [spread_log] \
        [lreplace $logs 13 13 [string map {"threshold_mv -0.5" "threshold_mv 0.2" "threshold_mv 1.3" "threshold_mv 1.0"} [lindex $logs 13]]]]]
    list [dict get $a offset_code16_max_steps] [dict get $b offset_code16_max_steps]
} -result {0.409 0.278}

test step-1 {a threshold that falls from code 16 to 15 fails} -body {
    set logs [slice_logs]
    parse $clock_log [front_log] [spread_log] [lreplace $logs 2 2 [string map {"threshold_mv 1.3" "threshold_mv -1.3"} [lindex $logs 2]]]
} -returnCodes error -match glob -result {slice 3: the threshold did not rise*}

# BAD INPUT
test missing-1 {a slice without its code-16 search fails} -body {
    parse $clock_log [front_log] [spread_log] [lreplace [slice_logs] 6 6 [slice_log 7 {300 320 380 340 350 330} "search 7 code16"]]
} -returnCodes error -match glob -result {slice 7: no search result for code16}

test missing-2 {a missing balance fails} -body {
    parse $clock_log [front_log] [spread_log] [lreplace [slice_logs] 2 2 [slice_log 3 {300 320 380 340 350 330} "balance 3 9 "]]
} -returnCodes error -match glob -result {slice 3: no balance at code 9}

test range-1 {a search whose top never reads 1 fails} -body {
    set log [string map {"top 1.2" "top 0.2"} [slice_log 5]]
    parse $clock_log [front_log] [spread_log] [lreplace [slice_logs] 4 4 $log]
} -returnCodes error -match glob -result {*outside*}

test garbled-1 {a garbled noise figure fails} -body {
    parse $clock_log [string map {"noise 2 0.001" "noise 2 nan"} [front_log]] [spread_log] [slice_logs]
} -returnCodes error -match glob -result {*not a number*}

test clock-1 {a negative clock delay fails} -body {
    parse "clock -400.0 600.0 390.0\n" [front_log] [spread_log] [slice_logs]
} -returnCodes error -match glob -result {*clock delay*}

test header-1 {the mismatch header swaps each corner section for its mismatch one} -body {
    set path [makeFile ".lib /kit/models/cornerMOSlv.lib mos_ss\n.lib /kit/models/cornerMOShv.lib mos_ss\n.lib /kit/models/cornerDIO.lib dio_ss\n.option seed=1\n" header.spice]
    mismatch_header $path
} -result ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/models/cornerMOShv.lib mos_ss_mismatch\n.lib /kit/models/cornerDIO.lib dio_ss\n.option seed=1\n\n"

cleanupTests
