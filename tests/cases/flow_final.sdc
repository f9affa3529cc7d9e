###############################################################################
# Created by write_sdc
###############################################################################
current_design isspra_selftest
create_clock -name clk_div -period 4.0000 [get_ports {clk_div}]
create_clock -name clk_ref -period 100.0000 [get_ports {clk_ref}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {clk_div}]\
 -group [get_clocks {clk_ref}] -comment {}
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
