`timescale 1ns / 1ns
module sar #(
    // decision table {W, Y, X}: a trial bit is kept when cmp equals its trim's entry. cmp = 1
    // reads a negative offset in the state pair, and every DAC raises its offset with its code.
    parameter logic [2:0]  POLARITY     = 3'b111,
    // more settling in each state on bits 1 and 0
    parameter int unsigned EXTRA_SETTLE = 0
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
  localparam int unsigned BIT_CYCLES    = 6;
  localparam int unsigned BIT_CYCLES_MAX = BIT_CYCLES + 2 * EXTRA_SETTLE;
  localparam int unsigned CNT_MAX = (BIT_CYCLES_MAX > SETTLE_CYCLES) ? BIT_CYCLES_MAX : SETTLE_CYCLES;
  localparam int unsigned CNT_W = $clog2(CNT_MAX);

  // one-hot mux selects
  localparam logic [3:0] SEL_NORM = 4'b0001;
  localparam logic [3:0] SEL_ZERO = 4'b0010;
  localparam logic [3:0] SEL_POS  = 4'b0100;
  localparam logic [3:0] SEL_NEG  = 4'b1000;

  localparam logic [5:0] CODE_RESET = 6'b100000;

  localparam logic [1:0] TRIM_X = 2'd0;
  localparam logic [1:0] TRIM_Y = 2'd1;
  localparam logic [1:0] TRIM_W = 2'd2;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    BITS,
    DONE
  } phase_t;

  // cycles in state A, as many in state B
  function automatic logic [CNT_W-1:0] a_cycles(input logic [2:0] b);
    return (b < 3'd2) ? CNT_W'(BIT_CYCLES / 2 + EXTRA_SETTLE) : CNT_W'(BIT_CYCLES / 2);
  endfunction

  function automatic logic polarity(input logic [1:0] t);
    case (t)
      TRIM_X:  return POL_X;
      TRIM_Y:  return POL_Y;
      default: return POL_W;
    endcase
  endfunction

  function automatic logic railed(input logic [5:0] c);
    return (c == 6'd0) || (c == 6'd63);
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
  logic [2:0]       bitn, bitn_d;
  logic [CNT_W-1:0] cnt, cnt_d;
  logic [5:0]       code_x_d, code_y_d, code_w_d;
  logic             half_x_d, half_y_d, half_w_d;
  logic             sat_d;
  logic             dec;

  logic             keep;
  logic             bit_end;

  assign keep    = (dec == polarity(trim));
  assign bit_end = (cnt == a_cycles(bitn) + a_cycles(bitn) - 1'b1);

  always_comb begin
    phase_d  = phase;
    trim_d   = trim;
    bitn_d   = bitn;
    cnt_d    = cnt + 1'b1;
    code_x_d = code_x;
    code_y_d = code_y;
    code_w_d = code_w;
    half_x_d = half_x;
    half_y_d = half_y;
    half_w_d = half_w;
    sat_d    = sat;
    case (phase)
      IDLE: begin
        phase_d = SETTLE;
        trim_d  = TRIM_X;
        cnt_d   = '0;
      end
      SETTLE: begin
        if (cnt == CNT_W'(SETTLE_CYCLES - 1)) begin
          phase_d = BITS;
          bitn_d  = 3'd5;
          cnt_d   = '0;
        end
      end
      BITS: begin
        if (bit_end) begin
          cnt_d = '0;
          // decision, then the next trial bit
          case (trim)
            TRIM_X: begin
              code_x_d[bitn] = keep;
              if (bitn != 3'd0) code_x_d[bitn-1'b1] = 1'b1;
              else              half_x_d = 1'b1;
            end
            TRIM_Y: begin
              code_y_d[bitn] = keep;
              if (bitn != 3'd0) code_y_d[bitn-1'b1] = 1'b1;
              else              half_y_d = 1'b1;
            end
            default: begin
              code_w_d[bitn] = keep;
              if (bitn != 3'd0) code_w_d[bitn-1'b1] = 1'b1;
              else              half_w_d = 1'b1;
            end
          endcase
          if (bitn != 3'd0) begin
            bitn_d = bitn - 1'b1;
          end else if (trim == TRIM_W) begin
            phase_d = DONE;
            sat_d   = railed(code_x_d) | railed(code_y_d) | railed(code_w_d);
          end else begin
            phase_d = SETTLE;
            trim_d  = trim + 1'b1;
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
  logic       sample_rise_d, latch_d, swap_d, comp_en_d, done_d;
  logic       in_b_d;

  always_comb begin
    x_sel_d       = SEL_NORM;
    y_sel_d       = SEL_NORM;
    sample_rise_d = 1'b0;
    latch_d       = 1'b0;
    swap_d        = 1'b0;
    comp_en_d     = 1'b0;
    done_d        = 1'b0;
    in_b_d        = (phase_d == BITS) && (cnt_d >= a_cycles(bitn_d));
    case (phase_d)
      SETTLE, BITS: begin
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
        if (phase_d == BITS) begin
          sample_rise_d = !in_b_d;
          latch_d       = (cnt_d == a_cycles(bitn_d) + a_cycles(bitn_d) - 1'b1);
        end
      end
      DONE: done_d = 1'b1;
      default: ;
    endcase
  end

  // sample falls on the falling edge half a cycle before state B. it is the AND of two flops
  // on opposite edges, whose changes are half a cycle apart, so it cannot glitch.
  logic sample_rise;
  logic sample_keep;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      phase       <= IDLE;
      trim        <= TRIM_X;
      bitn        <= 3'd5;
      cnt         <= '0;
      code_x      <= CODE_RESET;
      code_y      <= CODE_RESET;
      code_w      <= CODE_RESET;
      half_x      <= 1'b0;
      half_y      <= 1'b0;
      half_w      <= 1'b0;
      sat         <= 1'b0;
      x_sel       <= SEL_NORM;
      y_sel       <= SEL_NORM;
      sample_rise <= 1'b0;
      latch       <= 1'b0;
      swap        <= 1'b0;
      comp_en     <= 1'b0;
      done        <= 1'b0;
    end else begin
      phase       <= phase_d;
      trim        <= trim_d;
      bitn        <= bitn_d;
      cnt         <= cnt_d;
      code_x      <= code_x_d;
      code_y      <= code_y_d;
      code_w      <= code_w_d;
      half_x      <= half_x_d;
      half_y      <= half_y_d;
      half_w      <= half_w_d;
      sat         <= sat_d;
      x_sel       <= x_sel_d;
      y_sel       <= y_sel_d;
      sample_rise <= sample_rise_d;
      latch       <= latch_d;
      swap        <= swap_d;
      comp_en     <= comp_en_d;
      done        <= done_d;
    end
  end

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      sample_keep <= 1'b1;
      dec         <= 1'b0;
    end else begin
      sample_keep <= !((phase == BITS) && (cnt == a_cycles(bitn) - 1'b1));
      if (latch) dec <= cmp;
    end
  end

  assign sample = sample_rise & sample_keep;

endmodule
