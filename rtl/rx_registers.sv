module rx_registers (
  input  logic               clk,
  input  logic               reset_n,
  input  logic [7:0]         reg_addr,
  input  logic [31:0]        reg_wdata,
  input  logic               reg_we,
  output logic [31:0]        reg_rdata,
  output logic               reg_error,
  // control
  output logic               restart,
  output logic               clear_errors,
  output logic               prbs31,
  output logic               generator_on,
  output logic [2:0]         b1,
  output logic [2:0]         b2,
  output logic [6:0]         start_code,
  output logic [7:0]         kp_acquire,
  output logic [11:0]        ki_acquire,
  output logic [7:0]         kp_track,
  output logic [11:0]        ki_track,
  output logic [15:0]        acquire_words,
  output logic [15:0]        lock_timeout,
  output logic [11:0]        lock_window,
  output logic [15:0]        min_transitions,
  output logic [15:0]        align_timeout,
  // status
  input  logic [2:0]         state,
  input  logic [3:0]         status,
  input  logic               word_valid,
  input  logic               counting,
  input  logic [6:0]         rotation,
  input  logic [31:0]        error_count,
  input  logic [31:0]        word_count,
  input  logic [6:0]         code,
  input  logic [1:0]         quad_d,
  input  logic [1:0]         quad_e,
  input  logic signed [19:0] integral,
  input  logic signed [15:0] slip_codes
);

  localparam logic [7:0] ADDR_ID            = 8'h00;
  localparam logic [7:0] ADDR_CONTROL       = 8'h01;
  localparam logic [7:0] ADDR_BOOST         = 8'h02;
  localparam logic [7:0] ADDR_START_CODE    = 8'h03;
  localparam logic [7:0] ADDR_GAIN_ACQUIRE  = 8'h04;
  localparam logic [7:0] ADDR_GAIN_TRACK    = 8'h05;
  localparam logic [7:0] ADDR_ACQUIRE_WORDS = 8'h06;
  localparam logic [7:0] ADDR_LOCK_TIMEOUT  = 8'h07;
  localparam logic [7:0] ADDR_LOCK_WINDOW   = 8'h08;
  localparam logic [7:0] ADDR_ALIGN_TIMEOUT = 8'h09;
  localparam logic [7:0] ADDR_STATUS        = 8'h10;
  localparam logic [7:0] ADDR_ERRORS        = 8'h11;
  localparam logic [7:0] ADDR_WORDS         = 8'h12;
  localparam logic [7:0] ADDR_CODES         = 8'h13;
  localparam logic [7:0] ADDR_INTEGRAL      = 8'h14;
  localparam logic [7:0] ADDR_SLIP          = 8'h15;

  localparam logic [31:0] IDENTITY = 32'h5645_0001;

  logic        known, writable;
  logic [31:0] read_value;
  logic [6:0]  edge_code;

  assign edge_code = code + 7'd32;

  always_comb begin
    known      = 1'b1;
    writable   = 1'b0;
    read_value = '0;
    case (reg_addr)
      ADDR_ID:            read_value = IDENTITY;
      ADDR_CONTROL:       begin writable = 1'b1; read_value = {28'd0, generator_on, prbs31, 2'b00}; end
      ADDR_BOOST:         begin writable = 1'b1; read_value = {25'd0, b2, 1'b0, b1}; end
      ADDR_START_CODE:    begin writable = 1'b1; read_value = {25'd0, start_code}; end
      ADDR_GAIN_ACQUIRE:  begin writable = 1'b1; read_value = {4'd0, ki_acquire, 8'd0, kp_acquire}; end
      ADDR_GAIN_TRACK:    begin writable = 1'b1; read_value = {4'd0, ki_track, 8'd0, kp_track}; end
      ADDR_ACQUIRE_WORDS: begin writable = 1'b1; read_value = {16'd0, acquire_words}; end
      ADDR_LOCK_TIMEOUT:  begin writable = 1'b1; read_value = {16'd0, lock_timeout}; end
      ADDR_LOCK_WINDOW:   begin writable = 1'b1; read_value = {min_transitions, 4'd0, lock_window}; end
      ADDR_ALIGN_TIMEOUT: begin writable = 1'b1; read_value = {16'd0, align_timeout}; end
      ADDR_STATUS:        read_value = {9'd0, rotation, 6'd0, counting, word_valid, status, 1'b0, state};
      ADDR_ERRORS:        read_value = error_count;
      ADDR_WORDS:         read_value = word_count;
      ADDR_CODES:         read_value = {12'd0, quad_e, quad_d, 1'b0, edge_code, 1'b0, code};
      ADDR_INTEGRAL:      read_value = 32'(integral);
      ADDR_SLIP:          read_value = 32'(slip_codes);
      default:            known = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      reg_rdata       <= '0;
      reg_error       <= 1'b0;
      restart         <= 1'b0;
      clear_errors    <= 1'b0;
      prbs31          <= 1'b0;
      generator_on    <= 1'b0;
      b1              <= 3'd4;
      b2              <= 3'd4;
      start_code      <= '0;
      kp_acquire      <= 8'd96;
      ki_acquire      <= 12'd512;
      kp_track        <= 8'd16;
      ki_track        <= 12'd64;
      acquire_words   <= 16'd1024;
      lock_timeout    <= 16'd2560;
      lock_window     <= 12'd256;
      min_transitions <= 16'd4096;
      align_timeout   <= 16'd8192;
    end else begin
      reg_rdata    <= read_value;
      reg_error    <= !known || (reg_we && !writable);
      restart      <= 1'b0;
      clear_errors <= 1'b0;
      if (reg_we && writable) begin
        case (reg_addr)
          ADDR_CONTROL: begin
            restart      <= reg_wdata[0];
            clear_errors <= reg_wdata[1];
            prbs31       <= reg_wdata[2];
            generator_on <= reg_wdata[3];
          end
          ADDR_BOOST: begin
            b1 <= reg_wdata[2:0];
            b2 <= reg_wdata[6:4];
          end
          ADDR_START_CODE:    start_code <= reg_wdata[6:0];
          ADDR_GAIN_ACQUIRE: begin
            kp_acquire <= reg_wdata[7:0];
            ki_acquire <= reg_wdata[27:16];
          end
          ADDR_GAIN_TRACK: begin
            kp_track <= reg_wdata[7:0];
            ki_track <= reg_wdata[27:16];
          end
          ADDR_ACQUIRE_WORDS: acquire_words <= reg_wdata[15:0];
          ADDR_LOCK_TIMEOUT:  lock_timeout  <= reg_wdata[15:0];
          ADDR_LOCK_WINDOW: begin
            lock_window     <= reg_wdata[11:0];
            min_transitions <= reg_wdata[31:16];
          end
          ADDR_ALIGN_TIMEOUT: align_timeout <= reg_wdata[15:0];
          default: ;
        endcase
      end
    end
  end

endmodule
