"""Tests of benches/measure.py: known answers tight enough to catch a factor of 2,
a swapped edge or sign; worst-of in both orders; missing and garbled input."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def sampled(f, t0, t1, n):
    t = [t0 + (t1 - t0) * k / (n - 1) for k in range(n)]
    return t, [f(x) for x in t]


def write_wrdata(path, t, *cols):
    with open(path, "w") as fh:
        for k, x in enumerate(t):
            fh.write(" ".join(f"{v:.12e}" for v in [x] + [c[k] for c in cols]) + "\n")


def staircase_record(stair, w_of):
    """A record of the staircase's plateaus with W = w_of(x, y)."""
    import gen_grid_stim as g
    lv = g.levels()
    t, xs, ys, ws = [0.0], [0.0], [0.0], [0.0]
    tt = stair.t0
    for x in lv:
        for j, y in enumerate(lv):
            dur = stair.first if j == 0 else stair.step
            for at in (tt + 1e-9, tt + dur / 2, tt + dur):
                t.append(at)
                xs.append(x)
                ys.append(y)
                ws.append(w_of(x, y))
            tt += dur
    t.append(tt + 1e-7)
    xs.append(xs[-1])
    ys.append(ys[-1])
    ws.append(ws[-1])
    return t, xs, ys, ws


# ------------------------------------------------------------------ files

def test_read_wrdata_known(tmp_path):
    p = tmp_path / "d.txt"
    write_wrdata(p, [0.0, 1e-9, 2e-9], [1.0, 2.0, 3.0], [-1.0, -2.0, -3.0])
    t, (a, b) = measure.read_wrdata(str(p), 2)
    assert t == [0.0, 1e-9, 2e-9] and a == [1.0, 2.0, 3.0] and b == [-1.0, -2.0, -3.0]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short.txt",
                                  "wrdata_ragged.txt", "wrdata_nan.txt", "no_such_file.txt"])
def test_read_wrdata_bad_input_fails(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, name), 2)


