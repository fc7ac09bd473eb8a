Design review record
====================

Each plan of rank_product was reviewed before it was built by readers who got
only the specification and the plan, and who worked concrete cases through it.
The first cut was then reviewed by simulation at other corners and another
mismatch draw. The table keeps every case with its failing case, its severity,
the fix or the reason for none, and the test or run that covers it.

Figures are from the runs named. "Schematic" means the core's schematic with
estimated wire loads (the first cut); "extracted" means the benches simulated
the C-only extraction of the drawn core (layout/core.tcl, fingers merged by
layout/merge_extracted.py) with the other blocks as schematics. Rows marked
"project" are the project's own rows in signoff/rank_product.toml or
signoff/core.toml.

Severity: A blocks a row of the specification, B degrades margin, C cosmetic.

Architecture plan (R1 to R10)
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 30 31

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Test or run, result
   * - R1
     - The comparator's own offset (sigma about 5 mV for a bare StrongARM)
       does not cancel; the search stops at Vos/2.
     - A
     - Three-stage preamplifier with input-offset storage between the
       coupling capacitors and the StrongARM.
     - comp bench, project row comp_residual (at most 0.25 mV, 8 samples at
       each corner). First cut, schematic: 0.004 to 0.059 mV.
   * - R2
     - dac_x and dac_y reached half their range (plus/minus 15.75 mV).
     - A
     - 25 nA unit for dac_x and dac_y, 12.5 nA for dac_w, units mirrored
       from the bias loop's diode; dac_x's common mode returned by matched
       sinks.
     - dac bench, project rows dac_monotonic and dac_half_unit; the cal bench
       prints the codes and sat. First cut: smallest step 0.70 LSB, half unit
       0.47 to 0.50 LSB, no code at 0 or 63.
   * - R3
     - No budget for offsets before calibration.
     - A
     - Core devices of 150 um2 or more, tails and fold of 200 um2 or more.
     - cal bench, x/y/out_offset_before_mv over 8 samples at each corner.
       First cut: X -8.9 to +11.6 mV, Y -0.7 to +2.1 mV, W -4.2 to +11.8 mV.
   * - R4
     - The product's sign flips at the quad-to-amplifier interface.
     - A
     - Quad op to the amplifier's inn, on to inp (crossed).
     - grid bench, project row grid_sign; rows function_tt and function.
   * - R5
     - Body effect lifts the core gates and cuts off the X fold at ss.
     - A
     - Isolated p-well for the log pair and quad; lvt fold devices; headroom
       table.
     - vi bench, project row vi_headroom (at least 50 mV): first cut 119 mV
       worst (ff); crossings in doc/crossings.md.
   * - R6
     - The input mux's gates turn off near 1.1 V at ss.
     - A
     - LVT transmission gates.
     - mux bench, project row mux_ron (at most 5 kOhm): first cut 1.87 kOhm
       worst; crossings in doc/crossings.md. The planted fault
       mux_pos_pmos_gate must fail this row.
   * - R7
     - The amplifier as budgeted could not give 60 deg and 10 MHz at ss.
     - A
     - Folded-cascode two-stage Miller amplifier, Cf from the phase margin,
       input node below 0.4 pF.
     - loop and ac benches at every corner (rows tia_dm_pm, tia_cm_pm,
       bandwidth).
   * - R8
     - The replica loop triples mirror-ratio errors (drift).
     - A
     - Cascoded 2/3 mirror at one Vds, L = 8 um NMOS tails.
     - drift bench at every corner (row drift). First cut: 2.52 / 2.56 /
       2.84 % at tt / ss / ff.
   * - R9
     - Start-up defined only for a ramp; calibration not tied to the bias.
     - A
     - Static start-up branch, bias_ok holds the search in reset.
     - startup bench (rows startup_time, startup_bias; project row
       startup_op); the cal and grid benches power up from a 10 us ramp.
   * - R10
     - The nonlinearity budget under-allocated the residual offsets.
     - A
     - Budget with half-LSB quantization and comparator residual counted.
     - grid bench at every corner (row nonlinearity).

