# timing repair once the tree is built

# SDC_FILE is erased before this stage, so config.mk passes the path as PIXEL_SDC.
set ::clock_tree_built 1
source $::env(PIXEL_SDC)

# The SDC sets the port loads again, and they are only timed right once the parasitics
# are estimated afresh.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