def test_read_wrdata_wrong_column_count_fails(tmp_path):
    p = tmp_path / "d.txt"
    write_wrdata(p, [0.0, 1e-9], [1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(p), 2)


def test_read_marks(tmp_path):
    p = tmp_path / "m.txt"
    p.write_text("2.75E-05 3\n")
    assert measure.read_marks(str(p), 2) == [2.75e-05, 3.0]
    with pytest.raises(MeasureError):
        measure.read_marks(str(p), 3)
    p.write_text("2.75E-05 abc\n")
    with pytest.raises(MeasureError):
        measure.read_marks(str(p), 2)
    with pytest.raises(MeasureError):
        measure.read_marks(str(tmp_path / "none.txt"), 1)


# ------------------------------------------------------------------ waveforms

def test_fourier_amplitude_known_sine_and_harmonic():
    # 0.3 V at 1 MHz, 0.01 V at 2 MHz, an offset of 0.05 V
    f = lambda x: 0.05 + 0.3 * math.sin(2 * math.pi * 1e6 * x) + 0.01 * math.cos(2 * math.pi * 2e6 * x)
    t, v = sampled(f, 0.0, 5e-6, 20001)
    a1 = measure.fourier_amplitude(t, v, 1e6, 1e-6, 3e-6)
    a2 = measure.fourier_amplitude(t, v, 2e6, 1e-6, 3e-6)
    with pytest.raises(MeasureError):
        measure.fourier_amplitude(t, v, 1e6, 1e-6, 2.5e-6)
    assert a1 == pytest.approx(0.3, rel=2e-3)
    assert a2 == pytest.approx(0.01, rel=2e-2)


def test_harmonic_peak_known():
    # 4 mV at 1 MHz and 1 mV at 2 MHz peak at 4.404 mV; a DC shift of 0.5 mV against the
    # reference adds to it; a 2.5 MHz tone (not a harmonic) is left out
    f = lambda x: (1.0e-3 + 4e-3 * math.sin(2 * math.pi * 1e6 * x)
                   + 1e-3 * math.sin(4 * math.pi * 1e6 * x) + 2e-3 * math.sin(2 * math.pi * 2.5e6 * x))
    t, v = sampled(f, 0.0, 4e-6, 40001)
    assert measure.harmonic_peak(t, v, 1e6, 1e-6, 2e-6, 1.0e-3) == pytest.approx(4.404e-3, rel=2e-3)
    assert measure.harmonic_peak(t, v, 1e6, 1e-6, 2e-6, 0.5e-3) == pytest.approx(4.904e-3, rel=2e-3)
    # the sign of the 2 MHz part moves the peak to the other half-period, not its size
    g = lambda x: 4e-3 * math.sin(2 * math.pi * 1e6 * x) - 1e-3 * math.sin(4 * math.pi * 1e6 * x)
    t, v = sampled(g, 0.0, 4e-6, 40001)
    assert measure.harmonic_peak(t, v, 1e6, 1e-6, 2e-6, 0.0) == pytest.approx(4.404e-3, rel=2e-3)
    with pytest.raises(MeasureError):
        measure.harmonic_peak(t, v, 1e6, 1e-6, 2.5e-6, 0.0)
    with pytest.raises(MeasureError):
        measure.harmonic_peak(t, v, 1e6, 3e-6, 2e-6, 0.0)


def test_static_feedthrough_both_orders():
    levels = [-0.4 + 0.1 * k for k in range(9)]
    pts = [(x, y, 0.5e-3 + 0.01 * x * x * (1 if x < 0 else 0.5) + x * y) for x in levels for y in levels]
    assert measure.static_feedthrough(pts) == pytest.approx(1.6e-3, rel=1e-6)
    pts = [(x, y, 0.5e-3 + 0.01 * x * x * (0.5 if x < 0 else 1) + x * y) for x in reversed(levels)
           for y in levels]
    assert measure.static_feedthrough(pts) == pytest.approx(1.6e-3, rel=1e-6)
    pts = [(x, y, -0.02 * x * x) for x in levels for y in levels]
    assert measure.static_feedthrough(pts) == pytest.approx(3.2e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.static_feedthrough([p for p in pts if not (abs(p[0]) < 1e-9 and abs(p[1]) < 1e-9)])
    with pytest.raises(MeasureError):
        measure.static_feedthrough([p for p in pts if abs(p[1]) > 1e-9])


def test_fourier_outside_record_fails():
    t, v = sampled(lambda x: x, 0.0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.fourier_amplitude(t, v, 1e6, 0.5e-6, 3e-6)


def test_count_cycles_and_edges():
    # 10 MHz square wave from t=0; reset rises at 1.05 us, done at 2.25 us
    period = 100e-9
    t, clk = [], []
    for k in range(60):
        for frac, lvl in ((0.0, 0.0), (0.49, 0.0), (0.5, 1.8), (0.99, 1.8)):
            t.append(k * period + frac * period)
            clk.append(lvl)
    # rising edges at 50 ns + k*100 ns; those in (1.05 us, 2.25 us] are k = 10..21
    assert measure.count_cycles(t, clk, 1.05e-6, 2.25e-6, 0.9) == 12
    with pytest.raises(MeasureError):
        measure.count_cycles(t, clk, 2.25e-6, 1.05e-6, 0.9)


def test_first_crossing_rising_and_falling_differ():
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]
    assert measure.first_crossing(t, v, 0.5, rising=True) == pytest.approx(0.5)
    assert measure.first_crossing(t, v, 0.5, rising=False) == pytest.approx(1.5)
    assert measure.first_crossing(t, v, 0.5, rising=True, after=1) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.first_crossing(t, v, 2.0)


def test_window_mean():
    t, v = sampled(lambda x: 2 * x, 0.0, 1.0, 101)
    assert measure.window_mean(t, v, 0.2, 0.4) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        measure.window_mean(t, v, 0.4, 0.4)


def test_settle_time():
    # exponential approach to 20 (tau 1 us) after t=10 us: within 1 % after 4.605 us
    f = lambda x: 20.0 * (1 - math.exp(-(x - 10e-6) / 1e-6)) if x > 10e-6 else 0.0
    t, v = sampled(f, 0.0, 40e-6, 40001)
    assert measure.settle_time(t, v, 10e-6, 0.01) == pytest.approx(4.605e-6, rel=2e-3)
    t2, v2 = sampled(lambda x: 0.0, 0.0, 1.0, 5)
    with pytest.raises(MeasureError):
        measure.settle_time(t2, v2, 0.0, 0.01)


def test_worst_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0]) == -3.0
    assert measure.worst([-3.0, 3.5]) == 3.5
    assert measure.worst([3.5, -3.0]) == 3.5
    with pytest.raises(MeasureError):
        measure.worst([])


def test_db():
    assert measure.db(0.01) == pytest.approx(-40.0)
    with pytest.raises(MeasureError):
        measure.db(0.0)


# ------------------------------------------------------------------ product

def grid(k, wos=0.0, cubic=0.0):
    lv = [-0.4 + 0.1 * i for i in range(9)]
    return [(x, y, k * x * y + wos + cubic * (x * y) ** 3) for x in lv for y in lv]


def test_grid_errors_exact_product():
    err, nl, k = measure.grid_errors(grid(2.5))
    assert err == pytest.approx(0.0, abs=1e-9) and nl == pytest.approx(0.0, abs=1e-9)
    assert k == pytest.approx(2.5)


