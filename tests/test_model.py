"""Tests of benches/model.py: the product fit, trims, poles, the agreement and HD3
figures, input files and failed runs, and the compiled model against its equation."""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gen_grid_stim  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LEVELS = gen_grid_stim.levels()

KNOWN = {"k": 1.03, "x_offset": 2.5e-3, "y_offset": -1.2e-3, "w_offset": 0.7e-3,
         "x3y": 0.012, "xy3": -0.008, "x2": 0.004, "x3": -0.002}


def grid_of(p):
    return [(x, y, model.product(p, x, y)) for x in LEVELS for y in LEVELS]


def test_fit_recovers_known_parameters():
    fitted, worst = model.fit_product(grid_of(KNOWN))
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4, abs=1e-9), name
    assert worst < 1e-9


def test_fit_keeps_signs():
    flipped = dict(KNOWN, k=-KNOWN["k"], x3y=-KNOWN["x3y"], xy3=-KNOWN["xy3"])
    fitted, _ = model.fit_product(grid_of(flipped))
    assert fitted["k"] == pytest.approx(-1.03, rel=1e-4)
    assert fitted["x3y"] == pytest.approx(-0.012, rel=1e-3)
    assert fitted["xy3"] == pytest.approx(0.008, rel=1e-3)


def test_fit_half_gain_is_seen():
    fitted, _ = model.fit_product(grid_of(dict(KNOWN, k=KNOWN["k"] / 2)))
    assert fitted["k"] == pytest.approx(0.515, rel=1e-4)


def test_fit_residual_of_an_unmodelled_term():
    # x^5*y at 0.5 % of the product at full scale is left over, not absorbed
    points = [(x, y, w + 0.005 * 1.03 * 0.4 * (x / 0.4) ** 5 * (y / 0.4))
              for x, y, w in grid_of(KNOWN)]
    _, worst = model.fit_product(points)
    assert 0.1e-3 < worst < 2e-3


def test_fit_without_product_fails():
    with pytest.raises(MeasureError):
        model.fit_product([(x, y, 1e-3) for x in LEVELS for y in LEVELS])
    with pytest.raises(MeasureError):
        model.fit_product(grid_of(KNOWN)[:10])


def test_line_fit():
    slope, intercept = model.line_fit([-1.0, 0.0, 1.0, 2.0], [-3.0, -1.0, 1.0, 3.0])
    assert slope == pytest.approx(2.0) and intercept == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        model.line_fit([1.0], [1.0])


def test_slope_and_trim_lsb():
    p = dict(KNOWN, x3y=0.0, xy3=0.0, x2=0.0, x3=0.0)
    # dW/dX at Y = 0.4 is k*(Y + y_offset)/Vref
    s = model.slope(p, 0.0, 0.4, "x")
    assert s == pytest.approx(1.03 * (0.4 - 1.2e-3) / 0.4, rel=1e-6)
    # 63 LSB of 1.1 mV at X move W by 63*1.1 mV*s
    assert model.trim_lsb(0.1, 0.1 + 63 * 1.1e-3 * s, s) == pytest.approx(1.1e-3, rel=1e-9)
    with pytest.raises(MeasureError):
        model.trim_lsb(0.1 + 63 * 1.1e-3 * s, 0.1, s)
    with pytest.raises(MeasureError):
        model.trim_lsb(0.0, 0.1, 0.0)
    with pytest.raises(MeasureError):
        model.slope(p, 0.0, 0.0, "z")


def single_pole(f, pole):
    return 1 / math.sqrt(1 + (f / pole) ** 2)


def test_corner_frequency_of_a_single_pole():
    freqs = [1e5 * 10 ** (k / 20) for k in range(81)]
    mags = [40e3 * single_pole(f, 21e6) for f in freqs]
    assert model.corner_frequency(freqs, mags) == pytest.approx(21e6, rel=0.01)
    with pytest.raises(MeasureError):
        model.corner_frequency(freqs[:20], mags[:20])
    with pytest.raises(MeasureError):
        model.corner_frequency([1e6], [1.0])


def test_pole_from_magnitude():
    assert model.pole_from_magnitude(20e6, single_pole(20e6, 75e6)) == pytest.approx(75e6)
    assert model.pole_from_magnitude(20e6, 1 / math.sqrt(2)) == pytest.approx(20e6)
    for bad in (1.0, 1.2, 0.0):
        with pytest.raises(MeasureError):
            model.pole_from_magnitude(20e6, bad)


