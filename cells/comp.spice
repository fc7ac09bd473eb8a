* comp: calibration comparator of rank_product.
* Input swap switches -> MIM coupling caps -> three resistor-loaded preamp stages, each in
* input-offset storage (each input device diode-connected through a switch while sampling)
* -> StrongARM latch -> NOR SR latch -> out.
*
* Ports
*   inp inn   comparator inputs (the amplifier outputs wp, wn), 0.7 to 1.1 V each; load
*             about 80 fF a side (coupling cap and switches)
*   sample    1: the preamp stages closed in unity feedback, the coupling caps store the
*             input (state A) and the stages' offsets; on its fall the caps hold
*   latch     0: StrongARM reset; rising edge: decision
*   swap      1: inp and inn exchanged ahead of the coupling caps
*   en        1: powered; 0: every current off (ibn diode too), out = 0
*   ibn       5 uA sourced into this port by the bias block (PMOS mirror); diode inside,
*             ibn sits near 0.7 to 0.8 V
*   out       1 when Vd_B - Vd_A > 0 (Vd = V(inp) - V(inn) at swap = 0, V(inn) - V(inp)
*             at swap = 1); valid from 30 ns after latch rises until latch falls (held
*             through the latch's reset until the next decision)
* Logic inputs at vdd/vss levels from kit buffers; all complements are made inside.
*
* Offset cancellation. Stage 1 is released when sample falls; stages 2 and 3 are released
* together about 30 ns later (s2, an RC delay). Stage 2 therefore stores stage 1's output
* as it is after stage 1's own switch charge has been injected and has settled, so stage
* 1's offset and injection cancel; stage 3 stores stage 2's output offset. What is left is
* stage 2's injection over the gain to its input (about 7), stage 3's over the gain to its
* input (about 70), and the latch and stage-3 output offsets over the whole gain (about
* 800). Stage 1's storage switches are NMOS only: a PMOS half injected a mismatch of
* about 0.5 mV onto its small gate node. Stages 2 and 3 use transmission gates, whose NMOS
* alone settles too slowly at ss (node near 0.9 V, gate at 1.62 V).
* Supply current enabled: 5 uA (ibn diode) + 10 (stage 1) + 5 (stage 2) + 5 (stage 3),
* plus the latch's and the logic's switching charge.

.subckt comp inp inn sample latch swap en ibn out vdd vss

* ---- logic: complements and phases (kit standard cells) ----
xien  en     vss vss vdd vdd en_b   sky130_fd_sc_hd__inv_1
xisw1 swap   vss vss vdd vdd swap_b sky130_fd_sc_hd__inv_1
xisw2 swap_b vss vss vdd vdd swap_t sky130_fd_sc_hd__inv_1
xis1a sample vss vss vdd vdd s1_b   sky130_fd_sc_hd__inv_1
xis1b s1_b   vss vss vdd vdd s1     sky130_fd_sc_hd__inv_1
* s2 = sample delayed by RC (about 0.69 * 220k * 0.2 pF: 29 ns at tt, 35 at ss, 24 at ff):
* stages 2 and 3 open after stage 1's injection step has settled (its output time
* constant while stage 2 samples is 140k * ~0.11 pF = 15 ns) and before state B reaches
* the inputs 50 ns after sample falls. The delay's R and C move with the stage-1 load
* resistor and coupling cap over the corners, so the ratio holds.
xrd   s1_b   rcd  vss sky130_fd_pr__res_high_po w=0.35 l=226
xcd   rcd    vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xis2a rcd    vss vss vdd vdd s2     sky130_fd_sc_hd__inv_1
xis2b s2     vss vss vdd vdd s2_b   sky130_fd_sc_hd__inv_1
* latch clock gated by en: en = 0 keeps the StrongARM in reset
xick  latch en vss vss vdd vdd clk_b sky130_fd_sc_hd__nand2_1
xick2 clk_b  vss vss vdd vdd clk    sky130_fd_sc_hd__inv_1

