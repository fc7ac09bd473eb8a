# rank_product model records

These records run the Verilog-A model (model/rank_product.va) where a transistor run would be too long for CI. Its parameters at each corner come from the model bench at that corner, which simulates the blocks (the extracted core, every other block as its schematic) and compares the model with the transistors on the DC grid. Every figure below is from the model.

They were made by `make model-records`, which runs `signoff sim signoff/rank_product.toml model --corner CORNER --samples 0 --out build/model_records/CORNER` at each corner and then `python3 benches/model_records.py build/model_records tt_1v80_27c ss_1v62_0c ff_1v98_85c`.

## Model parameters

| Parameter | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c |
|---|---|---|---|
| Agreement with the transistors on the grid (%FS) | 0.061 | 0.115 | 0.032 |
| Scale factor k | 1.0289 | 1.0487 | 0.9944 |
| X offset at code 32 (mV) | 0.278 | 0.371 | 0.210 |
| Y offset at code 32 (mV) | 0.359 | 0.478 | 0.275 |
| Output offset at code 32 (mV) | 0.307 | 0.469 | 0.183 |
| x^3*y term at full scale (% of the product) | 0.733 | 1.212 | 0.180 |
| x*y^3 term at full scale (% of the product) | -0.767 | -0.647 | -0.996 |
| LSB of dac_x, dac_y, dac_w (mV) | 1.096, 1.402, 1.207 | 1.056, 1.330, 1.078 | 1.137, 1.482, 1.339 |
| Y path and output poles (MHz) | 73.2, 21.1 | 195.7, 16.3 | 56.7, 28.2 |
| Product bandwidth on Y, X = +0.4 V (MHz) | 19.59 | 16.13 | 23.61 |

## Crossplots

W is swept against one input from -0.4 to +0.4 V in 10 mV steps, with the other held at five levels and every trim at code 32. The table gives each curve's slope and its largest deviation from its own best-fit line, in % of full scale.

![W against X and Y, model at tt_1v80_27c](model_crossplot.png)

| Curve | tt_1v80_27c slope, deviation | ss_1v62_0c slope, deviation | ff_1v98_85c slope, deviation |
|---|---|---|---|
| W against X, Y = -0.4 V | -1.0248, 0.292 | -1.0485, 0.491 | -0.9849, 0.069 |
| W against X, Y = -0.2 V | -0.5149, 0.145 | -0.5262, 0.245 | -0.4958, 0.034 |
| W against X, Y = +0.0 V | +0.0009, 0.000 | +0.0013, 0.001 | +0.0007, 0.000 |
| W against X, Y = +0.2 V | +0.5167, 0.146 | +0.5287, 0.246 | +0.4972, 0.035 |
| W against X, Y = +0.4 V | +1.0266, 0.292 | +1.0510, 0.492 | +0.9863, 0.069 |
| W against Y, X = -0.4 V | -1.0309, 0.305 | -1.0563, 0.262 | -0.9896, 0.383 |
| W against Y, X = -0.2 V | -0.5123, 0.152 | -0.5229, 0.131 | -0.4939, 0.191 |
| W against Y, X = +0.0 V | +0.0007, 0.000 | +0.0010, 0.000 | +0.0005, 0.000 |
| W against Y, X = +0.2 V | +0.5137, 0.153 | +0.5248, 0.132 | +0.4949, 0.192 |
| W against Y, X = +0.4 V | +1.0324, 0.306 | +1.0583, 0.263 | +0.9906, 0.383 |

## Spectrum on Y

A sine of 0.4 V amplitude at 1 MHz drives Y with X at +0.4 V; the harmonics of W are taken over 50 periods after 2, with a 1 ns time step. The model's Y path has a cubic term and none higher, so the harmonics above the third lie at the numerical floor. The second comes from the Y offset acting on the cubic term.

![Harmonics of W](model_spectrum.png)

| Harmonic (dBc) | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c |
|---|---|---|---|
| 2 | -99.8 | -98.8 | -99.7 |
| 3 | -54.4 | -56.0 | -52.1 |
| 4 | -250.1 | -244.4 | -246.6 |
| 5 | -249.1 | -241.7 | -250.5 |
| 6 | -250.1 | -251.7 | -254.1 |
| 7 | -253.9 | -260.1 | -248.6 |

Third harmonic against the amplitude on Y at tt_1v80_27c:

| Amplitude on Y (V) | HD3 (dBc) |
|---|---|
| 0.1 | -78.6 |
| 0.2 | -66.5 |
| 0.3 | -59.5 |
| 0.4 | -54.4 |

## Calibration over offset draws

Each of 1000 draws (seed 1) adds to the model's own offsets a normal draw of standard deviation 4.88 mV at X, 0.62 mV at Y and 5.94 mV at the output. These are the ranges of the offsets before calibration over the cal bench's 24 mismatch runs, divided by 3.895, the expected range of 24 normal draws. The search logic's sequence then runs on the model with an ideal comparator (X, then Y, then the output, six trials each, then the half units), and the 9 by 9 grid is taken after it. The offsets after are read from the grid: X from W at Y = +/-0.4 V, Y from W at X = +/-0.4 V, the output at X = Y = 0.

![Output offset after calibration](model_calibration.png)

| Over the draws | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c |
|---|---|---|---|
| X offset after, worst and rms (mV) | +0.544, 0.312 | +0.524, 0.304 | +0.563, 0.325 |
| Y offset after, worst and rms (mV) | -0.705, 0.410 | -0.672, 0.392 | +0.742, 0.428 |
| Output offset after, worst and rms (mV) | -0.603, 0.353 | +0.538, 0.318 | -0.669, 0.382 |
| Nonlinearity after, worst and 99th percentile (%FS) | 0.679, 0.645 | 0.739, 0.715 | 0.675, 0.641 |
| Error against Rf/Rd*X*Y/Vref, worst and 99th percentile (%FS) | 3.313, 3.260 | 5.876, 5.849 | 1.831, 1.786 |
| Draws with a code at 0 or 63 | 0 | 0 | 0 |

The output offset after calibration must stay within 1 % of full scale (4 mV). The search on the model has no comparator offset or noise, so these residuals are the trims' quantization and the model's own terms alone.
