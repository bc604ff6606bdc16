# Sequencer constraints

current_design eurus_seq

# Clock at 50 MHz
create_clock -name CLK -period 20.0 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Bound the asynchronous ports
# PD, RST_N and FOL arrive without a clock, and EN, MODE and READY go to the analog blocks and to
# the pin, which sample without one. Their paths get a 5 ns bound in place of a clocked check, and
# no hold check, because the synchronisers and the settling count absorb any arrival.
set_max_delay 5.0 -from [get_ports {PD RST_N FOL}]
set_max_delay 5.0 -to [get_ports {EN MODE READY}]
set_false_path -hold -from [get_ports {PD RST_N FOL}]
set_false_path -hold -to [get_ports {EN MODE READY}]