def test_grid_errors_gain_error_not_nonlinear():
    # 5 % low gain: product error 5 % of full scale at the corner, no nonlinearity
    err, nl, k = measure.grid_errors(grid(2.5 * 0.95))
    assert err == pytest.approx(5.0, rel=1e-6)
    assert nl == pytest.approx(0.0, abs=1e-9)
    # a swapped sign is a 200 % error
    err2, _, k2 = measure.grid_errors(grid(-2.5))
    assert err2 == pytest.approx(200.0, rel=1e-6) and k2 < 0


def test_grid_errors_offset_shows_as_nonlinearity():
    # a 1 mV output offset is 0.25 % of full scale, in both figures
    err, nl, _ = measure.grid_errors(grid(2.5, wos=1e-3))
    assert err == pytest.approx(0.25, rel=1e-6)
    assert nl == pytest.approx(0.25, rel=1e-6)


def test_grid_errors_too_few_points_fails():
    with pytest.raises(MeasureError):
        measure.grid_errors([(0.1, 0.1, 0.01)])


def test_scale_factor_cancels_offsets():
    k, xo, yo, wo = 2.5, 3e-3, -2e-3, 5e-3
    w = lambda x, y: k * (x + xo) * (y + yo) + wo
    sf = measure.scale_factor(w(0.4, 0.4), w(0.4, -0.4), w(-0.4, 0.4), w(-0.4, -0.4))
    assert sf == pytest.approx(k)


def test_drift_pct_both_orders():
    assert measure.drift_pct({27: 2.5, 0: 2.5 * 1.02, 85: 2.5 * 0.97}) == pytest.approx(-3.0)
    assert measure.drift_pct({27: 2.5, 85: 2.5 * 0.97, 0: 2.5 * 1.02}) == pytest.approx(-3.0)
    assert measure.drift_pct({0: 2.5 * 1.04, 27: 2.5, 85: 2.5 * 0.99}) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        measure.drift_pct({0: 1.0, 85: 1.0})


# ------------------------------------------------------------------ posts

def run_post(bench, d):
    env = dict(os.environ, SIGNOFF_DIR=str(d))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), bench],
                          env=env, capture_output=True, text=True)


def test_post_drift_prints_figures(tmp_path):
    k = 2.5
    rows = []
    for tc, kk in ((27, k), (0, k * 1.01), (85, k * 0.98)):
        w = lambda x, y: kk * x * y + 1e-3
        rows += [tc, w(.4, .4), w(.4, -.4), w(-.4, .4), w(-.4, -.4)]
    (tmp_path / "drift_marks.txt").write_text(" ".join(f"{v:.10g}" for v in rows) + "\n")
    r = run_post("drift", tmp_path)
    assert r.returncode == 0, r.stderr
    vals = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert float(vals["sf_drift_pct"]) == pytest.approx(2.0, rel=1e-4)
    assert float(vals["sf_27c"]) == pytest.approx(1.0, rel=1e-4)


def test_post_missing_files_fail(tmp_path):
    for bench in ("cal", "grid", "drift", "startup", "settle"):
        r = run_post(bench, tmp_path)
        assert r.returncode != 0
        assert r.stdout.strip() == ""


