module rx_loop_filter (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               load,
  input  logic signed [1:0]  vote,
  input  logic [7:0]         kp,
  input  logic [11:0]        ki,
  input  logic               hold_integral,
  input  logic               slip_valid,
  input  logic signed [15:0] slip_codes,
  output logic signed [27:0] delta,
  output logic signed [19:0] integral
);

  // the integral is in 2^-16 code a word, held within 3 codes a word (about 366 ppm),
  // and delta, this word's move of the accumulator, is in 2^-10 code
  localparam logic signed [19:0] INTEGRAL_LIMIT = 20'sd196608;

  logic signed [20:0] integral_sum;
  logic signed [27:0] proportional, integral_step, slip_step;

  // integral path
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      integral <= '0;
    end else if (load) begin
      integral <= '0;
    end else begin
      if (integral_sum > 21'(INTEGRAL_LIMIT))       integral <= INTEGRAL_LIMIT;
      else if (integral_sum < -21'(INTEGRAL_LIMIT)) integral <= -INTEGRAL_LIMIT;
      else                                          integral <= 20'(integral_sum);
    end
  end

  always_comb begin
    integral_sum = 21'(integral);
    if (!hold_integral) begin
      if (vote > 0)      integral_sum = integral_sum + 21'(signed'({1'b0, ki}));
      else if (vote < 0) integral_sum = integral_sum - 21'(signed'({1'b0, ki}));
    end
  end

  // the accumulator takes the integral of the words before this one, which keeps the
  // integral's adder out of the proportional path at the cost of one word on a slow term
  always_comb begin
    if (vote > 0)      proportional = 28'(signed'({1'b0, kp, 4'd0}));
    else if (vote < 0) proportional = -28'(signed'({1'b0, kp, 4'd0}));
    else               proportional = '0;
    integral_step = 28'(integral >>> 6);
    slip_step     = slip_valid ? 28'(signed'({slip_codes, 10'd0})) : '0;
  end

  // the move is registered, which keeps the gain select and this sum out of the stepper's
  // path on clk125 at the cost of one word of loop latency
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)  delta <= '0;
    else if (load) delta <= '0;
    else           delta <= proportional + integral_step + slip_step;
  end

endmodule
