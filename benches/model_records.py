"""Records of rank_product's model that are too long for CI: crossplots, a long
spectrum on Y and the calibration over many offset draws, written to
doc/model_records.md with its plots.

    python3 benches/model_records.py RUNS CORNER...   (make model-records)

RUNS holds one `signoff sim ... model --corner CORNER` run folder a corner; the
model's card and the corner's supply and temperature are read from it.
"""
import math
import os
import random
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_grid_stim  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc", "model_records.md")
CROSS_LEVELS = (-0.4, -0.2, 0.0, 0.2, 0.4)
SPECTRUM_FREQ_HZ = 1e6
SPECTRUM_SETTLE_PERIODS = 2
SPECTRUM_PERIODS = 50
HARMONICS = range(2, 8)
AMPLITUDES_V = (0.1, 0.2, 0.3, 0.4)
DRAWS = 1000
SEED = 1

# offsets before calibration over the cal bench's 24 mismatch runs (8 samples at each
# of three corners), least and greatest, in mV, as the README's table gives them
OFFSETS_BEFORE_MV = {"x": (-8.5043, 10.497), "y": (-1.2576, 1.1569), "w": (-9.0058, 14.117)}
RANGE_IN_SIGMA_24 = 3.895   # expected range of 24 normal draws, in standard deviations
FIGURES = ("agree_pct", "hd3_dbc", "k_gain", "bw_model_mhz")
COLOURS = ("#1f4e9c", "#2c9c4a", "#444444", "#d08a1c", "#c0392b")


def offset_sigma_mv(name):
    low, high = OFFSETS_BEFORE_MV[name]
    return (high - low) / RANGE_IN_SIGMA_24


def read_run(runs, corner):
    """The model card, supply, temperature and printed figures of one corner's run."""
    d = os.path.join(runs, corner, "spec", "model", corner)
    card = os.path.join(d, model.CARD)
    if not os.path.isfile(card):
        raise MeasureError(f"no model card {card}: run the model bench at {corner} first")
    params = {}
    for line in open(card):
        m = re.match(r"^\+\s*(\w+)=(\S+)\s*$", line)
        if m:
            params[m.group(1)] = float(m.group(2))
    if "k" not in params or "w_pole" not in params:
        raise MeasureError(f"{card}: not a model card")
    header = open(os.path.join(d, "header.spice")).read()
    vdd = re.search(r"^\.param vdd=(\S+)", header, re.M)
    temp = re.search(r"^\.temp (\S+)", header, re.M)
    if not vdd or not temp:
        raise MeasureError(f"{d}/header.spice: no supply or temperature")
    figures = {}
    for line in open(os.path.join(d, "command.log")):
        m = re.match(r"^(\w+) = (\S+)$", line.strip())
        if m and m.group(1) in FIGURES:
            figures[m.group(1)] = float(m.group(2))
    if set(figures) != set(FIGURES):
        raise MeasureError(f"{d}/command.log: figures missing")
    return {"params": params, "vdd": float(vdd.group(1)), "temp": float(temp.group(1)),
            "figures": figures, "dir": d}


def run_model(work, name, run, x_source, y_source, control, outputs):
    osdi = os.path.join(ROOT, model.OSDI)
    deck = model.model_deck(name, osdi, run["vdd"], run["temp"], run["params"],
                            x_source, y_source, control)
    model.run_deck(work, name, deck, outputs)


def crossplot(work, run):
    """W against X at five Y, and against Y at five X: (level, [(v, w)]) lists."""
    out = {}
    for swept, held in (("x", "y"), ("y", "x")):
        control = f"""dc v{swept} -0.4 0.4 0.01 v{held} -0.4 0.4 0.2
let w = v(wp) - v(wn)
wrdata cross_{swept}.txt v({swept}d) v({held}d) w
"""
        run_model(work, f"cross_{swept}", run, "vx xd 0 0", "vy yd 0 0", control,
                  [f"cross_{swept}.txt"])
        rows = model.read_table(os.path.join(work, f"cross_{swept}.txt"), 3, 81 * 5)
        curves = []
        for level in CROSS_LEVELS:
            pts = [(r[1], r[3]) for r in rows if abs(r[2] - level) < 1e-6]
            if len(pts) != 81:
                raise MeasureError(f"crossplot on {swept}: {len(pts)} points at {level} V")
            curves.append((level, pts))
        out[swept] = curves
    return out


