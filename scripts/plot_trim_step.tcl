#!/usr/bin/env tclsh
# The trim step from code 16 to 15 against the tap, one line a corner, from the model bench's parameter files.
#
# usage: plot_trim_step.tcl PNG TITLE PARAMETERS...

proc fail {message} {
    puts stderr "plot_trim_step: $message"
    exit 2
}

# Returns {corner {step1 ... step15}} in mV from one parameter file, or fails on a missing or odd line.
proc read_steps {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    if {![regexp -line {^corner (\S+)$} $text -> corner]} { fail "$path names no corner" }
    set steps {}
    for {set k 1} {$k <= 15} {incr k} {
        set lines [regexp -all -inline -line "^shift ${k}( .*)\$" $text]
        if {[llength $lines] != 2} { fail "$path has [expr {[llength $lines] / 2}] shift lines for comparator $k" }
        set values [regexp -all -inline {\S+} [lindex $lines 1]]
        if {[llength $values] != 32} { fail "$path: comparator $k has [llength $values] shifts, not 32" }
        foreach value $values { if {![string is double -strict $value]} { fail "$path: '$value' is not a number" } }
        lappend steps [expr {[lindex $values 15] - [lindex $values 16]}]
    }
    return [list $corner $steps]
}

proc main {png title args} {
    if {![llength $args]} { fail "no parameter file given" }
    set plots {}
    set index 0
    foreach path $args {
        lassign [read_steps $path] corner steps
        set data [file rootname $png].$index.txt
        set channel [open $data w]
        set k 1
        foreach step $steps { puts $channel "$k $step"; incr k }
        close $channel
        lappend plots "'$data' using 1:2 with linespoints pt 7 title '$corner'"
        lappend files $data
        puts "$corner: [format %.3f [tcl::mathfunc::min {*}$steps]] to [format %.3f [tcl::mathfunc::max {*}$steps]] mV"
        incr index
    }
    set script "set terminal pngcairo size 640,400 font 'sans,10'
set output '$png'
set title '$title'
set xlabel 'tap'
set ylabel 'step, code 16 to 15 (mV)'
set xrange \[0.5:15.5\]
set yrange \[1.2:1.8\]
set xtics 1,1,15
set grid
set arrow from 0.5,1.3 to 15.5,1.3 nohead dt 2 lc rgb '#aa0000'
set arrow from 0.5,1.7 to 15.5,1.7 nohead dt 2 lc rgb '#aa0000'
plot [join $plots {, }]
"
    if {[catch {exec gnuplot << $script} message]} { fail "gnuplot: $message" }
    foreach data $files { file delete $data }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} { fail "usage: plot_trim_step.tcl PNG TITLE PARAMETERS..." }
    main {*}$argv
}
