module rx_pi_codes (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               load,
  input  logic [6:0]         start_code,
  input  logic signed [27:0] delta,
  output logic [6:0]         data_code,
  output logic signed [15:0] lag,
  output logic [1:0]         quad_d,
  output logic [31:0]        w_d,
  output logic [1:0]         quad_e,
  output logic [31:0]        w_e
);

  // the phase accumulator is the code plus a remainder in 2^-10 code, kept as the sum
  // before the last step so that the step is subtracted in the next word's adder
  logic signed [27:0] remainder, sum;
  logic signed [3:0]  step_last, step;
  logic signed [17:0] whole;
  logic [1:0]         quadrant, quadrant_next;
  logic [5:0]         position, position_next;

  function automatic logic [1:0] gray(input logic [1:0] index);
    return {index[1], index[1] ^ index[0]};
  endfunction

  // odd quadrants count their weight down from 32
  function automatic logic [31:0] thermometer(input logic odd, input logic [5:0] at);
    logic [5:0] weight;
    weight = odd ? 6'd32 - at : at;
    return ~(32'hffff_ffff << weight);
  endfunction

  assign sum       = remainder + delta - 28'(signed'({step_last, 10'd0}));
  assign whole     = 18'(sum >>> 10);
  assign lag       = 16'(remainder >>> 10);
  assign data_code = {quadrant, 5'd0} + 7'(position);

  // position 0 to 32 within the quadrant, where 32 is the phase shared with the next one;
  // a quadrant turns alone, with the weight resting on that phase, so the quadrant bits
  // never change under a partial weight
  always_comb begin
    quadrant_next = quadrant;
    position_next = position;
    step          = '0;
    if (whole > 0) begin
      if (position == 6'd32) begin
        quadrant_next = quadrant + 2'd1;
        position_next = 6'd0;
      end else begin
        step = (whole > 18'sd4) ? 4'sd4 : 4'(whole);
        if (6'(step) > 6'd32 - position) step = 4'(6'd32 - position);
        position_next = position + 6'(step);
      end
    end else if (whole < 0) begin
      if (position == 6'd0) begin
        quadrant_next = quadrant - 2'd1;
        position_next = 6'd32;
      end else begin
        step = (whole < -18'sd4) ? -4'sd4 : 4'(whole);
        if (6'(-step) > position) step = -4'(position);
        position_next = position + 6'(step);
      end
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      remainder <= '0;
      step_last <= '0;
      quadrant  <= 2'd0;
      position  <= 6'd0;
      quad_d    <= gray(2'd0);
      w_d       <= '0;
      quad_e    <= gray(2'd1);
      w_e       <= '1;
    end else if (load) begin
      remainder <= '0;
      step_last <= '0;
      quadrant  <= start_code[6:5];
      position  <= {1'b0, start_code[4:0]};
      quad_d    <= gray(start_code[6:5]);
      w_d       <= thermometer(start_code[5], {1'b0, start_code[4:0]});
      quad_e    <= gray(start_code[6:5] + 2'd1);
      w_e       <= thermometer(~start_code[5], {1'b0, start_code[4:0]});
    end else begin
      remainder <= sum;
      step_last <= step;
      quadrant  <= quadrant_next;
      position  <= position_next;
      quad_d    <= gray(quadrant_next);
      w_d       <= thermometer(quadrant_next[0], position_next);
      quad_e    <= gray(quadrant_next + 2'd1);
      w_e       <= thermometer(~quadrant_next[0], position_next);
    end
  end

endmodule
