#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts kit_rules.tcl]
set cases [file join $here cases kit_rules]

# GDS WRITER
# Boxes from a case file, as one cell in a 1 nm database.
proc gds_real {value} {
    if {$value == 0} { return [binary format W 0] }
    set exponent 0
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set mantissa [expr {wide(round($value * pow(2, 56)))}]
    return [binary format W [expr {(($exponent + 64) << 56) | $mantissa}]]
}

proc record {type kind {data ""}} {
    if {[string length $data] % 2} { append data "\0" }
    return [binary format Sucucu [expr {4 + [string length $data]}] $type $kind]$data
}

proc write_case {name path} {
    set channel [open [file join $::cases $name]]
    set boxes {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lassign $line key x0 y0 x1 y1
        lassign [split $key /] layer datatype
        lappend boxes [list $layer $datatype {*}[lmap v [list $x0 $y0 $x1 $y1] { expr {round($v * 1000)} }]]
    }
    close $channel
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set out [record 0 2 [binary format S 600]][record 1 2 $stamp][record 2 6 CASES]
    append out [record 3 5 [gds_real 0.001][gds_real 1e-9]][record 5 2 $stamp][record 6 6 top]
    foreach box $boxes {
        lassign $box layer datatype x0 y0 x1 y1
        append out [record 8 0][record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]]
        append out [record 16 3 [binary format I10 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]][record 17 0]
    }
    append out [record 7 0][record 4 0]
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
    return $path
}

# Exit status and output of the script on one file.
proc kit_rules {path} {
    set status [catch {exec tclsh $::script $path 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} { set code "error" }
    }
    return [list $code $output]
}

proc case_gds {name} { write_case $name [file join [configure -tmpdir] [file rootname $name].gds] }

# LU.B
test kit_rules-1.1 {N+ Activ within 20 um of a tie passes} -body {
    lassign [kit_rules [case_gds lu_pass.txt]] code output
    list $code [regexp {LU.b pass: .*farthest corner 16.00 um} $output]
} -result {0 1}

test kit_rules-1.2 {N+ Activ 25 um from the nearest tie fails} -body {
    lassign [kit_rules [case_gds lu_fail.txt]] code output
    list $code [regexp {LU.b FAIL: 1 parts} $output] [regexp {up to 26.00 um from a tie} $output]
} -result {1 1 1}

# SPACE BESIDE WIDE LINES
test kit_rules-2.1 {wide lines at the rule's space, narrow lines and short runs pass} -body {
    lassign [kit_rules [case_gds wide_pass.txt]] code output
    list $code [regexp {M2.e pass} $output] [regexp {M1.e pass} $output] [regexp {both rules hold} $output]
} -result {0 1 1 1}

test kit_rules-2.2 {wide lines 0.2 um apart over 2 um fail, across x and across y} -body {
    lassign [kit_rules [case_gds wide_fail.txt]] code output
    list $code [regexp {M2.e FAIL: 1 spaces} $output] [regexp {0.200 um at \(0.500 0.000\)-\(0.700 2.000\), run 2.000 um} $output] \
        [regexp {M3.e FAIL: 1 spaces} $output] [regexp {run 3.000 um} $output]
} -result {1 1 1 1 1}

# INPUTS THAT CAN'T BE READ
test kit_rules-3.1 {a file that is not GDSII fails} -body {
    lassign [kit_rules [file join $cases garbled_gds.txt]] code output
    list $code [regexp {cannot read: .* not GDSII} $output]
} -result {2 1}

test kit_rules-3.2 {a GDSII file cut short fails} -body {
    set path [case_gds wide_fail.txt]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set cut [file join [configure -tmpdir] cut.gds]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2 + 1}]]
    close $channel
    lassign [kit_rules $cut] code output
    list $code [regexp {cannot read: .*cut off} $output]
} -result {2 1}

test kit_rules-3.3 {a missing file fails} -body {
    lassign [kit_rules [file join [configure -tmpdir] missing.gds]] code output
    list $code [regexp {cannot read: no such file} $output]
} -result {2 1}

foreach file [glob -nocomplain -directory [configure -tmpdir] *.gds] { file delete $file }
cleanupTests
