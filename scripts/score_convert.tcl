#!/usr/bin/env tclsh
# Scores the convert bench: codes against the ladder's own taps, and the overdrive samples after full-scale steps.
#
# usage: score_convert.tcl DATA LOG ?latency_ns? ?settle_ns?
#   DATA   wrdata table: time/value column pairs for vin, clk at a slice, code0..code3, cal_done
#   LOG    ngspice output holding tap1_v ... tap15_v
# A sample is the input at a falling edge of clk at the slices; its code is read latency_ns later.
# Samples count from settle_ns after cal_done rises.

proc fail {message} {
    puts stderr "score_convert: $message"
    exit 2
}

proc number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# READ TAPS
proc read_taps {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    set taps {}
    for {set k 1} {$k <= 15} {incr k} {
        set found [regexp -all -inline -line "^tap${k}_v\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} { fail "$path has [expr {[llength $found] / 2}] lines tap${k}_v, not one" }
        lappend taps [number [lindex $found 1] tap${k}_v]
    }
    for {set k 1} {$k < 15} {incr k} {
        if {[lindex $taps $k] <= [lindex $taps [expr {$k - 1}]]} { fail "taps do not rise: tap$k and tap[expr {$k + 1}]" }
    }
    return $taps
}

# READ WAVEFORMS
proc read_data {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set rows {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 14} { fail "$path line $line_number has [llength $words] columns, not 14" }
        set row {}
        foreach {time value} $words {
            lappend row [number $value "$path line $line_number"]
        }
        set time [number [lindex $words 0] "$path line $line_number"]
        if {[llength $rows] && $time <= [lindex $rows end 0]} { fail "$path line $line_number: time does not advance" }
        lappend rows [linsert $row 0 $time]
    }
    close $channel
    if {[llength $rows] < 100} { fail "$path holds [llength $rows] rows, too few for a run" }
    return $rows
}

# columns of a row: time vin clk code0 code1 code2 code3 cal_done
proc value_at {rows column time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} { fail "time $time lies outside the data" }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc crossings {rows column level direction} {
    set times {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set a [lindex $previous $column]
        set b [lindex $row $column]
        if {($direction eq "fall" && $a > $level && $b <= $level) || ($direction eq "rise" && $a < $level && $b >= $level)} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            lappend times [expr {$t0 + ($t1 - $t0) * ($a - $level) / ($a - $b)}]
        }
        set previous $row
    }
    return $times
}

# IDEAL CODE AND ERROR
# The error of a sample is how far, in LSB, its input lies outside the bin of the code given.
proc ideal_code {taps vin} {
    set code 0
    foreach tap $taps { if {$vin > $tap} { incr code } }
    return $code
}

proc code_error {taps lsb vin code} {
    set low [expr {$code == 0 ? -1e9 : [lindex $taps [expr {$code - 1}]]}]
    set high [expr {$code == 15 ? 1e9 : [lindex $taps $code]}]
    if {$vin < $low} { return [expr {($low - $vin) / $lsb}] }
    if {$vin > $high} { return [expr {($vin - $high) / $lsb}] }
    return 0.0
}

proc score {data log {latency_ns 2.0} {settle_ns 10.0}} {
    set taps [read_taps $log]
    set rows [read_data $data]
    set lsb [expr {([lindex $taps 14] - [lindex $taps 0]) / 14.0}]

    set clock_high -1e9
    set clock_low 1e9
    foreach row $rows {
        set v [lindex $row 2]
        if {$v > $clock_high} { set clock_high $v }
        if {$v < $clock_low} { set clock_low $v }
    }
    if {$clock_high - $clock_low < 0.5} { fail "clk swings only [format %.3f [expr {$clock_high - $clock_low}]] V" }
    set half [expr {($clock_high + $clock_low) / 2}]

    set done [crossings $rows 7 $half rise]
    if {![llength $done]} { fail "cal_done never rises" }
    set start [expr {[lindex $done 0] + $settle_ns * 1e-9}]
    set end [expr {[lindex $rows end 0] - $latency_ns * 1e-9}]

    set samples {}
    foreach edge [crossings $rows 2 $half fall] {
        if {$edge < $start || $edge > $end} continue
        set vin [value_at $rows 1 $edge]
        set code 0
        for {set bit 0} {$bit < 4} {incr bit} {
            if {[value_at $rows [expr {3 + $bit}] [expr {$edge + $latency_ns * 1e-9}]] > $half} {
                incr code [expr {1 << $bit}]
            }
        }
        lappend samples [list $edge $vin $code]
    }
    if {[llength $samples] < 20} { fail "only [llength $samples] samples after cal_done" }

    # The step part starts at the first jump of more than 7 LSB. There, every sample within 0.75 LSB of a
    # tap is an overdrive sample, and the others are the full-scale levels between them.
    set worst 0.0
    set worst_time 0
    set recovery_samples 0
    set recovery_errors 0
    set ramp_counts [lrepeat 16 0]
    set in_ramp 1
    set previous {}
    foreach sample $samples {
        lassign $sample time vin code
        set error [code_error $taps $lsb $vin $code]
        if {$error > $worst} {
            set worst $error
            set worst_time $time
        }
        if {[llength $previous] && abs($vin - [lindex $previous 1]) > 7 * $lsb} { set in_ramp 0 }
        set nearest 1e9
        foreach tap $taps {
            set distance [expr {abs($vin - $tap)}]
            if {$distance < $nearest} { set nearest $distance }
        }
        set recovery [expr {!$in_ramp && $nearest < 0.75 * $lsb}]
        if {$recovery} {
            incr recovery_samples
            if {$code != [ideal_code $taps $vin]} { incr recovery_errors }
        } elseif {$in_ramp} {
            set ideal [ideal_code $taps $vin]
            lset ramp_counts $ideal [expr {[lindex $ramp_counts $ideal] + 1}]
        }
        set previous $sample
    }
    set ramp_min [tcl::mathfunc::min {*}$ramp_counts]

    # The scored samples go beside the data, for the datasheet's plot.
    set channel [open [file rootname $data]_samples.txt w]
    puts $channel "# time_ns vin_v code ideal_code"
    foreach sample $samples {
        lassign $sample time vin code
        puts $channel [format "%.4f %.6f %d %d" [expr {$time * 1e9}] $vin $code [ideal_code $taps $vin]]
    }
    close $channel

    puts "scored_samples = [llength $samples]"
    puts "ramp_min_samples_per_code = $ramp_min"
    puts "recovery_samples = $recovery_samples"
    puts "code_error_lsb = [format %.4f $worst]"
    puts "worst_error_time_ns = [format %.3f [expr {$worst_time * 1e9}]]"
    puts "recovery_errors = $recovery_errors"
    if {$ramp_min < 4} { fail "the ramp gave only $ramp_min samples for some code, fewer than 4" }
    if {$recovery_samples < 60} { fail "only $recovery_samples recovery samples, fewer than 60" }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 4} { fail "usage: score_convert.tcl DATA LOG ?latency_ns? ?settle_ns?" }
    score {*}$argv
}
