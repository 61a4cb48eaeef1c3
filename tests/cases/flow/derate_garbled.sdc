set_timing_derate -early O.9500
set_timing_derate -late 1.0500
