proc measure_error {message} {
    return -code error -errorcode {MODEL MEASURE} $message
}

proc require_number {value what} {
    if {![string is double -strict $value]} { measure_error "$what is not a number: '$value'" }
    return $value
}

proc require_integer {value what} {
    if {![string is integer -strict $value]} { measure_error "$what is not an integer: '$value'" }
    return $value
}

# LOG OF A TESTBENCH RUN
# trimmed and untrimmed map each comparator to {code threshold_v tap_v equation_v}; threshold_v
# is "none" where the search found no edge.
proc read_run_log {path} {
    if {[catch {open $path} channel]} { measure_error "cannot read the log $path" }
    set lines [split [read $channel] \n]
    close $channel

    set run [dict create warnings {} samples {}]
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { continue }
        if {$ended} { measure_error "$where: a line after END" }
        set rest [lrange $fields 1 end]
        switch -- [lindex $fields 0] {
            corner {
                expect_count $rest 1 $where
                dict set run corner [lindex $rest 0]
            }
            references {
                expect_count $rest 2 $where
                dict set run vrefp [require_number [lindex $rest 0] "$where vrefp"]
                dict set run vrefn [require_number [lindex $rest 1] "$where vrefn"]
            }
            calibration {
                expect_count $rest 2 $where
                dict set run cal_time_ns [require_number [lindex $rest 0] "$where calibration time"]
                set fault [lindex $rest 1]
                if {$fault ni {0 1}} { measure_error "$where: cal_fault is '$fault'" }
                dict set run cal_fault $fault
            }
            trimmed - untrimmed {
                expect_count $rest 5 $where
                lassign $rest k code threshold tap equation
                require_integer $k "$where comparator"
                if {$k < 1 || $k > 15} { measure_error "$where: comparator $k" }
                require_integer $code "$where trim code"
                if {$threshold ne "none"} { require_number $threshold "$where threshold" }
                require_number $tap "$where tap"
                require_number $equation "$where threshold of the equation"
                set kind [lindex $fields 0]
                if {[dict exists $run $kind $k]} { measure_error "$where: $kind comparator $k twice" }
                dict set run $kind $k [list $code $threshold $tap $equation]
            }
            tone {
                expect_count $rest 5 $where
                foreach value $rest { require_number $value "$where tone" }
                dict set run tone $rest
            }
            ramp {
                expect_count $rest 3 $where
                foreach value $rest { require_number $value "$where ramp" }
                dict set run ramp $rest
            }
            record {
                expect_count $rest 1 $where
                dict set run record_ns [require_number [lindex $rest 0] "$where record start"]
            }
            latency {
                expect_count $rest 1 $where
                dict set run latency [require_integer [lindex $rest 0] "$where latency"]
            }
            sample {
                expect_count $rest 3 $where
                lassign $rest index vin code
                if {$index ne [llength [dict get $run samples]]} { measure_error "$where: sample $index out of order" }
                require_number $vin "$where input"
                require_integer $code "$where code"
                dict lappend run samples [list $vin $code]
            }
            WARNING: {
                dict lappend run warnings [join $rest]
            }
            Time: {
                # second line of a warning
            }
            END {
                expect_count $rest 0 $where
                set ended 1
            }
            default {
                measure_error "$where: unparsed line '$line'"
            }
        }
    }
    if {!$ended} { measure_error "$path has no END line" }
    foreach key {corner vrefp cal_time_ns} {
        if {![dict exists $run $key]} { measure_error "$path has no $key line" }
    }
    foreach kind {trimmed untrimmed} {
        if {[dict exists $run $kind] && [dict size [dict get $run $kind]] != 15} {
            measure_error "$path has [dict size [dict get $run $kind]] $kind comparators, not 15"
        }
    }
    return $run
}

proc expect_count {fields count where} {
    if {[llength $fields] != $count} { measure_error "$where: expected $count fields after the key" }
}

