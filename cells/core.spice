.include vi.spice
.include logpair.spice
.include quad.spice

.subckt core xp xn yp yn refp refn op on rp rn xtp xtn xbp xbn ytp ytn rtp rtn
+ gp gn sa sb vs vdd vss
* X converter and fold
xvx xp xn gp gn xtp xtn xbp xbn vdd vss vi_x
* Y converter into the quad tails
xvy yp yn sa sb ytp ytn vdd vss vi
* replica at the 0.4 V reference
xvr refp refn rp rn rtp rtn vdd vss vi
* log pair and quad in one p-well at vs
xlp gp gn vs logpair
xq gp gn sa sb op on vs quad
.ends core
