comp bench: residual offset of the calibration comparator by bisection, resolve time, supply current, noise
* One decision of the search, at the search's timing (t0 = 100 ns):
*   t0        sample rises (input state A), latch low
*   t0+250ns  sample falls: the coupling caps hold state A
*   t0+300ns  input state B (swap rises here for the swap = 1 cases)
*   t0+500ns  latch rises; out is read at t0+550ns
* State A holds Vd_A = va; state B gives Vd_B = va + dv, with Vd = V(inp) - V(inn) at swap = 0
* and V(inn) - V(inp) at swap = 1. out = 1 means Vd_B - Vd_A > 0. The trip dv, found by
* bisection to 10 uV, is the comparator's residual input offset; a run keeps its mismatch
* sample across alterparam and reset.
* Figures:
*   residual_mv  worst |trip dv| over swap = 0, 1 and Vd_A = 0, +30 mV, -30 mV
*   resolve_ns   latch rise (50 %) to out rise (50 %) in the out = 1 trial closest to the trip
*                point, worst case
*   iq_ua        supply current enabled (vdd pin + ibn), transient average over one decision
*   off_na       supply current with en = 0 (vdd pin + ibn), transient average
*   noise_uv     comparator's own input-referred rms noise at a decision: an estimate from
*                .noise (ngspice has no periodic noise analysis), see the note above .control
*   w_noise_uv   noise of the amplifier output W seen at a decision (stored and compared), an
*                estimate from the compare-phase transfer functions
*   bw_mhz       -3 dB bandwidth of the preamp (input to latch input) in the compare phase
*   cin_ff       input capacitance of inp at 1 MHz while sampling (the larger load), .ac

.param vcm=0.9 va=0 dv=0 sw=0
* eoff = 1 holds every logic input low (power-down run); en0, s0: levels of en and sample
* at t = 0, for the .noise operating points
.param eoff=0 en0=0 s0=0
.param tb=400n

vsup vdd 0 {vdd}
vgnd vss 0 0

* bias block stand-in: 5 uA from a PMOS mirror on vdd (compliance to about vdd - 0.2 V)
iref pref 0 5u
xmr1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 ibs  pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vib ibs ibn 0

