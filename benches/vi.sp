rank_product vi: the V-to-I converters' linearity and headroom, with the bias loop
* The core's converters as drawn in its schematic (its devices are probed, which
* the extracted core's renumbered devices would not allow), with the bias block;
* the amplifier inputs are held at their working level, 1.11 V. The three trim
* DACs are wired as in the analog top; their codes sit at 32 (the reset code)
* for the sweeps and at both ends for the saturation margins.
.include $ROOT/cells/vi.spice
.include $ROOT/cells/logpair.spice
.include $ROOT/cells/quad.spice
.param vx=0 vy=0 msb=1 lsbs=0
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
vcm5 cm5 0 {msb*vdd}
vcl cl 0 {lsbs*vdd}
rcm5 cm5 c5 1k
rcl cl c0 1k
xvx xp xn gp gn xtp xtn xbp xbn vdd 0 vi_x
xvy yp yn sa sb ytp ytn vdd 0 vi
xvr refp refn rp rn rtp rtn vdd 0 vi
xlp gp gn vs logpair
xq gp gn sa sb tin tip vs quad
xbias rp rn xtp xtn xbp xbn ytp ytn rtp rtn vs vcm tip tin gp gn itia icomp bias_ok vdd 0 bias
xdac_x c0 c0 c0 c0 c0 c5 c0 rp gp gn vdd 0 dac wu=0.84
xdac_y c0 c0 c0 c0 c0 c5 c0 rp sb sa vdd 0 dac wu=0.84
xdac_w c0 c0 c0 c0 c0 c5 c0 rp tip tin vdd 0 dac wu=0.48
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
* saturation margins at the four full-scale corners, every trim code at 0 and at 63
* with its half unit (each DAC unit then feeds the higher of its two outputs once);
* the DAC units are probed at the lower device of their stacks, the upper one
* working in triode by design
let margin = 1
set mdev = "none"
foreach bits 0 1
  alterparam msb = $bits
  alterparam lsbs = $bits
  foreach cx -0.4 0.4
    foreach cy -0.4 0.4
      alterparam vx = $cx
      alterparam vy = $cy
      reset
      op
      foreach dev xvx.xm1p xvx.xm1n xvy.xm1 xvy.xm2 xvr.xm1 xvr.xm2 xq.xa1 xq.xa2 xq.xb1 xq.xb2
        let mm = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
        set mv = "$&mm"
        setplot const
        if $mv < margin
          let margin = $mv
          set mdev = "$dev at vx $cx vy $cy, every trim bit at $bits"
        end
        setplot previous
      end
      foreach dev xbias.xmty1 xbias.xmty2 xbias.xmtx1 xbias.xmtx2 xbias.xmtr1 xbias.xmtr2
        let mm = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
        set mv = "$&mm"
        setplot const
        if $mv < margin
          let margin = $mv
          set mdev = "$dev at vx $cx vy $cy, every trim bit at $bits"
        end
        setplot previous
      end
      foreach dev xvx.xm2p xvx.xm2n xvx.xm3p xvx.xm3n xbias.xmbx1 xbias.xmbx2 xbias.xmp0 xbias.xmp0c xbias.xmp1 xbias.xmp1c xbias.xmdc1 xbias.xmdc2 xdac_x.xmsb0 xdac_x.xmsb5 xdac_x.xmsh4 xdac_y.xmsb0 xdac_y.xmsb5 xdac_y.xmsh4 xdac_w.xmsb0 xdac_w.xmsb5 xdac_w.xmsh4
        let mm = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
        set mv = "$&mm"
        setplot const
        if $mv < margin
          let margin = $mv
          set mdev = "$dev at vx $cx vy $cy, every trim bit at $bits"
        end
        setplot previous
      end
    end
  end
end
setplot const
let mmv = 1000*margin
echo "sat_margin_mv = $&mmv"
echo "least saturation margin: $mdev"
.endc
.end
