"""rank_product's model bench: the Verilog-A model's parameters from this corner's
block runs, and the model against the transistors on the 9 by 9 DC grid.

Run by signoff as the command bench `model` (python3 benches/model.py, from the
project's root); it prints "name = number" figures and exits non-zero when a
simulation fails or an input cannot give a figure.
"""
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_grid_stim  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError, run_deck  # noqa: E402

FULL_SCALE_V = measure.FULL_SCALE_V
VREF_V = measure.VREF_V
VCM_V = 0.9
RESET_CODE = 32
CODE_ZERO = 31.75       # code 32 with the half unit off leaves a quarter LSB
CODE_SPAN = 63
TRIM_HALF_SPAN = CODE_SPAN / 2   # each trim reaches this many steps either side of its centre
HD3_FREQ_HZ = 1e6
HD3_AMPLITUDE_V = 0.4
OSDI = os.path.join("build", "model", "rank_product.osdi")
CARD = "rank_product_model.spice"
# an X step unsettles the bias loop for about a microsecond, so each row's first
# plateau is long. The record starts from the .op at the first point.
STAIR = gen_grid_stim.Staircase(0.0, 2e-6, 300e-9, 50e-9, "xs", "0", "ys", "0")
PARAMETERS = ("k", "x_offset", "y_offset", "w_offset", "x3y", "xy3", "x2", "x3")
def read_table(path, ncols, nrows=None):
    """Rows of a wrdata file written with wr_singlescale: the scale, then ncols values."""
    scale, cols = measure.read_wrdata(path, ncols, ordered=False)
    rows = [[x] + [c[k] for c in cols] for k, x in enumerate(scale)]
    if nrows is not None and len(rows) != nrows:
        raise MeasureError(f"{path}: {len(rows)} rows, expected {nrows}")
    return rows


def grid_index(x, y, tolerance=2e-3):
    """(i, j) of a point of the 9 by 9 grid, X and Y within tolerance of its levels."""
    levels = gen_grid_stim.levels()
    i = min(range(len(levels)), key=lambda n: abs(levels[n] - x))
    j = min(range(len(levels)), key=lambda n: abs(levels[n] - y))
    if abs(levels[i] - x) > tolerance or abs(levels[j] - y) > tolerance:
        raise MeasureError(f"({x:g}, {y:g}) V is off the grid")
    return i, j


def grid_map(points):
    """{(i, j): (x, y, value)} of 81 grid points, each exactly once."""
    out = {}
    for x, y, v in points:
        key = grid_index(x, y)
        if key in out:
            raise MeasureError(f"grid point {key} twice")
        out[key] = (x, y, v)
    if len(out) != len(gen_grid_stim.levels()) ** 2:
        raise MeasureError(f"{len(out)} grid points, expected 81")
    return out


def solve(a, b):
    """Solution of the square system a x = b, Gaussian elimination with pivoting."""
    n = len(b)
    m = [list(row) + [rhs] for row, rhs in zip(a, b)]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(m[r][c]))
        if abs(m[p][c]) < 1e-12:
            raise MeasureError("singular fit")
        m[c], m[p] = m[p], m[c]
        for r in range(c + 1, n):
            f = m[r][c] / m[c][c]
            for q in range(c, n + 1):
                m[r][q] -= f * m[c][q]
    x = [0.0] * n
    for r in range(n - 1, -1, -1):
        x[r] = (m[r][n] - sum(m[r][q] * x[q] for q in range(r + 1, n))) / m[r][r]
    return x


def least_squares(columns, target):
    """Coefficients c minimising |sum(c_k * columns[k]) - target|, by scaled normal equations."""
    scale = [math.sqrt(sum(v * v for v in col)) for col in columns]
    if any(s == 0 for s in scale):
        raise MeasureError("a fit column is all zero")
    cols = [[v / s for v in col] for col, s in zip(columns, scale)]
    a = [[sum(p * q for p, q in zip(ci, cj)) for cj in cols] for ci in cols]
    b = [sum(p * q for p, q in zip(ci, target)) for ci in cols]
    return [c / s for c, s in zip(solve(a, b), scale)]


