#!/usr/bin/env tclsh
# Scores the tone bench: ENOB of the codes of a coherent tone, beside an ideal quantizer of the same inputs.
#
# usage: score_tone.tcl DATA LOG START_NS CYCLES ?SAMPLES?
#   DATA   wrdata table: vin, clk at a slice, code0..code3, cal_done
#   LOG    ngspice output holding tap1_v ... tap15_v, the taps averaged over the tone
#   the record is the first SAMPLES samples (64) taken more than 0.5 ns after START_NS, with CYCLES
#   periods of the tone in it

set here [file dirname [file normalize [info script]]]
source [file join $here waveform.tcl]
source [file join $here model_measure.tcl]

proc score {data log start_ns cycles {count 64}} {
    set start_ns [number $start_ns "the tone's start"]
    set count [number $count "the sample count"]
    set taps [read_taps $log]
    set rows [read_data $data 7]
    # A sample's code leaves the logic at the fourth falling edge of clkout after it, so it is read
    # 4.5 ns after the sampling edge.
    lassign [read_samples $rows 4.5 0.0] done samples

    set record {}
    foreach sample $samples {
        if {[lindex $sample 0] > ($start_ns + 0.5) * 1e-9 && [llength $record] < $count} { lappend record $sample }
    }
    if {[llength $record] < $count} { fail "only [llength $record] samples after the tone starts, not [expr {int($count)}]" }

    set codes {}
    set ideal {}
    foreach sample $record {
        lassign $sample time vin code
        lappend codes $code
        lappend ideal [ideal_code $taps $vin]
    }
    if {[catch {
        set enob [enob_bits [sinad_db $codes $cycles]]
        set enob_ideal [enob_bits [sinad_db $ideal $cycles]]
        set tone [lindex [power_spectrum $codes 1.0] $cycles]
        set tone_ideal [lindex [power_spectrum $ideal 1.0] $cycles]
    } message]} { fail $message }

    # The amplitude ratio shows a front end that cannot follow the tone (compression near Nyquist).
    puts "tone_samples = [llength $record]"
    puts "enob_bits = [format %.3f $enob]"
    puts "enob_ideal_bits = [format %.3f $enob_ideal]"
    puts "tone_amplitude_ratio = [format %.4f [expr {sqrt($tone / $tone_ideal)}]]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 4 || [llength $argv] > 5} { fail "usage: score_tone.tcl DATA LOG START_NS CYCLES ?SAMPLES?" }
    score {*}$argv
}
