module rx_demux (
  input  logic         ck250,
  input  logic         reset_n,
  input  logic [63:0]  d250,
  input  logic [7:0]   e250,
  output logic         clk125,
  output logic [127:0] pair_data,
  output logic [15:0]  pair_edges
);

  logic        toggle;
  logic [63:0] previous_data;
  logic [7:0]  previous_edges;

  // the pair is loaded as clk125 falls and read as it rises, half a word later,
  // so the crossing into clk125 has 4 ns of setup and of hold
  always_ff @(posedge ck250 or negedge reset_n) begin
    if (!reset_n) begin
      toggle         <= 1'b0;
      previous_data  <= '0;
      previous_edges <= '0;
      pair_data      <= '0;
      pair_edges     <= '0;
    end else begin
      toggle         <= ~toggle;
      previous_data  <= d250;
      previous_edges <= e250;
      if (toggle) begin
        pair_data  <= {d250, previous_data};
        pair_edges <= {e250, previous_edges};
      end
    end
  end

  assign clk125 = toggle;

endmodule
