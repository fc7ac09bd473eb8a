"""Measurements of rank_product's benches that need more than a meas.

Used as the benches' post script: `python3 benches/measure.py BENCH` reads the
files its deck wrote into $SIGNOFF_DIR and prints "name = number" figures.
Every function raises MeasureError on missing, short or garbled input, and the
command exits non-zero then, so a figure is never printed from bad data.
"""
import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_grid_stim  # noqa: E402  the staircase's timing

FULL_SCALE_V = 0.4      # differential full scale at each input and at the output
VREF_V = 0.4            # the bench's reference, V(refp) - V(refn)
CLOCK_PERIOD_S = 100e-9  # the bench's 10 MHz clock


class MeasureError(Exception):
    """The input cannot give a figure."""


# ---------------------------------------------------------------- input files

def read_wrdata(path, ncols, ordered=True):
    """Read an ngspice wrdata file written with wr_singlescale: per row, the time
    and then one value per vector. Returns (t, [v1, v2, ...]). ordered=False
    takes a scale that may restart (a nested .dc sweep)."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    t, cols = [], [[] for _ in range(ncols)]
    with open(path) as f:
        for n, line in enumerate(f, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                nums = [float(x) for x in fields]
            except ValueError:
                raise MeasureError(f"{path}:{n}: unparsed line {line.strip()!r}")
            if len(nums) != ncols + 1:
                raise MeasureError(f"{path}:{n}: {len(nums)} columns, expected {ncols + 1}")
            if any(math.isnan(x) or math.isinf(x) for x in nums):
                raise MeasureError(f"{path}:{n}: not a number")
            t.append(nums[0])
            for k in range(ncols):
                cols[k].append(nums[k + 1])
    if len(t) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    for a, b in zip(t, t[1:]):
        if ordered and b < a:
            raise MeasureError(f"{path}: time runs backwards")
    return t, cols


def read_marks(path, count):
    """A line of numbers the deck echoed into a file (times and levels it used)."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing marks file {path}")
    fields = open(path).read().split()
    try:
        vals = [float(x) for x in fields]
    except ValueError:
        raise MeasureError(f"{path}: unparsed marks {fields!r}")
    if len(vals) != count:
        raise MeasureError(f"{path}: {len(vals)} marks, expected {count}")
    if any(math.isnan(x) or math.isinf(x) for x in vals):
        raise MeasureError(f"{path}: a mark is not a number")
    return vals


# ---------------------------------------------------------------- command benches

FAILED_RUN = ("simulation(s) aborted", "Error", "Fatal", "Timestep too small",
              "singular matrix", "no convergence")


def run_deck(d, name, text, outputs=(), failed=FAILED_RUN):
    """Write deck name.sp into d and run it; a non-zero exit, a log line holding one of
    failed or a missing file of outputs fails. Returns the log's text."""
    deck = os.path.join(d, name + ".sp")
    log = os.path.join(d, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    for out in outputs:
        if os.path.exists(os.path.join(d, out)):
            os.remove(os.path.join(d, out))
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=d, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    text = open(log, errors="replace").read()
    if rc != 0:
        raise MeasureError(f"{name}: ngspice exit status {rc} (see {log})")
    for line in text.splitlines():
        if any(mark in line for mark in failed):
            raise MeasureError(f"{name}: {line.strip()} (see {log})")
    for out in outputs:
        if not os.path.isfile(os.path.join(d, out)):
            raise MeasureError(f"{name}: no {out} (see {log})")
    return text


# ---------------------------------------------------------------- waveforms

def interp(t, v, x):
    """Linear interpolation of v(t) at x, inside the record only."""
    if x < t[0] or x > t[-1]:
        raise MeasureError(f"time {x:g} outside the record {t[0]:g}..{t[-1]:g}")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= x:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1] (trapezoidal on the simulator's points)."""
    if not t1 > t0:
        raise MeasureError("empty averaging window")
    pts = [(t0, interp(t, v, t0))]
    pts += [(a, b) for a, b in zip(t, v) if t0 < a < t1]
    pts.append((t1, interp(t, v, t1)))
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return area / (t1 - t0)


def crossings(t, v, level, rising=True):
    """Times where v crosses level upwards (rising) or downwards."""
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            out.append(t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a) if b != a else t[k])
    return out


