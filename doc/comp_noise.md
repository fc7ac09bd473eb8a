# Calibration comparator: response to a step at its input

The calnoise bench estimates the noise of a calibration decision by passing W's noise spectrum
(.noise of the analog top) through two single poles, 20 MHz for the sample that stages 2 and 3
hold and 5.5 MHz at the decision, which the comp bench's rows comp_hold_bw and comp_bw bound.
This record checks that model against the comparator itself, and sizes the seeded noise source of
the cal and grid benches.

## Method

benches/comp_step.sp runs one decision of the comparator's schematic at the search's timing:
state A of a cycles with sample falling 50 ns before state B at 400 ns, and the latch rising
b·100 − 50 ns into state B, with (a, b) = (2, 2) for most decisions and (3, 4) for the Y trim's
tracking decisions. A 1 mV differential step is put on the input at a time tau, and the
latch input difference just before the latch is compared with the one that state B's own 1 mV
step gives. Their ratio s(tau) runs from 0 (a step before the sample is stored) through 1 (a step
in state B) back to 0 (a step at the latch), in 2 ns steps of tau. The decision is linear up to the
latch, so its response to noise n(t) is the integral of n against -ds/dtau:

- white noise of one-sided density N0 gives the decision a variance of N0 times the noise
  bandwidth 0.5·∫(ds/dtau)² dtau, to be set against calnoise's (pi/2)·(20 + 5.5) MHz = 40.06 MHz;
- a Gaussian source of unit sigma whose value is held for 25 ns (the benches' trrandom source)
  gives an rms of the square root of the sum of the squared steps of s across the holds, at the
  least and the largest over 25 phases of the holds.

benches/measure.py (post comp_step) computes both. The runs use the comparator's schematic with
no mismatch, the comp bench's bias stand-in and the kit's buffers on the controls.

## Results

From `make comp-noise` (signoff/records/comp_noise.toml, `signoff sim ... comp_step --at y=0,1`,
2,819 CPU-s), schematic, on the version whose search this record describes.

| Corner | States A, B (cycles) | Gain to the latch | Noise bandwidth (MHz) | Held 25 ns source, rms per sigma (least, largest) |
|---|---|---|---|---|
| tt_1v80_27c | 2, 2 | 767 | 25.0 | 0.876, 1.008 |
| tt_1v80_27c | 3, 4 | 801 | 23.7 | 0.850, 0.983 |
| ss_1v62_0c | 2, 2 | 834 | 18.9 | 0.797, 0.923 |
| ss_1v62_0c | 3, 4 | 920 | 17.5 | 0.760, 0.886 |
| ff_1v98_85c | 2, 2 | 515 | 32.5 | 0.891, 1.129 |
| ff_1v98_85c | 3, 4 | 521 | 32.6 | 0.889, 1.121 |

The decision's noise bandwidth is 17.5 to 32.6 MHz against calnoise's 40.06 MHz, so calnoise's
estimate is 1.11 to 1.51 times the rms that its W spectrum gives through the comparator itself:
the two-pole model errs high and was left as it is. A decision at review, in a copy of the cal
bench at ss with noise, needed about 1.8 mV to flip where the filtered noise was 1.22 mV. That
decision was a Y-trim decision latched 200 ns after the X reversal, where the settle bench finds
W still 0.35 to 0.73 mV from its settled value at ss, about the difference. The search now reads
the Y trim's tracking decisions 250 ns into state A and latches them 350 ns into state B.

With sigma = 1.5 mV, the benches' source gives a decision at least 0.76 sigma = 1.15 mV at W,
0.57 mV referred to the trimmed input. Against calnoise's estimate at the same corner (X 0.52 to
0.55 mV, Y 0.44 to 0.49 mV, W 0.43 to 0.48 mV in CI's runs) that is 1.15 to 1.45 times as much.
The comparator's bandwidths move by a few percent over the mismatch samples (rows comp_bw and
comp_hold_bw), inside that margin.
