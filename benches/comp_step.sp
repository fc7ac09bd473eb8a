comp_step: the calibration comparator's response at its latch to a small step at its input
* One decision at the search's timing: state A of ha cycles from tb - ha*100 ns, sample falling
* 50 ns before state B at tb, latch rising hb*100 - 50 ns into it; two and two cycles, or
* with y = 1 the Y trim's tracking decisions, three and four. A 1 mV step on the input at
* tau moves the latch input difference by s(tau) times the gain that state B's own 1 mV step
* gives; tau runs over the whole decision in 2 ns steps. The post script turns s into the
* decision's noise bandwidth and into what a held random source reaches.
.param y=0
.param ha={y ? 3 : 2}
.param hb={y ? 4 : 2}
.param tb=400n
.param tsr={tb - ha*100n}
.param tl={tb + hb*100n - 50n}
.param tau=10u amp=0 dv=0

vsup vdd 0 {vdd}
vgnd vss 0 0
* bias block stand-in, as in the comp bench: (2/3)*Vref/Reff over a copy of Rd
vrd nrd 0 0.4
xrdb nrd 0 0 sky130_fd_pr__res_high_po_1p41 l=172.47
fref pref 0 vrd -0.5
xmr1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 ibn  pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier outputs: state B's step dv at tb, the probing step amp at tau
bsp sp 0 v = 0.9 + 0.5*(dv*u(time - tb) + amp*u(time - tau))
bsn sn 0 v = 0.9 - 0.5*(dv*u(time - tb) + amp*u(time - tau))
rp sp inp 1k noisy=0
rn sn inn 1k noisy=0
cp inp 0 0.5p
cn inn 0 0.5p

ven  en_s 0 pwl(0 0 20n 0 21n {vdd})
vsm  sm_s 0 pwl(0 0 {tsr} 0 {tsr + 1n} {vdd} {tb - 50n} {vdd} {tb - 49n} 0)
vlt  lt_s 0 pwl(0 0 {tl} 0 {tl + 1n} {vdd})
vswp sw_s 0 0
xb1 en_s vss vss vdd vdd en     sky130_fd_sc_hd__buf_2
xb2 sm_s vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xb3 lt_s vss vss vdd vdd latch  sky130_fd_sc_hd__buf_2
xb4 sw_s vss vss vdd vdd swap   sky130_fd_sc_hd__buf_2
xdut inp inn sample latch swap en ibn out vdd vss comp
bvd vd 0 v = v(xdut.o3p) - v(xdut.o3n)
vpha pha 0 {ha}
vphb phb 0 {hb}

* the StrongARM's regeneration needs the small relative tolerance of the other comparator decks
.option trtol=1

.control
set noaskquit
save vd pha phb
op
let ha = v(pha)
let hb = v(phb)
set has = "$&ha"
set hbs = "$&hb"
destroy all
setplot const
let ha = $has
let hb = $hbs
let tlv = 400n + hb*100n - 50n
let tm = tlv - 0.3n
let t0 = 400n - ha*100n - 20n
let npts = floor((tlv - t0)/2n) + 1
echo "$&ha $&hb $&tlv" > step_marks.txt
* reference and gain runs, then one run a step time
alterparam amp = 0
alterparam dv = 0
reset
tran 0.1n $&tlv 0 0.25n
meas tran vref find v(vd) at=$&tm
set vrefs = "$&vref"
alterparam dv = 1m
reset
tran 0.1n $&tlv 0 0.25n
meas tran vgain find v(vd) at=$&tm
set vgains = "$&vgain"
destroy all
setplot const
echo "0 $vrefs $vgains" > step_s.txt
alterparam dv = 0
alterparam amp = 1m
let k = 0
while k < npts
  let tt = t0 + k*2n
  alterparam tau = $&tt
  reset
  tran 0.1n $&tlv 0 0.25n
  meas tran vs find v(vd) at=$&tm
  set vss = "$&vs"
  destroy all
  setplot const
  echo "$&tt $vss" >> step_s.txt
  let k = k + 1
end
.endc
.end
