# Design failures met, with cause and fix

Each entry names the block, what failed, why, and what changed. Figures are from
the schematic (signoff sim at the corner named), unless an entry says otherwise.

## V-to-I converters: body effect puts n into the scale factor
- Failed: the plain degenerated pair (vi) with its nfet_01v8_lvt bulk at vss gave
  Reff = 50.5 kOhm for Rd = 40 kOhm at tt (55.6 k at ss, 46.1 k at ff): the source
  follows the gate with a gain of 1/n, so Reff = n*Rd + 2/gm. With X and the replica
  matched (the plan's pairing), the scale factor would be Rd/Reff_Y, about 0.79.
- Cause: the scale factor is Rf*Reff_replica/(Rd*Reff_X*Reff_Y): one converter's
  error is left over whichever two match.
- Fix: the X converter (vi_x) is gm-boosted (a flipped voltage follower with a
  PMOS feedback device) with its sense followers' bulk at their sources, so its
  Reff is Rd (39.6 kOhm at tt, x_lin 0.04 % of full scale); the Y converter and
  the replica are the same plain pair, whose Reff cancel. Y stays plain, so the
  bandwidth row's path has no feedback loop in it. This departs from the plan,
  which boosted Y and matched X to the replica.

## vi_x: sense follower out of saturation at ss
- Failed: with feedback and output devices pfet_01v8_lvt 40/6, at ss, 1.62 V, 0 C
  and a 1.1 V input the sense follower had 65 mV across it (drain 0.66 V, source
  0.59 V): PMOS lvt |Vt| reaches 0.67 V there, and Vov 0.29 V at 24 uA.
- Fix: 80/4 (320 um2, still inside the offset budget): Vov 0.17 V, the follower
  keeps 0.22 V at ss; the bench vi prints the saturation margin at each corner.

## Start-up pull-down: no operating point at ss
- Failed: a stack of 0.42/20 nfet_01v8 (and one such device alone) with its gate
  at vdd gave no operating point in ngspice at ss_1v62_0c ("timestep too small",
  every node NaN), whatever else the circuit held; at tt it converged.
- Cause: that narrow long device at full gate drive in the ss model (found by
  removing devices one group at a time).
- Fix: one 1/20 nfet (about 3 uA) against an 8-unit copy of I_T; the start-up
  still turns off above about a seventh of the final current.

## Trim DAC: its own 25 nA reference diode could not settle
- Failed: in the first whole-circuit cal run at tt every code ended at 63 and the
  trims had no effect: the DAC gate line (about 44 pF of 20 um long unit gates)
  was charged by the reference diode's 0.8 uA alone; it was still 0.4 V from its
  level 15 us after power-up (small-signal time constant about 3 us).
- Fix: the units mirror the bias loop's diode mp0 (24 uA, strong inversion):
  the gate line settles in about 0.1 us. The cell's port iu became vg; dac_w's
  half-size unit comes from a width parameter (wu = 0.42).

## Trim DAC: non-monotonic with width-scaled bits
- Failed: bits made of one device 2^k units wide (W = 4*2^k, L = 20) gave a
  smallest step of -0.18 LSB at tt without mismatch, and the half unit (W = 2)
  carried a whole unit's current (1.04 LSB shift for 0.5 designed).
- Cause: width effects of the pfet_01v8 model at W = 2 and 4 um differ from those
  at 128 um, so the weights are not binary.
- Fix: each bit is 2^k fingers of the unit's width (nf = 2^k), and the half unit
  is two units in series: steps 0.97 to 1.03 LSB at the three corners without
  mismatch, 0.84 LSB or more in 8 samples; half unit 0.54 LSB.

## Log-pair common source: a diode would move the wrong way
- Found before building: a diode-connected device at vs puts the core 0.1 V
  lower at ff, hot, where the Y converter's sources sit highest, and higher at
  ss, where the X fold's outputs have the least room. The window for vs is
  0.68-0.90 V at ss and 0.80-1.33 V at ff.
- Fix: vs is held at vcm (0.9 V) by a PMOS follower and a small OTA in bias.

## Search logic in ngspice (d_cosim with Icarus)
- Failed: one cal run in 27 (ss, sample 6) printed "Error: time reversal
  (1.0465613e-05->1.046529817e-05) in Icarus Shim VPI!" and was voided, though it
  calibrated normally. Cause: d_cosim cannot abandon a timestep; when ngspice
  rejected a step the logic had already run 0.3 ns ahead, and the shim reports any
  step back longer than one tick of the logic's time precision, which was 1 ps.
  Fix: the logic's timescale is 1ns/1ns (its events sit on a 100 ns clock), so a
  step back shorter than 1 ns is absorbed; the 24 cal runs at ss then ran clean.
- Failed: a single 35-bit output port hung ngspice with no error. Cause: Icarus's
  shim handles ports of at most 32 bits. Fix: two output vectors (17 and 18 bits).
- Failed: a sim_args path with upper-case letters hung the run with no error.
  Cause: ngspice lowers the case of the path, so Icarus finds no file. Fix: the
  decks name the vvp through $ROOT, which signoff links into the run's folder.

## Output amplifier (tia)
- Low loop gain at ff (48-52 dB) in a plain two-stage design: the PMOS first-stage
  loads had only the output PMOS's Vsg (0.35 V) and went into triode. Fix: a
  folded-cascode first stage with an NMOS second stage (93 dB).
- A stuck-low operating point (outputs at 0 V, inputs at Rf * 4 uA, pair off, CMFB
  unable to recover). Fix: the anti-latch devices ms1/ms2 and a CMFB path through
  the mirror mp9.
- A zero-current bias state: a cascode gate derived from vbp biased vbp's own
  reference. Fix: the cascode gates come from vcm.
- Common-mode phase margin 55 deg: eight 40 kOhm sense units a side put a pole
  near 5 MHz. Fix: four units a side and a 0.13 pF bypass.
- Output common-mode error 37 mV over 8 samples with small mirrors. Fix: L = 4 um
  NMOS and L = 2 um PMOS mirrors (21 mV worst now; still the weak spot).
- In place, the differential loop first showed 56 deg of phase margin and 60 dB
  of loop gain (limit 60 deg). Two causes: the loop bench's probe nodes were named
  like the bench's Y inputs (a 1 kOhm load on the amplifier outputs: a bench
  error, renamed), and the quad's 600 um wide drains put about 1.5 pF on each
  amplifier input. Fix: log pair and quad at 150/2 (the same area, a quarter of
  the drain capacitance): 88 / 95 / 77 deg at tt / ss / ff.