def test_post_cal_known(tmp_path):
    # clock from t = 0, reset released at 10.0 us, done just after the edge at 21.65 us:
    # rising edges near 50 ns + k*100 ns in (10.0, 21.66] us: k = 100..216, 117 cycles
    period = 100e-9
    t, clk, rst, done = [], [], [], []
    for k in range(260):
        for frac, lvl in ((0.0, 0.0), (0.49, 0.0), (0.5, 1.8), (0.99, 1.8)):
            x = k * period + frac * period
            t.append(x)
            clk.append(lvl)
            rst.append(1.8 if x >= 10.0e-6 else 0.0)
            done.append(1.8 if x >= 21.66e-6 else 0.0)
    write_wrdata(tmp_path / "cal_logic.txt", t, clk, rst, done)
    # W: 0.5 mV at X = Y = 0, then 4 mV at 1 MHz and 1 mV at 2 MHz from 26.5 us
    ft, w = sampled(lambda x: 0.5e-3 + (x > 26.5e-6) * (4e-3 * math.sin(2 * math.pi * 1e6 * (x - 26.5e-6))
                    + 1e-3 * math.sin(2 * math.pi * 2e6 * (x - 26.5e-6))), 26e-6, 31e-6, 5001)
    write_wrdata(tmp_path / "cal_ft.txt", ft, w)
    (tmp_path / "cal_marks.txt").write_text("2.75e-05 3 2.6e-05 2.64e-05\n")
    import gen_grid_stim as g
    k = 2.5 * 1.04          # 4 % high gain, and an x^2 term at y = 0
    write_wrdata(tmp_path / "cal_grid_xyw.txt",
                 *staircase_record(g.STAIRS["cal"], lambda x, y: k * x * y - 0.01 * x * x))
    r = run_post("cal", tmp_path)
    assert r.returncode == 0, r.stderr
    vals = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert int(vals["cal_cycles"]) == 117
    assert float(vals["feedthrough_db"]) == pytest.approx(20 * math.log10(4e-3 / 0.4), abs=0.02)
    assert float(vals["feedthrough_2f_db"]) == pytest.approx(20 * math.log10(1e-3 / 0.4), abs=0.05)
    assert float(vals["feedthrough_peak_mv"]) == pytest.approx(4.404, rel=5e-3)
    assert float(vals["feedthrough_peak_db"]) == pytest.approx(20 * math.log10(4.404e-3 / 0.4), abs=0.05)
    # the x^2 term at y = 0: 1.6 mV at x = +/-0.4 V
    assert float(vals["static_feedthrough_mv"]) == pytest.approx(1.6, rel=1e-3)
    assert float(vals["static_feedthrough_db"]) == pytest.approx(20 * math.log10(1.6e-3 / 0.4), abs=0.01)
    assert float(vals["grid_gain"]) == pytest.approx(1.04, rel=1e-3)
    # the x^2 term is 1.6 mV at x = 0.4, 0.4 % FS; the gain error adds 4 % FS at the corners
    assert float(vals["grid_nonlinearity_pct"]) == pytest.approx(0.4, rel=0.02)
    assert float(vals["grid_product_error_pct"]) == pytest.approx(4.0 + 0.4, rel=0.02)


def test_post_cal_without_grid_record_fails(tmp_path):
    test_post_cal_known(tmp_path)
    os.remove(tmp_path / "cal_grid_xyw.txt")
    r = run_post("cal", tmp_path)
    assert r.returncode != 0
    assert "grid" not in r.stdout


def test_post_grid_known(tmp_path):
    import gen_grid_stim as g
    k = 2.5 * 0.97          # 3 % low gain
    # an even-in-y term: not a product
    t, xs, ys, ws = staircase_record(g.STAIRS["grid"], lambda x, y: k * x * y + 2e-3 * x * y * y)
    write_wrdata(tmp_path / "grid_xyw.txt", t, xs, ys, ws)
    r = run_post("grid", tmp_path)
    assert r.returncode == 0, r.stderr
    vals = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    # gain error: 3 % of full scale at the corners, plus the extra term there
    assert float(vals["product_error_pct"]) == pytest.approx(100 * (0.03 * 0.4 + 2e-3 * 0.4**3) / 0.4, rel=0.05)
    assert float(vals["gain"]) == pytest.approx(0.97, rel=1e-3)
    assert float(vals["nonlinearity_pct"]) == pytest.approx(100 * 2e-3 * 0.4**3 / 0.4, rel=0.05)
    assert vals["sign_ok"] == "1"


# ------------------------------------------------------------------ start-up

def ramp_record(ok_high, tail_up=12e-6, floor_v=0.3, n=30001, t_stop=30e-6, ok_level=1.0):
    """A 10 us supply ramp to 1.8 V; the reference buffer reads half of vdd below
    floor_v and 0 above; the tail current steps from 0 to 15 uA at tail_up;
    l_bias_ok is ok_level*vdd inside the (start, end) windows of ok_high."""
    t = [t_stop * k / (n - 1) for k in range(n)]
    vdd = [1.8 * min(x / 10e-6, 1.0) for x in t]
    ref = [v / 2 if v < floor_v else 0.0 for v in vdd]
    ib = [15e-6 if x >= tail_up else 0.0 for x in t]
    ok = [ok_level * v if any(a <= x < b for a, b in ok_high) else 0.0 for x, v in zip(t, vdd)]
    return t, vdd, ok, ref, ib


def test_logic_floor_known():
    t, vdd, ok, ref, ib = ramp_record([])
    k = measure.logic_floor(t, vdd, ref)
    assert vdd[k] == pytest.approx(0.3, abs=1e-3)


def test_logic_floor_after_last_high_reference():
    t, vdd, ok, ref, ib = ramp_record([])
    ref = [v / 2 if (v < 0.3 or 0.5 < v < 0.6) else 0.0 for v in vdd]
    assert vdd[measure.logic_floor(t, vdd, ref)] == pytest.approx(0.6, abs=1e-3)


def test_logic_floor_reference_never_low_fails():
    t, vdd, ok, ref, ib = ramp_record([])
    with pytest.raises(MeasureError):
        measure.logic_floor(t, vdd, [v / 2 for v in vdd])


