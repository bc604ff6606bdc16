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

# Declare the asynchronous inputs
# PD, RST_N and FOL come from the module controller without a clock. They are timed only into
# their first stages, the clock gate's latch and run_meta for EN and fol_meta for FOL, with an
# arrival at the clock edge. Later registers take them only through those stages or are cleared
# together with their inputs, and EN, MODE and READY follow them at once by design, so those paths
# are false, and no path from them gets a hold check.
set_input_delay 0 -clock CLK [get_ports {PD RST_N FOL}]
set_false_path -from [get_ports {PD RST_N FOL}] -to [get_ports {EN MODE READY}]
set later_stages [get_cells {run$* fol_sync$*}]
if {[llength $later_stages] != 2} {
  error "the synchronisers' second stages are not in the netlist"
}
set_false_path -from [get_ports {PD RST_N}] -to $later_stages
set_false_path -hold -from [get_ports {PD RST_N FOL}]

# Time the outputs within half a clock
# READY goes to the module controller, which samples it with its own clock, and MODE and EN go to
# the analog blocks. EN has no clocked path, so its delay only marks it as checked.
set_output_delay 10.0 -clock CLK [get_ports {EN MODE READY}]