def first_crossing(t, v, level, rising=True, after=None):
    for x in crossings(t, v, level, rising):
        if after is None or x > after:
            return x
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}"
                       + (f" after {after:g}" if after is not None else ""))


def count_cycles(t, clk, t_start, t_end, level):
    """Rising clock edges in (t_start, t_end]: cycles from one event to another."""
    if t_end < t_start:
        raise MeasureError("the end comes before the start")
    return sum(1 for x in crossings(t, clk, level, rising=True) if t_start < x <= t_end)


def fourier_amplitude(t, v, freq, t0, span, points_per_period=200):
    """Peak amplitude of the component of v at freq over [t0, t0 + span].

    span must hold a whole number of periods of freq (and of every other tone
    that should not leak in: the bench uses whole periods of its 1 MHz test)."""
    cycles = freq * span
    if freq <= 0 or cycles < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"span {span:g} s is not a whole number of periods of {freq:g} Hz")
    n = int(round(cycles)) * points_per_period
    dt = span / n
    re = im = 0.0
    for k in range(n):
        x = t0 + (k + 0.5) * dt
        y = interp(t, v, x)
        ph = 2 * math.pi * freq * (x - t0)
        re += y * math.cos(ph)
        im += y * math.sin(ph)
    return 2 * math.hypot(re, im) / n


def harmonic_peak(t, v, freq, t0, span, ref, harmonics=15, points_per_period=256):
    """Largest |w - ref| of the waveform made of v's mean and its first `harmonics`
    harmonics of freq over [t0, t0 + span], a whole number of periods. Components
    between the harmonics (step-control ripple, other tones) are left out, except for
    what leaks into the harmonics' bins."""
    cycles = freq * span
    if freq <= 0 or cycles < 1 or abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"span {span:g} s is not a whole number of periods of {freq:g} Hz")
    if t0 < t[0] or t0 + span > t[-1]:
        raise MeasureError(f"span {t0:g}..{t0 + span:g} s outside the record {t[0]:g}..{t[-1]:g}")
    periods = int(round(cycles))
    n = periods * points_per_period
    x = t0 + (np.arange(n) + 0.5) * span / n
    spectrum = np.fft.rfft(np.interp(x, t, v))
    keep = np.zeros_like(spectrum)
    bins = [k * periods for k in range(harmonics + 1) if k * periods < len(spectrum)]
    keep[bins] = spectrum[bins]
    return float(np.max(np.abs(np.fft.irfft(keep, n) - ref)))


def static_feedthrough(points, tolerance=2e-3):
    """Largest |W(X, 0) - W(0, 0)| over the grid's row at Y = 0, in volts."""
    row = [(x, w) for x, y, w in points if abs(y) < tolerance]
    origin = [w for x, w in row if abs(x) < tolerance]
    if len(origin) != 1 or len(row) < 3:
        raise MeasureError(f"the grid has {len(row)} points at Y = 0 and {len(origin)} at the origin")
    return max(abs(w - origin[0]) for x, w in row)


def settle_time(t, v, t_ref, tol_rel):
    """Time after t_ref from which v stays within tol_rel of its final value."""
    final = v[-1]
    if final == 0:
        raise MeasureError("final value is zero: no relative band")
    band = abs(final) * tol_rel
    last_out = None
    for a, b in zip(t, v):
        if a >= t_ref and abs(b - final) > band:
            last_out = a
    if last_out is None:
        return 0.0
    idx = t.index(last_out)
    if idx + 1 >= len(t):
        raise MeasureError("never settles inside the record")
    return t[idx + 1] - t_ref


def db(ratio):
    if ratio <= 0:
        raise MeasureError("dB of a non-positive ratio")
    return 20 * math.log10(ratio)


