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

# The decisions that the deck's cmp source gives, MSB first, one list a trim.
DECISIONS = {"x": [1, 1, 0, 1, 0, 0], "y": [0, 1, 1, 0, 0, 1], "w": [1, 0, 0, 1, 1, 1]}
TRIMS = ["x", "y", "w"]
CLOCK_NS = 100.0
DONE_CYCLE = 117  # rising edges from the release of reset to the one that raises done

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


def expected_codes(decisions):
    """The code during each bit (its trial bit set) and the final code, MSB first."""
    code, during = 0, []
    for k, keep in enumerate(decisions):
        bit = 1 << (5 - k)
        during.append(code | bit)
        code |= bit if keep else 0
    return during, code


def test_expected_codes():
    during, final = expected_codes([1, 1, 0, 1, 0, 0])
    assert during == [32, 48, 56, 52, 54, 53] and final == 52
    during, final = expected_codes([0, 0, 0, 0, 0, 0])
    assert during == [32, 16, 8, 4, 2, 1] and final == 0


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
    deck = deck.replace(VVP_IN_DECK, '"./sar.vvp"').replace("$ROOT", str(ROOT))
    (tmp_path / "sar_cosim.sp").write_text(deck)
    spice = run([ngspice, "-b", "sar_cosim.sp"], tmp_path, 120)
    log = spice.stdout + spice.stderr
    (tmp_path / "sar_cosim.log").write_text(log)
    assert spice.returncode == 0, log[-4000:]
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|failed", line, re.I)]
    assert not errors, "\n".join(errors[:20])

    per_bit = ["xsel_a", "ysel_a", "flags_a", "flags_c2a", "flags_c2b", "xsel_b", "ysel_b",
               "flags_b", "flags_l", "code_x", "code_y", "code_w", "ends"]
    names = ["t_release_ns", "t_first_edge_ns", "t_done_ns"]
    names += [f"{name}_{k}" for k in range(18) for name in per_bit]
    names += [f"{name}_final" for name in ["code_x", "code_y", "code_w", "xsel", "ysel", "flags", "ends"]]
    values = figures(log, names)

    def number(name):
        value = values[name]
        assert abs(value - round(value)) < 1e-3, f"{name} = {value}: a bridge output is not at a rail"
        return int(round(value))

    # done rises on the 117th rising clock edge after the release of reset.
    release, edge1, done = values["t_release_ns"], values["t_first_edge_ns"], values["t_done_ns"]
    assert 0 < edge1 - release < CLOCK_NS
    cycle = math.floor((done - edge1) / CLOCK_NS) + 1
    assert cycle == DONE_CYCLE, f"done at cycle {cycle}, expected {DONE_CYCLE}"
    assert 0 < done - (edge1 + (DONE_CYCLE - 1) * CLOCK_NS) < 10, "done is not a bridge delay after its edge"

    finals = {t: expected_codes(DECISIONS[t])[1] for t in TRIMS}
    for k in range(18):
        trim, bit = TRIMS[k // 6], k % 6
        during, _ = expected_codes(DECISIONS[trim])
        where = f"trim {trim} bit {5 - bit}"
        # The codes: the trial of this bit in the trim searched, finals before it, 32 after it.
        for i, other in enumerate(TRIMS):
            want = during[bit] if other == trim else finals[other] if i < k // 6 else 32
            assert number(f"code_{other}_{k}") == want, f"{where}: code_{other}"
        (xa, ya), (xb, yb) = SELECTS[trim]
        assert (number(f"xsel_a_{k}"), number(f"ysel_a_{k}")) == (xa, ya), f"{where}: state A"
        assert (number(f"xsel_b_{k}"), number(f"ysel_b_{k}")) == (xb, yb), f"{where}: state B"
        swap = SWAP if trim == "w" else 0
        assert number(f"flags_a_{k}") == COMP_EN | SAMPLE, f"{where}: sampling in state A"
        assert number(f"flags_c2a_{k}") == COMP_EN | SAMPLE, f"{where}: sample before the falling edge"
        assert number(f"flags_c2b_{k}") == COMP_EN, f"{where}: sample after the falling edge"
        assert number(f"flags_b_{k}") == COMP_EN | swap, f"{where}: state B"
        assert number(f"flags_l_{k}") == COMP_EN | swap | LATCH, f"{where}: latched"
        halves = (1 << (k // 6)) - 1  # half_x, half_y, half_w on from the end of their trims
        assert number(f"ends_{k}") == halves, f"{where}: half units, done, sat"

    for trim in TRIMS:
        assert number(f"code_{trim}_final") == finals[trim], f"final code_{trim}"
    sat = any(code in (0, 63) for code in finals.values())
    assert number("xsel_final") == 1 and number("ysel_final") == 1, "muxes not normal after done"
    assert number("flags_final") == 0, "comparator not off after done"
    assert number("ends_final") == 7 + 8 + 16 * sat, "half units, done or sat after done"
