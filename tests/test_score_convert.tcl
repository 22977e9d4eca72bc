#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts score_convert.tcl]
set taps_log [file join $here cases convert_taps.txt]
set taps [read_taps $taps_log]
set lsb 0.01875

# SYNTHETIC RUN
# Sample n is taken at the falling edge at n + 1 ns; its code appears at n + 2.5 ns and holds for 1 ns.
# offsets: per-comparator threshold shifts in volts; late: extra cycles of code latency; ramp: the
# ramp's levels, one a cycle.
proc sequence {ramp} {
    set levels {}
    for {set n 0} {$n < 30} {incr n} { lappend levels 0.9 }
    for {set n 0} {$n < $ramp} {incr n} { lappend levels [expr {0.745 + 0.31 * $n / ($ramp - 1.0)}] }
    lappend levels 1.058 1.058 1.058 1.058
    return $levels
}

proc adc {vin offsets} {
    set code 0
    foreach tap $::taps offset $offsets { if {$vin > $tap + $offset} { incr code } }
    return $code
}

proc write_run {path offsets {late 0} {wrong_sample -1} {ramp 310}} {
    set levels [sequence $ramp]
    set codes {}
    set index 0
    foreach level $levels {
        set code [adc $level $offsets]
        if {$index == $wrong_sample} { set code [expr {$code ^ 4}] }
        lappend codes $code
        incr index
    }
    set channel [open $path w]
    set count [llength $levels]
    for {set step 0} {$step < ($count + 3) * 20} {incr step} {
        set time [expr {$step * 50e-12}]
        set ns [expr {$time * 1e9}]
        set n [expr {int(floor($ns - 0.5))}]
        set phase [expr {$ns - 0.5 - $n}]
        set vin [lindex $levels [expr {max(0, min($count - 1, $n))}]]
        set clk [expr {$phase < 0.5 ? 1.2 : 0.0}]
        set produced [expr {int(floor($ns - 2.5)) - $late}]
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
    set result [exec tclsh [file join $::here .. scripts score_convert.tcl] $path $::taps_log 2.0 10.0]
    file delete [file rootname $path]_samples.txt
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $result] { dict set figures $name $value }
    return $figures
}

# A ramp of 40 levels gives 2.3 samples a code, as the convert_mismatch bench's does.
proc run_short {offsets min_per_code} {
    set path [makeFile {} short.dat]
    write_run $path $offsets 0 -1 40
    set status [catch {exec tclsh [file join $::here .. scripts score_convert.tcl] $path $::taps_log 2.0 10.0 $min_per_code} result]
    file delete [file rootname $path]_samples.txt
    set figures [dict create status $status]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $result] { dict set figures $name $value }
    if {$status} { dict set figures message $result }
    return $figures
}

set zero [lrepeat 15 0.0]

# KNOWN ANSWERS
test ideal-1 {an ideal converter scores zero} -body {
    set f [run_score $zero]
    list [dict get $f code_error_lsb] [dict get $f ramp_min_samples_per_code]
} -result {0.0000 18}

test offset-1 {a threshold 0.6 LSB high shows as 0.6 LSB, not 0.3 or 1.2} -body {
    set f [run_score [lreplace $zero 6 6 [expr {0.6 * $lsb}]]]
    set e [dict get $f code_error_lsb]
    expr {$e > 0.5 && $e <= 0.6001}
} -result 1

test sign-1 {a threshold 0.6 LSB low is caught too} -body {
    set f [run_score [lreplace $zero 6 6 [expr {-0.6 * $lsb}]]]
    set e [dict get $f code_error_lsb]
    expr {$e > 0.5 && $e <= 0.6001}
} -result 1

test worst-order-1 {the worst of 0.3 and 0.7 LSB is 0.7, in either order} -body {
    set a [run_score [lreplace [lreplace $zero 2 2 [expr {0.3 * $lsb}]] 11 11 [expr {0.7 * $lsb}]]]
    set b [run_score [lreplace [lreplace $zero 2 2 [expr {0.7 * $lsb}]] 11 11 [expr {0.3 * $lsb}]]]
    set ea [dict get $a code_error_lsb]
    set eb [dict get $b code_error_lsb]
    list [expr {$ea > 0.45 && $ea <= 0.7001}] [expr {$eb > 0.45 && $eb <= 0.7001}]
} -result {1 1}

test latency-1 {codes read one cycle late give a large error where the ramp starts} -body {
    set f [run_score $zero 1]
    expr {[dict get $f code_error_lsb] > 5}
} -result 1

test single-flip-1 {one code four steps off in the ramp shows as more than three LSB} -body {
    set f [run_score $zero 0 60]
    expr {[dict get $f code_error_lsb] > 3}
} -result 1

# SHORT RAMP
test short-1 {a short ideal ramp scores zero with two samples a code, and passes a minimum of 2} -body {
    set f [run_short $zero 2]
    list [dict get $f status] [dict get $f code_error_lsb] [dict get $f ramp_min_samples_per_code]
} -result {0 0.0000 2}

test short-2 {the same ramp fails a minimum of 3 and the default of 4} -body {
    set three [run_short $zero 3]
    set path [makeFile {} short.dat]
    write_run $path $zero 0 -1 40
    set four [catch {exec tclsh [file join $here .. scripts score_convert.tcl] $path $taps_log 2.0 10.0} message]
    list [dict get $three status] [string match {*only 2 samples*fewer than 3*} [dict get $three message]] \
        $four [string match {*only 2 samples*fewer than 4*} $message]
} -result {1 1 1 1}

test short-3 {a threshold 0.9 LSB high or low shows as 0.47 to 0.9 LSB, with samples 0.43 LSB apart} -body {
    set high [dict get [run_short [lreplace $zero 6 6 [expr {0.9 * $lsb}]] 2] code_error_lsb]
    set low [dict get [run_short [lreplace $zero 6 6 [expr {-0.9 * $lsb}]] 2] code_error_lsb]
    list [expr {$high > 0.47 && $high <= 0.9001}] [expr {$low > 0.47 && $low <= 0.9001}]
} -result {1 1}

# BAD INPUT
test missing-1 {a missing data file fails} -body {
    exec tclsh [file join $here .. scripts score_convert.tcl] /nonexistent/convert.dat $taps_log
} -returnCodes error -match glob -result {*cannot read*}

test garbled-1 {a garbled data file fails} -body {
    exec tclsh [file join $here .. scripts score_convert.tcl] [file join $here cases convert_garbled.dat] $taps_log
} -returnCodes error -match glob -result {*columns*}

test taps-1 {a log without taps fails} -body {
    set path [makeFile {} synthetic.dat]
    write_run $path $zero
    exec tclsh [file join $here .. scripts score_convert.tcl] $path [file join $here cases convert_garbled.dat]
} -returnCodes error -match glob -result {*tap1_v*}

test minimum-1 {a minimum that is not a whole number fails} -body {
    set path [makeFile {} synthetic.dat]
    write_run $path $zero
    exec tclsh [file join $here .. scripts score_convert.tcl] $path $taps_log 2.0 10.0 two
} -returnCodes error -match glob -result {*min_per_code*}

test minimum-2 {a minimum of zero fails} -body {
    set path [makeFile {} synthetic.dat]
    write_run $path $zero
    exec tclsh [file join $here .. scripts score_convert.tcl] $path $taps_log 2.0 10.0 0
} -returnCodes error -match glob -result {*min_per_code*}

test usage-1 {a sixth argument fails} -body {
    exec tclsh [file join $here .. scripts score_convert.tcl] a b 2.0 10.0 2 extra
} -returnCodes error -match glob -result {*usage*}

cleanupTests
