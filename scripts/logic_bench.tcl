#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set seed 3
set params [file join $root tests cases logic params.txt]

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 2
}

# LOG
# A result line that does not parse, a simulator message, a watchdog or a
# missing END line is an error, never a count.
proc read_bench_log {path} {
    if {[catch {open $path} channel]} { error "cannot read $path" }
    set text [read $channel]
    close $channel

    set checks 0
    set failures 0
    set unknown ""
    set results {}
    set ended 0
    foreach line [split $text \n] {
        if {$ended && [regexp {^(PASS|FAIL|RESET|END)\M} $line]} { error "result after the END line: $line" }
        if {[regexp {^(PASS|FAIL) \S+} $line -> verdict]} {
            # Result lines are echoed, and only the figures may hold ' = '.
            if {[string first " = " $line] >= 0} { error "result line holds ' = ': $line" }
            incr checks
            if {$verdict eq "FAIL"} { incr failures }
            lappend results $line
        } elseif {[regexp {^RESET unknown_outputs (\d+) samples (\d+)$} $line -> count samples]} {
            if {$unknown ne ""} { error "second RESET line: $line" }
            if {$samples == 0} { error "the reset test sampled no outputs" }
            set unknown $count
        } elseif {[regexp {^END logic_bench checks (\d+) failures (\d+)$} $line -> end_checks end_failures]} {
            set ended 1
        } elseif {[regexp {^WATCHDOG} $line]} {
            error "the bench's watchdog stopped it: $line"
        } elseif {[regexp {^(PASS|FAIL|RESET|END)\M} $line]} {
            error "unparsed line: $line"
        } elseif {[regexp -nocase {\m(error|fatal|sorry|segmentation)\M} $line]} {
            error "simulator message: $line"
        }
    }

    if {!$ended} { error "no END line in $path" }
    if {$unknown eq ""} { error "no RESET line in $path" }
    if {$checks == 0} { error "no checks ran" }
    if {$end_checks != $checks || $end_failures != $failures} {
        error "the END line counts $end_checks checks and $end_failures failures, the log $checks and $failures"
    }
    return [dict create checks $checks failures $failures unknown $unknown results $results]
}

proc tail_of {path} {
    if {[catch {open $path} channel]} { return "" }
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-19 end] \n]
}

# RUN
proc run_bench {} {
    global root seed params env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} { fail "SIGNOFF_DIR is not set" }
    set dir [file normalize $env(SIGNOFF_DIR)]
    file mkdir $dir
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
    }

    set sources [list [file join $root rtl humtri_cal.sv] [file join $root model humtri_adc.sv]]
    lappend sources {*}[lsort [glob -nocomplain -directory [file join $root benches logic] *.sv]]
    foreach file [concat $sources [list $params]] {
        if {![file readable $file]} { fail "cannot read $file" }
    }

    set image [file join $dir logic_bench.vvp]
    set compile_log [file join $dir logic_bench_compile.log]
    if {[catch {exec iverilog -g2012 -s logic_bench -o $image {*}$sources >& $compile_log}]} {
        puts stderr [tail_of $compile_log]
        fail "iverilog failed, see $compile_log"
    }

    set log [file join $dir logic_bench.log]
    if {[catch {exec vvp -n $image +params=$params +seed=$seed >& $log}]} {
        puts stderr [tail_of $log]
        lassign $::errorCode kind - detail
        fail "vvp stopped ([string tolower $kind] $detail), see $log"
    }

    if {[catch {read_bench_log $log} result]} { fail $result }
    foreach line [dict get $result results] { puts $line }
    puts "failures = [dict get $result failures]"
    puts "reset_unknown_outputs = [dict get $result unknown]"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    run_bench
}
