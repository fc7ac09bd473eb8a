`timescale 1ns / 1ps
module sar_tb;

  // 10 MHz cycles of simulated time before the bench gives up
  localparam int CYCLE_LIMIT = 400000;

  wire [10:0] finished;

  // the design as synthesised, ideal path
  sar_env #(.NAME("main"), .PLAN(0), .OWN_PARAMETERS(1'b1)) e_main (.finished(finished[0]));

  // gain spread ends, nonlinearity, comparator residual and decision noise
  sar_env #(.NAME("budget"), .PLAN(1), .OWN_PARAMETERS(1'b1), .K(0.99), .CODE_ZERO(31.75),
            .X3Y(0.015), .XY3(0.005), .X2(0.009), .X3(0.003), .CMP_OFFSET(0.25e-3),
            .CMP_NOISE(0.5e-3), .SEED(11))
      e_budget (.finished(finished[1]));
  sar_env #(.NAME("estimate"), .PLAN(1), .OWN_PARAMETERS(1'b1), .K(1.12), .X3Y(-0.015),
            .XY3(-0.005), .X2(-0.009), .X3(-0.003), .CMP_OFFSET(-0.25e-3), .CMP_NOISE(1.1e-3),
            .SEED(23))
      e_estimate (.finished(finished[2]));

  // one table entry flipped, and that DAC wired the other way
  sar_env #(.NAME("flip_x"), .PLAN(2), .POLARITY(3'b110), .X_LSB(-1.0e-3))
      e_flip_x (.finished(finished[3]));
  sar_env #(.NAME("flip_y"), .PLAN(2), .POLARITY(3'b101), .Y_LSB(-1.0e-3))
      e_flip_y (.finished(finished[4]));
  sar_env #(.NAME("flip_w"), .PLAN(2), .POLARITY(3'b011), .W_LSB(-1.0e-3))
      e_flip_w (.finished(finished[5]));

  // every entry flipped, comparator output inverted
  sar_env #(.NAME("flip_cmp"), .PLAN(2), .POLARITY(3'b000), .CMP_INV(1'b1))
      e_flip_cmp (.finished(finished[6]));

  // other state lengths, without and with decision noise
  sar_env #(.NAME("y_fine22"), .PLAN(2), .Y_FINE_A(2), .Y_FINE_B(2)) e_extra1 (.finished(finished[7]));
  sar_env #(.NAME("y_fine43_noisy"), .PLAN(2), .Y_FINE_A(4), .Y_FINE_B(3), .CMP_NOISE(0.5e-3),
            .SEED(37))
      e_extra2 (.finished(finished[8]));

  // the X entry flipped alone must spoil the X search and nothing else
  sar_env #(.NAME("wrong_x"), .PLAN(3), .POLARITY(3'b110)) e_wrong_x (.finished(finished[9]));

  // comparator residual of the other sign with noise, default design
  sar_env #(.NAME("noisy"), .PLAN(1), .OWN_PARAMETERS(1'b1), .CMP_OFFSET(-0.25e-3),
            .CMP_NOISE(1.1e-3), .SEED(5)) e_noisy (.finished(finished[10]));

  integer cases, misses, failures, reset_unknowns;

  initial begin
    wait (&finished);
    cases = e_main.cases + e_budget.cases + e_estimate.cases + e_flip_x.cases + e_flip_y.cases
          + e_flip_w.cases + e_flip_cmp.cases + e_extra1.cases + e_extra2.cases
          + e_wrong_x.cases + e_noisy.cases;
    misses = e_main.misses + e_budget.misses + e_estimate.misses + e_flip_x.misses
           + e_flip_y.misses + e_flip_w.misses + e_flip_cmp.misses + e_extra1.misses
           + e_extra2.misses + e_wrong_x.misses + e_noisy.misses;
    failures = e_main.fails + e_budget.fails + e_estimate.fails + e_flip_x.fails
             + e_flip_y.fails + e_flip_w.fails + e_flip_cmp.fails + e_extra1.fails
             + e_extra2.fails + e_wrong_x.fails + e_noisy.fails;
    reset_unknowns = e_main.reset_unknowns + e_budget.reset_unknowns + e_estimate.reset_unknowns
                   + e_flip_x.reset_unknowns + e_flip_y.reset_unknowns
                   + e_flip_w.reset_unknowns + e_flip_cmp.reset_unknowns
                   + e_extra1.reset_unknowns + e_extra2.reset_unknowns
                   + e_wrong_x.reset_unknowns + e_noisy.reset_unknowns;
    $display("cases = %0d", cases);
    $display("misses = %0d", misses);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("sar_tb finished after %0d cycles", int'($realtime / 100.0));
    $finish;
  end

  initial begin
    repeat (CYCLE_LIMIT) #100;
    $display("sar_tb time-out after %0d cycles", CYCLE_LIMIT);
    $fatal(1);
  end

endmodule


module sar_env #(
    parameter              NAME           = "main",
    parameter int          PLAN           = 0,
    parameter bit          OWN_PARAMETERS = 1'b0,
    parameter logic [2:0]  POLARITY       = 3'b111,
    parameter int unsigned COARSE_CYCLES  = 2,
    parameter int unsigned Y_FINE_A       = 3,
    parameter int unsigned Y_FINE_B       = 4,
    parameter real         K              = 1.0,
    parameter real         X_LSB          = 1.0e-3,
    parameter real         Y_LSB          = 1.0e-3,
    parameter real         W_LSB          = 1.0e-3,
    parameter real         CODE_ZERO      = 32.0,
    parameter real         X3Y            = 0.0,
    parameter real         XY3            = 0.0,
    parameter real         X2             = 0.0,
    parameter real         X3             = 0.0,
    // at the comparator's input, where A - B is 2k times the X or Y offset and twice the W offset
    parameter real         CMP_OFFSET     = 0.0,
    parameter real         CMP_NOISE      = 0.0,
    parameter bit          CMP_INV        = 1'b0,
    parameter int          SEED           = 1
) (
    output logic finished
);

  localparam real VREF       = 0.4;
  localparam real PIN_X      = 0.123;
  localparam real PIN_Y      = -0.211;
  // a state stands this long before sample falls (A) or latch rises (B)
  localparam real T_COARSE   = (COARSE_CYCLES - 0.5) * 100.0 - 1.0;
  localparam real T_Y_A      = (Y_FINE_A - 0.5) * 100.0 - 1.0;
  localparam real T_Y_B      = (Y_FINE_B - 0.5) * 100.0 - 1.0;
  localparam real T_CLK      = 100.0;
  localparam int  BUDGET     = 200;
  // X and Y: 5 coarse and 8 tracking decisions; W: 5 coarse; each trim starts with 2 settling
  // cycles; only the Y trim's tracking decisions take longer states
  localparam int  DECISIONS_XY = 13;
  localparam int  DECISIONS_W  = 5;
  localparam int  EXPECTED   = 2 + 1 + (2 + 13 * 2 * COARSE_CYCLES)
                               + (2 + 5 * 2 * COARSE_CYCLES + 8 * (Y_FINE_A + Y_FINE_B))
                               + (2 + 5 * 2 * COARSE_CYCLES);
  localparam int  MAX_MSG    = 20;

  integer fails = 0, reset_unknowns = 0, cases = 0, misses = 0, msgs = 0, unknown_msgs = 0;

  // case bookkeeping
  int    case_id = 0;
  int    case_fails = 0;
  string case_text = "reset test";

  task automatic fail(input string what);
    fails = fails + 1;
    case_fails = case_fails + 1;
    if (msgs < MAX_MSG) $display("FAIL %s case %0d at %0t: %s", NAME, case_id, $realtime, what);
    msgs = msgs + 1;
  endtask

  task automatic case_begin(input string text);
    case_id = case_id + 1;
    case_fails = 0;
    case_text = text;
  endtask

  task automatic case_end();
    cases = cases + 1;
    if (case_fails != 0) begin
      misses = misses + 1;
      $display("miss %s case %0d: %s, %0d failed checks", NAME, case_id, case_text, case_fails);
    end
  endtask

  // design under test
  logic clk = 1'b0, rst_n, bias_ok, cmp;
  wire [3:0] x_sel, y_sel;
  wire sample, latch, swap, comp_en, half_x, half_y, half_w, done, sat;
  wire [5:0] code_x, code_y, code_w;

  if (OWN_PARAMETERS) begin : g_dut
    sar dut (
        .clk, .rst_n, .bias_ok, .cmp, .x_sel, .y_sel, .sample, .latch, .swap, .comp_en,
        .code_x, .code_y, .code_w, .half_x, .half_y, .half_w, .done, .sat);
  end else begin : g_dut
    sar #(.POLARITY(POLARITY), .COARSE_CYCLES(COARSE_CYCLES), .Y_FINE_A(Y_FINE_A),
          .Y_FINE_B(Y_FINE_B)) dut (
        .clk, .rst_n, .bias_ok, .cmp, .x_sel, .y_sel, .sample, .latch, .swap, .comp_en,
        .code_x, .code_y, .code_w, .half_x, .half_y, .half_w, .done, .sat);
  end

  always #(T_CLK / 2) clk = ~clk;

  wire [34:0] outs = {sat, done, half_w, half_y, half_x, code_w, code_y, code_x,
                      comp_en, swap, latch, sample, y_sel, x_sel};

  // analog path
  analog_model #(.k(K), .vref(VREF), .x_lsb(X_LSB), .y_lsb(Y_LSB), .w_lsb(W_LSB),
                 .code_zero(CODE_ZERO), .x3y(X3Y), .xy3(XY3), .x2(X2), .x3(X3)) model ();

  localparam logic [3:0] NORM = 4'b0001, ZERO = 4'b0010, POS = 4'b0100, NEG = 4'b1000;

  function automatic real mux_out(input logic [3:0] s, input real pin);
    case (s)
      ZERO:    return 0.0;
      POS:     return VREF;
      NEG:     return -VREF;
      default: return pin;
    endcase
  endfunction

  function automatic real seen_now();
    real w;
    w = model.w(mux_out(x_sel, PIN_X), mux_out(y_sel, PIN_Y), model.trim(code_x, half_x),
                model.trim(code_y, half_y), model.trim(code_w, half_w));
    return swap ? -w : w;
  endfunction

  // state of the muxes: 2 * trim + 1 in state B, trims 0 X, 1 Y, 2 W, -1 for none
  function automatic int state_of(input logic [3:0] xs, ys, input logic sw);
    if (xs == ZERO && ys == POS && !sw) return 0;
    if (xs == ZERO && ys == NEG && !sw) return 1;
    if (xs == POS && ys == ZERO && !sw) return 2;
    if (xs == NEG && ys == ZERO && !sw) return 3;
    if (xs == ZERO && ys == ZERO && !sw) return 4;
    if (xs == ZERO && ys == ZERO && sw) return 5;
    return -1;
  endfunction

  // comparator
  integer noise_seed = SEED;
  real    held = 0.0;
  real    worst_error [3];

  function automatic real decision_noise();
    if (CMP_NOISE == 0.0) return 0.0;
    return 1.0e-9 * $itor($dist_normal(noise_seed, 0, int'(CMP_NOISE * 1.0e9)));
  endfunction

  always @(negedge sample) held = seen_now();

  initial cmp = 1'bx;
  // the decision the logic latched, by trim
  logic   last_out [3];

  always @(posedge latch) begin : comparator
    real e;
    int s;
    logic out;
    e = CMP_OFFSET + decision_noise();
    s = state_of(x_sel, y_sel, swap);
    if (s >= 0 && (e < 0.0 ? -e : e) > worst_error[s / 2]) worst_error[s / 2] = (e < 0.0 ? -e : e);
    out = ((held - seen_now() + e) < 0.0) ^ CMP_INV;
    #5 if (latch) begin
      cmp = out;
      if (s >= 0) last_out[s / 2] = out;
    end
  end
  always @(negedge latch) cmp = 1'bx;

  // protocol monitor
  realtime t_mux = 0, t_code = 0;
  always @(x_sel or y_sel or swap) t_mux = $realtime;
  always @(code_x or code_y or code_w or half_x or half_y or half_w) t_code = $realtime;

  // a trim's correction in half-LSB units: {code, half unit}
  function automatic logic [6:0] corr_of(input int t);
    case (t)
      0: return {code_x, half_x};
      1: return {code_y, half_y};
      default: return {code_w, half_w};
    endcase
  endfunction

  // the search's steps in half-LSB units: binary to 1 LSB, then X and Y track in half LSBs
  function automatic int step_of(input int t, input int k);
    return (k < 5) ? 32 >> k : 1;
  endfunction

  function automatic int last_decisions(input int t);
    return (t == 2) ? DECISIONS_W : DECISIONS_XY;
  endfunction

  function automatic bit is_long(input int t, input int k);
    return t == 1 && k >= 5;
  endfunction

  bit          checking = 0;
  int          trim_a = -1;
  logic [17:0] codes_a;
  logic [2:0]  halves_a;
  int          decisions [3];
  int          last_trim = -1;
  logic [6:0]  last_corr [3];
  // trims as each trim's first decision saw them, in LSB
  real         seen_tx [3], seen_ty [3], seen_tw [3];
  logic [20:0] seen_state [3];

  always @(negedge sample) if (checking) begin : at_sample_fall
    int s, t;
    real need;
    s = state_of(x_sel, y_sel, swap);
    t = (s < 0) ? -1 : s / 2;
    if (s < 0 || s % 2 == 1)
      fail($sformatf("sample fell outside a state A (x_sel %b y_sel %b swap %b)", x_sel, y_sel, swap));
    if (!comp_en) fail("sample fell with comp_en low");
    need = (t >= 0 && is_long(t, decisions[t])) ? T_Y_A : T_COARSE;
    if ($realtime - t_mux < need)
      fail($sformatf("state A stood %0.0f ns before sample fell", $realtime - t_mux));
    if ($realtime - t_code < need)
      fail($sformatf("codes stood %0.0f ns before sample fell", $realtime - t_code));
    trim_a   = t;
    codes_a  = {code_w, code_y, code_x};
    halves_a = {half_w, half_y, half_x};
  end

  always @(posedge latch) if (checking) begin : at_latch_rise
    int s, t, k, expect_corr;
    real need;
    logic [6:0] c;
    logic [20:0] others;
    s = state_of(x_sel, y_sel, swap);
    t = (s < 0) ? -1 : s / 2;
    if (s < 0 || s % 2 == 0 || t != trim_a)
      fail($sformatf("latch rose outside state B of the trim sampled (x_sel %b y_sel %b swap %b)",
                     x_sel, y_sel, swap));
    if (sample) fail("latch rose while sampling");
    if (!comp_en) fail("latch rose with comp_en low");
    need = (t >= 0 && is_long(t, decisions[t])) ? T_Y_B : T_COARSE;
    if ($realtime - t_mux < need)
      fail($sformatf("state B stood %0.0f ns before latch rose", $realtime - t_mux));
    if ({code_w, code_y, code_x} !== codes_a || {half_w, half_y, half_x} !== halves_a)
      fail("codes changed between sample and latch");
    if (t >= 0) begin
      if (t < last_trim) fail($sformatf("trim %0d searched after trim %0d", t, last_trim));
      last_trim = t;

      // each trial is the last one moved by its step, the way the last decision said
      k = decisions[t];
      c = corr_of(t);
      if (k >= last_decisions(t)) begin
        fail($sformatf("trim %0d: more than %0d decisions", t, last_decisions(t)));
      end else begin
        if (k == 0) begin
          expect_corr = 64;
        end else begin
          expect_corr = int'(last_corr[t])
                      + ((last_out[t] == POLARITY[t]) ? step_of(t, k - 1) : -step_of(t, k - 1));
          expect_corr = expect_corr < 0 ? 0 : expect_corr > 127 ? 127 : expect_corr;
        end
        if (c !== 7'(expect_corr))
          fail($sformatf("trim %0d decision %0d: trial %0d, expected %0d", t, k, c, expect_corr));
      end
      last_corr[t] = c;
      decisions[t] = k + 1;

      // later trims at reset
      if (t < 1 && (code_y !== 6'd32 || half_y !== 1'b0)) fail("code_y moved before its trim");
      if (t < 2 && (code_w !== 6'd32 || half_w !== 1'b0)) fail("code_w moved before its trim");

      // the other trims hold through the trim
      others = {code_w, half_w, code_y, half_y, code_x, half_x};
      case (t)
        0: others[6:0] = '0;
        1: others[13:7] = '0;
        default: others[20:14] = '0;
      endcase
      if (k == 0) begin
        seen_state[t] = others;
        seen_tx[t] = model.trim(code_x, half_x);
        seen_ty[t] = model.trim(code_y, half_y);
        seen_tw[t] = model.trim(code_w, half_w);
      end else if (others !== seen_state[t]) begin
        fail($sformatf("trim %0d: another trim moved during its search", t));
      end
    end
  end

  always @(posedge sample) if (checking && latch) fail("sample rose while latched");

  // every output known on every edge once the reset test has passed
  bit armed_known = 0;
  always @(clk) if (armed_known && (^outs === 1'bx)) fail($sformatf("unknown output %b", outs));

  always @(posedge clk) #1 if (armed_known && ($countones(x_sel) != 1 || $countones(y_sel) != 1))
    fail($sformatf("mux select not one-hot: x_sel %b y_sel %b", x_sel, y_sel));

  // reset test
  function automatic int unknown_outputs();
    return int'($isunknown(x_sel)) + int'($isunknown(y_sel)) + int'($isunknown(sample))
         + int'($isunknown(latch)) + int'($isunknown(swap)) + int'($isunknown(comp_en))
         + int'($isunknown(code_x)) + int'($isunknown(code_y)) + int'($isunknown(code_w))
         + int'($isunknown(half_x)) + int'($isunknown(half_y)) + int'($isunknown(half_w))
         + int'($isunknown(done)) + int'($isunknown(sat));
  endfunction

  task automatic check_reset_values(input string when);
    int n;
    n = unknown_outputs();
    reset_unknowns = reset_unknowns + n;
    if (n != 0 && unknown_msgs < MAX_MSG)
      $display("UNKNOWN %s case %0d, %s: %0d outputs x or z: %b", NAME, case_id, when, n, outs);
    if (n != 0) unknown_msgs = unknown_msgs + 1;
    if (x_sel !== NORM || y_sel !== NORM || sample !== 1'b0 || latch !== 1'b0 || swap !== 1'b0
        || comp_en !== 1'b0 || code_x !== 6'd32 || code_y !== 6'd32 || code_w !== 6'd32
        || half_x !== 1'b0 || half_y !== 1'b0 || half_w !== 1'b0 || done !== 1'b0 || sat !== 1'b0)
      fail($sformatf("%s: outputs %b are not the reset values", when, outs));
  endtask

  // expected codes: the comparator's A - B in trim t's state pair, that trim at continuous
  // code c with its half unit off, the others as its first decision saw them
  function automatic real pair_difference(input int t, input real c);
    real a, b;
    case (t)
      0: begin
        a = model.w(0.0, VREF, c - CODE_ZERO, seen_ty[0], seen_tw[0]);
        b = model.w(0.0, -VREF, c - CODE_ZERO, seen_ty[0], seen_tw[0]);
      end
      1: begin
        a = model.w(VREF, 0.0, seen_tx[1], c - CODE_ZERO, seen_tw[1]);
        b = model.w(-VREF, 0.0, seen_tx[1], c - CODE_ZERO, seen_tw[1]);
      end
      default: begin
        a = model.w(0.0, 0.0, seen_tx[2], seen_ty[2], c - CODE_ZERO);
        b = -a;
      end
    endcase
    return a - b;
  endfunction

  // continuous code of the null, far outside 0 to 63 when the trim cannot reach it
  function automatic real null_code(input int t);
    real lo, hi, mid, d_lo, d_mid;
    bit  rising;
    lo = -300.0;
    hi = 364.0;
    d_lo = pair_difference(t, lo);
    rising = pair_difference(t, hi) > d_lo;
    if ((d_lo < 0.0) == (pair_difference(t, hi) < 0.0))
      return ((d_lo < 0.0) == rising) ? 1.0e6 : -1.0e6;
    repeat (60) begin
      mid = 0.5 * (lo + hi);
      d_mid = pair_difference(t, mid);
      if ((d_mid < 0.0) == (d_lo < 0.0)) begin
        lo = mid;
        d_lo = d_mid;
      end else begin
        hi = mid;
      end
    end
    return 0.5 * (lo + hi);
  endfunction

  // The correction is code + half/2 (LSB). Without comparator error the X and Y searches end
  // within half an LSB of the null. A decision error e, |e| at most E in LSB (|e| over the
  // difference's step per code), lets the tracking wander within E + 1/2 of the null; its
  // average is rounded to half an LSB, so the bound is E + 3/4. W's binary search ends within
  // E + 1 LSB. The null is clipped to the range, 0 to 63.5.
  function automatic real clip(input real c);
    return c < 0.0 ? 0.0 : c > 63.5 ? 63.5 : c;
  endfunction

  task automatic check_code(input int t, input string which, input logic [6:0] corr,
                            input bit expect_null);
    real null_at, step, err, bound, found;
    bit  hit;
    null_at = null_code(t);
    step = pair_difference(t, clip(null_at) + 0.5) - pair_difference(t, clip(null_at) - 0.5);
    step = step < 0.0 ? -step : step;
    err = worst_error[t] / step;
    if (t == 2) bound = err + 1.0 + 1.0e-6;
    else        bound = (err == 0.0) ? 0.5 + 1.0e-6 : err + 0.75 + 1.0e-6;
    found = 0.5 * $itor(corr);
    hit = (found - clip(null_at) <= bound) && (clip(null_at) - found <= bound);
    if (expect_null && !hit)
      fail($sformatf("%s correction %0.1f, expected %0.3f +/- %0.3f (null at code %0.3f)",
                     which, found, clip(null_at), bound, null_at));
    if (!expect_null && hit)
      fail($sformatf("%s correction %0.1f found its null at %0.3f with a wrong table entry",
                     which, found, null_at));
  endtask

  task automatic check_done(input bit expect_x);
    logic [34:0] snap;
    if (decisions[0] != DECISIONS_XY || decisions[1] != DECISIONS_XY
        || decisions[2] != DECISIONS_W) begin
      fail($sformatf("decisions per trim %0d %0d %0d, not %0d %0d %0d", decisions[0],
                     decisions[1], decisions[2], DECISIONS_XY, DECISIONS_XY, DECISIONS_W));
    end else begin
      if ({code_x, half_x} !== seen_state[1][6:0] || {code_x, half_x} !== seen_state[2][6:0]
          || {code_y, half_y} !== seen_state[2][13:7])
        fail("a code moved after its trim");
      check_code(0, "X", {code_x, half_x}, expect_x);
      check_code(1, "Y", {code_y, half_y}, 1'b1);
      check_code(2, "W", {code_w, half_w}, 1'b1);
    end
    if (sat !== ((code_x == 0) || (code_x == 63) || (code_y == 0) || (code_y == 63)
                 || (code_w == 0) || (code_w == 63)))
      fail($sformatf("sat %b with codes %0d %0d %0d", sat, code_x, code_y, code_w));

    // after done: muxes normal, comparator off, codes hold
    snap = outs;
    repeat (8) begin
      @(posedge clk);
      #1;
      if (x_sel !== NORM || y_sel !== NORM || comp_en !== 1'b0 || sample !== 1'b0
          || latch !== 1'b0 || swap !== 1'b0 || done !== 1'b1)
        fail($sformatf("after done: outputs %b", outs));
      if (outs !== snap) fail("outputs moved after done");
    end
  endtask

  task automatic arm(input real xo, yo, wo);
    model.x_offset = 1.0e-3 * xo;
    model.y_offset = 1.0e-3 * yo;
    model.w_offset = 1.0e-3 * wo;
    trim_a = -1;
    last_trim = -1;
    decisions = '{0, 0, 0};
    worst_error = '{0.0, 0.0, 0.0};
    seen_state = '{'0, '0, '0};
  endtask

  // one search: offsets in mV, bias_wait cycles from the release of rst_n to bias_ok
  task automatic search(input real xo, yo, wo, input int bias_wait = 0, input bit expect_x = 1);
    int n;
    case_begin($sformatf("offsets x %0.3f y %0.3f w %0.3f mV, bias_ok wait %0d", xo, yo, wo,
                         bias_wait));
    checking = 0;
    rst_n = 1'b0;
    bias_ok = (bias_wait == 0);
    arm(xo, yo, wo);
    repeat (3) @(posedge clk);
    #1 check_reset_values("in reset");
    checking = 1;
    @(negedge clk);
    #17 rst_n = 1'b1;
    n = 0;
    while (!done && n <= BUDGET + 20) begin
      @(posedge clk);
      n = n + 1;
      if (bias_wait > 0 && n == bias_wait) #37 bias_ok = 1'b1;
      #1;
      if (bias_ok && n < bias_wait + 2 && comp_en)
        fail("search started before bias_ok was synchronised");
      if (!bias_ok) check_reset_values("bias_ok low");
    end
    if (!done) begin
      fail($sformatf("no done within %0d cycles", BUDGET + 20));
    end else begin
      if (n > BUDGET) fail($sformatf("%0d cycles from reset release to done, budget %0d", n, BUDGET));
      if (n != bias_wait + EXPECTED)
        fail($sformatf("%0d cycles to done, expected %0d", n, bias_wait + EXPECTED));
      check_done(expect_x);
    end
    checking = 0;
    case_end();
  endtask

  // rst_n or bias_ok dropped for `low` ns after `after` cycles of a search, then a full search
  task automatic interrupt(input real xo, yo, wo, input int after, input real low, input bit use_rst);
    int n;
    case_begin($sformatf("offsets x %0.3f y %0.3f w %0.3f mV, %s low %0.0f ns after %0d cycles",
                         xo, yo, wo, use_rst ? "rst_n" : "bias_ok", low, after));
    checking = 0;
    rst_n = 1'b0;
    bias_ok = 1'b1;
    arm(xo, yo, wo);
    repeat (3) @(posedge clk);
    checking = 1;
    @(negedge clk);
    #17 rst_n = 1'b1;
    repeat (after) @(posedge clk);
    #23;
    if (comp_en !== 1'b1 || done !== 1'b0) fail("interrupt: no search was running");
    checking = 0;
    if (use_rst) rst_n = 1'b0; else bias_ok = 1'b0;
    #1 check_reset_values(use_rst ? "rst_n dropped" : "bias_ok dropped");
    #(low - 1.0);
    check_reset_values(use_rst ? "rst_n low" : "bias_ok low");
    arm(xo, yo, wo);
    checking = 1;
    if (use_rst) rst_n = 1'b1; else bias_ok = 1'b1;
    n = 0;
    while (!done && n <= BUDGET + 20) begin
      @(posedge clk);
      n = n + 1;
      #1;
    end
    if (n != EXPECTED)
      fail($sformatf("%0d cycles to done after the restart, expected %0d", n, EXPECTED));
    if (done) check_done(1'b1);
    checking = 0;
    case_end();
  endtask

  // offsets in mV: each trim alone across its range, its ends and beyond, both signs
  real edges[] = '{0.0, 0.25, -0.25, 0.5, -0.5, 0.75, -0.75, 1.0, -1.0, 3.0, -3.0, 7.8, -7.8,
                   16.0, -16.0, 24.6, -24.6, 31.0, -31.0, 31.25, -31.25, 31.5, -31.5, 31.75,
                   -31.75, 32.0, -32.0, 32.5, -32.5, 34.0, -34.0, 45.0, -45.0, 60.0, -60.0};
  // all together, every sign
  real together[] = '{31.2, 31.2, 31.2, 33.0, 33.0, 33.0, 12.3, 7.8, 20.6, 30.9, 0.6, 31.9};

  integer draw_seed = SEED + 1000;

  function automatic real draw(input real span);
    return 1.0e-3 * $itor($dist_uniform(draw_seed, -int'(span * 1000.0), int'(span * 1000.0)));
  endfunction

  task automatic run_list(input int randoms);
    foreach (edges[i]) search(edges[i], 0.0, 0.0);
    foreach (edges[i]) search(0.0, edges[i], 0.0);
    foreach (edges[i]) search(0.0, 0.0, edges[i]);
    for (int i = 0; i < together.size(); i += 3)
      for (int signs = 0; signs < 8; signs++)
        search(signs[0] ? -together[i] : together[i], signs[1] ? -together[i+1] : together[i+1],
               signs[2] ? -together[i+2] : together[i+2]);
    repeat (randoms) search(draw(36.0), draw(36.0), draw(36.0));
    interrupt(7.0, -11.0, 2.5, 60, 1000.0, 0);
  endtask

  initial begin : run
    real v;
    finished = 1'b0;
    $timeformat(-9, 0, " ns", 0);

    // reset from unknown inputs, asserted between clock edges
    #10 rst_n = 1'b0;
    #1 check_reset_values("rst_n asserted, no clock yet");
    @(posedge clk);
    #1 check_reset_values("first clock in reset");
    armed_known = 1;
    bias_ok = 1'b1;
    repeat (20) @(posedge clk);
    #1 check_reset_values("rst_n low, bias_ok high");
    bias_ok = 1'b0;
    #13 rst_n = 1'b1;
    repeat (300) begin
      @(posedge clk);
      #1 check_reset_values("rst_n high, bias_ok low");
    end
    if (case_fails != 0) $display("miss %s reset test, %0d failed checks", NAME, case_fails);

    case (PLAN)
      0: begin
        run_list(60);

        // sweeps across and beyond the whole range, in steps that land on and beside the edges
        for (v = -34.0; v <= 34.0; v = v + 0.125) search(v, 1.3, -0.7);
        for (v = -34.0; v <= 34.0; v = v + 0.25) search(-2.1, v, 0.4);
        for (v = -34.0; v <= 34.0; v = v + 0.25) search(0.9, -1.6, v);

        // bias_ok up to 4.3 us after the release of reset, all that the budget leaves
        search(5.5, -9.25, 14.0, 1);
        search(-5.5, 9.0, -14.0, 17);
        search(21.0, -13.0, 6.6, 43);

        // bias_ok dropped in the Y trim, a 20 ns glitch in the X trim, rst_n in the output trim
        interrupt(7.0, -11.0, 2.5, 60, 1000.0, 0);
        interrupt(-4.0, 6.0, -9.5, 20, 20.0, 0);
        interrupt(1.0, 2.0, -3.0, 95, 350.0, 1);
      end
      1: run_list(150);
      2: run_list(10);
      default: begin
        // X far from its null and from the rails, so a wrong X entry cannot land on the null
        foreach (edges[i])
          if (edges[i] >= 2.0 && edges[i] <= 25.0 || edges[i] <= -2.0 && edges[i] >= -25.0)
            search(edges[i], -edges[i] / 3.0, edges[i] / 2.0, 0, 1'b0);
      end
    endcase

    $display("env %s: %0d cases, %0d misses, %0d failures, %0d outputs unknown in reset checks",
             NAME, cases, misses, fails, reset_unknowns);
    finished = 1'b1;
  end

endmodule