def worst(values, key=abs):
    """The value of largest key (magnitude by default)."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst of")
    return max(values, key=key)


# ---------------------------------------------------------------- the product

def grid_errors(points, gain=1.0, vref=VREF_V, full_scale=FULL_SCALE_V):
    """points: (x, y, w) in volts. Returns (product_error_pct, nonlinearity_pct, k).

    product error: largest |w - gain*x*y/vref| over the grid, in % of full scale;
    nonlinearity: largest |w - k*x*y| after the least-squares k, in % of full scale."""
    points = list(points)
    if len(points) < 4:
        raise MeasureError("too few grid points")
    sxx = sum((x * y) ** 2 for x, y, _ in points)
    if sxx == 0:
        raise MeasureError("the grid has no product")
    k = sum(x * y * w for x, y, w in points) / sxx
    err = max(abs(w - gain * x * y / vref) for x, y, w in points)
    dev = max(abs(w - k * x * y) for x, y, w in points)
    return 100 * err / full_scale, 100 * dev / full_scale, k


def scale_factor(w_pp, w_pm, w_mp, w_mm, x=FULL_SCALE_V, y=FULL_SCALE_V):
    """Scale factor W/(X*Y) from the four corners, free of the three offsets."""
    return (w_pp - w_pm - w_mp + w_mm) / (4 * x * y)


def drift_pct(sf_by_temp, ref_temp=27):
    """Largest |sf(T)/sf(ref) - 1| in %."""
    if ref_temp not in sf_by_temp or len(sf_by_temp) < 2:
        raise MeasureError("need the reference temperature and another")
    ref = sf_by_temp[ref_temp]
    if ref == 0:
        raise MeasureError("zero scale factor at the reference temperature")
    return worst(100 * (sf / ref - 1) for tt, sf in sf_by_temp.items() if tt != ref_temp)


# ---------------------------------------------------------------- bench posts

def _emit(name, value, fmt="%.6g"):
    if value is None or (isinstance(value, float) and (math.isnan(value) or math.isinf(value))):
        raise MeasureError(f"{name}: no value")
    print(f"{name} = {fmt % value}")


def post_cal(d):
    """cal: cycles to done, the feedthrough's 1 MHz and 2 MHz components and its peak over
    every harmonic, the calibrated grid and its static feedthrough."""
    t, (clk, rst, done) = read_wrdata(os.path.join(d, "cal_logic.txt"), 3)
    tf, (w,) = read_wrdata(os.path.join(d, "cal_ft.txt"), 1)
    ft_t0, ft_periods, w00_from, w00_to = read_marks(os.path.join(d, "cal_marks.txt"), 4)
    half = max(clk) / 2
    t_rel = first_crossing(t, rst, half, rising=True)
    t_done = first_crossing(t, done, half, rising=True, after=t_rel)
    _emit("cal_cycles", count_cycles(t, clk, t_rel, t_done, half), "%d")
    span = round(ft_periods) / 1e6
    a1 = fourier_amplitude(tf, w, 1e6, ft_t0, span)
    a2 = fourier_amplitude(tf, w, 2e6, ft_t0, span)
    _emit("feedthrough_db", db(a1 / FULL_SCALE_V), "%.3f")
    _emit("feedthrough_2f_db", db(a2 / FULL_SCALE_V), "%.3f")
    w00 = window_mean(tf, w, w00_from, w00_to)
    peak = harmonic_peak(tf, w, 1e6, ft_t0, span, w00)
    _emit("feedthrough_peak_mv", 1e3 * peak, "%.4f")
    _emit("feedthrough_peak_db", db(peak / FULL_SCALE_V), "%.3f")
    pts = grid_points(os.path.join(d, "cal_grid_xyw.txt"), gen_grid_stim.STAIRS["cal"])
    err, nl, k = grid_errors(pts)
    _emit("grid_product_error_pct", err, "%.4f")
    _emit("grid_nonlinearity_pct", nl, "%.4f")
    _emit("grid_gain", k * VREF_V, "%.5f")
    static = static_feedthrough(pts)
    _emit("static_feedthrough_mv", 1e3 * static, "%.4f")
    _emit("static_feedthrough_db", db(static / FULL_SCALE_V), "%.3f")


def grid_points(path, stair):
    """The 81 (x, y, w) plateau means of a staircase's record."""
    t, (x, y, w) = read_wrdata(path, 3)
    pts = []
    for _, _, a, b in gen_grid_stim.windows(stair):
        pts.append((window_mean(t, x, a, b), window_mean(t, y, a, b), window_mean(t, w, a, b)))
    return pts


