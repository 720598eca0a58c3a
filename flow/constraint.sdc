# Sequencer constraints

current_design romsi_sequencer

# Time the sequencer at 50 MHz, far above the 15 kHz macro clock, to keep it from ever
# limiting that clock.
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive every input from a kit buf_2, which stands for the hub's logic. Load every output with
# one kit inv_1, the cell through which the co-simulation harness passes it into the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set receiver [lindex [get_lib_pins */sky130_fd_sc_hd__inv_1/A] 0]
set_load [get_property $receiver capacitance] [all_outputs]

# Leave 20% of the period to the logic outside, on inputs and outputs alike. A synchronous
# input may change right at the clock edge, the worst case for hold.
set synchronous [get_ports {en mode holdoff[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $synchronous
set_input_delay -clock clk -min 0.0 $synchronous
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Bound the release of rst_n to one period and drop its hold check, because the reset is
# asynchronous to clk.
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
