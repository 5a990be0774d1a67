# Routed timing at one cell corner

# Load the routed block with one corner's cells
read_liberty $::env(CORNER_LIB)
read_db $::env(CORNER_ODB)

# Extract with the corner's own RC rules, then read the constraints
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
set ::clock_tree_built 1
source $::env(CORNER_SDC)

# Report the worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4

# Check that every path is constrained
puts "corner_sta: check_setup begin"
check_setup -verbose
puts "corner_sta: check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
