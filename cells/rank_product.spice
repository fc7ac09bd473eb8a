* rank_product.spice -- the analog top of rank_product: wires the leaf blocks,
* carries the estimated wire loads of the top-level nets, and puts kit standard
* cells (sky130_fd_sc_hd) between the search logic and every analog gate (its
* own buffers, and the muxes' and DACs' input inverters).
*
* Macro ports: vdd vss, inputs xp xn yp yn, the bench's reference refp refn (0.4 V
* apart) and common mode vcm, output wp wn, clock clk and rst_n.
* Logic interface (the search logic sits above this cell; in simulation it is
* the d_cosim harness rtl/sar_harness.spice):
*   l_clk l_rst_n            buffered clock and reset to the logic
*   l_cmp l_bias_ok          buffered comparator decision and bias_ok to the logic
*   l_xs0..3 l_ys0..3        mux selects {norm, zero, pos, neg} from the logic
*   l_sample l_latch l_swap l_comp_en      comparator controls
*   l_cx0..5 l_cy0..5 l_cw0..5 l_hx l_hy l_hw    trim codes (bit 0 = LSB), half units
*
* Signal path: mux_x, mux_y -> core (X converter and fold, log pair, quad, Y
* converter, replica) -> quad outputs crossed into the amplifier (op -> tia inn,
* on -> tia inp), so W = V(wp) - V(wn) = +(Rf/Rd)*X*Y/Vref. Trims: dac_x into the
* log-pair nodes, dac_y into the quad sources (outp -> sb, so a higher code moves
* Y up), dac_w into the amplifier inputs (outp -> tia inp raises W).
*
* Estimated wire loads (top-level routing, about 0.2 fF/um): 20 fF on the mux
* outputs and on the trim nets between the drawn core and the DACs (gp, gn, sa,
* sb), 30 fF on each amplifier input, 50 fF on wp and wn (the macro's 0.5 pF load
* a side is the bench's).

* The top is two subcircuits: rank_product_front holds everything but the output
* amplifier, and rank_product adds it and ties the comparator's inputs (cmpp, cmpn)
* to wp and wn. The loop bench breaks the amplifier's loop at its outputs with
* everything else in place by using the front alone; the cal and grid benches put
* their seeded decision noise between wp, wn and cmpp, cmpn.

.subckt rank_product_front vdd vss xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok 
+ l_xs0 l_xs1 l_xs2 l_xs3 l_ys0 l_ys1 l_ys2 l_ys3 l_sample l_latch l_swap l_comp_en 
+ l_cx0 l_cx1 l_cx2 l_cx3 l_cx4 l_cx5 l_cy0 l_cy1 l_cy2 l_cy3 l_cy4 l_cy5 l_cw0 l_cw1 l_cw2 l_cw3 l_cw4 l_cw5 l_hx l_hy l_hw tip tin itia
+ cmpp cmpn
* ---- kit buffers between the logic and the analog blocks ----
* sky130_fd_sc_hd__buf_1 on the comparator's controls and on the signals to and
* from the logic; the muxes and DACs take the logic's selects and codes into kit
* inverters of their own.
xb_sample l_sample vss vss vdd vdd sample sky130_fd_sc_hd__buf_1
xb_latch l_latch vss vss vdd vdd latch sky130_fd_sc_hd__buf_1
xb_swap l_swap vss vss vdd vdd swap sky130_fd_sc_hd__buf_1
xb_comp_en l_comp_en vss vss vdd vdd comp_en sky130_fd_sc_hd__buf_1
xb_clk clk vss vss vdd vdd l_clk sky130_fd_sc_hd__buf_1
xb_rst rst_n vss vss vdd vdd l_rst_n sky130_fd_sc_hd__buf_1
xb_cmp cmp vss vss vdd vdd l_cmp sky130_fd_sc_hd__buf_1
* bias_ok is a slow current-comparator node: the buffer squares it
xb_ok bias_ok vss vss vdd vdd l_bias_ok sky130_fd_sc_hd__buf_1
* ---- input multiplexers ----
xmux_x xp xn refp refn vcm l_xs0 l_xs1 l_xs2 l_xs3 mxp mxn vdd vss mux
xmux_y yp yn refp refn vcm l_ys0 l_ys1 l_ys2 l_ys3 myp myn vdd vss mux
* ---- matched core and bias ----
* quad op joins the amplifier's inn (tin), quad on its inp (tip): crossed
xcore mxp mxn myp myn refp refn tin tip rp rn xtp xtn xbp xbn ytp ytn rtp rtn
+ gp gn sa sb vs vdd vss core
xbias rp rn xtp xtn xbp xbn ytp ytn rtp rtn vs vcm tip tin gp gn
+ itia icomp bias_ok vdd vss bias
* ---- trims ----
xdac_x l_cx0 l_cx1 l_cx2 l_cx3 l_cx4 l_cx5 l_hx rp gp gn vdd vss dac wu=0.84
xdac_y l_cy0 l_cy1 l_cy2 l_cy3 l_cy4 l_cy5 l_hy rp sb sa vdd vss dac wu=0.84
xdac_w l_cw0 l_cw1 l_cw2 l_cw3 l_cw4 l_cw5 l_hw rp tip tin vdd vss dac wu=0.48
* the output amplifier (tia) joins at tip, tin (its inputs), wp, wn (its outputs) and itia
* ---- calibration comparator ----
xcomp cmpp cmpn sample latch swap comp_en icomp cmp vdd vss comp
* ---- estimated wire loads ----
cw_mxp mxp vss 20f
cw_mxn mxn vss 20f
cw_gp gp vss 20f
cw_gn gn vss 20f
cw_sa sa vss 20f
cw_sb sb vss 20f
cw_myp myp vss 20f
cw_myn myn vss 20f
cw_tip tip vss 30f
cw_tin tin vss 30f
cw_wp wp vss 50f
cw_wn wn vss 50f
.ends rank_product_front

.subckt rank_product vdd vss xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok 
+ l_xs0 l_xs1 l_xs2 l_xs3 l_ys0 l_ys1 l_ys2 l_ys3 l_sample l_latch l_swap l_comp_en 
+ l_cx0 l_cx1 l_cx2 l_cx3 l_cx4 l_cx5 l_cy0 l_cy1 l_cy2 l_cy3 l_cy4 l_cy5 l_cw0 l_cw1 l_cw2 l_cw3 l_cw4 l_cw5 l_hx l_hy l_hw
xfront vdd vss xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok
+ l_xs0 l_xs1 l_xs2 l_xs3 l_ys0 l_ys1 l_ys2 l_ys3 l_sample l_latch l_swap l_comp_en
+ l_cx0 l_cx1 l_cx2 l_cx3 l_cx4 l_cx5 l_cy0 l_cy1 l_cy2 l_cy3 l_cy4 l_cy5 l_cw0 l_cw1
+ l_cw2 l_cw3 l_cw4 l_cw5 l_hx l_hy l_hw tip tin itia wp wn rank_product_front
* the output amplifier; the quad outputs reach it crossed: tip collects quad on,
* DC cancel dcp and dac_w outp; tin collects quad op, dcn and dac_w outn
xtia tip tin wp wn vcm itia vdd vss tia
.ends rank_product
