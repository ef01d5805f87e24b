# One corner's Liberty alone in the session, so that each worst slack belongs to that corner.
set corner $::env(TIMING_CORNER)
read_db $::env(RESULTS_DIR)/6_final.odb
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(PA_CTRL_SDC)

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