def line_fit(xs, ys):
    """Slope and intercept of the least-squares line."""
    if len(xs) < 2 or len(xs) != len(ys):
        raise MeasureError("a line needs two points or more")
    slope, intercept = least_squares([list(xs), [1.0] * len(xs)], list(ys))
    return slope, intercept


def product(p, x_volts, y_volts, vref=VREF_V):
    """The model's DC product, without trims and swing limits (the Verilog-A equation)."""
    x = (x_volts + p["x_offset"]) / vref
    y = (y_volts + p["y_offset"]) / vref
    return (p["k"] * vref * x * y * (1 + p["x3y"] * x * x + p["xy3"] * y * y)
            + vref * (p["x2"] * x * x + p["x3"] * x ** 3) + p["w_offset"])


def fit_product(points, vref=VREF_V):
    """The model's parameters that fit (x, y, w) points best, and the largest residual."""
    points = list(points)
    if len(points) < 2 * len(PARAMETERS):
        raise MeasureError("too few points for the product fit")
    x = [a / vref for a, _, _ in points]
    y = [b / vref for _, b, _ in points]
    w = [c for _, _, c in points]
    basis = [[1.0] * len(x), x, y,
             [a * b for a, b in zip(x, y)],
             [a * a for a in x], [a ** 3 for a in x],
             [a ** 3 * b for a, b in zip(x, y)], [a * b ** 3 for a, b in zip(x, y)]]
    c0, cx, cy, cxy, cx2, cx3, cx3y, cxy3 = least_squares(basis, w)
    if abs(cxy) <= 1e-6 * max(abs(v) for v in w):
        raise MeasureError("the points hold no product")
    p = {"k": cxy / vref, "x_offset": vref * cy / cxy, "y_offset": vref * cx / cxy,
         "w_offset": c0 - cx * cy / cxy, "x3y": cx3y / cxy, "xy3": cxy3 / cxy,
         "x2": cx2 / vref, "x3": cx3 / vref}

    # gauss-newton on the model's own form
    steps = {"k": 1e-6, "x_offset": 1e-6, "y_offset": 1e-6, "w_offset": 1e-6,
             "x3y": 1e-6, "xy3": 1e-6, "x2": 1e-6, "x3": 1e-6}
    for _ in range(20):
        residual = [c - product(p, a, b, vref) for a, b, c in points]
        columns = []
        for name in PARAMETERS:
            q = dict(p)
            q[name] += steps[name]
            columns.append([(product(q, a, b, vref) - product(p, a, b, vref)) / steps[name]
                            for a, b, _ in points])
        delta = least_squares(columns, residual)
        for name, dv in zip(PARAMETERS, delta):
            p[name] += dv
        if max(abs(dv) / steps[name] for name, dv in zip(PARAMETERS, delta)) < 1e-3:
            break
    worst = max(abs(c - product(p, a, b, vref)) for a, b, c in points)
    return p, worst


def slope(p, x_volts, y_volts, axis, vref=VREF_V, h=1e-4):
    """dW/dX (axis "x") or dW/dY (axis "y") of the fitted product at one point."""
    if axis == "x":
        return (product(p, x_volts + h, y_volts, vref) - product(p, x_volts - h, y_volts, vref)) / (2 * h)
    if axis == "y":
        return (product(p, x_volts, y_volts + h, vref) - product(p, x_volts, y_volts - h, vref)) / (2 * h)
    raise MeasureError(f"no axis {axis!r}")


def trim_lsb(w_low, w_high, w_per_volt, span=CODE_SPAN):
    """One LSB in volts at the trim's input, from W at codes 0 and 63 and W's slope there."""
    if w_per_volt == 0:
        raise MeasureError("zero slope: the trim's input does not reach W")
    lsb = (w_high - w_low) / (span * w_per_volt)
    if lsb <= 0:
        raise MeasureError(f"the trim moves W the wrong way (LSB {lsb:g} V)")
    return lsb


