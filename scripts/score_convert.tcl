#!/usr/bin/env tclsh
# Scores the convert bench: codes of the ramp against the ladder's own taps.
#
# usage: score_convert.tcl DATA LOG ?latency_ns? ?settle_ns? ?min_per_code?
#   DATA   wrdata table: vin, clk at a slice, code0..code3, cal_done
#   LOG    ngspice output holding tap1_v ... tap15_v, the taps averaged over the ramp
#   min_per_code   fewest samples that every code must get (4 unless given)

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

proc score {data log {latency_ns 2.0} {settle_ns 10.0} {min_per_code 4}} {
    if {![string is integer -strict $min_per_code] || $min_per_code < 1} {
        fail "min_per_code must be a whole number of at least 1, not '$min_per_code'"
    }
    set taps [read_taps $log]
    set rows [read_data $data 7]
    set lsb [expr {([lindex $taps 14] - [lindex $taps 0]) / 14.0}]
    lassign [read_samples $rows $latency_ns $settle_ns] done samples

    set worst 0.0
    set worst_time 0
    set counts [lrepeat 16 0]
    foreach sample $samples {
        lassign $sample time vin code
        set error [code_error $taps $lsb $vin $code]
        if {$error > $worst} {
            set worst $error
            set worst_time $time
        }
        set ideal [ideal_code $taps $vin]
        lset counts $ideal [expr {[lindex $counts $ideal] + 1}]
    }
    set fewest [tcl::mathfunc::min {*}$counts]

    # The scored samples go beside the data, for the datasheet's plot.
    write_samples [file rootname $data]_samples.txt $samples $taps

    puts "scored_samples = [llength $samples]"
    puts "ramp_min_samples_per_code = $fewest"
    puts "code_error_lsb = [format %.4f $worst]"
    puts "worst_error_time_ns = [format %.3f [expr {$worst_time * 1e9}]]"
    if {$fewest < $min_per_code} { fail "the ramp gave only $fewest samples for some code, fewer than $min_per_code" }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 5} { fail "usage: score_convert.tcl DATA LOG ?latency_ns? ?settle_ns? ?min_per_code?" }
    score {*}$argv
}
