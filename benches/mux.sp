rank_product mux: on-resistance of the input multiplexer's gates over 0.7-1.1 V
* Design review R6: every path is an LVT transmission gate with Ron at most
* 5 kOhm over the input pins' range. For each select in turn, the path's input
* sits at V (0.7, 0.8, ..., 1.1 V) and its output is held 10 mV below it; the
* current gives Ron. The selects come from kit buffers driven by the logic's
* levels. Printed: ron_max_kohm (worst path and level) and the level it is at.
.param sel=0 lvl=0.9
vsup vdd 0 {vdd}
* inputs: the selected path's input at lvl, the others 0.1 V away
vinp inp 0 {lvl}
vinn inn 0 {lvl}
vrp refp 0 {lvl}
vrn refn 0 {lvl}
vcm vcm 0 {lvl}
* outputs held 10 mV below the inputs: the current through the gate is 10 mV/Ron
vop outp 0 {lvl - 0.01}
von outn 0 {lvl - 0.01}
* one-hot selects
e_hi hi 0 vdd 0 1
vs0 s0 0 {vdd*(sel == 0)}
vs1 s1 0 {vdd*(sel == 1)}
vs2 s2 0 {vdd*(sel == 2)}
vs3 s3 0 {vdd*(sel == 3)}
xb0 s0 0 0 vdd vdd s_norm sky130_fd_sc_hd__buf_2
xb1 s1 0 0 vdd vdd s_zero sky130_fd_sc_hd__buf_2
xb2 s2 0 0 vdd vdd s_pos sky130_fd_sc_hd__buf_2
xb3 s3 0 0 vdd vdd s_neg sky130_fd_sc_hd__buf_2
xdut inp inn refp refn vcm s_norm s_zero s_pos s_neg outp outn vdd 0 mux
.control
let worst = 0
let worst_lvl = 0
let s = 0
dowhile s < 4
  let k = 0
  dowhile k < 5
    let v = 0.7 + 0.1*k
    alterparam sel = $&s
    alterparam lvl = $&v
    reset
    op
    let rp = 0.01/abs(i(vop))
    let rn = 0.01/abs(i(von))
    if rp > worst
      let worst = rp
      let worst_lvl = v
    end
    if rn > worst
      let worst = rn
      let worst_lvl = v
    end
    setplot const
    let k = k + 1
  end
  let s = s + 1
end
let ronk = worst/1000
echo "ron_max_kohm = $&ronk"
echo "ron_worst_level_v = $&worst_lvl"
.endc
.end