def post_grid(d):
    """grid: product error and nonlinearity from the staircase's plateaus."""
    pts = grid_points(os.path.join(d, "grid_xyw.txt"), gen_grid_stim.STAIRS["grid"])
    err, nl, k = grid_errors(pts)
    _emit("product_error_pct", err, "%.4f")
    _emit("nonlinearity_pct", nl, "%.4f")
    _emit("gain", k * VREF_V, "%.5f")
    pp = [p for p in pts if p[0] > 0.3 and p[1] > 0.3]
    pm = [p for p in pts if p[0] > 0.3 and p[1] < -0.3]
    if not pp or not pm:
        raise MeasureError("no (+,+) or (+,-) corner in the grid")
    _emit("sign_ok", 1 if (pp[0][2] > 0 and pm[0][2] < 0) else 0, "%d")


def post_drift(d):
    """drift: scale factor at each temperature from the four corners."""
    vals = read_marks(os.path.join(d, "drift_marks.txt"), 15)
    sf = {}
    for k in range(3):
        temp, pp, pm, mp, mm = vals[5 * k:5 * k + 5]
        sf[int(round(temp))] = scale_factor(pp, pm, mp, mm)
        _emit(f"sf_{int(round(temp))}c", sf[int(round(temp))] * VREF_V, "%.5f")
    _emit("sf_drift_pct", abs(drift_pct(sf)), "%.4f")


def logic_floor(t, vdd, ref, frac=0.1):
    """Index from which the reference buffer (input at vss) stays below frac of
    vdd to the end of the record: the supply at which the kit's gates have levels."""
    low = [vdd_k > 0 and ref_k < frac * vdd_k for vdd_k, ref_k in zip(vdd, ref)]
    if not low[-1]:
        raise MeasureError("the reference buffer never reads low")
    k = len(low) - 1
    while k > 0 and low[k - 1]:
        k -= 1
    return k


def dead_high_time(t, vdd, ok, ref, ib, frac=0.5):
    """Time that ok reads high (above vdd/2) while ib is below frac of its final
    value, from the logic floor on. An interval counts whole if either end does."""
    final = ib[-1]
    if not final > 0:
        raise MeasureError("no final tail current")
    start = logic_floor(t, vdd, ref)
    if ib[start] >= frac * final:
        raise MeasureError("the tail current is up before the logic has levels")

    def bad(k):
        return ok[k] > vdd[k] / 2 and ib[k] < frac * final

    return sum(t[k] - t[k - 1] for k in range(start + 1, len(t)) if bad(k - 1) or bad(k))


def rise_time(t, vdd, ok, t_ref):
    """Time from t_ref until ok rises above vdd/2 for the last time."""
    excess = [o - v / 2 for o, v in zip(ok, vdd)]
    if not excess[-1] > 0:
        raise MeasureError("bias_ok is low at the end of the record")
    ups = crossings(t, excess, 0.0, rising=True)
    if not ups:
        raise MeasureError("bias_ok never rises")
    return ups[-1] - t_ref


def post_startup(d):
    """startup: settling of the bias current after the supply ramp, and bias_ok
    against the tail current during the 10 us and 200 us ramps."""
    t, (ib,) = read_wrdata(os.path.join(d, "startup_ib.txt"), 1)
    t_fast_end, t_slow_end = read_marks(os.path.join(d, "startup_marks.txt"), 2)
    settle = settle_time(t, ib, t_fast_end, 0.01)

    dead, floors = [], []
    for name, t_end in (("fast", t_fast_end), ("slow", t_slow_end)):
        tr, (vdd, ok, ref, itail) = read_wrdata(os.path.join(d, f"startup_ok_{name}.txt"), 4)
        if not tr[-1] > t_end:
            raise MeasureError(f"the {name} ramp's record ends before the ramp does")
        dead.append(dead_high_time(tr, vdd, ok, ref, itail))
        floors.append(vdd[logic_floor(tr, vdd, ref)])
        if name == "fast":
            rise = rise_time(tr, vdd, ok, t_end)

    _emit("settle_us", settle * 1e6, "%.4f")
    _emit("bias_ua", ib[-1] * 1e6, "%.5g")
    _emit("bias_ok_dead_ns", worst(dead) * 1e9, "%.1f")
    _emit("bias_ok_rise_us", rise * 1e6, "%.4f")
    _emit("logic_floor_v", worst(floors), "%.3f")


