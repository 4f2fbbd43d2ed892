* stage 1 tail current
* A drawn line's devices are renumbered in its extracted netlist, so the bench reads the tail current
* off a copy of stage 1's three tail devices whose gates and drain follow the line's own nets through
* unity buffers, which load nothing. The copy carries no mismatch of the line's tail.
etail_nbias tail_nbias 0 xline.nbias 0 1
etail_gate0 tail_gate0 0 xline.gate0 0 1
etail_gate1 tail_gate1 0 xline.gate1 0 1
etail_drain tail_drain 0 xline.tail1 0 1
vtail_sense tail_drain tail_copy 0
xtail_copy tail_copy tail_nbias 0 0 sg13_lv_nmos w=9u l=0.5u ng=9
xtail_copy0 tail_copy tail_gate0 0 0 sg13_lv_nmos w=3u l=0.5u ng=3
xtail_copy1 tail_copy tail_gate1 0 0 sg13_lv_nmos w=6u l=0.5u ng=6
