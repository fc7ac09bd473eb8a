* tia: output transimpedance amplifier of rank_product
*
* .subckt tia inp inn outp outn vcm ibn vdd vss
*   inp, inn   current-summing inputs (virtual grounds). Rf || Cf from outp to inn and from outn to
*              inp: a current sunk from inn raises outp, one sunk from inp raises outn, so
*              W = V(outp) - V(outn) = Rf * (I sunk from inn - I sunk from inp).
*   vcm        0.9 V reference, gates only; the output common mode follows it.
*   ibn        10 uA sourced by the bias block into the diode mb; every current here is a mirror of it.
*   vdd, vss   1.62 to 1.98 V supply.
* The file holds three subcircuits and their sum, so that benches/loop.sp can break the loop at the
* amplifier outputs with kit devices only inside the IP:
*   tia_amp  inp inn outp outn vcm cms ibn vdd vss   two-stage amplifier and CMFB amplifier
*   tia_cms  outp outn cms vss                       resistive common-mode sense (cms = mean of outputs)
*   tia_fb   inp inn outp outn vss                   Rf and Cf of both sides
*   tia      = tia_amp + tia_cms + tia_fb            (the cell)
* The sense network is driven by the outputs like tia_fb and the loads, so it sits outside tia_amp,
* which takes the sensed common mode as its port cms.
*
* Topology: NMOS pair m1/m2 folded into PMOS cascodes mc1/mc2 (first stage; its outputs d1/d2 sit
* one NMOS Vgs above vss), NMOS common-source second stage m6 with PMOS source m7, Miller Cc with
* a nulling resistor Rz a side. The CMFB pair m9 (cms) against m10a/m10b (vcm) steers current into
* the fold nodes f1/f2, directly (m10a/b) and through the mirror mp9/mp9a/b, so a high output common
* mode raises d1/d2 and pulls the outputs down.
* Figures (schematic, benches/loop.sp, --samples 0, tt_1v80_27c / ss_1v62_0c / ff_1v98_85c):
* differential phase margin 84 / 94 / 69 deg, common-mode 77 / 83 / 69 deg, -3 dB transimpedance
* bandwidth 21 / 16 / 29 MHz, loop gain 93 to 94 dB, supply current 170 uA at tt including ibn.

