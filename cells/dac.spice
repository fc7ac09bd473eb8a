* 6-bit binary-weighted current-steering trim dac with a half-size unit

.subckt dac b0 b1 b2 b3 b4 b5 h vg outp outn vdd vss wu=0.84
* units mirror the bias loop's diode mp0 through vg, so the range tracks Rd; a 25 nA
* diode of the dac's own would take microseconds to charge the units' gates.
* unit: two wu/17.6 pfet_01v8_lvt in series at mp0's density; wu = 0.84 gives about
* 25 nA (1 mV at X, 1.3 mV at Y), wu = 0.48 about 14 nA (1.07 mV at W at ss, where
* Rf/Reff is least). 30 um2 a unit at wu = 0.84: sigma(I)/I about 2 %.
* bit k is 2^k fingers of the unit (nf = 2^k), so the ratios are exact by construction.
* code c sends c units to outp and 63 - c to outn; the common mode is always 63.5 units.
* switches: pfet_01v8_lvt 0.55/0.35, a few mV of drop at these currents; two kit
* inverters give each bit its complement (outp switch) and true level (outn switch)
* bit 0: 1 unit
xmsa0 sa0 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wu*1} l=17.6 nf=1 ad={0.29*wu*1} as={0.29*wu*1} pd={1*(wu+0.58)} ps={1*(wu+0.58)}
xmsb0 s0 vg sa0 vdd sky130_fd_pr__pfet_01v8_lvt w={wu*1} l=17.6 nf=1 ad={0.29*wu*1} as={0.29*wu*1} pd={1*(wu+0.58)} ps={1*(wu+0.58)}
xi0 b0 vss vss vdd vdd b0_n sky130_fd_sc_hd__inv_1
xj0 b0_n vss vss vdd vdd b0_t sky130_fd_sc_hd__inv_1
xmp0 outp b0_n s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmn0 outn b0_t s0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
* bit 1: 2 units
xmsa1 sa1 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wu*2} l=17.6 nf=2 ad={0.29*wu*2} as={0.29*wu*2} pd={2*(wu+0.58)} ps={2*(wu+0.58)}
xmsb1 s1 vg sa1 vdd sky130_fd_pr__pfet_01v8_lvt w={wu*2} l=17.6 nf=2 ad={0.29*wu*2} as={0.29*wu*2} pd={2*(wu+0.58)} ps={2*(wu+0.58)}
xi1 b1 vss vss vdd vdd b1_n sky130_fd_sc_hd__inv_1
xj1 b1_n vss vss vdd vdd b1_t sky130_fd_sc_hd__inv_1
xmp1 outp b1_n s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmn1 outn b1_t s1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
* bit 2: 4 units
xmsa2 sa2 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wu*4} l=17.6 nf=4 ad={0.29*wu*3} as={0.29*wu*3} pd={3*(wu+0.58)} ps={3*(wu+0.58)}
xmsb2 s2 vg sa2 vdd sky130_fd_pr__pfet_01v8_lvt w={wu*4} l=17.6 nf=4 ad={0.29*wu*3} as={0.29*wu*3} pd={3*(wu+0.58)} ps={3*(wu+0.58)}
xi2 b2 vss vss vdd vdd b2_n sky130_fd_sc_hd__inv_1
xj2 b2_n vss vss vdd vdd b2_t sky130_fd_sc_hd__inv_1
xmp2 outp b2_n s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmn2 outn b2_t s2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
* bit 3: 8 units
xmsa3 sa3 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wu*8} l=17.6 nf=8 ad={0.29*wu*5} as={0.29*wu*5} pd={5*(wu+0.58)} ps={5*(wu+0.58)}
xmsb3 s3 vg sa3 vdd sky130_fd_pr__pfet_01v8_lvt w={wu*8} l=17.6 nf=8 ad={0.29*wu*5} as={0.29*wu*5} pd={5*(wu+0.58)} ps={5*(wu+0.58)}
xi3 b3 vss vss vdd vdd b3_n sky130_fd_sc_hd__inv_1
xj3 b3_n vss vss vdd vdd b3_t sky130_fd_sc_hd__inv_1
xmp3 outp b3_n s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmn3 outn b3_t s3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
* bit 4: 16 units
xmsa4 sa4 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wu*16} l=17.6 nf=16 ad={0.29*wu*9} as={0.29*wu*9} pd={9*(wu+0.58)} ps={9*(wu+0.58)}
xmsb4 s4 vg sa4 vdd sky130_fd_pr__pfet_01v8_lvt w={wu*16} l=17.6 nf=16 ad={0.29*wu*9} as={0.29*wu*9} pd={9*(wu+0.58)} ps={9*(wu+0.58)}
xi4 b4 vss vss vdd vdd b4_n sky130_fd_sc_hd__inv_1
xj4 b4_n vss vss vdd vdd b4_t sky130_fd_sc_hd__inv_1
xmp4 outp b4_n s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmn4 outn b4_t s4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
* bit 5: 32 units
xmsa5 sa5 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wu*32} l=17.6 nf=32 ad={0.29*wu*17} as={0.29*wu*17} pd={17*(wu+0.58)} ps={17*(wu+0.58)}
xmsb5 s5 vg sa5 vdd sky130_fd_pr__pfet_01v8_lvt w={wu*32} l=17.6 nf=32 ad={0.29*wu*17} as={0.29*wu*17} pd={17*(wu+0.58)} ps={17*(wu+0.58)}
xi5 b5 vss vss vdd vdd b5_n sky130_fd_sc_hd__inv_1
xj5 b5_n vss vss vdd vdd b5_t sky130_fd_sc_hd__inv_1
xmp5 outp b5_n s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmn5 outn b5_t s5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
* half unit: four wu/17.6 in series (W/L = wu/70.4)
xmsh1 sh1 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l=17.6 ad={0.29*wu} as={0.29*wu} pd={2*wu+0.58} ps={2*wu+0.58}
xmsh2 sh2 vg sh1 vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l=17.6 ad={0.29*wu} as={0.29*wu} pd={2*wu+0.58} ps={2*wu+0.58}
xmsh3 sh3 vg sh2 vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l=17.6 ad={0.29*wu} as={0.29*wu} pd={2*wu+0.58} ps={2*wu+0.58}
xmsh4 sh vg sh3 vdd sky130_fd_pr__pfet_01v8_lvt w={wu} l=17.6 ad={0.29*wu} as={0.29*wu} pd={2*wu+0.58} ps={2*wu+0.58}
xih h vss vss vdd vdd h_n sky130_fd_sc_hd__inv_1
xjh h_n vss vss vdd vdd h_t sky130_fd_sc_hd__inv_1
xmph outp h_n sh vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
xmnh outn h_t sh vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35 ad=0.16 as=0.16 pd=1.68 ps=1.68
.ends dac
