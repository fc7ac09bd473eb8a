* sar_logic: the calibration search (rtl/sar.sv) in ngspice, through XSPICE d_cosim running
* Icarus (simulation="ivlng") on build/sar.vvp, compiled from rtl/sar_cosim.sv and rtl/sar.sv:
*     iverilog -g2012 -s sar_cosim -o build/sar.vvp rtl/sar_cosim.sv rtl/sar.sv
*
* Every port is an analog node. Inputs enter through adc_bridge at one threshold, vdd/2 (no
* band of unknown between two thresholds: an unknown clock would give Verilog two rising
* edges, 0 to x and x to 1). Outputs leave through dac_bridge at 0 and vdd with 1 ns edges.
* Vector index 0 is the LSB: cx0 is code_x[0], xs0 is x_sel[0] (norm); selects are one-hot
* xs0 norm, xs1 zero, xs2 pos, xs3 neg (likewise ys0..ys3).
* The bridges stand in for the logic's own drive: the analog top puts kit standard-cell
* buffers between every output and the analog gates that it drives.
*
* The deck supplies the supply level as .param vdd (1.62 to 1.98 V) and the d_cosim model
* named sar_vvp, which says where the compiled logic is:
*     .model sar_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar.vvp"]
*     .include "$ROOT/rtl/sar_harness.spice"
*     xlogic clk rst_n bias_ok cmp xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
*     + cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw done sat
*     + sar_logic
* signoff replaces $ROOT by the project's root and links that file into the run's folder.
* ngspice lowers the case of a sim_args path, and a path that Icarus then cannot find hangs
* the run, so a deck run by hand names a path in lower case (for example ./sar.vvp).
*
* d_cosim maps a vector MSB first: the first node of a bracket list is the highest bit of the
* Verilog port, outputs in port order (vctl, then vcode; see rtl/sar_cosim.sv). Icarus's shim
* takes ports of at most 32 bits, hence two output vectors.

.subckt sar_logic clk rst_n bias_ok cmp xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap
+ comp_en cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw
+ done sat

ain [clk rst_n bias_ok cmp] [dclk drst_n dbias_ok dcmp] sar_logic_in

* vin = {clk, rst_n, bias_ok, cmp}; vctl = {sat, done, half_w, half_y, half_x, comp_en, swap,
* latch, sample, y_sel[3:0], x_sel[3:0]}; vcode = {code_w, code_y, code_x}.
alogic [dclk drst_n dbias_ok dcmp]
+ [dsat ddone dhw dhy dhx dcomp_en dswap dlatch dsample dys3 dys2 dys1 dys0 dxs3 dxs2 dxs1 dxs0
+  dcw5 dcw4 dcw3 dcw2 dcw1 dcw0 dcy5 dcy4 dcy3 dcy2 dcy1 dcy0 dcx5 dcx4 dcx3 dcx2 dcx1 dcx0]
+ sar_vvp

aout [dxs0 dxs1 dxs2 dxs3 dys0 dys1 dys2 dys3 dsample dlatch dswap dcomp_en
+     dcx0 dcx1 dcx2 dcx3 dcx4 dcx5 dcy0 dcy1 dcy2 dcy3 dcy4 dcy5 dcw0 dcw1 dcw2 dcw3 dcw4 dcw5
+     dhx dhy dhw ddone dsat]
+    [xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+     cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5
+     hx hy hw done sat] sar_logic_out

.model sar_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sar_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends sar_logic
