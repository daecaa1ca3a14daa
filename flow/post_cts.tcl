# After the clock tree (POST_CTS_TCL of flow/config.mk): read the SDC again so that the port
# budgets count from the built tree, then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(JERRAIL_SDC)
repair_timing_helper
detailed_placement