SETTLE_TRIMS = ("x", "y", "w")       # three states each: A, B, A
SETTLE_TIMES_NS = (100, 150, 200, 300, 400)
SETTLE_WINDOW_S = 100e-9             # the settled value is the mean of a state's last 100 ns
SETTLE_TOL_V = 0.1e-3                # settle_ns: the latest entry into +/-0.1 mV of it


def settle_errors(t, w, state_s, times_s, window_s=SETTLE_WINDOW_S):
    """Errors of w after each change of state against the settled value of the state
    it enters. States are state_s long, three a trim (A, B, A) in SETTLE_TRIMS order.
    Returns {(trim, "ab" or "ba"): [w(change + x) - settled for x in times_s]}."""
    if state_s < 1e-6 - 1e-12:
        raise MeasureError(f"a state of {state_s:g} s is shorter than 1 us")
    if any(not 0 < x < state_s - window_s for x in times_s):
        raise MeasureError("an instant falls outside its state's unsettled part")
    out = {}
    for k, trim in enumerate(SETTLE_TRIMS):
        for change, state in (("ab", 3 * k + 1), ("ba", 3 * k + 2)):
            start = state * state_s
            end = start + state_s
            settled = window_mean(t, w, end - window_s, end)
            out[(trim, change)] = [interp(t, w, start + x) - settled for x in times_s]
    return out


def settle_within(t, w, start, end, settled, tol):
    """Time after start from which |w - settled| stays within tol up to end; the last
    crossing out of the band is interpolated."""
    if not end > start:
        raise MeasureError("empty settling window")
    pts = [(start, interp(t, w, start))] + [(a, b) for a, b in zip(t, w) if start < a < end]
    pts.append((end, interp(t, w, end)))
    last = None
    for k, (a, b) in enumerate(pts):
        if abs(b - settled) > tol:
            last = k
    if last is None:
        return 0.0
    if last == len(pts) - 1:
        raise MeasureError("not settled by the end of the state")
    (t0, v0), (t1, v1) = pts[last], pts[last + 1]
    e0, e1 = abs(v0 - settled), abs(v1 - settled)
    return t0 + (t1 - t0) * (e0 - tol) / (e0 - e1) - start


def post_settle(d):
    """settle: W after each trim's state changes against its settled value, in mV."""
    t, (w,) = read_wrdata(os.path.join(d, "settle_w.txt"), 1)
    state_ns, sample_ns, latch_ns, y_sample_ns, y_latch_ns = read_marks(
        os.path.join(d, "settle_marks.txt"), 5)
    errs = settle_errors(t, w, state_ns * 1e-9, [x * 1e-9 for x in SETTLE_TIMES_NS])
    for (trim, change), e in errs.items():
        for x, v in zip(SETTLE_TIMES_NS, e):
            _emit(f"{trim}_{change}_{x}ns_mv", 1e3 * v, "%.4f")
    # the Y trim's tracking decisions take longer states than every other decision
    latch_at = {"x": latch_ns, "y": y_latch_ns, "w": latch_ns}
    sample_at = {"x": sample_ns, "y": y_sample_ns, "w": sample_ns}
    latch = abs(worst(settle_errors(t, w, state_ns * 1e-9, [latch_at[trim] * 1e-9])[(trim, "ab")][0]
                      for trim in SETTLE_TRIMS))
    sample = abs(worst(settle_errors(t, w, state_ns * 1e-9, [sample_at[trim] * 1e-9])[(trim, "ba")][0]
                       for trim in SETTLE_TRIMS))
    _emit("latch_err_mv", 1e3 * latch, "%.4f")
    _emit("sample_err_mv", 1e3 * sample, "%.4f")
    _emit("settle_err_mv", 1e3 * max(latch, sample), "%.4f")
    state = state_ns * 1e-9
    times = []
    for k in range(len(SETTLE_TRIMS)):
        for s in (3 * k + 1, 3 * k + 2):
            start, end = s * state, (s + 1) * state
            settled = window_mean(t, w, end - SETTLE_WINDOW_S, end)
            times.append(settle_within(t, w, start, end - SETTLE_WINDOW_S, settled,
                                       SETTLE_TOL_V))
    _emit("settle_ns", 1e9 * max(times), "%.1f")


