rank_product op: the output amplifier's DC solution, approached from both sides
* bias nodes start alike in both runs, because a fallback to gmin stepping
* ignores the start. sol_diff_mv is printed only if one run found the working
* state, so that two runs stuck alike cannot pass.
.include $ROOT/cells/rank_product.spice
.include $ROOT/benches/reset_logic.spice

* working or stuck-low start
.param start_high=1
.param out_start={start_high ? 0.9 : 0.05}
.param in_start={start_high ? 1.17 : 0.33}
.param gate_start={start_high ? 0.74 : 0.8}
.param tail_start={start_high ? 0.4 : 0.06}
.param quad_start={start_high ? 0.85 : 0.33}

vsup vdd 0 {vdd}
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

* amplifier and quad sources
.nodeset v(wp)={out_start} v(wn)={out_start} v(xdut.xtia.cms)={out_start}
.nodeset v(xdut.tip)={in_start} v(xdut.tin)={in_start}
.nodeset v(xdut.xtia.xa.d1)={gate_start} v(xdut.xtia.xa.d2)={gate_start}
.nodeset v(xdut.xtia.xa.tail)={tail_start}
.nodeset v(xdut.xfront.sa)={quad_start} v(xdut.xfront.sb)={quad_start}

* bias
.nodeset v(xdut.xfront.rp)={vdd - 0.8} v(xdut.xfront.xbias.vbn)=0.64 v(xdut.xfront.vs)=0.83

.control
op
set high = $curplot
let idd = -1e6*i(vsup)
let ib = 1e6*@m.xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id]
let wp_v = v(wp)
let wn_v = v(wn)
let tip_v = v(xdut.tip)
let tin_v = v(xdut.tin)
let sa_v = v(xdut.xfront.sa)
let sb_v = v(xdut.xfront.sb)
let ocm = abs((v(wp) + v(wn))/2 - v(vcm))
echo "idd_ua = $&idd"
echo "bias_ua = $&ib"
echo "wp_high_v = $&wp_v"
echo "wn_high_v = $&wn_v"

alterparam start_high=0
reset
op
let wp_low = v(wp)
let wn_low = v(wn)
echo "wp_low_v = $&wp_low"
echo "wn_low_v = $&wn_low"
let diffs = vector(6)
let diffs[0] = abs(v(wp) - {$high}.wp_v)
let diffs[1] = abs(v(wn) - {$high}.wn_v)
let diffs[2] = abs(v(xdut.tip) - {$high}.tip_v)
let diffs[3] = abs(v(xdut.tin) - {$high}.tin_v)
let diffs[4] = abs(v(xdut.xfront.sa) - {$high}.sa_v)
let diffs[5] = abs(v(xdut.xfront.sb) - {$high}.sb_v)
let sol_diff = 1000*vecmax(diffs)
let ocm_high = {$high}.ocm
let ocm_low = abs((v(wp) + v(wn))/2 - v(vcm))
if ocm_high < 0.1 or ocm_low < 0.1
  echo "sol_diff_mv = $&sol_diff"
else
  echo "neither start found the working state"
end
.endc
.end
