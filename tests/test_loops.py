"""Tests of benches/loops.py: Tian's formula on a loop of known return ratio, the margins
of known loop gains, and the cut of each loop in copies of the netlists."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loops  # noqa: E402
from measure import MeasureError  # noqa: E402


# ------------------------------------------------------------------ Tian's formula

def probe_runs(a, r_in, r_out):
    """Probe quantities of a loop: node x loaded by r_in to ground drives a VCVS of gain
    -a whose output reaches node y through r_out; the probe source runs from x to y."""
    g_in, g_out = 1 / r_in, 1 / r_out
    # unknowns vx, vy, ip (current through the probe source from x to y)
    kcl = [[g_in, 0, 1], [a * g_out, g_out, -1]]
    v = np.linalg.solve(np.array(kcl + [[1, -1, 0]], dtype=float), [0, 0, 1])
    i = np.linalg.solve(np.array(kcl + [[1, -1, 0]], dtype=float), [1, 0, 0])
    return v[0], v[2], i[0], i[2]


@pytest.mark.parametrize("a,r_in,r_out", [(100.0, 1e6, 1.0), (10.0, 1e3, 3e3), (2.0, 5e3, 1e3)])
def test_tian_return_ratio(a, r_in, r_out):
    v1, i1, v2, i2 = probe_runs(a, r_in, r_out)
    assert loops.tian(v1, i1, v2, i2) == pytest.approx(a * r_in / (r_in + r_out), rel=1e-9)


def test_tian_positive_feedback_is_negative():
    v1, i1, v2, i2 = probe_runs(-0.7, 1e6, 1.0)
    assert loops.tian(v1, i1, v2, i2) == pytest.approx(-0.7, rel=1e-5)


# ------------------------------------------------------------------ margins

def two_pole(f, a0, p1, p2):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_margins_two_pole_known():
    f = np.logspace(3, 10, 701)
    a0, p1, p2 = 1000.0, 1e4, 20e6
    gain, ugf, pm = loops.margins(f, two_pole(f, a0, p1, p2))
    # unity gain where a0 / (|1 + jf/p1| |1 + jf/p2|) = 1
    fu = f[np.argmin(np.abs(np.abs(two_pole(f, a0, p1, p2)) - 1))]
    assert gain == pytest.approx(60.0 - 10 * math.log10(1 + (f[0] / p1) ** 2), abs=1e-6)
    assert ugf == pytest.approx(fu, rel=0.01)
    exact = 180 - math.degrees(math.atan(ugf / p1) + math.atan(ugf / p2))
    assert pm == pytest.approx(exact, abs=0.2)
    # a loop gain twice as high crosses later with less margin
    gain2, ugf2, pm2 = loops.margins(f, two_pole(f, 2 * a0, p1, p2))
    assert gain2 == pytest.approx(gain + 20 * math.log10(2), abs=0.01)
    assert ugf2 > 1.6 * ugf and pm2 < pm - 5


def test_margins_past_180_unwrapped():
    # three poles: the phase at crossing lies beyond -180 deg, a negative margin
    f = np.logspace(3, 10, 701)
    t = two_pole(f, 1000.0, 1e5, 1e6) / (1 + 1j * f / 2e6)
    _, _, pm = loops.margins(f, t)
    assert pm < 0


@pytest.mark.parametrize("t", [
    lambda f: -two_pole(f, 100.0, 1e4, 1e7),       # positive feedback
    lambda f: two_pole(f, 0.5, 1e4, 1e7),          # never above 0 dB
    lambda f: np.full(len(f), np.nan + 0j),        # garbled
])
def test_margins_fail(t):
    f = np.logspace(3, 10, 71)
    with pytest.raises(MeasureError):
        loops.margins(f, t(f))


def test_positive_margin_known_and_peak():
    f = np.logspace(3, 10, 701)
    t = -0.7 / (1 + 1j * f / 1e6)
    margin, peak = loops.positive_margin(f, t)
    assert margin == pytest.approx(-20 * math.log10(0.7), abs=1e-3)
    assert peak == f[0]
    # a resonance at 10 MHz rising to 0.9 sets the margin
    s = 1j * f / 1e7
    t2 = -0.7 / (1 + s / 5 + s * s) * (1 + 0 * s)
    margin2, peak2 = loops.positive_margin(f, t2)
    assert margin2 < margin
    assert peak2 == pytest.approx(1e7, rel=0.05)
    with pytest.raises(MeasureError):
        loops.positive_margin(f, -t)


# ------------------------------------------------------------------ the cuts

CORE = """* an extracted core in the merged form, one sense device written source first
.subckt core xp xn yp yn refp refn op on rp rn xtp xtn xbp xbn ytp ytn rtp rtn gp gn sa sb vs vdd vss
XM14 xbp xp xtp xtp sky130_fd_pr__nfet_01v8_lvt w=45 l=5 ad=6.5 as=13
XM15 xtn xn xbn xtn sky130_fd_pr__nfet_01v8_lvt
+ w=45 l=5 ad=6.5 as=13
XM2 vdd xbp xtp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4
XM3 gn xbn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4
Cw8 gn xbn 8.7e-15
.ends core
"""


def cells_text():
    with open(os.path.join(ROOT, "cells", "bias.spice")) as f:
        return CORE + f.read()


def top_text():
    with open(os.path.join(ROOT, "cells", "rank_product.spice")) as f:
        return f.read()


def instance(text, subckt, name):
    lines = loops.block(loops.logical_lines(text), subckt)
    hits = [l.split() for l in lines if l.split()[0].lower() == name.lower()]
    assert len(hits) == 1
    return hits[0]


def test_opened_netlist_cuts_each_loop():
    text = loops.opened_netlist(cells_text(), top_text())
    head = loops.block(loops.logical_lines(text), "core_open")[0].split()
    assert head[-2:] == ["xbpc", "xbnc"]
    assert instance(text, "core_open", "XM14")[1:5] == ["xbpc", "xp", "xtp", "xtp"]
    assert instance(text, "core_open", "XM15")[1:5] == ["xtn", "xn", "xbnc", "xtn"]
    # the feedback device keeps its gate on xbp
    assert instance(text, "core_open", "XM2")[2] == "xbp"
    assert instance(text, "bias_open", "xmpf")[1:3] == ["vs", "vgb"]
    front = instance(text, "rank_product_front_open", "xcore")
    assert front[9] == "rpc" and front[-1] == "core_open" and front[-3:-1] == ["xbpc", "xbnc"]
    assert instance(text, "rank_product_front_open", "xbias")[-1] == "bias_open"
    # the originals stay as they were
    assert instance(text + cells_text(), "bias", "xmpf")[2] == "vg"


def test_opened_netlist_missing_device_fails():
    broken = cells_text().replace("XM14 xbp xp xtp xtp", "XM14 xbp xn xtp xtp")
    with pytest.raises(MeasureError):
        loops.opened_netlist(broken, top_text())


def test_opened_netlist_twice_matched_fails():
    doubled = cells_text().replace("XM2 vdd", "XM99 xbp xp xtp xtp sky130_fd_pr__nfet_01v8_lvt w=1 l=1\nXM2 vdd")
    with pytest.raises(MeasureError):
        loops.opened_netlist(doubled, top_text())


def test_bench_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "loops.py")],
                       env=env, cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0
    assert r.stdout.strip() == ""


def test_report_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        loops.report(str(tmp_path))
