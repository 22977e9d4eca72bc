#!/usr/bin/env tclsh
# usage: model_run.tcl PARAMS RUNDIR ?--transistors FILE? ?--record tone|ramp|spectrum? ?--samples N?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]

set draw_seed 7
set tone_fraction [expr {2007.0 / 4096.0}]
set fewest_hits 64

proc fail {message} {
    puts stderr "model_run: $message"
    exit 1
}

# ARGUMENTS
set usage "usage: model_run.tcl PARAMS RUNDIR ?--transistors FILE? ?--record tone|ramp|spectrum? ?--samples N?"
if {[llength $argv] < 2} { fail $usage }
lassign $argv params rundir
set transistors ""
set record ""
set samples ""
foreach {option value} [lrange $argv 2 end] {
    if {$value eq ""} { fail $usage }
    switch -- $option {
        --transistors { set transistors [file normalize $value] }
        --record {
            if {$value ni {tone ramp spectrum}} { fail $usage }
            set record $value
        }
        --samples {
            if {![string is integer -strict $value] || $value < 64} { fail "--samples needs a count of 64 or more" }
            set samples $value
        }
        default { fail $usage }
    }
}
if {$transistors ne "" && $record ne ""} { fail "--transistors belongs to the standard runs, not to --record" }
set params [file normalize $params]
if {![file readable $params]} { fail "cannot read the parameter file $params" }
if {$transistors ne "" && ![file readable $transistors]} { fail "cannot read the transistor file $transistors" }

# BUILD
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
file mkdir $rundir
set rundir [file normalize $rundir]
set sources [lmap name {model/humtri_adc.sv model/tb_model.sv rtl/humtri_cal.sv} { file join $root $name }]
set image [file join $rundir tb_model.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources >& [file join $rundir compile.log]}]} {
    set channel [open [file join $rundir compile.log]]
    puts stderr [read $channel]
    close $channel
    fail "iverilog could not build the testbench"
}

proc simulate {name args} {
    global rundir image params
    set log [file join $rundir $name.log]
    cd $rundir
    if {[catch {exec vvp -n $image +params=$params {*}$args >& $log}]} {
        set channel [open $log]
        set lines [split [read $channel] \n]
        close $channel
        set reasons [lsearch -all -inline -regexp $lines {FATAL|ERROR|rror}]
        if {![llength $reasons]} { set reasons [lrange $lines end-3 end] }
        fail "the $name run stopped: [join $reasons { / }]"
    }
    if {[catch {read_run_log $log} run]} { fail $run }
    foreach warning [dict get $run warnings] { puts stderr "model_run: warning from the model: $warning" }
    return $run
}

# FIGURES
set figures {}

proc figure {name value {format %.4f}} {
    if {![string is double -strict $value]} { fail "figure $name could not be computed: '$value'" }
    set line "$name = [format $format $value]"
    lappend ::figures $line
    puts $line
}

proc write_table {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows { puts $channel [join $row " "] }
    close $channel
}

proc lsb_of {run} {
    return [expr {([dict get $run vrefp] - [dict get $run vrefn]) / 16.0}]
}

proc require_lines {run keys} {
    foreach key $keys {
        if {![dict exists $run $key]} { fail "the run's log has no $key line" }
    }
}

proc tone_figures {run} {
    global rundir
    require_lines $run {tone latency record_ns}
    lassign [dict get $run tone] cycles length center amplitude
    set pairs [dict get $run samples]
    if {[llength $pairs] != $length} { fail "the tone record holds [llength $pairs] samples, not $length" }
    set inputs [lmap pair $pairs { lindex $pair 0 }]
    set codes [lmap pair $pairs { lindex $pair 1 }]
    set ideal [ideal_codes $inputs [dict get $run vrefn] [dict get $run vrefp]]

    if {[catch {
        set sinad [sinad_db $codes $cycles]
        set sinad_ideal [sinad_db $ideal $cycles]
        set powers [power_spectrum $codes 8.0]
    } message]} { fail $message }

    figure tone_frequency_mhz [expr {1000.0 * $cycles / $length}] %.3f
    figure tone_amplitude_mv [expr {1000.0 * $amplitude}] %.2f
    figure record_start_ns [dict get $run record_ns] %.1f
    figure code_latency_cycles [dict get $run latency] %d
    figure sinad_db $sinad %.2f
    figure enob_bits [enob_bits $sinad] %.3f
    figure enob_ideal_bits [enob_bits $sinad_ideal] %.3f

    set rows {}
    set index 0
    foreach power $powers {
        lappend rows [list [format %.4f [expr {1000.0 * $index / $length}]] [format %.2f [expr {10.0 * log10(max($power, 1e-30))}]]]
        incr index
    }
    write_table [file join $rundir spectrum.txt] "frequency_mhz power_dbfs, full scale a sine of 8 codes amplitude" $rows
    write_table [file join $rundir samples.txt] "input_v code ideal_code" \
        [lmap pair $pairs code $ideal { list {*}$pair $code }]
}

proc edge_figures {run kind suffix} {
    global rundir
    if {[catch {edge_linearity [run_thresholds $run $kind] [lsb_of $run]} linearity]} { fail $linearity }
    figure dnl${suffix}_lsb [dict get $linearity dnl_worst]
    figure inl${suffix}_lsb [dict get $linearity inl_worst]
    set rows [lmap dnl [dict get $linearity dnl] inl [dict get $linearity inl] code {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
        list $code [format %.4f $dnl] [format %.4f $inl]
    }]
    write_table [file join $rundir linearity_$kind.txt] "code dnl_lsb inl_lsb, from the $kind code edges" $rows
}

