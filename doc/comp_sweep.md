# Comparator residual offset and bandwidths

The comp bench (benches/comp.sp) measures the residual input offset of the calibration comparator
as the trip point of one decision at the search's timing. It runs six cases (swap 0 and 1, each
with a state-A input Vd_A of 0, +30 mV and -30 mV). Every trial is one transient of a decision
(sample, hold, state B, latch), and the out pin gives its bit. residual_mv is the largest |trip| of
the six cases. All figures on this page come from the schematic of the comparator
(cells/comp.spice) with the kit's mismatch models, in runs of `signoff sim`.

## Searches

The deck's parameter `sweep` selects the search. CI runs the secant search. The bisection of the
first cut stays available as the full sweep.

| | CI search (`sweep = 0`) | Full sweep (`sweep = 1`, `make comp-sweep`) |
|---|---|---|
| First trial | the previous case's trip (0 in the first case) | -4 mV, then +4 mV |
| Next trial | 5 uV beyond the zero of the latch input difference (d - vd/g3) plus the latch's shift learnt in the previous case, or 10 uV on when that zero is nearer; bisection inside a bracket | bisection |
| End | a bracket of 10 uV, its middle reported | a bracket of 10 uV, its middle reported |
| Transient | 0 to 660 ns, time step at most 2 ns | 0 to 700 ns, time step at most 0.2 ns |
| Trials for six cases | 12 to 19 | 72 |

The bracket is found from the latch's own decisions, so the latch's offset is part of the
residual. The latch input difference only places the trials. Under mismatch the latch's trip and
the zero of the preamp's output differ by up to about 10 uV at the input, so a search that stopped
at that zero would read low. resolve_ns is timed in the out = 1 trial at the upper end of the final
bracket in both searches.

## Commands and CPU time

| Command | Runs | CPU time (user + system) |
|---|---|---|
| `signoff sim signoff/rank_product.toml comp --corner tt_1v80_27c --samples 0`, bisection deck of the first cut | 1 | 227 s lightly loaded, 429 s loaded |
| the same, CI search | 1 | 34 s loaded |
| `signoff sim signoff/rank_product.toml comp` (CI: three corners, eight samples each) | 24 | 656 s |
| `signoff sim signoff/rank_product.toml comp --corner ff_1v98_85c --samples 2 --at sweep=1` | 2 | 861 s loaded |

The machine was shared with other simulations, and a loaded machine nearly doubled the CPU time of
the same run, so the two searches are compared in runs made side by side. The CI search takes 12
to 19 trials where the bisection takes 72, and a CI run costs 8 to 12 % of a bisection run. The
full sweep (`make comp-sweep`, 24 runs) costs about 5,400 CPU seconds on an idle machine.

## Residual, CI search against full sweep

Both figures are the worst case's residual_mv of the same run (corner and mismatch sample). Each is
the middle of a 10 uV bracket, so the two agree to within 10 uV.

| Corner | Sample | CI search (mV) | Full sweep (mV) | Difference (uV) |
|---|---|---|---|---|
| tt_1v80_27c | 1 | 0.0450 | 0.0430 | 2.0 |
| tt_1v80_27c | 2 | 0.0204 | 0.0273 | -6.9 |
| tt_1v80_27c | 3 | 0.0050 | 0.0039 | 1.1 |
| tt_1v80_27c | 4 | 0.0140 | 0.0117 | 2.3 |
| tt_1v80_27c | 5 | 0.0050 | 0.0117 | -6.7 |
| tt_1v80_27c | 6 | 0.0411 | 0.0352 | 6.0 |
| tt_1v80_27c | 7 | 0.0322 | 0.0273 | 4.9 |
| tt_1v80_27c | 8 | 0.0237 | 0.0195 | 4.1 |
| ss_1v62_0c | 1 | 0.0334 | 0.0352 | -1.8 |
| ss_1v62_0c | 2 | 0.0201 | 0.0195 | 0.6 |
| ss_1v62_0c | 3 | 0.0070 | not run | |
| ss_1v62_0c | 4 | 0.0180 | not run | |
| ss_1v62_0c | 5 | 0.0283 | not run | |
| ss_1v62_0c | 6 | 0.0308 | not run | |
| ss_1v62_0c | 7 | 0.0264 | not run | |
| ss_1v62_0c | 8 | 0.0191 | not run | |
| ff_1v98_85c | 1 | 0.0603 | 0.0586 | 1.7 |
| ff_1v98_85c | 2 | 0.0433 | 0.0430 | 0.3 |
| ff_1v98_85c | 3 | 0.0050 | not run | |
| ff_1v98_85c | 4 | 0.0050 | not run | |
| ff_1v98_85c | 5 | 0.0050 | not run | |
| ff_1v98_85c | 6 | 0.0612 | not run | |
| ff_1v98_85c | 7 | 0.0526 | not run | |
| ff_1v98_85c | 8 | 0.0333 | not run | |

