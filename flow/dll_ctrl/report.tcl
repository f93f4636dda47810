# LOAD
read_db $::env(REPORT_ODB)
read_liberty $::env(REPORT_LIBERTY)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(REPORT_RC_RULES)
write_spef $::env(REPORT_SPEF)
read_spef $::env(REPORT_SPEF)

# CHECKS
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_clock_latency -clock clk_ctl -digits 4

# CODE OUTPUTS
set codes [get_ports {coarse[*] fine_a[*] fine_b[*] line_on}]
report_checks -path_delay max -to $codes -format end -group_path_count 100 -endpoint_path_count 1 -digits 4
report_checks -path_delay min -to $codes -format end -group_path_count 100 -endpoint_path_count 1 -digits 4

# WORST PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 4
