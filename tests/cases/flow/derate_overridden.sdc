set_timing_derate -late 1.0700
set_timing_derate -net_delay -early 0.9800
set_timing_derate -cell_delay -early 0.9600
set_timing_derate -early 0.9500
