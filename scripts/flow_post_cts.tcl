# POST_CTS_TCL of the SAR logic's OpenROAD flow (scripts/flow.sh). The flow's
# own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING = 1), so the
# constraints are read again with the clock propagated through the built tree
# and the timing repaired here. SDC_FILE is unset by this stage, so the SDC
# comes in as SAR_LOGIC_SDC.
set ::clock_tree_built 1
source $::env(SAR_LOGIC_SDC)
# A load set after the parasitics is timed wrongly until they are estimated again
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