## Comparator (comp)
- ngspice's default step control stepped over the StrongARM's sub-ns
  regeneration and decided a 1 mV input with the wrong sign. Fix: .option
  trtol=1 in every deck that runs the comparator (comp, cal, grid).
- A NAND SR latch loaded the StrongARM's nodes unequally (0.13 mV offset that
  depends on the previous decision, without mismatch). Fix: equal inverters on
  both nodes, then a NOR SR latch.
- Two preamp stages left 0.25 mV in the worst of 8 samples at tt (latch offset
  and stage 2's output offset over a gain of about 90). Fix: a third stage,
  released with stage 2 (gain about 840): 0.059 mV worst over the three corners.
- A PMOS half in stage 1's storage switch injected 0.5-0.7 mV onto its small gate
  node. Fix: an NMOS-only minimum switch there.
- NMOS-only switches in stages 2 and 3 did not settle at ss (120 mV off balance
  when sample fell). Fix: transmission gates there.
- A 242 fF stage-2 coupling cap slowed stage 1's settling past the release delay.
  Fix: 100 fF.
- .noise in the compare phase floated the held gates to 0 V (gain 1e-4). Fix:
  1 GOhm noiseless bench resistors from gate to drain in the noise runs only.

## Bias loop mirrors: scale-factor drift
- Failed: sf_drift_pct 3.42 at tt, 3.62 at ss (sf 1.0018 at 27 C, 1.0194 at 0 C,
  0.9675 at 85 C at tt; limit 3), schematic, drift bench.
- Cause (found by reading the loop's currents at 0, 27 and 85 C): the 2/3 mirror
  mp1/mp0 ran at 0.675 to 0.678 instead of 0.667 (mp1 at 1.18 V, mp0 at 0.67 V),
  and the replica's plus tail moved from 0.996 to 1.002 of the reference diode's
  current over 0 to 85 C (its drain follows the replica's source, the diode's its
  own Vgs, which move apart with temperature); the loop multiplies these errors.
  Two tries that missed: V-to-I pairs at L = 1 (drift 3.24 %) and bulk at source
  for the Y and replica pairs (no change); both undone.
- Fix (design review R8): mp0 and mp1 in a low-voltage cascode at one Vds (ratio
  0.6668 to 0.6671 over temperature), and the NMOS mirrors at L = 8: 2.52 / 2.56 /
  2.84 % at tt / ss / ff. The longer tails put 40 pF on the reference node, which
  slowed start-up to 15 us at ss with the 2 uA start-up injector; the injector
  went to about 12 uA (settle 4.9 / 6.7 / 4.9 us).

## Core layout (layout/core.tcl)
- Failed: LVS reported the log-pair and quad devices at 288 and 144 um wide
  against 300 and 150. Cause: Tcl's integer division cut the finger width from
  9.375 to 9 um. Fix: the script divides in floating point (double()).
- Failed: Magic's latch-up rules LU.2 and LU.2.1 in the middle rows of the larger
  arrays, more than 15 um from a tap. Fix: a tap bar between rows.
- Failed: the p-tap ring around the deep n-well came out as an n-tap when the
  n-well ring was painted as one block and its centre erased (Magic's paint
  rules). Fix: the ring is painted as four rectangles before the taps.
- Failed: with each Rd drawn as four series segments, the extracted Rd was 1.9 %
  high and the scale factor 2 % low: the kit's model adds an end resistance to
  each segment. Fix: two segments a resistor (0.64 % high, still common-centroid).
  Rf in the amplifier is schematic, so the extracted Rd/Rf ratio carries this.
- Failed: the X followers' wells (P | N N | P) gave xtp and xtn 170 and 105 fF of
  well capacitance. Fix: four equal wells in a 2 x 2 square: 317 and 322 fF.

## X trim acting on the log pair's ratio
- Tried: dac_x as a ratio trim (cell dac_ratio): units of pfet_01v8_lvt 0.42/17.6
  mirrored from the X fold's own gates xbp and xbn, steered into gp (gn) or
  dumped into vs, so that a code scaled each side's current, as a threshold
  offset of the log pair or the quad does. The plan was reviewed first
  (doc/design_review.rst, T1 to T4).
- Failed: with the extracted core at ss_1v62_0c, 8 samples (cal bench), the X
  trim nulled well (X offset after calibration -0.68 to +0.17 mV) but the Y
  offset after calibration reached 1.67 mV (0.84 mV before the change), the
  calibrated grid's nonlinearity was 0.68 to 2.04 %FS and its gain 1.047 to
  1.117. Cause: the 127 units a side put about 4 pF more on xbp and xbn, the
  flipped-voltage-follower's high-impedance nodes, which slew on I_B = 5 uA: the
  X path no longer settles within the three cycles of a Y-trim state (X steps
  between +Vref and -Vref there) nor within a grid plateau.
- Undone: dac_x is again the steering cell at gp/gn. A ratio trim needs its units
  driven from a low-impedance copy of each side's current, or a larger I_B.

## Comparator bench and decision noise
- Failed: the first secant search for the residual offset reported the preamp's
  zero, which misses the latch's own offset: it read up to 8 uV low and could not
  close a 10 uV bracket in 5 of 24 mismatch runs. Fix: the search brackets on the
  latch's decisions, learns the latch's shift from one case to the next, then
  bisects (12 to 19 trials a run instead of 72).
- Failed: every trial was voided when a comparison sat inside a `let`: the
  control language takes `>` there as output redirection. Fix: `if`.
- Failed: calnoise's stated comparator bandwidths (10 and 4 MHz) were below what
  the comparator measures (hold 11 to 18 MHz, compare 3.2 to 5.3 MHz), so the
  decision-noise estimate read low. Fix: bounds of 20 and 5.5 MHz, held by the
  rows comp_hold_bw and comp_bw.
- Failed: a 0.8 pF stage-3 load, to narrow the compare bandwidth, slowed the latch
  to 49 ns near the trip (limit 30 ns). Not landed; the load stays 0.2 pF.

## Output amplifier: a second DC solution with low passives
- Failed: at ss, 1.62 V, 0 C with the kit's low resistor and capacitor corner,
  the ac bench's .op landed on a stuck-low state (wp = wn = 41 mV, tip = tin =
  0.335 V, quad sources pulled down to 0.335 V); supply-ramp benches at the same
  corner powered up correctly, so the circuit had two DC solutions.
- Cause: with the outputs low, Rf pulls the amplifier inputs below the input
  pair's threshold; the anti-latch devices ms1/ms2 (2/1 um) then had to carry
  the tail out of d1/d2 with their gates at vcm, and at ss with low resistors
  they could not take half the tail each, so the stuck state held itself.
- Fix: ms1/ms2 at 8/1 um, able to carry half the tail each there; in operation
  they carry under 0.3 % of it. The op bench approaches the .op from a working
  and a stuck-low start at every corner and at ss_1v62_0c_rclow (row op_unique).

## vi_x: linearity at low supply, fast and hot
- Failed: vi_x_linearity 0.101 %FS at ff, 1.62 V, 85 C with low passives (limit
  0.1), schematic, vi bench at the crossing ff_1v62_85c. The error was a
  compression at both ends of the X range.
- Cause: the sense followers' Vgs sets the tail level, and with it the room left
  to I_B's PMOS source above and to the tail sink below. At 40/4 the followers'
  Vgs was small at ff and 85 C, and I_B's source ran short of Vds at full
  scale. Wider fold devices made it worse (0.114 %FS at 120/4, 0.138 at 160/4).
  Followers at W/L = 5 (30/6) gave 0.066 %FS there, but 0.22 %FS at ss with low
  passives, where the tail sink ran short instead.
- Followers at 42/6 (W/L = 7) gave 0.090 %FS at ff_1v62_85c, but the drawn
  core's own row, core_nonlinearity, rose to 0.481 %FS at ss (limit 0.45; 0.431
  at 40/4), and CI failed. With the extracted core, core_nonlinearity at ss
  reads 0.481 / 0.454 / 0.451 / 0.439 / 0.431 %FS at W/L = 7 / 8 / 8.4 / 9 / 10,
  while vi_x_linearity at ff_1v62_85c reads 0.090 / 0.096 / - / 0.099 / 0.101.
