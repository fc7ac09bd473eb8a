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
by `make -j6 crossings` on the version that added the settle bench to the crossings (the search
with averaged tracking, decision noise in the cal bench, the bias_ok clamp and the loop
cascode's new bias). The cal bench runs here as a plain deck with its post script, so it prints
no temperature figures. CPU time is user plus system time of the run.

| Bench | Corner | Figures | CPU s |
|---|---|---|---|
| startup | ss_1v62_0c | settle_us 6.60 us, bias_ua 13.5 uA, bias_ok_dead_ns 0 ns, bias_ok_rise_us 3.44 us | 31 |
| startup | ff_1v62_85c | settle_us 6.47 us, bias_ua 17.2 uA, bias_ok_dead_ns 0 ns, bias_ok_rise_us 2.85 us | 35 |
| startup | ss_1v62_0c_rclow | settle_us 6.41 us, bias_ua 17.9 uA, bias_ok_dead_ns 0 ns, bias_ok_rise_us 3.73 us | 30 |
| startup | ff_1v98_85c_rchigh | settle_us 4.86 us, bias_ua 13.0 uA, bias_ok_dead_ns 0 ns, bias_ok_rise_us 1.48 us | 31 |
| startup | ss_1v98_85c | settle_us 4.82 us, bias_ua 12.9 uA, bias_ok_dead_ns 0 ns, bias_ok_rise_us 0.952 us | 28 |
| loop | ss_1v62_0c | dm_pm_deg 95.4 deg, cm_pm_deg 84.3 deg, dm_ugf_mhz 58.6 MHz | 8 |
| loop | ff_1v62_85c | dm_pm_deg 78.6 deg, cm_pm_deg 75.4 deg, dm_ugf_mhz 52.1 MHz | 9 |
| loop | ss_1v62_0c_rclow | dm_pm_deg 82.3 deg, cm_pm_deg 78.0 deg, dm_ugf_mhz 60.7 MHz | 9 |
| loop | ff_1v98_85c_rchigh | dm_pm_deg 93.1 deg, cm_pm_deg 82.2 deg, dm_ugf_mhz 49.3 MHz | 8 |
| loop | ss_1v98_85c | dm_pm_deg 90.9 deg, cm_pm_deg 80.7 deg, dm_ugf_mhz 40.9 MHz | 7 |
| op | ss_1v62_0c | sol_diff_mv 0.00397 mV, idd_ua 313 uA | 3 |
| op | ff_1v62_85c | sol_diff_mv 0.00291 mV, idd_ua 398 uA | 4 |
| op | ss_1v62_0c_rclow | sol_diff_mv 0.000639 mV, idd_ua 412 uA | 4 |
| op | ff_1v98_85c_rchigh | sol_diff_mv 0.000695 mV, idd_ua 310 uA | 3 |
| op | ss_1v98_85c | sol_diff_mv 1.79e-07 mV, idd_ua 306 uA | 4 |
| ac | ss_1v62_0c | bw_mhz 15.7 MHz | 4 |
| ac | ff_1v62_85c | bw_mhz 23.8 MHz | 4 |
| ac | ss_1v62_0c_rclow | bw_mhz 28.1 MHz | 4 |
| ac | ff_1v98_85c_rchigh | bw_mhz 13.7 MHz | 4 |
| ac | ss_1v98_85c | bw_mhz 14.6 MHz | 4 |
| dac | ss_1v62_0c | dac_step_min_lsb 0.96 LSB, dac_half_lsb 0.475 LSB | 19 |
| dac | ff_1v62_85c | dac_step_min_lsb 0.844 LSB, dac_half_lsb 0.504 LSB | 21 |
| dac | ss_1v62_0c_rclow | dac_step_min_lsb 0.96 LSB, dac_half_lsb 0.475 LSB | 18 |
| dac | ff_1v98_85c_rchigh | dac_step_min_lsb 0.85 LSB, dac_half_lsb 0.504 LSB | 18 |
| dac | ss_1v98_85c | dac_step_min_lsb 0.968 LSB, dac_half_lsb 0.476 LSB | 18 |
| mux | ss_1v62_0c | ron_max_kohm 1.87 kOhm | 3 |
| mux | ff_1v62_85c | ron_max_kohm 0.81 kOhm | 3 |
| mux | ss_1v62_0c_rclow | ron_max_kohm 1.87 kOhm | 3 |
| mux | ff_1v98_85c_rchigh | ron_max_kohm 0.38 kOhm | 2 |
| mux | ss_1v98_85c | ron_max_kohm 0.626 kOhm | 2 |
| vi | ss_1v62_0c | sat_margin_mv 99.1 mV, x_lin_pct 0.0155 %FS, y_lin_pct 0.318 %FS | 18 |
| vi | ff_1v62_85c | sat_margin_mv 64.4 mV, x_lin_pct 0.103 %FS, y_lin_pct 0.396 %FS | 18 |
| vi | ss_1v62_0c_rclow | sat_margin_mv 64.2 mV, x_lin_pct 0.0256 %FS, y_lin_pct 0.311 %FS | 16 |
| vi | ff_1v98_85c_rchigh | sat_margin_mv 58.1 mV, x_lin_pct 0.0759 %FS, y_lin_pct 0.388 %FS | 17 |
| vi | ss_1v98_85c | sat_margin_mv 111 mV, x_lin_pct 0.0108 %FS, y_lin_pct 0.392 %FS | 16 |
| comp | ss_1v62_0c | residual_mv 0.0221 mV, resolve_ns 2.46 ns, off_na 0.0846 nA, cin_ff 57.6 fF, bw_mhz 3.09 MHz, hold_bw_mhz 10.7 MHz | 13 |
| comp | ff_1v62_85c | residual_mv 0.00716 mV, resolve_ns 0.989 ns, off_na 0.688 nA, cin_ff 73.2 fF, bw_mhz 5.14 MHz, hold_bw_mhz 17.7 MHz | 12 |
| comp | ss_1v62_0c_rclow | residual_mv 0.005 mV, resolve_ns 2.12 ns, off_na 0.0846 nA, cin_ff 46.1 fF, bw_mhz 5.54 MHz, hold_bw_mhz 19.2 MHz | 12 |
| comp | ff_1v98_85c_rchigh | residual_mv 0.0275 mV, resolve_ns 0.705 ns, off_na 1.03 nA, cin_ff 94.2 fF, bw_mhz 3.03 MHz, hold_bw_mhz 10.3 MHz | 11 |
| comp | ss_1v98_85c | residual_mv 0.0305 mV, resolve_ns 0.948 ns, off_na 0.221 nA, cin_ff 89.8 fF, bw_mhz 2.86 MHz, hold_bw_mhz 9.84 MHz | 11 |
| calnoise | ss_1v62_0c | x_code_noise_mv 0.231 mV, y_code_noise_mv 0.195 mV, w_code_noise_mv 0.43 mV | 7 |
| calnoise | ff_1v62_85c | x_code_noise_mv 0.241 mV, y_code_noise_mv 0.211 mV, w_code_noise_mv 0.472 mV | 5 |
| calnoise | ss_1v62_0c_rclow | x_code_noise_mv 0.222 mV, y_code_noise_mv 0.189 mV, w_code_noise_mv 0.42 mV | 5 |
| calnoise | ff_1v98_85c_rchigh | x_code_noise_mv 0.249 mV, y_code_noise_mv 0.217 mV, w_code_noise_mv 0.483 mV | 4 |
| calnoise | ss_1v98_85c | x_code_noise_mv 0.253 mV, y_code_noise_mv 0.218 mV, w_code_noise_mv 0.485 mV | 5 |
| settle | ss_1v62_0c | settle_err_mv 0.0058 mV, settle_ns 206 ns | 24 |
| settle | ff_1v62_85c | settle_err_mv 0.0021 mV, settle_ns 183 ns | 22 |
| settle | ss_1v62_0c_rclow | settle_err_mv 0.0085 mV, settle_ns 162 ns | 22 |
| settle | ff_1v98_85c_rchigh | settle_err_mv 0.0246 mV, settle_ns 229 ns | 18 |
| settle | ss_1v98_85c | settle_err_mv 0.0359 mV, settle_ns 223 ns | 18 |
| cal | ss_1v62_0c | cal_cycles 191, x_offset_residual_mv 0.388 mV, y_offset_residual_mv 0.505 mV, out_offset_after_pct 0.242 %FS, feedthrough_db -58.1 dB, static_feedthrough_db -58.0 dB, grid_nonlinearity_pct 0.801 %FS | 148 |
| cal | ff_1v62_85c | cal_cycles 186, x_offset_residual_mv 0.203 mV, y_offset_residual_mv 0.271 mV, out_offset_after_pct 0.396 %FS, feedthrough_db -63.5 dB, static_feedthrough_db -63.3 dB, grid_nonlinearity_pct 0.783 %FS | 142 |
| cal | ss_1v62_0c_rclow | cal_cycles 194, x_offset_residual_mv 0.36 mV, y_offset_residual_mv 0.479 mV, out_offset_after_pct 0.232 %FS, feedthrough_db -58.5 dB, static_feedthrough_db -58.4 dB, grid_nonlinearity_pct 1.04 %FS | 142 |
| cal | ff_1v98_85c_rchigh | cal_cycles 172, x_offset_residual_mv 0.78 mV, y_offset_residual_mv 1.03 mV, out_offset_after_pct 0.223 %FS, feedthrough_db -52.0 dB, static_feedthrough_db -51.8 dB, grid_nonlinearity_pct 0.87 %FS | 135 |
| cal | ss_1v98_85c | cal_cycles 167, x_offset_residual_mv 0.368 mV, y_offset_residual_mv 0.487 mV, out_offset_after_pct 0.237 %FS, feedthrough_db -58.5 dB, static_feedthrough_db -58.1 dB, grid_nonlinearity_pct 0.701 %FS | 137 |

The 55 runs took 1,321 CPU seconds, with other simulations sharing the 8-core machine.

## Rows missed

Every figure meets its row at every crossing except those below. The rows that miss at the
sign-off corners too are listed in signoff/pending; the others are listed there under the key
crossings.

| Row | Limit | Crossing | Figure | Note |
|---|---|---|---|---|
| vi_y_linearity | at most 0.2 %FS | all five | 0.311 to 0.396 %FS | listed in signoff/pending |
| cal_noise_w | at most 0.25 mV | all five | 0.420 to 0.485 mV | listed in signoff/pending (an estimate from .noise) |
| cal_noise_x | at most 0.25 mV | ss_1v98_85c | 0.253 mV | the X code's noise, 0.443 times the decision's; 0.222 to 0.249 mV at the other crossings |
| vi_x_linearity | at most 0.1 %FS | ff_1v62_85c | 0.103 %FS | since the loop cascode's bias moved (vi_headroom), doc/failures.md |
| y_offset_residual | at most 1 mV | ff_1v98_85c_rchigh | 1.03 mV | with decision noise, no mismatch; 0.27 to 0.51 mV at the other crossings |
| cal_cycles | at most 200 | ss_1v62_0c_rclow | 194 (met) | 6 cycles from the limit: bias_ok rises 3.7 us after the ramp there |

## Earlier findings at the crossings

The first run of the crossings found two faults, both mended before the run above.

- vi_x_linearity read 0.101 %FS at ff_1v62_85c with the X sense followers at 40/4. At 45/5 it
  reads 0.099 %FS there (doc/failures.md, vi_x).
- comp read cin_ff = 16.6 fF at ss_1v62_0c_rclow. Its bench fed the comparator a fixed 5 uA while
  the product fed it 10.4 uA. The bias block now feeds I_T/3 and the bench's stand-in follows the
  resistor corner as I_T does (doc/failures.md, comparator bias). The readings of 46 to 58 fF at
  the slow crossings come from stage 1's storage switch, which works in weak inversion there.
