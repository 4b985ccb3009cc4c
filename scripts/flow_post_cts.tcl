# POST_CTS_TCL of the SAR logic's OpenROAD flow (scripts/flow.sh). The flow's
# own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING = 1), so the
# constraints are read again with the clock propagated through the built tree
# and the timing repaired here. SDC_FILE is unset by this stage, so the SDC
# comes in as SAR_LOGIC_SDC.
set ::clock_tree_built 1

# Root buffer removal
# The tree's root buf_8 only repeats the macro's own clock buffer (sg13g2_buf_4 on
# CLKB), which also drives sar_delay. Its leaves are connected to the clock port
# here, so that the DAC controls lose the root's delay while CLKC keeps all of CLKB's.
# The eight leaf inputs stay within the Liberty's fanout limit of 8, and the deck
# and the delay bench carry their load on CLKB.
set block [ord::get_db_block]
set clock_net [[$block findBTerm clk] getNet]
set roots [$clock_net getITerms]
if {[llength $roots] != 1} { error "the clock port drives [llength $roots] pins, where the tree has one root" }
set root [[lindex $roots 0] getInst]
set root_output [[$root findITerm X] getNet]
foreach pin [$root_output getITerms] {
    if {[$pin getInst] ne $root} {
        $pin disconnect
        $pin connect $clock_net
    }
}
odb::dbInst_destroy $root
odb::dbNet_destroy $root_output

# Repair with the propagated clock
source $::env(SAR_LOGIC_SDC)
# A load set after the parasitics is timed wrongly until they are estimated again
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
