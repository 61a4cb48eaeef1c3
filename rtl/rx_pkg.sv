package rx_pkg;

  // first 128 bits of PRBS7 from seed 0x7f, bit 0 first in time
  localparam logic [127:0] ALIGN_WORD = 128'h7f54cee9637b5b2470be57344f143040;

  // data bit before each kept edge within a 64-bit group
  localparam logic [47:0] EDGE_BITS = {6'd58, 6'd48, 6'd42, 6'd32, 6'd26, 6'd16, 6'd10, 6'd0};

  localparam logic [2:0] STATE_RESET   = 3'd0;
  localparam logic [2:0] STATE_ACQUIRE = 3'd1;
  localparam logic [2:0] STATE_LOCKED  = 3'd2;
  localparam logic [2:0] STATE_ALIGN   = 3'd3;
  localparam logic [2:0] STATE_RUN     = 3'd4;
  localparam logic [2:0] STATE_FAIL    = 3'd5;

  localparam logic [3:0] STATUS_NONE        = 4'd0;
  localparam logic [3:0] STATUS_NO_LOCK     = 4'd1;
  localparam logic [3:0] STATUS_LOCK_LOST   = 4'd2;
  localparam logic [3:0] STATUS_NO_ALIGN    = 4'd3;
  localparam logic [3:0] STATUS_SLIP_FAILED = 4'd4;

  // adder trees, to keep the count shallow
  function automatic logic [4:0] count_ones16(input logic [15:0] bits);
    logic [11:0] quarter;
    for (int i = 0; i < 4; i++)
      quarter[3 * i +: 3] = 3'(bits[4 * i]) + 3'(bits[4 * i + 1]) + 3'(bits[4 * i + 2]) +
                            3'(bits[4 * i + 3]);
    return (5'(quarter[2:0]) + 5'(quarter[5:3])) + (5'(quarter[8:6]) + 5'(quarter[11:9]));
  endfunction

  // eight counts of 16 bits each
  function automatic logic [7:0] sum_counts(input logic [39:0] part);
    return ((8'(part[4:0]) + 8'(part[9:5])) + (8'(part[14:10]) + 8'(part[19:15]))) +
           ((8'(part[24:20]) + 8'(part[29:25])) + (8'(part[34:30]) + 8'(part[39:35])));
  endfunction

  function automatic logic [39:0] count_groups(input logic [127:0] bits);
    logic [39:0] part;
    for (int i = 0; i < 8; i++) part[5 * i +: 5] = count_ones16(bits[16 * i +: 16]);
    return part;
  endfunction

  function automatic logic [7:0] count_ones128(input logic [127:0] bits);
    return sum_counts(count_groups(bits));
  endfunction

endpackage