def test_dead_high_time_known():
    # high from 5 to 7 us with the tail at zero: 2 us; high from 12 us on, with the tail up
    t, vdd, ok, ref, ib = ramp_record([(5e-6, 7e-6), (12e-6, 1.0)])
    assert measure.dead_high_time(t, vdd, ok, ref, ib) == pytest.approx(2e-6, abs=3e-9)


def test_dead_high_time_high_only_with_tail_up_is_zero():
    t, vdd, ok, ref, ib = ramp_record([(12e-6, 1.0)])
    assert measure.dead_high_time(t, vdd, ok, ref, ib) == 0.0


def test_dead_high_time_reads_half_of_vdd():
    t, vdd, ok, ref, ib = ramp_record([(5e-6, 7e-6)], ok_level=0.55)
    assert measure.dead_high_time(t, vdd, ok, ref, ib) == pytest.approx(2e-6, abs=3e-9)
    t, vdd, ok, ref, ib = ramp_record([(5e-6, 7e-6)], ok_level=0.45)
    assert measure.dead_high_time(t, vdd, ok, ref, ib) == 0.0


def test_dead_high_time_half_of_final_tail():
    t, vdd, ok, ref, ib = ramp_record([(5e-6, 7e-6)])
    final = ib[-1]
    low = [0.45 * final if 4e-6 <= x < 12e-6 else i for x, i in zip(t, ib)]
    assert measure.dead_high_time(t, vdd, ok, ref, low) == pytest.approx(2e-6, abs=3e-9)
    high = [0.55 * final if 4e-6 <= x < 12e-6 else i for x, i in zip(t, ib)]
    assert measure.dead_high_time(t, vdd, ok, ref, high) == 0.0


def test_dead_high_time_below_floor_not_counted():
    # high from 1 to 1.5 us, at 0.18 to 0.27 V, where the reference has no low
    t, vdd, ok, ref, ib = ramp_record([(1e-6, 1.5e-6), (5e-6, 6e-6)])
    assert measure.dead_high_time(t, vdd, ok, ref, ib) == pytest.approx(1e-6, abs=3e-9)


def test_dead_high_time_bad_records_fail():
    t, vdd, ok, ref, ib = ramp_record([])
    with pytest.raises(MeasureError):
        measure.dead_high_time(t, vdd, ok, ref, [0.0] * len(t))
    with pytest.raises(MeasureError):
        measure.dead_high_time(t, vdd, ok, ref, [15e-6] * len(t))


def test_rise_time_last_rising_edge():
    t, vdd, ok, ref, ib = ramp_record([(5e-6, 7e-6), (11.5e-6, 1.0)])
    assert measure.rise_time(t, vdd, ok, 10e-6) == pytest.approx(1.5e-6, abs=3e-9)


def test_rise_time_low_at_end_or_never_rising_fails():
    t, vdd, ok, ref, ib = ramp_record([(5e-6, 7e-6), (11.5e-6, 20e-6)])
    with pytest.raises(MeasureError):
        measure.rise_time(t, vdd, ok, 10e-6)
    t, vdd, ok, ref, ib = ramp_record([])
    with pytest.raises(MeasureError):
        measure.rise_time(t, vdd, ok, 10e-6)


def write_startup(d, fast, slow, marks="1e-05 2e-04\n"):
    t, ib = sampled(lambda x: 15e-6 * (1 - math.exp(-(x - 10e-6) / 0.5e-6)) if x > 10e-6 else 0.0,
                    0.0, 30e-6, 30001)
    write_wrdata(d / "startup_ib.txt", t, ib)
    (d / "startup_marks.txt").write_text(marks)
    t, vdd, ok, ref, itail = ramp_record(fast)
    write_wrdata(d / "startup_ok_fast.txt", t, vdd, ok, ref, itail)
    t, vdd, ok, ref, itail = ramp_record([(20 * a, 20 * b) for a, b in slow], tail_up=240e-6,
                                         t_stop=600e-6)
    vdd = [1.8 * min(x / 200e-6, 1.0) for x in t]
    ref = [v / 2 if v < 0.3 else 0.0 for v in vdd]
    ok = [1.0 * v if any(20 * a <= x < 20 * b for a, b in slow) else 0.0 for x, v in zip(t, vdd)]
    write_wrdata(d / "startup_ok_slow.txt", t, vdd, ok, ref, itail)


