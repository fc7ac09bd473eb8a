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

The figures below come from the CI run of commit 1886269 on a clean clone
(`.ci/run`, `signoff run` on each configuration; corners tt_1v80_27c,
ss_1v62_0c, ff_1v98_85c and the crossing ss_1v62_0c_rclow; 8 fixed-seed
mismatch samples where a row asks for them), transcribed from its
spec/table.md. Its verdicts are SIGNOFF PASS for signoff/core.toml and SIGNOFF
OPEN for signoff/rank_product.toml: what is missed stands in signoff/pending,
each row with three recorded attempts. The datasheet gives the same figures
corner by corner.

The whole-circuit benches (cal, grid, ac, loop, drift, startup, calnoise, op)
and the model bench's block runs simulate the C-only extraction of the drawn
core, its fingers merged (layout/merge_extracted.py), with every other block as
its schematic; signoff prints these as "on the schematic", since the rest of the
macro is not drawn. The block benches comp, mux, dac and vi simulate schematics
only (vi probes the core's schematic devices). Feedthrough, nonlinearity and
bandwidth are therefore shown with the extracted core. The model rows compare
the Verilog-A model with the transistors; the logic rows come from the RTL in
Icarus and the flow rows from the routed logic.

The drawn core (signoff/core.toml):

| Row | Limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c | Source |
|---|---|---|---|---|---|
| Core with its bias: largest deviation from the fitted product over a 5 by 5 grid (core_nonlinearity) | at most 0.45 %FS | 0.320 | 0.439 | 0.349 | extracted core |
| DRC (Magic full rules, KLayout deck), LVS against cells/core.spice | zero errors, a match | pass (area 30,064 um2) | | | drawn core |

The macro (signoff/rank_product.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated product on the 9 by 9 grid, largest error against Rf/R*X*Y/Vref, typical corner | at most 10 | 3.2145 | %FS | tt_1v80_27c | 3.2145 | 3.2145 | met on the schematic |
| Calibrated product on the 9 by 9 grid, largest error against Rf/R*X*Y/Vref, every corner | at most 10 | 6.0981 | %FS | ss_1v62_0c_rclow | 1.482 | 6.0981 | met on the schematic |
| X-to-output feedthrough, Y = 0, X full scale at 1 MHz, codes from the search; dB of full-scale output | at most -40 | -52.47 | dB | ss_1v62_0c sample 4 | -78.169 | -52.47 | met on the schematic |
| Output offset at X = Y = 0 after calibration, magnitude | at most 1 | 0.16522 | %FS | ff_1v98_85c sample 6 | 0.0013183 | 0.16522 | met on the schematic |
| Calibration, reset release to done, in cycles of the 10 MHz clock | at most 200 | 152 | cycles | ss_1v62_0c sample 2 | 123 | 152 | met on the schematic |
| Largest deviation from the best-fit product k*X*Y over the 9 by 9 grid, after calibration | at most 1 | 0.8282 | %FS | ss_1v62_0c_rclow | 0.4224 | 0.8282 | met on the schematic |
| Product -3 dB bandwidth on Y, X at full scale | at least 10 | 15.868 | MHz | ss_1v62_0c | 15.868 | 28.387 | met on the schematic |
| Largest scale-factor change from its 27 C value over 0 to 85 C, no mismatch, magnitude | at most 3 | 2.8348 | % | ff_1v98_85c | 2.3459 | 2.8348 | met on the schematic |
| Supply current, calibrated and idle at X = Y = 0, clock running | at most 500 | 350.97 | uA | tt_1v80_27c | 350.97 | 350.97 | met on the schematic |
| Phase margin of the output amplifier's differential feedback loop, loaded by its next stage | at least 60 | 75.603 | deg | ff_1v98_85c | 75.603 | 95.007 | met on the schematic |
| Phase margin of the output amplifier's common-mode feedback loop | at least 45 | 75.288 | deg | ff_1v98_85c | 75.288 | 83.983 | met on the schematic |
| Self-biased core bias: end of a 10 us supply ramp to within 1% of its final value | at most 10 | 6.7125 | us | ss_1v62_0c | 4.8975 | 6.7125 | met on the schematic |
| Self-biased core bias current after the supply ramp (nA where it stays off) | at least 1 | 13.37 | uA | ss_1v62_0c | 13.37 | 17.773 | met on the schematic |
| Model against transistors on the 9 by 9 DC product grid, largest difference; parameters from this corner's block runs | at most 1 | 0.1253 | %FS | ss_1v62_0c_rclow | 0.0293 | 0.1253 | met on the schematic |
| Third harmonic on Y, X at full scale, from the model | at most -46 | -51.9 | dBc | ff_1v98_85c | -56.04 | -51.9 | met on the schematic (stretch) |
| Self-checking bench of the search logic around the model | at most 0 | 0 | failures | tt_1v80_27c | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | tt_1v80_27c | 0 | 0 | met |
| Detailed-route violations of the search logic in the kit's stock OpenROAD flow | at most 0 | 0 | violations | tt_1v80_27c | 0 | 0 | met |
| Worst setup slack of the routed logic over the slow and fast corners, 5% derate | at least 0 | 1.2901 | ns | tt_1v80_27c | 1.2901 | 1.2901 | met |
| Worst hold slack of the routed logic over the slow and fast corners, 5% derate | at least 0 | 0.3041 | ns | tt_1v80_27c | 0.3041 | 0.3041 | met |
| X offset before calibration, referred to X | no limit | 0.30262 | mV | tt_1v80_27c sample 1 | -0.61311 | 9.2688 | measured on the schematic (stretch) |
| Y offset before calibration, referred to Y | no limit | -0.51261 | mV | tt_1v80_27c sample 1 | -1.6417 | 1.8473 | measured on the schematic (stretch) |
| Output offset before calibration | no limit | 7.6822 | mV | tt_1v80_27c sample 1 | -5.1604 | 13.205 | measured on the schematic (stretch) |
| X offset after calibration, referred to X | no limit | -0.28135 | mV | tt_1v80_27c sample 1 | -0.80098 | 0.65448 | measured on the schematic (stretch) |
| Y offset after calibration, referred to Y | no limit | 0.18876 | mV | tt_1v80_27c sample 1 | -0.5278 | 0.93415 | measured on the schematic (stretch) |
| R1: comparator residual input offset after offset storage, worst of swap 0/1 and Vd_A 0, +/-30 mV | at most 0.25 | 0.081066 | mV | ff_1v98_85c sample 3 | 0.005 | 0.081066 | met on the schematic |
| Comparator: latch rise to out valid at the out = 1 end of the trip's 10 uV bracket | at most 30 | 1.5803 | ns | ss_1v62_0c sample 1 | 0.59345 | 1.5803 | met on the schematic |
| Comparator supply current with en = 0 (it is off after calibration) | at most 100 | 1.2643 | nA | ff_1v98_85c sample 8 | 0.084085 | 1.2643 | met on the schematic |
| Comparator input load while sampling (the amplifier's phase margin assumes 100 fF) | at most 100 | 85.201 | fF | ss_1v62_0c sample 4 | 37.42 | 85.201 | met on the schematic |
| Comparator's -3 dB bandwidth to the latch input at the decision: calnoise's compare pole (5.5 MHz) bounds it | at most 5.5 | 5.4495 | MHz | ff_1v98_85c sample 4 | 3.0277 | 5.4495 | met on the schematic |
| Comparator's -3 dB bandwidth to what stages 2 and 3 hold when they open: calnoise's hold pole (20 MHz) bounds it | at most 20 | 18.972 | MHz | ff_1v98_85c sample 4 | 10.453 | 18.972 | met on the schematic |
| Comparator's own input-referred rms noise at a decision, an estimate from .noise | no limit | 135.48 | uV | tt_1v80_27c sample 1 | 133.04 | 170.55 | measured on the schematic (stretch) |
| R6: input mux on-resistance, worst path over 0.7-1.1 V | at most 5 | 1.8675 | kOhm | ss_1v62_0c | 0.38028 | 1.8675 | met on the schematic |
| R2: smallest step of the trim DAC between adjacent codes (monotonic with margin) | at least 0.5 | 0.69546 | LSB | ff_1v98_85c sample 2 | 0.69546 | 0.96897 | met on the schematic |
| The half-size unit's shift, which centres the search's residual on zero | at least 0.4, at most 0.6 | 0.47476 | LSB | ss_1v62_0c | 0.47476 | 0.50418 | met on the schematic |
| R5: least \|Vds\| - \|Vdsat\| over the converters, fold, quad, tails and DC cancel at full-scale inputs | at least 50 | 96.048 | mV | ss_1v62_0c_rclow | 96.048 | 142.6 | met on the schematic |
| X converter's largest deviation from a straight line over +/-0.4 V | at most 0.1 | 0.063062 | %FS | ff_1v98_85c | 0.0057893 | 0.063062 | met on the schematic |
| Y converter's largest deviation from a straight line over +/-0.4 V (the budget's V-to-I share) | at most 0.2 | 0.39496 | %FS | ff_1v98_85c | 0.31062 | 0.39496 | missed on the schematic |
| R4: W has the product's sign at (+,+) and (+,-) | at least 1 | 1 | flag | tt_1v80_27c | 1 | 1 | met on the schematic |
| R9: the bias current an .op finds at full supply (zero current is no DC solution) | at least 1 | 13.37 | uA | ss_1v62_0c | 13.37 | 17.773 | met on the schematic |
| R11: calibrated 9 by 9 grid, largest deviation from the best-fit k*X*Y, in each mismatch sample | at most 1 | 1.478 | %FS | ss_1v62_0c sample 3 | 0.4332 | 1.478 | missed on the schematic |
| R11, R15: calibrated 9 by 9 grid, largest error against Rf/Rd*X*Y/Vref, in each mismatch sample | at most 10 | 10.254 | %FS | ss_1v62_0c sample 7 | 0.9124 | 10.254 | missed on the schematic |
| Rms noise of an X-trim decision referred to X, estimate from .noise (the comparator residual's share) | at most 0.25 | 0.54972 | mV | ff_1v98_85c | 0.50334 | 0.54972 | missed on the schematic |
| Rms noise of a Y-trim decision referred to Y, estimate from .noise | at most 0.25 | 0.48482 | mV | ff_1v98_85c | 0.43136 | 0.48482 | missed on the schematic |
| Rms noise of an output-trim decision referred to W, estimate from .noise | at most 0.25 | 0.48055 | mV | ff_1v98_85c | 0.42415 | 0.48055 | missed on the schematic |
| Largest difference at the amplifier's outputs and inputs and the quad sources between the .op solutions found from a working and a stuck-low start | at most 1 | 0.004114 | mV | ss_1v62_0c | 0.00025508 | 0.004114 | met on the schematic |
| dac_x's range referred to X, half of codes 0 to 63, from the model bench's block runs | at least 32 | 32.219 | mV | ss_1v62_0c_rclow | 32.219 | 35.004 | met on the schematic |
| dac_y's range referred to Y, half of codes 0 to 63, from the model bench's block runs | at least 32 | 40.519 | mV | ss_1v62_0c_rclow | 40.519 | 45.646 | met on the schematic |
| dac_w's range referred to W, half of codes 0 to 63, from the model bench's block runs | at least 32 | 32.808 | mV | ss_1v62_0c_rclow | 32.808 | 41.252 | met on the schematic |

CI's cost in that run, measured with /usr/bin/time -v around `.ci/run`: 6,329
CPU-s (105 CPU-minutes, almost all ngspice) and 17 min 38 s of wall time on an
8-core machine, with other simulations sharing it (make test took 1,050 s).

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