def corner_frequency(freqs, mags):
    """The -3 dB frequency from the first point, interpolated on log frequency."""
    if len(freqs) < 2 or len(freqs) != len(mags):
        raise MeasureError("too few points for a -3 dB frequency")
    if mags[0] <= 0:
        raise MeasureError("no response at the lowest frequency")
    limit = mags[0] / math.sqrt(2)
    for k in range(1, len(freqs)):
        if mags[k] <= limit < mags[k - 1]:
            a, b = math.log(freqs[k - 1]), math.log(freqs[k])
            return math.exp(a + (b - a) * (mags[k - 1] - limit) / (mags[k - 1] - mags[k]))
    raise MeasureError("the response does not fall by 3 dB inside the sweep")


def pole_from_magnitude(f_ref, ratio):
    """The single pole that falls to ratio (of its DC value) at f_ref."""
    if not 0 < ratio < 1:
        raise MeasureError(f"magnitude ratio {ratio:g} gives no pole")
    return f_ref / math.sqrt(1 / ratio ** 2 - 1)


def interp_log(freqs, values, f):
    if not freqs[0] <= f <= freqs[-1]:
        raise MeasureError(f"{f:g} Hz outside the sweep")
    for k in range(1, len(freqs)):
        if freqs[k] >= f:
            a, b = math.log(freqs[k - 1]), math.log(freqs[k])
            return values[k - 1] + (values[k] - values[k - 1]) * (math.log(f) - a) / (b - a)
    raise MeasureError(f"{f:g} Hz outside the sweep")


def agreement(model_points, transistor_points, full_scale=FULL_SCALE_V):
    """Largest |W_model - W_transistors| over the grid in % of full scale, and where."""
    model = grid_map(model_points)
    transistors = grid_map(transistor_points)
    worst_key = max(model, key=lambda key: abs(model[key][2] - transistors[key][2]))
    diff = model[worst_key][2] - transistors[worst_key][2]
    x, y, _ = transistors[worst_key]
    return 100 * abs(diff) / full_scale, x, y


def harmonic_dbc(t, w, freq, t0, periods, harmonic=3):
    """Level of a harmonic of freq against the fundamental, over whole periods from t0."""
    span = periods / freq
    first = measure.fourier_amplitude(t, w, freq, t0, span)
    nth = measure.fourier_amplitude(t, w, harmonic * freq, t0, span)
    if first <= 0:
        raise MeasureError("no fundamental")
    if nth <= 0:
        raise MeasureError("the harmonic is exactly zero")
    return measure.db(nth / first)


def code_sources(prefix, code, half):
    lines = []
    for bit in range(6):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"v{prefix}{bit} {prefix}{bit} 0 {level}")
    lines.append(f"vh{prefix[1]} h{prefix[1]} 0 {'{vdd}' if half else '0'}")
    return "\n".join(lines)


def code_alters(prefix, code, vdd):
    return "\n".join(f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0}"
                      for bit in range(6))


INPUTS = """vsup vdd 0 {vdd}
vcm vcm 0 {0.9 + 0}
vrp refp 0 {1.1 + 0}
vrn refn 0 {0.7 + 0}
e_xp xp vcm xd 0 0.5
e_xn xn vcm xd 0 -0.5
e_yp yp vcm yd 0 0.5
e_yn yn vcm yd 0 -0.5
"""