- Fix: followers at 45/5 (W/L = 9, 225 um2): core_nonlinearity 0.439 %FS at ss,
  vi_x_linearity 0.099 %FS at ff_1v62_85c. Both margins are small (2 % and 1 %).

## Comparator bias: bench and product fed it different currents
- Failed: the comp bench read cin_ff 16.6 fF at ss_1v62_0c_rclow against 73 to
  94 fF at the other crossings.
- Cause: stage 1's storage switch (minimum nfet_01v8_lvt, gate at vdd) sits at
  the stage's output level, vdd less I*R. The bench fed the comparator a fixed
  5 uA, so with low resistors I*R fell to about 0.56 V, the node rose to 1.06 V
  and the switch's threshold with body effect (0.84 V) left it off (gds 8.6 nS):
  the gate node followed the input at 1 MHz. The product was different again: the
  bias block fed 2/3 I_T (10.4 uA at tt), twice the comparator's design current,
  so no bench figure of the comparator described the product.
- Fix: the bias block feeds I_T/3 (about 5 uA, 2 units), and the comp bench's
  stand-in is a current of the same form, (2/3)*Vref/Reff over a copy of Rd, so
  it follows the resistor corner (5.00 / 4.48 / 5.63 / 5.99 uA against the
  product's I_T/3 of 5.03 / 4.46 / 5.70 / 5.92 uA at tt / ss / ff / ss with low
  passives, from the op bench). At ss_1v62_0c_rclow with 8 mismatch samples the
  residual offset is at most 0.070 mV, so offset storage completes. The switch
  still works in weak inversion at the slow corners (gds 1.6 uS at ss), and cin_ff
  there reads 32 to 91 fF over the samples, because the 1 MHz reading includes the
  switch's resistance; the row (at most 100 fF) holds.

