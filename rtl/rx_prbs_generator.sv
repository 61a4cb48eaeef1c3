module rx_prbs_generator (
  input  logic         clk,
  input  logic         reset_n,
  input  logic         enable,
  input  logic         prbs31,
  output logic [127:0] pattern
);

  // the state holds the last bits sent, the newest in bit 0
  logic [6:0]   state7;
  logic [30:0]  state31;
  logic [134:0] step7;
  logic [158:0] step31;

  function automatic logic [134:0] next_prbs7(input logic [6:0] start);
    logic [6:0]   shift;
    logic [127:0] bits;
    shift = start;
    for (int i = 0; i < 128; i++) begin
      bits[i] = shift[6] ^ shift[5];
      shift   = {shift[5:0], bits[i]};
    end
    return {shift, bits};
  endfunction

  function automatic logic [158:0] next_prbs31(input logic [30:0] start);
    logic [30:0]  shift;
    logic [127:0] bits;
    shift = start;
    for (int i = 0; i < 128; i++) begin
      bits[i] = shift[30] ^ shift[27];
      shift   = {shift[29:0], bits[i]};
    end
    return {shift, bits};
  endfunction

  assign step7  = next_prbs7(state7);
  assign step31 = next_prbs31(state31);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state7  <= '1;
      state31 <= '1;
      pattern <= '0;
    end else if (enable) begin
      state7  <= step7[134:128];
      state31 <= step31[158:128];
      pattern <= prbs31 ? step31[127:0] : step7[127:0];
    end
  end

endmodule
