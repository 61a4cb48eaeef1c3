module rx_pi_codes (
  input  logic               clk,
  input  logic               por_n,
  input  logic               reset_n,
  input  logic               load,
  input  logic [6:0]         start_code,
  input  logic signed [27:0] delta,
  output logic [6:0]         data_code,
  output logic               at_start,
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
  logic signed [6:0]  to_start;

  function automatic logic [1:0] gray(input logic [1:0] index);
    return {index[1], index[1] ^ index[0]};
  endfunction

  // a step shifts a thermometer weight by up to 4 units, ones entering at bit 0 as it grows,
  // so no decoder of the next position lies between the step and the weight registers
  function automatic logic [31:0] moved(input logic [31:0] weight, input logic signed [3:0] change);
    case (change)
      4'sd1:   return {weight[30:0], 1'b1};
      4'sd2:   return {weight[29:0], 2'b11};
      4'sd3:   return {weight[28:0], 3'b111};
      4'sd4:   return {weight[27:0], 4'b1111};
      -4'sd1:  return {1'b0, weight[31:1]};
      -4'sd2:  return {2'b00, weight[31:2]};
      -4'sd3:  return {3'b000, weight[31:3]};
      -4'sd4:  return {4'b0000, weight[31:4]};
      default: return weight;
    endcase
  endfunction

  assign sum       = remainder + delta - 28'(signed'({step_last, 10'd0}));
  assign whole     = 18'(sum >>> 10);
  assign lag       = 16'(remainder >>> 10);
  assign data_code = {quadrant, 5'd0} + 7'(position);
  assign at_start  = (data_code == start_code);

  // shortest way round to the start code from the code after this edge's step, at most 64
  // codes; taken from the present code instead, a walk of exactly 64 turned back and forth
  assign to_start  = signed'(start_code - data_code - 7'(step));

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

  // a load sets the accumulator to the start code, and the stepper walks there
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      remainder <= '0;
      step_last <= '0;
    end else begin
      remainder <= load ? 28'(signed'({to_start, 10'd0})) : sum;
      step_last <= load ? '0 : step;
    end
  end

  // The code flops reset only at power-on. A later reset stops clk125 and leaves the codes
  // where they are, because a jump of the data code can glitch the dividers that make clk125.
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      quadrant <= 2'd0;
      position <= 6'd0;
      quad_d   <= gray(2'd0);
      w_d      <= '0;
      quad_e   <= gray(2'd1);
      w_e      <= '1;
    end else begin
      quadrant <= quadrant_next;
      position <= position_next;
      quad_d   <= gray(quadrant_next);
      w_d      <= moved(w_d, quadrant[0] ? -step : step);
      quad_e   <= gray(quadrant_next + 2'd1);
      w_e      <= moved(w_e, quadrant[0] ? step : -step);
    end
  end

endmodule