## dac_w: range short of ±32 mV at ss
- Failed: the model bench's block runs read dac_w's step as 0.879 mV at W at
  ss_1v62_0c (1.002 at tt, 1.118 at ff), so its range was ±27.7 mV against the
  ±32 mV that each trim must span. dac_x and dac_y reach ±33.2 and ±41.8 mV there.
- Cause: dac_w's unit (wu = 0.42, the kit's narrowest pfet_01v8_lvt) scales with
  I_T = 2*Vref/Reff while W = 2*Iu*Rf, and Rf/Reff is least at ss. The narrow
  unit also carries less than its width says.
- Fix: wu = 0.48 for dac_w: ±33.8 mV at ss and ±37.7 mV at tt (model bench);
  the step is about 1.3 mV at ff. Rows trim_range_x, trim_range_y and
  trim_range_w hold each range at every corner.

## Grid staircase: plateaus shorter than the bias loop's settling
- Found by the model bench (open): an X step of the grid and cal benches'
  staircase disturbs the bias loop (rp, vbn) for about 1 us, longer than the
  450 ns first plateau, and the 50 ns step ceiling leaves about ±1.5 mV of
  ripple on a plateau. At tt the transistors' grid nonlinearity read 0.58 %FS
  with that staircase and 0.51 %FS with a 2 us first plateau, 300 ns steps and a
  10 ns step ceiling (the model bench's). The cal and grid benches keep their
  staircase for CI's time; their nonlinearity figures read up to about
  0.07 %FS high.

## X converter: W still moving at the comparator's instants
- Failed: the settle bench (extracted core, codes 32, no mismatch) reads W
  0.29 / 0.57 / 0.31 / 0.79 mV off its settled value at the sampling instant
  (150 ns into state A) at tt / ss / ff / ss with low passives, against 0.1 mV
  (row latch_settling). At the latch instant (100 ns into state B) it reads
  0.04 to 0.40 mV, because W happens to pass near its settled value there. Every
  error above 0.1 mV comes from the Y trim's pair, X reversed between +ref and
  -ref at Y = 0. W stays within 0.1 mV from 228 / 244 / 224 / 192 ns after the
  change (settle_ns), and at the search logic's present latch instant (200 ns
  into state B) W is 0.26 / 0.35 / 0.18 mV off at tt / ss / ff.
