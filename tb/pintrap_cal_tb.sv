// Bench of pintrap_cal: the search against a behavioural comparator.
//
// The trap is a table det[0..31] of detector levels, unimodal in the code. The comparator
// holds the detector level at the falling edge of store and, at the rising edge of strobe, gives
// cmp = 1 when det[code] now exceeds the held level. Each case checks the final code against
// the table's minimum, the cycle count from start to done, the reset code, and that calm and
// tone_en are high for the whole search and low after it.
`timescale 1ns / 1ps

module pintrap_cal_tb;
  localparam int STORE  = 8;
  localparam int SETTLE = 5;
  localparam int CYCLES = 1 + 5 * (STORE + SETTLE + 1) + 1;  // start edge .. done

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, cmp = 1'b0;
  logic [4:0] code;
  logic calm, tone_en, store, strobe, busy, done;

  pintrap_cal #(.STORE(STORE), .SETTLE(SETTLE)) dut (.*);

  always #2.5 clk = ~clk;                     // 200 MHz

  // The detector follows the code 2 ns late (its filter); the storage holds it when store
  // falls, at the same clock edge that moves the code; the latch decides 1 ns after strobe.
  int table_q [32];
  int det_now, held;
  always @(code) det_now <= #2 table_q[code];
  always @(negedge store) held = det_now;
  always @(posedge strobe) cmp <= #1 (det_now > held);

  int failures = 0, cases = 0;
  int edge_mins [9] = '{0, 1, 2, 15, 16, 17, 29, 30, 31};  // ends of the bank and its middle
  int flat_mins [4] = '{0, 7, 15, 30};

  task automatic fail(input string what);
    failures++;
    $display("FAIL: %s", what);
  endtask

  // V-shaped table with its minimum at m; flat makes codes m and m+1 equal.
  task automatic make_table(input int m, input bit flat, input int slope_lo, input int slope_hi);
    for (int c = 0; c < 32; c++)
      table_q[c] = (c <= m) ? 1000 + slope_lo * (m - c) : 1000 + slope_hi * (c - m);
    if (flat && m < 31) begin
      for (int c = m + 1; c < 32; c++) table_q[c] = 1000 + slope_hi * (c - m - 1);
    end
  endtask

  // Checks are made at falling clock edges, away from the registers' updates.
  task automatic run_case(input string name, input int expect_lo, input int expect_hi);
    int n, c;
    bit calm_bad;
    cases++;
    @(negedge clk) start = 1'b1;
    @(posedge clk);                           // this edge samples start
    n = 0;
    calm_bad = 0;
    @(negedge clk);
    while (!done && n < 200) begin
      if (!calm || !tone_en || !busy) calm_bad = 1;
      @(negedge clk);
      n++;
    end
    start = 1'b0;
    c = code;
    if (n + 1 != CYCLES)
      fail($sformatf("%s: %0d cycles from start to done, expected %0d", name, n + 1, CYCLES));
    if (c < expect_lo || c > expect_hi)
      fail($sformatf("%s: searched code %0d, expected %0d..%0d", name, c, expect_lo, expect_hi));
    if (calm_bad) fail($sformatf("%s: calm, tone_en or busy low during the search", name));
    if (calm || tone_en || busy) fail($sformatf("%s: calm, tone_en or busy high at done", name));
    repeat (3) @(negedge clk);
    if (code != c[4:0] || !done) fail($sformatf("%s: code or done moved after done", name));
    $display("case %-22s code %2d (expected %0d..%0d), %0d cycles", name, c, expect_lo, expect_hi, n + 1);
  endtask

  initial begin
    int seed, m;
    #12 rst_n = 1'b1;
    @(posedge clk);
    if (code != 5'd16) fail("code out of reset is not 16");
    if (calm || tone_en || store || strobe || busy || done) fail("outputs out of reset are not low");

    for (int k = 0; k < 9; k++) begin
      make_table(edge_mins[k], 0, 7, 5);
      run_case($sformatf("minimum at %0d", edge_mins[k]), edge_mins[k], edge_mins[k]);
    end
    // flat pairs: two equal codes at the bottom; either is the minimum
    for (int k = 0; k < 4; k++) begin
      make_table(flat_mins[k], 1, 3, 9);
      run_case($sformatf("flat pair %0d,%0d", flat_mins[k], flat_mins[k] + 1), flat_mins[k], flat_mins[k] + 1);
    end
    // random unimodal tables, fixed seed
    seed = 20261223;
    for (int k = 0; k < 24; k++) begin
      m = $unsigned($random(seed)) % 32;
      make_table(m, 0, 1 + $unsigned($random(seed)) % 50, 1 + $unsigned($random(seed)) % 50);
      run_case($sformatf("random %0d min %0d", k, m), m, m);
    end
    // reset in the middle of a search returns the reset code
    make_table(3, 0, 4, 4);
    @(negedge clk) start = 1'b1;
    repeat (20) @(negedge clk);
    rst_n = 1'b0;
    #1;
    if (code != 5'd16 || calm || tone_en || busy || done) fail("reset during a search");
    start = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(negedge clk);
    make_table(3, 0, 4, 4);
    run_case("after a reset", 3, 3);

    $display("logic: %0d cases", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
