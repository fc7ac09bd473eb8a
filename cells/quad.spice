* quad.spice -- the Gilbert quad: two cross-coupled nfet pairs.
* Pair A (source sa, tail I_A from the Y converter's plus side) and pair B (sb, I_B):
*   I(op) = [I_A(1+x) + I_B(1-x)]/2,  I(on) = [I_A(1-x) + I_B(1+x)]/2,
*   I(op) - I(on) = x*(I_A - I_B)
* where x is the log pair's current modulation. The quad sinks these currents from
* the amplifier inputs: op goes to the amplifier's inn, on to its inp (crossed),
* so that W = +Rf*(I(op) - I(on)).
* vb: the bulk. All six core devices share one isolated p-well tied to the log
* pair's common source vs (one well is one node); each pair keeps its own common
* source, so its current ratio is kept, and the quad sources stay about
* UT*ln(2*I_T/I_A) above the bulk, a few tens of mV of reverse bias.
.subckt quad gp gn sa sb op on vb
* four nfet_01v8_lvt W/L = 150/2, equal to the log-pair devices (same n, 300 um2);
* their drains load the amplifier inputs, which the phase margin row bounds
xa1 op gp sa vb sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
xa2 on gn sa vb sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
xb1 op gn sb vb sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
xb2 on gp sb vb sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
.ends quad
