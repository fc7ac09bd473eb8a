`timescale 1ns / 1ps
module analog_model #(
    parameter real k         = 1.0,
    parameter real vref      = 0.4,
    parameter real x_lsb     = 1.0e-3,
    parameter real y_lsb     = 1.0e-3,
    parameter real w_lsb     = 1.0e-3,
    parameter real code_zero = 32.0,
    parameter real x3y       = 0.0,
    parameter real xy3       = 0.0,
    parameter real x2        = 0.0,
    parameter real x3        = 0.0
);

  // offsets before calibration, set for each case
  real x_offset = 0.0;
  real y_offset = 0.0;
  real w_offset = 0.0;

  // trim in LSB
  function automatic real trim(input logic [5:0] code, input logic half);
    return $itor(code) - code_zero + (half ? 0.5 : 0.0);
  endfunction

  // output, volts, with trims tx, ty, tw in LSB
  function automatic real w(input real xin, input real yin, input real tx, input real ty,
                            input real tw);
    real x, y;
    x = (xin + x_offset + tx * x_lsb) / vref;
    y = (yin + y_offset + ty * y_lsb) / vref;
    return k * vref * x * y * (1.0 + x3y * x * x + xy3 * y * y) + vref * (x2 * x * x + x3 * x * x * x)
         + w_offset + tw * w_lsb;
  endfunction

endmodule
