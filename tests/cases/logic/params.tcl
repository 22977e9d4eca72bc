#!/usr/bin/env tclsh

set offsets {12.6 -17.3 4.1 -8.8 19.2 -2.7 7.9 -19.6 15.4 -11.2 1.3 9.7 -5.4 17.8 -14.1}

# Each trim bit carries its own small weight error, so a crossed or reordered
# trim bus lands on a threshold that differs from the one the search expects.
set weight_errors {
    {0.010 -0.020 0.015 -0.005 0.004}
    {-0.012 0.018 -0.010 0.006 -0.003}
}

set channel [open [file join [file dirname [file normalize [info script]]] params.txt] w]
puts $channel "# Written by params.tcl in this folder."
puts $channel "corner typ"
puts $channel "vrefp 1.05"
puts $channel "vrefn 0.75"
puts $channel "clock 380 405"
puts $channel "spread 20"
for {set k 1} {$k <= 15} {incr k} {
    set step [expr {1.42 + 0.16 * (($k * 7) % 15) / 14.0}]
    set errors [lindex $weight_errors [expr {$k % 2}]]
    set levels {}
    for {set code 0} {$code < 32} {incr code} {
        set level 0.0
        for {set bit 0} {$bit < 5} {incr bit} {
            if {($code >> $bit) & 1} {
                set level [expr {$level + $step * (1 << $bit) * (1.0 + [lindex $errors $bit])}]
            }
        }
        lappend levels $level
    }
    set middle [lindex $levels 16]
    set shifts {}
    foreach level $levels { lappend shifts [format %.4f [expr {$middle - $level}]] }
    puts $channel "tap $k [format %.6f [expr {($k + 0.05 * sin($k)) / 16.0}]]"
    puts $channel "offset $k [lindex $offsets [expr {$k - 1}]]"
    puts $channel "shift $k [join $shifts]"
    puts $channel "noise $k 0.35"
    puts $channel "delay $k 170 22 50"
    puts $channel "bandwidth $k 3.2"
}
close $channel