- Cause: when the mux reverses X, one follower's sense device turns off, and I_B
  (I_T/3, about 5 uA) alone charges the gates of that side's feedback and fold
  devices (two 80/4 PMOS, about 5 pF at xbp) by about 160 mV. At tt xbp rises at
  1.5 mV/ns for 100 ns, and the side then settles in the loop of a feedback
  device at 5 uA (unity gain at 3.5 MHz in the loops bench). While one side lags,
  the fold's total current (29.4 uA) is 8 uA high at 20 to 30 ns and 4.7 uA low
  at 100 ns (schematic core). With the extracted core, the log pair's gates then
  move 33 mV in common mode, vs 17 mV, the quad sources 23 mV and the amplifier
  inputs 12 to 14 mV. Asymmetries turn these excursions into W. The drawn core's
  quad sources differ (sa has 56 fF to gp and gn against 32 fF at sb, and sb has
  15 fF more to op and on), so the common-mode steps give I_A - I_B, which W
  carries times x. The trims' half-LSB imbalance at code 32 adds dac_y's
  x(t)*(I_A - I_B) and dac_w's offset, which the amplifier's input common mode
  moves. Diagnostic runs of the same deck at tt with ideal stand-ins: with both
  DACs replaced by balanced currents, the schematic core shows no error at all
  and the extracted core 0.17 mV at 100 ns and 0.51 mV at 150 ns; with the quad
  sources' parasitics also made symmetric, 0.26 and 0.12 mV. With I_B = 4/3 I_T
  as well, 0.07 mV at 100 ns. A reference for the replica of its own changed
  nothing, and an ideal vs made it slightly worse.
