import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = CASES / "sar_cosim.sp"
VVP_IN_DECK = '"$ROOT/build/sar.vvp"'

# The decisions that the deck's cmp source gives, one list a trim, in order.
DECISIONS = {"x": [1, 1, 0, 1, 0, 1, 0, 1, 1, 0, 1, 0, 0],
             "y": [0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1, 0],
             "w": [1, 0, 0, 1, 1]}
TRIMS = ["x", "y", "w"]
CLOCK_NS = 100.0
DONE_CYCLE = 157  # rising edges from the release of reset to the one that raises done


def schedule():
    """(trim, index, first cycle, cycles of the decision) of every decision: two cycles in each
    state, three in state A and four in state B for the Y trim's tracking; each trim starts two
    cycles after the last one ends."""
    out, cycle = [], 5
    for trim in TRIMS:
        for j in range(len(DECISIONS[trim])):
            length = 7 if trim == "y" and j >= 5 else 4
            out.append((trim, j, cycle, length))
            cycle += length
        cycle += 2
    return out


def test_schedule():
    first = {trim: cycle for trim, j, cycle, _ in schedule() if j == 0}
    assert first == {"x": 5, "y": 59, "w": 137}
    trim, j, cycle, length = schedule()[-1]
    assert (trim, j) == ("w", 4) and cycle + length == DONE_CYCLE
CMP_SOURCE = "CMP_SOURCE"

# Mux selects as numbers, one-hot {neg 8, pos 4, zero 2, norm 1}: (x, y) in states A and B.
SELECTS = {"x": ((2, 4), (2, 8)), "y": ((4, 2), (8, 2)), "w": ((2, 2), (2, 2))}
# Flags: sample 1, latch 2, swap 4, comp_en 8.
SAMPLE, LATCH, SWAP, COMP_EN = 1, 2, 4, 8

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed: this test cannot run")
    return path


def run(command, cwd, timeout):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(map(str, command))} did not finish within {timeout} s")
    return done


def figures(text, names):
    """The values printed as 'name = number' for each of names; any missing or garbled fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{name} was not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise ValueError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {found[name]} is not finite")
        values[name] = value
    return values


def test_figures_parser():
    assert figures("a = 1\n b_2 = -3.5E-07 \n", ["a", "b_2"]) == {"a": 1.0, "b_2": -3.5e-07}
    with pytest.raises(ValueError, match="not printed"):
        figures("a = 1\n", ["a", "b"])
    with pytest.raises(ValueError, match="not a number"):
        figures("a = \n", ["a"])  # what echo prints for a failed meas
    with pytest.raises(ValueError, match="not a number"):
        figures("a = $&a\n", ["a"])
    with pytest.raises(ValueError, match="not finite"):
        figures("a = nan\n", ["a"])


def steps(trim):
    """The search's steps in half-LSB units."""
    if trim == "w":
        return [32, 16, 8, 4, 2]
    return [32, 16, 8, 4, 2] + [1] * 8


def expected_corrections(trim, decisions):
    """The correction (2 x code + half unit) during each decision and the final one: steps up
    on a 1 (the default table), clipped to 0..127; X and Y end on the rounded mean of their
    eight tracking corrections."""
    corr, during, tracked = 64, [], []
    for k, (step, up) in enumerate(zip(steps(trim), decisions, strict=True)):
        during.append(corr)
        corr = min(127, corr + step) if up else max(0, corr - step)
        if k >= 5:
            tracked.append(corr)
    if trim != "w":
        corr = (sum(tracked) + 4) // 8
    return during, corr


def test_expected_corrections():
    during, final = expected_corrections("w", [1, 1, 0, 1, 0])
    assert during == [64, 96, 112, 104, 108] and final == 106
    during, final = expected_corrections("w", [0, 0, 0, 0, 0])
    assert during == [64, 32, 16, 8, 4] and final == 2
    during, final = expected_corrections("x", [1] * 13)
    assert during[:7] == [64, 96, 112, 120, 124, 126, 127] and final == 127
    # tracking between 65 and 66 averages to 65.5 and rounds up
    during, final = expected_corrections("y", [1, 0, 0, 0, 0] + [0, 1] * 4)
    assert during[4:7] == [68, 66, 65] and final == 66
    with pytest.raises(ValueError):
        expected_corrections("x", [1] * 6)


