rank_product ac: product bandwidth on Y, X at full scale
* The analog top with the search logic held in reset (codes 32, muxes normal,
* comparator off). X = +0.4 V DC; Y carries a differential AC test signal around
* vcm. W/Y is X/Vref = 1 at low frequency; bw_mhz is where it has fallen by 3 dB.
* Inputs and references enter through 1 kOhm; the outputs carry the macro's
* 0.5 pF load a side. The .op bias found is printed as the supply current.
.include $ROOT/cells/rank_product.spice
.include $ROOT/benches/reset_logic.spice

vsup vdd 0 {vdd}
vcm0 vcm0 0 {0.9 + 0}
vrp0 refp0 0 {1.1 + 0}
vrn0 refn0 0 {0.7 + 0}
rcm vcm0 vcm 1k
rrp refp0 refp 1k
rrn refn0 refn 1k
vxp0 xp0 0 {1.1 + 0}
vxn0 xn0 0 {0.7 + 0}
rxp xp0 xp 1k
rxn xn0 xn 1k
vyp0 yp0 0 dc {0.9 + 0} ac 0.5
vyn0 yn0 0 dc {0.9 + 0} ac 0.5 180
ryp yp0 yp 1k
ryn yn0 yn 1k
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
op
let idd = -1e6*i(vsup)
echo "idd_ua = $&idd"
ac dec 40 100k 300meg
let g = mag(v(wp) - v(wn))
let g0 = g[0]
let gdc = g0
wrdata ac_y.txt g
echo "gain_lf = $&gdc"
let glim = g0/sqrt(2)
meas ac f3db when g=glim fall=1
if f3db > 0
  let bw = f3db/1e6
  echo "bw_mhz = $&bw"
end
.endc
.end
