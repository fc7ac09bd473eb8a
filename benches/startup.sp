rank_product startup: the self-biased core bias from a supply ramp, and from .op
* The analog top with the search logic held in reset. First an .op at full
* supply (zero current must be no solution): op_bias_ua. Then the supply ramps
* from 0 to vdd in 10 us; the post script prints the time from the ramp's end
* until the bias current (one tail of the Y converter, I_T) stays within 1 % of
* its final value (settle_us) and that final value (bias_ua). Inputs at zero.
* Both ramps, 10 us and 200 us, record bias_ok as the logic sees it (l_bias_ok
* against half of vdd) beside the tail current (bias_ok_dead_ns, bias_ok_rise_us).
.include $ROOT/cells/rank_product.spice
.include $ROOT/benches/reset_logic.spice

* dc value for the .op; the transient starts from the PWL's 0 V
.param tramp=10u
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vcm0 vcm0 0 {0.9 + 0}
vrp0 refp0 0 {1.1 + 0}
vrn0 refn0 0 {0.7 + 0}
rcm vcm0 vcm 1k
rrp refp0 refp 1k
rrn refn0 refn 1k
rxp vcm0 xp 1k
rxn vcm0 xn 1k
ryp vcm0 yp 1k
ryn vcm0 yn 1k
vclk clk 0 0
vrst rst_n 0 0
clwp wp 0 0.5p
clwn wn 0 0.5p

* the logic's input gate on l_bias_ok, and a reference: the same buffer and load
* with its input at vss. The kit's gates hold no logic level at the lowest
* supplies (a grounded-input buffer reads up to 0.8 vdd at ff below 0.1 V, and
* lags a 200 us ramp below 0.4 V at tt), so the post script reads l_bias_ok only
* where the reference is below a tenth of vdd.
xlin l_bias_ok 0 0 vdd vdd l_in sky130_fd_sc_hd__buf_1
xref 0 0 0 vdd vdd l_ref sky130_fd_sc_hd__buf_1
xlref l_ref 0 0 vdd vdd l_ref_in sky130_fd_sc_hd__buf_1

xdut vdd 0 xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok
+ xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw rank_product
xrl vdd xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw reset_logic

.control
save @m.xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id] v(l_bias_ok)
op
let ib_op = 1e6*@m.xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id]
echo "op_bias_ua = $&ib_op"
set wr_singlescale

* 10 us ramp
save v(vdd) v(l_bias_ok) v(l_ref) @m.xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id]
tran 5n 30u
let ib = @m.xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id]
wrdata startup_ib.txt ib
wrdata startup_ok_fast.txt v(vdd) v(l_bias_ok) v(l_ref) ib

* 200 us ramp; reset re-reads tramp and clears the saves
alterparam tramp = 200u
reset
save v(vdd) v(l_bias_ok) v(l_ref) @m.xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id]
tran 50n 230u
let ib = @m.xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id]
wrdata startup_ok_slow.txt v(vdd) v(l_bias_ok) v(l_ref) ib

echo "10e-6 200e-6" > startup_marks.txt
.endc
.end
