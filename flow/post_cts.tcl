# Port delays count from the built tree, so the SDC is read again before the
# timing repair that the flow skipped after clock tree synthesis.
set ::clock_tree_built 1
read_sdc $::env(AGOLF_SDC)
repair_timing_helper
detailed_placement
