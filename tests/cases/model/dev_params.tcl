#!/usr/bin/env tclsh
# usage: tclsh tests/cases/model/dev_params.tcl >tests/cases/model/dev.par

# The values are chosen near the architecture's budgets, not taken from a simulation: taps drawn in by
# up to 2 mV at the ends, systematic offsets under 3 mV, steps of 1.42 to 1.57 mV with a slight bow.
set offsets {1.2 -0.8 2.1 -1.9 0.4 2.7 -2.3 0.9 -0.2 1.6 -2.8 0.7 -1.1 2.4 -0.6}
set steps {1.45 1.52 1.48 1.57 1.43 1.50 1.55 1.42 1.49 1.53 1.46 1.56 1.44 1.51 1.47}
set noises {0.42 0.45 0.44 0.47 0.43 0.46 0.45 0.44 0.48 0.45 0.43 0.46 0.44 0.47 0.45}
set bandwidths {5.4 5.3 5.3 5.2 5.2 5.1 5.1 5.0 5.0 4.9 4.9 4.8 4.8 4.7 4.7}

puts "# Development parameters of the humtri_adc model, written by tests/cases/model/dev_params.tcl."
puts "# Chosen values, not a transistor run."
puts "corner dev"
puts "vrefp 1.05"
puts "vrefn 0.75"
puts "clock 410 430"
puts "spread 4.6"
for {set k 1} {$k <= 15} {incr k} {
    set index [expr {$k - 1}]
    set pull_mv [expr {2.0 * (8 - $k) / 7.0}]
    puts [format "tap %d %.6f" $k [expr {($k * 18.75 + $pull_mv) / 300.0}]]
    puts [format "offset %d %.3f" $k [lindex $offsets $index]]
    set step [lindex $steps $index]
    set shift {}
    for {set code 0} {$code < 32} {incr code} {
        set x [expr {$code - 16}]
        lappend shift [expr {$x == 0 ? 0 : [format %.4f [expr {-$step * $x * (1.0 + 0.004 * $x)}]]}]
    }
    puts "shift $k $shift"
    puts [format "noise %d %.3f" $k [lindex $noises $index]]
    puts [format "delay %d %.1f %.1f %.1f" $k [expr {360.0 + 2.0 * abs($k - 8)}] 28.0 50.0]
    puts [format "bandwidth %d %.2f" $k [lindex $bandwidths $index]]
}
