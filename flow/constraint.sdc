#-------------------------------------------------------------------------------
# constraint.sdc  Timing constraints of the trim state machine
#-------------------------------------------------------------------------------

# Clocks
create_clock -name clk  -period 100 [get_ports clk]
# The comparator's rising edge clocks the capture flag. It has no period of
# its own; 100 ns only gives the timer a waveform, and the 3 ns high time is
# the shortest pulse near the 50% point.
create_clock -name comp -period 100 -waveform {0 3} [get_ports comp]
set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# a buf_2 input and a short wire to the analog channel
set_load 0.010 [all_outputs]

# Control inputs, from registers on clk
set control_inputs [get_ports {rst_n start n_inj[*]}]
set_input_delay  -clock clk -max 20 $control_inputs
set_input_delay  -clock clk -min  2 $control_inputs

# Outputs, to kit buffers in the channel
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min  0 [all_outputs]

# Crossings
# comp to clk: the flag and the comparator level into their two-flop
# synchronisers. clk to comp: the flag's clear. Both are bounded, with no
# hold check, since the two clocks are unrelated.
set_max_delay 10 -ignore_clock_latency -from [get_clocks comp] -to [get_clocks clk]
set_max_delay 10 -ignore_clock_latency -from [get_clocks clk]  -to [get_clocks comp]
set_false_path -hold -from [get_clocks comp] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk]  -to [get_clocks comp]
