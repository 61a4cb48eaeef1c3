module rx_prbs_checker (
  input  logic [127:0] word,
  input  logic [30:0]  history,
  input  logic         prbs31,
  output logic [127:0] errors7,
  output logic [127:0] errors,
  output logic [7:0]   transitions
);

  import rx_pkg::*;

  // history[30] is the last bit of the previous word, and stream[i + 31] is word[i]
  logic [158:0] stream;
  logic [127:0] errors31;

  assign stream = {word, history};

  // self-synchronising: every bit is predicted from the bits received before it
  always_comb begin
    for (int i = 0; i < 128; i++) begin
      errors7[i]  = stream[i + 31] ^ stream[i + 24] ^ stream[i + 25];
      errors31[i] = stream[i + 31] ^ stream[i] ^ stream[i + 3];
    end
    errors      = prbs31 ? errors31 : errors7;
    transitions = count_ones128(stream[158:31] ^ stream[157:30]);
  end

endmodule
