#!/usr/bin/env tclsh
# Histogram of the selfcal bench's offsets before and after trim, one value a draw.
#
# usage: plot_offsets.tcl SELFCAL_DIR PNG TITLE
#   SELFCAL_DIR  a selfcal spec folder of signoff, holding one folder a sample with its command.log

proc fail {message} {
    puts stderr "plot_offsets: $message"
    exit 2
}

# Returns {before after} lists in mV, one value a sample folder, or fails on a missing or odd log.
proc read_offsets {folder} {
    set samples [lsort -dictionary [glob -nocomplain -directory $folder -type d *sample_*]]
    if {![llength $samples]} { fail "no sample folders under $folder" }
    set before {}
    set after {}
    foreach sample $samples {
        set log [file join $sample command.log]
        if {[catch {open $log} channel]} { fail "cannot read $log" }
        set text [read $channel]
        close $channel
        foreach {name list} {threshold_code16_mv before threshold_trimmed_mv after} {
            if {[regexp -all -line "^$name = " $text] != 1 ||
                ![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
                fail "$log has no single number for $name"
            }
            lappend $list $value
        }
    }
    return [list $before $after]
}

# Counts of values in 2 mV bins from -32 to 32 mV; a value outside fails, so none is dropped.
proc histogram {values} {
    set counts [lrepeat 32 0]
    foreach value $values {
        set bin [expr {int(floor(($value + 32.0) / 2.0))}]
        if {$bin < 0 || $bin > 31} { fail "an offset of $value mV lies outside the plot's +-32 mV" }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

proc main {folder png title} {
    lassign [read_offsets $folder] before after
    set data [file rootname $png].txt
    set channel [open $data w]
    foreach a [histogram $before] b [histogram $after] bin [lsearch -all [lrepeat 32 x] x] {
        puts $channel "[expr {-31.0 + 2 * $bin}] $a $b"
    }
    close $channel
    set script "set terminal pngcairo size 640,400 font 'sans,10'
set output '$png'
set title '$title'
set xlabel 'offset from the tap (mV)'
set ylabel 'draws'
set style fill solid 0.6 border -1
set boxwidth 0.9
set xrange \[-32:32\]
set grid ytics
plot '$data' using (\$1-0.5):2 with boxes lc rgb '#999999' title 'before trim (code 16)', \\
     '' using (\$1+0.5):3 with boxes lc rgb '#1f5fa8' title 'after trim'
"
    if {[catch {exec gnuplot << $script} message]} { fail "gnuplot: $message" }
    file delete $data
    puts "[llength $before] draws: before trim [format %.2f [tcl::mathfunc::min {*}$before]] to [format %.2f [tcl::mathfunc::max {*}$before]] mV, after trim [format %.2f [tcl::mathfunc::min {*}$after]] to [format %.2f [tcl::mathfunc::max {*}$after]] mV"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} { fail "usage: plot_offsets.tcl SELFCAL_DIR PNG TITLE" }
    main {*}$argv
}
