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
clock from the bench.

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

The figures below come from the CI run of this version on a clean clone
(`.ci/run`, `signoff run` on each configuration; corners tt_1v80_27c,
ss_1v62_0c, ff_1v98_85c and the crossing ss_1v62_0c_rclow; 8 fixed-seed
mismatch samples where a row asks for them), transcribed from its
spec/table.md. Its verdicts are SIGNOFF PASS for signoff/core.toml and SIGNOFF
OPEN for signoff/rank_product.toml: what is missed or not built stands in
signoff/pending.

The whole-circuit benches (cal, grid, ac, loop, drift, startup, calnoise, op)
simulate the C-only extraction of the drawn core, its fingers merged
(layout/merge_extracted.py), with every other block as its schematic; signoff
prints these as "on the schematic", since the rest of the macro is not drawn.
The block benches comp, mux, dac and vi simulate schematics only (vi probes the
core's schematic devices). Feedthrough, nonlinearity and bandwidth are
therefore shown with the extracted core.

The drawn core (signoff/core.toml):

| Row | Limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_85c | Source |
|---|---|---|---|---|---|
| Core with its bias: largest deviation from the fitted product over a 5 by 5 grid (core_nonlinearity) | at most 0.45 %FS | 0.318 | 0.431 | 0.348 | extracted core |
| DRC (Magic full rules, KLayout deck), LVS against cells/core.spice | zero errors, a match | pass (area 29,754 um2) | | | drawn core |

The macro (signoff/rank_product.toml):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated product on the 9 by 9 grid, largest error against Rf/R*X*Y/Vref, typical corner | at most 10 | 3.164 | %FS | tt_1v80_27c | 3.164 | 3.164 | met on the schematic |
| Calibrated product on the 9 by 9 grid, largest error against Rf/R*X*Y/Vref, every corner | at most 10 | 6.0058 | %FS | ss_1v62_0c_rclow | 1.5142 | 6.0058 | met on the schematic |
| X-to-output feedthrough, Y = 0, X full scale at 1 MHz, codes from the search; dB of full-scale output | at most -40 | -54.385 | dB | ss_1v62_0c sample 5 | -70.337 | -54.385 | met on the schematic |
| Output offset at X = Y = 0 after calibration, magnitude | at most 1 | 0.17979 | %FS | ss_1v62_0c sample 3 | 0.0034301 | 0.17979 | met on the schematic |
| Calibration, reset release to done, in cycles of the 10 MHz clock | at most 200 | 152 | cycles | ss_1v62_0c sample 2 | 123 | 152 | met on the schematic |
| Largest deviation from the best-fit product k*X*Y over the 9 by 9 grid, after calibration | at most 1 | 0.8106 | %FS | ss_1v62_0c_rclow | 0.4145 | 0.8106 | met on the schematic |
| Product -3 dB bandwidth on Y, X at full scale | at least 10 | 15.87 | MHz | ss_1v62_0c | 15.87 | 28.392 | met on the schematic |
| Largest scale-factor change from its 27 C value over 0 to 85 C, no mismatch, magnitude | at most 3 | 2.828 | % | ff_1v98_85c | 2.3353 | 2.828 | met on the schematic |
| Supply current, calibrated and idle at X = Y = 0, clock running | at most 500 | 350.84 | uA | tt_1v80_27c | 350.84 | 350.84 | met on the schematic |
| Phase margin of the output amplifier's differential feedback loop, loaded by its next stage | at least 60 | 75.58 | deg | ff_1v98_85c | 75.58 | 94.983 | met on the schematic |
| Phase margin of the output amplifier's common-mode feedback loop | at least 45 | 75.256 | deg | ff_1v98_85c | 75.256 | 83.953 | met on the schematic |
| Self-biased core bias: end of a 10 us supply ramp to within 1% of its final value | at most 10 | 6.6675 | us | ss_1v62_0c | 4.8775 | 6.6675 | met on the schematic |
| Self-biased core bias current after the supply ramp (nA where it stays off) | at least 1 | 13.37 | uA | ss_1v62_0c | 13.37 | 17.773 | met on the schematic |
| Model against transistors on the 9 by 9 DC product grid, largest difference; parameters from this corner's block runs | at most 1 |  | %FS |  |  |  | not measured |
| Third harmonic on Y, X at full scale, from the model | at most -46 |  | dBc |  |  |  | not measured (stretch) |
| Self-checking bench of the search logic around the model | at most 0 |  | failures |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Detailed-route violations of the search logic in the kit's stock OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack of the routed logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic over the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| X offset before calibration, referred to X | no limit | -5.3474 | mV | tt_1v80_27c sample 1 | -8.5043 | 10.497 | measured on the schematic (stretch) |
| Y offset before calibration, referred to Y | no limit | -0.26221 | mV | tt_1v80_27c sample 1 | -1.2576 | 1.1569 | measured on the schematic (stretch) |
| Output offset before calibration | no limit | 6.6655 | mV | tt_1v80_27c sample 1 | -9.0058 | 14.117 | measured on the schematic (stretch) |
| X offset after calibration, referred to X | no limit | -0.42 | mV | tt_1v80_27c sample 1 | -0.60377 | 0.49919 | measured on the schematic (stretch) |
| Y offset after calibration, referred to Y | no limit | 0.40638 | mV | tt_1v80_27c sample 1 | -0.78446 | 0.50482 | measured on the schematic (stretch) |
| R1: comparator residual input offset after offset storage, worst of swap 0/1 and Vd_A 0, +/-30 mV | at most 0.25 | 0.061233 | mV | ff_1v98_85c sample 6 | 0.005 | 0.061233 | met on the schematic |
| Comparator: latch rise to out valid at the out = 1 end of the trip's 10 uV bracket | at most 30 | 1.673 | ns | ss_1v62_0c sample 8 | 0.59638 | 1.673 | met on the schematic |
| Comparator supply current with en = 0 (it is off after calibration) | at most 100 | 1.2334 | nA | ff_1v98_85c sample 3 | 0.084344 | 1.2334 | met on the schematic |
| Comparator input load while sampling (the amplifier's phase margin assumes 100 fF) | at most 100 | 94.057 | fF | ss_1v62_0c sample 4 | 73.03 | 94.057 | met on the schematic |
| Comparator's -3 dB bandwidth to the latch input at the decision: calnoise's compare pole (5.5 MHz) bounds it | at most 5.5 | 5.3227 | MHz | ff_1v98_85c sample 2 | 3.1803 | 5.3227 | met on the schematic |
| Comparator's -3 dB bandwidth to what stages 2 and 3 hold when they open: calnoise's hold pole (20 MHz) bounds it | at most 20 | 18.232 | MHz | ff_1v98_85c sample 2 | 11.048 | 18.232 | met on the schematic |
| Comparator's own input-referred rms noise at a decision, an estimate from .noise | no limit | 134.3 | uV | tt_1v80_27c sample 1 | 133.11 | 173.63 | measured on the schematic (stretch) |
| R6: input mux on-resistance, worst path over 0.7-1.1 V | at most 5 | 1.8675 | kOhm | ss_1v62_0c | 0.38028 | 1.8675 | met on the schematic |
| R2: smallest step of the trim DAC between adjacent codes (monotonic with margin) | at least 0.5 | 0.69546 | LSB | ff_1v98_85c sample 2 | 0.69546 | 0.96897 | met on the schematic |
| The half-size unit's shift, which centres the search's residual on zero | at least 0.4, at most 0.6 | 0.47476 | LSB | ss_1v62_0c | 0.47476 | 0.50418 | met on the schematic |
| R5: least \|Vds\| - \|Vdsat\| over the converters, fold, quad, tails and DC cancel at full-scale inputs | at least 50 | 96.029 | mV | ss_1v62_0c_rclow | 96.029 | 145.78 | met on the schematic |
| X converter's largest deviation from a straight line over +/-0.4 V | at most 0.1 | 0.065094 | %FS | ff_1v98_85c | 0.0030928 | 0.065094 | met on the schematic |
| Y converter's largest deviation from a straight line over +/-0.4 V (the budget's V-to-I share) | at most 0.2 | 0.39459 | %FS | ff_1v98_85c | 0.31062 | 0.39459 | missed on the schematic |
| R4: W has the product's sign at (+,+) and (+,-) | at least 1 | 1 | flag | tt_1v80_27c | 1 | 1 | met on the schematic |
| R9: the bias current an .op finds at full supply (zero current is no DC solution) | at least 1 | 13.37 | uA | ss_1v62_0c | 13.37 | 17.773 | met on the schematic |
| R11: calibrated 9 by 9 grid, largest deviation from the best-fit k*X*Y, in each mismatch sample | at most 1 | 1.8705 | %FS | ss_1v62_0c sample 3 | 0.5095 | 1.8705 | missed on the schematic |
| R11, R15: calibrated 9 by 9 grid, largest error against Rf/Rd*X*Y/Vref, in each mismatch sample | at most 10 | 10.84 | %FS | ss_1v62_0c sample 7 | 1.1929 | 10.84 | missed on the schematic |
| Rms noise of an X-trim decision referred to X, estimate from .noise (the comparator residual's share) | at most 0.25 | 0.54703 | mV | ff_1v98_85c | 0.49893 | 0.54703 | missed on the schematic |
| Rms noise of a Y-trim decision referred to Y, estimate from .noise | at most 0.25 | 0.48449 | mV | ff_1v98_85c | 0.43103 | 0.48449 | missed on the schematic |
| Rms noise of an output-trim decision referred to W, estimate from .noise | at most 0.25 | 0.48023 | mV | ff_1v98_85c | 0.42384 | 0.48023 | missed on the schematic |
| Largest difference at the amplifier's outputs and inputs and the quad sources between the .op solutions found from a working and a stuck-low start | at most 1 | 0.0041075 | mV | ss_1v62_0c | 0.00025456 | 0.0041075 | met on the schematic |

## Commands

    make sim        the main job: the grid bench at the typical corner (calibration,
                    idle current, the 9 x 9 product grid), printing its figures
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
    .ci/run         what CI runs: installs what the tests use, then `make test`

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
  meas), the command benches model.py and logic.py, benches/model_records.py and
  the generated grid stimuli.
- signoff/rank_product.toml the whole macro's configuration (it includes the
  locked limits, signoff/rank_product.limits.toml); signoff/core.toml the drawn
  core's (DRC, LVS, extraction and the row core_nonlinearity; it includes
  signoff/core.limits.toml); signoff/pending the open items;
  signoff/crossings/crossings.toml the crossing corners, run outside CI.
- tests/ pytest tests, tests/cases/ inputs written here, tests/faults/ the
  planted faults (patches applied to a copy by signoff).
- doc/datasheet.md the datasheet; doc/datasheet_plots.py makes its curves.
- doc/design_review.rst the review record (cases, fixes, tests);
  doc/failures.md the design failures met and their fixes; doc/crossings.md and
  doc/comp_sweep.md and doc/model_records.md the recorded long runs;
  doc/core_layout.png the drawn core.
