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
| startup | ss_1v62_0c | settle_us 6.66 us, bias_ua 13.5 uA | 73 |
| startup | ff_1v62_85c | settle_us 6.93 us, bias_ua 17.1 uA | 75 |
| startup | ss_1v62_0c_rclow | settle_us 6.43 us, bias_ua 17.9 uA | 79 |
| startup | ff_1v98_85c_rchigh | settle_us 5.31 us, bias_ua 13.0 uA | 82 |
| startup | ss_1v98_85c | settle_us 5.11 us, bias_ua 12.9 uA | 81 |
| loop | ss_1v62_0c | dm_pm_deg 95.3 deg, cm_pm_deg 84.1 deg, dm_ugf_mhz 58.1 MHz | 35 |
| loop | ff_1v62_85c | dm_pm_deg 77.6 deg, cm_pm_deg 74.8 deg, dm_ugf_mhz 50.4 MHz | 25 |
| loop | ss_1v62_0c_rclow | dm_pm_deg 82.0 deg, cm_pm_deg 77.8 deg, dm_ugf_mhz 59.8 MHz | 33 |
| loop | ff_1v98_85c_rchigh | dm_pm_deg 92.8 deg, cm_pm_deg 81.8 deg, dm_ugf_mhz 47.4 MHz | 30 |
| loop | ss_1v98_85c | dm_pm_deg 90.4 deg, cm_pm_deg 80.3 deg, dm_ugf_mhz 39.8 MHz | 28 |
| op | ss_1v62_0c | sol_diff_mv 0.004 mV, idd_ua 311 uA | 11 |
| op | ff_1v62_85c | sol_diff_mv 0.0029 mV, idd_ua 391 uA | 10 |
| op | ss_1v62_0c_rclow | sol_diff_mv 0.00063 mV, idd_ua 408 uA | 11 |
| op | ff_1v98_85c_rchigh | sol_diff_mv 0.0087 mV, idd_ua 305 uA | 10 |
| op | ss_1v98_85c | sol_diff_mv 7e-08 mV, idd_ua 302 uA | 14 |
| ac | ss_1v62_0c | bw_mhz 15.7 MHz | 14 |
| ac | ff_1v62_85c | bw_mhz 24.0 MHz | 13 |
| ac | ss_1v62_0c_rclow | bw_mhz 28.2 MHz | 15 |
| ac | ff_1v98_85c_rchigh | bw_mhz 13.7 MHz | 13 |
| ac | ss_1v98_85c | bw_mhz 14.7 MHz | 13 |
| dac | ss_1v62_0c | dac_step_min_lsb 0.96 LSB, dac_half_lsb 0.47 LSB | 59 |
| dac | ff_1v62_85c | dac_step_min_lsb 0.84 LSB, dac_half_lsb 0.50 LSB | 61 |
| dac | ss_1v62_0c_rclow | dac_step_min_lsb 0.96 LSB, dac_half_lsb 0.47 LSB | 56 |
| dac | ff_1v98_85c_rchigh | dac_step_min_lsb 0.85 LSB, dac_half_lsb 0.50 LSB | 62 |
| dac | ss_1v98_85c | dac_step_min_lsb 0.97 LSB, dac_half_lsb 0.48 LSB | 59 |
| mux | ss_1v62_0c | ron_max_kohm 1.87 kOhm | 4 |
| mux | ff_1v62_85c | ron_max_kohm 0.81 kOhm | 6 |
| mux | ss_1v62_0c_rclow | ron_max_kohm 1.87 kOhm | 6 |
| mux | ff_1v98_85c_rchigh | ron_max_kohm 0.38 kOhm | 5 |
| mux | ss_1v98_85c | ron_max_kohm 0.63 kOhm | 6 |
| vi | ss_1v62_0c | sat_margin_mv 125 mV, x_lin_pct 0.018 %FS, y_lin_pct 0.32 %FS | 10 |
| vi | ff_1v62_85c | sat_margin_mv 119 mV, x_lin_pct 0.10 %FS, y_lin_pct 0.40 %FS | 8 |
| vi | ss_1v62_0c_rclow | sat_margin_mv 96.0 mV, x_lin_pct 0.015 %FS, y_lin_pct 0.31 %FS | 9 |
| vi | ff_1v98_85c_rchigh | sat_margin_mv 111 mV, x_lin_pct 0.076 %FS, y_lin_pct 0.39 %FS | 7 |
| vi | ss_1v98_85c | sat_margin_mv 156 mV, x_lin_pct 0.015 %FS, y_lin_pct 0.40 %FS | 9 |
| comp | ss_1v62_0c | residual_mv 0.0062 mV, resolve_ns 1.52 ns, off_na 0.085 nA, cin_ff 89.2 fF | 35 |
| comp | ff_1v62_85c | residual_mv 0.005 mV, resolve_ns 1.44 ns, off_na 0.69 nA, cin_ff 73.1 fF | 29 |
| comp | ss_1v62_0c_rclow | residual_mv 0.005 mV, resolve_ns 1.41 ns, off_na 0.085 nA, cin_ff 16.6 fF | 33 |
| comp | ff_1v98_85c_rchigh | residual_mv 0.0073 mV, resolve_ns 1.68 ns, off_na 1.03 nA, cin_ff 94.3 fF | 36 |
| comp | ss_1v98_85c | residual_mv 0.0088 mV, resolve_ns 0.91 ns, off_na 0.22 nA, cin_ff 94.4 fF | 32 |
| calnoise | ss_1v62_0c | x_decision_noise_mv 0.52 mV, y_decision_noise_mv 0.44 mV, w_decision_noise_mv 0.43 mV | 20 |
| calnoise | ff_1v62_85c | x_decision_noise_mv 0.54 mV, y_decision_noise_mv 0.48 mV, w_decision_noise_mv 0.47 mV | 17 |
| calnoise | ss_1v62_0c_rclow | x_decision_noise_mv 0.50 mV, y_decision_noise_mv 0.43 mV, w_decision_noise_mv 0.42 mV | 19 |
| calnoise | ff_1v98_85c_rchigh | x_decision_noise_mv 0.56 mV, y_decision_noise_mv 0.49 mV, w_decision_noise_mv 0.48 mV | 13 |
| calnoise | ss_1v98_85c | x_decision_noise_mv 0.57 mV, y_decision_noise_mv 0.49 mV, w_decision_noise_mv 0.48 mV | 16 |
| cal | ss_1v62_0c | cal_cycles 150, feedthrough_db -58.2 dB, out_offset_after_pct 0.10 %FS, grid_nonlinearity_pct 0.60 %FS | 250 |
| cal | ff_1v62_85c | cal_cycles 144, feedthrough_db -63.8 dB, out_offset_after_pct 0.032 %FS, grid_nonlinearity_pct 0.37 %FS | 231 |
| cal | ss_1v62_0c_rclow | cal_cycles 153, feedthrough_db -58.6 dB, out_offset_after_pct 0.097 %FS, grid_nonlinearity_pct 0.71 %FS | 252 |
| cal | ff_1v98_85c_rchigh | cal_cycles 121, feedthrough_db -64.1 dB, out_offset_after_pct 0.028 %FS, grid_nonlinearity_pct 0.46 %FS | 399 |
| cal | ss_1v98_85c | cal_cycles 123, feedthrough_db -58.6 dB, out_offset_after_pct 0.094 %FS, grid_nonlinearity_pct 0.55 %FS | 404 |

The 50 runs took 2822 CPU seconds, of which cal and comp took 1701.

## Rows missed

Every figure meets its row at every crossing except the following.

| Row | Limit | Crossings | Worst | Note |
|---|---|---|---|---|
| vi_x_linearity | at most 0.1 %FS | ff_1v62_85c | 0.101 %FS | the X converter at low supply and hot; 0.018 %FS at ss_1v62_0c |
| vi_y_linearity | at most 0.2 %FS | all five | 0.40 %FS | missed at the sign-off corners too, listed in signoff/pending |
| cal_noise_x, cal_noise_y, cal_noise_w | at most 0.25 mV | all five | 0.57 mV | missed at the sign-off corners too, listed in signoff/pending (an estimate from .noise) |

Note that comp reads cin_ff = 16.6 fF at ss_1v62_0c_rclow against 73 to 94 fF at the other
crossings. It meets the 100 fF row, but the drop is larger than the capacitor corner explains.