# The fifteen thresholds of one search, in comparator order; a comparator without an edge fails.
proc run_thresholds {run kind} {
    if {![dict exists $run $kind]} { measure_error "the run has no $kind thresholds" }
    set thresholds {}
    for {set k 1} {$k <= 15} {incr k} {
        set threshold [lindex [dict get $run $kind $k] 1]
        if {$threshold eq "none"} { measure_error "$kind comparator $k has no edge within the search span" }
        lappend thresholds $threshold
    }
    return $thresholds
}

# TRANSISTOR THRESHOLDS
# Lines 'trimmed K CODE THRESHOLD_V', one for each comparator; '#' starts a comment.
proc read_transistors {path} {
    if {[catch {open $path} channel]} { measure_error "cannot read the transistor file $path" }
    set lines [split [read $channel] \n]
    close $channel
    set result [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || [lindex $fields 0] ne "trimmed"} { measure_error "$path:$number: unparsed line '$line'" }
        lassign $fields - k code threshold
        require_integer $k "$path:$number comparator"
        if {$k < 1 || $k > 15} { measure_error "$path:$number: comparator $k" }
        require_integer $code "$path:$number code"
        require_number $threshold "$path:$number threshold"
        if {[dict exists $result $k]} { measure_error "$path:$number: comparator $k twice" }
        dict set result $k [list $code $threshold]
    }
    for {set k 1} {$k <= 15} {incr k} {
        if {![dict exists $result $k]} { measure_error "$path has no line for comparator $k" }
    }
    return $result
}

proc worst_magnitude {values} {
    if {![llength $values]} { measure_error "no values to take the worst of" }
    set worst 0.0
    foreach value $values {
        if {abs($value) > $worst} { set worst [expr {abs($value)}] }
    }
    return $worst
}

# LINEARITY FROM CODE EDGES
# edges: the 15 thresholds in volts, lsb in volts. DNL of inner code c (1 to 14) is its width
# less one LSB; INL at the top of code c is the sum of DNL up to c, so it is the edge's distance
# from the first edge less c LSB.
proc edge_linearity {edges lsb} {
    if {[llength $edges] != 15} { measure_error "[llength $edges] code edges, not 15" }
    foreach edge $edges { require_number $edge "code edge" }
    require_number $lsb "LSB"
    if {$lsb <= 0} { measure_error "LSB of $lsb" }
    set dnl {}
    set inl {}
    set sum 0.0
    for {set c 1} {$c <= 14} {incr c} {
        set width [expr {[lindex $edges $c] - [lindex $edges $c-1]}]
        set value [expr {$width / $lsb - 1.0}]
        set sum [expr {$sum + $value}]
        lappend dnl $value
        lappend inl $sum
    }
    return [dict create dnl $dnl inl $inl dnl_worst [worst_magnitude $dnl] inl_worst [worst_magnitude $inl]]
}

