rank_product cal: calibration, offsets after and before it, feedthrough, calibrated grid
.include $ROOT/cells/rank_product.spice
.model sar_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar.vvp"]
.include $ROOT/rtl/sar_harness.spice

* the StrongARM regenerates in under a ns: trtol=1 keeps the step control from
* stepping over it (at the default, 1 mV decisions came out with the wrong sign)
.option trtol=1
vsup vdd 0 pwl(0 0 10u {vdd})
* references from the bench
vcm0 vcm0 0 {0.9 + 0}
vrp0 refp0 0 {1.1 + 0}
vrn0 refn0 0 {0.7 + 0}
rcm vcm0 vcm 1k
rrp refp0 refp 1k
rrn refn0 refn 1k
* X and Y steps: offsets after calibration from 30.5 us, before it (reset codes) from 52 us;
* X = Y = 0 stands 1 us before the burst, so that W(0, 0) has settled from the X step
* X burst, 33.5-36.5 us: two sines three periods apart cancel after it
vxs xs 0 pwl(0 0 31.5u 0 31.501u 0.4 32u 0.4 32.001u -0.4 32.5u -0.4 32.501u 0
+ 53u 0 53.001u 0.4 53.5u 0.4 53.501u -0.4 54u -0.4 54.001u 0)
vxb1 xb1 xs sin(0 0.4 1meg 33.5u)
vxb2 xb xb1 sin(0 -0.4 1meg 36.5u)
vys ys 0 pwl(0 0 30.5u 0 30.501u 0.4 31u 0.4 31.001u -0.4 31.5u -0.4 31.501u 0
+ 52u 0 52.001u 0.4 52.5u 0.4 52.501u -0.4 53u -0.4 53.001u 0)
* the calibrated 9 by 9 grid, 36.5 to 51.35 us (generated)
.include $ROOT/benches/cal_grid_stim.spice
e_xp xp0 vcm0 vol='v(xg)/2'
e_xn xn0 vcm0 vol='-v(xg)/2'
e_yp yp0 vcm0 vol='v(yg)/2'
e_yn yn0 vcm0 vol='-v(yg)/2'
rxp xp0 xp 1k
rxn xn0 xn 1k
ryp yp0 yp 1k
ryn yn0 yn 1k
* clock and reset
* the clock starts 1 us before reset is released
vclk clk0 0 pulse(0 {vdd} 9.05u 1n 1n 49n 100n)
rclk clk0 clk 50
* reset released at the ramp's end, asserted again at 51.5 us (codes back to 32)
vrst rst0 0 pwl(0 0 10u 0 10.001u {vdd} 51.5u {vdd} 51.501u 0)
rrst rst0 rst_n 1k
* macro load
clwp wp 0 0.5p
clwn wn 0 0.5p

* the analog top from its two halves, as cells/rank_product.spice joins them, with the
* decision noise between the amplifier's outputs and the comparator's inputs
xfront vdd 0 xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok
+ xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw
+ tip tin itia cmpp cmpn rank_product_front
xtia tip tin wp wn vcm itia vdd 0 tia
* Decision noise, seeded by the run's seed, in series with the comparator's inputs only:
* a Gaussian value held for 25 ns. Through the comparator's own response to a step at its
* input (doc/comp_noise.md), a decision sees at least 0.76 sigma at W at every corner,
* state length and phase of the holds, 1.15 mV: 0.57 mV referred to the trimmed input,
* 1.15 to 1.45 times calnoise's estimate at that corner.
* Held for 25 ns rather than less because each hold is a breakpoint of the step
* control. It stops once the search is done.
vnz nz 0 trrandom(2 25n 9.9u 1.5m 0)
b_np cmpp wp v = 0.5*v(nz)
b_nn cmpn wn v = -0.5*v(nz)
xlogic l_clk l_rst_n l_bias_ok l_cmp xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw done sat
+ sar_logic

.control
save v(wp) v(wn) v(l_clk) v(l_rst_n) v(done) v(sat) v(cx0) v(cx1) v(cx2) v(cx3) v(cx4) v(cx5)
+ v(cy0) v(cy1) v(cy2) v(cy3) v(cy4) v(cy5) v(cw0) v(cw1) v(cw2) v(cw3) v(cw4) v(cw5)
+ v(xp) v(xn) v(yp) v(yn) v(hx) v(hy) v(hw)
* a 50 ns step ceiling: the figures agree with a 10 ns one to 0.001 %FS at tt in
* 58 % of the CPU time; the clock's edges and the step control set the steps
* The decision noise and the clock stop with done, so the rest of the run takes longer
* steps. After done the logic holds its outputs, and the clock reaches no analog node but
* the buffer that feeds the logic; the grid bench keeps its clock running.
stop when v(done) > 0.9
tran 10n 54.5u 0 50n
delete all
alter @vnz[trrandom] = [ 2 25n 9.9u 0 0 ]
alter @vclk[pulse] = [ 0 0 9.05u 1n 1n 49n 100n ]
resume
let w = v(wp) - v(wn)
* codes found, read at 30.5 us (205 cycles after release)
meas tran done_at_t find v(done) at=30.5u
meas tran bx0 find v(cx0) at=30.5u
meas tran bx1 find v(cx1) at=30.5u
meas tran bx2 find v(cx2) at=30.5u
meas tran bx3 find v(cx3) at=30.5u
meas tran bx4 find v(cx4) at=30.5u
meas tran bx5 find v(cx5) at=30.5u
meas tran by0 find v(cy0) at=30.5u
meas tran by1 find v(cy1) at=30.5u
meas tran by2 find v(cy2) at=30.5u
meas tran by3 find v(cy3) at=30.5u
meas tran by4 find v(cy4) at=30.5u
meas tran by5 find v(cy5) at=30.5u
meas tran bw0 find v(cw0) at=30.5u
meas tran bw1 find v(cw1) at=30.5u
meas tran bw2 find v(cw2) at=30.5u
meas tran bw3 find v(cw3) at=30.5u
meas tran bw4 find v(cw4) at=30.5u
meas tran bw5 find v(cw5) at=30.5u
let cx = 0
let cy = 0
let cw = 0
if bx0 > 0.9
  let cx = cx + 1
