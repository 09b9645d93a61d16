# tr_control on sky130hd, 10 MHz
source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Drivers and loads
# Every output drives a level shifter's input gate of a few fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# The Liberty files give no fanout limit, so the repair and the final count use this one.
set_max_fanout 10 [current_design]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port budgets
set asynchronous_inputs [get_ports {en mode_tx reg_ok}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $asynchronous_inputs
set_input_delay {*}$outside -min 0.0 $asynchronous_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Asynchronous inputs
# EN (also the asynchronous reset), MODE_TX and REG_OK change at any time and are synchronised
# inside, so they get a bound of a tenth of the period instead of a clocked check, and no hold
# check. The bound also covers the combinational paths from EN to every output and from MODE_TX
# to READY. READY gates the synchronised mode with the pin itself, so these paths are timed
# against the bound and are never declared false.
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
