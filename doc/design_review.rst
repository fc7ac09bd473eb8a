Second design review: the cases that held
=========================================

Cases found by reading the plan and the specification in a second review. Each
was checked with the shortest simulation that shows it; the ones that held for
the plan are entered here. Figures are from the schematic; the runs that made
them are named.

1. One isolated p-well cannot hold three source-tied bulks
-----------------------------------------------------------

The plan tied each pair's bulk to its own common source (vs, sa, sb) while
drawing all six core devices in one isolated p-well, which is one node: drawn
that way the three sources would be shorted and the product would vanish.

The first cut ties the bulks of all six devices (log pair and quad) to vs, the
log pair's common source, in one well; quad.spice has a bulk port ``vb`` for it.
Each pair keeps its own common source, so its current ratio holds, and the quad
sources sit a few tens of mV above the bulk (reverse bias). With one bulk and one
gate voltage the six devices also share one gate-to-bulk voltage, hence one slope
factor. Shown by the core's DC grid with ideal surroundings (gain 0.975 to 0.98
of the ideal product over x = -0.5..0.5) and by the grid bench
(``signoff run signoff/rank_product.toml``, product error 3.8 % FS at tt, sign correct at every corner).
Status: fixed.

2. Calibration decisions have no noise budget
---------------------------------------------

The quad's shot noise alone, through Rf, is about 143 nV/rtHz at W; a decision
samples W once and compares it once, so it sees that noise twice. The plan's
comparator residual budget (0.25 mV per trim) did not count it.

The case holds. ``.noise`` of the analog top in place at tt gives about 185 nV/rtHz
at W at 1 MHz (core, converters, amplifier and Rf together). The bench
``benches/calnoise.sp`` weights that spectrum by the comparator's two views of W
(its held sample and its compare phase, single poles at 10 and 4 MHz, the
comparator bench's figures) and refers the result to each trim's input: about
0.45 mV rms for the X trim, 0.39 mV for Y and 0.38 mV for the output, at tt, an
estimate from .noise (ngspice has no periodic noise analysis and its devices are
silent in a transient, so the cal bench cannot show the effect). The rows
cal_noise_x/y/w (at most 0.25 mV) are in the project's configuration and stand in
signoff/pending: not fixed yet. The remedies to try are a narrower comparator
input bandwidth for the last bits with more settling cycles (the search logic
has a parameter for extra cycles on the last two bits of each trim), or
repeated decisions on those bits.
Status: still open, listed.

3. Keep-or-clear leaves up to one LSB
--------------------------------------

A successive-approximation search whose trial code either stays or is cleared
always ends on one side of zero: the residual spans a whole LSB, not half, and
three such residuals at a grid corner break the nonlinearity budget.

Each trim DAC has a half-size unit (``h``), steered to its minus output while its
trim is searched and to its plus output from the end of that search on
(rtl/sar.sv, half_x/half_y/half_w). The search then finds the code whose offset
is within 0.5 LSB of zero on either side. Shown by the search logic's bench
tb/sar_tb.sv (every final residual within +/-0.5 LSB over 1376 searches, RTL), the
dac bench (half unit 0.47 to 0.50 LSB at the three corners) and the cal bench
(X and Y offsets after calibration within -1.19..+0.72 mV over 8 samples at each corner).
Status: fixed.