end
if bx1 > 0.9
  let cx = cx + 2
end
if bx2 > 0.9
  let cx = cx + 4
end
if bx3 > 0.9
  let cx = cx + 8
end
if bx4 > 0.9
  let cx = cx + 16
end
if bx5 > 0.9
  let cx = cx + 32
end
if by0 > 0.9
  let cy = cy + 1
end
if by1 > 0.9
  let cy = cy + 2
end
if by2 > 0.9
  let cy = cy + 4
end
if by3 > 0.9
  let cy = cy + 8
end
if by4 > 0.9
  let cy = cy + 16
end
if by5 > 0.9
  let cy = cy + 32
end
if bw0 > 0.9
  let cw = cw + 1
end
if bw1 > 0.9
  let cw = cw + 2
end
if bw2 > 0.9
  let cw = cw + 4
end
if bw3 > 0.9
  let cw = cw + 8
end
if bw4 > 0.9
  let cw = cw + 16
end
if bw5 > 0.9
  let cw = cw + 32
end
meas tran sat_at_t find v(sat) at=30.5u
meas tran hx_at_t find v(hx) at=30.5u
meas tran hy_at_t find v(hy) at=30.5u
meas tran hw_at_t find v(hw) at=30.5u
let hxb = hx_at_t gt 0.9
let hyb = hy_at_t gt 0.9
let hwb = hw_at_t gt 0.9
* offsets after calibration: mean of the last 100 ns of each 500 ns state
meas tran wa_yp avg w from=30.9u to=31u
meas tran wa_ym avg w from=31.4u to=31.5u
meas tran wa_xp avg w from=31.9u to=32u
meas tran wa_xm avg w from=32.4u to=32.5u
meas tran wa_00 avg w from=33.4u to=33.5u
* offsets before calibration (reset codes)
meas tran wb_yp avg w from=52.4u to=52.5u
meas tran wb_ym avg w from=52.9u to=53u
meas tran wb_xp avg w from=53.4u to=53.5u
meas tran wb_xm avg w from=53.9u to=54u
meas tran wb_00 avg w from=54.4u to=54.5u
meas tran rst_at_t find v(l_rst_n) at=52u
if done_at_t > 0.9 and rst_at_t < 0.3
  let x_after = 1000*(wa_yp - wa_ym)/2
  let y_after = 1000*(wa_xp - wa_xm)/2
  let x_residual = abs(x_after)
  let y_residual = abs(y_after)
  let out_after_pct = 100*abs(wa_00)/0.4
  let x_before = 1000*(wb_yp - wb_ym)/2
  let y_before = 1000*(wb_xp - wb_xm)/2
  let out_before = 1000*wb_00
  echo "code_x = $&cx"
  echo "code_y = $&cy"
  echo "code_w = $&cw"
  echo "half_x = $&hxb"
  echo "half_y = $&hyb"
  echo "half_w = $&hwb"
  echo "sat = $&sat_at_t"
  echo "x_offset_after_mv = $&x_after"
  echo "y_offset_after_mv = $&y_after"
  echo "x_offset_residual_mv = $&x_residual"
  echo "y_offset_residual_mv = $&y_residual"
  echo "out_offset_after_pct = $&out_after_pct"
  echo "x_offset_before_mv = $&x_before"
  echo "y_offset_before_mv = $&y_before"
  echo "out_offset_before_mv = $&out_before"
else
  echo "cal: the search was not done at 30.5 us, or reset did not return; no offsets printed"
end
* for the post script: cycles to done, feedthrough
set wr_singlescale
wrdata cal_logic.txt v(l_clk) v(l_rst_n) v(done)
wrdata cal_ft.txt w
* codes against time, for the datasheet's plot
let kx = (v(cx0) gt 0.9) + 2*(v(cx1) gt 0.9) + 4*(v(cx2) gt 0.9) + 8*(v(cx3) gt 0.9) + 16*(v(cx4) gt 0.9) + 32*(v(cx5) gt 0.9)
let ky = (v(cy0) gt 0.9) + 2*(v(cy1) gt 0.9) + 4*(v(cy2) gt 0.9) + 8*(v(cy3) gt 0.9) + 16*(v(cy4) gt 0.9) + 32*(v(cy5) gt 0.9)
let kw = (v(cw0) gt 0.9) + 2*(v(cw1) gt 0.9) + 4*(v(cw2) gt 0.9) + 8*(v(cw3) gt 0.9) + 16*(v(cw4) gt 0.9) + 32*(v(cw5) gt 0.9)
wrdata cal_codes.txt kx ky kw
let x = v(xp) - v(xn)
let y = v(yp) - v(yn)
wrdata cal_grid_xyw.txt x y w
* feedthrough span (whole periods after the first) and the X = Y = 0 window before the burst
let ftt0 = 34.5e-6
let ftn = 2
let w00a = 33.4e-6
let w00b = 33.5e-6
echo "$&ftt0 $&ftn $&w00a $&w00b" > cal_marks.txt
.endc
.end
