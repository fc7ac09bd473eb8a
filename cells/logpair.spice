* logpair.spice -- the X predistortion: two diode-connected nfets.
* V(gp) - V(gn) = n*UT*ln(I_gp/I_gn), which each quad pair turns back into the same
* current ratio while all six devices sit in weak inversion at equal n.
* gp, gn: the diode nodes (drain = gate), fed by the X converter's outputs and by
*   dac_x; they drive the quad gates.
* vs:     the common source, held by the bias block's regulator near vcm.
* The bulk is vs: log pair and quad share one isolated p-well (deep n-well), so all
* six devices see the same gate-to-bulk voltage, hence the same slope factor n.
.subckt logpair gp gn vs
* nfet_01v8_lvt W/L = 150/2: weak to moderate inversion (the translinear gain,
* 0.975, held from 600/1 down to this size); 300 um2
* each for the offset budget (core gain on a Vt mismatch is 2*Vref/(2*n*UT)), and
* a quarter of 600/1's drain capacitance on the amplifier inputs (the quad's drains).
xl1 gp gp vs vs sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
xl2 gn gn vs vs sky130_fd_pr__nfet_01v8_lvt w=150 l=2 ad=43.5 as=43.5 pd=300.6 ps=300.6
.ends logpair