* amplifier outputs: 1 kOhm source impedance and the macro's 0.5 pF a side
* (the source resistors are noiseless: the amplifier's noise is counted apart)
vp sp 0 PWL(0 {vcm+va/2} {tb} {vcm+va/2} {tb+1n} {vcm+(1-2*sw)*(va+dv)/2}) ac 1
vn sn 0 PWL(0 {vcm-va/2} {tb} {vcm-va/2} {tb+1n} {vcm-(1-2*sw)*(va+dv)/2})
rp sp inp 1k noisy=0
rn sn inn 1k noisy=0
cp inp 0 0.5p
cn inn 0 0.5p

* logic inputs: PULSE sources with 1 ns edges through kit buffers
ven  en_s 0 PULSE({vdd*en0} {vdd*(1-eoff)} 20n 1n 1n 10u 20u)
vsm  sm_s 0 PULSE({vdd*s0} {vdd*(1-eoff)} 100n 1n 1n 249n 10u)
vlt  lt_s 0 PULSE(0 {vdd*(1-eoff)} 600n 1n 1n 99n 10u)
vswp sw_s 0 PULSE(0 {vdd*sw*(1-eoff)} 400n 1n 1n 10u 20u)
xb1 en_s vss vss vdd vdd en     sky130_fd_sc_hd__buf_2
xb2 sm_s vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xb3 lt_s vss vss vdd vdd latch  sky130_fd_sc_hd__buf_2
xb4 sw_s vss vss vdd vdd swap   sky130_fd_sc_hd__buf_2

vdut vdd vddc 0
* vmi, vni: zero-volt probes of the input current (cin_ff)
vmi inp inpc 0
vni inn innc 0
xdut inpc innc sample latch swap en ibn out vddc vss comp
* out drives a kit buffer
xld out vss vss vdd vdd out_b sky130_fd_sc_hd__buf_1

* trtol = 1: the StrongARM's sub-ns regeneration needs a tight truncation-error bound; at the
* default the time step skips over it and a 1 mV input was decided with the wrong sign
.option trtol=1


* Noise estimate (noise_uv, w_noise_uv, bw_mhz).
* ngspice has no periodic noise analysis, so the noise of a decision is estimated from
* stationary operating points (en = 1) in which bench resistors on the cell's inner nodes
* stand for the switches' states. Stage 1 is released first and stages 2 and 3 about
* 30 ns later, so what stage 1 holds is stored again by stage 2 and cancels. A decision
* sees, added in power:
*   (a) the charge that stages 2 and 3 hold when they open: .noise of
*       v(gK) - kK * v(o(K-1)) (kK = the coupling-cap division) at the release point,
*       stage 1 held and stages 2 and 3 closed, referred to the input by the gain to gK;
*   (b) the noise at the latch input at the decision: .noise at the compare point (all
*       held), referred by the gain to the latch input.
* Held gates get their DC level from noiseless resistors rfl to their drains (1 GOhm,
* far above the gate caps' impedance above 1 kHz); closed switches are noisy resistors
* rcl of 20 kOhm, about the on-resistance of the kit switches; both are 1e15 Ohm, open,
* in the transient runs. Noise is integrated from 100 kHz (the offset storage removes
* what is slower) to 10 GHz. w_noise_uv takes the same two views of the amplifier output
* W, 143 nV/rtHz differential with a single pole at 15 MHz, through the .ac transfer
* functions of the two points.
.param k2 = 0.85 k3 = 0.85 rfl1 = 1e15 rfl23 = 1e15 rcl23 = 1e15
rh1p xdut.g1p xdut.o1n {rfl1} noisy=0
rh1n xdut.g1n xdut.o1p {rfl1} noisy=0
rh2p xdut.g2p xdut.o2n {rfl23} noisy=0
rh2n xdut.g2n xdut.o2p {rfl23} noisy=0
rh3p xdut.g3p xdut.o3n {rfl23} noisy=0
rh3n xdut.g3n xdut.o3p {rfl23} noisy=0
rc2p xdut.g2p xdut.o2n {rcl23}
rc2n xdut.g2n xdut.o2p {rcl23}
rc3p xdut.g3p xdut.o3n {rcl23}
rc3n xdut.g3n xdut.o3p {rcl23}
bst2 nst2 0 v = v(xdut.g2p) - v(xdut.g2n) - k2*(v(xdut.o1p) - v(xdut.o1n))
bst3 nst3 0 v = v(xdut.g3p) - v(xdut.g3n) - k3*(v(xdut.o2p) - v(xdut.o2n))

.control
set noaskquit
save v(out) v(vdd) v(latch) i(vdut) i(vib)
setplot const
let bad = -1e30

* ---------------- power-down current ----------------
alterparam eoff = 1
reset
tran 0.5n 300n
let m1 = bad
let m2 = bad
meas tran m1 avg i(vdut) from=200n to=300n
meas tran m2 avg i(vib) from=200n to=300n
set m1s = "$&m1"
set m2s = "$&m2"
destroy all
setplot const
let off_dd = $m1s
let off_ib = $m2s
alterparam eoff = 0

* ---------------- residual offset by bisection ----------------
let allok = 1
let worst = 0
let tres_worst = 0
let tres_ok = 1
let ncase = 0
foreach swv 0 1
  foreach vav 0 0.03 -0.03
    alterparam sw = $swv
    alterparam va = $vav
    let lo = -4e-3
    let hi = 4e-3
    let k = 0
    let ok = 1
    let fin = 0
    let tres_hi = -1
    while fin = 0
      if k = 0
        let d = lo
      else
        if k = 1
          let d = hi
        else
          let d = (lo + hi)/2
        end
      end
      alterparam dv = $&d
      reset
      tran 0.2n 700n
      let vo = bad
      let vs = bad
      let tr = bad
      meas tran vo find v(out) at=650n
      meas tran vs find v(vdd) at=650n
      set vos = "$&vo"
      set vss_s = "$&vs"
      let vth = vs/2
      if vo > vth
        meas tran tr trig v(latch) val=$&vth rise=1 targ v(out) val=$&vth rise=1
      end
      set trs = "$&tr"
      destroy all
      setplot const
      let vo = $vos
      let vs = $vss_s
      let tr = $trs
      * a decision is 1 above 0.8 vdd, 0 below 0.2 vdd; anything else, or a failed
      * measure, voids the case
      let bit = -1
      if vs > 0.5
        if vo > 0.8*vs
          let bit = 1
        end
        if vo < 0.2*vs
          if vo > -0.1
            let bit = 0
          end
        end
      end
      if bit < 0
        let ok = 0
        let fin = 1
      end
      if k = 0
        if bit = 1
          let ok = 0
          let fin = 1
        end
      end
      if k = 1
        if bit = 0
          let ok = 0
          let fin = 1
        end
        if bit = 1
          let tres_hi = tr
        end
      end
      if k > 1
        if bit = 1
          let hi = d
          let tres_hi = tr
        end
        if bit = 0
          let lo = d
        end
      end
      if hi - lo < 10.001e-6
        let fin = 1
      end
      let k = k + 1
    end
    if ok = 1
      let trip = (lo + hi)/2
      let trip_mv = trip*1000
      let tres_ns = tres_hi*1e9
      echo "case swap=$swv vda=$vav: trip $&trip_mv mV after $&k trials, resolve $&tres_ns ns"
      if abs(trip) > worst
        let worst = abs(trip)
      end
      if tres_hi > 0
        if tres_hi > tres_worst
          let tres_worst = tres_hi
        end
      else
        let tres_ok = 0
      end
    else
      echo "case swap=$swv vda=$vav: no bracket or undefined decision (trial $&k, dv $&d)"
      let allok = 0
    end
    let ncase = ncase + 1
  end
end
if allok = 1
  if ncase = 6
    let residual_mv = worst*1000
    echo "residual_mv = $&residual_mv"
  end
end
if tres_ok = 1
  if tres_worst > 0
    let resolve_ns = tres_worst*1e9
    echo "resolve_ns = $&resolve_ns"
  end
end

* ---------------- supply current, enabled: one decision, t0 to t0 + 600 ns ----------------
alterparam sw = 0
alterparam va = 0
alterparam dv = 1e-3
reset
tran 0.2n 700n
let m1 = bad
let m2 = bad
meas tran m1 avg i(vdut) from=100n to=700n
meas tran m2 avg i(vib) from=100n to=700n
set m1s = "$&m1"
set m2s = "$&m2"
destroy all
setplot const
let on_dd = $m1s
let on_ib = $m2s
if on_dd > -1e29
  if on_ib > -1e29
    let iq_ua = (on_dd + on_ib)*1e6
    echo "iq_ua = $&iq_ua"
  end
end
if off_dd > -1e29
  if off_ib > -1e29
    let off_na = (off_dd + off_ib)*1e9
    echo "off_na = $&off_na"
  end
end

* ---------------- noise and bandwidth (see the note above .control) ----------------
* compare point: every stage held
alterparam dv = 0
alterparam en0 = 1
alterparam s0 = 0
alterparam rfl1 = 1e9
alterparam rfl23 = 1e9
save v(xdut.o1p) v(xdut.o1n) v(xdut.g2p) v(xdut.g2n) v(xdut.o2p) v(xdut.o2n) v(xdut.g3p) v(xdut.g3n) v(xdut.o3p) v(xdut.o3n) v(nst2)
reset
ac dec 40 1e3 1e10
let h1 = mag(v(xdut.o1p) - v(xdut.o1n))
let h2 = mag(v(xdut.g2p) - v(xdut.g2n))
let h2o = mag(v(xdut.o2p) - v(xdut.o2n))
let h3g = mag(v(xdut.g3p) - v(xdut.g3n))
let h3 = mag(v(xdut.o3p) - v(xdut.o3n))
let g1 = bad
let g2 = bad
let g2o = bad
let g3g = bad
let g3 = bad
meas ac g1 find h1 at=1e5
meas ac g2 find h2 at=1e5
meas ac g2o find h2o at=1e5
meas ac g3g find h3g at=1e5
meas ac g3 find h3 at=1e5
let hcut = g3/sqrt(2)
let f3 = bad
meas ac f3 when h3=$&hcut fall=1
* W's noise at the decision
let wb = -1
if g3 > 0
  let fr = real(frequency)
  let yb = (143e-9)^2/(1 + (fr/15e6)^2)*(h3/g3)^2
  let np = length(fr)
  let ybm = (yb[1,np-1] + yb[0,np-2])/2*(fr[1,np-1] - fr[0,np-2])
  let wb = sqrt(mean(ybm)*(np-1))
end
set g1s = "$&g1"
set g2s = "$&g2"
set g2os = "$&g2o"
set g3gs = "$&g3g"
set g3s = "$&g3"
set f3s = "$&f3"
set wbs = "$&wb"
destroy all
setplot const
let g1 = $g1s
let g2 = $g2s
let g2o = $g2os
let g3g = $g3gs
let g3 = $g3s
let f3 = $f3s
let wb = $wbs
let nc3 = bad
let ns2 = bad
let ns3 = bad
let wa = -1
reset
noise v(xdut.o3p,xdut.o3n) vp dec 20 1e5 1e10
setplot noise2
let nc3 = onoise_total
set n3s = "$&nc3"
destroy all
setplot const
let nc3 = $n3s
* release point: stage 1 held, stages 2 and 3 closed
if g1 > 0
  if g2o > 0
    let kk2 = g2/g1
    let kk3 = g3g/g2o
    alterparam k2 = $&kk2
    alterparam k3 = $&kk3
    alterparam rfl23 = 1e15
    alterparam rcl23 = 20e3
    reset
    ac dec 40 1e3 1e10
    let ha = mag(v(nst2))
    let fr = real(frequency)
    let ya = (143e-9)^2/(1 + (fr/15e6)^2)*(ha/g2)^2
    let np = length(fr)
    let yam = (ya[1,np-1] + ya[0,np-2])/2*(fr[1,np-1] - fr[0,np-2])
    let wa = sqrt(mean(yam)*(np-1))
    set was = "$&wa"
    destroy all
    setplot const
    let wa = $was
    reset
    noise v(nst2) vp dec 20 1e5 1e10
    setplot noise2
    let ns2 = onoise_total
    set n2s = "$&ns2"
    destroy all
    setplot const
    let ns2 = $n2s
    reset
    noise v(nst3) vp dec 20 1e5 1e10
    setplot noise2
    let ns3 = onoise_total
    set n3s = "$&ns3"
    destroy all
    setplot const
    let ns3 = $n3s
  end
end
* input capacitance while sampling (stages closed): the larger load on inp
let cinf = bad
alterparam s0 = 1
alterparam rfl1 = 1e15
alterparam rfl23 = 1e15
alterparam rcl23 = 1e15
save i(vmi) v(inpc)
reset
ac lin 1 1e6 1e6
let yin = i(vmi)/v(inpc)
let cinv = imag(yin)/(2*pi*1e6)
set cins = "$&cinv"
destroy all
setplot const
let cinf = $cins
if cinf > 0
  let cin_ff = cinf*1e15
  echo "cin_ff = $&cin_ff"
end
echo "preamp compare-phase gains at 100 kHz: stage-1 out $&g1, stage-2 gates $&g2, stage-3 gates $&g3g, latch input $&g3"
if g1 > 1
  if g2 > 1
    if g3g > 10
      if g3 > 100
        if nc3 > 0
          if ns2 > 0
            if ns3 > 0
              let v2 = ns2/g2*1e6
              let v3 = ns3/g3g*1e6
              let v4 = nc3/g3*1e6
              echo "noise estimate (uV rms at the input): held by stage 2 $&v2, held by stage 3 $&v3, at the decision $&v4"
              let noise_uv = sqrt(v2^2 + v3^2 + v4^2)
              echo "noise_uv = $&noise_uv"
            end
          end
        end
        let gain_db = 20*log10(g3)
        echo "gain_db = $&gain_db"
        if wa > 0
          if wb > 0
            let wau = wa*1e6
            let wbu = wb*1e6
            echo "W noise estimate (uV rms): held by stage 2 $&wau, at the decision $&wbu"
            let w_noise_uv = sqrt(wa^2 + wb^2)*1e6
            echo "w_noise_uv = $&w_noise_uv"
          end
        end
      end
    end
  end
end
if f3 > 0
  let bw_mhz = f3/1e6
  echo "bw_mhz = $&bw_mhz"
end
.endc
.end
