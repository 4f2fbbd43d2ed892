# The corner's Liberty is loaded alone, because with both corners in one session OpenSTA takes
# a generated clock's source latency over both of them.
set corner $::env(LEVEE_CORNER)
set results $::env(LEVEE_RESULTS)
set report $::env(LEVEE_REPORT)

read_liberty $::env(LEVEE_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# parasitics come before the constraints, since port delays count from the mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(LEVEE_SDC)
set_propagated_clock [all_clocks]

set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $::env(LEVEE_LIBERTY)"
close $out

# slack
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# paths
report_checks -path_delay max -format end -group_path_count 20 >> $report
report_checks -path_delay min -format end -group_path_count 20 >> $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
report_clock_skew -digits 4 >> $report
check_setup -verbose >> $report