def test_interp_log():
    assert model.interp_log([1e6, 1e8], [1.0, 3.0], 1e7) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        model.interp_log([1e6, 1e8], [1.0, 3.0], 2e8)


def test_agreement_known_difference():
    transistors = grid_of(KNOWN)
    shifted = [(x, y, w + 1e-3) for x, y, w in transistors]
    pct, _, _ = model.agreement(shifted, transistors)
    assert pct == pytest.approx(0.25)


def test_agreement_picks_the_worst_in_both_orders():
    transistors = grid_of(KNOWN)
    for first, second in ((2e-3, -3e-3), (-3e-3, 2e-3)):
        model_points = list(transistors)
        x, y, w = model_points[5]
        model_points[5] = (x, y, w + first)
        x, y, w = model_points[70]
        model_points[70] = (x, y, w + second)
        pct, at_x, at_y = model.agreement(model_points, transistors)
        assert pct == pytest.approx(0.75)
        where = 5 if abs(first) > abs(second) else 70
        assert (at_x, at_y) == (transistors[where][0], transistors[where][1])


def test_agreement_pairs_points_by_level_not_by_order():
    transistors = grid_of(KNOWN)
    pct, _, _ = model.agreement(list(reversed(transistors)), transistors)
    assert pct == pytest.approx(0.0, abs=1e-12)


def test_agreement_sign_slip_is_large():
    transistors = grid_of(KNOWN)
    pct, _, _ = model.agreement(grid_of(dict(KNOWN, k=-KNOWN["k"])), transistors)
    assert pct > 200


def test_agreement_incomplete_or_off_grid_fails():
    transistors = grid_of(KNOWN)
    with pytest.raises(MeasureError):
        model.agreement(transistors[:-1], transistors)
    moved = list(transistors)
    moved[3] = (moved[3][0] + 0.02, moved[3][1], moved[3][2])
    with pytest.raises(MeasureError):
        model.agreement(moved, transistors)
    doubled = list(transistors)
    doubled[4] = doubled[3]
    with pytest.raises(MeasureError):
        model.agreement(doubled, transistors)


def record(w_of, freq=1e6, periods=5, points=10000):
    t = [periods / freq * k / (points - 1) for k in range(points)]
    return t, [w_of(x) for x in t]


def test_harmonic_dbc_known_level():
    # third harmonic 0.002 V against a 0.4 V fundamental: -46.02 dBc
    w = lambda t: (0.4 * math.sin(2 * math.pi * 1e6 * t)
                   + 0.002 * math.sin(2 * math.pi * 3e6 * t) + 0.01)
    t, v = record(w)
    assert model.harmonic_dbc(t, v, 1e6, 3e-6, 2) == pytest.approx(-46.02, abs=0.05)


def test_harmonic_dbc_of_a_cubic():
    # W = k*X*(y + b*y^3)/Vref: HD3 = b*A^3/4 against (A + 3*b*A^3/4)
    b, amplitude = -0.05, 0.4
    w = lambda t: 1.03 * (amplitude * math.sin(2 * math.pi * 1e6 * t)
                          + b * (amplitude * math.sin(2 * math.pi * 1e6 * t)) ** 3)
    t, v = record(w)
    expected = 20 * math.log10(abs(b) * amplitude ** 3 / 4 / (amplitude + 0.75 * b * amplitude ** 3))
    assert model.harmonic_dbc(t, v, 1e6, 3e-6, 2) == pytest.approx(expected, abs=0.05)


def test_harmonic_dbc_fails_without_a_record():
    t, v = record(lambda t: math.sin(2 * math.pi * 1e6 * t))
    with pytest.raises(MeasureError):
        model.harmonic_dbc(t, v, 1e6, 4e-6, 2)
    t, v = record(lambda t: 0.0)
    with pytest.raises(MeasureError):
        model.harmonic_dbc(t, v, 1e6, 3e-6, 2)


