# Routed trim logic at one corner

# read the corner's cells and the layout
foreach library $::env(STA_LIBERTY) {
  read_liberty $library
}
set_cmd_units -time ns
read_db $::env(STA_ODB)

# extract the routed wiring
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

# read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# report the worst paths and slack
puts "setup_check [expr {[check_setup -verbose] ? {clean} : {failed}}]"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
