#!/usr/bin/env tclsh
# Scores the recovery bench: the overdrive samples that follow full-scale steps, the step's lead
# before the sampling edge, and the taps' deviation from rest at each sampling instant.
#
# usage: score_recovery.tcl DATA LOG ?latency_ns? ?settle_ns?
#   DATA   wrdata table: vin, clk at a slice, code0..code3, cal_done, tap1..tap15, stim
#          (stim is the source before its 50 ohm, whose steps time the lead: vin at the pin
#          carries the slices' kickback, which can cross a small step's middle again)
#   LOG    ngspice output holding tap1_rest ... tap15_rest and rest_to, the end of the quiet window

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

proc logged {path name} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line "^${name}\\s*=\\s*(\\S+)" $text]
    if {[llength $found] != 2} { fail "$path has [expr {[llength $found] / 2}] lines $name, not one" }
    return [number [lindex $found 1] $name]
}

proc score {data log {latency_ns 2.0} {settle_ns 2.0}} {
    set rest [read_taps $log rest]
    set rest_to [logged $log rest_to]
    set rows [read_data $data 23]
    set lsb [expr {([lindex $rest 14] - [lindex $rest 0]) / 14.0}]
    lassign [read_samples $rows $latency_ns $settle_ns] done samples
    if {$done > $rest_to - 2e-9} { fail "cal_done rose at [format %.1f [expr {$done * 1e9}]] ns, inside the taps' quiet window" }

    # Each sample after the quiet window follows a step, and its taps are held to rest. A sample within
    # 0.75 LSB of a tap whose predecessor lay beyond an end tap is an overdrive sample.
    set errors 0
    set overdrive 0
    set lead_min 1e9
    set lead_max -1e9
    set deviation -1.0
    set deviation_tap 0
    set deviation_time 0
    set bottom [expr {[lindex $rest 0] - 0.5 * $lsb}]
    set top [expr {[lindex $rest 14] + 0.5 * $lsb}]
    set previous {}
    foreach sample $samples {
        lassign $sample time vin code
        if {$time < $rest_to || ![llength $previous]} { set previous $sample; continue }
        set before [lindex $previous 1]
        if {abs($vin - $before) > $lsb} {
            for {set k 1} {$k <= 15} {incr k} {
                set off [expr {abs([value_at $rows [expr {7 + $k}] $time] - [lindex $rest [expr {$k - 1}]])}]
                if {$off > $deviation} {
                    set deviation $off
                    set deviation_tap $k
                    set deviation_time $time
                }
            }
        }
        set nearest 1e9
        foreach tap $rest { set nearest [expr {min($nearest, abs($vin - $tap))}] }
        if {($before < $bottom || $before > $top) && $nearest < 0.75 * $lsb} {
            incr overdrive
            if {$code != [ideal_code $rest $vin]} { incr errors }
            set direction [expr {$vin > $before ? "rise" : "fall"}]
            set source_before [value_at $rows 23 [lindex $previous 0]]
            set source_now [value_at $rows 23 $time]
            set moved [crossings $rows 23 [expr {($source_now + $source_before) / 2}] $direction [lindex $previous 0] $time]
            if {[llength $moved] != 1} { fail "the source's step before [format %.3f [expr {$time * 1e9}]] ns crosses its middle [llength $moved] times" }
            set lead [expr {$time - [lindex $moved 0]}]
            set lead_min [expr {min($lead_min, $lead)}]
            set lead_max [expr {max($lead_max, $lead)}]
        }
        set previous $sample
    }
    if {$deviation < 0} { fail "no step follows the quiet window" }
    write_samples [file rootname $data]_samples.txt $samples $rest

    puts "overdrive_samples = $overdrive"
    puts "errors = $errors"
    puts "lead_min_ps = [format %.1f [expr {$lead_min * 1e12}]]"
    puts "lead_max_ps = [format %.1f [expr {$lead_max * 1e12}]]"
    puts "tap_deviation_mv = [format %.3f [expr {$deviation * 1e3}]]"
    puts "tap_deviation_tap = $deviation_tap"
    puts "tap_deviation_time_ns = [format %.3f [expr {$deviation_time * 1e9}]]"
    if {$overdrive != 60} { fail "$overdrive overdrive samples, not 60" }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 4} { fail "usage: score_recovery.tcl DATA LOG ?latency_ns? ?settle_ns?" }
    score {*}$argv
}
