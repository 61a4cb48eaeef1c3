current_design rx_logic

# clocks
create_clock -name ck250 -period 4.0 [get_ports ck250]

# clk125 is the divider register's own output, which also leaves as the word clock
create_generated_clock -name clk125 -source [get_ports ck250] -divide_by 2 \
  [get_pins {demux.clk125$_DFF_PN0_/Q}]

# The pair registers load only on the ck250 edge where clk125 falls, and the reset is
# released while clk125 is held, so every ck250 to clk125 path has half a word of hold.
set_multicycle_path -hold 1 -start -from [get_clocks ck250] -to [get_clocks clk125]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# slice data on ck250
set slice_inputs [get_ports {d250[*] e250[*]}]
# the slowest slices' ck250 to q (ss_hot) with their wires
set_input_delay -clock ck250 -max 0.8 $slice_inputs
# under the fastest slices' ck250 to q (ff_cold)
set_input_delay -clock ck250 -min 0.2 $slice_inputs

# word clock ports, timed from clk125 where it leaves the logic
set word_clock_pin [get_ports clk125]
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set user_outputs [get_ports {word[*] word_valid state[*] status[*] pattern[*] reg_rdata[*] reg_error}]
set code_outputs [get_ports {quad_d[*] quad_e[*] w_d[*] w_e[*] b1[*] b2[*]}]

# the user's registers on clk125 launch the bus with a quarter word of wire
set_input_delay -clock clk125 -reference_pin $word_clock_pin -max 2.0 $bus_inputs
# their fastest clock to q
set_input_delay -clock clk125 -reference_pin $word_clock_pin -min 0.1 $bus_inputs
# the user's setup and wire take a quarter word
set_output_delay -clock clk125 -reference_pin $word_clock_pin -max 2.0 $user_outputs
# the user's hold is covered by its own wire
set_output_delay -clock clk125 -reference_pin $word_clock_pin -min 0.0 $user_outputs
# the interpolator takes its codes unclocked, settled within half a word
set_output_delay -clock clk125 -reference_pin $word_clock_pin -max 4.0 $code_outputs
# and holds nothing
set_output_delay -clock clk125 -reference_pin $word_clock_pin -min 0.0 $code_outputs

# rst_n is asynchronous, and its release is synchronised to ck250 by two registers
set_false_path -from [get_ports rst_n]
# por_n also holds those registers, so the code flops leave its reset while clk125 is stopped
set_false_path -from [get_ports por_n]
