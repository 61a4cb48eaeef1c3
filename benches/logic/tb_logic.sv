module tb_logic (
  input  logic         ck250,
  input  logic         por_n,
  input  logic         rst_n,
  input  logic [7:0]   reg_addr,
  input  logic [31:0]  reg_wdata,
  input  logic         reg_we,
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
  output logic [31:0]  reg_rdata,
  output logic         reg_error,
  output logic [127:0] pattern
);

  import "DPI-C" function void model_codes(input int quad_d, input bit [31:0] w_d, input int quad_e,
                                           input bit [31:0] w_e);
  import "DPI-C" function void model_edge(output bit [63:0] data, output bit [7:0] edges);

  logic [63:0] d250 = '0;
  logic [7:0]  e250 = '0;

  rx_logic dut (.*);

  // the codes that the logic drives from the last rising edge on, then the group for the next one
  always @(negedge ck250) begin
    bit [63:0] data;
    bit [7:0]  edges;
    model_codes({30'd0, quad_d}, w_d, {30'd0, quad_e}, w_e);
    model_edge(data, edges);
    d250 <= data;
    e250 <= edges;
  end

endmodule