- Attempts, each in bias.spice with the X tails raised so the fold keeps I_T
  (settle deck, extracted core, tt):
  I_B = 2/3, 1, 4/3 and 2 I_T: the followers' worst phase margin rises from
  48.5 to 61 to 66 deg and the error at 150 ns falls to 0.11 to 0.14 mV, but at
  100 ns it stays at 0.35 to 0.38 mV. The sense device's Vgs and the tail's
  saturation voltage both grow with I_B, and at ss with the input at 0.7 V the
  tail leaves saturation: vi_x linearity at ss 0.015 -> 0.166 (2/3 I_T) and
  0.517 %FS (I_T), core_nonlinearity at ss 0.439 -> 0.74 and 1.29 %FS (0.67 with
  the fold current restored). A standing current through the feedback devices
  (extra X tail and a matched sink at gp and gn, 1/3 and 2/3 I_T) lifts the
  slow side's loop from 3.5 to 5.8 MHz but enlarges the common-mode steps (log
  pair gates +42 mV) and the error at 100 ns (0.55 and 0.82 mV). None was kept.
- Open: the row needs faster followers than I_B and the tail's room allow (the
  feedback and fold devices' gate area, or a sense device with less Vgs, in the
  drawn core), quad-source wiring balanced in layout, and the trims' code
  imbalance. Until then the search must sample and latch at least 250 ns after
  a change of state.

## bias_ok: high while the bias was dead
- Failed: bias_ok_dead_ns 61950 / 31150 / 83200 / 31050 ns at tt / ss / ff /
  ss_1v62_0c_rclow (schematic, startup bench, worst of the 10 us and 200 us
  ramps; the 200 us ramp set it at every corner). In the 200 us ramp at tt,
  l_bias_ok was high from vdd = 0.63 V to 1.17 V with the tails at pA.
- Cause: with both of the comparator's currents near zero, the lvt pull-up's
  leakage beats the NMOS pull-down. The start-up node ns cannot gate it below
  about 0.6 V, where its own pull-down (gate at vdd) is off and ns follows vdd.
- Fix: a dead-bias clamp in bias (node dead: two lvt 1/20 pull-ups against a
  10/2 copy of vbn, a 15 x 15 um MIM cap to vdd, and a 20/0.5 lvt NMOS on bias_ok).
  bias_ok_dead_ns is 0 at the four corners and at the crossings; whenever
  l_bias_ok is high the tail carries at least 66 % of its final current.
- A first clamp with a 1 x 1 um pull-down and no cap left dead near 0 V below
  0.45 V in the 10 us ramp (its pull-up carries pA there), and a 4/0.5 um
  pull-down lost to the comparator's 0.4 nA of leakage at ff, 85 C below 0.2 V.
- Below the supply at which a kit buffer with its input at vss reads under a
  tenth of vdd (0.52 / 0.66 / 0.35 V at tt / ss / ff in the 10 us ramp) no gate of
  the kit has levels (such a buffer reads 0.81 vdd at ff at 20 mV, and lags a
  200 us ramp below 0.38 V at tt), so the figure counts from that supply on.

## Start-up: a faster injector wakes the loop starved
- Tried: the injector mi as pfet_01v8_lvt 1/2 (it conducts from 0.8 V instead
  of about 1.1 V): bias_ok rose 0.19 us after the 10 us ramp at ss instead of
  3.35 us, but bias_ok_dead_ns read 19800 / 22220 / 11950 / 23030 ns at tt / ss
  / ff / ss_1v62_0c_rclow. mi as pfet_01v8 4/2: 110 ns at tt, 65 ns at
  ss_1v62_0c_rclow (schematic, startup bench).
- Cause: started below about 1.2 V the loop settles at a current that the
  supply allows (0.45 uA at 0.76 V, 5.3 uA at 1.0 V at tt in the 200 us ramp),
  ns reads it as up because its fixed pull-down weakens with vdd, and the
  comparator reads the replica as balanced. bias_ok then rises at 35 % of the
  final current.
- Undone: mi is again pfet_01v8 1/2. A faster start needs bias_ok to also see
  the supply level or the absolute current.

## Bias loop cascode mp0c out of saturation at ff
- Failed: once the vi bench probed the loop cascodes, sat_margin_mv read -41.1 mV
  at ff_1v98_85c (and -37.8 / -23.9 mV at the crossings ff_1v62_85c and
  ff_1v98_85c_rchigh), set by mp0c (schematic, vi bench).
- Cause: mp0 and mp0c share mp0's Vsg, 0.53 V at ff, 85 C. The 4/10 diode that
  sets vcp is in strong inversion and its Vov grows with temperature, so mp0's
  drain sat 0.42 V below vdd at ff (0.31 V at ss) and left mp0c 0.11 V for a
  Vdsat of 0.15 V.
