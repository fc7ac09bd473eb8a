rank_product loop: output amplifier loop gains by Tian's probe, in place
* The analog top's front (every block but the output amplifier: core, bias,
* DACs, comparator, muxes, wire loads) with the amplifier assembled from the
* subcircuits of tia.spice: tia_amp drives, through one probe a side, everything
* that the amplifier's outputs drive in the macro -- its own feedback network
* tia_fb and common-mode sense tia_cms, the comparator's inputs, the wire loads
* and the macro's 0.5 pF load a side. The search logic is held in reset (the
* comparator off, as after calibration); inputs at zero through 1 kOhm.
* Each probe is a 0 V source in the output wire (x: load side wp/wn, y: amplifier
* side ap/an) and a current source into the load side. Differential mode drives
* the two probes in antiphase, common mode in phase (the two-probe form of Tian's
* method for a fully differential amplifier):
*   T = -1/(1 - 1/(2*(Ix1*Vx2 - Vx1*Ix2) + Vx1 + Ix2))
* run 1 voltage injection, run 2 current injection; Vx and Ix are the mode's
* half-circuit voltage at x and current through the probe. T is positive at low
* frequency for negative feedback; phase margin = 180 + phase(T) at |T| = 1.
* The .op bias found is printed as the supply current.
.include $ROOT/cells/rank_product.spice
.include $ROOT/benches/reset_logic.spice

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

xfront vdd 0 xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok
+ xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw
+ tip tin itia wp wn rank_product_front
xrl vdd xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw reset_logic
* The cell tia itself, stand-alone on a supply of its own (vtia) with the DC
* currents the core and DC cancel give it (20 uA sunk, 24 uA sourced a side),
* 10 uA into ibn and the macro's loads: the deck holds the cell whose
* subcircuits build the broken loop below, and prints its own current and offset.
vtia tvdd 0 {vdd}
itibn tvdd tibn 10u
itsp tinp 0 20u
itsn tinn 0 20u
itcp tvdd tinp 24u
itcn tvdd tinn 24u
xtia tinp tinn toutp toutn vcm tibn tvdd 0 tia
ctlp toutp 0 0.6p
ctln toutn 0 0.6p
* the output amplifier in place, loop broken at its outputs
xamp tip tin ap an vcm cms itia vdd 0 tia_amp
vprp wp ap dc 0 ac 0
vprn wn an dc 0 ac 0
iprp 0 wp dc 0 ac 0
iprn 0 wn dc 0 ac 0
xcms wp wn cms 0 tia_cms
xfb tip tin wp wn 0 tia_fb

.control
set noaskquit
op
let idd = -1e6*i(vsup)
let ocm = 1000*((v(wp) + v(wn))/2 - v(vcm))
let icm = (v(tip) + v(tin))/2
let tiq = -1e6*i(vtia)
let tos = 1000*(v(toutp) - v(toutn))
echo "idd_ua = $&idd"
echo "tia_iq_ua = $&tiq"
echo "tia_w_offset_mv = $&tos"
echo "out_cm_err_mv = $&ocm"
echo "in_cm_v = $&icm"

* ---- differential loop: voltage injection, then current injection
alter vprp acmag=1
alter vprn acmag=-1
ac dec 40 1k 10g
set pdv = $curplot
let vx = (v(wp) - v(wn)) / 2
let ix = (i(vprp) - i(vprn)) / 2
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=-1
ac dec 40 1k 10g
let vx2 = (v(wp) - v(wn)) / 2
let ix2 = (i(vprp) - i(vprn)) / 2
let tdm = -1 / (1 - 1 / (2 * ({$pdv}.ix * vx2 - {$pdv}.vx * ix2) + {$pdv}.vx + ix2))
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
let dm_lf = tdm_db[0]
let dm_lf_re = real(tdm[0])
let dm_f = -1
let dm_phu = 1e9
if vecmax(tdm_db) > 0
  if vecmin(tdm_db) < 0
    meas ac dm_f when tdm_db=0 fall=1
    meas ac dm_phu find tdm_ph at=dm_f
  end
end
if dm_f > 0
  if dm_lf_re > 0
    if dm_phu < 1e8
      let dm_pm = 180 + dm_phu
      let dm_ugf = dm_f / 1e6
      echo "dm_pm_deg = $&dm_pm"
      echo "dm_ugf_mhz = $&dm_ugf"
      echo "dm_loop_gain_db = $&dm_lf"
      let dm_f180 = -1
      let dm_g180 = 1e9
      if vecmin(tdm_ph) < -180
        meas ac dm_f180 when tdm_ph=-180 cross=1
        meas ac dm_g180 find tdm_db at=dm_f180
      end
      if dm_f180 > dm_f
        if dm_g180 < 1e8
          let dm_gm = -dm_g180
          echo "dm_gain_margin_db = $&dm_gm"
        end
      end
    end
  end
end

* ---- common-mode loop: voltage injection, then current injection
alter iprp acmag=0
alter iprn acmag=0
alter vprp acmag=1
alter vprn acmag=1
ac dec 40 1k 10g
set pcv = $curplot
let vx = (v(wp) + v(wn)) / 2
let ix = (i(vprp) + i(vprn)) / 2
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
ac dec 40 1k 10g
let vx2 = (v(wp) + v(wn)) / 2
let ix2 = (i(vprp) + i(vprn)) / 2
let tcm = -1 / (1 - 1 / (2 * ({$pcv}.ix * vx2 - {$pcv}.vx * ix2) + {$pcv}.vx + ix2))
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
let cm_lf = tcm_db[0]
let cm_lf_re = real(tcm[0])
let cm_f = -1
let cm_phu = 1e9
if vecmax(tcm_db) > 0
  if vecmin(tcm_db) < 0
    meas ac cm_f when tcm_db=0 fall=1
    meas ac cm_phu find tcm_ph at=cm_f
  end
end
if cm_f > 0
  if cm_lf_re > 0
    if cm_phu < 1e8
      let cm_pm = 180 + cm_phu
      let cm_ugf = cm_f / 1e6
      echo "cm_pm_deg = $&cm_pm"
      echo "cm_ugf_mhz = $&cm_ugf"
      echo "cm_loop_gain_db = $&cm_lf"
    end
  end
end
alter iprp acmag=0
alter iprn acmag=0

.endc
.end
