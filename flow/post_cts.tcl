# ---------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ---------------------------------------------------------------------------

if {![info exists ::env(TOLRAIL_SDC)]} {
    error "post_cts.tcl: TOLRAIL_SDC is not set"
}

# The SDC reads the tree's latency for its port delays
set ::clock_tree_built 1
source $::env(TOLRAIL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
