# rank_product

rank_product is a four-quadrant translinear multiplier macro on SKY130 for the
weight-times-activation path of an analog inference accelerator. It takes two
differential inputs X and Y of +/-0.4 V around a 0.9 V common mode and gives
W = (Rf/Rd)·X·Y/Vref, +/-0.4 V differential, with Rf = Rd and the bench's
Vref = V(refp) - V(refn) = 0.4 V. A weak-inversion MOS translinear core (log
pair and Gilbert quad) does the multiplying; the macro then runs the classic
setting-up procedure of a four-quadrant multiplier on chip, nulling the X offset,
then the Y offset, then the output offset, each by comparing the output in one
input state and in its mirror through an offset-storing comparator, and holds
each result in a 6-bit trim DAC. Supply 1.62 to 1.98 V, 0 to 85 C, one 10 MHz
clock from the bench. The datasheet, doc/datasheet.md, gives the pins, the
calibration sequence, the results at each corner, the model's parameters and the
main curves.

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

Cells (one block a file, hand-written SPICE, kit devices only): cells/vi.spice
(vi for Y and the replica, vi_x for X), logpair.spice, quad.spice, core.spice
(the matched core: the three above), bias.spice, tia.spice, dac.spice, comp.spice,
mux.spice, and the analog top rank_product.spice. The search logic is
rtl/sar.sv (SystemVerilog); in the benches it runs inside ngspice through
XSPICE d_cosim and Icarus (rtl/sar_harness.spice), and every logic output reaches
an analog gate only through kit standard cells (sky130_fd_sc_hd).

## Results

The figures below come from the CI run of commit 8291289 on a clean clone
(`.ci/run` with an empty HOME: `make sim`, then `signoff run` on each
configuration; corners tt_1v80_27c, ss_1v62_0c, ff_1v98_85c and the crossing
ss_1v62_0c_rclow; 8 fixed-seed mismatch samples where a row asks for them),
copied from its spec/table.md. Its verdicts are SIGNOFF PASS for
signoff/core.toml and SIGNOFF OPEN for signoff/rank_product.toml: what is missed
stands in signoff/pending with its attempts. The datasheet gives the same figures
corner by corner.

The cal and grid benches carry seeded decision noise between the amplifier's
outputs and the comparator's inputs, 1.15 to 1.45 times calnoise's estimate at
each corner (doc/comp_noise.md), so every locked row of theirs (function_tt,
function, nonlinearity, supply, feedthrough, offset, cal_cycles) is shown with
the noise in. The grid bench also releases reset during the supply ramp with the
clock running. The cal bench holds the codes it found and finds the offsets at
0, 27 and 85 C in the same mismatch sample.

