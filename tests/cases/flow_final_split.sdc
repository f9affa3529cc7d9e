current_design isspra_selftest
create_clock -name clk_div -period 4.0000 [get_ports {clk_div}]
set_timing_derate -early -cell_delay 0.9400
set_timing_derate -late -cell_delay 1.1000
set_timing_derate -early -net_delay 0.9200
set_timing_derate -late -net_delay 1.0700
set_timing_derate -late -cell_check 1.0000
