rank_product calnoise: noise of a calibration decision, an estimate from .noise
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the noise a calibration decision sees is estimated here from .noise
* of the analog top in place (core shot noise, converters, amplifier, Rf), with
* the search logic held in reset and the calibration's input states applied at
* the pins: X trim (X = 0, Y = +0.4 V), Y trim (X = +0.4 V, Y = 0), output trim
* (X = Y = 0). For each state the spectrum of W is weighted by the comparator's two
* views of it, single poles at FC_HOLD (the held sample: stage 1 of the preamp
* while stage 2 stores) and FC_CMP (the compare phase), 10 MHz and 4 MHz, the
* comparator bench's tt figures (benches/comp.sp prints bw_mhz); the two samples
* are 300 ns apart, far longer than W's correlation time, so their variances add.
* A decision compares twice the offset, so the noise referred to the trim's
* input is sqrt(sA^2 + sB^2)/2 (x/y/w_decision_noise_mv). The comparator's own
* noise (comp bench, noise_uv) is not included.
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
* the .noise input (the output noise does not depend on it)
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
let fh = 10e6
let fcm = 4e6
* x trim's state
alter vxd dc = 0
alter vyd dc = 0.4
noise v(wp,wn) vnz dec 20 10k 2g
setplot noise1
let f = frequency
let s2 = onoise_spectrum*onoise_spectrum
let n = length(f)
let ga = s2/(1 + (f/const.fh)^2)
let gb = s2/(1 + (f/const.fcm)^2)
let df = f[1,n-1] - f[0,n-2]
let va = mean(0.5*(ga[1,n-1] + ga[0,n-2])*df)*(n-1)
let vb = mean(0.5*(gb[1,n-1] + gb[0,n-2])*df)*(n-1)
let dn = 1000*sqrt(va + vb)/2
let s1 = 1e9*onoise_spectrum[40]
echo "x_w_density_1mhz_nv = $&s1"
echo "x_decision_noise_mv = $&dn"
setplot const
* y trim's state
alter vxd dc = 0.4
alter vyd dc = 0
noise v(wp,wn) vnz dec 20 10k 2g
setplot noise3
let f = frequency
let s2 = onoise_spectrum*onoise_spectrum
let n = length(f)
let ga = s2/(1 + (f/const.fh)^2)
let gb = s2/(1 + (f/const.fcm)^2)
let df = f[1,n-1] - f[0,n-2]
let va = mean(0.5*(ga[1,n-1] + ga[0,n-2])*df)*(n-1)
let vb = mean(0.5*(gb[1,n-1] + gb[0,n-2])*df)*(n-1)
let dn = 1000*sqrt(va + vb)/2
let s1 = 1e9*onoise_spectrum[40]
echo "y_w_density_1mhz_nv = $&s1"
echo "y_decision_noise_mv = $&dn"
setplot const
* w trim's state
alter vxd dc = 0
alter vyd dc = 0
noise v(wp,wn) vnz dec 20 10k 2g
setplot noise5
let f = frequency
let s2 = onoise_spectrum*onoise_spectrum
let n = length(f)
let ga = s2/(1 + (f/const.fh)^2)
let gb = s2/(1 + (f/const.fcm)^2)
let df = f[1,n-1] - f[0,n-2]
let va = mean(0.5*(ga[1,n-1] + ga[0,n-2])*df)*(n-1)
let vb = mean(0.5*(gb[1,n-1] + gb[0,n-2])*df)*(n-1)
let dn = 1000*sqrt(va + vb)/2
let s1 = 1e9*onoise_spectrum[40]
echo "w_w_density_1mhz_nv = $&s1"
echo "w_decision_noise_mv = $&dn"
setplot const
.endc
.end
