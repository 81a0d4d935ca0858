read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design correction
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# REPORTS
set report $::env(REPORT)
check_setup -verbose > $report.check
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report.max
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report.min
report_parasitic_annotation -report_unannotated > $report.parasitics

# SLACK
set out [open $report w]
puts $out "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $out "hold_slack_ns = [format %.4f [worst_slack -min]]"
close $out
