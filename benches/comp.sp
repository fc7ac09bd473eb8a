comp bench: residual offset, resolve time, supply current, bandwidths and noise of the calibration comparator

* sweep = 0 finds each case's trip by a secant search on the latch input difference
* (a few 2 ns-step trials); sweep = 1 bisects it from +/-4 mV down to 10 uV at a
* 0.2 ns step (make comp-sweep)
.param sweep=0
.param vcm=0.9 va=0 dv=0 sw=0
.param eoff=0 en0=0 s0=0
.param tb=400n

vsup vdd 0 {vdd}
vgnd vss 0 0
vsweep nsweep 0 {sweep}
rsweep nsweep 0 1meg noisy=0

* bias block stand-in: icomp = I_T/3 = (2/3)*Vref/Reff as the bias block hands it out,
* about 5 uA at tt; Reff taken as 4/3 Rd over a copy of Rd, so that the current
* follows the resistor corner as in the product (a fixed 5 uA left stage 1's storage
* switch off at slow transistors with low resistors)
vrd nrd 0 0.4
xrdb nrd 0 0 sky130_fd_pr__res_high_po_1p41 l=172.47
fref pref 0 vrd -0.5
xmr1 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 ibs  pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vib ibs ibn 0

* amplifier outputs, state a then state b at tb
* The source resistors are noiseless because the amplifier's noise is counted apart.
vp sp 0 PWL(0 {vcm+va/2} {tb} {vcm+va/2} {tb+1n} {vcm+(1-2*sw)*(va+dv)/2}) ac 1
vn sn 0 PWL(0 {vcm-va/2} {tb} {vcm-va/2} {tb+1n} {vcm-(1-2*sw)*(va+dv)/2})
rp sp inp 1k noisy=0
rn sn inn 1k noisy=0
cp inp 0 0.5p
cn inn 0 0.5p

* one decision at the search's shortest timing (two cycles a state): state A from 200 ns,
* sample falling 150 ns in, state B at tb, latch rising 150 ns into it
ven  en_s 0 PULSE({vdd*en0} {vdd*(1-eoff)} 20n 1n 1n 10u 20u)
vsm  sm_s 0 PULSE({vdd*s0} {vdd*(1-eoff)} 200n 1n 1n 149n 10u)
vlt  lt_s 0 PULSE(0 {vdd*(1-eoff)} 550n 1n 1n 49n 10u)
vswp sw_s 0 PULSE(0 {vdd*sw*(1-eoff)} 400n 1n 1n 10u 20u)
xb1 en_s vss vss vdd vdd en     sky130_fd_sc_hd__buf_2
xb2 sm_s vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xb3 lt_s vss vss vdd vdd latch  sky130_fd_sc_hd__buf_2
xb4 sw_s vss vss vdd vdd swap   sky130_fd_sc_hd__buf_2

vdut vdd vddc 0
vmi inp inpc 0
vni inn innc 0
xdut inpc innc sample latch swap en ibn out vddc vss comp
xld out vss vss vdd vdd out_b sky130_fd_sc_hd__buf_1

* Keep trtol at 1 because at the default the time step skipped the latch's sub-ns
* regeneration and a 1 mV input was decided with the wrong sign.
.option trtol=1

* stationary states for .ac and .noise
* Bench resistors on the cell's inner nodes stand for its switches, since ngspice
* has no periodic noise analysis. Held gates get their level from noiseless 1 GOhm
* resistors and closed switches are noisy 20 kOhm ones. All are 1e15 Ohm (open) in
* the transients.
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
setplot const
let bad = -1e30

* power-down current
save i(vdut) i(vib) v(nsweep)
alterparam eoff = 1
reset
tran 4n 300n
let m1 = bad
let m2 = bad
let m3 = bad
meas tran m1 avg i(vdut) from=200n to=300n
meas tran m2 avg i(vib) from=200n to=300n
meas tran m3 find v(nsweep) at=100n
set m1s = "$&m1"
set m2s = "$&m2"
set m3s = "$&m3"
destroy all
setplot const
let off_dd = $m1s
let off_ib = $m2s
let full = $m3s
alterparam eoff = 0

* compare-point gains: the search's first step, the noise and the bandwidths
* Every stage is held here, as at the decision.
alterparam en0 = 1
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
* w's noise at the decision, 143 nV/rtHz with a pole at 15 MHz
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
alterparam en0 = 0
alterparam rfl1 = 1e15
alterparam rfl23 = 1e15