def front_deck(header, netlist, vdd, hold, itia, full):
    """The front (muxes, core, bias, trims) at code 32, the amplifier's inputs held."""
    control = """op
let itp = i(vtp)
let itn = i(vtn)
let iit = i(vit)
let iic = i(vic)
let isup = -i(vsup)
echo "$&itp $&itn $&iit $&iic $&isup" > front_op.txt

* output capacitance at the amplifier inputs
alter vy ac = 0
alter vtp ac = 1
ac lin 1 1meg 1meg
let cin = -imag(i(vtp))/(2*pi*1e6)
echo "$&cin" > front_cin.txt
alter vtp ac = 0
alter vy ac = 1
"""
    if full:
        steps = []
        for prefix, x, y in (("cx", 0, 0.4), ("cy", 0.4, 0), ("cw", 0, 0)):
            steps.append(f"alter vx dc = {x}\nalter vy dc = {y}")
            for code in (0, CODE_SPAN):
                steps.append(code_alters(prefix, code, vdd))
                steps.append("op\nlet d = i(vtp) - i(vtn)\nset steps = ( $steps \"$&d\" )")
            steps.append(code_alters(prefix, RESET_CODE, vdd))
        control += """
* core transfer on the grid
dc vx -0.4 0.4 0.1 vy -0.4 0.4 0.1
let d = i(vtp) - i(vtn)
wrdata front_grid.txt v(xd) v(yd) d

* trim steps, codes 0 and 63
set steps = ( )
""" + "\n".join(steps) + """
echo $steps > front_steps.txt

* Y path, X at full scale
alter vx dc = 0.4
alter vy dc = 0
ac dec 10 1meg 1g
let g = mag(i(vtp) - i(vtn))
wrdata front_ac.txt g
"""
    return f"""rank_product model bench: front at code 32, amplifier inputs held
.include "{header}"
.include "{netlist}"
{INPUTS}vx xd 0 0
vy yd 0 0 ac 1
* amplifier inputs and bias nodes at their levels in the amplifier's run
vtp tip 0 {hold:.6f}
vtn tin 0 {hold:.6f}
vit itia 0 {itia:.6f}
vic icomp 0 {itia:.6f}
* muxes in their normal state
vsn snorm 0 {{vdd}}
vso soff 0 0
{code_sources("cx", RESET_CODE, 0)}
{code_sources("cy", RESET_CODE, 0)}
{code_sources("cw", RESET_CODE, 0)}
xmux_x xp xn refp refn vcm snorm soff soff soff mxp mxn vdd 0 mux
xmux_y yp yn refp refn vcm snorm soff soff soff myp myn vdd 0 mux
xcore mxp mxn myp myn refp refn tin tip rp rn xtp xtn xbp xbn ytp ytn rtp rtn
+ gp gn sa sb vs vdd 0 core
xbias rp rn xtp xtn xbp xbn ytp ytn rtp rtn vs vcm tip tin gp gn itia icomp bias_ok
+ vdd 0 bias
xdac_x cx0 cx1 cx2 cx3 cx4 cx5 hx rp gp gn vdd 0 dac wu=0.84
xdac_y cy0 cy1 cy2 cy3 cy4 cy5 hy rp sb sa vdd 0 dac wu=0.84
xdac_w cw0 cw1 cw2 cw3 cw4 cw5 hw rp tip tin vdd 0 dac wu=0.48
* estimated wire loads, as in the analog top
cw_mxp mxp 0 20f
cw_mxn mxn 0 20f
cw_myp myp 0 20f
cw_myn myn 0 20f
cw_gp gp 0 20f
cw_gn gn 0 20f
cw_sa sa 0 20f
cw_sb sb 0 20f
.nodeset v(rp)={{vdd - 0.8}} v(xbias.vbn)=0.64 v(vs)=0.83 v(sa)=0.85 v(sb)=0.85
* the grid's currents differ by nA out of uA
.option reltol=1e-5

.control
set num_threads=1
set numdgt=10
set wr_singlescale
{control}.endc
.end
"""