def line_deviation_pct(points):
    slope, intercept = model.line_fit([v for v, _ in points], [w for _, w in points])
    worst = max(abs(w - slope * v - intercept) for v, w in points)
    return slope, intercept, 100 * worst / model.FULL_SCALE_V


def spectrum(work, run, amplitude):
    """Harmonics of W against its fundamental, in dBc, sine on Y and X at +0.4 V."""
    f = SPECTRUM_FREQ_HZ
    stop = (SPECTRUM_SETTLE_PERIODS + SPECTRUM_PERIODS) / f
    name = f"spectrum_{int(round(amplitude * 1000))}mv"
    control = f"""tran 1n {stop:g} 0 1n
let w = v(wp) - v(wn)
wrdata {name}.txt w
"""
    run_model(work, name, run, "vx xd 0 0.4", f"vy yd 0 sin(0 {amplitude} {f:g})",
              control, [f"{name}.txt"])
    t, (w,) = measure.read_wrdata(os.path.join(work, f"{name}.txt"), 1)
    t0 = SPECTRUM_SETTLE_PERIODS / f
    span = SPECTRUM_PERIODS / f
    first = measure.fourier_amplitude(t, w, f, t0, span, points_per_period=50)
    levels = {}
    for h in HARMONICS:
        a = measure.fourier_amplitude(t, w, h * f, t0, span, points_per_period=50)
        levels[h] = measure.db(max(a, 1e-300) / first)
    return first, levels


def code_reset(prefix, vdd):
    return model.code_alters(prefix, model.RESET_CODE, vdd) + f"\nalter vh{prefix[1]} dc = 0"


def search(prefix, states, vdd):
    """The search logic's six trials on one trim, MSB first, then its half unit.

    states: (x, y) of states A and B, or None for the output trim, whose state B is
    the comparator's swap (the difference is 2*W). A trial bit stays when the
    offset read with it is negative."""
    lines = []
    for bit in range(5, -1, -1):
        lines.append(f"alter v{prefix}{bit} dc = {vdd}")
        if states is None:
            lines += ["alter vx dc = 0", "alter vy dc = 0", "op",
                      "let difference = 2*(v(wp) - v(wn))"]
        else:
            (xa, ya), (xb, yb) = states
            lines += [f"alter vx dc = {xa}", f"alter vy dc = {ya}", "op",
                      "let wa = v(wp) - v(wn)", 'set wa = "$&wa"',
                      f"alter vx dc = {xb}", f"alter vy dc = {yb}", "op",
                      "let difference = $wa - (v(wp) - v(wn))"]
        lines += ["if difference > 0", f"  alter v{prefix}{bit} dc = 0", "end"]
    lines.append(f"alter vh{prefix[1]} dc = {vdd}")
    return "\n".join("  " + line for line in lines)


