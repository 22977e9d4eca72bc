#!/usr/bin/env tclsh
# Reads the macro netlist and holds each slice to the bit order of the ports table.
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]

# SLICE CONNECTIONS
# Returns a dict from slice number to its connection list, or raises an error naming what is wrong.
proc slice_connections {text} {
    set slices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] && [lindex $words end] eq "humtri_slice"} {
            if {![regexp {^xs(\d+)$} [lindex $words 0] -> k]} { error "slice instance [lindex $words 0] has no number" }
            if {[dict exists $slices $k]} { error "slice $k appears twice" }
            dict set slices $k [lrange $words 1 end-1]
        }
    }
    return $slices
}

proc check_slices {text} {
    set slices [slice_connections $text]
    if {[dict size $slices] != 15} { error "[dict size $slices] slices, not 15" }
    set problems {}
    for {set k 1} {$k <= 15} {incr k} {
        if {![dict exists $slices $k]} { error "slice $k is missing" }
        lassign [dict get $slices $k] vin tap cal b4 b3 b2 b1 b0 clk clkb vbn vbt dout
        set want [list trim[expr {5*$k-1}] trim[expr {5*$k-2}] trim[expr {5*$k-3}] trim[expr {5*$k-4}] trim[expr {5*$k-5}]]
        if {[list $b4 $b3 $b2 $b1 $b0] ne $want} { lappend problems "slice $k takes $b4 $b3 $b2 $b1 $b0, not $want" }
        if {$tap ne "tap$k"} { lappend problems "slice $k sits at $tap" }
        if {$dout ne "dout[expr {$k-1}]"} { lappend problems "slice $k drives $dout" }
        if {$vin ne "vin" || $cal ne "cal" || $clk ne "clk$k" || $clkb ne "clkb$k"} { lappend problems "slice $k: shared nets $vin $cal $clk $clkb" }
    }
    return $problems
}

proc netlist {} {
    set channel [open [file join $::here .. spice humtri_adc.spice]]
    set text [read $channel]
    close $channel
    return $text
}

test order-1 {every slice takes its own trim bits, tap and output} -body {
    check_slices [netlist]
} -result {}

test swap-1 {trim buses of slices 7 and 8 swapped are found} -body {
    set text [netlist]
    set text [string map {"trim34 trim33 trim32 trim31 trim30" "@A" "trim39 trim38 trim37 trim36 trim35" "@B"} $text]
    set text [string map {"@A" "trim39 trim38 trim37 trim36 trim35" "@B" "trim34 trim33 trim32 trim31 trim30"} $text]
    llength [check_slices $text]
} -result 2

test bits-1 {two bits of one slice exchanged are found} -body {
    set text [string map {"trim4 trim3 trim2" "trim3 trim4 trim2"} [netlist]]
    llength [check_slices $text]
} -result 1

test missing-1 {a netlist with a slice missing fails} -body {
    set text [regsub -line {^xs9 .*$} [netlist] ""]
    check_slices $text
} -returnCodes error -result {14 slices, not 15}

test garbled-1 {a slice line without a number fails} -body {
    check_slices "xsq vin tap1 humtri_slice\n"
} -returnCodes error -match glob -result {*has no number*}

cleanupTests