def tia_deck(header, netlist, front):
    """The output amplifier with its loads, fed the front's currents at X = Y = 0."""
    return f"""rank_product model bench: output amplifier with its loads
.include "{header}"
.include "{netlist}"
vsup vdd 0 {{vdd}}
vcm vcm 0 {{0.9 + 0}}
* the front's common-mode current at X = Y = 0
itp 0 tip {(front["itp"] + front["itn"]) / 2:.10g}
itn 0 tin {(front["itp"] + front["itn"]) / 2:.10g}
iit 0 itia {front["iit"]:.10g}
iic 0 icomp {front["iic"]:.10g}
* differential test current, I(tip) - I(tin) = 2*id
id tin tip dc 0 ac 0.5
iout 0 wp dc 0
* the front's own capacitance and the estimated wire loads at the inputs
cfp tip 0 {front["cin"]:.6g}
cfn tin 0 {front["cin"]:.6g}
cw_tip tip 0 30f
cw_tin tin 0 30f
cw_wp wp 0 50f
cw_wn wn 0 50f
* macro load
clwp wp 0 0.5p
clwn wn 0 0.5p
vlo lo 0 0
xtia tip tin wp wn vcm itia vdd 0 tia
xcomp wp wn lo lo lo lo icomp cmp vdd 0 comp
* working start (the amplifier has a stuck-low .op at ss with low passives)
.nodeset v(wp)=0.9 v(wn)=0.9 v(xtia.cms)=0.9 v(tip)=1.17 v(tin)=1.17
.nodeset v(xtia.xa.d1)=0.74 v(xtia.xa.d2)=0.74 v(xtia.xa.tail)=0.4

.control
set num_threads=1
set numdgt=10
set wr_singlescale
op
let wpv = v(wp)
let wnv = v(wn)
let inv = (v(tip) + v(tin))/2
let itv = v(itia)
let isup = -i(vsup)
echo "$&wpv $&wnv $&inv $&itv $&isup" > tia_op.txt

* transimpedance over +/-12 uA
dc id -6u 6u 0.5u
wrdata tia_dc.txt v(wp) v(wn)

* swing
dc id -30u 30u 1u
wrdata tia_swing.txt v(wp) v(wn)

* output resistance, 10 uA into wp
alter iout dc = 10u
op
let wout = v(wp) - v(wn)
echo "$&wout" > tia_rout.txt
alter iout dc = 0

ac dec 20 100k 1g
let z = mag(v(wp) - v(wn))
wrdata tia_ac.txt z
.endc
.end
"""


def staircase_pwl(stair):
    """The staircase's two sources, starting at the first point, and its end time."""
    levels = gen_grid_stim.levels()
    xs, ys = [(0.0, levels[0])], [(0.0, levels[0])]
    t = stair.t0
    for i, x in enumerate(levels):
        for j, y in enumerate(levels):
            if i or j:
                xs += [(t, xs[-1][1]), (t + gen_grid_stim.EDGE, x)]
                ys += [(t, ys[-1][1]), (t + gen_grid_stim.EDGE, y)]
            t += stair.first if j == 0 else stair.step
    return (gen_grid_stim.pwl("vstair_x", stair.x_node, stair.x_ref, xs) + "\n"
            + gen_grid_stim.pwl("vstair_y", stair.y_node, stair.y_ref, ys)), t


def macro_deck(header, netlist, root, stimulus, stop):
    """The analog top on transistors at code 32, the 9 by 9 staircase."""
    return f"""rank_product model bench: analog top at code 32, 9 by 9 staircase
.include "{header}"
.include "{netlist}"
.include "{root}/cells/rank_product.spice"
.include "{root}/benches/reset_logic.spice"
vsup vdd 0 {{vdd}}
vcm0 vcm0 0 {{0.9 + 0}}
vrp0 refp0 0 {{1.1 + 0}}
vrn0 refn0 0 {{0.7 + 0}}
rcm vcm0 vcm 1k
rrp refp0 refp 1k
rrn refn0 refn 1k
{stimulus}
e_xp xp0 vcm0 vol='v(xs)/2'
e_xn xn0 vcm0 vol='-v(xs)/2'
e_yp yp0 vcm0 vol='v(ys)/2'
e_yn yn0 vcm0 vol='-v(ys)/2'
rxp xp0 xp 1k
rxn xn0 xn 1k
ryp yp0 yp 1k
ryn yn0 yn 1k
vclk clk 0 0
vrst rst_n 0 0
clwp wp 0 0.5p
clwn wn 0 0.5p
xdut vdd 0 xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok
+ xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw rank_product
xrl vdd xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw reset_logic
* working start, as in the op bench
.nodeset v(wp)=0.9 v(wn)=0.9 v(xdut.xtia.cms)=0.9 v(xdut.tip)=1.17 v(xdut.tin)=1.17
.nodeset v(xdut.xtia.xa.d1)=0.74 v(xdut.xtia.xa.d2)=0.74 v(xdut.xtia.xa.tail)=0.4
.nodeset v(xdut.xfront.sa)=0.85 v(xdut.xfront.sb)=0.85
.nodeset v(xdut.xfront.rp)={{vdd - 0.8}} v(xdut.xfront.xbias.vbn)=0.64 v(xdut.xfront.vs)=0.83

.control
set num_threads=1
set wr_singlescale
save v(wp) v(wn) v(xp) v(xn) v(yp) v(yn)
tran 10n {stop:.6g} 0 10n
let x = v(xp) - v(xn)
let y = v(yp) - v(yn)
let w = v(wp) - v(wn)
let cm = (v(wp) + v(wn))/2
wrdata macro_grid.txt x y w cm
.endc
.end
"""


