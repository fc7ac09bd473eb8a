rank_product calnoise: noise of a calibration decision, an estimate from .noise

* The noise of a decision is estimated from .noise of the analog top in each trim's
* state, with the search logic held in reset, because ngspice has no periodic noise
* analysis and its devices are silent in a transient. The comparator sees W twice,
* as the sample that its stages 2 and 3 hold when they open and at the decision,
* each through a single pole (fh and fc below). The two views are 270 ns apart, far
* beyond W's correlation time, so their variances add, and a decision compares twice
* the offset. The comparator's own noise (comp bench, noise_uv) is not included.
* The X and Y codes are set by the mean of eight tracking decisions, each a sign. For a
* decision noise well above the half-LSB step, the mean of such signs has sqrt(pi/2) times
* the noise of the mean of the values themselves, so the code's noise is the decision's
* times sqrt(pi/2)/sqrt(8) = 0.443; at smaller noise it is less. The W code is set by
* single decisions.
.include $ROOT/cells/rank_product.spice
.include $ROOT/benches/reset_logic.spice

vsup vdd 0 {vdd}
vcm0 vcm0 0 {0.9 + 0}
vrp0 refp0 0 {1.1 + 0}
vrn0 refn0 0 {0.7 + 0}
rcm vcm0 vcm 1k
rrp refp0 refp 1k
rrn refn0 refn 1k
vxd xd 0 0
vyd yd 0 0.4
e_xp xp0 vcm0 vol='v(xd)/2'
e_xn xn0 vcm0 vol='-v(xd)/2'
e_yp yp0 vcm0 vol='v(yd)/2'
e_yn yn0 vcm0 vol='-v(yd)/2'
rxp xp0 xp 1k
rxn xn0 xn 1k
ryp yp0 yp 1k
ryn yn0 yn 1k
vclk clk 0 0
* the output noise does not depend on this input
vnz nz 0 dc 0 ac 1
rnz nz 0 1k
vrst rst_n 0 0
clwp wp 0 0.5p
clwn wn 0 0.5p

xdut vdd 0 xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok
+ xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw rank_product
xrl vdd xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw reset_logic

.control
* comparator bandwidths
* fh and fc bound the comp bench's hold_bw_mhz and bw_mhz, the -3 dB points of
* the held sample and of the latch input, at every corner and mismatch sample
* (rows comp_hold_bw and comp_bw hold them there). A single pole at a cascade's
* -3 dB point overstates its noise bandwidth, so the estimate errs high.
let fh = 20e6
let fc = 5.5e6
echo "hold_pole_mhz = 20"
echo "compare_pole_mhz = 5.5"

* trim states 1 x (X = 0, Y = +0.4 V), 2 y (X = +0.4 V, Y = 0), 3 w (X = Y = 0)
foreach state 1 2 3
  let st = $state
  if st = 1
    alter vxd dc = 0
    alter vyd dc = 0.4
  end
  if st = 2
    alter vxd dc = 0.4
    alter vyd dc = 0
  end
  if st = 3
    alter vxd dc = 0
    alter vyd dc = 0
  end
  noise v(wp,wn) vnz dec 20 10k 2g
  setplot noise1
  let f = frequency
  let s2 = onoise_spectrum*onoise_spectrum
  let n = length(f)
  let ga = s2/(1 + (f/const.fh)^2)
  let gb = s2/(1 + (f/const.fc)^2)
  let df = f[1,n-1] - f[0,n-2]
  let va = mean(0.5*(ga[1,n-1] + ga[0,n-2])*df)*(n-1)
  let vb = mean(0.5*(gb[1,n-1] + gb[0,n-2])*df)*(n-1)
  let dn = 1000*sqrt(va + vb)/2
  let s1 = 1e9*onoise_spectrum[40]
  let cn = 0.443*dn
  if const.st = 1
    echo "x_w_density_1mhz_nv = $&s1"
    echo "x_decision_noise_mv = $&dn"
    echo "x_code_noise_mv = $&cn"
  end
  if const.st = 2
    echo "y_w_density_1mhz_nv = $&s1"
    echo "y_decision_noise_mv = $&dn"
    echo "y_code_noise_mv = $&cn"
  end
  if const.st = 3
    echo "w_w_density_1mhz_nv = $&s1"
    echo "w_decision_noise_mv = $&dn"
    echo "w_code_noise_mv = $&dn"
  end
  destroy all
  setplot const
end
.endc
.end
