`timescale 1ns / 1ps
// sar_tb: self-checking bench of the calibration search (rtl/sar.sv) around a behavioural
// model of the analog path. It prints "failures = N" and "reset_unknowns = N" and ends with
// $fatal (exit status 1) when either is not zero.
//
// Each sar_env below is one search with its own clock, reset, bias_ok and analog model, run side
// by side. The model, in LSB (1 mV) units referred to each trim's input:
//   xe = X offset + dac(code_x, half_x), ye = Y offset + dac(code_y, half_y), we likewise,
//   dac(c, h) = dir * ((c - 31.5) + (h ? +0.25 : -0.25)), dir = -1 for a DAC wired the other way,
//   W = (X + xe) * (Y + ye) / REF + we, with X and Y from the mux selects (zero 0, pos +REF,
//   neg -REF), and the comparator seeing -W while swap is high.
// The comparator holds what it sees when sample falls (state A), and when latch rises it answers
// cmp = 1 if (A - B) < 0 (the offset in the state pair is negative), inverted for CMP_INV, valid
// 5 ns later and unknown (x) whenever latch is low.
module sar_tb;

  // ---- The environments ----
  wire fin_main, fin_fx, fin_fy, fin_fw, fin_fc, fin_ext1, fin_ext, fin_wrong;

  // Default design: every polarity entry 1, no extra settling.
  sar_env #(.NAME("main"), .MODE(0), .OWN_PARAMETERS(1'b1)) e_main (.finished(fin_main));
  // One polarity entry flipped in the logic, and that DAC wired the other way in the model.
  sar_env #(.NAME("flip_x"), .MODE(1), .POLARITY(3'b110), .DAC_INV(3'b001)) e_fx (.finished(fin_fx));
  sar_env #(.NAME("flip_y"), .MODE(1), .POLARITY(3'b101), .DAC_INV(3'b010)) e_fy (.finished(fin_fy));
  sar_env #(.NAME("flip_w"), .MODE(1), .POLARITY(3'b011), .DAC_INV(3'b100)) e_fw (.finished(fin_fw));
  // Every entry flipped in the logic, and the comparator's output inverted in the model.
  sar_env #(.NAME("flip_cmp"), .MODE(1), .POLARITY(3'b000), .CMP_INV(1'b1)) e_fc (.finished(fin_fc));
  // Extra settling on the last two bits of each trim.
  sar_env #(.NAME("extra1"), .MODE(1), .EXTRA_SETTLE(1)) e_ext1 (.finished(fin_ext1));
  sar_env #(.NAME("extra2"), .MODE(1), .EXTRA_SETTLE(2)) e_ext (.finished(fin_ext));
  // The X entry flipped in the logic alone: the X search must then fail (the bench can see a
  // wrong table); Y and output must still converge.
  sar_env #(.NAME("wrong_x"), .MODE(2), .POLARITY(3'b110)) e_wrong (.finished(fin_wrong));

  integer failures, reset_unknowns, cases;

  initial begin
    wait (fin_main && fin_fx && fin_fy && fin_fw && fin_fc && fin_ext1 && fin_ext && fin_wrong);
    failures = e_main.fails + e_fx.fails + e_fy.fails + e_fw.fails + e_fc.fails
             + e_ext1.fails + e_ext.fails + e_wrong.fails;
    reset_unknowns = e_main.reset_unknowns + e_fx.reset_unknowns + e_fy.reset_unknowns
                   + e_fw.reset_unknowns + e_fc.reset_unknowns + e_ext1.reset_unknowns
                   + e_ext.reset_unknowns + e_wrong.reset_unknowns;
    cases = e_main.cases + e_fx.cases + e_fy.cases + e_fw.cases + e_fc.cases
          + e_ext1.cases + e_ext.cases + e_wrong.cases;
    $display("searches = %0d", cases);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0 || reset_unknowns != 0)
      $fatal(1, "sar_tb: %0d failures, %0d outputs unknown after reset", failures, reset_unknowns);
    $finish;
  end

  initial begin
    #200ms;
    $fatal(1, "sar_tb: time-out");
  end

endmodule


module sar_env #(
    parameter              NAME         = "main",
    parameter int          MODE         = 0,       // 0 full, 1 short list, 2 wrong X table
    parameter logic [2:0]  POLARITY     = 3'b111,  // the logic's table {W, Y, X}
    parameter int unsigned EXTRA_SETTLE = 0,
    parameter logic [2:0]  DAC_INV      = 3'b000,  // model: DACs {W, Y, X} wired the other way
    parameter logic        CMP_INV      = 1'b0,    // model: comparator output inverted
    parameter bit          OWN_PARAMETERS = 1'b0   // the DUT with its own defaults (POLARITY and
                                                   // EXTRA_SETTLE here must then be those)
) (
    output logic finished
);

  localparam real REF        = 400.0;  // +ref, in LSB
  localparam real NORM_IN    = 123.0;  // what a mux passes in its normal state (the pins)
  localparam real SETTLE_MIN = 199.0;  // ns a state must stand before sample falls or latch rises
  localparam real T_CLK      = 100.0;
  localparam int  BUDGET     = 200;    // locked limit, reset release to done
  // Reset release to the posedge that raises done, as documented in rtl/sar.sv.
  localparam int  EXPECTED   = 2 + 3 * (2 + 6 * 6 + 2 * 2 * EXTRA_SETTLE) + 1;
  localparam int  MAX_MSG    = 20;

  integer fails = 0, reset_unknowns = 0, cases = 0, msgs = 0;

  // ---- DUT ----
  logic clk = 1'b0, rst_n = 1'b0, bias_ok = 1'b0, cmp;
  wire [3:0] x_sel, y_sel;
  wire sample, latch, swap, comp_en, half_x, half_y, half_w, done, sat;
  wire [5:0] code_x, code_y, code_w;

  // The default environment takes the design's own parameters, as synthesised.
  if (OWN_PARAMETERS) begin : g_dut
    sar dut (
        .clk, .rst_n, .bias_ok, .cmp, .x_sel, .y_sel, .sample, .latch, .swap, .comp_en,
        .code_x, .code_y, .code_w, .half_x, .half_y, .half_w, .done, .sat);
  end else begin : g_dut
    sar #(.POLARITY(POLARITY), .EXTRA_SETTLE(EXTRA_SETTLE)) dut (
        .clk, .rst_n, .bias_ok, .cmp, .x_sel, .y_sel, .sample, .latch, .swap, .comp_en,
        .code_x, .code_y, .code_w, .half_x, .half_y, .half_w, .done, .sat);
  end

  always #(T_CLK / 2) clk = ~clk;

  wire [34:0] outs = {sat, done, half_w, half_y, half_x, code_w, code_y, code_x,
                      comp_en, swap, latch, sample, y_sel, x_sel};

  task automatic fail(input string what);
    fails = fails + 1;
    if (msgs < MAX_MSG) $display("FAIL %s at %0t: %s", NAME, $realtime, what);
    msgs = msgs + 1;
  endtask

  // ---- Analog model ----
  real xos = 0.0, yos = 0.0, wos = 0.0;  // offsets before calibration, LSB

  function automatic real dac(input logic [5:0] c, input logic h, input logic inv);
    real v;
    v = ($itor(c) - 31.5) + (h ? 0.25 : -0.25);
    return inv ? -v : v;
  endfunction

  function automatic real sel_in(input logic [3:0] s);
    case (s)
      4'b0010: return 0.0;
      4'b0100: return REF;
      4'b1000: return -REF;
      default: return NORM_IN;
    endcase
  endfunction

  function automatic real xe_now();
    return xos + dac(code_x, half_x, DAC_INV[0]);
  endfunction
  function automatic real ye_now();
    return yos + dac(code_y, half_y, DAC_INV[1]);
  endfunction
  function automatic real we_now();
    return wos + dac(code_w, half_w, DAC_INV[2]);
  endfunction

  // What the comparator sees now.
  function automatic real seen_now();
    real w;
    w = (sel_in(x_sel) + xe_now()) * (sel_in(y_sel) + ye_now()) / REF + we_now();
    return swap ? -w : w;
  endfunction

  real held = 0.0;
  always @(negedge sample) held = seen_now();

  initial cmp = 1'bx;
  always @(posedge latch) begin : comparator
    logic out;
    out = ((held - seen_now()) < 0.0) ^ CMP_INV;
    #5 if (latch) cmp = out;
  end
  always @(negedge latch) cmp = 1'bx;

  // ---- Protocol monitor ----
  localparam logic [3:0] NORM = 4'b0001, ZERO = 4'b0010, POS = 4'b0100, NEG = 4'b1000;

  realtime t_mux = 0, t_code = 0;
  always @(x_sel or y_sel or swap) t_mux = $realtime;
  always @(code_x or code_y or code_w or half_x or half_y or half_w) t_code = $realtime;

  // Which state a mux state is: 2 * trim + (1 for state B), trims 0 X, 1 Y, 2 W; -1 for none.
  function automatic int state_of(input logic [3:0] xs, ys, input logic sw);
    if (xs == ZERO && ys == POS && !sw) return 0;
    if (xs == ZERO && ys == NEG && !sw) return 1;
    if (xs == POS && ys == ZERO && !sw) return 2;
    if (xs == NEG && ys == ZERO && !sw) return 3;
    if (xs == ZERO && ys == ZERO && !sw) return 4;
    if (xs == ZERO && ys == ZERO && sw) return 5;
    return -1;
  endfunction

  function automatic logic [5:0] code_of(input int t);
    case (t)
      0: return code_x;
      1: return code_y;
      default: return code_w;
    endcase
  endfunction

  bit   checking = 0;      // monitor armed (a search is running)
  int   trim_a = -1;       // trim whose state A was captured at the last sample fall
  logic [17:0] codes_a;
  logic [2:0]  halves_a;
  int   decisions [3];
  int   last_trim = -1;

  always @(negedge sample) if (checking) begin : at_sample_fall
    int s, t;
    s = state_of(x_sel, y_sel, swap);
    t = (s < 0) ? -1 : s / 2;
    if (s < 0 || s % 2 == 1)
      fail($sformatf("sample fell outside a state A (x_sel %b y_sel %b swap %b)", x_sel, y_sel, swap));
    if (!comp_en) fail("sample fell with comp_en low");
    if ($realtime - t_mux < SETTLE_MIN)
      fail($sformatf("state A stood %0.0f ns before sample fell", $realtime - t_mux));
    if ($realtime - t_code < SETTLE_MIN)
      fail($sformatf("codes stood %0.0f ns before sample fell", $realtime - t_code));
    trim_a   = t;
    codes_a  = {code_w, code_y, code_x};
    halves_a = {half_w, half_y, half_x};
  end

  always @(posedge latch) if (checking) begin : at_latch_rise
    int s, t, k;
    logic [5:0] c;
    s = state_of(x_sel, y_sel, swap);
    t = (s < 0) ? -1 : s / 2;
    if (s < 0 || s % 2 == 0 || t != trim_a)
      fail($sformatf("latch rose outside state B of the trim sampled (x_sel %b y_sel %b swap %b)",
                     x_sel, y_sel, swap));
    if (sample) fail("latch rose while sampling");
    if (!comp_en) fail("latch rose with comp_en low");
    if ($realtime - t_mux < SETTLE_MIN)
      fail($sformatf("state B stood %0.0f ns before latch rose", $realtime - t_mux));
    if ({code_w, code_y, code_x} !== codes_a || {half_w, half_y, half_x} !== halves_a)
      fail("codes changed between sample and latch");
    if (t >= 0) begin
      if (t < last_trim) fail($sformatf("trim %0d searched after trim %0d", t, last_trim));
      last_trim = t;
      // MSB first: decision k of a trim tests bit 5-k with every lower bit clear.
      k = decisions[t];
      c = code_of(t);
      if (k > 5) fail($sformatf("trim %0d: more than six decisions", t));
      else if (c[5-k] !== 1'b1 || (k < 5 && (c & ((6'd1 << (5 - k)) - 1'b1)) != 0))
        fail($sformatf("trim %0d decision %0d: code %b is not a trial of bit %0d", t, k, c, 5 - k));
      decisions[t] = k + 1;
      // Trims not yet searched stay at reset; the one searched has its half unit off.
      if (t < 1 && (code_y !== 6'd32 || half_y !== 1'b0)) fail("code_y moved before its trim");
      if (t < 2 && (code_w !== 6'd32 || half_w !== 1'b0)) fail("code_w moved before its trim");
      if ((t == 0 && half_x) || (t == 1 && half_y) || (t == 2 && half_w))
        fail("half unit on during its own search");
      if ((t > 0 && !half_x) || (t > 1 && !half_y)) fail("half unit off after its trim");
    end
  end

  always @(posedge sample) if (checking && latch) fail("sample rose while latched");

  // Every output known on every clock edge once the first edge after reset has passed.
  bit   armed_known = 0;
  always @(clk) if (armed_known && (^outs === 1'bx)) fail($sformatf("unknown output %b", outs));

  // One-hot mux selects.
  always @(posedge clk) #1 if (armed_known && ($countones(x_sel) != 1 || $countones(y_sel) != 1))
    fail($sformatf("mux select not one-hot: x_sel %b y_sel %b", x_sel, y_sel));

  // ---- Checks ----
  function automatic int unknown_outputs();
    return int'($isunknown(x_sel)) + int'($isunknown(y_sel)) + int'($isunknown(sample))
         + int'($isunknown(latch)) + int'($isunknown(swap)) + int'($isunknown(comp_en))
         + int'($isunknown(code_x)) + int'($isunknown(code_y)) + int'($isunknown(code_w))
         + int'($isunknown(half_x)) + int'($isunknown(half_y)) + int'($isunknown(half_w))
         + int'($isunknown(done)) + int'($isunknown(sat));
  endfunction

  task automatic check_reset_values(input string when);
    if (x_sel !== NORM || y_sel !== NORM || sample !== 1'b0 || latch !== 1'b0 || swap !== 1'b0
        || comp_en !== 1'b0 || code_x !== 6'd32 || code_y !== 6'd32 || code_w !== 6'd32
        || half_x !== 1'b0 || half_y !== 1'b0 || half_w !== 1'b0 || done !== 1'b0 || sat !== 1'b0)
      fail($sformatf("%s: outputs %b are not the reset values", when, outs));
  endtask

  // A residual of one trim: within +/-0.5 LSB, or the code at the rail that would have helped
  // and sat set.
  task automatic check_residual(input string which, input real r, input logic [5:0] c, input logic inv);
    logic [5:0] rail;
    if (r >= -0.5 && r <= 0.5) return;
    // r < 0 needs a higher offset: a higher code for a DAC wired up, a lower one otherwise.
    rail = ((r < 0.0) != inv) ? 6'd63 : 6'd0;
    if (c !== rail || sat !== 1'b1)
      fail($sformatf("%s residual %0.3f LSB with code %0d, sat %b (offsets x %0.3f y %0.3f w %0.3f)",
                     which, r, c, sat, xos, yos, wos));
  endtask

  task automatic check_done(input bit expect_x = 1);
    real rx, ry, rw;
    logic [34:0] snap;
    rx = xe_now();
    ry = ye_now();
    rw = xe_now() * ye_now() / REF + we_now();  // the output at X = Y = 0
    if (expect_x) check_residual("X", rx, code_x, DAC_INV[0]);
    else if (rx >= -0.5 && rx <= 0.5)
      fail($sformatf("X converged (residual %0.3f) with a wrong table entry", rx));
    check_residual("Y", ry, code_y, DAC_INV[1]);
    check_residual("W", rw, code_w, DAC_INV[2]);
    if (sat !== ((code_x == 0) || (code_x == 63) || (code_y == 0) || (code_y == 63)
                 || (code_w == 0) || (code_w == 63)))
      fail($sformatf("sat %b with codes %0d %0d %0d", sat, code_x, code_y, code_w));
    if (decisions[0] != 6 || decisions[1] != 6 || decisions[2] != 6)
      fail($sformatf("decisions per trim %0d %0d %0d, not 6", decisions[0], decisions[1], decisions[2]));
    // After done: muxes normal, comparator off, codes and half units hold.
    snap = outs;
    repeat (8) begin
      @(posedge clk);
      #1;
      if (x_sel !== NORM || y_sel !== NORM || comp_en !== 1'b0 || sample !== 1'b0 || latch !== 1'b0
          || swap !== 1'b0 || done !== 1'b1 || {half_w, half_y, half_x} !== 3'b111)
        fail($sformatf("after done: outputs %b", outs));
      if (outs !== snap) fail("outputs moved after done");
    end
  endtask

  // Hold reset, set the offsets, release, and count posedges until done.
  // bias_wait: cycles between the release of rst_n and the rise of bias_ok.
  task automatic search(input real xo, yo, wo, input int bias_wait = 0, input bit expect_x = 1);
    int n;
    checking = 0;
    rst_n = 1'b0;
    bias_ok = (bias_wait == 0);
    xos = xo;
    yos = yo;
    wos = wo;
    repeat (3) @(posedge clk);
    #1 check_reset_values("in reset");
    trim_a = -1;
    last_trim = -1;
    decisions = '{0, 0, 0};
    checking = 1;
    @(negedge clk);
    #17 rst_n = 1'b1;                       // release between edges
    n = 0;
    while (!done && n <= BUDGET + 20) begin
      @(posedge clk);
      n = n + 1;
      if (bias_wait > 0 && n == bias_wait) #37 bias_ok = 1'b1;  // asynchronous to the clock
      #1;
      if (bias_ok && n < bias_wait + 2 && comp_en)
        fail("search started before bias_ok was synchronised");
      if (!bias_ok) check_reset_values("bias_ok low");
    end
    cases = cases + 1;
    if (!done) begin
      fail($sformatf("no done within %0d cycles", BUDGET + 20));
      return;
    end
    if (n > BUDGET) fail($sformatf("%0d cycles from reset release to done, budget %0d", n, BUDGET));
    if (bias_wait == 0 && n != EXPECTED)
      fail($sformatf("%0d cycles to done, expected %0d", n, EXPECTED));
    if (bias_wait > 0 && n != bias_wait + EXPECTED)
      fail($sformatf("%0d cycles to done after a %0d-cycle wait for bias_ok, expected %0d",
                     n, bias_wait, bias_wait + EXPECTED));
    check_done(expect_x);
    checking = 0;
  endtask

  // Drop bias_ok (or rst_n) for `low` ns after `after` cycles of a search, check the reset values,
  // then count from its return to done.
  task automatic interrupt(input real xo, yo, wo, input int after, input real low, input bit use_rst);
    int n;
    search_start(xo, yo, wo);
    repeat (after) @(posedge clk);
    #23;
    if (comp_en !== 1'b1 || done !== 1'b0) fail("interrupt: no search was running");
    checking = 0;
    if (use_rst) rst_n = 1'b0; else bias_ok = 1'b0;
    #1 check_reset_values(use_rst ? "rst_n dropped" : "bias_ok dropped");
    #(low - 1.0);
    check_reset_values(use_rst ? "rst_n low" : "bias_ok low");
    trim_a = -1;
    last_trim = -1;
    decisions = '{0, 0, 0};
    checking = 1;
    if (use_rst) rst_n = 1'b1; else bias_ok = 1'b1;
    n = 0;
    while (!done && n <= BUDGET + 20) begin
      @(posedge clk);
      n = n + 1;
      #1;
    end
    cases = cases + 1;
    if (n != EXPECTED)
      fail($sformatf("%0d cycles to done after the restart, expected %0d", n, EXPECTED));
    if (done) check_done(1);
    checking = 0;
  endtask

  task automatic search_start(input real xo, yo, wo);
    checking = 0;
    rst_n = 1'b0;
    bias_ok = 1'b1;
    xos = xo;
    yos = yo;
    wos = wo;
    repeat (3) @(posedge clk);
    trim_a = -1;
    last_trim = -1;
    decisions = '{0, 0, 0};
    checking = 1;
    @(negedge clk);
    #17 rst_n = 1'b1;
  endtask

  // ---- Offsets tried: zero, +/-0.5 LSB, both signs, codes saturated both ways, and those that
  // leave a residual on or just inside the +/-0.5 LSB edges (k + 0.75 gives -0.5, k + 0.7499 gives
  // +0.4999) ----
  real list_x[] = '{0.0, 0.5, -0.5, 0.25, -0.25, 0.75, -0.75, 12.3, -7.8, -20.6, 25.2, 31.2, -31.7,
                    31.3, -31.8, 40.0, -45.0, 3.0, -3.0, 0.7499, -0.2501};
  real list_y[] = '{0.0, -0.5, 0.5, -0.25, 0.25, -0.75, 0.75, -7.8, 12.3, 25.2, -20.6, -31.7, 31.2,
                    -60.0, 33.0, -40.0, 50.0, -3.0, 3.0, -0.2501, 0.7499};
  real list_w[] = '{0.0, 0.5, -0.5, 0.75, -0.25, 0.25, -0.75, 3.1, -15.4, 9.9, -27.5, 17.0, -2.2,
                    0.6, -33.5, 35.0, -60.0, 3.0, -3.0, 0.7499, -0.2501};

  integer seed = 20240;
  function automatic real rnd(input real span);
    return span * ($itor($random(seed) % 10000) / 10000.0);
  endfunction

  initial begin : run
    real v;
    finished = 1'b0;
    $timeformat(-9, 0, " ns", 0);
    // Reset test: rst_n low from time 0 (bias_ok low), every output known at the first clock.
    @(posedge clk);
    #1;
    reset_unknowns = unknown_outputs();
    if (reset_unknowns != 0)
      $display("FAIL %s: %0d outputs unknown at the first clock in reset: %b",
               NAME, reset_unknowns, outs);
    armed_known = 1;
    check_reset_values("first clock in reset");
    // bias_ok high but rst_n low, then rst_n high but bias_ok low: no search starts.
    bias_ok = 1'b1;
    repeat (20) @(posedge clk);
    #1 check_reset_values("rst_n low, bias_ok high");
    bias_ok = 1'b0;
    #13 rst_n = 1'b1;
    repeat (300) begin
      @(posedge clk);
      #1 check_reset_values("rst_n high, bias_ok low");
    end

    if (MODE == 2) begin
      for (int i = 0; i < list_x.size(); i++)
        if (list_x[i] >= 2.0 || list_x[i] <= -2.0) search(list_x[i], list_y[i], list_w[i], 0, 0);
    end else begin
      for (int i = 0; i < list_x.size(); i++) search(list_x[i], list_y[i], list_w[i]);
      for (int i = 0; i < (MODE == 0 ? 60 : 10); i++) search(rnd(36.0), rnd(36.0), rnd(36.0));
    end

    if (MODE == 0) begin
      // Sweeps across and beyond the whole range, in steps that land on and beside the edges.
      for (v = -34.0; v <= 34.0; v = v + 0.125) search(v, 1.3, -0.7);
      for (v = -34.0; v <= 34.0; v = v + 0.25) search(-2.1, v, 0.4);
      for (v = -34.0; v <= 34.0; v = v + 0.25) search(0.9, -1.6, v);
      // Waits for bias_ok after the release of reset, up to 5 us (the budget's case).
      search(5.5, -9.25, 14.0, 1);
      search(-5.5, 9.0, -14.0, 17);
      search(21.0, -13.0, 6.6, 50);
      // bias_ok dropped during the Y trim, a 20 ns glitch during the X trim, rst_n during the
      // output trim: each returns every output to reset and the search restarts.
      interrupt(7.0, -11.0, 2.5, 60, 1000.0, 0);
      interrupt(-4.0, 6.0, -9.5, 20, 20.0, 0);
      interrupt(1.0, 2.0, -3.0, 95, 350.0, 1);
    end
    finished = 1'b1;
  end

endmodule