def model_card(p):
    return ".model rank_product_model rank_product\n" + "\n".join(
        f"+ {name}={value:.10g}" for name, value in p.items())


MODEL_INSTANCE = """n1 xp xn yp yn refp refn vcm wp wn vdd 0
+ cx0 cx1 cx2 cx3 cx4 cx5 hx cy0 cy1 cy2 cy3 cy4 cy5 hy cw0 cw1 cw2 cw3 cw4 cw5 hw
+ rank_product_model
clwp wp 0 0.5p
clwn wn 0 0.5p
"""


def model_deck(title, osdi, vdd, temp, params, x_source, y_source, control):
    """The model at code 32 between the bench's sources, its .control body given."""
    return f"""rank_product model: {title}
.param vdd={vdd}
.temp {temp}
{INPUTS}{x_source}
{y_source}
{code_sources("cx", RESET_CODE, 0)}
{code_sources("cy", RESET_CODE, 0)}
{code_sources("cw", RESET_CODE, 0)}
{model_card(params)}
{MODEL_INSTANCE}
* the default tolerance leaves tens of uV in a DC sweep of the model
.option reltol=1e-5
.control
pre_osdi {osdi}
set num_threads=1
set numdgt=10
set wr_singlescale
{control}.endc
.end
"""


def model_grid_deck(osdi, vdd, temp, params):
    """The model on the DC grid, and its bandwidth on Y with X at full scale."""
    return model_deck("the DC grid", osdi, vdd, temp, params, "vx xd 0 0", "vy yd 0 0 ac 1", """\
dc vx -0.4 0.4 0.1 vy -0.4 0.4 0.1
let w = v(wp) - v(wn)
wrdata model_grid.txt v(xd) v(yd) w
alter vx dc = 0.4
ac dec 20 100k 1g
let g = mag(v(wp) - v(wn))
wrdata model_ac.txt g
""")


def model_hd3_deck(osdi, vdd, temp, params):
    """The model with a full-scale sine on Y and X at +0.4 V."""
    return model_deck("sine on Y, X at full scale", osdi, vdd, temp, params, "vx xd 0 0.4",
                      f"vy yd 0 sin(0 {HD3_AMPLITUDE_V} {HD3_FREQ_HZ:g})", f"""\
tran 1n {5 / HD3_FREQ_HZ:g} 0 1n
let w = v(wp) - v(wn)
wrdata model_hd3.txt w
""")


def grid_rows(rows):
    return [(r[1], r[2], r[3]) for r in rows]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {n: os.environ[n] for n in names}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[n]):
            raise MeasureError(f"{n} names no file ({env[n]})")
    if not os.path.isfile(OSDI):
        raise MeasureError(f"no compiled model {OSDI} (make model)")
    return env


def emit(name, value, fmt="%.6g"):
    if value is None or math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{name}: no value")
    print(f"{name} = {fmt % value}")


