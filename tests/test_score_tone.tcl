#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts score_tone.tcl]
set taps_log [file join $here cases convert_taps.txt]
source [file join $here .. scripts waveform.tcl]
set taps [read_taps $taps_log]
set lsb 0.01875

# SYNTHETIC RUN
# Sample n is taken at the falling edge at n + 1 ns; its code appears at n + 5 ns. The tone runs
# from sample 30 with 31 cycles in 64 samples. gain scales the tone that the codes see, against the
# input that the table records.
proc adc {vin offsets} {
    set code 0
    foreach tap $::taps offset $offsets { if {$vin > $tap + $offset} { incr code } }
    return $code
}

proc write_run {path offsets {gain 1.0}} {
    set pi [expr {acos(-1.0)}]
    set levels {}
    set seen {}
    for {set n 0} {$n < 100} {incr n} {
        set tone [expr {$n < 30 ? 0.0 : 0.147 * sin(2 * $pi * 31 * ($n - 30) / 64.0 + 0.3)}]
        lappend levels [expr {0.9 + $tone}]
        lappend seen [expr {0.9 + $gain * $tone}]
    }
    set codes {}
    foreach level $seen { lappend codes [adc $level $offsets] }
    set count [llength $levels]
    set channel [open $path w]
    for {set step 0} {$step < ($count + 6) * 20} {incr step} {
        set time [expr {$step * 50e-12}]
        set ns [expr {$time * 1e9}]
        set n [expr {int(floor($ns - 0.5))}]
        set phase [expr {$ns - 0.5 - $n}]
        set vin [lindex $levels [expr {max(0, min($count - 1, $n))}]]
        set clk [expr {$phase < 0.5 ? 1.2 : 0.0}]
        set produced [expr {int(floor($ns - 5.0))}]
        set code [expr {$produced >= 0 && $produced < $count ? [lindex $codes $produced] : 0}]
        set done [expr {$ns > 20.0 ? 1.2 : 0.0}]
        set row [list $vin $clk]
        for {set bit 0} {$bit < 4} {incr bit} { lappend row [expr {($code >> $bit) & 1 ? 1.2 : 0.0}] }
        lappend row $done
        set line ""
        foreach value $row { append line [format " %.8e %.8e" $time $value] }
        puts $channel $line
    }
    close $channel
}

proc run_score {offsets args} {
    set path [makeFile {} synthetic.dat]
    write_run $path $offsets {*}$args
    set result [exec tclsh $::script $path $::taps_log 30 31]
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $result] { dict set figures $name $value }
    return $figures
}

set zero [lrepeat 15 0.0]

# KNOWN ANSWERS
test ideal-1 {an ideal converter scores as the ideal quantizer, near 4 bits} -body {
    set f [run_score $zero]
    list [expr {[dict get $f enob_bits] == [dict get $f enob_ideal_bits]}] \
         [expr {[dict get $f enob_ideal_bits] > 3.6 && [dict get $f enob_ideal_bits] < 4.3}] \
         [dict get $f tone_amplitude_ratio] [dict get $f tone_samples]
} -result {1 1 1.0000 64}

test amplitude-1 {codes of a tone at half amplitude read a ratio near 0.5, not 1 or 0.25} -body {
    set ratio [dict get [run_score $zero 0.5] tone_amplitude_ratio]
    expr {$ratio > 0.45 && $ratio < 0.55}
} -result 1

test offset-1 {thresholds 0.6 LSB off, alternately up and down, cost ENOB} -body {
    set offsets {}
    for {set k 0} {$k < 15} {incr k} { lappend offsets [expr {($k % 2 ? 0.6 : -0.6) * $lsb}] }
    set f [run_score $offsets]
    expr {[dict get $f enob_bits] < [dict get $f enob_ideal_bits] - 0.3}
} -result 1

# BAD INPUT
test missing-1 {a missing data file fails} -body {
    exec tclsh $script /nonexistent/tone.dat $taps_log 30 31
} -returnCodes error -match glob -result {*cannot read*}

test garbled-1 {a garbled data file fails} -body {
    exec tclsh $script [file join $here cases convert_garbled.dat] $taps_log 30 31
} -returnCodes error -match glob -result {*columns*}

test short-1 {a record shorter than asked for fails} -body {
    set path [makeFile {} synthetic.dat]
    write_run $path $zero
    exec tclsh $script $path $taps_log 30 31 128
} -returnCodes error -match glob -result {*samples after the tone starts*}

test bin-1 {a tone bin outside the record fails} -body {
    set path [makeFile {} synthetic.dat]
    write_run $path $zero
    exec tclsh $script $path $taps_log 30 40
} -returnCodes error -match glob -result {*tone bin*}

cleanupTests
