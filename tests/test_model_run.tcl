#!/usr/bin/env tclsh
package require tcltest
namespace import ::tcltest::*
configure -tmpdir [exec mktemp -d]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]
set dev_params [file join $cases dev.par]
set work [configure -tmpdir]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of the development parameters with some lines replaced, dropped or added.
proc params_with {name {replace {}} {drop {}} {add {}}} {
    set lines {}
    foreach line [split [string trimright [read_text $::dev_params]] \n] {
        set key [join [lrange [regexp -all -inline {\S+} $line] 0 1]]
        if {$key in $drop} { continue }
        if {[dict exists $replace $key]} { set line [dict get $replace $key] }
        lappend lines $line
    }
    return [makeFile [join [concat $lines $add] \n] $name]
}

# MODEL TIMING
set timing_image [file join $work timing.vvp]
exec iverilog -g2012 -o $timing_image [file join $root model humtri_adc.sv] [file join $cases tb_timing.sv]

proc run_timing {params args} {
    exec vvp -n $::timing_image +params=$params {*}$args
}

proc timing_figures {} {
    set figures {}
    foreach {- name values} [regexp -all -inline -line {^(\w+) (.*)$} [run_timing $::dev_params +no_noise]] {
        dict set figures $name $values
    }
    return $figures
}
set timing [timing_figures]

test timing-1 {clkout and the slices' clock are clk delayed by the file's clock line} -body {
    list [dict get $timing clkout_delay] [dict get $timing slice_delay]
} -result {430.000 410.000}

test timing-2 {a margin beyond the overdrive reaches dout PS after the slices' rising edge} -body {
    dict get $timing large_margin
} -result 360.000

test timing-3 {a 5 mV margin adds TAU_PS ln(50/5)} -body {
    dict get $timing small_margin
} -result [format %.3f [expr {360.0 + 28.0 * log(10.0)}]]

test timing-4 {the pole at 5 GHz rises to 1 - exp(-2 pi bw t) of a step} -body {
    lassign [dict get $timing pole_sample] elapsed_ps fraction
    format %.5f [expr {$fraction - (1.0 - exp(-2.0 * acos(-1.0) * 5.0e-3 * $elapsed_ps))}]
} -result 0.00000

test timing-5 {a stopped clk freezes dout, which powers up known and uneven} -body {
    list [dict get $timing stopped_changes] [dict get $timing powerup]
} -result {0 100110110010110}

# PARAMETER FILE
test params-1 {a missing parameter file stops the model} -body {
    run_timing [file join $cases no_such.par]
} -returnCodes error -match glob -result {*cannot open the parameter file*}

test params-2 {a missing key stops the model} -body {
    run_timing [params_with missing.par {} {{noise 7}}]
} -returnCodes error -match glob -result {*'noise 7' is missing*}

test params-3 {a duplicate stops the model} -body {
    run_timing [params_with duplicate.par {} {} {{offset 3 0.5}}]
} -returnCodes error -match glob -result {*'offset 3' given twice*}

test params-4 {an unknown key stops the model} -body {
    run_timing [params_with unknown.par {} {} {{gain 3 4.0}}]
} -returnCodes error -match glob -result {*unknown key 'gain'*}

test params-5 {a garbled number stops the model} -body {
    run_timing [params_with garbled.par {{delay 5} {delay 5 360 28x 50}}]
} -returnCodes error -match glob -result {*'delay' needs a number, found '28x'*}

test params-6 {an extra field stops the model} -body {
    run_timing [params_with extra.par {{tap 2} {tap 2 0.13 0.2}}]
} -returnCodes error -match glob -result {*'tap' has too many fields*}

test params-7 {a short shift line stops the model} -body {
    run_timing [params_with short.par {{shift 4} {shift 4 1 2 3}}]
} -returnCodes error -match glob -result {*'shift' needs a number, found ''*}

test params-8 {a comparator 16 stops the model} -body {
    run_timing [params_with sixteen.par {} {} {{bandwidth 16 5.0}}]
} -returnCodes error -match glob -result {*comparator from 1 to 15, found '16'*}

