module rx_logic #(
  parameter int WORD_LATENCY = 2
) (
  input  logic         ck250,
  input  logic         por_n,
  input  logic         rst_n,
  input  logic [63:0]  d250,
  input  logic [7:0]   e250,
  output logic         clk125,
  output logic [127:0] word,
  output logic         word_valid,
  output logic [1:0]   quad_d,
  output logic [1:0]   quad_e,
  output logic [31:0]  w_d,
  output logic [31:0]  w_e,
  output logic [2:0]   b1,
  output logic [2:0]   b2,
  output logic [2:0]   state,
  output logic [3:0]   status,
  input  logic [7:0]   reg_addr,
  input  logic [31:0]  reg_wdata,
  input  logic         reg_we,
  output logic [31:0]  reg_rdata,
  output logic         reg_error,
  output logic [127:0] pattern
);

  import rx_pkg::*;

  // the demux presents a word two ck250 cycles after its earlier group arrives
  if (WORD_LATENCY != 2) begin : latency_check
    $error("rx_logic: WORD_LATENCY must be 2 for this demux");
  end

  logic               reset_in_n;
  logic [1:0]         reset_sync;
  logic               reset_n;
  logic [127:0]       pair_data;
  logic [15:0]        pair_edges;
  logic [30:0]        history;
  logic signed [1:0]  vote;
  logic [127:0]       errors7, errors;
  logic [7:0]         transitions;
  logic               restart, clear_errors, prbs31, generator_on;
  logic [6:0]         start_code;
  logic [7:0]         kp_acquire, kp_track, kp;
  logic [11:0]        ki_acquire, ki_track, ki;
  logic [15:0]        acquire_words, lock_timeout, min_transitions, align_timeout;
  logic [11:0]        lock_window;
  logic               load_code, acquire_gains, hold_integral, slip_valid;
  logic signed [15:0] slip_codes, lag;
  logic signed [1:0]  pair_vote;
  logic signed [27:0] delta;
  logic               prbs7_error;
  logic [7:0]         word_transitions, word_errors;
  logic [39:0]        error_groups;
  logic               group_counted, counted;
  logic [6:0]         rotation;
  logic [6:0]         data_code;
  logic               code_at_start;
  logic signed [19:0] integral;
  logic               payload_seen;
  logic [31:0]        error_count, word_count;

  // Reset release on ck250. The power-on reset holds the rest of the logic too, so clk125 is
  // stopped whenever the code flops leave their reset.
  assign reset_in_n = rst_n & por_n;

  always_ff @(posedge ck250 or negedge reset_in_n) begin
    if (!reset_in_n) reset_sync <= '0;
    else             reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  rx_demux demux (
    .ck250, .reset_n, .d250, .e250, .clk125, .pair_data, .pair_edges
  );

  // the vote is taken from the pair in the half word before clk125 rises, and is
  // registered with the word, so the loop path starts at a register
  rx_phase_detector detector (
    .word(pair_data), .edges(pair_edges), .vote(pair_vote)
  );

  // word register
  always_ff @(posedge clk125 or negedge reset_n) begin
    if (!reset_n) begin
      word    <= '0;
      vote    <= '0;
      history <= '0;
    end else begin
      word    <= pair_data;
      vote    <= pair_vote;
      history <= word[127:97];
    end
  end

  // checks of each word, registered
  rx_prbs_checker pattern_check (
    .word, .history, .prbs31, .errors7, .errors, .transitions
  );

  // the error count of a word is summed a word after its groups, to keep the count of 128
  // bits within a word at the slow corner
  always_ff @(posedge clk125 or negedge reset_n) begin
    if (!reset_n) begin
      prbs7_error      <= 1'b0;
      word_transitions <= '0;
      error_groups     <= '0;
      group_counted    <= 1'b0;
      word_errors      <= '0;
      counted          <= 1'b0;
    end else begin
      prbs7_error      <= |errors7;
      word_transitions <= transitions;
      error_groups     <= count_groups(errors);
      group_counted    <= word_valid && payload_seen;
      word_errors      <= sum_counts(error_groups);
      counted          <= group_counted;
    end
  end

  // loop filter and interpolator codes
  assign kp = acquire_gains ? kp_acquire : kp_track;
  assign ki = acquire_gains ? ki_acquire : ki_track;

  rx_loop_filter filter (
    .clk(clk125), .reset_n, .load(load_code), .vote, .kp, .ki,
    .hold_integral, .slip_valid, .slip_codes, .delta, .integral
  );

  rx_pi_codes codes (
    .clk(clk125), .por_n, .reset_n, .load(load_code), .start_code, .delta, .data_code,
    .at_start(code_at_start), .lag, .quad_d, .w_d, .quad_e, .w_e
  );

  rx_sequencer sequencer (
    .clk(clk125), .reset_n, .restart, .acquire_words, .lock_timeout, .align_timeout,
    .lock_window, .min_transitions, .word, .prbs7_error, .transitions(word_transitions),
    .integral, .lag, .code_at_start, .state, .status, .load_code, .acquire_gains, .hold_integral,
    .slip_valid, .slip_codes, .rotation
  );

  // the payload check is armed by the first word in RUN that is no longer the alignment word
  // and counts from the word after it, whose predictions come from payload bits only
  assign word_valid = (state == STATE_RUN);

  always_ff @(posedge clk125 or negedge reset_n) begin
    if (!reset_n) begin
      payload_seen <= 1'b0;
      error_count  <= '0;
      word_count   <= '0;
    end else if (!word_valid || clear_errors) begin
      payload_seen <= 1'b0;
      error_count  <= '0;
      word_count   <= '0;
    end else begin
      if (word != ALIGN_WORD) payload_seen <= 1'b1;
      if (counted) begin
        if (error_count <= 32'hffff_ffff - 32'd128) error_count <= error_count + 32'(word_errors);
        else                                         error_count <= 32'hffff_ffff;
        if (word_count != 32'hffff_ffff) word_count <= word_count + 32'd1;
      end
    end
  end

  rx_prbs_generator generator (
    .clk(clk125), .reset_n, .enable(generator_on), .prbs31, .pattern
  );

  rx_registers registers (
    .clk(clk125), .reset_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .reg_error,
    .restart, .clear_errors, .prbs31, .generator_on, .b1, .b2, .start_code,
    .kp_acquire, .ki_acquire, .kp_track, .ki_track, .acquire_words, .lock_timeout,
    .lock_window, .min_transitions, .align_timeout,
    .state, .status, .word_valid, .counting(payload_seen), .rotation, .error_count,
    .word_count, .code(data_code), .quad_d, .quad_e, .integral, .slip_codes
  );

endmodule
