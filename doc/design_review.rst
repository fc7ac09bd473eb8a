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
