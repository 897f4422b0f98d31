// Start-up calibration of pintrap: the trap's gm trim after reset, then the bank-code search on start.
`timescale 1ns / 1ps

module pintrap_cal #(
  parameter int TRIM_RST = 4,   // cycles of trim_int high: integrator reset, offset stored
  parameter int TRIM_N   = 8,   // cycles of integration; trim_cmp is read on the edge after
  parameter int STORE    = 8,   // cycles of store high at code m: det settles after a code jump
  parameter int SETTLE   = 5    // cycles at code m+1 before the strobe: a one-code step
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,       // 1: det rose from m to m+1
  input  logic       trim_cmp,  // 1: the replica's gm is above the target
  output logic [4:0] code,
  output logic [3:0] g,
  output logic       trim_int,
  output logic       ready,
  output logic       calm,
  output logic       tone_en,
  output logic       store,
  output logic       strobe,
  output logic       busy,
  output logic       done
);

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam logic [3:0] RESET_G    = 4'd6;
  localparam int MAXC = (TRIM_RST > TRIM_N ? TRIM_RST : TRIM_N) > (STORE > SETTLE ? STORE : SETTLE)
                      ? (TRIM_RST > TRIM_N ? TRIM_RST : TRIM_N) : (STORE > SETTLE ? STORE : SETTLE);
  localparam int CW = $clog2(MAXC + 1);

  typedef enum logic [2:0] {TRIM_SET, TRIM_RESET, TRIM_INTEGRATE, TRIM_DECIDE,
                            IDLE, HOLD, COMPARE, STROBE} state_t;

  state_t          state;
  logic [1:0]      bit_n;       // the trim bit under trial, MSB first
  logic [4:0]      lo, hi;
  logic [CW-1:0]   count;
  logic            start_q;
  logic            pending;     // a start seen before ready, served once ready rises

  wire             start_rise = start && !start_q;

  // search: m of this step, and the bounds and m of the next step once cmp is read
  wire  [5:0]      sum      = {1'b0, lo} + {1'b0, hi};
  wire  [4:0]      mid      = sum[5:1];
  wire  [4:0]      lo_next  = cmp ? lo  : mid + 5'd1;
  wire  [4:0]      hi_next  = cmp ? mid : hi;
  wire  [5:0]      sum_next = {1'b0, lo_next} + {1'b0, hi_next};
  wire  [4:0]      mid_next = sum_next[5:1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= TRIM_SET;
      bit_n    <= 2'd3;
      g        <= RESET_G;
      trim_int <= 1'b1;
      ready    <= 1'b0;
      lo       <= 5'd0;
      hi       <= 5'd31;
      count    <= '0;
      code     <= RESET_CODE;
      calm     <= 1'b0;
      tone_en  <= 1'b0;
      store    <= 1'b0;
      strobe   <= 1'b0;
      busy     <= 1'b0;
      done     <= 1'b0;
      start_q  <= 1'b0;
      pending  <= 1'b0;
    end else begin
      start_q <= start;
      if (start_rise && !ready) pending <= 1'b1;
      case (state)
        // ---- trim: a binary search on g, MSB first, one integration a bit
        TRIM_SET: begin
          g     <= 4'b1000;
          count <= CW'(TRIM_RST - 1);
          state <= TRIM_RESET;
        end
        TRIM_RESET: begin
          if (count == '0) begin
            trim_int <= 1'b0;
            count    <= CW'(TRIM_N - 1);
            state    <= TRIM_INTEGRATE;
          end else begin
            count <= count - 1'b1;
          end
        end
        TRIM_INTEGRATE: begin
          if (count == '0) state <= TRIM_DECIDE;
          else             count <= count - 1'b1;
        end
        TRIM_DECIDE: begin                  // trim_cmp from the edge that ended the integration
          trim_int <= 1'b1;
          if (trim_cmp) g[bit_n] <= 1'b0;
          if (bit_n == 2'd0) begin
            ready <= 1'b1;
            state <= IDLE;
          end else begin
            g[bit_n - 2'd1] <= 1'b1;
            bit_n <= bit_n - 2'd1;
            count <= CW'(TRIM_RST - 1);
            state <= TRIM_RESET;
          end
        end
        // ---- search: a binary search on the bank code, one comparison a step
        IDLE: begin
          if (start_rise || pending) begin
            pending <= 1'b0;
            lo      <= 5'd0;
            hi      <= 5'd31;
            code    <= 5'd15;               // the first m, (0 + 31) / 2
            store   <= 1'b1;
            calm    <= 1'b1;
            tone_en <= 1'b1;
            busy    <= 1'b1;
            done    <= 1'b0;
            count   <= CW'(STORE - 1);
            state   <= HOLD;
          end
        end
        HOLD: begin                         // code = m, storage tracks det
          if (count == '0) begin
            store <= 1'b0;
            code  <= mid + 5'd1;
            count <= CW'(SETTLE - 1);
            state <= COMPARE;
          end else begin
            count <= count - 1'b1;
          end
        end
        COMPARE: begin                      // code = m + 1
          if (count == '0) begin
            strobe <= 1'b1;
            state  <= STROBE;
          end else begin
            count <= count - 1'b1;
          end
        end
        STROBE: begin                       // the latch has fired; cmp is held
          strobe <= 1'b0;
          lo     <= lo_next;
          hi     <= hi_next;
          if (lo_next == hi_next) begin
            code    <= lo_next;
            calm    <= 1'b0;
            tone_en <= 1'b0;
            busy    <= 1'b0;
            done    <= 1'b1;
            state   <= IDLE;
          end else begin
            code  <= mid_next;
            store <= 1'b1;
            count <= CW'(STORE - 1);
            state <= HOLD;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
