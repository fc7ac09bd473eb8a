rank_product startup: the self-biased core bias from a supply ramp, and from .op
* The analog top with the search logic held in reset. First an .op at full
* supply (zero current must be no solution): op_bias_ua. Then the supply ramps
* from 0 to vdd in 10 us; the post script prints the time from the ramp's end
* until the bias current (one tail of the Y converter, I_T) stays within 1 % of
* its final value (settle_us) and that final value (bias_ua). Inputs at zero.
.include $ROOT/cells/rank_product.spice
.include $ROOT/benches/reset_logic.spice

* dc value for the .op; the transient starts from the PWL's 0 V
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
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
tran 5n 30u
let ib = @m.xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
wrdata startup_ib.txt ib
let tre = 10e-6
echo "$&tre" > startup_marks.txt
.endc
.end