The full sweep was run on the samples marked, and `make comp-sweep` runs the rest. Over the 24 CI
runs the other comp rows read: resolve_ns 0.60 to 1.67 ns, off_na 0.08 to 1.23 nA, cin_ff 73 to
94 fF, bw_mhz 3.18 to 5.32 MHz and hold_bw_mhz 11.0 to 18.2 MHz.

## Broken offset storage

With the gates of stage 1's storage switches (xf1pn, xf1nn) tied to vss in a copy of the cell, so
that the preamp has no feedback while sampling, the CI search at tt_1v80_27c without mismatch found
trips of up to 0.705 mV and no bracket within 12 trials in one case. residual_mv is then not
printed, and comp_residual fails.

## Bandwidths used by the decision-noise estimate

benches/calnoise.sp weights the noise spectrum of W by single poles at 20 MHz (what stages 2 and 3
hold when they open) and 5.5 MHz (the latch input at the decision). The rows comp_hold_bw and
comp_bw hold the comparator's -3 dB points under those values at every corner and sample. The
first cut used 10 and 4 MHz, below the comparator's measured 11 to 18 MHz and 3.2 to 5.3 MHz.
With the bounds, the calnoise bench gives these figures (extracted core, no mismatch):

| Corner | x_decision_noise_mv | y_decision_noise_mv | w_decision_noise_mv |
|---|---|---|---|
| tt_1v80_27c | 0.528 | 0.459 | 0.452 |
| ss_1v62_0c | 0.517 | 0.443 | 0.433 |
| ff_1v98_85c | 0.547 | 0.484 | 0.480 |

The limit of 0.25 mV is not met. The held sample dominates, because stages 2 and 3 must store it
in the 50 ns between the fall of sample and state B, so the first stage cannot be slowed much. Three
attempts were made, with the noise computed from the calnoise spectra of W (schematic core) and
each corner's own measured bandwidths.

| Attempt | Change | x, y, w at tt (mV) | at ss (mV) | at ff (mV) | Shortfall |
|---|---|---|---|---|---|
| none | comparator as it is (hold 14.0, 11.3, 18.2 MHz; compare 4.1, 3.25, 5.3 MHz) | 0.479, 0.409, 0.402 | 0.445, 0.372, 0.364 | 0.531, 0.465, 0.462 | |
| 1 | stage-3 load caps 0.2 to 0.8 pF: compare pole 1.12, 0.90, 1.43 MHz | 0.427, 0.366, 0.360 | 0.397, 0.334, 0.326 | 0.475, 0.418, 0.415 | the held sample is left untouched; resolve_ns reached 49 ns at tt (limit 30) |
| 2 | majority of three decisions on bit 0 of each trim (rtl/sar.sv, 36 more cycles) | about 0.45 for x | about 0.44 for x | about 0.46 for x | a wrong decision on bits 5 to 1 still moves the code; the case of tb/sar_tb.sv with a 5 us wait for bias_ok then takes 203 cycles (limit 200) |
| 3 | attempt 1, plus 0.1 pF on each stage-1 output and the stage-2 release delayed from 29 to 45 ns: hold 8.1, 6.3, 10.4 MHz | 0.371, 0.310, 0.306 | 0.343, 0.282, 0.276 | 0.409, 0.350, 0.348 | stage 1 settles less before stage 2 stores it, so residual_mv rose to 0.061 mV without mismatch; a majority on bit 0 on top gives about 0.32 mV for x |

The figure for attempt 2 is the single-decision noise that gives the same share of final residuals
beyond 0.75 LSB as the majority, found by a Monte Carlo model of the six-bit search with offsets
spread evenly over the trim's range (0.527 mV single-decision noise at tt gives 0.45 mV). None of
the attempts is in the design.
