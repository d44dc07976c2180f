set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_verilog $results/6_final.v
link_design gt_cal
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS AS READ
set_cmd_units -time ns -capacitance pf
check_setup -verbose
report_tns -digits 4
report_check_types -violators -max_slew -max_capacitance -max_fanout

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4

# FIGURES
puts "corner = $::env(FLOW_CORNER)"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