- Tried: the diode at 4/6. mp0c had +65 mV at ff, but mp0's drain fell to
  0.24 V at ss, every uncascoded rp copy rose by about 2 % there (I_B 4.63 to
  4.73 uA), and core_nonlinearity at ss read 0.453 %FS (limit 0.45; 0.439 before).
- Fix: vcp from a 10/1 diode (the cascodes' density) plus 147 kOhm of the Rd
  device at I_T/6. mp0's drain sits 0.295 to 0.311 V below vdd at the four
  corners and at the crossings; least margins mp0 +71 mV, mp0c +85 mV at
  ff_1v98_85c, mp0c +58 mV at ff_1v98_85c_rchigh. core_nonlinearity at ss
  0.442 %FS, sf_drift_pct 2.56 / 2.54 / 2.82 % at tt / ss / ff (2.51 / 2.55 /
  2.83 before).
- Left: at ff, 1.62 V, 85 C (crossing) I_B rises 2.5 % with mp0's lower Vds,
  and vi_x_linearity there reads 0.103 %FS (0.099 before; limit 0.1). The X
  fold's followers were sized for that crossing with 1 % margin.

## Cal bench: held codes against the transient at ss
- Failed: the cal bench holds the codes that the search found and finds W(0, 0)
  and the X and Y offsets by .op, and it must reproduce the transient's figures
  at the calibration temperature. With a 5 uV limit the bench failed at
  ss_1v62_0c in samples 5 and 6 of 8 (W(0, 0) 5.25 and 7.30 uV apart; schematic,
  extracted core). The .op itself is converged: at tt, sample 1, reltol from 1e-3
  to 1e-7 moves the held W(0, 0) by about 0.1 nV.
- Cause: cal.sp reads W(0, 0) from 30.4 to 30.5 us, 400 ns after X steps back to
  zero, and the bias loop takes about 1 us to settle at ss. In sample 6, W falls
  from 299 uV at 30.15 us to 268 uV at 30.45 us, past the held 276 uV. The X and
  Y offsets, read likewise, differ by up to 3.4 uV.
- Fix: the limit is 15 uV on the largest of the three differences (row
  cal_hold_agreement), twice the largest seen. A code or half unit off by one
  moves an offset by 0.4 mV or more, and a wrong mismatch draw by mV (sample 1's
  codes under seed 2 differ by 11 mV at tt), so the check still tells a wrong
  sample. A longer X = Y = 0 plateau in cal.sp would let the limit come down.

## Search logic: four-cycle decisions in the Y trim
- Failed: with every decision two cycles in state A (sample falling 150 ns in) and two in
  state B (latch 100 ns in), and decision noise in the cal bench, the Y offset after
  calibration read 1.61 mV at tt and 1.55 and 2.14 mV at ss (2 samples each, limit 1 mV).
- Cause: the Y trim's state pair reverses X, and W settles within 0.1 mV of its final value
  only 230 to 250 ns after it (settle bench). Each decision read W while it moved by up to
  2 mV, so the search's null sat about 1 LSB from the pair's.
- First fix: the latch moved to the falling edge, so a two-cycle state gives 150 ns to the
  sample and to the latch, and the Y trim's tracking decisions took three cycles a state
  (250 ns). At CI scale (24 samples) the Y residual still reached 1.32 mV (ss sample 3) and
  1.11 mV (tt sample 7).
- Fix: the Y trim's tracking decisions latch 350 ns into a four-cycle state B (state A stays
  three cycles): the same two samples read 0.28 and 0.38 mV. With four cycles in A and three
  in B, ss sample 3 stayed at 1.32 mV, so the latch instant, not the sample, was short. To
  stay inside 200 cycles the output trim ends at 1 LSB after five steps (its row allows 4 mV).

## Cal bench: a comparison inside `let`
- Failed: the half units printed as 1.8 and a file named 0.9 appeared in the run's folder;
  the held-code deck refused the value.
- Cause: `let h = v > 0.9` redirects the output to a file named 0.9 (the control language's
  `>`), as the comparator bench met before.
- Fix: `gt`.