Second review of the plan (cases that held)
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 30 31

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Test or run, result
   * - S1
     - One isolated p-well cannot hold three source-tied bulks: drawn as
       planned, vs, sa and sb would be shorted.
     - A
     - All six core devices' bulk at vs, the log pair's common source; the
       quad sources sit a few tens of mV above it.
     - core bench (project row core_nonlinearity) on the extracted core; LVS
       of the drawn core (signoff/core.toml).
   * - S2
     - Calibration decisions had no noise budget: the quad's shot noise
       through Rf is seen twice by each decision.
     - A
     - See R13.
     - calnoise bench, project rows cal_noise_x/y/w.
   * - S3
     - A keep-or-clear search leaves up to one LSB.
     - A
     - A half-size unit in each DAC, steered at the end of its search.
     - logic bench (row logic_bench: every code within one LSB of the null
       that the case's equations give, exactly on it without comparator
       noise); dac bench (row dac_half_unit).

Review of the first cut by simulation (R11 to R15, crossings)
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 30 31

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Test or run, result
   * - R11
     - Offsets in the log domain leave nonlinearity that no offset trim
       removes: an x^2 term at Y = 0 from the quad pairs' threshold offset and
       an x^2*y term from correcting a ratio error with an added current;
       another draw at ss gave 0.82 to 2.50 %FS and a product error up to
       14.2 %.
     - A
     - Open after three recorded attempts (signoff/pending): additive dac_x
       (first cut), a ratio-acting dac_x (undone, doc/failures.md) and log
       pair and quad at 300/2. Next: the output trim in a state that centres
       x^2 (reviewed below, not built), a smaller X modulation, a ratio trim
       driven from a low-impedance copy.
     - cal bench, 8 samples at each corner, project rows
       cal_grid_nonlinearity (1 %FS) and cal_grid_product_error (10 %FS).
       ss, 8 samples: first cut (schematic core) 0.78 to 1.83 %FS and 5.2 to
       10.7 %; ratio trim (extracted) 0.68 to 2.04 %FS; 300/2 (extracted)
       0.86 to 2.12 %FS and 1.5 to 11.1 %. The fitted terms reach 0.9 %FS
       each (x^2, x^2*y) over a systematic x^3*y of about 1.5 %FS at ss.
       The CI figures are in README.md.
   * - R12
     - The output amplifier had a second DC solution: at ss, 1.62 V, 0 C with
       low resistors and capacitors the ac bench's .op stuck low (wp = wn =
       41 mV).
     - A
     - The anti-latch devices ms1/ms2 in tia_amp carry up to half the tail
       each, so the stuck-low state is no DC solution.
     - op bench (.op from a working and a stuck-low .nodeset), project row
       op_unique (at most 1 mV) at tt, ss, ff and the crossing
       ss_1v62_0c_rclow, a corner of signoff/rank_product.toml; at the five
       crossings the two solutions differ by 0.008 mV or less
       (doc/crossings.md).
   * - R13
     - Calibration decisions carry 0.36 to 0.45 mV rms against 0.25 mV (an
       estimate from .noise); with the comparator's measured bandwidths the
       estimate is 0.43 to 0.55 mV.
     - B
     - Open after three recorded attempts (doc/comp_sweep.md): a slower
       compare phase broke the resolve-time row, a majority of three on bit 0
       took 203 cycles, narrower bandwidths reached 0.34 to 0.41 mV. The held
       sample's bandwidth, which stages 2 and 3 need to store it in about
       50 ns, dominates.
     - calnoise bench, project rows cal_noise_x/y/w; comp bench rows comp_bw
       and comp_hold_bw bound the bandwidths the estimate uses.
   * - R14
     - CI's CPU time left no room for the extracted core (about 240
       CPU-minutes on another machine; 24 comparator bisections took 6,100
       CPU-s).
     - B
     - Comparator residual by a bracketing search in CI (12 to 19 trials a
       run instead of 72), the bisection kept as make comp-sweep; a 50 ns
       step ceiling in the cal and grid benches; a faster grid staircase;
       the extracted core's fingers merged (320 MOSFETs and 8 resistor strips to
       16 devices).
     - .ci/run on a clean clone, CPU time before and after on this machine:
       the previous version (9601b9c) 14,862 CPU-s (248 CPU-min), 31 min 30 s
       wall; this version 11,217 CPU-s (187 CPU-min), 24 min 13 s wall: 0.75
       times the CPU time, both alone on one 8-core machine in one sitting.
   * - R15
     - The scale factor follows the bias loop's mismatch: 1.009 to 1.122 at
       ss (sigma 3.8 %), since the 2/3 loop enters I_T three times.
     - A
     - Open, listed with cal_grid_product_error: the gain spreads from 0.99
       to 1.12 over the ss samples of the three attempts. Next: I_T from a
       direct V-to-I of Vref, so mirror errors enter once.
     - cal bench's grid_gain and cal_grid_product_error over 8 samples at
       every corner.
   * - X1
     - Crossings not run: slow and cold, fast and hot at low supply, passives
       against transistors, ss hot at 1.98 V.
     - B
     - Run (make crossings). vi_x_linearity read 0.101 %FS at ff_1v62_85c
       (limit 0.1): the sense followers went from 40/4 to 45/5, which places
       the tail between I_B's source and the tail sink; W/L = 9 is also what
       the core's own row at ss allows (doc/failures.md).
       Every other figure meets its row except the rows already listed
       (vi_y_linearity, cal_noise_*).
     - doc/crossings.md: vi 0.099 %FS at ff_1v62_85c, at most 0.075 at the
       other crossings, schematic core; core_nonlinearity 0.439 %FS at ss
       (signoff/core.toml, extracted core).
   * - X2
     - The comp bench read an input load of 16.6 fF at ss_1v62_0c_rclow: its
       fixed 5 uA bias left stage 1's storage switch off there, while the
       product fed the comparator 10.4 uA, twice its design current.
     - B
     - The bias block feeds I_T/3, and the bench's stand-in follows the
       resistor corner as I_T does (doc/failures.md).
     - comp bench at ss_1v62_0c_rclow with 8 mismatch samples: residual at
       most 0.070 mV, cin_ff 32 to 63 fF; rows comp_* at the sign-off
       corners in CI.
   * - X3
     - The Y trim's state pair (X = +ref and X = -ref, Y = 0) reads the
       x^3 term of W at Y = 0 as Y offset: about x3*Vref/k, 1.2 mV for
       x3 = 0.003. The x^2 term moves the Y trim's null by about
       2*x2*(the X offset left after the X trim)/k.
     - B
     - None yet: both terms are part of R11's residual. The logic bench
       works out each trim's null from the model's equations, so the logic
       is judged on what the comparator sees.
     - logic bench (row logic_bench); cal bench rows cal_grid_nonlinearity
       and cal_grid_product_error.
   * - X4
     - dac_w spanned ±27.7 mV referred to W at ss_1v62_0c (step 0.879 mV),
       short of the ±32 mV that each trim must span.
     - B
     - dac_w's unit at wu = 0.48 (doc/failures.md): ±33.8 mV at ss.
     - model bench, rows trim_range_x, trim_range_y and trim_range_w at
       every corner; the planted fault dac_msb_copied must fail
       trim_range_x.
   * - X5
     - The grid and cal benches' staircase (450 ns first plateau, 50 ns step
       ceiling) is shorter than the bias loop's settling after an X step:
       the transistors' grid nonlinearity at tt read 0.58 %FS against 0.51
       with a settled staircase.
     - C
     - None: CI's time. The figures read up to about 0.07 %FS high, and the
       rows they miss are listed with that note.
     - model bench (nonlinearity_transistors_pct, settled staircase) against
       the grid bench at the same corner.

