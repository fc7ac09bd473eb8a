* mux.spice -- input multiplexer of rank_product (one for X, one for Y).
* One-hot selects from the search logic (through kit buffers):
*   s_norm: outp = inp,  outn = inn   (normal operation, after calibration)
*   s_zero: outp = outn = vcm         (the input at zero)
*   s_pos:  outp = refp, outn = refn  (the input at +Vref)
*   s_neg:  outp = refn, outn = refp  (the input at -Vref)
* Each path is an LVT transmission gate (design review R6): at ss, 1.62 V, 0 C a
* regular-Vt gate is off near 1.1 V. nfet_01v8_lvt 4/0.15 carries the low end,
* pfet_01v8_lvt 10/0.35 the high end; Ron stays near 2 kOhm or less over
* 0.7 to 1.1 V at ss (limit 5 kOhm), a pole far above 10 MHz with the
* converter's gate load. Each select from the search logic meets two kit
* inverters (sky130_fd_sc_hd): complement for the PMOS, true level for the NMOS.
.subckt mux inp inn refp refn vcm s_norm s_zero s_pos s_neg outp outn vdd vss
xi_s_norm s_norm vss vss vdd vdd s_norm_n sky130_fd_sc_hd__inv_1
xj_s_norm s_norm_n vss vss vdd vdd s_norm_t sky130_fd_sc_hd__inv_1
xi_s_zero s_zero vss vss vdd vdd s_zero_n sky130_fd_sc_hd__inv_1
xj_s_zero s_zero_n vss vss vdd vdd s_zero_t sky130_fd_sc_hd__inv_1
xi_s_pos s_pos vss vss vdd vdd s_pos_n sky130_fd_sc_hd__inv_1
xj_s_pos s_pos_n vss vss vdd vdd s_pos_t sky130_fd_sc_hd__inv_1
xi_s_neg s_neg vss vss vdd vdd s_neg_n sky130_fd_sc_hd__inv_1
xj_s_neg s_neg_n vss vss vdd vdd s_neg_t sky130_fd_sc_hd__inv_1
* normal
xnnp inp s_norm_t outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnp inp s_norm_n outp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnnn inn s_norm_t outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpnn inn s_norm_n outn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* zero
xnzp vcm s_zero_t outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpzp vcm s_zero_n outp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnzn vcm s_zero_t outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpzn vcm s_zero_n outn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* +ref
xnpp refp s_pos_t outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppp refp s_pos_n outp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnpn refn s_pos_t outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xppn refn s_pos_n outn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
* -ref
xnmp refn s_neg_t outp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmp refn s_neg_n outp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnmn refp s_neg_t outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmn refp s_neg_n outn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends mux
