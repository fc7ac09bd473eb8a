`timescale 1ns / 1ns
// sar_cosim: sar with one input vector and two output vectors, for ngspice's d_cosim with
// Icarus (simulation = "ivlng"; rtl/sar_harness.spice). d_cosim maps each vector MSB first: in
// a bracket list the first node is the highest bit, and the outputs run vctl then vcode.
// Icarus's shim in ngspice handles a port of at most 32 bits (a wider one hangs the
// simulation), so the 35 outputs are two vectors:
//
//   vin[3:0]    = {clk, rst_n, bias_ok, cmp}
//   vctl[16:0]  = {sat, done, half_w, half_y, half_x, comp_en, swap, latch, sample,
//                  y_sel[3:0], x_sel[3:0]}      (vctl[0] is x_sel[0], norm)
//   vcode[17:0] = {code_w[5:0], code_y[5:0], code_x[5:0]}   (vcode[0] is code_x[0])
module sar_cosim (
    input  logic [3:0]  vin,
    output logic [16:0] vctl,
    output logic [17:0] vcode
);

  logic [3:0] x_sel, y_sel;
  logic       sample, latch, swap, comp_en;
  logic [5:0] code_x, code_y, code_w;
  logic       half_x, half_y, half_w, done, sat;

  sar u_sar (
      .clk    (vin[3]),
      .rst_n  (vin[2]),
      .bias_ok(vin[1]),
      .cmp    (vin[0]),
      .x_sel  (x_sel),
      .y_sel  (y_sel),
      .sample (sample),
      .latch  (latch),
      .swap   (swap),
      .comp_en(comp_en),
      .code_x (code_x),
      .code_y (code_y),
      .code_w (code_w),
      .half_x (half_x),
      .half_y (half_y),
      .half_w (half_w),
      .done   (done),
      .sat    (sat)
  );

  assign vctl  = {sat, done, half_w, half_y, half_x, comp_en, swap, latch, sample, y_sel, x_sel};
  assign vcode = {code_w, code_y, code_x};

endmodule
