read_liberty $::env(HUMTRI_LIBERTY)
read_db $::env(HUMTRI_ODB)
read_spef $::env(HUMTRI_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(HUMTRI_SDC)
set_propagated_clock [all_clocks]

# The sign-off derate, whatever the SDC holds.
foreach {side factor} {early 0.95 late 1.05} {
  set_timing_derate -$side -cell_delay $factor
  set_timing_derate -$side -net_delay $factor
}
set sta_recovery_removal_checks_enabled 1

# A load set after the first read of the parasitics is timed wrongly until they are read again.
read_spef $::env(HUMTRI_SPEF)

# REPORTS
puts "corner $::env(HUMTRI_CORNER)"
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
foreach side {max min} {
  set path [lindex [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack] 0]
  set ends {}
  foreach point [list [get_property $path startpoint] [get_property $path endpoint]] {
    lappend ends [get_full_name $point]
  }
  puts "worst $side path [join $ends { to }]"
}
report_tns -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3
