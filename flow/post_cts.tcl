# timing repair once the tree is built (the padding from PRE_CTS_TCL still holds)

set ::clock_tree_built 1
source $::env(TSENSE_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
