# Isspra self-test counter constraints

current_design isspra_selftest

# Define the clocks
create_clock -name clk_div -period 4.0 [get_ports clk_div]
create_clock -name clk_ref -period 100.0 [get_ports clk_ref]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Every crossing passes a two-flop synchroniser, and count and overflow are
# read in the clk_ref domain only once they have stopped changing.
set_clock_groups -asynchronous -group clk_div -group clk_ref

# Derate cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Constrain the ports to clk_ref
# count and overflow come from clk_div registers, so the clock groups leave
# their output paths untimed.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay 20.0 -clock clk_ref $inputs
set_load 0.01 [all_outputs]
set_output_delay 20.0 -clock clk_ref [all_outputs]