def bench():
    env = environment()
    root = os.getcwd()
    d = env["SIGNOFF_DIR"]
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    osdi = os.path.join(root, OSDI)

    # front, first guess of its levels
    run_deck(d, "front_op", front_deck(header, netlist, vdd, VCM_V + 0.27, 0.6, full=False),
             ["front_op.txt", "front_cin.txt"])
    itp, itn, iit, iic, _ = measure.read_marks(os.path.join(d, "front_op.txt"), 5)
    (cin,) = measure.read_marks(os.path.join(d, "front_cin.txt"), 1)
    if cin <= 0:
        raise MeasureError(f"front output capacitance {cin:g} F")

    # amplifier on the front's currents
    front = {"itp": itp, "itn": itn, "iit": iit, "iic": iic, "cin": cin}
    run_deck(d, "tia", tia_deck(header, netlist, front),
             ["tia_op.txt", "tia_dc.txt", "tia_swing.txt", "tia_rout.txt", "tia_ac.txt"])
    wp0, wn0, tia_in, tia_bias, tia_supply = measure.read_marks(os.path.join(d, "tia_op.txt"), 5)
    if abs((wp0 + wn0) / 2 - VCM_V) > 0.1:
        raise MeasureError(f"amplifier output common mode {(wp0 + wn0) / 2:.3f} V: not working")

    # front at the amplifier's levels
    run_deck(d, "front", front_deck(header, netlist, vdd, tia_in, tia_bias, full=True),
             ["front_op.txt", "front_cin.txt", "front_grid.txt", "front_steps.txt",
              "front_ac.txt"])
    *_, comp_bias, front_supply = measure.read_marks(os.path.join(d, "front_op.txt"), 5)

    # transimpedance, W = rt*(I(tip) - I(tin)) + w_amp
    rows = read_table(os.path.join(d, "tia_dc.txt"), 2)
    rt, w_amp = line_fit([2 * r[0] for r in rows], [r[1] - r[2] for r in rows])
    swing = read_table(os.path.join(d, "tia_swing.txt"), 2)
    high = max(max(r[1], r[2]) for r in swing)
    low = min(min(r[1], r[2]) for r in swing)
    (w_out,) = measure.read_marks(os.path.join(d, "tia_rout.txt"), 1)
    r_out = max(abs(w_out - (wp0 - wn0)) / 10e-6, 0.1)
    ac = read_table(os.path.join(d, "tia_ac.txt"), 1)
    w_pole = corner_frequency([r[0] for r in ac], [r[1] for r in ac])

    # core transfer through the amplifier
    grid = read_table(os.path.join(d, "front_grid.txt"), 3, 81)
    core = [(x, y, rt * dd + w_amp) for x, y, dd in grid_rows(grid)]
    p, fit_worst = fit_product(core)

    # trims
    x0, x63, y0, y63, w0, w63 = measure.read_marks(os.path.join(d, "front_steps.txt"), 6)
    x_lsb = trim_lsb(rt * x0, rt * x63, slope(p, 0.0, FULL_SCALE_V, "x"))
    y_lsb = trim_lsb(rt * y0, rt * y63, slope(p, FULL_SCALE_V, 0.0, "y"))
    w_lsb = trim_lsb(rt * w0, rt * w63, 1.0)

    # Y path pole at the amplifier's corner
    front_ac = read_table(os.path.join(d, "front_ac.txt"), 1)
    freqs = [r[0] for r in front_ac]
    mags = [r[1] for r in front_ac]
    ratio = interp_log(freqs, mags, w_pole) / mags[0]
    y_pole = pole_from_magnitude(w_pole, ratio) if ratio < 0.9999 else 100 * w_pole

    params = {
        "k": p["k"],
        "x_offset": p["x_offset"] - (RESET_CODE - CODE_ZERO) * x_lsb,
        "y_offset": p["y_offset"] - (RESET_CODE - CODE_ZERO) * y_lsb,
        "w_offset": p["w_offset"] - (RESET_CODE - CODE_ZERO) * w_lsb,
        "x_lsb": x_lsb, "y_lsb": y_lsb, "w_lsb": w_lsb, "code_zero": CODE_ZERO,
        "x3y": p["x3y"], "xy3": p["xy3"], "x2": p["x2"], "x3": p["x3"],
        "y_pole": y_pole, "w_pole": w_pole, "r_out": r_out,
        "w_cm": (wp0 + wn0) / 2 - VCM_V,
        "headroom_high": vdd - high, "headroom_low": low,
        # the comparator is off after calibration and draws no bias current
        "supply_current": front_supply - comp_bias + tia_supply,
    }

    with open(os.path.join(d, CARD), "w") as f:
        f.write(model_card(params) + "\n")

    # transistors on the grid
    stimulus, end = staircase_pwl(STAIR)
    run_deck(d, "macro", macro_deck(header, netlist, root, stimulus, end + 50e-9), ["macro_grid.txt"])
    t, (xs, ys, ws, cms) = measure.read_wrdata(os.path.join(d, "macro_grid.txt"), 4)
    cm = measure.window_mean(t, cms, STAIR.t0, STAIR.t0 + STAIR.first)
    if abs(cm - VCM_V) > 0.1:
        raise MeasureError(f"output common mode {cm:.3f} V on transistors: not working")
    transistors = []
    for _, _, a, b in gen_grid_stim.windows(STAIR):
        transistors.append((measure.window_mean(t, xs, a, b), measure.window_mean(t, ys, a, b),
                            measure.window_mean(t, ws, a, b)))

    # model on the grid and its spectrum
    run_deck(d, "model_grid", model_grid_deck(osdi, vdd, temp, params),
             ["model_grid.txt", "model_ac.txt"])
    model = grid_rows(read_table(os.path.join(d, "model_grid.txt"), 3, 81))
    model_ac = read_table(os.path.join(d, "model_ac.txt"), 1)
    bw_model = corner_frequency([r[0] for r in model_ac], [r[1] for r in model_ac])
    run_deck(d, "model_hd3", model_hd3_deck(osdi, vdd, temp, params), ["model_hd3.txt"])
    th, (wh,) = measure.read_wrdata(os.path.join(d, "model_hd3.txt"), 1)
    hd3 = harmonic_dbc(th, wh, HD3_FREQ_HZ, 3 / HD3_FREQ_HZ, 2)

    agree, at_x, at_y = agreement(model, transistors)
    _, nl_transistors, k_transistors = measure.grid_errors(transistors)

    emit("agree_pct", agree, "%.4f")
    emit("agree_at_x_v", at_x, "%.2f")
    emit("agree_at_y_v", at_y, "%.2f")
    emit("hd3_dbc", hd3, "%.2f")
    emit("k_gain", params["k"], "%.5f")
    emit("gain_transistors", k_transistors * VREF_V, "%.5f")
    emit("nonlinearity_transistors_pct", nl_transistors, "%.4f")
    emit("fit_residual_pct", 100 * fit_worst / FULL_SCALE_V, "%.4f")
    emit("x_offset_mv", 1e3 * params["x_offset"], "%.4f")
    emit("y_offset_mv", 1e3 * params["y_offset"], "%.4f")
    emit("w_offset_mv", 1e3 * params["w_offset"], "%.4f")
    emit("x_lsb_mv", 1e3 * x_lsb, "%.4f")
    emit("y_lsb_mv", 1e3 * y_lsb, "%.4f")
    emit("w_lsb_mv", 1e3 * w_lsb, "%.4f")
    emit("x_range_mv", 1e3 * TRIM_HALF_SPAN * x_lsb, "%.3f")
    emit("y_range_mv", 1e3 * TRIM_HALF_SPAN * y_lsb, "%.3f")
    emit("w_range_mv", 1e3 * TRIM_HALF_SPAN * w_lsb, "%.3f")
    emit("x3y_coeff_pct", 100 * params["x3y"], "%.4f")
    emit("xy3_coeff_pct", 100 * params["xy3"], "%.4f")
    emit("x2_coeff_pct", 100 * params["x2"], "%.4f")
    emit("x3_coeff_pct", 100 * params["x3"], "%.4f")
    emit("rt_kohm", rt / 1e3, "%.4f")
    emit("bw_y_mhz", y_pole / 1e6, "%.4g")
    emit("bw_w_mhz", w_pole / 1e6, "%.4g")
    emit("bw_model_mhz", bw_model / 1e6, "%.4g")
    emit("r_out_ohm", r_out, "%.4g")
    emit("w_cm_mv", 1e3 * params["w_cm"], "%.4f")
    emit("swing_high_v", high, "%.4f")
    emit("swing_low_v", low, "%.4f")
    emit("supply_ua", 1e6 * params["supply_current"], "%.2f")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    emit("cpu_s", usage.ru_utime + usage.ru_stime, "%.1f")


def main():
    try:
        bench()
    except MeasureError as e:
        print(f"model.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