Reviews of the changed plans of this round
------------------------------------------

Two changes to the trim architecture were reviewed before they were built,
each by a reader who got only the specification and the change: dac_x acting
on the log pair's current ratio (T1 to T4; built and undone) and the output
trim with its state A at X = +Vref (O1 to O4; not built).

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 30 31

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Test or run, result
   * - T1
     - Ratio-acting dac_x: the quad's x^2 term at Y = 0 is untouched; with
       150/4 devices a quad offset of -0.8 mV (about 1.8 sigma) already gives
       1.01 %FS.
     - A
     - Accepted: a fourth search step, larger quad devices or a centred
       output trim are needed for that term.
     - The ratio-trim run at ss (R11) showed x^2 terms up to 1.0 %FS.
   * - T2
     - The X modulation at full scale is 0.63 at tt and 0.74 at ss, not 0.5
       (Rd*I_T = 0.63 V at tt), so dac_x spans +/-17 mV at ss and the
       nonlinearity with no mismatch rises.
     - B
     - Not changed in this round: a smaller X modulation needs a larger X
       Rd and Rf together.
     - vi bench prints x_reff_kohm and y_reff_kohm.
   * - T3
     - The units and m2 sit in different model bins: u runs from 1/987 (ss)
       to 1/650 (ff), so the common-mode sinks do not track it (scale factor
       -1.1 % at ff).
     - B
     - Moot: the ratio trim was undone.
     - None.
   * - T4
     - The plan's text counted the returned common mode twice.
     - C
     - The sizing (I_T/26.4 a sink) was right; nothing built used the text.
     - None.
   * - --
     - Held: the ratio trim's residual per mV of log-pair offset is 0.011
       %FS against 0.555 for the added current; its range is 3.4 sigma of the
       X offset at ss; polarity, headroom and monotonicity held.
     - --
     - Built, then undone: the added gate capacitance slowed the X path
       (doc/failures.md).
     - cal bench at ss, 8 samples (R11).
   * - O1
     - Output trim with state A at X = +Vref: the residual Y offset is odd in
       X, so W(-ref, 0) sees (e - 3u)/2: the Y = 0 row peaks at 0.75 %FS with
       e = 3.5 mV and u = -0.5 mV.
     - B
     - Budget the row as e/2 + 1.5u + q; a seventh bit on dac_y halves u.
     - Not built in this round.
   * - O2
     - The even term grows with the X modulation (0.74 at ss): c' up to
       7.7 mV would put the output offset at 1.15 %FS.
     - A
     - Measure W(+ref, 0) - W(0, 0) at every corner before adopting it.
     - Not built in this round.
   * - O3
     - The output offset reported before calibration becomes W_os + c'/2.
     - C
     - Say so in the datasheet.
     - Not built in this round.
   * - O4
     - The usable output range shrinks by c'/2 (to +/-29.75 mV).
     - B
     - Check against the raw W_os spread.
     - Not built in this round.

