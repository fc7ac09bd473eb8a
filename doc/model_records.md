# rank_product model records

These records run the Verilog-A model (model/rank_product.va) where a transistor run would be too long for CI. Its parameters at each corner come from the model bench at that corner, which simulates the blocks (the extracted core, every other block as its schematic) and compares the model with the transistors on the DC grid. Every figure below is from the model.

They were made by `make model-records`, which runs `signoff sim signoff/rank_product.toml model --corner CORNER --samples 0 --out build/model_records/CORNER` at each corner and then `python3 benches/model_records.py build/model_records tt_1v80_27c ss_1v62_0c ff_1v98_85c`.

## Model parameters

| Parameter | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c |
|---|---|---|---|
| Agreement with the transistors on the grid (%FS) | 0.058 | 0.111 | 0.029 |
| Scale factor k | 1.0288 | 1.0482 | 0.9952 |
| X offset at code 32 (mV) | 0.275 | 0.370 | 0.204 |
| Y offset at code 32 (mV) | 0.355 | 0.477 | 0.268 |
| Output offset at code 32 (mV) | 0.304 | 0.468 | 0.178 |
| x^3*y term at full scale (% of the product) | 0.710 | 1.202 | 0.154 |
| x*y^3 term at full scale (% of the product) | -0.774 | -0.648 | -1.016 |
| LSB of dac_x, dac_y, dac_w (mV) | 1.085, 1.389, 1.195 | 1.052, 1.326, 1.074 | 1.111, 1.449, 1.310 |
| Y path and output poles (MHz) | 75.8, 21.1 | 320.8, 16.3 | 57.6, 28.2 |
| Product bandwidth on Y, X = +0.4 V (MHz) | 19.69 | 16.21 | 23.74 |

## Crossplots

W is swept against one input from -0.4 to +0.4 V in 10 mV steps, with the other held at five levels and every trim at code 32. The table gives each curve's slope and its largest deviation from its own best-fit line, in % of full scale.

![W against X and Y, model at tt_1v80_27c](model_crossplot.png)

| Curve | tt_1v80_27c slope, deviation | ss_1v62_0c slope, deviation | ff_1v98_85c slope, deviation |
|---|---|---|---|
| W against X, Y = -0.4 V | -1.0244, 0.283 | -1.0479, 0.487 | -0.9854, 0.059 |
| W against X, Y = -0.2 V | -0.5147, 0.141 | -0.5259, 0.243 | -0.4962, 0.030 |
| W against X, Y = +0.0 V | +0.0009, 0.000 | +0.0013, 0.001 | +0.0007, 0.000 |
| W against X, Y = +0.2 V | +0.5165, 0.141 | +0.5284, 0.244 | +0.4975, 0.030 |
| W against X, Y = +0.4 V | +1.0262, 0.283 | +1.0504, 0.488 | +0.9867, 0.059 |
| W against Y, X = -0.4 V | -1.0305, 0.308 | -1.0556, 0.263 | -0.9901, 0.390 |
| W against Y, X = -0.2 V | -0.5121, 0.154 | -0.5226, 0.131 | -0.4942, 0.195 |
| W against Y, X = +0.0 V | +0.0007, 0.000 | +0.0010, 0.000 | +0.0005, 0.000 |
| W against Y, X = +0.2 V | +0.5136, 0.154 | +0.5246, 0.132 | +0.4952, 0.196 |
| W against Y, X = +0.4 V | +1.0319, 0.308 | +1.0576, 0.263 | +0.9911, 0.391 |

## Spectrum on Y

A sine of 0.4 V amplitude at 1 MHz drives Y with X at +0.4 V; the harmonics of W are taken over 50 periods after 2, with a 1 ns time step. The model's Y path has a cubic term and none higher, so the harmonics above the third lie at the numerical floor. The second comes from the Y offset acting on the cubic term.

![Harmonics of W](model_spectrum.png)

| Harmonic (dBc) | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c |
|---|---|---|---|
| 2 | -99.8 | -98.8 | -99.8 |
| 3 | -54.4 | -56.0 | -51.9 |
| 4 | -247.3 | -248.6 | -249.1 |
| 5 | -245.4 | -242.4 | -246.8 |
| 6 | -253.3 | -253.8 | -253.4 |
| 7 | -253.6 | -268.0 | -257.0 |

Third harmonic against the amplitude on Y at tt_1v80_27c:

| Amplitude on Y (V) | HD3 (dBc) |
|---|---|
| 0.1 | -78.5 |
| 0.2 | -66.4 |
| 0.3 | -59.4 |
| 0.4 | -54.4 |

## Calibration over offset draws

Each of 1000 draws (seed 1) adds to the model's own offsets a normal draw of standard deviation 4.88 mV at X, 0.62 mV at Y and 5.94 mV at the output. These are the ranges of the offsets before calibration over the cal bench's 24 mismatch runs, divided by 3.895, the expected range of 24 normal draws. The search logic's sequence then runs on the model with an ideal comparator (X, then Y, then the output, six trials each, then the half units), and the 9 by 9 grid is taken after it. The offsets after are read from the grid: X from W at Y = +/-0.4 V, Y from W at X = +/-0.4 V, the output at X = Y = 0.

![Output offset after calibration](model_calibration.png)

| Over the draws | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c |
|---|---|---|---|
| X offset after, worst and rms (mV) | +0.538, 0.309 | +0.522, 0.302 | +0.549, 0.317 |
| Y offset after, worst and rms (mV) | -0.699, 0.406 | +0.671, 0.390 | -0.724, 0.418 |
| Output offset after, worst and rms (mV) | +0.597, 0.350 | +0.537, 0.317 | +0.654, 0.377 |
| Nonlinearity after, worst and 99th percentile (%FS) | 0.667, 0.637 | 0.734, 0.708 | 0.671, 0.643 |
| Error against Rf/Rd*X*Y/Vref, worst and 99th percentile (%FS) | 3.241, 3.208 | 5.808, 5.773 | 1.780, 1.751 |
| Draws with a code at 0 or 63 | 0 | 0 | 0 |

The output offset after calibration must stay within 1 % of full scale (4 mV). The search on the model has no comparator offset or noise, so these residuals are the trims' quantization and the model's own terms alone.