# Listing of codes and thresholds, written without '=' so no line reads as a figure.
proc list_comparators {label run {transistor_thresholds {}}} {
    for {set k 1} {$k <= 15} {incr k} {
        lassign [dict get $run trimmed $k] code threshold tap
        set line [format "%s comparator %2d  code %2d  threshold %s V" $label $k $code $threshold]
        if {$threshold ne "none"} { append line [format "  %+.3f mV from its tap" [expr {1000.0 * ($threshold - $tap)}]] }
        if {[dict exists $run untrimmed $k]} {
            append line "  at code 16 [lindex [dict get $run untrimmed $k] 1] V"
        }
        if {[dict exists $transistor_thresholds $k]} {
            lassign [dict get $transistor_thresholds $k] transistor_code transistor_threshold
            append line "  transistors code $transistor_code threshold $transistor_threshold V"
        }
        puts $line
    }
}

# RUNS
if {$record eq ""} {
    set transistor_thresholds {}
    if {$transistors ne "" && [catch {read_transistors $transistors} transistor_thresholds]} { fail $transistor_thresholds }
    set nominal [simulate nominal +run=nominal]
    # The transistors are silent in transient, so their search is compared with one on the model
    # with its noise off. The comparison with the model's noise on is printed beside it.
    set silent [simulate silent +run=nominal +no_noise]
    set drawn [simulate drawn +run=drawn +draw_seed=$draw_seed +samples=4096 +cycles=2007]
    set corner [dict get $nominal corner]

    list_comparators nominal $nominal $transistor_thresholds
    list_comparators silent $silent $transistor_thresholds
    list_comparators drawn $drawn

    figure cal_time_ns [dict get $nominal cal_time_ns] %.1f
    figure cal_fault [dict get $nominal cal_fault] %d
    if {$transistors ne ""} {
        foreach {run suffix} [list $silent "" $nominal _noisy] {
            if {[catch {run_thresholds $run trimmed} thresholds]} { fail $thresholds }
            set errors {}
            set differences {}
            for {set k 1} {$k <= 15} {incr k} {
                lassign [dict get $transistor_thresholds $k] transistor_code transistor_threshold
                lappend errors [expr {1000.0 * ([lindex $thresholds $k-1] - $transistor_threshold)}]
                lappend differences [expr {[lindex [dict get $run trimmed $k] 0] - $transistor_code}]
            }
            figure threshold_error${suffix}_mv [worst_magnitude $errors] %.3f
            figure code_difference${suffix} [worst_magnitude $differences] %.0f
        }
    }
    figure cal_fault_drawn [dict get $drawn cal_fault] %d
    edge_figures $drawn trimmed ""
    edge_figures $drawn untrimmed _untrimmed
    tone_figures $drawn
} elseif {$record eq "ramp"} {
    if {$samples eq ""} { set samples 65536 }
    set run [simulate ramp +run=ramp +draw_seed=$draw_seed +samples=$samples]
    set corner [dict get $run corner]
    require_lines $run {ramp latency record_ns}
    lassign [dict get $run ramp] start stop length
    set pairs [dict get $run samples]
    if {[llength $pairs] != $length} { fail "the ramp record holds [llength $pairs] samples, not $length" }
    set codes [lmap pair $pairs { lindex $pair 1 }]
    if {[catch {histogram_linearity $codes $start $stop [lsb_of $run]} linearity]} { fail $linearity }

    figure cal_time_ns [dict get $run cal_time_ns] %.1f
    figure cal_fault [dict get $run cal_fault] %d
    figure record_start_ns [dict get $run record_ns] %.1f
    figure code_latency_cycles [dict get $run latency] %d
    figure ramp_samples $length %d
    figure fewest_hits [dict get $linearity fewest] %d
    figure dnl_histogram_lsb [dict get $linearity dnl_worst]
    figure inl_histogram_lsb [dict get $linearity inl_worst]
    if {[dict get $linearity fewest] < $fewest_hits} {
        fail "an inner code got [dict get $linearity fewest] hits, fewer than $fewest_hits"
    }

    set rows [lmap dnl [dict get $linearity dnl] inl [dict get $linearity inl] code {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
        list $code [format %.4f $dnl] [format %.4f $inl]
    }]
    write_table [file join $rundir linearity.txt] "code dnl_lsb inl_lsb, from the ramp histogram" $rows
    set ideal [ideal_codes [lmap pair $pairs { lindex $pair 0 }] [dict get $run vrefn] [dict get $run vrefp]]
    write_table [file join $rundir samples.txt] "input_v code ideal_code" [lmap pair $pairs code $ideal { list {*}$pair $code }]
} else {
    if {$samples eq ""} { set samples [expr {$record eq "tone" ? 4096 : 16384}] }
    if {$samples & ($samples - 1)} { fail "--samples must be a power of 2 for the spectrum" }
    # the odd bin nearest 490 MHz, so the tone visits every phase of the record
    set cycles [expr {2 * int(floor($samples * $tone_fraction / 2.0)) + 1}]
    set run [simulate $record +run=$record +draw_seed=$draw_seed +samples=$samples +cycles=$cycles]
    set corner [dict get $run corner]
    figure cal_time_ns [dict get $run cal_time_ns] %.1f
    figure cal_fault [dict get $run cal_fault] %d
    tone_figures $run
}

# RESULTS
set channel [open [file join $rundir results.txt] w]
puts $channel "corner $corner"
puts $channel [join $figures \n]
close $channel
