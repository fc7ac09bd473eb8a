rank_product settle: W at the comparator's sample and latch instants against its settled value
* The analog top with the comparator enabled, codes at 32, and the logic nodes driven
* as the search drives them, through 1 kOhm with 1 ns edges. Nine states of state_ns
* each, three a trim: A, B, A for the X trim (X zero, Y +ref and -ref), the Y trim
* (Y zero, X +ref and -ref) and the output trim (X = Y = 0, swap 0 and 1). sample
* rises with each state A and falls sample_ns into it; latch rises latch_ns into
* each state B and falls at its end. The Y trim's instants are y_sample_ns and
* y_latch_ns, those of its tracking decisions (three cycles in state A, four in B).
* The post script compares W after each change with the mean of the state's last
* 100 ns.
.include $ROOT/cells/rank_product.spice

.param state_ns=1000
.param sample_ns=150
.param latch_ns=150
.param y_sample_ns=250
.param y_latch_ns=350
.param ts={state_ns*1n}
.param tsa={sample_ns*1n}
.param tla={latch_ns*1n}
.param tsy={y_sample_ns*1n}
.param tly={y_latch_ns*1n}
.param te=1n
* the timing, read back in .control
vpst pst 0 {state_ns}
vpsa psa 0 {sample_ns}
vpla pla 0 {latch_ns}
vpsy psy 0 {y_sample_ns}
vply ply 0 {y_latch_ns}

.option trtol=1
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

* logic outputs: a level that follows vdd, 1 kOhm of source resistance
vxs1 dxs1 0 pwl(0 {vdd} {3*ts} {vdd} {3*ts+te} 0 {6*ts} 0 {6*ts+te} {vdd})
vxs2 dxs2 0 pwl(0 0 {3*ts} 0 {3*ts+te} {vdd} {4*ts} {vdd} {4*ts+te} 0
+ {5*ts} 0 {5*ts+te} {vdd} {6*ts} {vdd} {6*ts+te} 0)
vxs3 dxs3 0 pwl(0 0 {4*ts} 0 {4*ts+te} {vdd} {5*ts} {vdd} {5*ts+te} 0)
vys1 dys1 0 pwl(0 0 {3*ts} 0 {3*ts+te} {vdd})
vys2 dys2 0 pwl(0 {vdd} {ts} {vdd} {ts+te} 0 {2*ts} 0 {2*ts+te} {vdd} {3*ts} {vdd} {3*ts+te} 0)
vys3 dys3 0 pwl(0 0 {ts} 0 {ts+te} {vdd} {2*ts} {vdd} {2*ts+te} 0)
vsw dsw 0 pwl(0 0 {7*ts} 0 {7*ts+te} {vdd} {8*ts} {vdd} {8*ts+te} 0)
* sample: high from each state A's start to sample_ns into it
vsa dsa 0 pwl(0 {vdd} {tsa} {vdd} {tsa+te} 0
+ {2*ts} 0 {2*ts+te} {vdd} {2*ts+tsa} {vdd} {2*ts+tsa+te} 0
+ {3*ts} 0 {3*ts+te} {vdd} {3*ts+tsy} {vdd} {3*ts+tsy+te} 0
+ {5*ts} 0 {5*ts+te} {vdd} {5*ts+tsy} {vdd} {5*ts+tsy+te} 0
+ {6*ts} 0 {6*ts+te} {vdd} {6*ts+tsa} {vdd} {6*ts+tsa+te} 0
+ {8*ts} 0 {8*ts+te} {vdd} {8*ts+tsa} {vdd} {8*ts+tsa+te} 0)
* latch: high from latch_ns (y_latch_ns) into each state B to its end
vla dla 0 pwl(0 0 {ts+tla} 0 {ts+tla+te} {vdd} {2*ts} {vdd} {2*ts+te} 0
+ {4*ts+tly} 0 {4*ts+tly+te} {vdd} {5*ts} {vdd} {5*ts+te} 0
+ {7*ts+tla} 0 {7*ts+tla+te} {vdd} {8*ts} {vdd} {8*ts+te} 0)
rxs0 xs0 0 1k
rxs1 dxs1 xs1 1k
rxs2 dxs2 xs2 1k
rxs3 dxs3 xs3 1k
rys0 ys0 0 1k
rys1 dys1 ys1 1k
rys2 dys2 ys2 1k
rys3 dys3 ys3 1k
rsa dsa sample 1k
rla dla latch 1k
rsw dsw swap 1k
ren vdd comp_en 1k
rcx0 cx0 0 1k
rcx1 cx1 0 1k
rcx2 cx2 0 1k
rcx3 cx3 0 1k
rcx4 cx4 0 1k
rcx5 vdd cx5 1k
rcy0 cy0 0 1k
rcy1 cy1 0 1k
rcy2 cy2 0 1k
rcy3 cy3 0 1k
rcy4 cy4 0 1k
rcy5 vdd cy5 1k
rcw0 cw0 0 1k
rcw1 cw1 0 1k
rcw2 cw2 0 1k
rcw3 cw3 0 1k
rcw4 cw4 0 1k
rcw5 vdd cw5 1k
rhx hx 0 1k
rhy hy 0 1k
rhw hw 0 1k

.control
save v(wp) v(wn) v(pst) v(psa) v(pla) v(psy) v(ply) @m.xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id] vsup#branch
op
let state_ns = v(pst)
let sample_ns = v(psa)
let latch_ns = v(pla)
let y_sample_ns = v(psy)
let y_latch_ns = v(ply)
let tstop = 9e-9*state_ns + 10n
let idd = -1e6*i(vsup)
let ib = 1e6*@m.xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id]
echo "idd_ua = $&idd"
echo "bias_ua = $&ib"
echo "$&state_ns $&sample_ns $&latch_ns $&y_sample_ns $&y_latch_ns" > settle_marks.txt
tran 0.5n $&tstop 0 2n
let w = v(wp) - v(wn)
set wr_singlescale
wrdata settle_w.txt w
.endc
.end