def test_read_table_known(tmp_path):
    p = tmp_path / "grid.txt"
    p.write_text(" -4.0e-01 -4.0e-01 -4.0e-01  4.1e-01\n -3.0e-01 -3.0e-01 -4.0e-01  3.1e-01\n")
    rows = model.read_table(str(p), 3, 2)
    assert rows[1] == [-0.3, -0.3, -0.4, 0.31]
    assert model.grid_rows(rows)[0] == (-0.4, -0.4, 0.41)
    with pytest.raises(MeasureError):
        model.read_table(str(p), 3, 81)
    with pytest.raises(MeasureError):
        model.read_table(str(p), 2)


@pytest.mark.parametrize("name", ["model_grid_garbled.txt", "model_grid_short.txt",
                                  "no_such_file.txt"])
def test_read_table_bad_input_fails(name):
    with pytest.raises(MeasureError):
        model.read_table(os.path.join(CASES, name), 3)


def test_read_table_not_a_number_fails():
    with pytest.raises(MeasureError):
        model.read_table(os.path.join(CASES, "wrdata_nan.txt"), 2)


def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH")
    return path


def test_failed_simulation_fails(tmp_path):
    ngspice()
    text = open(os.path.join(CASES, "model_deck_error.sp")).read()
    with pytest.raises(MeasureError):
        model.run_deck(str(tmp_path), "broken", text, ["never.txt"])


def test_missing_output_fails(tmp_path):
    ngspice()
    deck = "quiet deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError):
        model.run_deck(str(tmp_path), "quiet", deck, ["never.txt"])


def test_bench_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert "agree_pct" not in r.stdout


def test_compiled_model_follows_its_equation(tmp_path):
    ngspice()
    osdi = os.path.join(ROOT, model.OSDI)
    if not os.path.isfile(osdi):
        pytest.fail(f"no compiled model {osdi} (make model)")
    params = dict(KNOWN, x_lsb=1.1e-3, y_lsb=1.3e-3, w_lsb=1.0e-3, code_zero=31.75,
                  y_pole=80e6, w_pole=20e6, r_out=1.0, w_cm=0.0, headroom_high=0.07,
                  headroom_low=0.01, supply_current=350e-6)
    deck = model.model_grid_deck(osdi, 1.8, 27, params)
    model.run_deck(str(tmp_path), "model_grid", deck, ["model_grid.txt", "model_ac.txt"])
    points = model.grid_rows(model.read_table(str(tmp_path / "model_grid.txt"), 3, 81))

    # code 32 with the half unit off adds a quarter LSB to each offset
    shifted = dict(KNOWN, x_offset=KNOWN["x_offset"] + 0.25 * 1.1e-3,
                   y_offset=KNOWN["y_offset"] + 0.25 * 1.3e-3,
                   w_offset=KNOWN["w_offset"] + 0.25 * 1.0e-3)
    worst = max(abs(w - model.product(shifted, x, y)) for x, y, w in points)
    assert worst < 5e-6

    # the model's product bandwidth on Y lies below the output pole
    ac = model.read_table(str(tmp_path / "model_ac.txt"), 1)
    bw = model.corner_frequency([r[0] for r in ac], [r[1] for r in ac])
    assert 15e6 < bw < 20e6


def top_devices(text, names):
    """Instance name -> its last field (a size or value) for the lines that start with a name."""
    out = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in names:
            out[fields[0]] = fields[-1]
    return out


def test_decks_copy_the_analog_tops_sizes():
    # the model bench wires the front and the amplifier from the leaves; its DAC
    # widths and wire loads must stay those of cells/rank_product.spice
    names = {"xdac_x", "xdac_y", "xdac_w", "cw_mxp", "cw_mxn", "cw_myp", "cw_myn",
             "cw_gp", "cw_gn", "cw_sa", "cw_sb", "cw_tip", "cw_tin", "cw_wp", "cw_wn"}
    top = top_devices(open(os.path.join(ROOT, "cells", "rank_product.spice")).read(), names)
    decks = model.front_deck("h", "n", 1.8, 1.1, 0.6, full=True)
    decks += model.tia_deck("h", "n", {"itp": 1e-5, "itn": 1e-5, "iit": 1e-5, "iic": 5e-6,
                                       "cin": 1e-13})
    bench = top_devices(decks, names)
    assert set(top) == names
    for name in names & set(bench):
        assert bench[name] == top[name], name
    assert {"xdac_x", "xdac_y", "xdac_w", "cw_mxp"} <= set(bench)