def cmp_source(vdd_name="vdd"):
    """The deck's cmp source: each decision's level from 10 ns after its first edge."""
    points = ["0n 0"]
    level = 0
    for trim, j, cycle, _ in schedule():
        up = DECISIONS[trim][j]
        t = 350.5 + (cycle - 1) * CLOCK_NS + 10.0
        if up != level:
            points += [f"{t:.1f}n {'{' + vdd_name + '}' if level else 0}",
                       f"{t + 1.0:.1f}n {'{' + vdd_name + '}' if up else 0}"]
            level = up
    return "vcmp cmp 0 pwl(" + " ".join(points) + ")"


def test_cmp_source():
    line = cmp_source()
    assert line.startswith("vcmp cmp 0 pwl(0n 0 760.5n 0 761.5n {vdd}")
    assert line.count("n ") % 2 == 1


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_parse_known():
    logic = logic_bench()
    values = logic.parse((CASES / "logic_log_known.txt").read_text())
    assert values == {"failures": 9, "reset_unknowns": 2, "cases": 3045, "misses": 3}


@pytest.mark.parametrize("name, message", [
    ("logic_log_garbled.txt", "not a count"),
    ("logic_log_missing.txt", "not printed: reset_unknowns"),
    ("logic_log_timeout.txt", "ran out of cycles"),
])
def test_logic_parse_bad_input(name, message):
    logic = logic_bench()
    with pytest.raises(logic.BenchError, match=message):
        logic.parse((CASES / name).read_text())


def test_logic_parse_repeats_and_end():
    logic = logic_bench()
    known = (CASES / "logic_log_known.txt").read_text()
    with pytest.raises(logic.BenchError, match="printed twice"):
        logic.parse(known + "failures = 0\n")
    with pytest.raises(logic.BenchError, match="end exactly once"):
        logic.parse(known.replace("sar_tb finished", "sar_tb stopped"))
    with pytest.raises(logic.BenchError, match="not a count"):
        logic.parse(known.replace("reset_unknowns = 2", "reset_unknowns = -2"))
    with pytest.raises(logic.BenchError, match="end exactly once"):
        logic.parse("")


def test_logic_missing_tool(tmp_path, monkeypatch, capsys):
    logic = logic_bench()
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--work", str(tmp_path / "work")]) != 0
    assert "not installed" in capsys.readouterr().err


def test_logic_build_failure(tmp_path, capsys):
    logic = logic_bench()
    tool("iverilog")
    logic.SOURCES = logic.SOURCES + ["tb/no_such_file.sv"]
    assert logic.main(["--work", str(tmp_path)]) != 0
    assert "iverilog failed" in capsys.readouterr().err


def test_logic_bench(tmp_path):
    tool("iverilog"), tool("vvp")
    bench = run(["python3", ROOT / "benches" / "logic.py", "--work", tmp_path], ROOT, 900)
    log = bench.stdout + bench.stderr
    assert bench.returncode == 0, log[-4000:]
    values = figures(bench.stdout, ["failures", "reset_unknowns", "cases", "misses"])
    assert values["failures"] == 0, log[-4000:]
    assert values["reset_unknowns"] == 0, log[-4000:]
    assert values["misses"] == 0, log[-4000:]
    assert values["cases"] >= 3000, "the bench ran fewer cases than it holds"