CALNOISE_POLES_HZ = (20e6, 5.5e6)    # calnoise's hold and compare poles
HELD_NOISE_S = 25e-9                 # the cal and grid benches' noise source holds each value this long


def step_noise_bandwidth(tau, s):
    """Noise bandwidth, in Hz, of a decision whose response to a unit step at tau is s(tau),
    normalised to the response to state B's own step: white noise of one-sided density N0
    gives the decision a variance of N0 times it. s must end at 0 (a step at the latch no
    longer reaches it)."""
    tau, s = np.asarray(tau, float), np.asarray(s, float)
    if len(tau) < 3 or len(tau) != len(s):
        raise MeasureError("too few step times")
    if np.any(np.diff(tau) <= 0):
        raise MeasureError("step times not increasing")
    return float(0.5 * np.sum(np.diff(s) ** 2 / np.diff(tau)))


def held_response(tau, s, hold, phases=25):
    """Least and largest rms response of the decision to a Gaussian source of unit sigma
    whose value is held for `hold`, over `phases` phases of the holds."""
    tau, s = np.asarray(tau, float), np.asarray(s, float)
    if hold <= 0 or phases < 1:
        raise MeasureError("no hold")
    out = []
    for k in range(phases):
        grid = np.arange(tau[0] - hold + k * hold / phases, tau[-1] + hold, hold)
        values = np.interp(grid, tau, s, left=s[0], right=s[-1])
        out.append(np.sqrt(np.sum(np.diff(values) ** 2)))
    return float(min(out)), float(max(out))


def post_comp_step(d):
    """comp_step: the comparator's step response at its latch, its noise bandwidth against
    calnoise's two poles, and its response to the benches' held noise source."""
    cycles_a, cycles_b, t_latch = read_marks(os.path.join(d, "step_marks.txt"), 3)
    path = os.path.join(d, "step_s.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    rows = []
    for n, line in enumerate(open(path), 1):
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{n}: unparsed line {line.strip()!r}")
    # first the reference and gain runs, then one step time a row
    if len(rows) < 4 or len(rows[0]) != 3 or rows[0][0] != 0 or any(len(r) != 2 for r in rows[1:]):
        raise MeasureError(f"{path}: not a reference row and step rows")
    ref, gain = rows[0][1], (rows[0][2] - rows[0][1]) / 1e-3
    if not abs(gain) > 1.0:
        raise MeasureError(f"comparator gain {gain:g} to the latch")
    # a step at the latch reaches it no more: s ends at 0 there
    tau = [r[0] for r in rows[1:]]
    s = [(r[1] - ref) / 1e-3 / gain for r in rows[1:]]
    if tau[-1] > t_latch * (1 + 1e-9):
        raise MeasureError("a step time after the latch")
    if tau[-1] >= t_latch * (1 - 1e-9):
        tau, s = tau[:-1], s[:-1]
    tau.append(t_latch)
    s.append(0.0)
    bw = step_noise_bandwidth(tau, s)
    low, high = held_response(tau, s, HELD_NOISE_S)
    _emit("state_a_cycles", cycles_a, "%d")
    _emit("state_b_cycles", cycles_b, "%d")
    _emit("gain_to_latch", gain, "%.1f")
    _emit("noise_bw_mhz", bw / 1e6, "%.2f")
    _emit("calnoise_bw_mhz", math.pi / 2 * sum(CALNOISE_POLES_HZ) / 1e6, "%.2f")
    _emit("held_least_per_sigma", low, "%.4f")
    _emit("held_most_per_sigma", high, "%.4f")


POSTS = {"cal": post_cal, "grid": post_grid, "drift": post_drift, "startup": post_startup,
         "settle": post_settle, "comp_step": post_comp_step}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print("usage: measure.py " + "|".join(sorted(POSTS)), file=sys.stderr)
        return 2
    d = os.environ.get("SIGNOFF_DIR", ".")
    try:
        POSTS[argv[1]](d)
    except MeasureError as e:
        print(f"measure.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
