* degenerated V-to-I converters: vi (Y and the replica), vi_x (X, gm-boosted)

.subckt vi inp inn outp outn tailp tailn vdd vss
* lvt 300/0.5: near weak inversion, 150 um2 for a 0.6 mV pair offset
xm1 outp inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6
xm2 outn inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6

* Rd, 40 kOhm: the same device as Rf
xrd tailp tailn vss sky130_fd_pr__res_high_po_1p41 l=172.47
.ends vi

.subckt vi_x inp inn outp outn tailp tailn ibp ibn vdd vss
* sense followers
* 45/5 lvt, bulk at source in its own p-well: weak inversion at I_B, no body effect,
* 225 um2 for a 0.6 mV pair offset. W/L = 9 sets the tail level: above W/L = 9.5 I_B's
* source runs short (fast, hot, 1.62 V), below 8.7 the core's linearity at ss falls
xm1p ibp inp tailp tailp sky130_fd_pr__nfet_01v8_lvt w=45 l=5 ad=13.05 as=13.05 pd=90.6 ps=90.6
xm1n ibn inn tailn tailn sky130_fd_pr__nfet_01v8_lvt w=45 l=5 ad=13.05 as=13.05 pd=90.6 ps=90.6

* feedback devices
* 80/4 lvt: Vov 0.17 V at ss, keeps the sense drain 0.15 V above its source at 1.1 V in
xm2p tailp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm2n tailn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6

* fold outputs, equal to the feedback devices
xm3p outp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm3n outn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6

* Rd, as in vi
xrd tailp tailn vss sky130_fd_pr__res_high_po_1p41 l=172.47
.ends vi_x
