rank_product grid: calibration, idle current, 9 by 9 DC product grid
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
* X and Y: the 9 by 9 staircase from 33 us (generated)
.include $ROOT/benches/grid_stim.spice
e_xp xp0 vcm0 vol='v(xs)/2'
e_xn xn0 vcm0 vol='-v(xs)/2'
e_yp yp0 vcm0 vol='v(ys)/2'
e_yn yn0 vcm0 vol='-v(ys)/2'
rxp xp0 xp 1k
rxn xn0 xn 1k
ryp yp0 yp 1k
ryn yn0 yn 1k
* clock and reset
* Reset is released during the supply ramp (vdd at 0.54 V) with the clock running, so the
* search must wait for bias_ok before it starts.
vclk clk0 0 pulse(0 {vdd} 1.05u 1n 1n 49n 100n)
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 3u 0 3.001u {vdd})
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
* decision noise as in the cal bench (its sizing is given there), from before bias_ok can
* rise until the search is done
vnz nz 0 trrandom(2 25n 9.9u 1.5m 0)
b_np cmpp wp v = 0.5*v(nz)
b_nn cmpn wn v = -0.5*v(nz)
xlogic l_clk l_rst_n l_bias_ok l_cmp xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw done sat
+ sar_logic

.control
save v(wp) v(wn) v(xp) v(xn) v(yp) v(yn) v(done) i(vsup)
* a 50 ns step ceiling, as in the cal bench, where the grid's figures agree with
* a 10 ns one to 0.001 %FS at tt in 58 % of the CPU time
* The decision noise stops with done, the clock after the idle-current window: the logic then
* holds its outputs, and the clock reaches no analog node but the buffer that feeds the logic.
stop when v(done) > 0.9
tran 10n 47.9u 0 50n
delete all
alter @vnz[trrandom] = [ 2 25n 9.9u 0 0 ]
stop when time > 33u
resume
delete all
alter @vclk[pulse] = [ 0 0 1.05u 1n 1n 49n 100n ]
resume
meas tran done_at_32 find v(done) at=32u
* idle current: search done, inputs at zero, clock running
meas tran isup avg i(vsup) from=32u to=33u
if done_at_32 > 0.9
  let supply = -1e6*isup
  echo "supply_ua = $&supply"
else
  echo "grid: the search was not done at 32 us; no idle current printed"
end
let x = v(xp) - v(xn)
let y = v(yp) - v(yn)
let w = v(wp) - v(wn)
set wr_singlescale
if done_at_32 > 0.9
  wrdata grid_xyw.txt x y w
end
.endc
.end