def calibration(work, run, draws, seed):
    """The search on the model over offset draws: per draw the codes and the grid after."""
    rng = random.Random(seed)
    p = run["params"]
    vdd = run["vdd"]
    sigma = {n: offset_sigma_mv(n) * 1e-3 for n in ("x", "y", "w")}
    drawn = {n: [p[f"{n}_offset"] + rng.gauss(0.0, sigma[n]) for _ in range(draws)]
             for n in ("x", "y", "w")}

    def compose(name, values):
        return "\n".join([f"let {name} = vector({len(values)})"]
                         + [f"let {name}[{n}] = {v:.9g}" for n, v in enumerate(values)])

    ref = model.VREF_V
    code_sum = {prefix: " + ".join(f"{1 << b}*@v{prefix}{b}[dc]" for b in range(6))
                for prefix in ("cx", "cy", "cw")}
    control = f"""set appendwrite
{compose("xos", drawn["x"])}
{compose("yos", drawn["y"])}
{compose("wos", drawn["w"])}
let n = 0
dowhile n < {draws}
  let xo = xos[n]
  let yo = yos[n]
  let wo = wos[n]
  altermod rank_product_model x_offset = $&xo
  altermod rank_product_model y_offset = $&yo
  altermod rank_product_model w_offset = $&wo
{code_reset("cx", vdd)}
{code_reset("cy", vdd)}
{code_reset("cw", vdd)}
{search("cx", ((0, ref), (0, -ref)), vdd)}
{search("cy", ((ref, 0), (-ref, 0)), vdd)}
{search("cw", None, vdd)}
  let cx = ({code_sum["cx"]})/{vdd}
  let cy = ({code_sum["cy"]})/{vdd}
  let cw = ({code_sum["cw"]})/{vdd}
  echo "$&cx $&cy $&cw" >> cal_codes.txt
  dc vx -0.4 0.4 0.1 vy -0.4 0.4 0.1
  let w = v(wp) - v(wn)
  wrdata cal_grid.txt v(xd) v(yd) w
  destroy all
  setplot const
  let n = n + 1
end
"""
    for out in ("cal_codes.txt", "cal_grid.txt"):
        if os.path.exists(os.path.join(work, out)):
            os.remove(os.path.join(work, out))
    run_model(work, "calibration", run, "vx xd 0 0", "vy yd 0 0", control,
              ["cal_codes.txt", "cal_grid.txt"])
    codes = measure.read_marks(os.path.join(work, "cal_codes.txt"), 3 * draws)
    rows = model.read_table(os.path.join(work, "cal_grid.txt"), 3, 81 * draws)
    k = p["k"]
    results = []
    for n in range(draws):
        grid = model.grid_map(model.grid_rows(rows[81 * n:81 * (n + 1)]))
        w = lambda i, j: grid[(i, j)][2]
        error, nonlinearity, _ = measure.grid_errors(v for v in grid.values())
        results.append({
            "codes": [int(round(c)) for c in codes[3 * n:3 * n + 3]],
            "before_mv": [1e3 * drawn[name][n] for name in ("x", "y", "w")],
            "x_after_mv": 1e3 * (w(4, 8) - w(4, 0)) / (2 * k),
            "y_after_mv": 1e3 * (w(8, 4) - w(0, 4)) / (2 * k),
            "w_after_mv": 1e3 * w(4, 4),
            "error_pct": error, "nonlinearity_pct": nonlinearity})
    return results, sigma


def statistics(values):
    values = list(values)
    rms = math.sqrt(sum(v * v for v in values) / len(values))
    return max(values, key=abs), rms


def percentile(values, share):
    values = sorted(values)
    return values[min(len(values) - 1, int(share * len(values)))]


