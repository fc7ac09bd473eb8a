`timescale 1ns / 1ns
// sar: the calibration search of rank_product.
//
// After reset, and once bias_ok has been high for two clocks, it nulls the X offset, then the Y
// offset, then the output offset, each into a 6-bit trim code, by successive approximation, MSB
// first, six clock cycles a bit (plus EXTRA_SETTLE cycles a state on bits 1 and 0). Each bit:
//
//   posedge c0   apply the previous bit's decision, set this bit's trial 1, input state A,
//                sample = 1 (the comparator's caps track state A), latch = 0, swap = 0
//   negedge c2   sample = 0: the caps hold state A
//   posedge c3   input state B (swap = 1 in the output trim)
//   posedge c5   latch = 1
//   negedge c5   cmp is registered as this bit's decision
//
// Each trim starts with SETTLE_CYCLES cycles in its state A with the comparator powered, since
// the inputs jump there from normal. Reset release to done: 2 synchroniser cycles, then
// 3 x (SETTLE_CYCLES + 6 x 6 + 2 x 2 x EXTRA_SETTLE) cycles, then the cycle that raises done:
// the posedge that raises done is the 117th after the release for the defaults.
//
// rst_n or bias_ok low, however briefly, puts every output at its reset value at once (codes
// 32, half units 0, muxes normal, comparator off, done and sat 0); the search starts over two
// clocks after both are high again (two flops synchronise the release).
//
// Mux selects are one-hot {neg, pos, zero, norm}. All outputs are flops, except sample, the AND
// of a rising-edge flop and a falling-edge flop whose edges are half a cycle apart (no glitch).
module sar #(
    // Decision table, one entry a trim, {W, Y, X}: the trial bit is kept when cmp equals the
    // trim's entry. cmp = 1 says the offset seen in the state pair A/B is negative, and every
    // DAC is wired so that a higher code moves its offset up, so each entry is 1. The entries
    // are POL_X, POL_Y and POL_W below; a test flips one by overriding this table.
    parameter logic [2:0]  POLARITY     = 3'b111,
    // Extra settling cycles per input state on the last two bits of each trim (0: none).
    parameter int unsigned EXTRA_SETTLE = 0
) (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       bias_ok,   // asynchronous, from the bias block; low holds the search in reset
    input  logic       cmp,       // comparator decision, valid while latch is high
    output logic [3:0] x_sel,     // X input mux, one-hot {neg, pos, zero, norm}
    output logic [3:0] y_sel,     // Y input mux, one-hot {neg, pos, zero, norm}
    output logic       sample,    // comparator: preamp in unity feedback, caps track
    output logic       latch,     // comparator: StrongARM decides
    output logic       swap,      // comparator: inputs swapped (state B of the output trim)
    output logic       comp_en,   // comparator powered
    output logic [5:0] code_x,
    output logic [5:0] code_y,
    output logic [5:0] code_w,
    output logic       half_x,    // half-LSB unit of each DAC: 1 once its trim's search has ended
    output logic       half_y,
    output logic       half_w,
    output logic       done,
    output logic       sat        // after done: a code ended at 0 or 63
);

  // ---- Decision table and timing ----
  localparam logic POL_X = POLARITY[0];
  localparam logic POL_Y = POLARITY[1];
  localparam logic POL_W = POLARITY[2];

  localparam int unsigned SETTLE_CYCLES = 2;  // at the start of each trim, in state A (at least 1)
  localparam int unsigned BIT_CYCLES    = 6;  // a bit: 3 cycles in state A, 3 in state B
  localparam int unsigned BIT_CYCLES_MAX = BIT_CYCLES + 2 * EXTRA_SETTLE;
  localparam int unsigned CNT_MAX = (BIT_CYCLES_MAX > SETTLE_CYCLES) ? BIT_CYCLES_MAX : SETTLE_CYCLES;
  localparam int unsigned CNT_W = $clog2(CNT_MAX);

  localparam logic [3:0] SEL_NORM = 4'b0001;
  localparam logic [3:0] SEL_ZERO = 4'b0010;
  localparam logic [3:0] SEL_POS  = 4'b0100;
  localparam logic [3:0] SEL_NEG  = 4'b1000;

  localparam logic [5:0] CODE_RESET = 6'b100000;  // mid-scale: also the first trial of each trim

  localparam logic [1:0] TRIM_X = 2'd0;
  localparam logic [1:0] TRIM_Y = 2'd1;
  localparam logic [1:0] TRIM_W = 2'd2;

  typedef enum logic [1:0] {
    IDLE,    // reset released, nothing driven yet
    SETTLE,  // inputs in the trim's state A, comparator powered
    BITS,    // the six bits of a trim
    DONE
  } phase_t;

  // Cycles in state A of a bit (state B has as many).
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

  // ---- Reset: asserted at once by rst_n or bias_ok low, released after two clocks ----
  logic       arst_n;
  logic [1:0] sync;
  logic       run_n;

  assign arst_n = rst_n & bias_ok;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) sync <= 2'b00;
    else         sync <= {sync[0], 1'b1};
  end

  assign run_n = sync[1];

  // ---- Search state ----
  phase_t           phase, phase_d;
  logic [1:0]       trim, trim_d;
  logic [2:0]       bitn, bitn_d;
  logic [CNT_W-1:0] cnt, cnt_d;
  logic [5:0]       code_x_d, code_y_d, code_w_d;
  logic             half_x_d, half_y_d, half_w_d;
  logic             sat_d;
  logic             dec;          // the bit's decision, registered on the falling edge in c5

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
          // Apply this bit's decision and set the next trial bit.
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
      default: begin  // DONE: everything holds until reset
        cnt_d = cnt;
      end
    endcase
  end

  // Outputs decoded from the next state and registered with it.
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
        // State pairs: X trim (x zero, y pos | neg), Y trim (x pos | neg, y zero),
        // output trim (x zero, y zero, swap 0 | 1).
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

  logic sample_rise;  // rising-edge part of sample: high through state A
  logic sample_keep;  // falling-edge part: low from the falling edge in the last cycle of state A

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
