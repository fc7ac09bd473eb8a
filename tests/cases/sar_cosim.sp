sar_cosim: the search logic in ngspice through d_cosim, driven by voltage sources
* A 10 MHz clock with 1 ns edges, rst_n released at 320 ns between two clock edges, bias_ok
* high, and cmp from a PWL source that tests/test_sar.py writes in place of the line
* CMP_SOURCE from its list of decisions; it computes the trials and codes that these give and
* the cycle at which done rises, and holds the printed values to them. Time points: the first
* rising clock edge after the release is at 350.5 ns (cycle 1); cycle n's rising edge is at
* 350.5 ns + (n - 1) x 100 ns. A decision takes two cycles in state A and two in state B,
* except the Y trim's eight tracking decisions, which take three and four: the X trim's 13
* decisions start at cycle 5, the Y trim's 13 at 59 (its tracking at 79), the W trim's 5 at 137,
* and done rises at 157. The cmp level for a decision is set 10 ns after its first edge, and the
* logic reads it at the rising edge that ends the decision.

.param vdd = 1.8

.model sar_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar.vvp"]
.include "$ROOT/rtl/sar_harness.spice"

vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 320n 0 321n {vdd})
vbias bias_ok 0 {vdd}
CMP_SOURCE
vhalf half 0 {vdd / 2}

xlogic clk rst_n bias_ok cmp xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw done sat
+ sar_logic

* Read-outs: each correction (2 x code + half unit) and each mux select as a number (the
* bridges drive 0 or vdd exactly).
bcorrx corrx 0 v = (v(hx) + 2*v(cx0) + 4*v(cx1) + 8*v(cx2) + 16*v(cx3) + 32*v(cx4) + 64*v(cx5)) / {vdd}
bcorry corry 0 v = (v(hy) + 2*v(cy0) + 4*v(cy1) + 8*v(cy2) + 16*v(cy3) + 32*v(cy4) + 64*v(cy5)) / {vdd}
bcorrw corrw 0 v = (v(hw) + 2*v(cw0) + 4*v(cw1) + 8*v(cw2) + 16*v(cw3) + 32*v(cw4) + 64*v(cw5)) / {vdd}
bxsel xsel 0 v = (v(xs0) + 2*v(xs1) + 4*v(xs2) + 8*v(xs3)) / {vdd}
bysel ysel 0 v = (v(ys0) + 2*v(ys1) + 4*v(ys2) + 8*v(ys3)) / {vdd}
bflags flags 0 v = (v(sample) + 2*v(latch) + 4*v(swap) + 8*v(comp_en)) / {vdd}
bends ends 0 v = (v(done) + 2*v(sat)) / {vdd}

.control
save corrx corry corrw xsel ysel flags ends done rst_n clk half
tran 0.5n 16.6u 0 0.5n

unlet t_release
meas tran t_release when v(rst_n)=v(half) rise=1
let t_release_ns = t_release * 1e9
echo "t_release_ns = $&t_release_ns"
let tr = t_release + 1n
unlet t_edge1
meas tran t_edge1 when v(clk)=v(half) rise=1 td=$&tr
let t_first_edge_ns = t_edge1 * 1e9
echo "t_first_edge_ns = $&t_first_edge_ns"
unlet t_done
meas tran t_done when v(done)=v(half) rise=1
let t_done_ns = t_done * 1e9
echo "t_done_ns = $&t_done_ns"

* Decision k (0 to 30: X 0..12, Y 13..25, W 26..30) starts at cycle p with ha cycles in state
* A and hb in state B; read in its first cycle (state A, sampling), in state A's last cycle a
* quarter and three quarters through (sample falls at the falling edge), in state B's first
* cycle (codes), and in state B's last cycle a quarter through (not yet latched) and three
* quarters through (latched).
let k = 0
while k < 31
  let p = 5 + 4 * k
  let ha = 2
  let hb = 2
  if k > 12
    let p = 59 + 4 * (k - 13)
  end
  if k > 17
    let p = 79 + 7 * (k - 18)
    let ha = 3
    let hb = 4
  end
  if k > 25
    let p = 137 + 4 * (k - 26)
    let ha = 2
    let hb = 2
  end
  let ta = 350.5n + (p - 1) * 100n + 50n
  let tc2a = 350.5n + (p + ha - 2) * 100n + 25n
  let tc2b = 350.5n + (p + ha - 2) * 100n + 75n
  let tb = 350.5n + (p + ha - 1) * 100n + 50n
  let tb2 = 350.5n + (p + ha + hb - 2) * 100n + 25n
  let tl = 350.5n + (p + ha + hb - 2) * 100n + 75n
  unlet va
  meas tran va find v(xsel) at=$&ta
  echo "xsel_a_$&k = $&va"
  unlet va
  meas tran va find v(ysel) at=$&ta
  echo "ysel_a_$&k = $&va"
  unlet va
  meas tran va find v(flags) at=$&ta
  echo "flags_a_$&k = $&va"
  unlet va
  meas tran va find v(flags) at=$&tc2a
  echo "flags_c2a_$&k = $&va"
  unlet va
  meas tran va find v(flags) at=$&tc2b
  echo "flags_c2b_$&k = $&va"
  unlet va
  meas tran va find v(xsel) at=$&tb
  echo "xsel_b_$&k = $&va"
  unlet va
  meas tran va find v(ysel) at=$&tb
  echo "ysel_b_$&k = $&va"
  unlet va
  meas tran va find v(flags) at=$&tb
  echo "flags_b_$&k = $&va"
  unlet va
  meas tran va find v(flags) at=$&tb2
  echo "flags_b2_$&k = $&va"
  unlet va
  meas tran va find v(flags) at=$&tl
  echo "flags_l_$&k = $&va"
  unlet va
  meas tran va find v(corrx) at=$&tb
  echo "corr_x_$&k = $&va"
  unlet va
  meas tran va find v(corry) at=$&tb
  echo "corr_y_$&k = $&va"
  unlet va
  meas tran va find v(corrw) at=$&tb
  echo "corr_w_$&k = $&va"
  unlet va
  meas tran va find v(ends) at=$&tb
  echo "ends_$&k = $&va"
  let k = k + 1
end

* After done (cycle 160).
let tf = 350.5n + 159 * 100n + 50n
unlet va
meas tran va find v(corrx) at=$&tf
echo "corr_x_final = $&va"
unlet va
meas tran va find v(corry) at=$&tf
echo "corr_y_final = $&va"
unlet va
meas tran va find v(corrw) at=$&tf
echo "corr_w_final = $&va"
unlet va
meas tran va find v(xsel) at=$&tf
echo "xsel_final = $&va"
unlet va
meas tran va find v(ysel) at=$&tf
echo "ysel_final = $&va"
unlet va
meas tran va find v(flags) at=$&tf
echo "flags_final = $&va"
unlet va
meas tran va find v(ends) at=$&tf
echo "ends_final = $&va"
.endc
.end
