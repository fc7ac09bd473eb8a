rank_product vi: the V-to-I converters' linearity and headroom, with the bias loop
* Core and bias as in the analog top, the amplifier inputs held at their working
* level by the bench (1.11 V, where the amplifier puts them) . Inputs ride on vcm = 0.9 V:
* - X converter: X swept over -0.4..0.4 V at Y = 0; its fold outputs' difference
*   against the best-fit line (x_lin_pct, % of the full-scale difference);
* - Y converter: likewise its drain currents at X = 0 (y_lin_pct);
* - saturation margin (design review R5): min of |Vds| - |Vdsat| over the X
*   sense followers and fold outputs, the Y pair, the quad and the replica, at
*   the four full-scale corners of X and Y (sat_margin_mv).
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
xcore xp xn yp yn refp refn tin tip rp rn xtp xtn xbp xbn ytp ytn rtp rtn gp gn sa sb vs vdd 0 core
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
  let d = @m.xcore.xvx.xm3p.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xcore.xvx.xm3n.msky130_fd_pr__pfet_01v8_lvt[id]
  set dv = "$&d"
  alterparam vx = 0
  alterparam vy = $&v
  reset
  op
  let d = @m.xcore.xvy.xm1.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xcore.xvy.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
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
    let mm = abs(@m.xcore.xvx.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xvx.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xvx.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xvx.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xvx.xm3p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xvx.xm3p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xvx.xm3n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xvx.xm3n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xvy.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xvy.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xvy.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xvy.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xvr.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xvr.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xvr.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xvr.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xq.xa1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xq.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xq.xa2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xq.xa2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xq.xb1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xq.xb1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    set mv = "$&mm"
    setplot const
    if $mv < margin
      let margin = $mv
    end
    setplot previous
    let mm = abs(@m.xcore.xq.xb2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xq.xb2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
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