* residual offset, one search a case
* A trial holds state a (va), then state b (va + dv), and latches. bit 1 says that
* dv is above the trip, and vd is the latch input difference just before the latch.
* Both searches end on a bracket of 10 uV and take its middle. The secant search
* starts at the previous case's trip and steps to 5 uV beyond the preamp's zero
* (d - vd/g3) plus the latch's own shift from it, learnt in the previous case, or
* by 10 uV when that zero is nearer, then bisects what is left of the bracket.
save v(out) v(vdd) v(latch) v(xdut.o3p) v(xdut.o3n) i(vdut) i(vib)
let eps = 5e-6
let shift = 0
let trip = 0
let allok = 1
let worst = 0
let tres_worst = 0
let tres_ok = 1
let ncase = 0
let iq_dd = bad
let iq_ib = bad
foreach swv 0 1
  foreach vav 0 0.03 -0.03
    alterparam sw = $swv
    alterparam va = $vav
    let lo = -4e-3
    let hi = 4e-3
    let nlo = 0
    let nhi = 0
    let d = 0
    if ncase > 0
      let d = trip - eps
    end
    let step = 2*eps
    let k = 0
    let ok = 1
    let fin = 0
    let tres_hi = -1
    while fin = 0
      if full > 0.5
        if k = 0
          let d = lo
        else
          if k = 1
            let d = hi
          else
            let d = (lo + hi)/2
          end
        end
      end
      alterparam dv = $&d
      reset
      if full > 0.5
        tran 0.2n 650n
      else
        tran 2n 610n
      end
      let vo = bad
      let vs = bad
      let tr = bad
      let vdl = bad
      let q1 = bad
      let q2 = bad
      let vdiff = v(xdut.o3p) - v(xdut.o3n)
      meas tran vo find v(out) at=600n
      meas tran vs find v(vdd) at=600n
      meas tran vdl find vdiff at=549n
      if ncase = 0
        if k = 0
          meas tran q1 avg i(vdut) from=200n to=550n
          meas tran q2 avg i(vib) from=200n to=550n
        end
      end
      set vos = "$&vo"
      set vss_s = "$&vs"
      set vdls = "$&vdl"
      set q1s = "$&q1"
      set q2s = "$&q2"
      let vth = vs/2
      if vo > vth
        meas tran tr trig v(latch) val=$&vth rise=1 targ v(out) val=$&vth rise=1
      end
      set trs = "$&tr"
      destroy all
      setplot const
      let vo = $vos
      let vs = $vss_s
      let vdl = $vdls
      let tr = $trs
      if ncase = 0
        if k = 0
          let iq_dd = $q1s
          let iq_ib = $q2s
        end
      end
      * 1 above 0.8 vdd, 0 below 0.2 vdd; anything else voids the case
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
      let k = k + 1
      if full > 0.5
        if k = 1
          if bit = 1
            let ok = 0
            let fin = 1
          end
        end
        if k = 2
          if bit = 0
            let ok = 0
            let fin = 1
          end
          if bit = 1
            let tres_hi = tr
          end
        end
        if k > 2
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
          let trip = (lo + hi)/2
        end
      else
        if bit = 1
          let hi = d
          let nhi = 1
          let tres_hi = tr
        end
        if bit = 0
          let lo = d
          let nlo = 1
        end
        if abs(vdl) > 10
          let ok = 0
          let fin = 1
        end
        if k > 11
          let ok = 0
          let fin = 1
        end
        let zl = d - vdl/g3 + shift
        let dn = zl + (1 - 2*bit)*eps
        if fin = 0
          if nlo*nhi = 1
            if hi - lo < 10.001e-6
              let trip = (lo + hi)/2
              let shift = trip - d + vdl/g3
              let fin = 1
            else
              if bit = 0
                if dn < d + step + eps
                  let dn = d + step
                end
              end
              if bit = 1
                if dn > d - step - eps
                  let dn = d - step
                end
              end
              if dn < lo + 1e-6
                let dn = (lo + hi)/2
              end
              if dn > hi - 1e-6
                let dn = (lo + hi)/2
              end
            end
          else
            if bit = 0
              if dn < d + step + eps
                let dn = d + step
                let step = 2*step
              end
            end
            if bit = 1
              if dn > d - step - eps
                let dn = d - step
                let step = 2*step
              end
            end
          end
          let d = dn
        end
      end
    end
    if ok = 1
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

* supply current, enabled (the first trial from t0 to the latch) and off
if iq_dd > -1e29
  if iq_ib > -1e29
    let iq_ua = (iq_dd + iq_ib)*1e6
    echo "iq_ua = $&iq_ua"
  end
end
if off_dd > -1e29
  if off_ib > -1e29
    let off_na = (off_dd + off_ib)*1e9
    echo "off_na = $&off_na"
  end
end

* noise at the compare point
alterparam dv = 0
alterparam sw = 0
alterparam va = 0
alterparam en0 = 1
alterparam rfl1 = 1e9
alterparam rfl23 = 1e9
save v(xdut.o1p) v(xdut.o1n) v(xdut.g2p) v(xdut.g2n) v(xdut.o3p) v(xdut.o3n) v(nst2) v(nst3)
let nc3 = bad
let ns2 = bad
let ns3 = bad
let wa = -1
let fh = bad
reset
noise v(xdut.o3p,xdut.o3n) vp dec 20 1e5 1e10
setplot noise2
let nc3 = onoise_total
set n3s = "$&nc3"
destroy all
setplot const
let nc3 = $n3s

* release point: stage 1 held, stages 2 and 3 closed
* Stage 1 is released first and stages 2 and 3 about 30 ns later, so what stage 1
* holds is stored again by stage 2 and cancels. What stages 2 and 3 hold as they
* open (v(gK) - kK*v(o(K-1))) adds to the noise at the decision.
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
    let go = bad
    meas ac go find ha at=1e5
    let ocut = go/sqrt(2)
    let fh = bad
    meas ac fh when ha=$&ocut fall=1
    set was = "$&wa"
    set fhs = "$&fh"
    destroy all
    setplot const
    let wa = $was
    let fh = $fhs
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

* input capacitance while sampling, the larger load on inp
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

* figures from the small-signal runs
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
if fh > 0
  let hold_bw_mhz = fh/1e6
  echo "hold_bw_mhz = $&hold_bw_mhz"
end
.endc
.end