.subckt tia_amp inp inn outp outn vcm cms ibn vdd vss
* ---- bias. NMOS mirrors from ibn use fingers of 10 um, L = 4 um (5 uA a finger); the long, large
* mirrors hold the first stage's current balance, which the CMFB has to absorb (about 20 mV of
* output common mode per uA a side), to a few mV in mismatch
mb ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* vbp: PMOS mirror reference (5 uA; PMOS mirrors use fingers of 4 um, L = 2 um, 2.5 uA a finger)
* with a replica cascode mcb, so that mtb sits at the top sources' Vsd; mnb1 sits under a cascode
* gated by vcm, at the same Vds as the fold sinks mn1/mn2 and the tail m5
mtb xb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
mcb vbp vbpc xb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
mnb1c vbp vcm xnb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
mnb1 xnb ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* vbpc: PMOS cascode gate from a W/L = 1 diode at 5 uA, leaving the top sources about 0.3 V of Vsd
mpcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
mnb2 vbpc ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- first stage. 30 uA tail, cascoded (gate vcm) so that its Vds matches the fold sinks'
m5 x5 ibn vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
m5c tail vcm x5 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* input pair: 18 um x 1 um, moderate inversion at 15 uA (gm about 0.26 mS); 18 um2 a device keeps
* the output offset at about 2 mV sigma; gates sit at 1.0 to 1.1 V, drains near vdd - 0.3 V
m1 f1 inn tail vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
m2 f2 inp tail vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* top sources: 20 uA = half the tail (15) + fold (5), 4x mtb
mt1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
mt2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* PMOS cascodes carry the 5 uA fold current into d1/d2
mc1 d1 vbpc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
mc2 d2 vbpc f2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* cascoded 5 uA fold sinks; cascode gates at vcm leave mn1/mn2 about 0.2 V of Vds at ss
mnc1 d1 vcm n1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
mnc2 d2 vcm n2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
mn1 n1 ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
mn2 n2 ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* anti-latch: with the input common mode below about 0.8 V (outputs stuck low, pair off) these take
* the tail current out of d1/d2 and let the outputs rise; in operation their gates sit 0.15 V below
* the pair's and they carry under 1 % of the tail
ms1 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ms2 d2 vcm tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- second stage. m7 about 52 uA a side (10x mtb); m6 sinks that plus the 4 uA each input sends
* through Rf; m6 24/0.5 gives gm about 0.9 mS against the 0.6 pF load and the feedback network
m6n outn d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
m7n outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
m6p outp d2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
m7p outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
* Miller compensation: Cc 13 x 13 um (about 0.35 pF) sets the gain-bandwidth with the pair's gm;
* Rz (l = 44 um, about 10.2 kOhm) puts the left-half-plane zero near the output pole; both swept
* against the phase margin at ff_1v98_85c (R and C low, hot) and the bandwidth at ss_1v62_0c
xrzn d1 zn vss sky130_fd_pr__res_high_po w=1.41 l=44
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrzp d2 zp vss sky130_fd_pr__res_high_po w=1.41 l=44
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* ---- CMFB amplifier. 10 uA tail; m9 (cms) against m10a + m10b (vcm), lvt for headroom with 0.9 V
* gates, 16 um2 and 2 x 8 um2; with the mirrors above, the output common-mode error over 8
* mismatch samples at tt is 6 mV sigma, worst +21 mV
m8 ctail ibn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
m9 p9 cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
m10a f1 vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
m10b f2 vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* m9's current, halved, into f1/f2: doubles the CMFB gain and, with m9 off, lets the CMFB pull
* d1/d2 down on its own (no stuck-low state); short devices keep this mirror's pole high
mp9 p9 p9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
mp9a f1 p9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
mp9b f2 p9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tia_amp

.subckt tia_cms outp outn cms vss
* 4 x 40 kOhm a side (160 kOhm, of the Rf unit): each output's differential load; Cs 8 x 8 um
* (about 0.13 pF) bypasses the resistors' own distributed capacitance, so that the sense node
* follows the outputs well past the common-mode crossover
xrsp1 outp rsp1 vss sky130_fd_pr__res_high_po w=1.41 l=172.47
xrsp2 rsp1 rsp2 vss sky130_fd_pr__res_high_po w=1.41 l=172.47
xrsp3 rsp2 rsp3 vss sky130_fd_pr__res_high_po w=1.41 l=172.47
xrsp4 rsp3 cms vss sky130_fd_pr__res_high_po w=1.41 l=172.47
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrsn1 outn rsn1 vss sky130_fd_pr__res_high_po w=1.41 l=172.47
xrsn2 rsn1 rsn2 vss sky130_fd_pr__res_high_po w=1.41 l=172.47
xrsn3 rsn2 rsn3 vss sky130_fd_pr__res_high_po w=1.41 l=172.47
xrsn4 rsn3 cms vss sky130_fd_pr__res_high_po w=1.41 l=172.47
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends tia_cms

.subckt tia_fb inp inn outp outn vss
* Rf: res_high_po, w = 1.41 um (the project's resistor width, as Rd), l = 172.47 um: 40.0 kOhm at tt
* Cf: MIM 10 x 10 um (about 0.21 pF at tt, 0.23 pF at ss): the largest that keeps the transimpedance
* bandwidth above 15 MHz at ss_1v62_0c, where the Rf*Cf pole falls near 15 MHz
xrfp outp inn vss sky130_fd_pr__res_high_po w=1.41 l=172.47
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrfn outn inp vss sky130_fd_pr__res_high_po w=1.41 l=172.47
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends tia_fb

.subckt tia inp inn outp outn vcm ibn vdd vss
xa inp inn outp outn vcm cms ibn vdd vss tia_amp
xs outp outn cms vss tia_cms
xf inp inn outp outn vss tia_fb
.ends tia
