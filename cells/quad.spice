* Gilbert quad: I(op) - I(on) = x*(I_A - I_B)

.subckt quad gp gn sa sb op on vb
* pair A (tail sa)
* equal to the log-pair devices (same n); their drains load the amplifier inputs
xa1 op gp sa vb sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
xa2 on gn sa vb sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6

* pair B (tail sb), crossed
xb1 op gn sb vb sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
xb2 on gp sb vb sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
.ends quad