def test_sar_cosim(tmp_path):
    iverilog, ngspice = tool("iverilog"), tool("ngspice")
    build = run([iverilog, "-g2012", "-Wall", "-s", "sar_cosim", "-o", tmp_path / "sar.vvp",
                 ROOT / "rtl" / "sar_cosim.sv", ROOT / "rtl" / "sar.sv"], tmp_path, 120)
    assert build.returncode == 0, build.stdout + build.stderr

    # As signoff does: $ROOT is the project's root, and the image sits in the run's folder
    # under a lower-case name (ngspice lowers the case of a sim_args path).
    deck = DECK.read_text()
    assert deck.count(VVP_IN_DECK) == 1, f"{DECK} no longer names {VVP_IN_DECK}"
    source_line = re.compile(rf"^{CMP_SOURCE}$", re.M)
    assert len(source_line.findall(deck)) == 1, f"{DECK} no longer holds the line {CMP_SOURCE}"
    deck = deck.replace(VVP_IN_DECK, '"./sar.vvp"').replace("$ROOT", str(ROOT))
    deck = source_line.sub(cmp_source(), deck)
    (tmp_path / "sar_cosim.sp").write_text(deck)
    spice = run([ngspice, "-b", "sar_cosim.sp"], tmp_path, 120)
    log = spice.stdout + spice.stderr
    (tmp_path / "sar_cosim.log").write_text(log)
    assert spice.returncode == 0, log[-4000:]
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|failed", line, re.I)]
    assert not errors, "\n".join(errors[:20])

    per_decision = ["xsel_a", "ysel_a", "flags_a", "flags_c2a", "flags_c2b", "xsel_b", "ysel_b",
                    "flags_b", "flags_b2", "flags_l", "corr_x", "corr_y", "corr_w", "ends"]
    names = ["t_release_ns", "t_first_edge_ns", "t_done_ns"]
    names += [f"{name}_{k}" for k in range(len(schedule())) for name in per_decision]
    names += [f"{name}_final" for name in ["corr_x", "corr_y", "corr_w", "xsel", "ysel", "flags", "ends"]]
    values = figures(log, names)

    def number(name):
        value = values[name]
        assert abs(value - round(value)) < 1e-3, f"{name} = {value}: a bridge output is not at a rail"
        return int(round(value))

    # done rises on the 153rd rising clock edge after the release of reset.
    release, edge1, done = values["t_release_ns"], values["t_first_edge_ns"], values["t_done_ns"]
    assert 0 < edge1 - release < CLOCK_NS
    cycle = math.floor((done - edge1) / CLOCK_NS) + 1
    assert cycle == DONE_CYCLE, f"done at cycle {cycle}, expected {DONE_CYCLE}"
    assert 0 < done - (edge1 + (DONE_CYCLE - 1) * CLOCK_NS) < 10, "done is not a bridge delay after its edge"

    finals = {t: expected_corrections(t, DECISIONS[t])[1] for t in TRIMS}
    for k, (trim, j, _, _) in enumerate(schedule()):
        n = TRIMS.index(trim)
        during, _ = expected_corrections(trim, DECISIONS[trim])
        where = f"trim {trim} decision {j}"
        # the trial of this decision in the trim searched, finals before it, 64 after it
        for i, other in enumerate(TRIMS):
            want = during[j] if other == trim else finals[other] if i < n else 64
            assert number(f"corr_{other}_{k}") == want, f"{where}: corr_{other}"
        (xa, ya), (xb, yb) = SELECTS[trim]
        assert (number(f"xsel_a_{k}"), number(f"ysel_a_{k}")) == (xa, ya), f"{where}: state A"
        assert (number(f"xsel_b_{k}"), number(f"ysel_b_{k}")) == (xb, yb), f"{where}: state B"
        swap = SWAP if trim == "w" else 0
        assert number(f"flags_a_{k}") == COMP_EN | SAMPLE, f"{where}: sampling in state A"
        assert number(f"flags_c2a_{k}") == COMP_EN | SAMPLE, f"{where}: sample before the falling edge"
        assert number(f"flags_c2b_{k}") == COMP_EN, f"{where}: sample after the falling edge"
        assert number(f"flags_b_{k}") == COMP_EN | swap, f"{where}: state B"
        assert number(f"flags_b2_{k}") == COMP_EN | swap, f"{where}: before the falling edge"
        assert number(f"flags_l_{k}") == COMP_EN | swap | LATCH, f"{where}: latched"
        assert number(f"ends_{k}") == 0, f"{where}: done, sat"

    for trim in TRIMS:
        assert number(f"corr_{trim}_final") == finals[trim], f"final correction of {trim}"
    sat = any(corr // 2 in (0, 63) for corr in finals.values())
    assert number("xsel_final") == 1 and number("ysel_final") == 1, "muxes not normal after done"
    assert number("flags_final") == 0, "comparator not off after done"
    assert number("ends_final") == 1 + 2 * sat, "done or sat after done"
