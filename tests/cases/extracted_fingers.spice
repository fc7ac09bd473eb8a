* a small extracted netlist: two fingers of one device, a reversed finger, a dummy
.subckt pair a b g s vdd vss
X0 a g s vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=2 ps=6 w=5 l=2
X1 s g a vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=6 as=1 ps=4 w=5 l=2
X2 b g s vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=2
X3 b g s vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=4
X4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=4 as=1 ps=4 w=5 l=2
X5 a b vss sky130_fd_pr__res_high_po_1p41 l=20
X6 vss vss vss sky130_fd_pr__res_high_po_1p41 l=20
C0 a vss 1.5f
.ends pair
