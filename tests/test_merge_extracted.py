"""Tests of layout/merge_extracted.py: fingers summed in both orientations,
dummies dropped, other lengths and nets kept apart, garbled input fails."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "merge_extracted.py")
CASE = os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")


def run(src, dst):
    return subprocess.run([sys.executable, SCRIPT, str(src), str(dst)], capture_output=True, text=True)


def devices(path):
    out = {}
    for line in open(path):
        w = line.split()
        if w and w[0].startswith("XM"):
            params = dict(p.split("=") for p in w[6:])
            out[tuple(w[1:6]) + (params["l"],)] = params
    return out


def test_fingers_merged_and_dummies_dropped(tmp_path):
    r = run(CASE, tmp_path / "out.spice")
    assert r.returncode == 0, r.stderr
    d = devices(tmp_path / "out.spice")
    key = ("a", "g", "s", "vss", "sky130_fd_pr__nfet_01v8_lvt", "2")
    # the reversed finger X1 joins X0: widths add, and its drain area lands on a
    assert float(d[key]["w"]) == 10
    assert float(d[key]["ad"]) == 2
    assert float(d[key]["as"]) == 4
    # other source/drain pair and other length stay apart
    assert float(d[("b", "g", "s", "vss", "sky130_fd_pr__nfet_01v8_lvt", "2")]["w"]) == 5
    assert float(d[("b", "g", "s", "vss", "sky130_fd_pr__nfet_01v8_lvt", "4")]["w"]) == 5
    assert len(d) == 3
    text = (tmp_path / "out.spice").read_text()
    assert "X5 a b vss sky130_fd_pr__res_high_po_1p41" in text
    assert "X6" not in text and "X4" not in text
    assert "C0 a vss 1.5f" in text
    assert text.rstrip().endswith(".ends pair")


def test_garbled_parameter_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(open(CASE).read().replace("w=5 l=2\nX1", "w=5x l=2\nX1"))
    r = run(bad, tmp_path / "out.spice")
    assert r.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    r = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert r.returncode != 0
