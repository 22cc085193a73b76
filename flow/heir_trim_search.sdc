current_design heir_trim_search

# sliced 10 MHz reference
create_clock -name clk -period 100.0 [get_ports clk]

# jitter and duty-cycle error of the slicer
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# slicer, arbiter and pin drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# switch inverters of the capacitor arrays and the slicers' enable, with their wiring
set_load 0.05 [all_outputs]

# the arbiter decides at the rising edge and holds its output until the next one, and the
# logic takes it at the falling edge; 5 ns allows for its resolution and output stage
set_input_delay -clock clk -max 5.0 [get_ports lead]
set_input_delay -clock clk -min 0.0 [get_ports lead]

# rst_n, pd and the static pins
set quiet_inputs [get_ports {rst_n pd search_en trim_pins[*]}]
set_input_delay -clock clk 0.0 $quiet_inputs

# rst_n is released while the clock is stopped and the static pins settle before it, so
# they meet no edge of clk. pd stops the clock itself and can land at any phase of it, and
# the logic accepts either outcome of an edge that it meets. Their spread to the flops is
# bounded instead, and hold is not checked.
set_max_delay 20.0 -ignore_clock_latency -from $quiet_inputs -to [all_registers]
set_false_path -hold -from $quiet_inputs

# the switches and the slicers' enable are not clocked; each output settles within half a
# period of the rising edge
set_output_delay -clock clk -max 50.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
