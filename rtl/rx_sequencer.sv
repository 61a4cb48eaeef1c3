module rx_sequencer (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               restart,
  input  logic [15:0]        acquire_words,
  input  logic [15:0]        lock_timeout,
  input  logic [15:0]        align_timeout,
  input  logic [11:0]        lock_window,
  input  logic [15:0]        min_transitions,
  input  logic [127:0]       word,
  input  logic               prbs7_error,
  input  logic [7:0]         transitions,
  input  logic signed [19:0] integral,
  input  logic signed [15:0] lag,
  input  logic               code_at_start,
  output logic [2:0]         state,
  output logic [3:0]         status,
  output logic               load_code,
  output logic               acquire_gains,
  output logic               hold_integral,
  output logic               slip_valid,
  output logic signed [15:0] slip_codes,
  output logic [6:0]         rotation
);

  import rx_pkg::*;

  localparam logic [15:0] RESET_WORDS  = 16'd16;
  localparam logic [15:0] SETTLE_WORDS = 16'd64;
  localparam logic [15:0] SLIP_SETTLE  = 16'd32;
  localparam logic [2:0]  VERIFY_WORDS = 3'd4;

  localparam logic [2:0] SEARCH  = 3'd0;
  localparam logic [2:0] CONFIRM = 3'd1;
  localparam logic [2:0] SLIP    = 3'd2;
  localparam logic [2:0] SETTLE  = 3'd3;
  localparam logic [2:0] VERIFY  = 3'd4;

  logic [15:0]  timer;
  logic [2:0]   phase;
  logic [15:0]  phase_timer;
  logic [127:0] candidate;
  logic         found_once;
  logic [2:0]   verified;

  // lock window
  logic        window_on;
  logic [11:0] window_count;
  logic [19:0] window_transitions;
  logic        window_error;
  logic        window_done, window_pass;
  logic [19:0] transitions_total;

  assign transitions_total = window_transitions + 20'(transitions);
  assign window_done = window_on && (window_count + 12'd1 >= lock_window);
  // a constant input passes the self-synchronising checker, so a window without
  // transitions never counts as lock, whatever the threshold register holds
  assign window_pass = !(window_error || prbs7_error) && (transitions_total != 20'd0) &&
                       (transitions_total >= 20'(min_transitions));

  assign load_code     = (state == STATE_RESET);
  assign hold_integral = (state == STATE_ALIGN) && (phase == SLIP);

  // gain and window switches follow the timer a word late, to keep its comparisons
  // out of the loop path
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      acquire_gains <= 1'b0;
      window_on     <= 1'b0;
    end else begin
      acquire_gains <= (state == STATE_ACQUIRE) && (timer < acquire_words);
      window_on     <= ((state == STATE_ACQUIRE) && (timer >= acquire_words + SETTLE_WORDS)) ||
                       (state == STATE_LOCKED);
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state              <= STATE_RESET;
      status             <= STATUS_NONE;
      timer              <= '0;
      phase              <= SEARCH;
      phase_timer        <= '0;
      candidate          <= ALIGN_WORD;
      rotation           <= '0;
      found_once         <= 1'b0;
      verified           <= '0;
      slip_valid         <= 1'b0;
      slip_codes         <= '0;
      window_count       <= '0;
      window_transitions <= '0;
      window_error       <= 1'b0;
    end else begin
      slip_valid <= 1'b0;
      if (timer != 16'hffff) timer <= timer + 16'd1;

      if (window_on && !window_done) begin
        window_count       <= window_count + 12'd1;
        window_transitions <= transitions_total;
        window_error       <= window_error || prbs7_error;
      end else begin
        window_count       <= '0;
        window_transitions <= '0;
        window_error       <= 1'b0;
      end

      if (restart) begin
        state  <= STATE_RESET;
        status <= STATUS_NONE;
        timer  <= '0;
      end else begin
        case (state)
          // the codes walk to the start code, so ACQUIRE and its timers start once they are there
          STATE_RESET: begin
            if (timer >= RESET_WORDS && code_at_start) begin
              state <= STATE_ACQUIRE;
              timer <= '0;
            end
          end

          STATE_ACQUIRE: begin
            if (window_done && window_pass) begin
              state <= STATE_LOCKED;
              timer <= '0;
            end else if (timer >= lock_timeout) begin
              state  <= STATE_FAIL;
              status <= STATUS_NO_LOCK;
            end
          end

          STATE_LOCKED: begin
            if (window_done) begin
              timer <= '0;
              if (window_pass) begin
                state       <= STATE_ALIGN;
                phase       <= SEARCH;
                phase_timer <= '0;
                candidate   <= ALIGN_WORD;
                rotation    <= '0;
                found_once  <= 1'b0;
                verified    <= '0;
              end else begin
                state  <= STATE_FAIL;
                status <= STATUS_LOCK_LOST;
              end
            end
          end

          STATE_ALIGN: begin
            phase_timer <= phase_timer + 16'd1;
            case (phase)
              SEARCH: begin
                if (word == candidate) begin
                  phase <= CONFIRM;
                end else begin
                  candidate <= {candidate[126:0], candidate[127]};
                  rotation  <= rotation + 7'd1;
                end
              end

              // the slip goes against the integral term, so that slip and tracking
              // together stay within the interpolator's four codes a word
              CONFIRM: begin
                if (word == candidate) begin
                  found_once  <= 1'b1;
                  phase_timer <= '0;
                  if (rotation == 7'd0) begin
                    phase    <= VERIFY;
                    verified <= '0;
                  end else begin
                    phase      <= SLIP;
                    slip_valid <= 1'b1;
                    if (integral >= 0) slip_codes <= -signed'({3'b000, 7'(7'd0 - rotation), 6'd0});
                    else               slip_codes <= signed'({3'b000, rotation, 6'd0});
                  end
                end else begin
                  phase     <= SEARCH;
                  candidate <= {candidate[126:0], candidate[127]};
                  rotation  <= rotation + 7'd1;
                end
              end

              // the slip reaches the remainder, and so the lag, two words after it is issued
              SLIP: begin
                if (phase_timer >= 16'd2 && lag <= 16'sd8 && lag >= -16'sd8) begin
                  phase       <= SETTLE;
                  phase_timer <= '0;
                end
              end

              SETTLE: begin
                if (phase_timer >= SLIP_SETTLE) begin
                  phase    <= VERIFY;
                  verified <= '0;
                end
              end

              VERIFY: begin
                if (word == ALIGN_WORD) begin
                  verified <= verified + 3'd1;
                  if (verified + 3'd1 >= VERIFY_WORDS) begin
                    state <= STATE_RUN;
                    timer <= '0;
                  end
                end else begin
                  phase     <= SEARCH;
                  candidate <= ALIGN_WORD;
                  rotation  <= '0;
                end
              end

              default: phase <= SEARCH;
            endcase

            if (timer >= align_timeout) begin
              state  <= STATE_FAIL;
              status <= found_once ? STATUS_SLIP_FAILED : STATUS_NO_ALIGN;
            end
          end

          STATE_RUN: ;

          STATE_FAIL: ;

          default: begin
            state <= STATE_RESET;
            timer <= '0;
          end
        endcase
      end
    end
  end

endmodule
