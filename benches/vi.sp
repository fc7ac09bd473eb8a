rank_product vi: the V-to-I converters' linearity and headroom, with the bias loop
* The core's converters as drawn in its schematic (its devices are probed, which
* the extracted core's renumbered devices would not allow), with the bias block;
* the amplifier inputs are held at their working level, 1.11 V.
.include $ROOT/cells/vi.spice
.include $ROOT/cells/logpair.spice
.include $ROOT/cells/quad.spice
.param vx=0 vy=0
vsup vdd 0 {vdd}
vcm vcm 0 {0.9 + 0}
vrp refp 0 {1.1 + 0}
vrn refn 0 {0.7 + 0}
e_xp xp vcm vol='vx/2'
e_xn xn vcm vol='-vx/2'
e_yp yp vcm vol='vy/2'
e_yn yn vcm vol='-vy/2'
vtp tip 0 {1.11 + 0}
vtn tin 0 {1.11 + 0}
vit itia 0 {0.6 + 0}
vic icomp 0 {0.6 + 0}
xvx xp xn gp gn xtp xtn xbp xbn vdd 0 vi_x
xvy yp yn sa sb ytp ytn vdd 0 vi
xvr refp refn rp rn rtp rtn vdd 0 vi
xlp gp gn vs logpair
xq gp gn sa sb tin tip vs quad
xbias rp rn xtp xtn xbp xbn ytp ytn rtp rtn vs vcm tip tin gp gn itia icomp bias_ok vdd 0 bias
.control
set wr_singlescale
* X sweep at Y = 0, then Y sweep at X = 0
let xv = vector(17)
let xi = vector(17)
let yi = vector(17)
let k = 0
dowhile k < 17
  let v = -0.4 + 0.05*k
  alterparam vx = $&v
  alterparam vy = 0
  reset
  op
  let d = @m.xvx.xm3p.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xvx.xm3n.msky130_fd_pr__pfet_01v8_lvt[id]
  set dv = "$&d"
  alterparam vx = 0
  alterparam vy = $&v
  reset
  op
  let d = @m.xvy.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xvy.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
  set ev = "$&d"
  setplot const
  let xv[k] = v
  let xi[k] = $dv
  let yi[k] = $ev
  let k = k + 1
end
let gx = mean(xv*xi)/mean(xv*xv)
let gy = mean(xv*yi)/mean(xv*xv)
let xl = 100*maximum(abs(xi - gx*xv))/(gx*0.4)
let yl = 100*maximum(abs(yi - gy*xv))/(gy*0.4)
let rx = 2/gx/1000
let ry = 2/gy/1000
let ryc = 2*0.8/(yi[16] - yi[0])/1000
let rxc = 2*0.8/(xi[16] - xi[0])/1000
echo "y_reff_chord_kohm = $&ryc"
echo "x_reff_chord_kohm = $&rxc"
echo "x_lin_pct = $&xl"
echo "y_lin_pct = $&yl"
echo "x_reff_kohm = $&rx"
echo "y_reff_kohm = $&ry"
* saturation margins at the four full-scale corners
let margin = 1
foreach cx -0.4 0.4
  foreach cy -0.4 0.4
    alterparam vx = $cx
    alterparam vy = $cy
    reset
    op
    let mm = abs(@m.xvx.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvx.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xvx.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvx.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xvx.xm3p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvx.xm3p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xvx.xm3n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvx.xm3n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xvy.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvy.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xvy.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvy.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xvr.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvr.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xvr.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xvr.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xq.xa1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xq.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xq.xa2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xq.xa2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xq.xb1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xq.xb1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xq.xb2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xq.xb2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xbias.xmty1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmty1.msky130_fd_pr__nfet_01v8[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xbias.xmty2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmty2.msky130_fd_pr__nfet_01v8[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xbias.xmtx1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmtx1.msky130_fd_pr__nfet_01v8[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xbias.xmtx2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmtx2.msky130_fd_pr__nfet_01v8[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xbias.xmtr2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xmtr2.msky130_fd_pr__nfet_01v8[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xbias.xmdc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmdc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xbias.xmdc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xmdc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
  end
end
setplot const
let mmv = 1000*margin
echo "sat_margin_mv = $&mmv"
.endc
.end
