* log pair: V(gp) - V(gn) = n*UT*ln(I_gp/I_gn)

.subckt logpair gp gn vs
* 150/2 lvt: weak inversion at I_T, 300 um2 for the X offset
* bulk at vs: one isolated p-well with the quad, so all six share one n
xl1 gp gp vs vs sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
xl2 gn gn vs vs sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
.ends logpair
