# Timing is repaired with one corner's Liberty loaded at a time, because with both corners in
# one session OpenSTA takes a divided clock's source latency over both of them, and hold misses
# into the divided clocks then show at the fast corner that neither corner has.
set corner $::env(LEVEE_CORNER)

read_liberty $::env(LEVEE_LIBERTY)
read_db $::env(LEVEE_INPUT)

# port delays count from the mean clock arrival of the built tree
set ::clock_tree_built 1
read_sdc $::env(LEVEE_SDC)
set_propagated_clock [all_clocks]

source $::env(PLATFORM_DIR)/setRC.tcl
set_dont_use $::env(DONT_USE_CELLS)
set_placement_padding -global \
    -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
    -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
estimate_parasitics -placement

puts "before repair at $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
if {[worst_slack -max] >= 0 && [worst_slack -min] >= 0} {
    puts "no violation before repair"
}

# Buffers are never removed, since a pass at one corner cannot see the hold buffers that a pass
# at the other corner needed.
repair_timing -setup_margin $::env(SETUP_SLACK_MARGIN) -hold_margin $::env(HOLD_SLACK_MARGIN) \
    -repair_tns $::env(TNS_END_PERCENT) -skip_buffer_removal -verbose

set result [catch {detailed_placement} message]
if {$result != 0} {
    error "detailed placement after the repair at $corner failed: $message"
}
check_placement -verbose
estimate_parasitics -placement

puts "after repair at $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

write_db $::env(LEVEE_OUTPUT)
