set_timing_derate -early 0.9200
set_timing_derate -late 1.0300
