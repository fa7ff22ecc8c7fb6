set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

# the platform sizes only within a footprint, which leaves the integrator carries short at
# ss_n40C_1v60, and detailed placement below legalizes any wider cell
set ::env(MATCH_CELL_FOOTPRINT) 0
repair_timing_helper
detailed_placement
