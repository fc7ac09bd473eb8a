* reset_logic.spice -- the search logic held in reset, for the benches that run the
* analog top alone (ac, drift, startup, loop): every logic output at its reset
* value, as the logic drives it from its own supply (node lhi follows vdd).
* Reset values: muxes normal (xs0 = ys0 = 1), codes 32 (bit 5 = 1), half units 0,
* comparator off (sample = latch = swap = comp_en = 0).
.subckt reset_logic lhi l_xs0 l_xs1 l_xs2 l_xs3 l_ys0 l_ys1 l_ys2 l_ys3 l_sample l_latch
+ l_swap l_comp_en l_cx0 l_cx1 l_cx2 l_cx3 l_cx4 l_cx5 l_cy0 l_cy1 l_cy2 l_cy3 l_cy4 l_cy5
+ l_cw0 l_cw1 l_cw2 l_cw3 l_cw4 l_cw5 l_hx l_hy l_hw
* a logic output's source resistance, about that of a small standard cell
r_xs0 lhi l_xs0 1k
r_xs1 l_xs1 0 1k
r_xs2 l_xs2 0 1k
r_xs3 l_xs3 0 1k
r_ys0 lhi l_ys0 1k
r_ys1 l_ys1 0 1k
r_ys2 l_ys2 0 1k
r_ys3 l_ys3 0 1k
r_sa l_sample 0 1k
r_la l_latch 0 1k
r_sw l_swap 0 1k
r_en l_comp_en 0 1k
r_cx0 l_cx0 0 1k
r_cx1 l_cx1 0 1k
r_cx2 l_cx2 0 1k
r_cx3 l_cx3 0 1k
r_cx4 l_cx4 0 1k
r_cx5 lhi l_cx5 1k
r_cy0 l_cy0 0 1k
r_cy1 l_cy1 0 1k
r_cy2 l_cy2 0 1k
r_cy3 l_cy3 0 1k
r_cy4 l_cy4 0 1k
r_cy5 lhi l_cy5 1k
r_cw0 l_cw0 0 1k
r_cw1 l_cw1 0 1k
r_cw2 l_cw2 0 1k
r_cw3 l_cw3 0 1k
r_cw4 l_cw4 0 1k
r_cw5 lhi l_cw5 1k
r_hx l_hx 0 1k
r_hy l_hy 0 1k
r_hw l_hw 0 1k
.ends reset_logic
