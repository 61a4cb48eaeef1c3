create_generated_clock -name clk125 -source [get_ports {ck250}] -divide_by 2 [get_pins {demux.clk125$_DFF_PN0_/Q}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -late 1.1000 [get_cells {registers.b1[0]$_DFFE_PN0P_}]
