sar_cosim: the search logic in ngspice through d_cosim, driven by voltage sources
* A 10 MHz clock with 1 ns edges, rst_n released at 320 ns between two clock edges, bias_ok
* high, and cmp from a PWL source holding one decision a bit. The decisions, MSB first:
*   X: 1 1 0 1 0 0   Y: 0 1 1 0 0 1   W: 1 0 0 1 1 1
* tests/test_sar.py computes the codes that these give after each bit and the cycle at which done
* rises, and holds the printed values to them. Time points: the first rising clock edge after
* the release is at 350.5 ns (cycle 1); cycle n's rising edge is at 350.5 ns + (n - 1) x 100 ns.
* X bit 5 starts at cycle 5, Y bit 5 at 43, W bit 5 at 81, a bit every 6 cycles; done at 117.
* The cmp level for a bit is set 10 ns after the bit's first edge, and the logic registers it on
* the falling edge in the bit's sixth cycle.

.param vdd = 1.8

.model sar_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar.vvp"]
.include "$ROOT/rtl/sar_harness.spice"

vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 320n 0 321n {vdd})
vbias bias_ok 0 {vdd}
vcmp cmp 0 pwl(0n 0 760.5n 0 761.5n {vdd} 1960.5n {vdd} 1961.5n 0 2560.5n 0 2561.5n {vdd}
+ 3160.5n {vdd} 3161.5n 0 5160.5n 0 5161.5n {vdd} 6360.5n {vdd} 6361.5n 0 7560.5n 0 7561.5n {vdd}
+ 8960.5n {vdd} 8961.5n 0 10160.5n 0 10161.5n {vdd} 11960.5n {vdd} 11961.5n 0)
vhalf half 0 {vdd / 2}

xlogic clk rst_n bias_ok cmp xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw done sat
+ sar_logic

* Read-outs: each code and each mux select as a number (the bridges drive 0 or vdd exactly).
bcodex codex 0 v = (v(cx0) + 2*v(cx1) + 4*v(cx2) + 8*v(cx3) + 16*v(cx4) + 32*v(cx5)) / {vdd}
bcodey codey 0 v = (v(cy0) + 2*v(cy1) + 4*v(cy2) + 8*v(cy3) + 16*v(cy4) + 32*v(cy5)) / {vdd}
bcodew codew 0 v = (v(cw0) + 2*v(cw1) + 4*v(cw2) + 8*v(cw3) + 16*v(cw4) + 32*v(cw5)) / {vdd}
bxsel xsel 0 v = (v(xs0) + 2*v(xs1) + 4*v(xs2) + 8*v(xs3)) / {vdd}
bysel ysel 0 v = (v(ys0) + 2*v(ys1) + 4*v(ys2) + 8*v(ys3)) / {vdd}
bflags flags 0 v = (v(sample) + 2*v(latch) + 4*v(swap) + 8*v(comp_en)) / {vdd}
bends ends 0 v = (v(hx) + 2*v(hy) + 4*v(hw) + 8*v(done) + 16*v(sat)) / {vdd}

.control
save codex codey codew xsel ysel flags ends done rst_n clk half
tran 0.5n 13u 0 0.5n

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

* Bit k (0 to 17: X bits 5..0, Y bits 5..0, W bits 5..0) starts at cycle p; read in its second
* cycle (state A, sampling), in the third a quarter and three quarters through (sample falls
* at the falling edge), in the fifth (state B, codes), and in the sixth (latched).
let k = 0
while k < 18
  let p = 5 + 6 * (k % 6) + 38 * floor(k / 6)
  let ta = 350.5n + p * 100n + 50n
  let tc2a = 350.5n + (p + 1) * 100n + 25n
  let tc2b = 350.5n + (p + 1) * 100n + 75n
  let tb = 350.5n + (p + 3) * 100n + 50n
  let tl = 350.5n + (p + 4) * 100n + 75n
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
  meas tran va find v(flags) at=$&tl
  echo "flags_l_$&k = $&va"
  unlet va
  meas tran va find v(codex) at=$&tb
  echo "code_x_$&k = $&va"
  unlet va
  meas tran va find v(codey) at=$&tb
  echo "code_y_$&k = $&va"
  unlet va
  meas tran va find v(codew) at=$&tb
  echo "code_w_$&k = $&va"
  unlet va
  meas tran va find v(ends) at=$&tb
  echo "ends_$&k = $&va"
  let k = k + 1
end

* After done (cycle 120).
let tf = 350.5n + 119 * 100n + 50n
unlet va
meas tran va find v(codex) at=$&tf
echo "code_x_final = $&va"
unlet va
meas tran va find v(codey) at=$&tf
echo "code_y_final = $&va"
unlet va
meas tran va find v(codew) at=$&tf
echo "code_w_final = $&va"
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
