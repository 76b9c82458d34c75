# DAWRA port corner timing

# Load the routed block at one corner
# Both corners read the flow's own extraction (6_final.spef), which uses the
# platform's one set of RC rules, so neither corner has its own RC.
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
check_setup -verbose

# Count the flip-flops by active edge
puts "registers [llength [all_registers -edge_triggered]]"
puts "rising [llength [all_registers -edge_triggered -rise_clock clk]]"
puts "falling [llength [all_registers -edge_triggered -fall_clock clk]]"

# Report the worst slacks, recovery and removal included
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min_max -group_path_count 1 -digits 3