def test_post_startup_known(tmp_path):
    write_startup(tmp_path, [(5e-6, 7e-6), (12.5e-6, 1.0)], [(12e-6, 1.0)])
    r = run_post("startup", tmp_path)
    assert r.returncode == 0, r.stderr
    vals = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert float(vals["settle_us"]) == pytest.approx(0.5 * math.log(100), rel=5e-3)
    assert float(vals["bias_ua"]) == pytest.approx(15.0, rel=1e-3)
    assert float(vals["bias_ok_dead_ns"]) == pytest.approx(2000, abs=3)
    assert float(vals["bias_ok_rise_us"]) == pytest.approx(2.5, abs=3e-3)
    assert float(vals["logic_floor_v"]) == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("fast,slow,dead_ns", [
    ([(5e-6, 6e-6), (12e-6, 1.0)], [(5e-6, 7e-6), (12e-6, 1.0)], 40000),
    ([(5e-6, 7e-6), (12e-6, 1.0)], [(5e-6, 6e-6), (12e-6, 1.0)], 20000),
])
def test_post_startup_worst_of_both_ramps(tmp_path, fast, slow, dead_ns):
    write_startup(tmp_path, fast, slow)
    r = run_post("startup", tmp_path)
    assert r.returncode == 0, r.stderr
    vals = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert float(vals["bias_ok_dead_ns"]) == pytest.approx(dead_ns, rel=2e-3)


