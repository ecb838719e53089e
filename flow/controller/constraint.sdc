# Controller constraints

current_design controller

# Clock at 2 MHz
create_clock -name CLK -period 500 [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time DEC from the comparator
# The comparator decides up to 200 ns after CLK rises, and is reset by CMP_CLK falling, so DEC
# can change right after CLK falls. The falling-edge minimum leaves out the CMP_CLK path and is
# pessimistic for hold.
set_input_delay -clock CLK -max 200 [get_ports DEC]
set_input_delay -clock CLK -clock_fall -min 0 -add_delay [get_ports DEC]

# Time the host inputs
set host_inputs [get_ports {RST_N POL GEAR[*]}]
set_input_delay -clock CLK -max 100 $host_inputs
set_input_delay -clock CLK -min 0 $host_inputs

# Drop hold on the host inputs
# RST_N is released through reset_sync, POL passes two synchroniser stages and GEAR is loaded only
# while the channel is stopped, so each is held for many cycles around the edge that takes it.
set_false_path -hold -from $host_inputs

# Time the outputs to the switch drivers and the host
# CMP_CLK is the gated clock itself, so its edges are judged by the comparator benches.
set switch_outputs [get_ports {E1[*] E2[*] FIRE BAND_UP BAND_DN RET_N RET_P RATIO[*] DIR}]
set_output_delay -clock CLK -max 100 $switch_outputs
set_output_delay -clock CLK -min 0 $switch_outputs
