`timescale 1ns / 1ps

module tb_reset;

  logic         ck250 = 1'b0;
  logic         por_n = 1'b1;
  logic         rst_n = 1'b1;
  logic [63:0]  d250 = '0;
  logic [7:0]   e250 = '0;
  logic [7:0]   reg_addr = 8'h10;
  logic [31:0]  reg_wdata = '0;
  logic         reg_we = 1'b0;

  logic         clk125;
  logic [127:0] word;
  logic         word_valid;
  logic [1:0]   quad_d, quad_e;
  logic [31:0]  w_d, w_e;
  logic [2:0]   b1, b2;
  logic [2:0]   state;
  logic [3:0]   status;
  logic [31:0]  reg_rdata;
  logic         reg_error;
  logic [127:0] pattern;

  rx_logic dut (.*);

  // every output bit, in one vector
  localparam int WIDTH = 1 + 128 + 1 + 2 + 2 + 32 + 32 + 3 + 3 + 3 + 4 + 32 + 1 + 128;
  logic [WIDTH-1:0] outputs, unknown;

  assign outputs = {clk125, word, word_valid, quad_d, quad_e, w_d, w_e, b1, b2, state, status,
                    reg_rdata, reg_error, pattern};

  always #2 ck250 = ~ck250;

  // known, changing data at the input
  logic [30:0] lfsr = 31'h7fff_ffff;
  always @(posedge ck250) begin
    for (int i = 0; i < 72; i++) begin
      lfsr = {lfsr[29:0], lfsr[30] ^ lfsr[27]};
      if (i < 64) d250[i] <= lfsr[0];
      else        e250[i - 64] <= lfsr[0];
    end
  end

  // an output counts once if it is unknown at any edge after a release
  task automatic watch();
    repeat (64) begin
      @(negedge ck250);
      for (int i = 0; i < WIDTH; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end
  endtask

  initial begin
    int count;
    unknown = '0;

    // power-on: both resets asserted, held, then released between clock edges
    #1 begin
      por_n = 1'b0;
      rst_n = 1'b0;
    end
    repeat (20) @(posedge ck250);
    #1 begin
      por_n = 1'b1;
      rst_n = 1'b1;
    end
    watch();

    // a later reset alone, which leaves the code flops to run on
    #1 rst_n = 1'b0;
    repeat (20) @(posedge ck250);
    #1 rst_n = 1'b1;
    watch();

    count = 0;
    for (int i = 0; i < WIDTH; i++) count += unknown[i];
    $display("output_bits = %0d", WIDTH);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
