# Keep the clock buffer of the RTL
# Without this, global placement removes it as a synthesis buffer and the tree is built from the
# CLK pin itself. A cell marked so is skipped by global_connect, so it is released while its
# supply pins are connected.
set clock_buffer [get_cells clock_buffer]
unset_dont_touch $clock_buffer
global_connect
set_dont_touch $clock_buffer
