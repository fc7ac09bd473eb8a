`timescale 1ns / 1ns
// ngspice's Icarus shim hangs on a port wider than 32 bits, so the 35 outputs
// leave as two vectors; d_cosim maps each vector MSB first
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