def magick(mvg, png):
    path = png[:-4] + ".mvg"
    with open(path, "w") as f:
        f.write(mvg)
    r = subprocess.run(["magick", "mvg:" + path, "PNG24:" + png], capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(png):
        raise MeasureError(f"magick could not draw {png}: {r.stderr.strip()}")
    os.remove(path)


def panel(x0, y0, width, height, xr, yr, xticks, yticks, xlabel, ylabel, title, series,
          stems=False, legend_at=0.78):
    """MVG of one plot: series are (points, colour, label); stems draws vertical lines."""
    left, bottom, right, top = x0 + 58, y0 + height - 40, x0 + width - 12, y0 + 26

    def px(v):
        return left + (v - xr[0]) / (xr[1] - xr[0]) * (right - left)

    def py(v):
        return bottom - (v - yr[0]) / (yr[1] - yr[0]) * (bottom - top)

    out = ["stroke '#bbbbbb'", "stroke-width 1", "fill none"]
    for t in xticks:
        out.append(f"line {px(t):.1f},{top} {px(t):.1f},{bottom}")
    for t in yticks:
        out.append(f"line {left},{py(t):.1f} {right},{py(t):.1f}")
    out += ["stroke black", f"rectangle {left},{top} {right},{bottom}"]
    out += ["stroke none", "fill black", "font-size 11"]
    for t in xticks:
        out.append(f"text {px(t) - 12:.1f},{bottom + 15} '{t:g}'")
    for t in yticks:
        out.append(f"text {left - 44},{py(t) + 4:.1f} '{t:g}'")
    out.append(f"text {(left + right) / 2 - 3 * len(xlabel):.1f},{bottom + 32} '{xlabel}'")
    out.append(f"text {x0 + 4},{top - 8} '{ylabel}'")
    out += ["font-size 12", f"text {left + 60},{top - 8} '{title}'"]
    for n, (points, colour, label) in enumerate(series):
        out += [f"stroke '{colour}'", "stroke-width 1.6", "fill none"]
        if stems:
            for v, w in points:
                out.append(f"line {px(v):.1f},{py(yr[0]):.1f} {px(v):.1f},{py(w):.1f}")
        else:
            out.append("polyline " + " ".join(f"{px(v):.1f},{py(w):.1f}" for v, w in points))
        if label:
            out += ["stroke none", f"fill '{colour}'", "font-size 10",
                    f"text {left + legend_at * (right - left):.1f},{top + 14 + 13 * n} '{label}'"]
    return out


def plot(png, width, height, panels):
    mvg = [f"viewbox 0 0 {width} {height}", "fill white", f"rectangle 0,0 {width},{height}",
           "font DejaVu-Sans"]
    for p in panels:
        mvg += p
    magick("\n".join(mvg) + "\n", png)


def crossplot_png(png, curves, corner):
    ticks = [-0.4, -0.2, 0, 0.2, 0.4]
    panels = []
    for n, (swept, held) in enumerate((("x", "y"), ("y", "x"))):
        series = [(pts, COLOURS[m], f"{held.upper()} = {level:+.1f} V")
                  for m, (level, pts) in enumerate(curves[swept])]
        panels.append(panel(n * 380, 0, 380, 330, (-0.4, 0.4), (-0.45, 0.45), ticks, ticks,
                            f"{swept.upper()} (V)", "W (V)",
                            f"W against {swept.upper()}, model at {corner}", series,
                            legend_at=0.38))
    plot(png, 760, 330, panels)


def spectrum_png(png, levels_by_corner):
    series = []
    for n, (corner, (_, levels)) in enumerate(levels_by_corner.items()):
        points = [(h + 0.12 * (n - 1), max(v, -120)) for h, v in levels.items()]
        series.append((points, COLOURS[n], corner))
    p = panel(0, 0, 420, 300, (1.5, 7.5), (-120, -40), list(HARMONICS), [-120, -100, -80, -60, -40],
              "harmonic of 1 MHz", "dBc", "W harmonics, sine on Y, X = +0.4 V", series, stems=True)
    plot(png, 420, 300, [p])


def histogram_png(png, values_by_corner, xlabel, title, xr, bins):
    width = (xr[1] - xr[0]) / bins
    series = []
    top = 0
    for n, (corner, values) in enumerate(values_by_corner.items()):
        counts = [0] * bins
        for v in values:
            counts[min(bins - 1, max(0, int((v - xr[0]) / width)))] += 1
        share = [100.0 * c / len(values) for c in counts]
        top = max(top, max(share))
        points = []
        for b, s in enumerate(share):
            points += [(xr[0] + b * width, s), (xr[0] + (b + 1) * width, s)]
        series.append((points, COLOURS[n], corner))
    ymax = 10 * math.ceil(top / 10)
    xticks = [round(xr[0] + (xr[1] - xr[0]) * k / 4, 3) for k in range(5)]
    p = panel(0, 0, 420, 300, xr, (0, ymax), xticks, [0, ymax / 2, ymax], xlabel,
              "% of draws", title, series)
    plot(png, 420, 300, [p])


def write_doc(corners, runs_dir, records):
    lines = ["# rank_product model records", ""]
    lines += [
        "These records run the Verilog-A model (model/rank_product.va) where a transistor "
        "run would be too long for CI. Its parameters at each corner come from the model "
        "bench at that corner, which simulates the blocks (the extracted core, every other "
        "block as its schematic) and compares the model with the transistors on the DC grid. "
        "Every figure below is from the model.", "",
        "They were made by `make model-records`, which runs "
        "`signoff sim signoff/rank_product.toml model --corner CORNER --samples 0 "
        f"--out {runs_dir}/CORNER` at each corner and then "
        f"`python3 benches/model_records.py {runs_dir} {' '.join(corners)}`.", "",
        "## Model parameters", "",
        "| Parameter | " + " | ".join(corners) + " |",
        "|---|" + "---|" * len(corners)]
    rows = [("Agreement with the transistors on the grid (%FS)", lambda r: r["figures"]["agree_pct"], "%.3f"),
            ("Scale factor k", lambda r: r["params"]["k"], "%.4f"),
            ("X offset at code 32 (mV)", lambda r: 1e3 * (r["params"]["x_offset"] + 0.25 * r["params"]["x_lsb"]), "%.3f"),
            ("Y offset at code 32 (mV)", lambda r: 1e3 * (r["params"]["y_offset"] + 0.25 * r["params"]["y_lsb"]), "%.3f"),
            ("Output offset at code 32 (mV)", lambda r: 1e3 * (r["params"]["w_offset"] + 0.25 * r["params"]["w_lsb"]), "%.3f"),
            ("x^3*y term at full scale (% of the product)", lambda r: 100 * r["params"]["x3y"], "%.3f"),
            ("x*y^3 term at full scale (% of the product)", lambda r: 100 * r["params"]["xy3"], "%.3f"),
            ("LSB of dac_x, dac_y, dac_w (mV)", lambda r: "%.3f, %.3f, %.3f" % tuple(
                1e3 * r["params"][n] for n in ("x_lsb", "y_lsb", "w_lsb")), None),
            ("Y path and output poles (MHz)", lambda r: "%.1f, %.1f" % (
                r["params"]["y_pole"] / 1e6, r["params"]["w_pole"] / 1e6), None),
            ("Product bandwidth on Y, X = +0.4 V (MHz)", lambda r: r["figures"]["bw_model_mhz"], "%.2f")]
    for label, get, fmt in rows:
        cells = [get(records[c]["run"]) if fmt is None else fmt % get(records[c]["run"]) for c in corners]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")

    lines += ["", "## Crossplots", "",
              "W is swept against one input from -0.4 to +0.4 V in 10 mV steps, with the other "
              "held at five levels and every trim at code 32. The table gives each curve's slope "
              "and its largest deviation from its own best-fit line, in % of full scale.", "",
              f"![W against X and Y, model at {corners[0]}](model_crossplot.png)", "",
              "| Curve | " + " | ".join(f"{c} slope, deviation" for c in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for swept, held in (("x", "y"), ("y", "x")):
        for m, level in enumerate(CROSS_LEVELS):
            cells = []
            for c in corners:
                slope, _, dev = line_deviation_pct(records[c]["cross"][swept][m][1])
                cells.append(f"{slope:+.4f}, {dev:.3f}")
            lines.append(f"| W against {swept.upper()}, {held.upper()} = {level:+.1f} V | "
                         + " | ".join(cells) + " |")

    lines += ["", "## Spectrum on Y", "",
              f"A sine of 0.4 V amplitude at {SPECTRUM_FREQ_HZ / 1e6:g} MHz drives Y with X at "
              f"+0.4 V; the harmonics of W are taken over {SPECTRUM_PERIODS} periods after "
              f"{SPECTRUM_SETTLE_PERIODS}, with a 1 ns time step. The model's Y path has a cubic term "
              "and none higher, so the harmonics above the third lie at the numerical floor. The "
              "second comes from the Y offset acting on the cubic term.", "",
              "![Harmonics of W](model_spectrum.png)", "",
              "| Harmonic (dBc) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for h in HARMONICS:
        lines.append(f"| {h} | " + " | ".join("%.1f" % records[c]["spectrum"][1][h] for c in corners) + " |")
    lines += ["", f"Third harmonic against the amplitude on Y at {corners[0]}:", "",
              "| Amplitude on Y (V) | HD3 (dBc) |", "|---|---|"]
    for a in AMPLITUDES_V:
        lines.append(f"| {a:.1f} | {records[corners[0]]['hd3_by_amplitude'][a]:.1f} |")

    sigma = records[corners[0]]["sigma"]
    lines += ["", "## Calibration over offset draws", "",
              f"Each of {DRAWS} draws (seed {SEED}) adds to the model's own offsets a normal draw "
              f"of standard deviation {1e3 * sigma['x']:.2f} mV at X, {1e3 * sigma['y']:.2f} mV "
              f"at Y and {1e3 * sigma['w']:.2f} mV at the output. These are the ranges of the "
              "offsets before calibration over the cal bench's 24 mismatch runs, divided by "
              f"{RANGE_IN_SIGMA_24}, the expected range of 24 normal draws. The search logic's "
              "sequence then runs on the model with an ideal comparator (X, then Y, then the "
              "output, six trials each, then the half units), and the 9 by 9 grid is taken "
              "after it. The offsets after are read from the grid: X from W at Y = +/-0.4 V, "
              "Y from W at X = +/-0.4 V, the output at X = Y = 0.", "",
              "![Output offset after calibration](model_calibration.png)", "",
              "| Over the draws | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    cal_rows = [
        ("X offset after, worst and rms (mV)", "x_after_mv"),
        ("Y offset after, worst and rms (mV)", "y_after_mv"),
        ("Output offset after, worst and rms (mV)", "w_after_mv")]
    for label, key in cal_rows:
        cells = []
        for c in corners:
            worst, rms = statistics(r[key] for r in records[c]["cal"])
            cells.append(f"{worst:+.3f}, {rms:.3f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    for label, key in (("Nonlinearity after, worst and 99th percentile (%FS)", "nonlinearity_pct"),
                       ("Error against Rf/Rd*X*Y/Vref, worst and 99th percentile (%FS)", "error_pct")):
        cells = []
        for c in corners:
            values = [r[key] for r in records[c]["cal"]]
            cells.append(f"{max(values):.3f}, {percentile(values, 0.99):.3f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    cells = []
    for c in corners:
        railed = sum(1 for r in records[c]["cal"] if any(code in (0, 63) for code in r["codes"]))
        cells.append(str(railed))
    lines.append("| Draws with a code at 0 or 63 | " + " | ".join(cells) + " |")
    lines += ["", "The output offset after calibration must stay within 1 % of full scale "
              "(4 mV). The search on the model has no comparator offset or noise, so these "
              "residuals are the trims' quantization and the model's own terms alone.", ""]
    with open(DOC, "w") as f:
        f.write("\n".join(lines))


def main(argv):
    if len(argv) < 3:
        print("usage: model_records.py RUNS CORNER...", file=sys.stderr)
        return 2
    runs_dir, corners = argv[1], argv[2:]
    try:
        records = {}
        for corner in corners:
            run = read_run(runs_dir, corner)
            work = os.path.join(runs_dir, "records", corner)
            os.makedirs(work, exist_ok=True)
            rec = {"run": run, "cross": crossplot(work, run),
                   "spectrum": spectrum(work, run, 0.4)}
            if corner == corners[0]:
                rec["hd3_by_amplitude"] = {a: spectrum(work, run, a)[1][3] for a in AMPLITUDES_V}
            rec["cal"], rec["sigma"] = calibration(work, run, DRAWS, SEED)
            records[corner] = rec
            print(f"model_records: {corner} done", file=sys.stderr)
        doc_dir = os.path.dirname(DOC)
        crossplot_png(os.path.join(doc_dir, "model_crossplot.png"), records[corners[0]]["cross"],
                      corners[0])
        spectrum_png(os.path.join(doc_dir, "model_spectrum.png"),
                     {c: records[c]["spectrum"] for c in corners})
        histogram_png(os.path.join(doc_dir, "model_calibration.png"),
                      {c: [r["w_after_mv"] for r in records[c]["cal"]] for c in corners},
                      "output offset after calibration (mV)", "Output offset after, model",
                      (-1.0, 1.0), 40)
        write_doc(corners, runs_dir, records)
    except MeasureError as e:
        print(f"model_records.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
