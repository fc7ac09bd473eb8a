.subckt tia_amp inp inn outp outn vcm cms ibn vdd vss

* bias
* long mirrors hold the first stage's balance, which the cmfb has to absorb
mb ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* replica cascode puts mtb at the top sources' vsd
mtb xb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
mcb vbp vbpc xb vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
mnb1c vbp vcm xnb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
mnb1 xnb ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* w/l = 1 leaves the top sources about 0.3 V of vsd
mpcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
mnb2 vbpc ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* first stage
* tail cascode at vcm, at the fold sinks' vds
m5 x5 ibn vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
m5c tail vcm x5 vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* 18 um2 a device for about 2 mV sigma at the output
m1 f1 inn tail vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
m2 f2 inp tail vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* half the tail plus the fold current
mt1 f1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
mt2 f2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
mc1 d1 vbpc f1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
mc2 d2 vbpc f2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
mnc1 d1 vcm n1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
mnc2 d2 vcm n2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
mn1 n1 ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
mn2 n2 ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* anti-latch
* with the outputs low, rf pulls the inputs below the pair's threshold. these
* then carry the tail out of d1/d2, and each must take half of it with its gate
* at vcm at ss with low resistors, so 8 um. in operation they carry under 0.3 %.
ms1 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
ms2 d2 vcm tail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* second stage
* m6 sinks m7's current plus what each input sends through rf
m6n outn d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
m7n outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
m6p outp d2 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
m7p outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38

* miller compensation
* rz (about 10 kOhm) puts the zero near the output pole
xrzn d1 zn vss sky130_fd_pr__res_high_po_1p41 l=44
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xrzp d2 zp vss sky130_fd_pr__res_high_po_1p41 l=44
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* cmfb amplifier
* lvt for headroom with gates at 0.9 V
m8 ctail ibn vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
m9 p9 cms ctail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
m10a f1 vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
m10b f2 vcm ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* m9's current, halved, into f1/f2 doubles the cmfb gain
* with cms low the cmfb takes only m8/2 from each fold node and cannot pull
* d1/d2 down by itself
mp9 p9 p9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
mp9a f1 p9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
mp9b f2 p9 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tia_amp

.subckt tia_cms outp outn cms vss
* 160 kOhm a side
xrsp1 outp rsp1 vss sky130_fd_pr__res_high_po_1p41 l=172.47
xrsp2 rsp1 rsp2 vss sky130_fd_pr__res_high_po_1p41 l=172.47
xrsp3 rsp2 rsp3 vss sky130_fd_pr__res_high_po_1p41 l=172.47
xrsp4 rsp3 cms vss sky130_fd_pr__res_high_po_1p41 l=172.47
* cs bypasses the resistors' own capacitance past the cm crossover
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrsn1 outn rsn1 vss sky130_fd_pr__res_high_po_1p41 l=172.47
xrsn2 rsn1 rsn2 vss sky130_fd_pr__res_high_po_1p41 l=172.47
xrsn3 rsn2 rsn3 vss sky130_fd_pr__res_high_po_1p41 l=172.47
xrsn4 rsn3 cms vss sky130_fd_pr__res_high_po_1p41 l=172.47
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends tia_cms

.subckt tia_fb inp inn outp outn vss
* rf 40 kOhm at tt
xrfp outp inn vss sky130_fd_pr__res_high_po_1p41 l=172.47
* cf the largest that keeps 15 MHz at ss
xcfp outp inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrfn outn inp vss sky130_fd_pr__res_high_po_1p41 l=172.47
xcfn outn inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends tia_fb

* three parts, so that the loop bench can break the loop at the outputs
.subckt tia inp inn outp outn vcm ibn vdd vss
xa inp inn outp outn vcm cms ibn vdd vss tia_amp
xs outp outn cms vss tia_cms
xf inp inn outp outn vss tia_fb
.ends tia
