# Port delays count from the mean clock arrival, which exists only once the tree is built, so
# the constraints are read again for the stage's own SDC. Timing is repaired after the stage, one
# corner at a time (flow/repair.tcl, run by flow/run.sh).
set ::clock_tree_built 1
source $::env(LEVEE_SDC)
