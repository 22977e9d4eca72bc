# Readers for the macro decks' wrdata tables and logs, shared by the convert and recovery scoring.

proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 2
}

proc number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        fail "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# LOGGED FIGURES
# Returns name1_SUFFIX ... name15_SUFFIX from an ngspice log, each printed exactly once, rising with k.
proc read_taps {path {suffix v}} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    set taps {}
    for {set k 1} {$k <= 15} {incr k} {
        set found [regexp -all -inline -line "^tap${k}_${suffix}\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} { fail "$path has [expr {[llength $found] / 2}] lines tap${k}_${suffix}, not one" }
        lappend taps [number [lindex $found 1] tap${k}_${suffix}]
    }
    for {set k 1} {$k < 15} {incr k} {
        if {[lindex $taps $k] <= [lindex $taps [expr {$k - 1}]]} { fail "taps do not rise: tap$k and tap[expr {$k + 1}]" }
    }
    return $taps
}

# WAVEFORMS
# A wrdata table holds a time/value pair for each signal; a row here is {time value ...}.
proc read_data {path signals} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set rows {}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 * $signals} { fail "$path line $line_number has [llength $words] columns, not [expr {2 * $signals}]" }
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

# Times at which a column passes level, optionally only between from and to.
proc crossings {rows column level direction {from -1e9} {to 1e9}} {
    set times {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set a [lindex $previous $column]
        set b [lindex $row $column]
        if {($direction eq "fall" && $a > $level && $b <= $level) || ($direction eq "rise" && $a < $level && $b >= $level)} {
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            set time [expr {$t0 + ($t1 - $t0) * ($a - $level) / ($a - $b)}]
            if {$time >= $from && $time <= $to} { lappend times $time }
        }
        set previous $row
    }
    return $times
}

# SAMPLES
# Columns 1 to 7 are vin, clk at a slice, code0 to code3 and cal_done. A sample is the input at a falling
# edge of clk, from settle_ns after cal_done; its code is read latency_ns later.
proc read_samples {rows latency_ns settle_ns} {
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
    foreach edge [crossings $rows 2 $half fall $start $end] {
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
    return [list [lindex $done 0] $samples]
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

proc write_samples {path samples taps} {
    set channel [open $path w]
    puts $channel "# time_ns vin_v code ideal_code"
    foreach sample $samples {
        lassign $sample time vin code
        puts $channel [format "%.4f %.6f %d %d" [expr {$time * 1e9}] $vin $code [ideal_code $taps $vin]]
    }
    close $channel
}
