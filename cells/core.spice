* core.spice -- the matched translinear core of rank_product (the block drawn in
* common-centroid form): X converter with its fold, Y converter, bias replica,
* log pair and quad. Its schematic is this file with vi.spice, logpair.spice and
* quad.spice.
*
* Ports
*   xp xn     X input (from mux_x)            yp yn   Y input (from mux_y)
*   refp refn the bench's 0.4 V reference (replica input)
*   op on     quad outputs, sunk from the amplifier (op -> tia inn, on -> tia inp)
*   rp rn     replica drains (rp sinks about 1.5*I_T into the bias loop)
*   xtp xtn   X converter tails (I_T + I_B each)   xbp xbn  X sense bias (I_B each)
*   ytp ytn   Y converter tails (I_T each)         rtp rtn  replica tails (I_T each)
*   gp gn     log-pair nodes (dac_x injects here)  sa sb    quad sources (dac_y)
*   vs        log-pair common source and core p-well (held by the bias block)
*
* Sign: with x = (I_gp - I_gn)/(I_gp + I_gn) and y from I(sa) - I(sb), the quad
* gives I(op) - I(on) = x*(I_A - I_B), and W = +(Rf/Rd)*X*Y/Vref.
*
* Estimated wire loads (to be removed once the core is drawn and extracted):
* 20 fF on each routed signal net, 0.4 pF of p-well-to-deep-n-well junction on vs
* (six 300 um2 devices with well margins, about 3000 um2), 50 fF on each isolated
* p-well of the X sense followers (their sources).
.include vi.spice
.include logpair.spice
.include quad.spice

.subckt core xp xn yp yn refp refn op on rp rn xtp xtn xbp xbn ytp ytn rtp rtn
+ gp gn sa sb vs vdd vss
* X converter and fold: sources I_T(1 +/- x) into the log pair
xvx xp xn gp gn xtp xtn xbp xbn vdd vss vi_x
* Y converter: its drains are the quad's tails (sa: I_T + Y/Reff)
xvy yp yn sa sb ytp ytn vdd vss vi
* replica of the Y converter at the 0.4 V reference; sets I_T through the bias loop
xvr refp refn rp rn rtp rtn vdd vss vi
* log pair and quad, one p-well at vs
xlp gp gn vs logpair
xq gp gn sa sb op on vs quad
* estimated wire loads
cw1 gp vss 20f
cw2 gn vss 20f
cw3 sa vss 20f
cw4 sb vss 20f
cw5 op vss 20f
cw6 on vss 20f
cw7 vs vss 0.4p
cw8 xtp vss 50f
cw9 xtn vss 50f
.ends core
