rank_product drift: scale factor at 27, 0 and 85 C in one run
* The analog top with the search logic held in reset (codes 32). For each
* temperature, four .op points at X, Y = +/-0.4 V; the post script forms the
* scale factor (W_pp - W_pm - W_mp + W_mm)/(4*0.4*0.4), free of the three offsets,
* and prints the largest change from its 27 C value. Inputs and references enter
* through 1 kOhm; the outputs carry the macro's 0.5 pF load a side.
.include $ROOT/cells/rank_product.spice
.include $ROOT/benches/reset_logic.spice

vsup vdd 0 {vdd}
vcm0 vcm0 0 {0.9 + 0}
vrp0 refp0 0 {1.1 + 0}
vrn0 refn0 0 {0.7 + 0}
rcm vcm0 vcm 1k
rrp refp0 refp 1k
rrn refn0 refn 1k
vxd xd 0 0.4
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
vrst rst_n 0 0
clwp wp 0 0.5p
clwn wn 0 0.5p

xdut vdd 0 xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok
+ xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw rank_product
xrl vdd xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw reset_logic

.control
set marks = ( )
foreach tc 27 0 85
  option temp = $tc
  alter vxd dc = 0.4
  alter vyd dc = 0.4
  op
  let w = v(wp) - v(wn)
  set wpp = "$&w"
  let idd = -1e6*i(vsup)
  echo "idd_ua_$tc = $&idd"
  alter vyd dc = -0.4
  op
  let w = v(wp) - v(wn)
  set wpm = "$&w"
  alter vxd dc = -0.4
  alter vyd dc = 0.4
  op
  let w = v(wp) - v(wn)
  set wmp = "$&w"
  alter vyd dc = -0.4
  op
  let w = v(wp) - v(wn)
  set wmm = "$&w"
  set marks = ( $marks $tc $wpp $wpm $wmp $wmm )
end
echo $marks > drift_marks.txt
.endc
.end
