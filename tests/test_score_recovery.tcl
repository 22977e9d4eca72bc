#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts score_recovery.tcl]
set rest_log [file join $here cases recovery_rest.txt]
source [file join $here .. scripts waveform.tcl]
set taps [read_taps $rest_log rest]
set lsb 0.01875

# SYNTHETIC RUN
# Level n holds from n + 0.5 ns to n + 1.5 ns, and sample n is taken at the falling edge at n + 1 ns,
# so every step leads its sample by 0.5 ns. The code of sample n appears at n + 2.5 ns.
# offsets: per-comparator threshold shifts in volts; kicks: sample index -> {tap volts ...} for that cycle.
# The last column is the source before its 50 ohm. back: a dict of level index -> "vin" or "stim", which
# takes that trace back to the level before for 0.2 ns, 0.1 ns after the level changed, so that it
# crosses its step's middle a second time, as the slices' kickback does to vin on a small step.
proc sequence {} {
    set levels {}
    for {set n 0} {$n < 30} {incr n} { lappend levels 0.742 }
    foreach tap $::taps {
        foreach {extreme side} {0.74 1 1.06 -1 0.74 -1 1.06 1} {
            lappend levels $extreme [expr {$tap + $side * 0.0094}]
        }
    }
    lappend levels 0.74 0.74 0.74 0.74
    return $levels
}

proc adc {vin offsets} {
    set code 0
    foreach tap $::taps offset $offsets { if {$vin > $tap + $offset} { incr code } }
    return $code
}

proc write_run {path offsets {kicks {}} {back {}}} {
    set levels [sequence]
    set codes {}
    foreach level $levels { lappend codes [adc $level $offsets] }
    set channel [open $path w]
    set count [llength $levels]
    for {set step 0} {$step < ($count + 3) * 20} {incr step} {
        set time [expr {$step * 50e-12}]
        set ns [expr {$time * 1e9}]
        set n [expr {int(floor($ns - 0.5))}]
        set phase [expr {$ns - 0.5 - $n}]
        set index [expr {max(0, min($count - 1, $n))}]
        set vin [lindex $levels $index]
        set stim $vin
        if {$n >= 1 && $phase >= 0.1 && $phase < 0.3 && [dict exists $back $n]} {
            set [dict get $back $n] [lindex $levels [expr {$index - 1}]]
        }
        set clk [expr {$phase < 0.5 ? 1.2 : 0.0}]
        set produced [expr {int(floor($ns - 2.5))}]
        set code [expr {$produced >= 0 && $produced < $count ? [lindex $codes $produced] : 0}]
        set done [expr {$ns > 20.0 ? 1.2 : 0.0}]
        set row [list $vin $clk]
        for {set bit 0} {$bit < 4} {incr bit} { lappend row [expr {($code >> $bit) & 1 ? 1.2 : 0.0}] }
        lappend row $done
        set tap_values $::taps
        if {$n >= 0 && [dict exists $kicks $n]} {
            foreach {k volts} [dict get $kicks $n] {
                lset tap_values [expr {$k - 1}] [expr {[lindex $tap_values [expr {$k - 1}]] + $volts}]
            }
        }
        lappend row {*}$tap_values $stim
        set line ""
        foreach value $row { append line [format " %.8e %.8e" $time $value] }
        puts $channel $line
    }
    close $channel
}

proc run_score {offsets {kicks {}} {back {}}} {
    set path [makeFile {} synthetic.dat]
    write_run $path $offsets $kicks $back
    set result [exec tclsh $::script $path $::rest_log 2.0 2.0]
    file delete [file rootname $path]_samples.txt
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $result] { dict set figures $name $value }
    return $figures
}

set zero [lrepeat 15 0.0]

# KNOWN ANSWERS
test ideal-1 {an ideal converter makes no error and its taps stay at rest} -body {
    set f [run_score $zero]
    list [dict get $f errors] [dict get $f overdrive_samples] [dict get $f tap_deviation_mv]
} -result {0 60 0.000}

test lead-1 {the step leads the falling edge by 0.5 ns, not 1 ns or 0} -body {
    set f [run_score $zero]
    list [expr {[dict get $f lead_min_ps] > 450 && [dict get $f lead_min_ps] < 550}] \
        [expr {[dict get $f lead_max_ps] > 450 && [dict get $f lead_max_ps] < 550}]
} -result {1 1}

# Level 31 is the first overdrive level, tap 1 + 9.4 mV after 0.74 V.
test lead-2 {vin crossing its step's middle twice leaves the lead, timed on the source, at 0.5 ns} -body {
    set f [run_score $zero {} {31 vin}]
    list [expr {[dict get $f lead_min_ps] > 450 && [dict get $f lead_min_ps] < 550}] \
        [expr {[dict get $f lead_max_ps] > 450 && [dict get $f lead_max_ps] < 550}]
} -result {1 1}

test lead-3 {a source that crosses its step's middle twice fails} -body {
    run_score $zero {} {31 stim}
} -returnCodes error -match glob -result {*crosses its middle 2 times*}

test offset-1 {a 0.6 LSB offset at tap 7 flips tap 7 + 9.4 mV and tap 8 - 9.4 mV, from both sides} -body {
    set f [run_score [lreplace $zero 6 6 [expr {0.6 * $lsb}]]]
    dict get $f errors
} -result 4

test offset-2 {a 0.4 LSB offset flips nothing, and a -0.6 LSB one flips four} -body {
    set a [run_score [lreplace $zero 6 6 [expr {0.4 * $lsb}]]]
    set b [run_score [lreplace $zero 6 6 [expr {-0.6 * $lsb}]]]
    list [dict get $a errors] [dict get $b errors]
} -result {0 4}

test kick-1 {a 3 mV kick at tap 5 at a step's sampling instant shows as 3 mV at tap 5} -body {
    set f [run_score $zero {41 {5 0.003}}]
    list [dict get $f tap_deviation_mv] [dict get $f tap_deviation_tap]
} -result {3.000 5}

test kick-2 {a kick below rest counts by its size} -body {
    set f [run_score $zero {41 {5 -0.003}}]
    dict get $f tap_deviation_mv
} -result 3.000

test worst-order-1 {the worst of 2 mV at tap 3 and 4 mV at tap 12 is 4 mV, in either order} -body {
    set a [run_score $zero {40 {3 0.002} 70 {12 0.004}}]
    set b [run_score $zero {40 {3 0.004} 70 {12 0.002}}]
    list [dict get $a tap_deviation_mv] [dict get $a tap_deviation_tap] [dict get $b tap_deviation_mv] [dict get $b tap_deviation_tap]
} -result {4.000 12 4.000 3}

test quiet-1 {a kick in the quiet window before the steps is not a step's deviation} -body {
    set f [run_score $zero {25 {5 0.003}}]
    dict get $f tap_deviation_mv
} -result 0.000

# BAD INPUT
test missing-1 {a missing data file fails} -body {
    exec tclsh $script /nonexistent/recovery.dat $rest_log
} -returnCodes error -match glob -result {*cannot read*}

test garbled-1 {a garbled data file fails} -body {
    exec tclsh $script [file join $here cases convert_garbled.dat] $rest_log
} -returnCodes error -match glob -result {*columns*}

test rest-1 {a log without the taps at rest fails} -body {
    set path [makeFile {} synthetic.dat]
    write_run $path $zero
    exec tclsh $script $path [file join $here cases convert_taps.txt]
} -returnCodes error -match glob -result {*tap1_rest*}

cleanupTests
