current_design scull_seq
create_clock -name CLK -period 31.2500 [get_ports {CLK}]
set_propagated_clock [get_clocks {CLK}]
set_timing_derate -early 0.9500
