`timescale 1ns / 1ns
module sar #(
    // decision table {W, Y, X}: a decision raises its trim's correction when cmp equals the
    // trim's entry. cmp = 1 reads a negative offset in the state pair, and every DAC raises its
    // offset with its code.
    parameter logic [2:0]  POLARITY      = 3'b111,
    // cycles in each state of a decision: every coarse step and the X trim's tracking steps,
    // and states A and B of the Y trim's tracking steps, whose state pair reverses X and
    // settles slowest
    parameter int unsigned COARSE_CYCLES = 2,
    parameter int unsigned Y_FINE_A      = 3,
    parameter int unsigned Y_FINE_B      = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       cmp,
    output logic [3:0] x_sel,
    output logic [3:0] y_sel,
    output logic       sample,
    output logic       latch,
    output logic       swap,
    output logic       comp_en,
    output logic [5:0] code_x,
    output logic [5:0] code_y,
    output logic [5:0] code_w,
    output logic       half_x,
    output logic       half_y,
    output logic       half_w,
    output logic       done,
    output logic       sat
);

  // decision table and timing
  localparam logic POL_X = POLARITY[0];
  localparam logic POL_Y = POLARITY[1];
  localparam logic POL_W = POLARITY[2];

  localparam int unsigned SETTLE_CYCLES = 2;
  localparam int unsigned Y_FINE_SUM = Y_FINE_A + Y_FINE_B;
  localparam int unsigned DECISION_MAX = (Y_FINE_SUM > 2 * COARSE_CYCLES) ? Y_FINE_SUM : 2 * COARSE_CYCLES;
  localparam int unsigned CNT_W = $clog2(DECISION_MAX + SETTLE_CYCLES);

  // one-hot mux selects
  localparam logic [3:0] SEL_NORM = 4'b0001;
  localparam logic [3:0] SEL_ZERO = 4'b0010;
  localparam logic [3:0] SEL_POS  = 4'b0100;
  localparam logic [3:0] SEL_NEG  = 4'b1000;

  localparam logic [1:0] TRIM_X = 2'd0;
  localparam logic [1:0] TRIM_Y = 2'd1;
  localparam logic [1:0] TRIM_W = 2'd2;

  // The correction is held in half-LSB units: code = corr[6:1], half unit = corr[0].
  // X and Y: five binary steps to 1 LSB, then eight half-LSB tracking steps whose
  // corrections are averaged, so that no single noisy decision sets the code.
  // W: the five binary steps alone, to 1 LSB, well inside its 4 mV of allowed offset.
  localparam logic [6:0] CORR_RESET = 7'd64;
  localparam logic [3:0] LAST_XY    = 4'd12;
  localparam logic [3:0] LAST_W     = 4'd4;
  localparam logic [3:0] FIRST_AVG  = 4'd5;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    DECIDE,
    DONE
  } phase_t;

  function automatic logic [6:0] step_of(input logic [3:0] k);
    return (k < 4'd5) ? 7'd32 >> k : 7'd1;
  endfunction

  function automatic logic [3:0] last_of(input logic [1:0] t);
    return (t == TRIM_W) ? LAST_W : LAST_XY;
  endfunction

  // cycles in states A and B of decision k
  function automatic logic [CNT_W-1:0] a_cycles(input logic [1:0] t, input logic [3:0] k);
    return (t == TRIM_Y && k >= 4'd5) ? CNT_W'(Y_FINE_A) : CNT_W'(COARSE_CYCLES);
  endfunction

  function automatic logic [CNT_W-1:0] b_cycles(input logic [1:0] t, input logic [3:0] k);
    return (t == TRIM_Y && k >= 4'd5) ? CNT_W'(Y_FINE_B) : CNT_W'(COARSE_CYCLES);
  endfunction

  function automatic logic polarity(input logic [1:0] t);
    case (t)
      TRIM_X:  return POL_X;
      TRIM_Y:  return POL_Y;
      default: return POL_W;
    endcase
  endfunction

  function automatic logic [6:0] moved(input logic [6:0] c, input logic up, input logic [6:0] s);
    if (up) return (c > 7'd127 - s) ? 7'd127 : c + s;
    return (c < s) ? 7'd0 : c - s;
  endfunction

  function automatic logic railed(input logic [6:0] c);
    return (c <= 7'd1) || (c >= 7'd126);
  endfunction

  // reset asserted at once, released after two clocks
  logic       arst_n;
  logic [1:0] sync;
  logic       run_n;

  assign arst_n = rst_n & bias_ok;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) sync <= 2'b00;
    else         sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // search state
  phase_t           phase, phase_d;
  logic [1:0]       trim, trim_d;
  logic [3:0]       k, k_d;
  logic [CNT_W-1:0] cnt, cnt_d;
  logic [6:0]       corr_x, corr_y, corr_w;
  logic [6:0]       corr_x_d, corr_y_d, corr_w_d;
  logic [9:0]       acc, acc_d;
  logic             sat_d;

  logic [6:0]       corr, corr_next, result;
  logic             up;
  logic             decision_end;

  always_comb begin
    case (trim)
      TRIM_X:  corr = corr_x;
      TRIM_Y:  corr = corr_y;
      default: corr = corr_w;
    endcase
  end

  // cmp is valid from 30 ns after latch rises at the falling edge, so it is read directly at
  // the rising edge that ends the decision
  assign up           = (cmp == polarity(trim));
  assign corr_next    = moved(corr, up, step_of(k));
  assign decision_end = (cnt == a_cycles(trim, k) + b_cycles(trim, k) - 1'b1);

  // the trim's last decision ends with the tracking average, rounded (W ends on its last step)
  always_comb begin
    if (k == last_of(trim) && trim != TRIM_W) result = 7'((acc + 10'(corr_next) + 10'd4) >> 3);
    else                                      result = corr_next;
  end

  always_comb begin
    phase_d  = phase;
    trim_d   = trim;
    k_d      = k;
    cnt_d    = cnt + 1'b1;
    corr_x_d = corr_x;
    corr_y_d = corr_y;
    corr_w_d = corr_w;
    acc_d    = acc;
    sat_d    = sat;
    case (phase)
      IDLE: begin
        phase_d = SETTLE;
        trim_d  = TRIM_X;
        cnt_d   = '0;
      end
      SETTLE: begin
        if (cnt == CNT_W'(SETTLE_CYCLES - 1)) begin
          phase_d = DECIDE;
          k_d     = '0;
          acc_d   = '0;
          cnt_d   = '0;
        end
      end
      DECIDE: begin
        if (decision_end) begin
          cnt_d = '0;
          k_d   = k + 1'b1;
          if (k >= FIRST_AVG) acc_d = acc + 10'(corr_next);
          case (trim)
            TRIM_X:  corr_x_d = result;
            TRIM_Y:  corr_y_d = result;
            default: corr_w_d = result;
          endcase

          if (k == last_of(trim)) begin
            if (trim == TRIM_W) begin
              phase_d = DONE;
              sat_d   = railed(corr_x) | railed(corr_y) | railed(result);
            end else begin
              phase_d = SETTLE;
              trim_d  = trim + 1'b1;
            end
          end
        end
      end
      default: begin  // DONE holds until reset
        cnt_d = cnt;
      end
    endcase
  end

  // outputs decoded from the next state
  logic [3:0] x_sel_d, y_sel_d;
  logic       sample_rise_d, latch_last_d, swap_d, comp_en_d, done_d;
  logic       in_b_d;
  logic [CNT_W-1:0] a_d, b_d;

  always_comb begin
    x_sel_d       = SEL_NORM;
    y_sel_d       = SEL_NORM;
    sample_rise_d = 1'b0;
    latch_last_d  = 1'b0;
    swap_d        = 1'b0;
    comp_en_d     = 1'b0;
    done_d        = 1'b0;
    a_d           = a_cycles(trim_d, k_d);
    b_d           = b_cycles(trim_d, k_d);
    in_b_d        = (phase_d == DECIDE) && (cnt_d >= a_d);
    case (phase_d)
      SETTLE, DECIDE: begin
        comp_en_d = 1'b1;
        // state pairs A and B
        case (trim_d)
          TRIM_X: begin
            x_sel_d = SEL_ZERO;
            y_sel_d = in_b_d ? SEL_NEG : SEL_POS;
          end
          TRIM_Y: begin
            x_sel_d = in_b_d ? SEL_NEG : SEL_POS;
            y_sel_d = SEL_ZERO;
          end
          default: begin
            x_sel_d = SEL_ZERO;
            y_sel_d = SEL_ZERO;
            swap_d  = in_b_d;
          end
        endcase
        if (phase_d == DECIDE) begin
          sample_rise_d = !in_b_d;
          latch_last_d  = (cnt_d == a_d + b_d - 1'b1);
        end
      end
      DONE: done_d = 1'b1;
      default: ;
    endcase
  end

  // sample falls on the falling edge half a cycle before state B, and latch rises on the
  // falling edge half a cycle before the decision ends. each is the AND of two flops on
  // opposite edges, whose changes are half a cycle apart, so neither can glitch.
  logic sample_rise;
  logic sample_keep;
  logic latch_last;
  logic latch_half;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase       <= IDLE;
      trim        <= TRIM_X;
      k           <= '0;
      cnt         <= '0;
      corr_x      <= CORR_RESET;
      corr_y      <= CORR_RESET;
      corr_w      <= CORR_RESET;
      acc         <= '0;
      sat         <= 1'b0;
      x_sel       <= SEL_NORM;
      y_sel       <= SEL_NORM;
      sample_rise <= 1'b0;
      latch_last  <= 1'b0;
      swap        <= 1'b0;
      comp_en     <= 1'b0;
      done        <= 1'b0;
    end else begin
      phase       <= phase_d;
      trim        <= trim_d;
      k           <= k_d;
      cnt         <= cnt_d;
      corr_x      <= corr_x_d;
      corr_y      <= corr_y_d;
      corr_w      <= corr_w_d;
      acc         <= acc_d;
      sat         <= sat_d;
      x_sel       <= x_sel_d;
      y_sel       <= y_sel_d;
      sample_rise <= sample_rise_d;
      latch_last  <= latch_last_d;
      swap        <= swap_d;
      comp_en     <= comp_en_d;
      done        <= done_d;
    end
  end

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      sample_keep <= 1'b1;
      latch_half  <= 1'b0;
    end else begin
      sample_keep <= !((phase == DECIDE) && (cnt == a_cycles(trim, k) - 1'b1));
      latch_half  <= (phase == DECIDE) && decision_end;
    end
  end

  assign sample = sample_rise & sample_keep;
  assign latch  = latch_last & latch_half;

  assign code_x = corr_x[6:1];
  assign code_y = corr_y[6:1];
  assign code_w = corr_w[6:1];
  assign half_x = corr_x[0];
  assign half_y = corr_y[0];
  assign half_w = corr_w[0];

endmodule