test params-9 {a shift that rises with the code stops the model} -body {
    set shift "shift 6"
    for {set code 0} {$code < 32} {incr code} { lappend shift [expr {1.5 * ($code - 16)}] }
    run_timing [params_with rising.par [list {shift 6} [join $shift]]]
} -returnCodes error -match glob -result {*shift 6 does not fall*}

# MODEL RUN
# The transistor thresholds are the model's nominal ones moved by known amounts, so the
# run must find 1.3 mV and a code difference of 2.
set run_dir [file join $work run]
file mkdir $run_dir
exec iverilog -g2012 -o [file join $run_dir nominal.vvp] [file join $root model humtri_adc.sv] \
    [file join $root model tb_model.sv] [file join $root rtl humtri_cal.sv]
set nominal [exec vvp -n [file join $run_dir nominal.vvp] +params=$dev_params +run=nominal +no_noise]
set moves {4 0.0008 11 -0.0013}
set code_moves {3 1 12 -2}
set transistor_lines {}
foreach {- k code threshold} [regexp -all -inline -line {^trimmed (\d+) (\d+) (\S+) .*$} $nominal] {
    if {[dict exists $moves $k]} { set threshold [format %.7f [expr {$threshold + [dict get $moves $k]}]] }
    if {[dict exists $code_moves $k]} { incr code [dict get $code_moves $k] }
    lappend transistor_lines "trimmed $k $code $threshold"
}
set transistor_file [makeFile [join $transistor_lines \n] transistors.txt]
set status [catch {exec tclsh [file join $root scripts model_run.tcl] $dev_params $run_dir --transistors $transistor_file} output]
set figures {}
foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] { dict set figures $name $value }

test run-1 {the model run ends cleanly with every figure} -body {
    list $status [lsort [dict keys $figures]]
} -result {0 {cal_fault cal_fault_drawn cal_time_ns code_difference code_difference_noisy code_latency_cycles dnl_lsb dnl_untrimmed_lsb enob_bits enob_ideal_bits inl_lsb inl_untrimmed_lsb record_start_ns sinad_db threshold_error_mv threshold_error_noisy_mv tone_amplitude_mv tone_frequency_mhz}}

test run-2 {threshold error and code difference of the silent run against the moved transistor figures} -body {
    list [dict get $figures threshold_error_mv] [dict get $figures code_difference]
} -result {1.300 2}

test run-3 {calibration within 64 to 80 clk_cal cycles, the ideal quantizer near 4 bits, trim improves DNL} -body {
    set f $figures
    list [expr {[dict get $f cal_time_ns] > 640 && [dict get $f cal_time_ns] < 800}] [dict get $f cal_fault] \
        [expr {abs([dict get $f enob_ideal_bits] - 4.0) < 0.05}] [expr {[dict get $f enob_bits] > 3.5}] \
        [expr {[dict get $f dnl_lsb] < [dict get $f dnl_untrimmed_lsb]}]
} -result {1 0 1 1 1}

test run-4 {only figure lines carry an equals sign} -body {
    set others {}
    foreach line [split $output \n] {
        if {[string match {*=*} $line] && ![regexp {^\w+ = \S+$} $line]} { lappend others $line }
    }
    list [llength $others] [regexp -all -line {^(nominal|drawn) comparator} $output]
} -result {0 30}

test run-5 {the results file starts with the corner line} -body {
    lindex [split [read_text [file join $run_dir results.txt]] \n] 0
} -result {corner dev}

test run-6 {a broken parameter file fails the run} -body {
    exec tclsh [file join $root scripts model_run.tcl] [params_with broken.par {} {{tap 9}}] [file join $work broken]
} -returnCodes error -match glob -result {*'tap 9' is missing*}

test run-7 {a transistor file without comparator 9 fails the run} -body {
    exec tclsh [file join $root scripts model_run.tcl] $dev_params [file join $work short] \
        --transistors [file join $cases transistors_missing.txt]
} -returnCodes error -match glob -result {*no line for comparator 9*}

test run-8 {a missing parameter file fails the run} -body {
    exec tclsh [file join $root scripts model_run.tcl] [file join $cases no_such.par] [file join $work missing]
} -returnCodes error -match glob -result {*cannot read the parameter file*}

file delete -force $run_dir [file join $work broken] [file join $work short]
cleanupTests
