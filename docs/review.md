# Design review: findings and the tests that show them

The design review of the architecture (R1-R10) and the project's test or run for
each. Figures are from the schematic with estimated wire loads (no layout is
drawn yet), from `signoff run signoff/rank_product.toml` (corners tt_1v80_27c,
ss_1v62_0c, ff_1v98_85c; 8 fixed-seed mismatch samples where the row says so),
the run named the whole run of this version whose table README.md carries (SIGNOFF OPEN) below. Rows marked "project" are the project's own,
unlocked rows in the same configuration.

| # | Finding | Test or run | Result |
|---|---|---|---|
| R1 | The comparator's own offset does not cancel | comp bench: residual input offset by bisection, swap 0/1, Vd_A at 0 and +/-30 mV, 8 samples at each corner (project row comp_residual, at most 0.25 mV) | Met: residual 0.004 to 0.059 mV over 24 runs (worst ff sample 1); output offset after calibration 0.012 to 0.144 % FS (row offset, limit 1 %) |
| R2 | dac_x and dac_y reach half the range | dac bench: every code, both half-unit states, 8 samples at each corner (project rows dac_monotonic, dac_half_unit); cal bench prints the codes and sat | Met: smallest step 0.70 LSB (ff sample 2), monotonic in all 24 runs; half unit 0.47 to 0.50 LSB; no code at 0 or 63 in the cal runs (sat = 0). The unit now mirrors the bias loop's diode (docs/failures.md) |
| R3 | No budget for offsets before calibration | cal bench: x/y/out_offset_before_mv over 8 samples at each corner; no code at 0 or 63 | Met: before calibration X -8.9 to +11.6 mV, Y -0.7 to +2.1 mV, W -4.2 to +11.8 mV over 24 runs, all inside the +/-31.5 LSB ranges; after it X -0.64 to +0.72 mV, Y -1.19 to +0.64 mV |
| R4 | The product's sign flips at the quad-to-TIA interface | grid bench: W at (+,+) and (+,-) (project row grid_sign); rows function_tt and function | Met: sign_ok = 1 at every corner; product error 3.8 % FS at tt, 6.5 % worst (ss), limit 10 % |
| R5 | Body effect lifts the core gates and cuts off the X fold at ss | vi bench: least saturation margin over the converters, fold, quad, tails and DC cancel at the four full-scale corners (project row vi_headroom, at least 50 mV). The crossing runs (ss cold, ff hot at 1.62 V) are not run yet (signoff/pending: crossings) | Met: least margin 119 mV (ff), 125 mV (ss), 146 mV (tt); crossings open |
| R6 | The input-mux gates turn off near 1.1 V at ss | mux bench: Ron of every path over 0.7-1.1 V at each corner (project row mux_ron, at most 5 kOhm); crossings not run yet | Met: Ron at most 1.87 kOhm (ss, 0.9 V); crossings open |
| R7 | The TIA as budgeted cannot give 60 deg and 10 MHz at ss | loop bench (Tian's probe in place, loaded by the comparator and 0.5 pF) and ac bench at every corner; supply row | Met: differential phase margin 78.3 deg worst (ff), common mode 76.8 deg (ff); bandwidth 15.7 MHz at ss (limit 10); supply 353 uA at tt (limit 500) |
| R8 | The replica bias loop triples mirror-ratio errors | drift bench at every corner | Met after the fix: 2.52 / 2.56 / 2.84 % (tt / ss / ff, limit 3); before the cascoded 2/3 mirror and L = 8 tails it was 3.42 / 3.62 % (docs/failures.md) |
| R9 | Start-up defined only for a ramp; calibration not tied to the bias | startup bench (ramp, and an .op at full supply: project row startup_op); the cal bench powers up from a 10 us ramp and releases reset at its end; ac, loop, drift and startup print the bias current their .op found | Met: settles 4.9 / 6.7 / 4.9 us after the ramp (limit 10), 13.5 to 17.2 uA after the ramp and from .op; calibration done in 124 to 152 cycles with the ramp (limit 200) |
| R10 | The nonlinearity budget under-allocates residual offsets | grid bench at every corner (row nonlinearity) | Met: nonlinearity 0.38 to 0.62 % FS (worst ss, limit 1 %) |

The review's note on feedthrough at 2 MHz: the cal bench prints the 2 MHz
Fourier component (feedthrough_2f_db) beside the 1 MHz one.
