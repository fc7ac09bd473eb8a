rank_product dac: range and steps of the trim DAC (design review R2)
* One DAC as dac_x (wu = 0.84), its gate line vg from a copy of the bias loop's
* diode mp0 (pfet_01v8_lvt 90/4) carrying 1.5*I_T (23.7 uA at a nominal I_T of
* 15.8 uA), its outputs held at vdd - 0.35 V (the log-pair nodes at ss, the
* highest any DAC output sits).
* For every code and both half-unit states the differential output current
* I(outp) - I(outn) is taken from an .op. Printed, in LSB (one LSB = the mean
* step between adjacent codes, 2 units): the smallest and largest step (monotonic
* means the smallest is above 0), the half unit's shift (0.5 LSB by design), the
* range from code 0 to 63 (63 LSB by design), and the unit current in nA.
.param code=0 half=0
vsup vdd 0 {vdd}
* the gate line: a copy of mp0 and the current the replica gives it
xmp0 vg vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.6 ps=180.6
iref vg 0 23.7u
vop outp 0 {vdd - 0.35}
von outn 0 {vdd - 0.35}
* code bits at logic levels, through kit buffers
vb0 c0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vb1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vbh ch 0 {vdd*half}
xb0 c0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xb1 c1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xb2 c2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xb3 c3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xb4 c4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xb5 c5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xbh ch 0 0 vdd vdd h sky130_fd_sc_hd__buf_2
xdut b0 b1 b2 b3 b4 b5 h vg outp outn vdd 0 dac wu=0.84
.control
let d0 = vector(64)
let d1 = vector(64)
let c = 0
dowhile c < 64
  alterparam code = $&c
  alterparam half = 0
  reset
  op
  let dd = i(vop) - i(von)
  set ddv = "$&dd"
  setplot const
  let d0[c] = $ddv
  alterparam half = 1
  reset
  op
  let dd = i(vop) - i(von)
  set ddv = "$&dd"
  setplot const
  let d1[c] = $ddv
  let c = c + 1
end
let steps = d0[1,63] - d0[0,62]
let lsb = (d0[63] - d0[0])/63
let smin = minimum(steps)/lsb
let smax = maximum(steps)/lsb
let hshift = mean(d1 - d0)/lsb
let range = (d0[63] - d0[0])/lsb
let unit = 1e9*lsb/2
if lsb > 0
  echo "dac_step_min_lsb = $&smin"
  echo "dac_step_max_lsb = $&smax"
  echo "dac_half_lsb = $&hshift"
  echo "dac_unit_na = $&unit"
else
  echo "dac: the code does not move the output the right way; no steps printed"
end
.endc
.end