Review of the whole macro (R16 to R23)
--------------------------------------

Runs and reading of the macro as built at 44e60db, outside CI. Before and after
figures come from the runs named; "CI" is the CI run given in README.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 30 31

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Test or run, result
   * - R16
     - Decision noise moves the codes: with seeded noise at the comparator
       sized to calnoise's 0.5 mV, a code moved one LSB in 7 of 8 samples at
       tt, the X and Y residuals reached about one LSB, and at ss sample 7's
       Y search ended 3 LSB off (Y offset -2.83 mV, feedthrough -43.2 dB).
       The transients had no noise.
     - A
     - The cal and grid benches carry a seeded source (sigma 1.5 mV held
       25 ns) between the amplifier's outputs and the comparator, sized from
       the comparator's own step response (doc/comp_noise.md): at least 1.15
       to 1.45 times calnoise's estimate. The search runs five binary steps
       to 1 LSB and then, for X and Y, eight half-LSB tracking steps whose
       corrections are averaged, so that no single decision sets the code.
       calnoise's figure for X and Y becomes that of the code, the mean of
       eight decisions (0.443 times the decision's).
     - Project rows x_offset_residual and y_offset_residual (1 mV, every
       sample) on the cal bench with the noise in; logic bench (noise up to
       1.1 mV rms in its environments); rows cal_noise_x and cal_noise_y.
       Before (the noisy copy at review): residuals near one LSB, 2.83 mV
       worst. After (CI run of 8291289, 24 samples): X 0.07 to 1.02 mV (1
       over, listed), Y 0.005 to 0.83 mV, feedthrough at most -53.4 dB,
       output offset at most 0.40 %FS, cal_cycles at most 194; cal_noise_x
       and cal_noise_y 0.22 to 0.24 and 0.19 to 0.22 mV.
   * - R16a
     - Calnoise was suspected of missing how the comparator responds to
       noise (a decision at review needed 1.8 mV to flip where the filtered
       noise was 1.22 mV).
     - B
     - None needed: the comparator's step response gives a noise bandwidth
       of 17.5 to 32.6 MHz against calnoise's 40.1 MHz, so calnoise errs
       high. The decision at review was latched 200 ns after the X
       reversal, where W was still 0.35 to 0.73 mV from its settled value
       (R18).
     - make comp-noise, doc/comp_noise.md.
   * - R17
     - bias_ok was high while the bias was dead (5.4 to 9.3 us at tt): with
       both of its currents at zero the PMOS leakage won. A reset released
       during the ramp would start a search on a dead bias.
     - A
     - A clamp holds bias_ok low while the tails are dead (released at 14 to
       26 % of the final tail current, quasi-static).
     - Project row bias_ok_dead (startup bench, a 10 us and a 200 us ramp):
       before 61,950 / 31,150 / 83,200 ns at tt / ss / ff, after 0 at every
       corner and crossing. The grid bench releases reset during the ramp
       (at 0.54 V of supply) with the clock running, at every corner, and
       its rows hold; the logic bench waits out bias_ok in its cases.
   * - R18
     - W still rang when the comparator latched: in the Y trim's state pair
       (X reversed) W was 0.30 / 0.57 / 0.31 mV from its settled value at the
       sample instant and up to 0.5 mV at 100 ns after the change (settle
       bench, tt / ss / ff). The X converter's followers slew on I_B after
       the reversal; the common-mode steps reach W through asymmetries of
       the core and the trims. No bench showed the followers, the vs
       regulator or the replica loop.
     - A
     - Loop benches for the three loops. The search latches on the falling
       edge, 150 ns into a two-cycle state; the Y trim's tracking decisions
       sample 250 ns into a three-cycle state A and latch 350 ns into a
       four-cycle state B. With a 250 ns latch, CI-scale runs left the Y
       residual at 1.32 mV (ss sample 3) and 1.11 mV (tt sample 7); at 350 ns
       the same samples read 0.28 and 0.38 mV.
     - Project rows vix_pm, vs_pm (45 deg), replica_margin (the loop's |T|
       stays 2 dB or more below unity, so it has no phase margin to state),
       latch_settling (0.1 mV at the search's instants) at every corner. CI
       run of 8291289: vix_pm 45.2 to 52.9 deg (45.2 at ss), vs_pm 74 to 80
       deg, replica_margin 3.0 to 3.1 dB, latch_settling 0.031 to 0.058 mV.
   * - R19
     - The offsets return when the temperature moves after calibration: W(0,
       0) reached 1.40 mV (ss sample 6, 0 to 85 C), X -1.55 mV, Y 1.06 mV.
     - B
     - None in the circuit: dac_w's correction, a fraction of I_T through Rf,
       does not follow the quad's offset, which scales as 1/T. The datasheet
       states the move and when to calibrate again.
     - The cal bench is a command bench that holds the codes found and finds
       the .op at 0, 27 and 85 C in the same mismatch sample (row
       cal_hold_agreement: the held .op equals the transient within 15 uV);
       project row offset_after_temperature (1 %FS). CI run of 8291289:
       0.08 to 0.96 %FS, W moving by up to 2.7 mV, X and Y offsets up to
       1.52 and 0.99 mV at the other temperatures; agreement 0.4 to 7.4 uV.
   * - R20
     - Static feedthrough had no row: the x^2 term at Y = 0 reached about
       3.6 mV (-40.9 dB), and the locked row reads the 1 MHz component only.
     - A
     - Rows on the calibrated grid's largest |W(X, 0) - W(0, 0)| and on the
       burst's peak over its first 15 harmonics.
     - Project rows static_feedthrough and feedthrough_peak (-40 dB, every
       sample). CI run of 8291289: at most -42.1 dB each, ss sample 3.
   * - R22
     - vi_headroom did not probe the devices that had run short.
     - B
     - The row probes I_B's sources, the followers' feedback devices, xmtr1,
       the loop mirror and cascodes and the DAC units at their extreme
       codes. It found the loop cascode mp0c 41 mV short at ff; its bias is
       now a diode and a resistor, which keeps mp0's drain 0.30 V below vdd
       at every corner.
     - vi bench, row vi_headroom: 114.6 / 99.1 / 71.0 / 64.2 mV at tt / ss /
       ff / ss_1v62_0c_rclow (schematic, CI run of 8291289).
   * - R23
     - make sim stopped on a fresh clone: it built the logic but not the
       drawn core's extraction.
     - B
     - make sim (and make model-records, make comp-sweep) build the
       extraction; .ci/run runs make sim on its clean clone before make
       test.
     - .ci/run.
   * - D1
     - The datasheet gave every trim step as 1 mV and the range as +/-31.5
       mV; the model bench's block runs give 1.05 to 1.45 mV.
     - C
     - The datasheet gives each trim's step and range by corner.
     - Model bench figures x_lsb_mv, y_lsb_mv, w_lsb_mv.
   * - D2
     - The datasheet said the loop sets I_T = 2 Vref/Rd; it sets 2 Vref/Reff.
     - C
     - Corrected.
     - Startup bench bias_ua.
   * - D3
     - The datasheet and R9 said that bias_ok holds the search in reset,
       which it did not at zero bias.
     - C
     - True since R17; the datasheet states the threshold.
     - Row bias_ok_dead.
   * - D4
     - The model's bandwidth was said to lie within 4 % of the ac bench's;
       at ff it was 4.4 % off.
     - C
     - The datasheet gives both figures.
     - Model and ac benches.
   * - D5
     - "328 MOSFETs" in merge_extracted.py and R14: the extraction has 320
       MOSFETs and 8 resistor strips.
     - C
     - Corrected.
     - make extract prints the counts.
   * - D6
     - The analog top's header claimed 20 fF on the trim nets; gp, gn, sa
       and sb had none.
     - C
     - 20 fF on each, as the header says (also in the model bench's front).
     - tests/test_model.py holds the model bench's loads to the top's.
   * - D7
     - The datasheet set no power-up ramp (after 1 us, ss calibrates past
       200 cycles), said bias_ok waits on any ramp (not 2 ms) and sat flags
       code_w = 1.
     - C
     - Power-up row; both narrowed.
     - None in the project.
   * - X6
     - Crossing ff_1v62_85c: vi_x_linearity 0.1029 %FS (limit 0.1) after the
       R22 cascode fix raised I_B by 2.5 % there.
     - B
     - Listed: the followers' W/L trades this crossing against
       core_nonlinearity at ss (0.442 %FS, limit 0.45).
     - make crossings; signoff/pending.
