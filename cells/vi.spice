* vi.spice -- degenerated differential V-to-I converters of rank_product.
*
* Two variants of one block:
*   vi    plain source-degenerated pair, used for Y and for the replica. Both are
*         drawn identically, so their effective degeneration Reff = n*Rd + 2/gm
*         (body effect of the vss bulk, finite gm) is the same in both and cancels
*         in the scale factor: W = Rf*Rd_replica_eff/(Rd*Rd_y_eff) * X*Y/Vref.
*   vi_x  the X converter, gm-boosted (flipped voltage follower with a PMOS
*         feedback device), bulk tied to source, so its degeneration is Rd itself.
*         Its PMOS feedback devices are mirrored to the outputs, which source the
*         log-pair currents directly: these mirrors are the X fold.
*
* Rd = 40 kOhm, res_high_po w=1.41 l=172.47 (325 Ohm/sq; the same construction as Rf
* in tia.spice, so Rf/Rd is a ratio of equal resistors).

* ---------------------------------------------------------------------------
* vi: outputs sink I_T + v/Reff (outp) and I_T - v/Reff (outn), v = V(inp)-V(inn).
* tailp/tailn are the source nodes; the bias block's tail sinks attach there.
.subckt vi inp inn outp outn tailp tailn vdd vss
* input pair: nfet_01v8_lvt for headroom (sources near 0.25 V at a 0.7 V input),
* W/L = 300/0.5 keeps it near weak inversion (largest gm/I) with 150 um2 each,
* which holds the pair's Vt mismatch near 0.6 mV (the offset budget).
xm1 outp inp tailp vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6
xm2 outn inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6
* degeneration Rd = 40 kOhm (sets the V-to-I gain with the replica)
xrd tailp tailn vss sky130_fd_pr__res_high_po w=1.41 l=172.47
.ends vi

* ---------------------------------------------------------------------------
* vi_x: outp sources I_T + v/Rd into the log pair, outn sources I_T - v/Rd.
* ibp/ibn: the bias block sources I_B (about I_T/3) into these nodes (the drains
* of the sense followers); tailp/tailn take tail sinks of I_T + I_B.
* Loop per side: if the input rises, the sense device m1 wants more than I_B, its
* drain (d) falls, the PMOS feedback m2 sources more current into s, and s follows
* the input: m1's current, hence its Vgs, stays at I_B, so V(s) = V(in) - const.
.subckt vi_x inp inn outp outn tailp tailn ibp ibn vdd vss
* sense followers: lvt, bulk at source (isolated p-well over deep n-well), so no
* body effect: W/L = 40/4 at I_B = 5 uA is in weak inversion; 160 um2 each keeps
* their Vgs mismatch (an X offset one for one) near 0.6 mV for the pair.
xm1p ibp inp tailp tailp sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
xm1n ibn inn tailn tailn sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* feedback devices: pfet_01v8_lvt W/L = 80/4 (320 um2): Vov about 0.17 V at 24 uA at ss,
* where |Vt| reaches 0.67 V: the sense drain d stays 0.15 V above s at a 1.1 V
* input, a 1% mirror error stays rare (offset budget), and the outputs keep
* saturation down to Vsd 0.3 V at ss (log-pair gates near 1.3 V at 1.62 V).
xm2p tailp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm2n tailn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
* output mirrors (the X fold): equal to the feedback devices, separate instances
xm3p outp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xm3n outn ibn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
* degeneration Rd = 40 kOhm, the same resistor as in vi
xrd tailp tailn vss sky130_fd_pr__res_high_po w=1.41 l=172.47
.ends vi_x
