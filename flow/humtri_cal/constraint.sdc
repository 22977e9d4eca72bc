source /opt/signoff/sdc.tcl

# CLOCKS
# clk is the macro's clkout on the chip.
create_clock -name clk -period 1.0 [get_ports clk]
create_clock -name clk_cal -period 10.0 [get_ports clk_cal]

# Every crossing goes through the logic's own two-flop synchronisers.
set_clock_groups -name crossings -asynchronous -group {clk} -group {clk_cal}

# DERATES
foreach {side factor} {early 0.95 late 1.05} {
  set_timing_derate -$side -cell_delay $factor
  set_timing_derate -$side -net_delay $factor
}

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# COMPARATOR DECISIONS
# Chain bench (extracted slices at taps 1, 8 and 15, 1 mV decisions some after 30 mV of the other
# sign), run on 2026-12-25: dout is valid at the latest 350.5 ps after clkout's rising edge at slow
# and 111.9 ps at fast, and changes at the earliest 185.0 ps after it at slow and 65.7 ps at fast.
# The worst of both corners binds at each, with the maximum kept at the earlier 0.376 ns. clkout is
# this block's clk port, so the delays count from the port and not from the tree's mean arrival.
set_input_delay -clock clk -max 0.376 [get_ports {dout[*]}]
set_input_delay -clock clk -min 0.065 [get_ports {dout[*]}]

# RESET
# rst_n is asserted asynchronously and released through a two-flop synchroniser in each domain, so
# it has no clock. A bound of one clk period keeps its net short.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# MACRO CONTROLS
# cal and trim steer the comparators' muxes and trim DACs, and change only between decisions. The
# engine waits 3 clk_cal cycles after each change, so half a cycle of output delay leaves the macro's
# buffers and DACs the rest of that wait.
set cal_budget [at_mean_arrival clk_cal]
set_output_delay {*}$cal_budget -max 5.0 [get_ports {cal trim[*]}]
set_output_delay {*}$cal_budget -min 0.0 [get_ports {cal trim[*]}]

# CHIP OUTPUTS
# 20% of each period outside: 2 ns for cal_done and cal_fault against clk_cal, 0.2 ns for code and
# therm against clk. Every register of the clk domain takes the falling edge, so both leave on it and
# are read on the next one. No register sees clk upright, which at_mean_arrival needs for a reference
# pin, so these count from the port's edge moved by the tree's mean arrival, where the reader's clock
# is. With both corners loaded (the flow's own repair) the earlier arrival of the two is taken.
set_output_delay {*}$cal_budget -max 2.0 [get_ports {cal_done cal_fault}]
set_output_delay {*}$cal_budget -min 0.0 [get_ports {cal_done cal_fault}]

proc clk_tree_arrival {} {
  if {![info exists ::clock_tree_built] || !$::clock_tree_built} { return 0.0 }
  if {![catch {mean_clock_arrival clk} arrival]} { return $arrival }
  return [expr {min([mean_clock_arrival clk slow], [mean_clock_arrival clk fast])}]
}
set tree [clk_tree_arrival]
set_output_delay -clock clk -clock_fall -max [expr {0.2 - $tree}] [get_ports {code[*] therm[*]}]
set_output_delay -clock clk -clock_fall -min [expr {0.0 - $tree}] [get_ports {code[*] therm[*]}]
