# one corner a session, because a generated clock's latency mixes corners when both are loaded
set corner $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set report $::env(TIMING_REPORT)

read_liberty $::env(TIMING_LIB)
read_db $results/6_final.odb
read_sdc $::env(TIMING_SDC)
set_cmd_units -time ns

# parasitics from the routed layout, maximum RC at slow and slow_cold and minimum RC at fast
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $results/6_final_$corner.spef
read_spef $results/6_final_$corner.spef
set_propagated_clock [all_clocks]

set handle [open $report w]
puts $handle "corner $corner"
puts $handle "liberty [file tail $::env(TIMING_LIB)]"
puts $handle "rules [file tail $::env(TIMING_RULES)]"
puts $handle "time unit ns"
close $handle

# the counts need the timing graph that the first report builds
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
set handle [open $report a]
puts $handle "setup violation count [sta::endpoint_violation_count max]"
puts $handle "hold violation count [sta::endpoint_violation_count min]"
close $handle

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} >> $report
check_setup -verbose >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