# LINEARITY FROM A RAMP HISTOGRAM
# codes: one per sample of a linear ramp from start_v to stop_v. A code of width one LSB gets
# samples * lsb / (stop - start) hits, so DNL and INL are in the same LSB as from edges.
proc histogram_linearity {codes start_v stop_v lsb {bits 4}} {
    set levels [expr {1 << $bits}]
    foreach value [list $start_v $stop_v $lsb] { require_number $value "ramp figure" }
    if {$stop_v <= $start_v || $lsb <= 0} { measure_error "ramp from $start_v to $stop_v with an LSB of $lsb" }
    if {![llength $codes]} { measure_error "no codes in the ramp" }
    set counts [lrepeat $levels 0]
    foreach code $codes {
        require_integer $code "code"
        if {$code < 0 || $code >= $levels} { measure_error "code $code outside 0 to [expr {$levels - 1}]" }
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    set ideal [expr {[llength $codes] * $lsb / ($stop_v - $start_v)}]
    set dnl {}
    set inl {}
    set sum 0.0
    set fewest [lindex $counts 1]
    for {set c 1} {$c < $levels - 1} {incr c} {
        set hits [lindex $counts $c]
        if {$hits < $fewest} { set fewest $hits }
        set value [expr {$hits / $ideal - 1.0}]
        set sum [expr {$sum + $value}]
        lappend dnl $value
        lappend inl $sum
    }
    return [dict create counts $counts dnl $dnl inl $inl dnl_worst [worst_magnitude $dnl] \
        inl_worst [worst_magnitude $inl] fewest $fewest ideal_hits $ideal]
}

# IDEAL QUANTIZER
proc ideal_codes {values vrefn vrefp {bits 4}} {
    set levels [expr {1 << $bits}]
    set lsb [expr {($vrefp - $vrefn) / double($levels)}]
    set codes {}
    foreach value $values {
        set code [expr {int(floor(($value - $vrefn) / $lsb))}]
        lappend codes [expr {max(0, min($levels - 1, $code))}]
    }
    return $codes
}

# SPECTRUM
# Iterative radix-2 FFT of a real record; returns interleaved {re im ...}.
proc fft {values} {
    set n [llength $values]
    if {$n < 2 || ($n & ($n - 1))} { measure_error "FFT length $n is not a power of 2" }
    set bits 0
    while {(1 << $bits) < $n} { incr bits }

    set data [lrepeat [expr {2 * $n}] 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            if {$i & (1 << $b)} { set reversed [expr {$reversed | (1 << ($bits - 1 - $b))}] }
        }
        lset data [expr {2 * $reversed}] [expr {double([require_number [lindex $values $i] "sample $i"])}]
    }

    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos($angle * $j)}]
            set wi [expr {sin($angle * $j)}]
            for {set start $j} {$start < $n} {incr start $size} {
                set a [expr {2 * $start}]
                set b [expr {2 * ($start + $half)}]
                set br [lindex $data $b]
                set bi [lindex $data $b+1]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $data $a]
                set ai [lindex $data $a+1]
                lset data $a [expr {$ar + $tr}]
                lset data $a+1 [expr {$ai + $ti}]
                lset data $b [expr {$ar - $tr}]
                lset data $b+1 [expr {$ai - $ti}]
            }
        }
    }
    return $data
}

# One-sided power of bins 0 to N/2 against a full-scale sine of amplitude full_scale (in the
# record's units), so that sine reads 0 dB.
proc power_spectrum {values full_scale} {
    set n [llength $values]
    set data [fft $values]
    set reference [expr {$full_scale * $full_scale / 2.0}]
    set powers {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set re [lindex $data [expr {2 * $k}]]
        set im [lindex $data [expr {2 * $k + 1}]]
        set scale [expr {($k == 0 || $k == $n / 2) ? 1.0 : 2.0}]
        lappend powers [expr {$scale * ($re * $re + $im * $im) / double($n) / $n / $reference}]
    }
    return $powers
}

# SINAD of a coherent record with the tone in bin cycles: the tone's bin against every other bin
# but DC. No window is needed, since the tone has a whole number of cycles in the record.
proc sinad_db {values cycles} {
    set n [llength $values]
    require_integer $cycles "tone bin"
    if {$cycles <= 0 || $cycles >= $n / 2} { measure_error "tone bin $cycles outside 1 to [expr {$n / 2 - 1}]" }
    set powers [power_spectrum $values 1.0]
    set signal [lindex $powers $cycles]
    set rest 0.0
    for {set k 1} {$k <= $n / 2} {incr k} {
        if {$k != $cycles} { set rest [expr {$rest + [lindex $powers $k]}] }
    }
    if {$rest <= 0 || $signal <= 0} { measure_error "no noise or no signal in the record" }
    return [expr {10.0 * log10($signal / $rest)}]
}

proc enob_bits {sinad} {
    return [expr {($sinad - 1.76) / 6.02}]
}
