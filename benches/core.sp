rank_product core: DC product nonlinearity over a 5 by 5 grid of X and Y
* the fit takes offset, X, Y and X*Y terms, orthogonal on a symmetric grid, so the
* offsets that calibration removes do not count
.include $ROOT/cells/bias.spice

vsup vdd 0 {vdd}
vcm0 vcm0 0 {0.9 + 0}
rcm vcm0 vcm 1k
vrp0 refp0 0 {1.1 + 0}
vrn0 refn0 0 {0.7 + 0}
rrp refp0 refp 1k
rrn refn0 refn 1k

* differential X and Y around vcm
vx xd 0 0
vy yd 0 0
exp xp0 vcm0 xd 0 0.5
exn xn0 vcm0 xd 0 -0.5
eyp yp0 vcm0 yd 0 0.5
eyn yn0 vcm0 yd 0 -0.5
rxp xp0 xp 1k
rxn xn0 xn 1k
ryp yp0 yp 1k
ryn yn0 yn 1k

* loads in place of the amplifier, the trims and the comparator
vop op 0 {1.05 + 0}
von on 0 {1.05 + 0}
vcan cancel 0 {1.05 + 0}
vrx rx 0 {1.2 + 0}
vib ib 0 {0.6 + 0}

xdut xp xn yp yn refp refn op on rp rn xtp xtn xbp xbn ytp ytn rtp rtn gp gn sa sb vs vdd 0 core
xbias rp rn xtp xtn xbp xbn ytp ytn rtp rtn vs vcm cancel cancel rx rx ib ib bias_ok vdd 0 bias

.control
op
let idd = -1e6*i(vsup)
echo "supply_ua = $&idd"

dc vx -0.4 0.4 0.2 vy -0.4 0.4 0.2
let x = v(xp0) - v(xn0)
let y = v(yp0) - v(yn0)
let d = i(von) - i(vop)
let xy = x*y
let c0 = mean(d)
let cx = mean(d*x)/mean(x*x)
let cy = mean(d*y)/mean(y*y)
let k = mean(d*xy)/mean(xy*xy)
let residual = d - c0 - cx*x - cy*y - k*xy
let fs = abs(k)*0.16
let nl = 100*maximum(abs(residual))/fs
let sf = 1e6*k
let points = length(d)
if points = 25
  echo "scale_ua_v2 = $&sf"
  echo "nonlinearity_pct = $&nl"
end
.endc
.end