* ---- bias: ibn into an NMOS diode; en = 0 opens it and grounds the mirror gate ----
* series switch: 5 uA at Vds < 20 mV keeps ibn at about 0.75 V, far inside the
* source's compliance (vdd - 0.3 V)
xmbs  ibn  en   nb  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbd  nb   nb   vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpd nb   en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* tails: unit = the diode (5 uA); L = 2 for output resistance (common-mode rejection)
xmt1a t1   nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1b t1   nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2  t2   nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3  t3   nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input swap switches (LVT transmission gates, 0.7 to 1.1 V) ----
* swap = 0: inp -> ca, inn -> cb; swap = 1: inn -> ca, inp -> cb
xsa0n inp swap_b ca vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa0p inp swap_t ca vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb0n inn swap_b cb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb0p inn swap_t cb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa1n inn swap_t ca vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa1p inn swap_b ca vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1n inp swap_t cb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1p inp swap_b cb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- coupling caps into stage 1: 6 x 6 um MIM, about 78 fF a side (input load <= 0.1 pF).
* The kit model has no plate-to-substrate part: in layout the bottom plate goes on the
* driven side (ca, cb), never on the held gate ----
xcc1p ca g1p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcc1n cb g1n sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ---- stage 1: LVT NMOS pair near weak inversion, 5 uA a side, 140k loads ----
* gain = (gm/I) * I*R = ~20/V * 0.7 V, about 11 (9 from the input with the cap division);
* I*R = 0.7 V leaves the tail 0.2 V at ss 1.62 V. W*L is small: little gate and Miller
* capacitance (cap division 0.81), and its offset cancels anyway
xm1p o1n g1p t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1n o1p g1n t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1p vdd o1n vss sky130_fd_pr__res_high_po w=0.35 l=143
xr1n vdd o1p vss sky130_fd_pr__res_high_po w=0.35 l=143
* offset-storage switches: each input device diode-connected while sample = 1; minimum
* NMOS, no PMOS half (its channel charge mismatch, see the header)
xf1pn o1n s1   g1p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf1nn o1p s1   g1n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- coupling caps into stage 2: 7 x 7 um MIM, about 100 fF: 0.84 division into stage
* 2's gate, and a light enough load that stage 1 settles (15 ns) before s2 ----
xcc2p o1p g2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcc2n o1n g2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---- stage 2: 2.5 uA a side, 280k loads (I*R = 0.7 V), gain about 11; released with
* stage 3; transmission-gate storage switches ----
xm2p o2n g2p t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n o2p g2n t2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2p vdd o2n vss sky130_fd_pr__res_high_po w=0.35 l=287
xr2n vdd o2p vss sky130_fd_pr__res_high_po w=0.35 l=287
xf2pn o2n s2 g2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2pp o2n s2_b g2p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2nn o2p s2 g2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2np o2p s2_b g2n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- coupling caps into stage 3: 7 x 7 um MIM ----
xcc3p o2p g3p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcc3n o2n g3n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ---- stage 3: as stage 2; it stores stage 2's output offset, so the latch offset and
* stage 3's own output offset are divided by the gain of all three stages ----
xm3p o3n g3p t3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3n o3p g3n t3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3p vdd o3n vss sky130_fd_pr__res_high_po w=0.35 l=287
xr3n vdd o3p vss sky130_fd_pr__res_high_po w=0.35 l=287
xf3pn o3n s2 g3p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf3pp o3n s2_b g3p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf3nn o3p s2 g3n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf3np o3p s2_b g3n vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output caps: 280k * 0.2 pF puts the compare-phase pole near 4 MHz (it limits the noise
* bandwidth at the decision; 200 ns of state B are still 5 time constants) and soak up
* the latch's kickback
xcl3p o3p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl3n o3n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- StrongARM latch: inputs o3p (+), o3n (-) ----
* qn falls when o3p > o3n (decision 1). Its offset (several mV) is divided by the preamp
* gain (about 800); the input pair is large (4/1) so that it, not the small cross-coupled
* pair, sets the decision; the weak tail (1/0.3) lengthens the integration phase.
xmlt  tl  clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmli1 xp  o3p tl  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmli2 xn  o3n tl  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmln1 qn  qp  xp  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln2 qp  qn  xn  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp1 qn  qp  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp2 qp  qn  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: all four nodes to vdd while clk = 0
xmrq1 qn  clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrq2 qp  clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrx1 xp  clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrx2 xn  clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- output: one inverter on each StrongARM node (equal loads whatever the previous
* decision; a NAND latch loaded qn and qp by gates in different states and gave a
* 0.13 mV hysteresis), then a NOR SR latch that holds the decision through reset;
* en = 0 forces q = 0 ----
xiqn qn vss vss vdd vdd set   sky130_fd_sc_hd__inv_1
xiqp qp vss vss vdd vdd rst   sky130_fd_sc_hd__inv_1
xsr1 rst en_b qb vss vss vdd vdd q  sky130_fd_sc_hd__nor3_1
xsr2 set q       vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
xob  q           vss vss vdd vdd out sky130_fd_sc_hd__buf_2

.ends comp
