"""The datasheet's curves, from the runs that `make datasheet-plots` leaves in build/datasheet.

python doc/datasheet_plots.py RUNS OUTDIR writes crossplot.png, ac_y.png, calibration.png and
scale_temp.png into OUTDIR. Every curve comes from a transistor-level run with the extracted core.
"""
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import gen_grid_stim  # noqa: E402
import measure  # noqa: E402

CORNERS = ("tt_1v80_27c", "ss_1v62_0c", "ff_1v98_85c")
FIVE = (-0.4, -0.2, 0.0, 0.2, 0.4)
SIZE = (5.2, 3.4)


def save(fig, png):
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def run_dir(runs, bench, corner):
    path = os.path.join(runs, bench, corner, "spec", bench, corner)
    if not os.path.isdir(path):
        raise measure.MeasureError(f"no run folder {path}")
    return path


def figures(path):
    """name = number lines of a run's log."""
    out = {}
    with open(path) as f:
        for line in f:
            name, sep, value = line.partition(" = ")
            if sep:
                try:
                    out[name.strip()] = float(value)
                except ValueError:
                    pass
    return out


def crossplot(runs, png):
    d = run_dir(runs, "cal", "tt_1v80_27c")
    pts = measure.grid_points(os.path.join(d, "cal_grid_xyw.txt"), gen_grid_stim.STAIRS["cal"])
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.4), sharey=True)
    for level in FIVE:
        row = sorted((x, w) for x, y, w in pts if abs(y - level) < 0.02)
        left.plot([p[0] for p in row], [p[1] for p in row], "o-", ms=3, label=f"Y = {level:+.1f} V")
        col = sorted((y, w) for x, y, w in pts if abs(x - level) < 0.02)
        right.plot([p[0] for p in col], [p[1] for p in col], "o-", ms=3, label=f"X = {level:+.1f} V")
    left.set_xlabel("X (V)")
    right.set_xlabel("Y (V)")
    left.set_ylabel("W (V)")
    for ax in (left, right):
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    fig.suptitle("Calibrated product, tt_1v80_27c, extracted core", fontsize=9)
    save(fig, png)


def ac_response(runs, png):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        t, (g,) = measure.read_wrdata(os.path.join(run_dir(runs, "ac", corner), "ac_y.txt"), 1)
        ax.semilogx(t, [20 * math.log10(v / g[0]) for v in g], label=corner)
    ax.axhline(-3, color="grey", lw=0.5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("W / Y, relative to DC (dB)")
    ax.set_ylim(-20, 3)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Y to W at X = +0.4 V, reset codes, extracted core", fontsize=9)
    save(fig, png)


def calibration(runs, png):
    d = run_dir(runs, "cal", "tt_1v80_27c")
    t, (kx, ky, kw) = measure.read_wrdata(os.path.join(d, "cal_codes.txt"), 3)
    tw, (w,) = measure.read_wrdata(os.path.join(d, "cal_ft.txt"), 1)
    span = (9.5e-6, 28e-6)
    pick = [i for i, v in enumerate(t) if span[0] <= v <= span[1]]
    pickw = [i for i, v in enumerate(tw) if span[0] <= v <= span[1]]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.8, 4.4), sharex=True)
    for name, code in (("code_x", kx), ("code_y", ky), ("code_w", kw)):
        top.step([t[i] * 1e6 for i in pick], [code[i] for i in pick], where="post", label=name)
    top.set_ylabel("code")
    top.set_ylim(-2, 65)
    top.legend(fontsize=7, ncol=3)
    bottom.plot([tw[i] * 1e6 for i in pickw], [w[i] * 1e3 for i in pickw], lw=0.6)
    bottom.set_ylabel("W (mV)")
    bottom.set_xlabel("time (us); reset released at 10 us")
    for ax in (top, bottom):
        ax.grid(True, lw=0.3)
    top.set_title("Calibration, tt_1v80_27c, no mismatch, decision noise, extracted core", fontsize=9)
    save(fig, png)


def scale_temperature(runs, png):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        f = figures(os.path.join(run_dir(runs, "drift", corner), "post.log"))
        temps = (0, 27, 85)
        sf = [f.get(f"sf_{c}c") for c in temps]
        if None in sf:
            raise measure.MeasureError(f"drift {corner}: scale factor missing")
        ax.plot(temps, [100 * (v / sf[1] - 1) for v in sf], "o-", label=corner)
    ax.axhline(3, color="grey", lw=0.5)
    ax.axhline(-3, color="grey", lw=0.5)
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("scale factor change from 27 C (%)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title("Scale factor, reset codes, extracted core", fontsize=9)
    save(fig, png)


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet_plots.py RUNS OUTDIR", file=sys.stderr)
        return 2
    runs, out = argv[1], argv[2]
    try:
        crossplot(runs, os.path.join(out, "crossplot.png"))
        ac_response(runs, os.path.join(out, "ac_y.png"))
        calibration(runs, os.path.join(out, "calibration.png"))
        scale_temperature(runs, os.path.join(out, "scale_temp.png"))
    except measure.MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
