# Crossings

The sign-off corners pair slow transistors with high resistors and capacitors at the low supply
and 0 C (ss_1v62_0c), and fast transistors with low ones at the high supply and 85 C
(ff_1v98_85c). The specification's ranges also allow the crossings below. Each block's shortest
bench is run once at each of them, without mismatch, before the corners count as closed.

| Corner | Process | Supply | Temperature | Resistors and capacitors | Case |
|---|---|---|---|---|---|
| ss_1v62_0c | ss | 1.62 V | 0 C | high | slow and cold |
| ff_1v62_85c | ff | 1.62 V | 85 C | low | fast and hot at low supply |
| ss_1v62_0c_rclow | ss | 1.62 V | 0 C | low | passives against transistors |
| ff_1v98_85c_rchigh | ff | 1.98 V | 85 C | high | passives against transistors |
| ss_1v98_85c | ss | 1.98 V | 85 C | high | slow and hot at high supply |

The corners and benches are defined in signoff/crossings/crossings.toml. It lies outside
signoff/*.toml, so CI does not run it. `make -j3 crossings` runs every bench at every crossing and
leaves each run's printed figures, exit status and CPU time in build/crossings/BENCH.CORNER.txt.

ss_1v62_0c_rclow is also a corner of signoff/rank_product.toml. There the output amplifier's .op
had a second, stuck-low solution until its anti-latch devices were sized to carry half the tail
each, and the row op_unique keeps that case.

## Results

Every figure below comes from the schematic (the core included, not its extraction). Each row is
one run of `signoff sim signoff/crossings/crossings.toml BENCH --corner CORNER --samples 0`, made
by `make crossings`. CPU time is user plus system time of the run.

| Bench | Corner | Figures | CPU s |
|---|---|---|---|
| startup | ss_1v62_0c | settle_us 6.71 us, bias_ua 13.5 uA | 20 |
| startup | ff_1v62_85c | settle_us 6.96 us, bias_ua 17.1 uA | 23 |
| startup | ss_1v62_0c_rclow | settle_us 6.48 us, bias_ua 17.9 uA | 26 |
| startup | ff_1v98_85c_rchigh | settle_us 5.34 us, bias_ua 13.0 uA | 21 |
| startup | ss_1v98_85c | settle_us 5.14 us, bias_ua 12.9 uA | 22 |
| loop | ss_1v62_0c | dm_pm_deg 95.4 deg, cm_pm_deg 84.2 deg, dm_ugf_mhz 58.0 MHz | 10 |
| loop | ff_1v62_85c | dm_pm_deg 77.6 deg, cm_pm_deg 74.8 deg, dm_ugf_mhz 50.4 MHz | 7 |
| loop | ss_1v62_0c_rclow | dm_pm_deg 82.0 deg, cm_pm_deg 77.8 deg, dm_ugf_mhz 59.8 MHz | 9 |
| loop | ff_1v98_85c_rchigh | dm_pm_deg 92.8 deg, cm_pm_deg 81.8 deg, dm_ugf_mhz 47.4 MHz | 8 |
| loop | ss_1v98_85c | dm_pm_deg 90.5 deg, cm_pm_deg 80.4 deg, dm_ugf_mhz 39.8 MHz | 10 |
| op | ss_1v62_0c | sol_diff_mv 0.00396 mV, idd_ua 311 uA | 4 |
| op | ff_1v62_85c | sol_diff_mv 0.00288 mV, idd_ua 391 uA | 4 |
| op | ss_1v62_0c_rclow | sol_diff_mv 0.000630 mV, idd_ua 409 uA | 4 |
| op | ff_1v98_85c_rchigh | sol_diff_mv 0.00872 mV, idd_ua 305 uA | 4 |
| op | ss_1v98_85c | sol_diff_mv 1.3e-07 mV, idd_ua 302 uA | 6 |
| ac | ss_1v62_0c | bw_mhz 15.7 MHz | 4 |
| ac | ff_1v62_85c | bw_mhz 24.0 MHz | 4 |
| ac | ss_1v62_0c_rclow | bw_mhz 28.2 MHz | 5 |
| ac | ff_1v98_85c_rchigh | bw_mhz 13.7 MHz | 4 |
| ac | ss_1v98_85c | bw_mhz 14.7 MHz | 7 |
| dac | ss_1v62_0c | dac_step_min_lsb 0.960 LSB, dac_half_lsb 0.475 LSB | 19 |
| dac | ff_1v62_85c | dac_step_min_lsb 0.844 LSB, dac_half_lsb 0.504 LSB | 20 |
| dac | ss_1v62_0c_rclow | dac_step_min_lsb 0.960 LSB, dac_half_lsb 0.475 LSB | 22 |
| dac | ff_1v98_85c_rchigh | dac_step_min_lsb 0.850 LSB, dac_half_lsb 0.504 LSB | 19 |
| dac | ss_1v98_85c | dac_step_min_lsb 0.968 LSB, dac_half_lsb 0.476 LSB | 29 |
| mux | ss_1v62_0c | ron_max_kohm 1.87 kOhm | 3 |
| mux | ff_1v62_85c | ron_max_kohm 0.810 kOhm | 2 |
| mux | ss_1v62_0c_rclow | ron_max_kohm 1.87 kOhm | 3 |
| mux | ff_1v98_85c_rchigh | ron_max_kohm 0.380 kOhm | 3 |
| mux | ss_1v98_85c | ron_max_kohm 0.626 kOhm | 3 |
| vi | ss_1v62_0c | sat_margin_mv 122 mV, x_lin_pct 0.0151 %FS, y_lin_pct 0.317 %FS | 4 |
| vi | ff_1v62_85c | sat_margin_mv 119 mV, x_lin_pct 0.0990 %FS, y_lin_pct 0.396 %FS | 3 |
| vi | ss_1v62_0c_rclow | sat_margin_mv 96.0 mV, x_lin_pct 0.0235 %FS, y_lin_pct 0.311 %FS | 3 |
| vi | ff_1v98_85c_rchigh | sat_margin_mv 111 mV, x_lin_pct 0.0750 %FS, y_lin_pct 0.392 %FS | 4 |
| vi | ss_1v98_85c | sat_margin_mv 156 mV, x_lin_pct 0.0118 %FS, y_lin_pct 0.395 %FS | 4 |
| comp | ss_1v62_0c | residual_mv 0.00649 mV, resolve_ns 1.39 ns, off_na 0.0846 nA, cin_ff 57.6 fF, bw_mhz 3.09 MHz, hold_bw_mhz 10.7 MHz | 10 |
| comp | ff_1v62_85c | residual_mv 0.00500 mV, resolve_ns 14.0 ns, off_na 0.688 nA, cin_ff 73.2 fF, bw_mhz 5.14 MHz, hold_bw_mhz 17.7 MHz | 11 |
| comp | ss_1v62_0c_rclow | residual_mv 0.00500 mV, resolve_ns 3.00 ns, off_na 0.0846 nA, cin_ff 46.1 fF, bw_mhz 5.54 MHz, hold_bw_mhz 19.2 MHz | 12 |
| comp | ff_1v98_85c_rchigh | residual_mv 0.0137 mV, resolve_ns 0.708 ns, off_na 1.03 nA, cin_ff 94.2 fF, bw_mhz 3.03 MHz, hold_bw_mhz 10.3 MHz | 14 |
| comp | ss_1v98_85c | residual_mv 0.0131 mV, resolve_ns 0.993 ns, off_na 0.221 nA, cin_ff 89.8 fF, bw_mhz 2.86 MHz, hold_bw_mhz 9.84 MHz | 16 |
| calnoise | ss_1v62_0c | x_decision_noise_mv 0.522 mV, y_decision_noise_mv 0.441 mV, w_decision_noise_mv 0.430 mV | 6 |
| calnoise | ff_1v62_85c | x_decision_noise_mv 0.544 mV, y_decision_noise_mv 0.476 mV, w_decision_noise_mv 0.472 mV | 5 |
| calnoise | ss_1v62_0c_rclow | x_decision_noise_mv 0.502 mV, y_decision_noise_mv 0.427 mV, w_decision_noise_mv 0.420 mV | 6 |
| calnoise | ff_1v98_85c_rchigh | x_decision_noise_mv 0.562 mV, y_decision_noise_mv 0.489 mV, w_decision_noise_mv 0.482 mV | 6 |
| calnoise | ss_1v98_85c | x_decision_noise_mv 0.570 mV, y_decision_noise_mv 0.491 mV, w_decision_noise_mv 0.484 mV | 6 |
| cal | ss_1v62_0c | cal_cycles 151, feedthrough_db -58.1 dB, out_offset_after_pct 0.118 %FS, grid_nonlinearity_pct 0.622 %FS | 150 |
| cal | ff_1v62_85c | cal_cycles 144, feedthrough_db -63.8 dB, out_offset_after_pct 0.0441 %FS, grid_nonlinearity_pct 0.390 %FS | 140 |
| cal | ss_1v62_0c_rclow | cal_cycles 153, feedthrough_db -58.6 dB, out_offset_after_pct 0.110 %FS, grid_nonlinearity_pct 0.736 %FS | 158 |
| cal | ff_1v98_85c_rchigh | cal_cycles 121, feedthrough_db -64.0 dB, out_offset_after_pct 0.0418 %FS, grid_nonlinearity_pct 0.468 %FS | 179 |
| cal | ss_1v98_85c | cal_cycles 123, feedthrough_db -58.6 dB, out_offset_after_pct 0.110 %FS, grid_nonlinearity_pct 0.572 %FS | 176 |

The 50 runs took 1238 CPU seconds, of which cal and comp took 866, with a CI run sharing the 8-core machine.

## Rows missed

Every figure meets its row at every crossing except the rows that miss at the sign-off corners
too and are listed in signoff/pending.

| Row | Limit | Crossings | Worst | Note |
|---|---|---|---|---|
| vi_y_linearity | at most 0.2 %FS | all five | 0.396 %FS | listed in signoff/pending |
| cal_noise_x, cal_noise_y, cal_noise_w | at most 0.25 mV | all five | 0.570 mV | listed in signoff/pending (an estimate from .noise) |

## Earlier findings at the crossings

The first run of the crossings found two faults, both mended before the run above.

- vi_x_linearity read 0.101 %FS at ff_1v62_85c with the X sense followers at 40/4. At 45/5 it
  reads 0.099 %FS there (doc/failures.md, vi_x).
- comp read cin_ff = 16.6 fF at ss_1v62_0c_rclow. Its bench fed the comparator a fixed 5 uA while
  the product fed it 10.4 uA. The bias block now feeds I_T/3 and the bench's stand-in follows the
  resistor corner as I_T does (doc/failures.md, comparator bias). The readings of 46 to 58 fF at
  the slow crossings come from stage 1's storage switch, which works in weak inversion there.
