# Port delays count from the mean clock arrival, which exists only once the tree is built, so
# the constraints are read again before timing is repaired.
set ::clock_tree_built 1
source $::env(LEVEE_SDC)

estimate_parasitics -placement
repair_timing_helper

set result [catch {detailed_placement} message]
if {$result != 0} {
    error "detailed placement after the clock tree failed: $message"
}
check_placement -verbose
