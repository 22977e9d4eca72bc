#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_measure.tcl]
set cases [file join $here cases model]
set lsb 0.01875
set vrefn 0.75
set vrefp 1.05

# SIGNALS
proc sine {length cycles center amplitude {phase 0.3}} {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set n 0} {$n < $length} {incr n} {
        lappend values [expr {$center + $amplitude * sin(2.0 * $pi * $cycles * $n / $length + $phase)}]
    }
    return $values
}

# Edges one LSB apart from vrefn + 1 LSB, with the widths of the codes in the dict changed.
proc edges_with {widths} {
    set edges [list [expr {$::vrefn + $::lsb}]]
    for {set c 1} {$c <= 14} {incr c} {
        set width [expr {[dict exists $widths $c] ? [dict get $widths $c] : 1.0}]
        lappend edges [expr {[lindex $edges end] + $width * $::lsb}]
    }
    return $edges
}

proc quantize {values edges} {
    set codes {}
    foreach value $values {
        set code 0
        foreach edge $edges { if {$value > $edge} { incr code } }
        lappend codes $code
    }
    return $codes
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SINAD AND ENOB
test enob-1 {an ideal 4-bit quantizer of a tone just under full scale gives 4 bits} -body {
    set values [sine 4096 2007 0.9 [expr {0.99 * 0.15}]]
    set enob [enob_bits [sinad_db [ideal_codes $values $vrefn $vrefp] 2007]]
    expr {$enob > 3.95 && $enob < 4.05}
} -result 1

test enob-2 {an ideal 3-bit quantizer gives 3 bits} -body {
    set values [sine 4096 2007 0.9 [expr {0.99 * 0.15}]]
    set enob [enob_bits [sinad_db [ideal_codes $values $vrefn $vrefp 3] 2007]]
    expr {$enob > 2.95 && $enob < 3.05}
} -result 1

test enob-3 {a tone at half scale loses one bit} -body {
    set values [sine 4096 2007 0.9 [expr {0.495 * 0.15}]]
    set enob [enob_bits [sinad_db [ideal_codes $values $vrefn $vrefp] 2007]]
    expr {$enob > 2.9 && $enob < 3.1}
} -result 1

test sinad-1 {a spur 40 dB under the tone gives 40 dB, and a DC offset is not noise} -body {
    set tone [sine 1024 101 5.0 1.0]
    set spur [sine 1024 333 0.0 0.01 1.1]
    set values [lmap a $tone b $spur { expr {$a + $b} }]
    format %.3f [sinad_db $values 101]
} -result 40.000

test sinad-2 {a spur at the Nyquist bin counts at its own power} -body {
    set tone [sine 256 37 0.0 1.0]
    set values {}
    set n 0
    foreach value $tone {
        lappend values [expr {$value + ($n % 2 ? -0.01 : 0.01)}]
        incr n
    }
    # the tone's power is 1/2 and the alternating spur's 1e-4
    format %.3f [sinad_db $values 37]
} -result [format %.3f [expr {10.0 * log10(0.5 / 1e-4)}]]

test spectrum-1 {a full-scale tone reads 0 dBFS in its bin} -body {
    set powers [power_spectrum [sine 512 51 7.5 8.0] 8.0]
    format %.3f [expr {10.0 * log10([lindex $powers 51])}]
} -result 0.000

test fft-1 {a length that is not a power of 2 fails} -body {
    sinad_db [sine 1000 101 0.0 1.0] 101
} -returnCodes error -match glob -result {*not a power of 2*}

test sinad-3 {a tone bin outside the record fails} -body {
    sinad_db [sine 256 37 0.0 1.0] 128
} -returnCodes error -match glob -result {*outside*}

test sinad-4 {a garbled sample fails} -body {
    sinad_db [lreplace [sine 256 37 0.0 1.0] 9 9 0.3x] 37
} -returnCodes error -match glob -result {sample 9 is not a number*}

# LINEARITY FROM EDGES
test edges-1 {ideal edges give zero DNL and INL} -body {
    set result [edge_linearity [edges_with {}] $lsb]
    list [format %.6f [dict get $result dnl_worst]] [format %.6f [dict get $result inl_worst]]
} -result {0.000000 0.000000}

test edges-2 {a wide code 3 and a narrow code 10: signed DNL, worst 0.4, INL worst 0.4} -body {
    set result [edge_linearity [edges_with {3 1.4 10 0.75}] $lsb]
    set dnl [dict get $result dnl]
    set inl [dict get $result inl]
    list [format %.3f [lindex $dnl 2]] [format %.3f [lindex $dnl 9]] [format %.3f [dict get $result dnl_worst]] \
        [format %.3f [lindex $inl 1]] [format %.3f [lindex $inl 2]] [format %.3f [lindex $inl 13]] \
        [format %.3f [dict get $result inl_worst]]
} -result {0.400 -0.250 0.400 0.000 0.400 0.150 0.400}

test edges-3 {the same widths the other way round: DNL worst still 0.4, INL worst 0.25} -body {
    set result [edge_linearity [edges_with {3 0.75 10 1.4}] $lsb]
    list [format %.3f [lindex [dict get $result dnl] 2]] [format %.3f [dict get $result dnl_worst]] \
        [format %.3f [dict get $result inl_worst]] [format %.3f [lindex [dict get $result inl] 13]]
} -result {-0.250 0.400 0.250 0.150}

test edges-4 {swapped edges give a negative width} -body {
    set edges [edges_with {}]
    set edges [lreplace $edges 5 6 [lindex $edges 6] [lindex $edges 5]]
    set result [edge_linearity $edges $lsb]
    list [format %.3f [lindex [dict get $result dnl] 5]] [format %.3f [dict get $result dnl_worst]]
} -result {-2.000 2.000}

test edges-5 {fourteen edges fail} -body {
    edge_linearity [lrange [edges_with {}] 0 13] $lsb
} -returnCodes error -match glob -result {*14 code edges*}

test edges-6 {a garbled edge fails} -body {
    edge_linearity [lreplace [edges_with {}] 4 4 none] $lsb
} -returnCodes error -match glob -result {*not a number*}

test worst-1 {the worst magnitude of unequal values, in both orders} -body {
    list [worst_magnitude {0.3 -0.7 0.1}] [worst_magnitude {-0.7 0.3 0.1}] [worst_magnitude {0.1 0.3 -0.7}]
} -result {0.7 0.7 0.7}

# LINEARITY FROM A HISTOGRAM
proc ramp_codes {edges length} {
    set start [expr {$::vrefn - $::lsb}]
    set stop [expr {$::vrefp + $::lsb}]
    set values {}
    for {set n 0} {$n < $length} {incr n} { lappend values [expr {$start + ($stop - $start) * ($n + 0.5) / $length}] }
    return [list [quantize $values $edges] $start $stop]
}

test histogram-1 {a ramp through known edges gives their DNL and INL} -body {
    lassign [ramp_codes [edges_with {3 1.4 10 0.75}] 65536] codes start stop
    set result [histogram_linearity $codes $start $stop $lsb]
    list [near [lindex [dict get $result dnl] 2] 0.4 0.002] [near [lindex [dict get $result dnl] 9] -0.25 0.002] \
        [near [dict get $result dnl_worst] 0.4 0.002] [near [dict get $result inl_worst] 0.4 0.003]
} -result {1 1 1 1}

test histogram-2 {the other order} -body {
    lassign [ramp_codes [edges_with {3 0.75 10 1.4}] 65536] codes start stop
    set result [histogram_linearity $codes $start $stop $lsb]
    list [near [dict get $result dnl_worst] 0.4 0.002] [near [dict get $result inl_worst] 0.25 0.003]
} -result {1 1}

test histogram-3 {the fewest hits of an inner code} -body {
    lassign [ramp_codes [edges_with {10 0.75}] 1800] codes start stop
    set result [histogram_linearity $codes $start $stop $lsb]
    list [dict get $result fewest] [format %.1f [dict get $result ideal_hits]]
} -result {75 100.0}

test histogram-4 {a code beyond 15 fails} -body {
    histogram_linearity {1 2 16 3} 0.7 1.1 $lsb
} -returnCodes error -match glob -result {*outside 0 to 15*}

test histogram-5 {a garbled code fails} -body {
    histogram_linearity {1 2 x3 3} 0.7 1.1 $lsb
} -returnCodes error -match glob -result {*not an integer*}

test ideal-1 {ideal codes clip at both ends} -body {
    ideal_codes {0.70 0.7501 0.7689 0.9 1.0499 1.2} $vrefn $vrefp
} -result {0 0 1 8 15 15}

# LOGS
test log-1 {a run log gives its figures} -body {
    set run [read_run_log [file join $cases run_ok.log]]
    list [dict get $run corner] [dict get $run cal_time_ns] [dict get $run cal_fault] \
        [lindex [run_thresholds $run trimmed] 3] [llength [dict get $run samples]] \
        [lindex [dict get $run samples] 1] [lindex [dict get $run tone] 0] [dict get $run record_ns] \
        [dict get $run latency]
} -result {dev 701.637 0 0.8258244 4 {1.0343270 14} 2007 1152.040 3}

test log-2 {a garbled threshold fails} -body {
    read_run_log [file join $cases run_garbled.log]
} -returnCodes error -match glob -result {*:9 threshold is not a number*}

test log-3 {a log without END fails} -body {
    read_run_log [file join $cases run_no_end.log]
} -returnCodes error -match glob -result {*no END line*}

test log-4 {a missing sample fails} -body {
    read_run_log [file join $cases run_gap.log]
} -returnCodes error -match glob -result {*sample 3 out of order*}

test log-5 {a missing log fails} -body {
    read_run_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {cannot read*}

test log-6 {an unknown line fails} -body {
    set path [makeFile "corner dev\nthreshold 3 0.8\nEND" odd.log]
    read_run_log $path
} -returnCodes error -match glob -result {*unparsed line*}

test log-7 {an empty log fails} -body {
    read_run_log [makeFile {} empty.log]
} -returnCodes error -match glob -result {*no END line*}

test log-8 {a search without an edge fails when its thresholds are used} -body {
    set path [makeFile [string map {{trimmed 5 13 0.8456728} {trimmed 5 13 none}} [exec cat [file join $cases run_ok.log]]] none.log]
    run_thresholds [read_run_log $path] trimmed
} -returnCodes error -match glob -result {*comparator 5 has no edge*}

# TRANSISTOR THRESHOLDS
test transistors-1 {the transistor file gives fifteen codes and thresholds} -body {
    set result [read_transistors [file join $cases transistors_ok.txt]]
    list [dict size $result] [dict get $result 4] [dict get $result 15]
} -result {15 {14 0.8273625} {15 1.0301178}}

test transistors-2 {a missing comparator fails} -body {
    read_transistors [file join $cases transistors_missing.txt]
} -returnCodes error -match glob -result {*no line for comparator 9*}

test transistors-3 {a garbled threshold fails} -body {
    read_transistors [file join $cases transistors_garbled.txt]
} -returnCodes error -match glob -result {*threshold is not a number*}

test transistors-4 {a missing file fails} -body {
    read_transistors [file join $cases no_such.txt]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