@pytest.mark.parametrize("spoil", ["missing_slow", "garbled_fast", "one_mark", "short_slow"])
def test_post_startup_bad_input_fails(tmp_path, spoil):
    write_startup(tmp_path, [(12e-6, 1.0)], [(12e-6, 1.0)])
    if spoil == "missing_slow":
        os.remove(tmp_path / "startup_ok_slow.txt")
    elif spoil == "garbled_fast":
        with open(tmp_path / "startup_ok_fast.txt", "a") as fh:
            fh.write("1e-5 0.9 x 0 1e-6\n")
    elif spoil == "one_mark":
        (tmp_path / "startup_marks.txt").write_text("1e-05\n")
    else:
        lines = open(tmp_path / "startup_ok_slow.txt").read().splitlines()
        (tmp_path / "startup_ok_slow.txt").write_text("\n".join(lines[:len(lines) // 4]) + "\n")
    r = run_post("startup", tmp_path)
    assert r.returncode != 0
    assert r.stdout.strip() == ""


@pytest.mark.parametrize("name,path", [("grid", "grid_stim.spice"), ("cal", "cal_grid_stim.spice")])
def test_grid_stim_is_generated(name, path):
    out = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_grid_stim.py"), name],
                         capture_output=True, text=True, check=True).stdout
    with open(os.path.join(ROOT, "benches", path)) as fh:
        assert fh.read() == out


def test_grid_stim_unknown_name_fails():
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_grid_stim.py"), "nokit"],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert r.stdout == ""


def settle_record(amplitudes, levels, state=1e-6, tau=50e-9, step=1e-9):
    """W over nine states: levels[k] settled, plus amplitudes[k]*exp(-t/tau) after
    state k's start. Each change lands one step after the state's start, as a real
    edge does, so the sample at a state's end still belongs to it."""
    n = int(round((9 * state + 10e-9) / step))
    t = [k * step for k in range(n + 1)]
    w = []
    for x in t:
        k = min(max(int((x - step / 2) / state), 0), 8)
        w.append(levels[k] + amplitudes[k] * math.exp(-(x - k * state) / tau))
    return t, w


SETTLE_LEVELS = [0.3e-3, -0.2e-3, 0.3e-3, 0.5e-3, -0.6e-3, 0.5e-3, 0.1e-3, 0.2e-3, 0.1e-3]


def test_settle_errors_known():
    # A, B, A per trim; distinct amplitudes on every change so a swapped state shows
    amps = [0, 1e-3, -2e-3, 0, 3e-3, -4e-3, 0, 5e-3, -6e-3]
    t, w = settle_record(amps, SETTLE_LEVELS)
    errs = measure.settle_errors(t, w, 1e-6, [100e-9, 200e-9])
    decay = [math.exp(-2), math.exp(-4)]
    for trim, (ab, ba) in zip("xyw", ((1e-3, -2e-3), (3e-3, -4e-3), (5e-3, -6e-3))):
        assert errs[(trim, "ab")] == pytest.approx([ab * d for d in decay], rel=1e-3)
        assert errs[(trim, "ba")] == pytest.approx([ba * d for d in decay], rel=1e-3)


@pytest.mark.parametrize("worst_state", [1, 7])
def test_post_settle_worst_both_orders(tmp_path, worst_state):
    amps = [0, 1e-3, 2e-3, 0, 1e-3, -2e-3, 0, 1e-3, 2e-3]
    amps[worst_state] = -8e-3
    t, w = settle_record(amps, SETTLE_LEVELS)
    write_wrdata(tmp_path / "settle_w.txt", t, w)
    (tmp_path / "settle_marks.txt").write_text("1000 150 100 150 100\n")
    r = run_post("settle", tmp_path)
    assert r.returncode == 0, r.stderr
    vals = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert float(vals["latch_err_mv"]) == pytest.approx(8 * math.exp(-2), rel=2e-3)
    assert float(vals["sample_err_mv"]) == pytest.approx(2 * math.exp(-3), rel=2e-3)
    assert float(vals["settle_err_mv"]) == pytest.approx(8 * math.exp(-2), rel=2e-3)
    trim = "xyw"[worst_state // 3]
    assert float(vals[f"{trim}_ab_100ns_mv"]) == pytest.approx(-8 * math.exp(-2), rel=2e-3)
    assert float(vals["y_ba_400ns_mv"]) == pytest.approx(-2 * math.exp(-8), abs=2e-4)


def test_post_settle_sample_instant_counts(tmp_path):
    amps = [0, 1e-3, 2e-3, 0, 1e-3, -9e-3, 0, 1e-3, 2e-3]
    t, w = settle_record(amps, SETTLE_LEVELS)
    write_wrdata(tmp_path / "settle_w.txt", t, w)
    (tmp_path / "settle_marks.txt").write_text("1000 150 100 150 100\n")
    r = run_post("settle", tmp_path)
    assert r.returncode == 0, r.stderr
    vals = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert float(vals["sample_err_mv"]) == pytest.approx(9 * math.exp(-3), rel=2e-3)
    assert float(vals["settle_err_mv"]) == pytest.approx(9 * math.exp(-3), rel=2e-3)


def test_post_settle_y_instants(tmp_path):
    # the Y trim's pair read at its own, later instants: 250 ns, where a 9 mV change is
    # 9*exp(-5); the other pairs at 150 ns
    amps = [0, 1e-3, 2e-3, 0, 9e-3, -9e-3, 0, 1e-3, 2e-3]
    t, w = settle_record(amps, SETTLE_LEVELS)
    write_wrdata(tmp_path / "settle_w.txt", t, w)
    (tmp_path / "settle_marks.txt").write_text("1000 150 150 250 250\n")
    r = run_post("settle", tmp_path)
    assert r.returncode == 0, r.stderr
    vals = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert float(vals["latch_err_mv"]) == pytest.approx(max(9 * math.exp(-5), math.exp(-3)), rel=2e-3)
    assert float(vals["sample_err_mv"]) == pytest.approx(max(9 * math.exp(-5), 2 * math.exp(-3)), rel=2e-3)


@pytest.mark.parametrize("marks", ["1000 150 100\n", "1000 150 100 150 x\n", "500 150 100 150 100\n",
                                   "1000 150 950 150 100\n", "1000 150 100 150 950\n"])
def test_post_settle_bad_marks_fail(tmp_path, marks):
    t, w = settle_record([0] * 9, SETTLE_LEVELS)
    write_wrdata(tmp_path / "settle_w.txt", t, w)
    (tmp_path / "settle_marks.txt").write_text(marks)
    r = run_post("settle", tmp_path)
    assert r.returncode != 0
    assert "err_mv" not in r.stdout


def test_post_settle_short_record_fails(tmp_path):
    t, w = settle_record([0] * 9, SETTLE_LEVELS)
    n = len(t) * 8 // 9
    write_wrdata(tmp_path / "settle_w.txt", t[:n], w[:n])
    (tmp_path / "settle_marks.txt").write_text("1000 150 100 150 100\n")
    r = run_post("settle", tmp_path)
    assert r.returncode != 0
    assert r.stdout.strip() == ""


def test_settle_within_known():
    t, w = sampled(lambda x: 1e-3 * math.exp(-x / 40e-9), 0.0, 1e-6, 10001)
    x = measure.settle_within(t, w, 0.0, 0.9e-6, 0.0, 0.1e-3)
    assert x == pytest.approx(40e-9 * math.log(10), rel=1e-3)
    # a later excursion sets the time
    t, w = sampled(lambda x: 1e-3 * math.exp(-x / 40e-9) + (0.3e-3 if 500e-9 < x < 520e-9 else 0),
                   0.0, 1e-6, 10001)
    assert measure.settle_within(t, w, 0.0, 0.9e-6, 0.0, 0.1e-3) == pytest.approx(520e-9, abs=0.2e-9)
    assert measure.settle_within(t, w, 600e-9, 0.9e-6, 0.0, 0.1e-3) == 0.0
    with pytest.raises(MeasureError):
        measure.settle_within(t, w, 0.0, 0.9e-6, 1e-3, 0.1e-3)


def test_post_settle_settling_time(tmp_path):
    # the slowest change: 8 mV decaying with 50 ns, into 0.1 mV after 50*ln(80) ns
    amps = [0, 1e-3, 2e-3, 0, 8e-3, -2e-3, 0, 1e-3, 2e-3]
    t, w = settle_record(amps, SETTLE_LEVELS)
    write_wrdata(tmp_path / "settle_w.txt", t, w)
    (tmp_path / "settle_marks.txt").write_text("1000 150 100 150 100\n")
    r = run_post("settle", tmp_path)
    assert r.returncode == 0, r.stderr
    vals = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert float(vals["settle_ns"]) == pytest.approx(50 * math.log(80), abs=1.5)


def test_step_noise_bandwidth_single_pole():
    # a decision that is a single pole of time constant T read at the latch: its step
    # response is 1 - exp(-(t_l - tau)/T), its noise bandwidth pi/2 * 1/(2 pi T) = 1/(4 T)
    T, tl = 10e-9, 600e-9
    tau = [k * 0.05e-9 for k in range(round(tl / 0.05e-9) + 1)]
    s = [1 - math.exp(-(tl - x) / T) for x in tau]
    assert measure.step_noise_bandwidth(tau, s) == pytest.approx(1 / (4 * T), rel=1e-3)
    # twice the time constant, half the bandwidth
    s = [1 - math.exp(-(tl - x) / (2 * T)) for x in tau]
    assert measure.step_noise_bandwidth(tau, s) == pytest.approx(1 / (8 * T), rel=1e-3)
    with pytest.raises(MeasureError):
        measure.step_noise_bandwidth(list(reversed(tau)), s)


def test_held_response_known():
    tau = [k * 1e-9 for k in range(601)]
    # one ideal sample: whatever the phase, one held value reaches the decision
    one = [1.0 if x < 300e-9 else 0.0 for x in tau]
    assert measure.held_response(tau, one, 25e-9) == pytest.approx((1.0, 1.0), abs=1e-9)
    # a sample and a decision 200 ns apart, of opposite sign: two held values
    two = [0.0 if x < 200e-9 else (1.0 if x < 400e-9 else 0.0) for x in tau]
    assert measure.held_response(tau, two, 25e-9) == pytest.approx((math.sqrt(2), math.sqrt(2)), abs=1e-9)
    # a ramp over 50 ns spreads over two or three holds: less than one at some phases
    ramp = [min(max((300e-9 - x) / 50e-9, 0.0), 1.0) for x in tau]
    low, high = measure.held_response(tau, ramp, 25e-9)
    assert low < high < 1.0
    with pytest.raises(MeasureError):
        measure.held_response(tau, one, 0.0)


def write_step_record(path, marks, rows):
    (path / "step_marks.txt").write_text(marks)
    (path / "step_s.txt").write_text("".join(" ".join(f"{v:.9e}" for v in r) + "\n" for r in rows))


def test_post_comp_step_known(tmp_path):
    # latch at 550 ns; a gain of 800 to the latch; an ideal sample at 380 ns and a single
    # pole of 20 ns from 400 ns
    ref, gain, tl, T = 0.01, 800.0, 550e-9, 20e-9
    rows = [[0.0, ref, ref + gain * 1e-3]]
    for k in range(0, 175):
        x = 200e-9 + 2e-9 * k
        sv = 0.0 if x < 380e-9 else (1.0 if x < 400e-9 else 1 - math.exp(-(tl - x) / T))
        rows.append([x, ref + gain * 1e-3 * sv])
    write_step_record(tmp_path, "2 2 5.5e-07\n", rows)
    r = run_post("comp_step", tmp_path)
    assert r.returncode == 0, r.stderr
    vals = dict(l.split(" = ") for l in r.stdout.strip().splitlines())
    assert float(vals["gain_to_latch"]) == pytest.approx(800.0, rel=1e-6)
    assert float(vals["calnoise_bw_mhz"]) == pytest.approx(40.06, abs=0.01)
    # the jump at 380 ns on a 2 ns grid, 1/(2*2 ns), plus the pole's 1/(4 T)
    assert float(vals["noise_bw_mhz"]) == pytest.approx((1 / 4e-9 + 1 / (4 * T)) / 1e6, rel=0.05)
    # the sample's 2 ns edge can fall between two holds, splitting its weight
    assert 0.9 < float(vals["held_least_per_sigma"]) < float(vals["held_most_per_sigma"]) < 1.5


@pytest.mark.parametrize("text", ["", "0 1 2\n1e-9 1\n", "0 1 2\n1e-9 1\n2e-9 x\n3e-9 1\n",
                                  "1e-9 1 2\n1e-9 1\n2e-9 1\n3e-9 1\n"])
def test_post_comp_step_bad_input_fails(tmp_path, text):
    (tmp_path / "step_marks.txt").write_text("2 2 5.5e-07\n")
    (tmp_path / "step_s.txt").write_text(text)
    r = run_post("comp_step", tmp_path)
    assert r.returncode != 0
    assert "noise_bw_mhz" not in r.stdout
