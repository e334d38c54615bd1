source /opt/signoff/sdc.tcl

# 1.4 GHz carrier / 8
create_clock -name clock -period 5.714 [get_ports clock]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# the heaviest pin, a sign input, is two 4 um pass gates and an inverter, about 20 fF with a short wire
set_load 0.02 [all_outputs]

# port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival clock]
set controls [get_ports {reset_n preset_load preset_code[*]}]
set_input_delay {*}$outside -max 2.0 $controls
set_input_delay {*}$outside -min 0.1 $controls
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# late is asynchronous into the two-flop synchroniser. It keeps a 1 ns bound on the path to the
# first flop, so that most of the period is left for that flop to resolve, and has no hold check.
set_input_delay 0 -clock clock [get_ports late]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports late]
set_false_path -hold -from [get_ports late]
