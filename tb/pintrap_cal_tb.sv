// Bench of pintrap_cal: the trim against a behavioural integrator, the search against a behavioural comparator.
`timescale 1ns / 1ps

module pintrap_cal_tb;
  localparam int TRIM_RST = 4;
  localparam int TRIM_N   = 8;
  localparam int STORE    = 8;
  localparam int SETTLE   = 5;
  localparam int TRIM_CYCLES = 1 + 4 * (TRIM_RST + TRIM_N + 1);  // reset release .. ready
  localparam int CYCLES      = 1 + 5 * (STORE + SETTLE + 1);     // start edge .. done

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, cmp = 1'b0, trim_cmp = 1'b0;
  logic [4:0] code;
  logic [3:0] g;
  logic trim_int, ready, calm, tone_en, store, strobe, busy, done;

  pintrap_cal #(.TRIM_RST(TRIM_RST), .TRIM_N(TRIM_N), .STORE(STORE), .SETTLE(SETTLE)) dut (.*);

  always #2.5 clk = ~clk;                     // 200 MHz

  // ---- trim: the replica's gm is 16 + g slices of 1 (units of a slice); the integrator's
  // voltage after k edges of integration is gm k, and the comparator, fired on each rising
  // edge while trim_int is low, trips when it exceeds the test voltage target_x2 N / 2.
  // Read on the edge after the N-th, trim_cmp says gm > target_x2 / 2; one edge late it would
  // say gm (N + 1) > target_x2 N / 2, which differs for targets near a slice.
  int target_x2 = 45;                         // 22.5 slices: g = 6 is the answer
  int k_int = 0;
  always @(posedge clk) begin
    if (trim_int) begin
      k_int <= 0;
    end else begin
      k_int <= k_int + 1;
      trim_cmp <= #1 (2 * (16 + g) * (k_int + 1) > target_x2 * TRIM_N);
    end
  end

  // ---- search: det[0..31], unimodal in the code, follows the code 2 ns late; the storage
  // holds it when store falls; the latch decides 1 ns after strobe.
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

  // Reset released at a falling edge, so the n-th rising edge after it is the n-th cycle.
  task automatic do_reset();
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
  endtask

  // Reset, then the trim to its end: checks the cycle count, the trim_int pattern, g, and that
  // the search's outputs stay at rest. Checks are made at falling clock edges.
  task automatic run_trim(input string name, input int target, input int expect_g);
    int n, high, low, edges;
    bit rest_bad, pattern_bad;
    cases++;
    target_x2 = target;
    do_reset();
    n = 0; high = 0; low = 0; edges = 0;
    rest_bad = 0; pattern_bad = 0;
    while (!ready && n < 200) begin
      @(negedge clk);
      n++;
      if (ready) break;
      if (code != 5'd16 || calm || tone_en || store || strobe || busy || done) rest_bad = 1;
      if (trim_int) begin
        if (low != 0 && low != TRIM_N + 1) pattern_bad = 1;
        if (low != 0) edges++;
        low = 0;
        high++;
      end else begin
        if (high != 0 && high != TRIM_RST) pattern_bad = 1;
        high = 0;
        low++;
      end
    end
    if (n != TRIM_CYCLES)
      fail($sformatf("%s: %0d cycles from reset to ready, expected %0d", name, n, TRIM_CYCLES));
    if (g != expect_g[3:0])
      fail($sformatf("%s: trimmed g %0d, expected %0d", name, g, expect_g));
    if (rest_bad) fail($sformatf("%s: code not 16 or a search output high during the trim", name));
    if (pattern_bad || edges != 3)
      fail($sformatf("%s: trim_int not %0d cycles high and %0d low a bit", name, TRIM_RST, TRIM_N + 1));
    if (!trim_int) fail($sformatf("%s: trim_int low after the trim", name));
    $display("case %-26s g %2d (expected %0d), %0d cycles to ready", name, g, expect_g, n);
  endtask

  // One search from a start edge: final code, cycle count, calm and tone_en for the whole search,
  // g held throughout.
  task automatic run_case(input string name, input int expect_lo, input int expect_hi);
    int n, c;
    logic [3:0] g0;
    bit calm_bad, g_bad;
    cases++;
    g0 = g;
    @(negedge clk) start = 1'b1;
    @(posedge clk);                           // this edge samples start
    n = 0;
    calm_bad = 0;
    g_bad = 0;
    @(negedge clk);
    while (!done && n < 200) begin
      if (!calm || !tone_en || !busy) calm_bad = 1;
      if (g != g0) g_bad = 1;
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
    if (g_bad) fail($sformatf("%s: g moved during the search", name));
    if (calm || tone_en || busy) fail($sformatf("%s: calm, tone_en or busy high at done", name));
    repeat (3) @(negedge clk);
    if (code != c[4:0] || !done) fail($sformatf("%s: code or done moved after done", name));
    $display("case %-26s code %2d (expected %0d..%0d), %0d cycles", name, c, expect_lo, expect_hi, n + 1);
  endtask

  initial begin
    int seed, m, n;
    #1;
    if (code != 5'd16 || g != 4'd6 || !trim_int) fail("in reset: code not 16, g not 6 or trim_int low");
    if (calm || tone_en || store || strobe || busy || done || ready) fail("in reset: an output is high");

    // ---- the trim: every answer, and targets beyond both ends
    for (int e = 0; e < 16; e++)
      run_trim($sformatf("trim to g %0d", e), 2 * (16 + e) + 1, e);
    run_trim("trim, gm high everywhere", 31, 0);
    run_trim("trim, gm low everywhere", 80, 15);
    // a target on a slice exactly: the integrator equals the test voltage at the read edge and
    // does not pass it, so the bit stays set; one edge late it would be cleared
    run_trim("trim, target on g 9", 2 * (16 + 9), 9);

    // ---- the search, g held from a trim to 6
    run_trim("trim before the search", 45, 6);
    for (int k = 0; k < 9; k++) begin
      make_table(edge_mins[k], 0, 7, 5);
      run_case($sformatf("minimum at %0d", edge_mins[k]), edge_mins[k], edge_mins[k]);
    end
    for (int k = 0; k < 4; k++) begin
      make_table(flat_mins[k], 1, 3, 9);
      run_case($sformatf("flat pair %0d,%0d", flat_mins[k], flat_mins[k] + 1), flat_mins[k], flat_mins[k] + 1);
    end
    seed = 20261223;
    for (int k = 0; k < 24; k++) begin
      m = $unsigned($random(seed)) % 32;
      make_table(m, 0, 1 + $unsigned($random(seed)) % 50, 1 + $unsigned($random(seed)) % 50);
      run_case($sformatf("random %0d min %0d", k, m), m, m);
    end

    // ---- a start pulse during the trim is latched and served once ready rises
    cases++;
    make_table(21, 0, 4, 4);
    target_x2 = 45;
    do_reset();
    repeat (10) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    n = 0;
    while (!ready && n < 200) begin
      if (busy) fail("start during the trim: the search began before ready");
      @(negedge clk);
      n++;
    end
    n = 0;
    while (!done && n < 200) begin
      @(negedge clk);
      n++;
    end
    if (!done || code != 5'd21 || g != 4'd6)
      fail($sformatf("start during the trim: done %0b, code %0d, g %0d (expected 1, 21, 6)", done, code, g));
    if (n != CYCLES)
      fail($sformatf("start during the trim: %0d cycles from ready to done, expected %0d", n, CYCLES));
    $display("case %-26s code %2d, g %0d, %0d cycles from ready", "start during the trim", code, g, n);

    // ---- start held high from reset: one search, after ready
    cases++;
    make_table(9, 0, 6, 3);
    start = 1'b1;
    do_reset();
    n = 0;
    while (!done && n < 400) begin
      @(negedge clk);
      n++;
      if (busy && !ready) fail("start held from reset: the search began before ready");
    end
    if (code != 5'd9 || n != TRIM_CYCLES + CYCLES)
      fail($sformatf("start held from reset: code %0d after %0d cycles, expected 9 after %0d", code, n, TRIM_CYCLES + CYCLES));
    repeat (CYCLES + 5) @(negedge clk);
    if (busy || code != 5'd9) fail("start held from reset: a second search began without a new edge");
    start = 1'b0;
    $display("case %-26s code %2d, %0d cycles from reset", "start held from reset", code, n);

    // ---- reset in the middle of the trim and of a search
    cases++;
    do_reset();
    repeat (20) @(negedge clk);
    rst_n = 1'b0;
    #1;
    if (g != 4'd6 || !trim_int || ready) fail("reset during the trim: g not 6, trim_int low or ready high");
    run_trim("trim after a reset", 2 * (16 + 3) + 1, 3);
    make_table(3, 0, 4, 4);
    @(negedge clk) start = 1'b1;
    repeat (20) @(negedge clk);
    rst_n = 1'b0;
    #1;
    if (code != 5'd16 || calm || tone_en || busy || done || ready) fail("reset during a search");
    start = 1'b0;
    run_trim("trim after a search reset", 45, 6);
    run_case("search after a reset", 3, 3);

    $display("logic: %0d cases", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
