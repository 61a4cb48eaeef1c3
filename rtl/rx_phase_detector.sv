module rx_phase_detector (
  input  logic [127:0]      word,
  input  logic [15:0]       edges,
  output logic signed [1:0] vote
);

  import rx_pkg::*;

  logic [15:0] early, late;
  logic [4:0]  early_count, late_count;

  always_comb begin
    for (int j = 0; j < 16; j++) begin
      int lower;
      logic a, b;
      lower = 64 * (j / 8) + int'(EDGE_BITS[6 * (j % 8) +: 6]);
      a = word[lower];
      b = word[lower + 1];
      early[j] = (a != b) && (edges[j] == a);
      late[j]  = (a != b) && (edges[j] == b);
    end
    early_count = count_ones16(early);
    late_count  = count_ones16(late);
    if (early_count > late_count)      vote = 2'sd1;
    else if (late_count > early_count) vote = -2'sd1;
    else                               vote = 2'sd0;
  end

endmodule
