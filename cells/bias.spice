* replica bias loop, tails, start-up, bias_ok and the core's common-source regulator

.subckt bias rp rn xtp xtn xbp xbn ytp ytn rtp rtn vs vcm dcp dcn rxp rxn
+ itia icomp bias_ok vdd vss

* ---- replica loop ----
* I_T = (2/3)(I_T + Vref/Reff) = 2*Vref/Reff, about 15 uA at tt. The loop triples an error
* of the 2/3 ratio, so mp0 and mp1 are cascoded at one Vds.
* units: pfet_01v8_lvt 10/4 at I_T/6 (Vov about 0.2 V); nfet_01v8 40/8 at I_T/3, saturated
* from 0.15 V, with L = 8 because the tails have no room for a cascode. One instance a group,
* so the kit's mismatch scales with the group's area.
* mp0: diode of the replica's plus drain, 9 units (1.5 I_T)
xmp0 a0 rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=4 ad=26.1 as=26.1 pd=180.6 ps=180.6
* mp0c: its cascode; with mp1c it holds mp0's and mp1's drains at one level, about
* 0.3 V below vdd (a low-voltage cascode: the diode connection is taken at rp,
* below the cascode), so the 2/3 ratio does not move with their Vds
xmp0c rp vcp a0 vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=1 ad=26.1 as=26.1 pd=180.6 ps=180.6
* mpd: dummy diode of the replica's minus drain, 3 units (0.5 I_T): keeps its drain
* near rp's level so both replica devices see the same Vds
xmpd rn rn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=4 ad=8.7 as=8.7 pd=60.6 ps=60.6
* mp1: 6 units, the 2/3 of the loop, into the NMOS reference
xmp1 a1 rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=4 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmp1c vbn vcp a1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
* vcp: a PMOS diode at the cascodes' density plus 147 kOhm (3.7 Rd) at I_T/6.
* The diode's Vsg cancels the cascodes' and I_T*Rd follows Vref, so mp0's and
* mp1's drains sit 0.30 to 0.31 V below vdd at every corner. A 4/10 diode alone
* put them 0.31 V down at ss but 0.42 V at ff, 85 C, where mp0c then had 0.11 V
* for a Vdsat of 0.15 V.
xmpb vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xrcp vb vcp vss sky130_fd_pr__res_high_po_1p41 l=635
xmnb vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* mn0: NMOS reference diode, 3 units (I_T)
xmn0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=8 ad=34.8 as=34.8 pd=240.58 ps=240.58

* ---- tails (NMOS units; 240 to 320 um2 each for the offset budget) ----
xmtr1 rtp vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmtr2 rtn vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmty1 ytp vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmty2 ytn vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=8 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmtx1 xtp vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58
xmtx2 xtn vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=8 ad=46.4 as=46.4 pd=320.58 ps=320.58

* ---- PMOS outputs from the replica diode ----
* X sense currents I_B: 2 units each
xmbx1 xbp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmbx2 xbn rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
* DC cancel: 8 units each (320 um2: a 1% mismatch is 8 mV at W, inside dac_w's range)
xmdc1 dcp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmdc2 dcn rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
* amplifier bias: 4 units
xmbt itia rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.6 ps=80.6
* comparator bias: 2 units, I_T/3, about 5 uA, the comparator's design current
xmbc icomp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6

* ---- dac_x's common-mode return ----
* I_T/20 each (0.15 NMOS unit): dac_x's 63.5 units of about I_T/632
xmrx1 rxp vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmrx2 rxn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- core common-source regulator: vs = vcm - 45 mV ----
* vs sets the quad sources (Y converter drains, which need vs above about 0.68 V
* at ss and 0.80 V at ff) and the log-pair gates (the X fold outputs and dac_x need
* them below vdd - 0.3 V, about 1.32 V at ss): 0.85 V sits inside both windows.
* PMOS follower sinks the log pair's 2*I_T at vs; lvt, W/L = 100/0.5 keeps its
* gate 0.25 V or more above vss at ss; bulk at its source (own n-well).
xmpf vs vg vss vs sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
* OTA: PMOS lvt input pair (inputs at 0.9 V), tail 1 PMOS unit (I_T/6), both
* halves in weak inversion; the vcm side is 4 times wider, so equal currents put vs
* n*UT*ln(4), about 45 mV, below vcm. vs rises -> its device conducts less -> vg
* falls -> the follower pulls vs down.
xmot vt rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmoa vg vs vt vt sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmob vod vcm vt vt sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* NMOS mirror load, diode on the vcm side
xmol1 vod vod vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmol2 vg vod vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole at vg (the vs node is the follower's 1/gm, a far pole)
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ---- static start-up ----
* A copy of 4/3 I_T (msu, 8 units) fights a weak fixed pull-down (one 1/20 nfet
* with its gate at vdd, about 3 uA at tt): below about a seventh of the final
* current, ns falls and the small PMOS mi injects about 12 uA into the NMOS
* reference (enough to charge vbn's 40 pF of long tail gates within the ramp); above it, msu pulls ns to within mV of vdd and mi is off (regular-Vt
* PMOS at Vsg near 0: leakage of pA). Zero current is therefore no DC solution.
* (A 0.42 um wide, 20 um long nfet, alone or stacked, has no operating point in
* ngspice at ss with its gate at vdd; 1 um is the narrowest that converges.)
xmsu ns rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmw ns vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi vbn ns vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bias_ok: a current comparator of two ratios ----
* pull-up: a third of the replica's minus current (1 unit from the dummy diode);
* pull-down: I_T/12 (0.25 NMOS unit). High when I(rn) > I_T/4.
xmok1 bias_ok rn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmok2 bias_ok vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- dead-bias clamp on bias_ok ----
* With both comparator currents near zero the lvt pull-up's leakage wins, so
* bias_ok is clamped to vss while the tails are dead. dead is pulled up by two
* lvt 1/20 in series with their gates at vss (0.8 to 1.9 uA) and down by a copy
* of about I_T/3, so it falls once the tails carry a seventh to a quarter of
* their final current.
* The copy is 10/2 rather than a 40/8 unit: its ratio need not be exact, and a
* unit's 320 um2 of gate on vbn slowed the start-up by 0.2 us.
* Below about 0.4 V the pull-up carries only pA to nA, too little to follow a
* ramp, so the cap to vdd carries dead up with the supply. xmok3 is lvt and wide
* so that it beats the comparator's leakage (0.4 nA at ff, 85 C) from 0.15 V on.
xmdu1 du vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdu2 dead vss du vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdd dead vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcd dead vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xmok3 bias_ok dead vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias
