# rank_product datasheet

rank_product is a four-quadrant analog multiplier macro on SKY130 for the weight-times-activation
path of an analog inference accelerator. It multiplies two differential voltages X and Y of
±0.4 V around a 0.9 V common mode and gives

    W = V(wp) − V(wn) = (Rf/Rd) · X · Y / Vref

where Vref = V(refp) − V(refn) = 0.4 V is the bench's reference and Rf = Rd, so full scale is
±0.4 V at the output. The core is a translinear loop of MOS devices in weak inversion: a
diode-connected log pair predistorts X, and a Gilbert quad takes the Y currents. After reset the
macro nulls its own X offset, then its Y offset, then its output offset, each by comparing the
output in one input state and in the mirrored state through an offset-storing comparator, and it
holds each result in a 6-bit trim DAC. It needs no setting-up procedure.

## Block diagram

```
 xp,xn ─►[mux_x]─►[vi_x: boosted V-to-I + PMOS fold]══► I_T(1±x) ══►[logpair]──gp,gn──┐
 refp,refn ─┬─────►[vi replica]─► rp ─►[bias: ×2/3 loop, start-up, bias_ok]─► tails   │
            └─► mux_x, mux_y                 │ DC cancel, I_B, DAC gate line, vs       ▼
 yp,yn ─►[mux_y]─►[vi Y]═══ tails I_T(1±y) ═══════════════════════════════════► [quad] ═(crossed)═►[tia]═► wp,wn
                       [dac_x]►gp,gn      [dac_y]►quad sources       [dac_w]►tia inputs
 wp,wn ─►[comp: swap → caps → 3-stage preamp (offset storage) → StrongARM → SR]─► cmp ─►[sar]
                          [sar] ─► mux states, comparator phases, codes, half units, done, sat
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | analog and logic supply, one domain |
| xp, xn | input | 0.7 to 1.1 V each | X, differential, ±0.4 V full scale around vcm |
| yp, yn | input | 0.7 to 1.1 V each | Y, differential, ±0.4 V full scale around vcm |
| refp, refn | input | 1.1 V and 0.7 V | reference Vref = 0.4 V; sets the bias and the scale factor |
| vcm | input | 0.9 V | common-mode reference, gates only |
| wp, wn | output | 0.7 to 1.1 V each | W, differential, ±0.4 V full scale around vcm; load 0.5 pF a side |
| clk | input | logic, 10 MHz | calibration clock |
| rst_n | input | logic, active low | asynchronous reset; its release starts a calibration |
| done | output | logic | high once calibration has ended |
| sat | output | logic | after done: code_x or code_y ended at 0 or 63, or code_w at 63 (code_w's lowest code, 1, is not flagged) |
| code_x[5:0], code_y[5:0], code_w[5:0] | output | logic | the trim codes found, 32 at reset; one step is 1.05 to 1.45 mV referred to X, Y or W (table below) |

The codes read out the offsets found before calibration: an X offset of +n mV gives code_x of
about 32 − n/lsb_x, with lsb_x the X trim's step at that corner. Each trim's half unit (half_x,
half_y, half_w inside the macro) adds half a step; after calibration the X and Y half units
hold the finest bit of their corrections, and the output trim's is off.

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 85 C |
| Input common mode | 0.9 V (vcm) |
| Input range, X and Y | ±0.4 V differential |
| Reference | 0.4 V (refp − refn), 0.9 V common mode |
| Clock | 10 MHz, from the bench |
| Output load | 0.5 pF a side |
| Power-up | rst_n released at the end of a supply ramp of 10 µs or longer, with the supply within 1.62 to 1.98 V |

## Operation

The X converter (vi_x) is a degenerated pair with gm-boosted sense followers; its side currents
I_T ± X/Rd are folded into the diode-connected log pair, which turns them into the voltage
n·U_T·ln((1 + x)/(1 − x)) with x = X/(I_T·Rd). The Y converter steers I_T ± Y/Reff into the two
pairs of the quad, and each pair repeats the log pair's current ratio. The quad's output currents
differ by x·(I_A − I_B), and the amplifier turns them into W through Rf. The replica converter,
driven by Vref, closes a loop that sets I_T = 2·Vref/Reff, where Reff is the replica's effective
degeneration (Rd plus the pair's source resistance), so that the Y converter's Reff cancels and
the scale factor is a ratio of resistors (Rf/Rd) and of voltages. I_T is 15.1 µA at tt, 13.4 µA
at ss and 17.2 µA at ff (startup bench, bias_ua, in the CI run given under Results).

Every trim DAC is a 6-bit binary-weighted PMOS current-steering array with a half-size unit.
dac_x adds a differential current at the log-pair nodes, dac_y at the quad sources and dac_w at
the amplifier inputs. The units mirror the replica's diode, so each range tracks Rd over the
corners. Each trim's step, referred to its own input, and its range (half of codes 0 to 63) come
from the model bench's block runs in the CI run given under Results (at ss_1v62_0c_rclow, the
least: 32.5, 40.9 and 33.1 mV):

| Trim | Step tt / ss / ff (mV) | Range ± tt / ss / ff (mV) |
|---|---|---|
| X (dac_x) | 1.096 / 1.056 / 1.137 | 34.5 / 33.3 / 35.8 |
| Y (dac_y) | 1.402 / 1.330 / 1.482 | 44.2 / 41.9 / 46.7 |
| Output (dac_w) | 1.207 / 1.078 / 1.339 | 38.0 / 33.9 / 42.2 |

### Calibration

Reset, or bias_ok low, puts every code at 32 with its half unit off, the muxes in their normal
state and done low. bias_ok is high when the replica's minus side carries more than I_T/4, and a
clamp holds it low while the tails carry no current, so it is never high while the tail current
is below half its final value, over a 10 µs or a 200 µs supply ramp (row bias_ok_dead). On 10 µs
and 200 µs ramps a reset released during the ramp therefore waits for the bias. On a 2 ms ramp
bias_ok rises before the tails carry half their final current, so rst_n must be released only
once the supply is within its range. Two clocks after rst_n and bias_ok are both high, the
logic trims X, then Y, then the output. Each decision compares the output in two input states
whose difference is twice the offset being trimmed, and the comparator's answer moves the trim's
correction up or down.

| Trim | X input | Y input | State B | Difference A − B |
|---|---|---|---|---|
| X (dac_x) | zero | +ref | Y = −ref | 2 · X offset |
| Y (dac_y) | +ref | zero | X = −ref | 2 · Y offset |
| Output (dac_w) | zero | zero | comparator inputs swapped | 2 · W offset |

The correction, code plus half unit, moves in half steps. Every trim starts with five binary
steps of 16, 8, 4, 2 and 1 LSB from code 32. The X and Y trims then take eight tracking steps
of half an LSB, up or down by each decision, and end on the mean of the eight corrections,
rounded to half an LSB, so that no single noisy decision sets the code. The output trim ends on
its fifth step, 1 LSB, which its 1 %FS row allows.

A decision takes two cycles in state A and two in state B, except the Y trim's tracking
decisions, which take three and four: in its state pair X reverses, and W settles within
0.1 mV of its final value only about 250 ns after that (settle bench).

| Edge of a decision (state A of a cycles, B of b) | Action |
|---|---|
| rising, first cycle of A | previous decision applied, this decision's correction set, state A, sample = 1 |
| falling, last cycle of A | sample = 0: the comparator's capacitors hold state A (150 ns into it, 250 ns for the Y tracking) |
| rising | state B |
| falling, last cycle of B | latch = 1: the comparator decides (150 ns into state B, 350 ns for the Y tracking) |
| rising, end of B | the decision is read and applied |

| Rising edges after reset release | Step |
|---|---|
| 1 to 2 | release synchronised (rst_n and bias_ok high) |
| 3 to 4 | X trim state A, comparator powered, settling |
| 5 to 56 | X trim: 5 binary and 8 tracking decisions, 4 cycles each |
| 57 to 58 | Y trim state A, settling |
| 59 to 78 | Y trim: 5 binary decisions |
| 79 to 134 | Y trim: 8 tracking decisions, 7 cycles each |
| 135 to 136 | output trim state A, settling |
| 137 to 156 | output trim: 5 binary decisions |
| 157 | done; muxes normal, comparator off, codes held |

Calibration takes 157 cycles (15.7 µs at 10 MHz) once bias_ok is high. In the cal bench, whose
reset is released at the end of a 10 µs supply ramp, done rises 171 to 173 cycles after the release at tt,
190 to 194 at ss and 166 to 168 at ff in the CI run's 24 samples, because bias_ok rises 1.5 µs (tt) to 3.4 µs (ss) after the ramp's end;
the budget of 200 cycles leaves 4.3 µs for it. After a 1 µs ramp bias_ok rises later than that
at ss, and done then comes more than 200 cycles after a release at the ramp's end. A low pulse
on rst_n or bias_ok, however short, returns every output to its reset value at once, and the
search starts again two clocks after both are high.

### Offsets after a temperature change

The calibration holds the offsets at the temperature where it ran. The output offset comes
mostly from the quad pairs' threshold mismatch, whose effect scales as 1/T, while dac_w's
correction, a fraction of I_T through Rf, does not follow it; the X and Y trims move much less.
In the CI run's 24 samples, each calibrated at its corner's temperature and then held at 0, 27
and 85 C with the same codes (cal bench), W(0, 0) stays within 0.96 %FS (limit 1 %FS), after
moves of up to 2.7 mV; the X offset reaches 1.52 mV and the Y offset 0.99 mV, after moves of up
to 1.12 and 0.52 mV from the calibration temperature (transistors, extracted core). The output
offset therefore holds its row over the whole range whatever the calibration temperature. To
keep the X and Y offsets within 1 mV, the macro must be calibrated again after the temperature
has moved by more than about 30 C from that of its last calibration, or at a fixed working
temperature.

## Results

Every figure below comes from the CI run of commit 8291289 on a clean clone (`.ci/run` with an
empty HOME, which runs `make sim` and then `signoff run` on each configuration), transcribed from
its spec/values.csv. Where a row asks for mismatch, the range over its 8 fixed-seed samples is
given. "Transistors, extracted core" means the whole macro on transistors with the drawn core as
its C-only extraction and every other block as its schematic (signoff prints these as "on the
schematic", since only the core is drawn). The corner ss_1v62_0c_rclow is slow transistors at
1.62 V and 0 C with the kit's low resistors and capacitors. A noise figure is an estimate from
.noise, because ngspice has no periodic noise analysis. The cal and grid benches carry seeded
decision noise at the comparator's inputs, 1.15 to 1.45 times calnoise's estimate
(doc/comp_noise.md), so every figure of theirs is taken with the noise in.

| Figure | Row | Bench | Limit | Unit | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c | ss_1v62_0c_rclow | Source |
|---|---|---|---|---|---|---|---|---|---|
| Calibrated product error against (Rf/Rd)·X·Y/Vref, 9 by 9 grid | function_tt | grid | ≤ 10 | %FS | 3.44 |  |  |  | transistors, extracted core |
| The same, every corner | function | grid | ≤ 10 | %FS | 3.44 | 6.10 | 1.72 | 6.24 | transistors, extracted core |
| X-to-W feedthrough at Y = 0, 1 MHz, searched codes, 8 samples | feedthrough | cal | ≤ -40 | dB | -68.4 to -60.9 | -78.7 to -53.4 | -77.5 to -54.0 |  | transistors, extracted core |
| Output offset after calibration, 8 samples | offset | cal | ≤ 1 | %FS | 0.0357 to 0.244 | 0.0198 to 0.338 | 0.0425 to 0.398 |  | transistors, extracted core |
| Reset release to done, 8 samples | cal_cycles | cal | ≤ 200 | cycles | 171 to 173 | 190 to 194 | 166 to 168 |  | transistors, extracted core |
| Deviation from the best-fit k·X·Y, calibrated 9 by 9 grid | nonlinearity | grid | ≤ 1 | %FS | 0.681 | 0.79 | 0.737 | 0.867 | transistors, extracted core |
| Product -3 dB bandwidth on Y, X = +0.4 V | bandwidth | ac | ≥ 10 | MHz | 19.7 | 15.8 | 24.6 | 28.3 | transistors, extracted core |
| Scale-factor change from 27 C over 0 to 85 C | drift | drift | ≤ 3 | % | 2.56 | 2.54 | 2.82 | 2.34 | transistors, extracted core |
| Supply current, calibrated, idle | supply | grid | ≤ 500 | uA | 355 |  |  |  | transistors, extracted core |
| Amplifier differential phase margin | tia_dm_pm | loop | ≥ 60 | deg | 87.6 | 95.1 | 76.6 | 79.8 | transistors, extracted core |
| Amplifier common-mode phase margin | tia_cm_pm | loop | ≥ 45 | deg | 81.1 | 84.1 | 75.9 | 77.9 | transistors, extracted core |
| Bias settled after a 10 µs supply ramp | startup_time | startup | ≤ 10 | us | 4.68 | 6.60 | 4.35 | 6.40 | transistors, extracted core |
| Bias current after the ramp | startup_bias | startup | ≥ 1 | uA | 15.1 | 13.4 | 17.2 | 17.8 | transistors, extracted core |
| Model against transistors, 9 by 9 DC grid | model_agreement | model | ≤ 1 | %FS | 0.0611 | 0.115 | 0.0316 | 0.132 | model and transistors (extracted core) |
| HD3 on Y, X at full scale (stretch) | hd3 | model | ≤ -46 | dBc | -54.4 | -56.0 | -52.1 | -56.1 | model |
| Search logic: failed cases of 3055 | logic_bench | logic | ≤ 0 | failures | 0 |  |  |  | RTL (Icarus) |
| Search logic: unknown outputs after reset | logic_reset | logic | ≤ 0 | outputs | 0 |  |  |  | RTL (Icarus) |
| Search logic: detailed-route violations | flow_route | flow | ≤ 0 | violations | 0 |  |  |  | routed layout (OpenROAD, OpenSTA) |
| Search logic: worst setup slack, slow and fast, 5 % derate | flow_setup | flow | ≥ 0 | ns | 1.28 |  |  |  | routed layout (OpenROAD, OpenSTA) |
| Search logic: worst hold slack, slow and fast, 5 % derate | flow_hold | flow | ≥ 0 | ns | 0.294 |  |  |  | routed layout (OpenROAD, OpenSTA) |
| X offset before calibration, 8 samples | x_offset_before | cal | none | mV | -1.23 to 6.14 | -1.39 to 6.95 | -1.05 to 5.03 |  | transistors, extracted core |
| Y offset before calibration, 8 samples | y_offset_before | cal | none | mV | -1.34 to 2.48 | -1.37 to 2.86 | -1.17 to 1.99 |  | transistors, extracted core |
| Output offset before calibration, 8 samples | out_offset_before | cal | none | mV | -0.246 to 19.2 | -0.0925 to 21.7 | -0.48 to 16.3 |  | transistors, extracted core |
| X offset after calibration, 8 samples | x_offset_after | cal | none | mV | -0.236 to 0.584 | -0.5 to 0.509 | -0.247 to 1.02 |  | transistors, extracted core |
| Y offset after calibration, 8 samples | y_offset_after | cal | none | mV | -0.378 to 0.343 | -0.294 to 0.832 | -0.486 to 0.786 |  | transistors, extracted core |
| Comparator residual offset, 8 samples | comp_residual | comp | ≤ 0.25 | mV | 0.0148 to 0.0689 | 0.0189 to 0.144 | 0.00966 to 0.0839 |  | schematic |
| Comparator resolve time, 8 samples | comp_resolve | comp | ≤ 30 | ns | 0.769 to 0.877 | 1.23 to 1.60 | 0.594 to 0.662 |  | schematic |
| Comparator current when off, 8 samples | comp_off | comp | ≤ 100 | nA | 0.11 to 0.112 | 0.0841 to 0.0852 | 0.998 to 1.26 |  | schematic |
| Comparator input load while sampling, 8 samples | comp_cin | comp | ≤ 100 | fF | 80.9 to 83.4 | 37.4 to 85.2 | 73.1 to 73.2 |  | schematic |
| Comparator bandwidth at a decision, 8 samples | comp_bw | comp | ≤ 5.5 | MHz | 3.94 to 4.08 | 3.03 to 3.14 | 5.29 to 5.45 |  | schematic |
| Comparator bandwidth of the held sample, 8 samples | comp_hold_bw | comp | ≤ 20 | MHz | 13.7 to 14.4 | 10.5 to 11.0 | 18.1 to 19.0 |  | schematic |
| Comparator input noise, estimate from .noise | comp_noise | comp | none | uV | 133 to 136 | 141 to 145 | 168 to 171 |  | schematic |
| Input mux on-resistance, 0.7 to 1.1 V | mux_ron | mux | ≤ 5 | kOhm | 0.782 | 1.87 | 0.38 | 1.87 | schematic |
| Smallest DAC step, 8 samples | dac_monotonic | dac | ≥ 0.5 | LSB | 0.76 to 0.955 | 0.864 to 0.969 | 0.695 to 0.836 |  | schematic |
| DAC half unit | dac_half_unit | dac | 0.4 to 0.6 | LSB | 0.492 | 0.475 | 0.504 | 0.475 | schematic |
| Least saturation margin, full-scale inputs (converters, fold, quad, tails, DC cancel, I_B sources, loop cascodes, DAC units) | vi_headroom | vi | ≥ 50 | mV | 115 | 99.1 | 71.0 | 64.2 | schematic of the core |
| X converter linearity | vi_x_linearity | vi | ≤ 0.1 | %FS | 0.00681 | 0.0155 | 0.0646 | 0.0256 | schematic of the core |
| Y converter linearity | vi_y_linearity | vi | ≤ 0.2 | %FS | 0.338 | 0.318 | 0.388 | 0.311 | schematic of the core |
| Sign of W at (+,+) and (+,−) | grid_sign | grid | ≥ 1 | flag | 1.00 | 1.00 | 1.00 | 1.00 | transistors, extracted core |
| Bias current an .op finds at full supply | startup_op | startup | ≥ 1 | uA | 15.1 | 13.4 | 17.2 | 17.8 | transistors, extracted core |
| Calibrated grid nonlinearity, each of 8 samples | cal_grid_nonlinearity | cal | ≤ 1 | %FS | 0.462 to 1.22 | 0.626 to 1.53 | 0.566 to 1.10 |  | transistors, extracted core |
| Calibrated grid product error, each of 8 samples | cal_grid_product_error | cal | ≤ 10 | %FS | 0.873 to 10.1 | 1.07 to 14.1 | 1.85 to 4.51 |  | transistors, extracted core |
| Decision noise of the X code (mean of 8) referred to X, estimate from .noise | cal_noise_x | calnoise | ≤ 0.25 | mV | 0.236 | 0.231 | 0.244 | 0.223 | transistors, extracted core |
| Decision noise of the Y code (mean of 8) referred to Y, estimate from .noise | cal_noise_y | calnoise | ≤ 0.25 | mV | 0.204 | 0.197 | 0.215 | 0.191 | transistors, extracted core |
| Decision noise of the output code referred to W, estimate from .noise | cal_noise_w | calnoise | ≤ 0.25 | mV | 0.452 | 0.433 | 0.481 | 0.424 | transistors, extracted core |
| Difference between .op solutions from two starts | op_unique | op | ≤ 1 | mV | 0.000255 | 0.00412 | 0.0436 | 0.000673 | transistors, extracted core |
| dac_x range referred to X | trim_range_x | model | ≥ 32 | mV | 34.5 | 33.3 | 35.8 | 32.5 | block runs, extracted core |
| dac_y range referred to Y | trim_range_y | model | ≥ 32 | mV | 44.2 | 41.9 | 46.7 | 40.9 | block runs, extracted core |
| dac_w range referred to W | trim_range_w | model | ≥ 32 | mV | 38.0 | 33.9 | 42.2 | 33.1 | block runs, extracted core |
| X offset after calibration, magnitude, with decision noise, 8 samples | x_offset_residual | cal | ≤ 1 | mV | 0.0812 to 0.584 | 0.0679 to 0.509 | 0.0787 to 1.02 |  | transistors, extracted core |
| Y offset after calibration, magnitude, with decision noise, 8 samples | y_offset_residual | cal | ≤ 1 | mV | 0.126 to 0.378 | 0.00458 to 0.832 | 0.0272 to 0.786 |  | transistors, extracted core |
| Static feedthrough: largest W(X, 0) − W(0, 0) on the calibrated grid, 8 samples | static_feedthrough | cal | ≤ -40 | dB | -62.5 to -42.6 | -66.5 to -42.1 | -58.1 to -42.4 |  | transistors, extracted core |
| X burst at Y = 0: peak over 15 harmonics, 8 samples | feedthrough_peak | cal | ≤ -40 | dB | -63.6 to -42.7 | -65.3 to -42.1 | -58.9 to -42.6 |  | transistors, extracted core |
| Output offset at 0, 27 and 85 C with the codes found at the corner's temperature, 8 samples | offset_after_temperature | cal | ≤ 1 | %FS | 0.0844 to 0.417 | 0.135 to 0.566 | 0.0991 to 0.958 |  | transistors, extracted core |
| Held-code .op against the calibration transient, 8 samples | cal_hold_agreement | cal | ≤ 15 | uV | 0.714 to 4.29 | 1.81 to 7.37 | 0.403 to 2.43 |  | transistors, extracted core |
| X offset at 0, 27 and 85 C after calibration, largest, 8 samples | x_offset_after_temperature | cal | none | mV | -0.78 to 0.586 | -1.05 to 0.509 | -0.247 to 1.52 |  | transistors, extracted core |
| Y offset at 0, 27 and 85 C after calibration, largest, 8 samples | y_offset_after_temperature | cal | none | mV | -0.505 to 0.518 | -0.62 to 0.836 | -0.743 to 0.986 |  | transistors, extracted core |
| Largest move of W(0, 0) from its value at the calibration temperature, 8 samples | out_offset_temperature_move | cal | none | mV | -1.64 to -0.108 | -2.70 to -0.109 | 0.192 to 2.35 |  | transistors, extracted core |
| bias_ok high while the tail current is below half its final value (10 µs and 200 µs ramps) | bias_ok_dead | startup | ≤ 0 | ns | 0 | 0 | 0 | 0 | transistors, extracted core |
| W at the comparator's sample and latch instants against its settled value | latch_settling | settle | ≤ 0.1 | mV | 0.0387 | 0.0514 | 0.0311 | 0.058 | transistors, extracted core |
| Phase margin of the X converter's followers, X = −0.4, 0, +0.4 V | vix_pm | loops | ≥ 45 | deg | 48.7 | 45.2 | 52.9 | 48.0 | transistors, extracted core |
| Phase margin of the core's common-source regulator | vs_pm | loops | ≥ 45 | deg | 77.1 | 79.9 | 74.3 | 76.5 | transistors, extracted core |
| Replica bias loop: least distance of its loop gain below 0 dB | replica_margin | loops | ≥ 2 | dB | 3.07 | 3.10 | 3.02 | 3.10 | transistors, extracted core |

Five rows miss their limits, each listed in signoff/pending with its attempts and its analysis
(doc/design_review.rst).

- The Y converter's linearity is 0.31 to 0.39 %FS against its 0.2 %FS budget share. A plain pair
  in weak inversion sets its 1/gm share of Reff by U_T/Vref, whatever its size.
- The calibrated grid under mismatch reaches 1.53 %FS of nonlinearity (6 of 24 samples over
  1 %FS) and 14.1 %FS of product error (2 of 24 over 10 %FS). The mismatch terms are an x² term at
  Y = 0 and an x²·y term that no offset trim removes, and the scale factor follows the bias loop's
  mirror mismatch.
- The X offset after calibration is 1.02 mV in one of 24 samples (ff sample 1; 0.46 mV there
  without decision noise), against 1 mV.
- The output code's decision noise is 0.42 to 0.48 mV rms against 0.25 mV: that code is set by
  single decisions, while the X and Y codes average eight and meet their rows.

The drawn core on its own (signoff/core.toml, SIGNOFF PASS in the same run): DRC clean in Magic
and in the kit's KLayout deck, LVS matched against cells/core.spice, area 30,064 µm², and the
core's nonlinearity over a 5 by 5 grid with its bias 0.325 / 0.442 / 0.345 %FS at tt / ss / ff
(limit 0.45), from its C-only extraction.

The planted faults are caught in the same run: a mux slip fails mux_ron, a DAC slip (the MSB a copy
of bit 4) fails trim_range_x, a logic slip fails logic_bench, and a layout slip in the core fails
LVS.

## Model

model/rank_product.va is a Verilog-A model of the macro for system simulation, compiled by
OpenVAF (`make model`). It reads the trim codes and half units as logic levels and gives

    x = (X + x_offset + Dx)/Vref,   y = (Y_f + y_offset + Dy)/Vref
    W = k·Vref·x·y·(1 + x3y·x² + xy3·y²) + Vref·(x2·x² + x3·x³) + w_offset + Dw

where D = (code − code_zero + half/2)·lsb for each trim, Y_f is Y through the Y path's pole, and
W passes through the output pole and a smooth clip at the amplifier's swing limits, centred on
vcm + w_cm, through r_out a side. The model bench (benches/model.py, command bench `model`) takes
every parameter from block runs at the corner it runs at: the front (muxes, drawn core, bias and
DACs) with the amplifier's inputs held gives the core's DC transfer on the 9 by 9 grid, the DAC
steps at codes 0 and 63 and the Y path's response; the amplifier with its loads gives the
transimpedance, the swing, the output resistance and the output pole. It then runs the
transistors (the analog top at code 32) and the model on the same grid.

The parameters below were printed by the model bench in the runs of `make model-records` on
commit 1886269
(`signoff sim signoff/rank_product.toml model --corner C --samples 0`, no mismatch, extracted
core). k is the scale factor in units of (Rf/Rd)/Vref; the offsets are those at code_zero = 31.75
(code 32 with the half unit off leaves a quarter step).

| Parameter | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c |
|---|---|---|---|
| k | 1.0288 | 1.0482 | 0.9952 |
| x_offset, y_offset, w_offset (mV) | 0.003, 0.008, 0.005 | 0.107, 0.145, 0.200 | −0.074, −0.094, −0.150 |
| lsb of dac_x, dac_y, dac_w (mV) | 1.085, 1.389, 1.195 | 1.052, 1.326, 1.074 | 1.111, 1.449, 1.310 |
| Trim ranges, ± (mV) | 34.2, 43.7, 37.7 | 33.2, 41.8, 33.8 | 35.0, 45.6, 41.3 |
| x3y, xy3 (% of the product at full scale) | 0.710, −0.774 | 1.202, −0.648 | 0.154, −1.016 |
| x2, x3 (% of Vref) | 0.000, 0.000 | 0.000, 0.000 | 0.000, 0.000 |
| Transimpedance (kOhm) | 40.00 | 44.60 | 35.51 |
| Y path pole, output pole (MHz) | 75.8, 21.1 | 320.8, 16.3 | 57.6, 28.2 |
| Product bandwidth on Y, model (MHz) | 19.7 | 16.2 | 23.7 |
| w_cm (mV) | 4.0 | 9.3 | −3.9 |
| Swing limits (V) | 0.009 to 1.744 | 0.069 to 1.583 | 0.011 to 1.898 |
| r_out (Ohm) | 0.98 | 1.27 | 0.88 |
| Supply current (µA) | 351 | 310 | 397 |
| Agreement with the transistors (%FS) | 0.058 | 0.111 | 0.029 |
| HD3 on Y, X = +0.4 V, 1 MHz (dBc) | −54.4 | −56.0 | −51.9 |

x2 and x3 come from the quad's pair mismatch, so they are zero without mismatch. Note that the
Y path pole is fitted from the front's response at the amplifier's corner frequency, where it
has little weight, so its value moves widely between corners while the product's bandwidth does
not. The model's bandwidth on Y (19.7, 16.2 and 23.7 MHz) lies within 4.4 % of the ac bench's
(19.8, 15.9 and 24.8 MHz in the CI run of 1886269), the most at ff.
doc/model_records.md holds the model's long records: crossplots on a 10 mV step, a spectrum
and the calibration over 1000 offset draws a corner.

## Curves

Each curve below is made by doc/datasheet_plots.py from the runs of `make datasheet-plots`
(signoff sim, no mismatch, the core as its C-only extraction and every other block as its
schematic).

The calibrated product at tt_1v80_27c, W against X at five values of Y and W against Y at five
values of X, from the 9 by 9 grid that the cal bench runs after calibrating:

![crossplot](crossplot.png)

The product's response on Y with X at +0.4 V and the reset codes, at the three corners (ac bench):

![Y response](ac_y.png)

A calibration at tt_1v80_27c with decision noise: the codes and W against time from reset
release (cal bench). W shows each decision's state A and state B; the spikes are the mux and
comparator transitions. The X and Y codes track in half steps after their binary steps; the
plotted code leaves out the half unit.

![calibration](calibration.png)

The scale factor at 0, 27 and 85 C against its 27 C value, at the reset codes (drift bench):

![scale factor against temperature](scale_temp.png)

The drawn core (layout/core.tcl, rendered by layout/core_png.py): the log pair and quad in one
isolated p-well over deep n-well, common-centroid with dummies; the Y and replica converter pairs
common-centroid together; the X sense followers in four p-wells; the PMOS fold devices
common-centroid; the three Rd resistors interdigitated with dummies.

![core layout](core_layout.png)

## Blocks

| Block | File | Ports |
|---|---|---|
| V-to-I (Y, replica) | cells/vi.spice, vi | inp inn outp outn tailp tailn vdd vss |
| V-to-I (X, gm-boosted) | cells/vi.spice, vi_x | inp inn outp outn tailp tailn ibp ibn vdd vss |
| Log pair | cells/logpair.spice | gp gn vs |
| Quad | cells/quad.spice | gp gn sa sb op on vb |
| Core (drawn) | cells/core.spice | xp xn yp yn refp refn op on rp rn xtp xtn xbp xbn ytp ytn rtp rtn gp gn sa sb vs vdd vss |
| Bias | cells/bias.spice | rp rn xtp xtn xbp xbn ytp ytn rtp rtn vs vcm dcp dcn rxp rxn itia icomp bias_ok vdd vss |
| Amplifier | cells/tia.spice, tia | inp inn outp outn vcm ibn vdd vss |
| Trim DAC | cells/dac.spice | b0 to b5, h, vg, outp outn vdd vss |
| Comparator | cells/comp.spice | inp inn sample latch swap en ibn out vdd vss |
| Input mux | cells/mux.spice | inp inn refp refn vcm s_norm s_zero s_pos s_neg outp outn vdd vss |
| Search logic | rtl/sar.sv | clk rst_n bias_ok cmp → x_sel y_sel sample latch swap comp_en code_x code_y code_w half_x half_y half_w done sat |

The bias block's outputs:

| Port | Current or level |
|---|---|
| xtp, xtn | X converter tails, 4/3 I_T each |
| xbp, xbn | X converter sense currents I_B = I_T/3, sourced |
| ytp, ytn, rtp, rtn | Y converter and replica tails, I_T each |
| dcp, dcn | DC-cancel sources into the amplifier inputs, 4/3 I_T each |
| rxp, rxn | dac_x's common-mode return, I_T/20 each at the log-pair nodes |
| itia | amplifier bias, 2/3 I_T |
| icomp | comparator bias, I_T/3 |
| vs | core common source, 45 mV below vcm |
| rp | replica diode, also the DACs' gate line |
| bias_ok | high once the replica's minus side carries more than I_T/4 and the tails carry current; held low by a clamp while they carry none |