The whole-circuit benches (cal, grid, ac, loop, loops, settle, drift, startup,
calnoise, op) and the model bench's block runs simulate the C-only extraction of
the drawn core, its fingers merged (layout/merge_extracted.py), with every other
block as its schematic; signoff prints these as "on the schematic", since the
rest of the macro is not drawn. The block benches comp, mux, dac and vi simulate
schematics only (vi probes the core's schematic devices). The model rows compare
the Verilog-A model with the transistors; the logic rows come from the RTL in
Icarus and the flow rows from the routed logic.

The drawn core (signoff/core.toml):

| Row | Limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c | Source |
|---|---|---|---|---|---|
| Core with its bias: largest deviation from the fitted product over a 5 by 5 grid (core_nonlinearity) | at most 0.45 %FS | 0.325 | 0.442 | 0.345 | extracted core |
| DRC (Magic full rules, KLayout deck), LVS against cells/core.spice | zero errors, a match | pass (area 30,064 um2) | | | drawn core |

The macro (signoff/rank_product.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated product on the 9 by 9 grid, largest error against Rf/R*X*Y/Vref, typical corner | at most 10 | 3.436 | %FS | tt_1v80_27c | 3.436 | 3.436 | met on the schematic |
| Calibrated product on the 9 by 9 grid, largest error against Rf/R*X*Y/Vref, every corner | at most 10 | 6.2415 | %FS | ss_1v62_0c_rclow | 1.7161 | 6.2415 | met on the schematic |
| X-to-output feedthrough, Y = 0, X full scale at 1 MHz, codes from the search; dB of full-scale output | at most -40 | -53.36 | dB | ss_1v62_0c sample 7 | -78.663 | -53.36 | met on the schematic |
| Output offset at X = Y = 0 after calibration, magnitude | at most 1 | 0.3982 | %FS | ff_1v98_85c sample 2 | 0.019782 | 0.3982 | met on the schematic |
| Calibration, reset release to done, in cycles of the 10 MHz clock | at most 200 | 194 | cycles | ss_1v62_0c sample 7 | 166 | 194 | met on the schematic |
| Largest deviation from the best-fit product k*X*Y over the 9 by 9 grid, after calibration | at most 1 | 0.8672 | %FS | ss_1v62_0c_rclow | 0.6814 | 0.8672 | met on the schematic |
| Product -3 dB bandwidth on Y, X at full scale | at least 10 | 15.82 | MHz | ss_1v62_0c | 15.82 | 28.25 | met on the schematic |
| Largest scale-factor change from its 27 C value over 0 to 85 C, no mismatch, magnitude | at most 3 | 2.8178 | % | ff_1v98_85c | 2.3355 | 2.8178 | met on the schematic |
| Supply current, calibrated and idle at X = Y = 0, clock running | at most 500 | 354.9 | uA | tt_1v80_27c | 354.9 | 354.9 | met on the schematic |
| Phase margin of the output amplifier's differential feedback loop, loaded by its next stage | at least 60 | 76.592 | deg | ff_1v98_85c | 76.592 | 95.138 | met on the schematic |
| Phase margin of the output amplifier's common-mode feedback loop | at least 45 | 75.885 | deg | ff_1v98_85c | 75.885 | 84.081 | met on the schematic |
| Self-biased core bias: end of a 10 us supply ramp to within 1% of its final value | at most 10 | 6.5975 | us | ss_1v62_0c | 4.3525 | 6.5975 | met on the schematic |
| Self-biased core bias current after the supply ramp (nA where it stays off) | at least 1 | 13.375 | uA | ss_1v62_0c | 13.375 | 17.786 | met on the schematic |
| Model against transistors on the 9 by 9 DC product grid, largest difference; parameters from this corner's block runs | at most 1 | 0.1318 | %FS | ss_1v62_0c_rclow | 0.0316 | 0.1318 | met on the schematic |
| Third harmonic on Y, X at full scale, from the model | at most -46 | -52.07 | dBc | ff_1v98_85c | -56.08 | -52.07 | met on the schematic (stretch) |
| Self-checking bench of the search logic around the model | at most 0 | 0 | failures | tt_1v80_27c | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | tt_1v80_27c | 0 | 0 | met |
| Detailed-route violations of the search logic in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt_1v80_27c | 0 | 0 | met |
| Worst setup slack of the routed logic over the slow and fast corners, 5% derate | at least 0 | 1.2775 | ns | tt_1v80_27c | 1.2775 | 1.2775 | met |
| Worst hold slack of the routed logic over the slow and fast corners, 5% derate | at least 0 | 0.2945 | ns | tt_1v80_27c | 0.2945 | 0.2945 | met |
| X offset before calibration, referred to X | no limit | 1.8881 | mV | tt_1v80_27c sample 1 | -1.3888 | 6.9542 | measured on the schematic (stretch) |
| Y offset before calibration, referred to Y | no limit | -0.26556 | mV | tt_1v80_27c sample 1 | -1.368 | 2.8569 | measured on the schematic (stretch) |
| Output offset before calibration | no limit | 19.167 | mV | tt_1v80_27c sample 1 | -0.47988 | 21.725 | measured on the schematic (stretch) |
| X offset after calibration, referred to X | no limit | 0.126 | mV | tt_1v80_27c sample 1 | -0.49972 | 1.0219 | measured on the schematic (stretch) |
| Y offset after calibration, referred to Y | no limit | -0.24893 | mV | tt_1v80_27c sample 1 | -0.4865 | 0.83155 | measured on the schematic (stretch) |
| R1: comparator residual input offset after offset storage, worst of swap 0/1 and Vd_A 0, +/-30 mV | at most 0.25 | 0.14404 | mV | ss_1v62_0c sample 2 | 0.0096593 | 0.14404 | met on the schematic |
| Comparator: latch rise to out valid at the out = 1 end of the trip's 10 uV bracket | at most 30 | 1.5982 | ns | ss_1v62_0c sample 5 | 0.59413 | 1.5982 | met on the schematic |
| Comparator supply current with en = 0 (it is off after calibration) | at most 100 | 1.2643 | nA | ff_1v98_85c sample 8 | 0.084085 | 1.2643 | met on the schematic |
| Comparator input load while sampling (the amplifier's phase margin assumes 100 fF) | at most 100 | 85.201 | fF | ss_1v62_0c sample 4 | 37.42 | 85.201 | met on the schematic |
| Comparator's -3 dB bandwidth to the latch input at the decision: calnoise's compare pole (5.5 MHz) bounds it | at most 5.5 | 5.4495 | MHz | ff_1v98_85c sample 4 | 3.0277 | 5.4495 | met on the schematic |
| Comparator's -3 dB bandwidth to what stages 2 and 3 hold when they open: calnoise's hold pole (20 MHz) bounds it | at most 20 | 18.972 | MHz | ff_1v98_85c sample 4 | 10.453 | 18.972 | met on the schematic |
| Comparator's own input-referred rms noise at a decision, an estimate from .noise | no limit | 135.48 | uV | tt_1v80_27c sample 1 | 133.04 | 170.55 | measured on the schematic (stretch) |
| R6: input mux on-resistance, worst path over 0.7-1.1 V | at most 5 | 1.8675 | kOhm | ss_1v62_0c | 0.38028 | 1.8675 | met on the schematic |
| R2: smallest step of the trim DAC between adjacent codes (monotonic with margin) | at least 0.5 | 0.69546 | LSB | ff_1v98_85c sample 2 | 0.69546 | 0.96897 | met on the schematic |
| The half-size unit's shift, which centres the search's residual on zero | at least 0.4, at most 0.6 | 0.47476 | LSB | ss_1v62_0c | 0.47476 | 0.50418 | met on the schematic |
| R5, R22: least \|Vds\| - \|Vdsat\| over the converters and their feedback devices, fold, quad, tails, I_B sources, loop mirror and cascodes, DC cancel and the trim DAC units, at full-scale inputs and every trim bit at 0 and at 1 | at least 50 | 64.181 | mV | ss_1v62_0c_rclow | 64.181 | 114.6 | met on the schematic |
| X converter's largest deviation from a straight line over +/-0.4 V | at most 0.1 | 0.064599 | %FS | ff_1v98_85c | 0.0068092 | 0.064599 | met on the schematic |
| Y converter's largest deviation from a straight line over +/-0.4 V (the budget's V-to-I share) | at most 0.2 | 0.38764 | %FS | ff_1v98_85c | 0.31072 | 0.38764 | missed on the schematic |
| R4: W has the product's sign at (+,+) and (+,-) | at least 1 | 1 | flag | tt_1v80_27c | 1 | 1 | met on the schematic |
| R9: the bias current an .op finds at full supply (zero current is no DC solution) | at least 1 | 13.375 | uA | ss_1v62_0c | 13.375 | 17.786 | met on the schematic |
| R11: calibrated 9 by 9 grid, largest deviation from the best-fit k*X*Y, in each mismatch sample | at most 1 | 1.5275 | %FS | ss_1v62_0c sample 7 | 0.462 | 1.5275 | missed on the schematic |
| R11, R15: calibrated 9 by 9 grid, largest error against Rf/Rd*X*Y/Vref, in each mismatch sample | at most 10 | 14.097 | %FS | ss_1v62_0c sample 7 | 0.8729 | 14.097 | missed on the schematic |
| R16: \|X offset after calibration\|, referred to X, with seeded decision noise | at most 1 | 1.0219 | mV | ff_1v98_85c sample 1 | 0.067906 | 1.0219 | missed on the schematic |
| R16: \|Y offset after calibration\|, referred to Y, with seeded decision noise | at most 1 | 0.83155 | mV | ss_1v62_0c sample 7 | 0.0045836 | 0.83155 | met on the schematic |
| R20: calibrated grid, largest \|W(X, 0) - W(0, 0)\| over X; dB of full-scale output | at most -40 | -42.077 | dB | ss_1v62_0c sample 3 | -66.458 | -42.077 | met on the schematic |
| R20: X burst at Y = 0, peak of W - W(0, 0) over the 1 MHz tone's first 15 harmonics; dB of full-scale output | at most -40 | -42.092 | dB | ss_1v62_0c sample 3 | -65.301 | -42.092 | met on the schematic |
| Rms noise of the X code referred to X, the mean of eight tracking decisions, estimate from .noise (the comparator residual's share) | at most 0.25 | 0.24375 | mV | ff_1v98_85c | 0.22295 | 0.24375 | met on the schematic |
| Rms noise of the Y code referred to Y, the mean of eight tracking decisions, estimate from .noise | at most 0.25 | 0.21506 | mV | ff_1v98_85c | 0.1911 | 0.21506 | met on the schematic |
| Rms noise of the output code referred to W, set by single decisions, estimate from .noise | at most 0.25 | 0.4812 | mV | ff_1v98_85c | 0.42411 | 0.4812 | missed on the schematic |
| Largest difference at the amplifier's outputs and inputs and the quad sources between the .op solutions found from a working and a stuck-low start | at most 1 | 0.04356 | mV | ff_1v98_85c | 0.00025499 | 0.04356 | met on the schematic |
| dac_x's range referred to X, half of codes 0 to 63, from the model bench's block runs | at least 32 | 32.508 | mV | ss_1v62_0c_rclow | 32.508 | 35.822 | met on the schematic |
| dac_y's range referred to Y, half of codes 0 to 63, from the model bench's block runs | at least 32 | 40.882 | mV | ss_1v62_0c_rclow | 40.882 | 46.677 | met on the schematic |
| dac_w's range referred to W, half of codes 0 to 63, from the model bench's block runs | at least 32 | 33.104 | mV | ss_1v62_0c_rclow | 33.104 | 42.182 | met on the schematic |
| R17: time that bias_ok reads high at the logic (l_bias_ok above vdd/2) while the Y tail is below half its final value, worst of a 10 us and a 200 us supply ramp, from the supply at which a kit buffer holds a low | at most 0 | 0 | ns | tt_1v80_27c | 0 | 0 | met on the schematic |
| W at the latch instant (latch_ns into state B) and the sampling instant (sample_ns into state A) against its settled value, worst over the three trims' state changes | at most 0.1 | 0.058 | mV | ss_1v62_0c_rclow | 0.0311 | 0.058 | met on the schematic |
| Phase margin of the X converter's followers, cut at the sense drain in place, worst side at X = -0.4, 0, +0.4 V | at least 45 | 45.18 | deg | ss_1v62_0c | 45.18 | 52.92 | met on the schematic |
| Phase margin of the core's common-source regulator (OTA and PMOS follower at vs), cut at the follower's gate in place | at least 45 | 74.35 | deg | ff_1v98_85c | 74.35 | 79.87 | met on the schematic |
| Replica bias loop, cut at the replica's plus drain in place: a positive-feedback loop of gain about 2/3 that never reaches unity; least distance of \|T\| below 0 dB over frequency | at least 2 | 3.023 | dB | ff_1v98_85c | 3.023 | 3.1 | met on the schematic |
| Largest \|W(0, 0)\| at 0, 27 and 85 C with the codes found at the corner's temperature, in each mismatch sample | at most 1 | 0.95833 | %FS | ff_1v98_85c sample 1 | 0.084357 | 0.95833 | met on the schematic |
| Held-code .op against the calibration transient at the calibration temperature, largest difference of W(0, 0), X and Y offsets: the same mismatch sample | at most 15 | 7.3665 | uV | ss_1v62_0c sample 1 | 0.403 | 7.3665 | met on the schematic |
| X offset at 0, 27 and 85 C with the codes found at the corner's temperature, largest magnitude, referred to X | no limit | 0.17991 | mV | tt_1v80_27c sample 1 | -1.0466 | 1.5242 | measured on the schematic (stretch) |
| Y offset at 0, 27 and 85 C with the codes found at the corner's temperature, largest magnitude, referred to Y | no limit | -0.27299 | mV | tt_1v80_27c sample 1 | -0.74276 | 0.98588 | measured on the schematic (stretch) |
| Largest move of W(0, 0) over 0, 27 and 85 C from its value at the calibration temperature | no limit | -1.6389 | mV | tt_1v80_27c sample 1 | -2.7014 | 2.3532 | measured on the schematic (stretch) |
| Largest move of the X offset over 0, 27 and 85 C from its value at the calibration temperature | no limit | 0.05517 | mV | tt_1v80_27c sample 1 | -1.1169 | 0.95454 | measured on the schematic (stretch) |
| Largest move of the Y offset over 0, 27 and 85 C from its value at the calibration temperature | no limit | 0.042858 | mV | tt_1v80_27c sample 1 | -0.51802 | 0.45134 | measured on the schematic (stretch) |

CI's cost in that run, measured with /usr/bin/time -v around `.ci/run`, alone
on an 8-core machine: 6,208 CPU-s (103.5 CPU-minutes, almost all ngspice) and
17 min 6 s of wall time (make sim 151 s, make test 867 s). A cal sample takes
2.5 CPU-minutes: 136 s for the transient, 14 s for the held-code .op at three
temperatures.
On two cores (`taskset -c 0,1`, clean clone of 91ff571, whose figures equal
these exactly) the same run took 6,970 CPU-s (116 CPU-minutes) and 1 h 1 min 27 s.

## Commands

    make sim        the main job: the grid bench at the typical corner (calibration with
                    decision noise, idle current, the 9 x 9 product grid), printing its
                    figures; builds the logic and the core's extraction first
    make layout     the drawn core from layout/core.tcl into build/layout/ (Magic)
    make extract    the core's C-only extraction, fingers merged, for the benches
    make layout-png doc/core_layout.png from the built layout
    make model      the Verilog-A model, compiled by OpenVAF into build/model/
    make flow       the search logic through the kit's stock OpenROAD flow
                    (sky130hd), printing route violations and slow and fast slacks
    make test       pytest (measurement code, search logic, extraction merge,
                    model and flow scripts), then `signoff run` on every
                    configuration in signoff/
    make model-records  the model's long records (crossplots, spectrum,
                    calibration over 1000 offset draws; outside CI, results in
                    doc/model_records.md)
    make datasheet-plots  the datasheet's curves from transistor runs (outside
                    CI; matplotlib in a venv of its own)
    make crossings  each block's shortest bench at the five crossings (outside
                    CI; results in doc/crossings.md)
    make comp-sweep the comparator's full residual sweep (outside CI; results in
                    doc/comp_sweep.md)
    make comp-noise the comparator's response to a step at its input at both decision
                    timings (outside CI; results in doc/comp_noise.md)
    .ci/run         what CI runs: installs what the tests use, then `make sim` and
                    `make test`

