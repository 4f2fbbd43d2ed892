# Each divider flop drives its loads through a buffer of its own, which carries the generated
# clock. The buffers are marked as netlist cells, because the tree builder skips a net that
# holds a buffer the resizer inserted (CTS-0105). The constraints are read again to move each
# clock onto its buffer.
foreach pattern {{divider\.count\[1\]\$.*} {counter\.prescaled\$.*}} {
    set flop [get_cells -regexp $pattern]
    set net [get_nets -of_objects [get_pins -of_objects $flop -filter "direction == output"]]
    insert_buffer -buffer_cell sg13g2_buf_4 -net [get_full_name $net] -buffer_name divider_root
}
foreach buffer [get_cells divider_root*] {
    [sta::sta_to_db_inst $buffer] setSourceType NETLIST
}
set_dont_touch [get_cells divider_root*]
source $::env(LEVEE_SDC)
