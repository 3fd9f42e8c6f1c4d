# one Liberty corner per session, on the routed netlist and its parasitics
read_liberty $::env(CORNER_LIB)
read_verilog $::env(FINAL_NETLIST)
link_design cutoff_counter
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
source $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

# the SDC sets port loads, which are timed wrongly until the parasitics are read again
read_spef $::env(FINAL_SPEF)

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -digits 4
report_checks -path_delay min -group_path_count 5 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