The project needs the `signoff` tool (the project's sign-off command; `signoff
help` describes it), ngspice 45 with XSPICE, Icarus Verilog, Magic, Netgen,
KLayout, OpenVAF, Yosys, OpenROAD with OpenSTA and the OpenROAD flow scripts
under $FLOW_HOME, and the sky130A kit under $PDK_ROOT. The last line `signoff run` prints
is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI prints;
every row, cell and fault of the specification not met or not built yet stands
there with its reason.

## Files

- cells/ the circuits; layout/core.tcl the drawn core (Magic, the kit's device
  generators), layout/merge_extracted.py the finger merge of its extraction,
  layout/core_png.py its picture; rtl/ the search logic and its ngspice harness;
  tb/ its self-checking Icarus bench (tb/sar_tb.sv) around the model's equations
  (tb/analog_model.sv); model/rank_product.va the Verilog-A model; flow/ the
  logic's OpenROAD flow script, settings and constraints; benches/ the ngspice
  decks, benches/measure.py (the post script for figures that need more than a
  meas), the command benches cal.py (the calibration transient, then the codes
  found held at 0, 27 and 85 C), loops.py (three loops cut in place), model.py and
  logic.py, benches/model_records.py and the generated grid stimuli.
- signoff/rank_product.toml the whole macro's configuration (it includes the
  locked limits, signoff/rank_product.limits.toml); signoff/core.toml the drawn
  core's (DRC, LVS, extraction and the row core_nonlinearity; it includes
  signoff/core.limits.toml); signoff/pending the open items;
  signoff/crossings/crossings.toml the crossing corners and
  signoff/records/comp_noise.toml the comparator's step response, both run
  outside CI.
- tests/ pytest tests, tests/cases/ inputs written here, tests/faults/ the
  planted faults (patches applied to a copy by signoff).
- doc/datasheet.md the datasheet; doc/datasheet_plots.py makes its curves.
- doc/design_review.rst the review record (cases, fixes, tests);
  doc/failures.md the design failures met and their fixes; doc/crossings.md,
  doc/comp_sweep.md, doc/comp_noise.md and doc/model_records.md the recorded long
  runs;
  doc/core_layout.png the drawn core.
