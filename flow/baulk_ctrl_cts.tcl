#-------------------------------------------------------------------------------
# baulk_ctrl_cts.tcl  timing repair after the clock tree
#-------------------------------------------------------------------------------
# The flow clears SDC_FILE before this step, so the SDC comes in as BAULK_SDC.
set ::clock_tree_built 1
source $::env(BAULK_SDC)

# Each macro pin needs about 1 ns of delay cells to hold past the falling
# edge, more buffers than the default share of the design allows.
estimate_parasitics -placement
repair_timing_helper -max_buffer_percent 100
detailed_placement
check_placement -verbose
