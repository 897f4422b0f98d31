// pintrap_cal: start-up search for the trap's bank code.
//
// A binary search over code[4:0] on the sign of one comparison a step: the comparator's
// storage capacitors track the detector at code m while store is high, hold it when store
// falls, the code moves to m+1, and the strobe fires the latch. cmp = 1 means the detector
// rose from m to m+1, so the trap notch (the detector's minimum) lies at or below m.
//
//   lo = 0, hi = 31
//   while lo < hi:  m = (lo + hi) / 2
//                   code = m,   store = 1   for STORE  cycles
//                   code = m+1, store = 0   for SETTLE cycles
//                   strobe = 1              for 1 cycle, then cmp is read
//                   cmp ? hi = m : lo = m + 1
//   code = lo, done = 1
//
// Five steps always (32 codes), so the search takes 1 + 5 (STORE + SETTLE + 1) + 1 cycles:
// 72 cycles, 360 ns at 200 MHz with STORE = 8 and SETTLE = 5. The store phase is longer
// than the compare phase because it starts after the largest code jump of the step (the
// second review of the plan, case 5): the detector must fall from the level of the previous
// step's code before its value is held.
//
// calm and tone_en are high from start to done. Out of reset, and until a search ends,
// code is the reset code 16 (the untrimmed trap).
`timescale 1ns / 1ps

module pintrap_cal #(
  parameter int STORE  = 8,   // cycles of store high at code m (detector settles after a jump)
  parameter int SETTLE = 5    // cycles at code m+1 before the strobe (a one-code step)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       calm,
  output logic       tone_en,
  output logic       store,
  output logic       strobe,
  output logic       busy,
  output logic       done
);

  localparam logic [4:0] RESET_CODE = 5'd16;
  localparam int CW = $clog2((STORE > SETTLE ? STORE : SETTLE) + 1);

  typedef enum logic [2:0] {IDLE, HOLD, COMPARE, STROBE, FINISH} state_t;

  state_t          state;
  logic [4:0]      lo, hi;
  logic [CW-1:0]   count;
  logic            start_q;

  // m of this step, and the bounds and m of the next step once cmp is read
  wire  [5:0]      sum      = {1'b0, lo} + {1'b0, hi};
  wire  [4:0]      mid      = sum[5:1];
  wire  [4:0]      lo_next  = cmp ? lo  : mid + 5'd1;
  wire  [4:0]      hi_next  = cmp ? mid : hi;
  wire  [5:0]      sum_next = {1'b0, lo_next} + {1'b0, hi_next};
  wire  [4:0]      mid_next = sum_next[5:1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      lo      <= 5'd0;
      hi      <= 5'd31;
      count   <= '0;
      code    <= RESET_CODE;
      calm    <= 1'b0;
      tone_en <= 1'b0;
      store   <= 1'b0;
      strobe  <= 1'b0;
      busy    <= 1'b0;
      done    <= 1'b0;
      start_q <= 1'b0;
    end else begin
      start_q <= start;
      case (state)
        IDLE: begin
          if (start && !start_q) begin      // a rising edge of start begins a search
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
        HOLD: begin                         // code = m, storage tracks the detector
          if (count == '0) begin
            store <= 1'b0;
            code  <= mid + 5'd1;
            count <= CW'(SETTLE - 1);
            state <= COMPARE;
          end else begin
            count <= count - 1'b1;
          end
        end
        COMPARE: begin                      // code = m + 1, the detector moves by one step
          if (count == '0) begin
            strobe <= 1'b1;
            state  <= STROBE;
          end else begin
            count <= count - 1'b1;
          end
        end
        STROBE: begin                       // the latch has fired; its result is held
          strobe <= 1'b0;
          lo     <= lo_next;
          hi     <= hi_next;
          if (lo_next == hi_next) begin
            code  <= lo_next;
            state <= FINISH;
          end else begin
            code  <= mid_next;
            store <= 1'b1;
            count <= CW'(STORE - 1);
            state <= HOLD;
          end
        end
        FINISH: begin                       // normal operation at the searched code
          calm    <= 1'b0;
          tone_en <= 1'b0;
          busy    <= 1'b0;
          done    <= 1'b1;
          state   <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
