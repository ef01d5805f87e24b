# The SDC is read again with the tree in place, so that the port budgets move to the registers'
# mean clock arrival before timing is repaired. The flow has unset SDC_FILE by now.
set ::clock_tree_built 1
source $::env(PA_CTRL_SDC)
repair_timing_helper
detailed_placement
