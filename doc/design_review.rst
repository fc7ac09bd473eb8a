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
     - tb/sar_tb.sv (every residual within half an LSB); dac bench (row
       dac_half_unit).

Review of the first cut by simulation (R11 to R15, crossings)
-------------------------------------------------------------

RESULTS_FIRST_CUT

Reviews of the changed plans of this round
------------------------------------------

Two changes to the trim architecture were reviewed before they were built,
each by a reader who got only the specification and the change.

RESULTS_PLANS
