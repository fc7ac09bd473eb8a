"""Tests of benches/cal.py: the held deck against cal.sp, the held logic levels,
the offsets at each temperature, and missing or garbled input."""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import cal  # noqa: E402
from measure import MeasureError  # noqa: E402

CAL_TEXT = cal.substitute_root(open(os.path.join(ROOT, cal.DECK)).read(), ROOT)
TEMPS = [0.0, 27.0, 85.0]
CODES = {"x": 1, "y": 32, "w": 46, "sat": 0}
HALVES = {"x": 1, "y": 0, "w": 1}

# the top as one block, without the decision noise
WHOLE_TOP = """xdut vdd 0 xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok
+ xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw rank_product
"""


def held(text=CAL_TEXT, codes=CODES, halves=HALVES, temps=TEMPS):
    return cal.held_deck(text, "header.spice", "cells.spice", ROOT, codes, halves, temps)


def top_card(text, subckt):
    """The original lines of the x card of a subcircuit in a deck."""
    for words, lines in cal.cards(text):
        if words[0][0].lower() == "x" and cal.subckt_of(words).lower() == subckt:
            return "\n".join(lines)
    raise AssertionError(f"no instance of {subckt}")


def noise_cards(text):
    """The original lines of the decision noise's source and the behavioural sources it feeds."""
    return [lines for words, lines in cal.cards(text)
            if cal.is_noise_source(words) or words[0][0].lower() == "b"]


def with_whole_top(text):
    """cal.sp with its front and amplifier replaced by the analog top, without noise."""
    front = top_card(text, "rank_product_front") + "\n"
    tia = top_card(text, "tia") + "\n"
    assert front in text and tia in text
    text = text.replace(front, WHOLE_TOP).replace(tia, "")
    for lines in noise_cards(text):
        text = text.replace("\n".join(lines) + "\n", "")
    return text


def resistor_ends(deck):
    """{port: 'lhi' or '0'} of the held logic's resistors."""
    body = deck[deck.index(".subckt held_logic"):deck.index(".ends held_logic")]
    return {port: end for end, port in re.findall(r"(?m)^r_\w+ (lhi|0) (\w+) 1k$", body)}


# held deck

def test_held_deck_copies_the_analog_cards_in_order():
    deck = held()
    analog = [lines for words, lines in cal.cards(CAL_TEXT)
              if words[0][0].lower() == "x" and cal.subckt_of(words).lower() != "sar_logic"]
    assert analog
    at = 0
    for lines in analog:
        block = "\n".join(lines)
        found = deck.find(block, at)
        assert found >= 0, block
        at = found + len(block)


def test_held_deck_has_no_search_logic_or_stimulus():
    deck = held().lower()
    for word in ("sar_logic", "d_cosim", "sar_harness", "cal_grid_stim", "pwl(", "sin(", "tran "):
        assert word not in deck, word
    assert f'.include "{ROOT}/cells/rank_product.spice"'.lower() in deck


def test_held_logic_levels_follow_the_codes():
    ends = resistor_ends(held())
    high = {port for port, end in ends.items() if end == "lhi"}
    # x = 1, y = 32, w = 46 (101110); half units x and w
    assert high == {"cx0", "cy5", "cw1", "cw2", "cw3", "cw5", "hx", "hw", "xs0", "ys0", "done"}
    for port in ("cx1", "cx5", "cy0", "cw0", "cw4", "hy", "sample", "latch", "swap", "comp_en",
                 "xs1", "ys3", "sat"):
        assert ends[port] == "0", port
    for port in ("clk", "rst_n", "bias_ok", "cmp"):
        assert port not in ends


@pytest.mark.parametrize("volts,end", [(0.0, "0"), (1.62, "lhi"), (1.8, "lhi")])
def test_held_sat_follows_the_printed_level(volts, end):
    assert resistor_ends(held(codes=dict(CODES, sat=volts)))["sat"] == end


def test_held_logic_sits_on_the_nodes_of_the_search_logic():
    logic = next(words for words, _ in cal.cards(CAL_TEXT)
                 if words[0][0].lower() == "x" and cal.subckt_of(words) == "sar_logic")
    line = next(x for x in held().split("\n") if x.startswith("x") and x.endswith(" held_logic"))
    assert line.split() == [logic[0], "vdd"] + cal.instance_nodes(logic) + ["held_logic"]


@pytest.mark.parametrize("codes,halves", [
    (dict(CODES, x=64), HALVES), (dict(CODES, w=-1), HALVES), (dict(CODES, y=2.5), HALVES),
    (CODES, dict(HALVES, y=2))])
def test_held_deck_refuses_a_code_out_of_range(codes, halves):
    with pytest.raises(MeasureError):
        held(codes=codes, halves=halves)


def test_held_deck_follows_a_front_and_tia_top():
    deck = held()
    assert top_card(CAL_TEXT, "rank_product_front") in deck and top_card(CAL_TEXT, "tia") in deck
    # the noise held at 0 V, the sources it feeds kept between the outputs and the comparator
    assert "\nvnz nz 0 0\n" in deck and "trrandom" not in deck
    assert noise_cards(CAL_TEXT) and all("\n".join(lines) in deck for lines in noise_cards(CAL_TEXT)
                                         if not lines[0].startswith("vnz"))
    assert "v(xtia.cms)=0.9 v(tip)=1.17 v(tin)=1.17" in deck
    assert "@m.xfront.xbias.xmty1." in deck


def test_held_deck_nodesets_inside_rank_product():
    text = with_whole_top(CAL_TEXT)
    deck = held(text)
    assert WHOLE_TOP in deck and "vnz" not in deck
    assert "v(xdut.xtia.cms)=0.9" in deck and "v(xdut.tip)=1.17" in deck
    assert "@m.xdut.xfront.xbias.xmty1." in deck


def test_held_deck_refuses_a_net_it_does_not_drive():
    # the supply renamed in cal.sp: the held bench would leave it floating
    text = re.sub(r"\bvdd\b(?!\})", "vpwr", CAL_TEXT)
    with pytest.raises(MeasureError, match="vpwr"):
        held(text)


def test_held_deck_needs_exactly_one_search_logic():
    card = top_card(CAL_TEXT, "sar_logic")
    with pytest.raises(MeasureError):
        held(CAL_TEXT.replace(card, ""))
    with pytest.raises(MeasureError):
        held(CAL_TEXT.replace(card, card + "\n" + card.replace("xlogic", "xlogic2", 1)))


def test_held_deck_needs_an_analog_top():
    with pytest.raises(MeasureError):
        held(CAL_TEXT.replace(top_card(CAL_TEXT, "rank_product_front"), ""))
    with pytest.raises(MeasureError):
        held(with_whole_top(CAL_TEXT).replace(WHOLE_TOP, ""))


def test_hold_control_sets_x_then_y():
    text = cal.hold_control(TEMPS, "xdut.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8")
    assert "foreach tc 0 27 85" in text
    steps = re.findall(r"alter vxd dc = (\S+)\n  alter vyd dc = (\S+)\n  op\n.*?set w(\w+) =",
                       text, re.S)
    assert steps == [("0", "0", "00"), ("0", "0.4", "0p"), ("0", "-0.4", "0m"),
                     ("0.4", "0", "p0"), ("-0.4", "0", "m0")]


def test_hold_temperatures_add_the_calibration_temperature():
    assert cal.hold_temperatures(27.0) == [0.0, 27.0, 85.0]
    assert cal.hold_temperatures(40) == [0.0, 27.0, 40.0, 85.0]


# deck as run

def test_run_deck_keeps_the_title_first():
    text = cal.run_deck_text(CAL_TEXT, "/h.spice", "/n.spice")
    lines = text.split("\n")
    assert lines[0] == CAL_TEXT.split("\n")[0]
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert "\n".join(lines[3:]) == CAL_TEXT.split("\n", 1)[1]
    with pytest.raises(MeasureError):
        cal.run_deck_text(".include x\n", "/h", "/n")


def test_cosim_is_linked_in_lower_case(tmp_path):
    target = tmp_path / "Build" / "SAR.vvp"
    target.parent.mkdir()
    target.write_text("")
    text = f'.model sar_vvp d_cosim simulation="ivlng" sim_args=["{target}"]\nr1 a 0 1k\n'
    out = cal.link_cosim(text, str(tmp_path))
    assert 'sim_args=["./cosim0.vvp"]' in out and "r1 a 0 1k" in out
    assert os.path.realpath(tmp_path / "cosim0.vvp") == str(target)
    with pytest.raises(MeasureError):
        cal.link_cosim(text.replace("SAR.vvp", "none.vvp"), str(tmp_path))


# results

LOG = """Circuit: rank_product cal
wa_00               =  -3.594175e-04 from=  3.040000e-05 to=  3.050000e-05
code_x = 32
code_y = 31
code_w = 34
sat = 0
x_offset_after_mv = 0.110321
y_offset_after_mv = -0.0414727
No. of Data Rows : 5234
"""


def test_search_result_known():
    codes, halves, tran = cal.search_result(cal.printed_values(LOG))
    assert codes == {"x": 32, "y": 31, "w": 34, "sat": 0}
    assert halves == {"x": 1, "y": 1, "w": 1}
    assert tran == pytest.approx((-3.594175e-04, 0.110321e-3, -0.0414727e-3))
    more = LOG + "half_x = 0\nhalf_y = 1\nhalf_w = 0\n"
    assert cal.search_result(cal.printed_values(more))[1] == {"x": 0, "y": 1, "w": 0}


@pytest.mark.parametrize("drop", ["code_x", "code_w", "wa_00", "sat", "y_offset_after_mv"])
def test_search_result_missing_fails(drop):
    log = "\n".join(x for x in LOG.split("\n") if not x.startswith(drop))
    with pytest.raises(MeasureError):
        cal.search_result(cal.printed_values(log))


def test_search_result_garbled_fails():
    with pytest.raises(MeasureError):
        cal.search_result(cal.printed_values(LOG.replace("code_y = 31", "code_y = failed")))


def test_printed_lines_keep_order_and_skip_text():
    assert cal.printed_lines(LOG)[:2] == [("wa_00", "-3.594175e-04"), ("code_x", "32")]
    assert "no." not in dict(cal.printed_lines(LOG))


def marks(table, bias=15.0, supply=350.0, cm=0.9):
    """Marks of the held deck for {temp: (w00, x offset, y offset)} in V, with
    common parts in the points that the offsets must cancel."""
    out = []
    for temp, (w00, xo, yo) in table.items():
        out += [temp, bias, supply,
                w00, cm, 0.3 + xo, cm, 0.3 - xo, cm, -0.2 + yo, cm, -0.2 - yo, cm]
    return " ".join(f"{v:.12g}" for v in out) + "\n"


TABLE = {0.0: (0.4e-3, -0.3e-3, 0.15e-3), 27.0: (-0.005e-3, -0.28e-3, 0.19e-3),
         85.0: (-0.6e-3, -0.1e-3, 0.25e-3)}


def figures_of(tmp_path, table=TABLE, cal_temp=27.0, tran=(-0.007e-3, -0.281e-3, 0.1888e-3), **kw):
    path = tmp_path / cal.HOLD_MARKS
    path.write_text(marks(table, **kw))
    temps = sorted(table)
    figures, agreement = cal.temperature_figures(cal.read_hold(str(path), temps), cal_temp, tran)
    return dict(figures), agreement


def test_temperature_figures_known(tmp_path):
    f, agreement = figures_of(tmp_path)
    assert f["out_offset_0c_mv"] == pytest.approx(0.4)
    assert f["x_offset_0c_mv"] == pytest.approx(-0.3)
    assert f["y_offset_85c_mv"] == pytest.approx(0.25)
    assert f["out_offset_temp_pct"] == pytest.approx(100 * 0.6e-3 / 0.4)
    assert f["x_offset_temp_mv"] == pytest.approx(-0.3)
    assert f["y_offset_temp_mv"] == pytest.approx(0.25)
    assert f["out_offset_move_mv"] == pytest.approx(-0.595)
    assert f["x_offset_move_mv"] == pytest.approx(0.18)
    assert f["y_offset_move_mv"] == pytest.approx(0.06)
    assert f["hold_out_difference_uv"] == pytest.approx(2.0)
    assert f["hold_x_difference_uv"] == pytest.approx(1.0)
    assert f["hold_y_difference_uv"] == pytest.approx(1.2)
    assert f["hold_agreement_uv"] == pytest.approx(2.0) and agreement == pytest.approx(2.0)


@pytest.mark.parametrize("tran,worst", [((-0.005e-3, -0.28e-3, 0.19e-3 - 9e-6), 9.0),
                                        ((-0.005e-3 + 7e-6, -0.28e-3 - 3e-6, 0.19e-3), 7.0),
                                        ((-0.005e-3, -0.28e-3 + 8e-6, 0.19e-3 - 4e-6), 8.0)])
def test_agreement_is_the_largest_difference(tmp_path, tran, worst):
    f, agreement = figures_of(tmp_path, tran=tran)
    assert agreement == pytest.approx(worst) and f["hold_agreement_uv"] == pytest.approx(worst)
    assert f["bias_27c_ua"] == pytest.approx(15.0) and f["supply_85c_ua"] == pytest.approx(350.0)


def test_temperature_figures_worst_in_both_orders(tmp_path):
    # the largest magnitude wins whatever its sign and place
    a = {0.0: (0.1e-3, 0.5e-3, -0.2e-3), 27.0: (0.0, 0.0, 0.0), 85.0: (-0.3e-3, -0.2e-3, 0.7e-3)}
    b = {0.0: (-0.3e-3, -0.2e-3, 0.7e-3), 27.0: (0.0, 0.0, 0.0), 85.0: (0.1e-3, 0.5e-3, -0.2e-3)}
    for table in (a, b):
        f, _ = figures_of(tmp_path, table, tran=(0.0, 0.0, 0.0))
        assert f["out_offset_temp_pct"] == pytest.approx(0.075)
        assert f["x_offset_temp_mv"] == pytest.approx(0.5)
        assert f["y_offset_temp_mv"] == pytest.approx(0.7)
        assert f["out_offset_move_mv"] == pytest.approx(-0.3)


def test_temperature_figures_move_is_from_the_calibration_temperature(tmp_path):
    f, _ = figures_of(tmp_path, cal_temp=0.0, tran=(0.4e-3, -0.3e-3, 0.15e-3))
    assert f["out_offset_move_mv"] == pytest.approx(-1.0)
    assert f["x_offset_move_mv"] == pytest.approx(0.2)
    assert f["hold_agreement_uv"] < 1e-6


def test_temperature_figures_refuse_a_wrong_solution(tmp_path):
    with pytest.raises(MeasureError, match="common mode"):
        figures_of(tmp_path, cm=0.45)
    with pytest.raises(MeasureError, match="bias"):
        figures_of(tmp_path, bias=0.02)


def test_temperature_figures_need_the_calibration_temperature(tmp_path):
    with pytest.raises(MeasureError):
        figures_of(tmp_path, cal_temp=40.0)
    with pytest.raises(MeasureError):
        figures_of(tmp_path, table={27.0: TABLE[27.0]})


def test_read_hold_refuses_short_garbled_or_reordered_marks(tmp_path):
    path = tmp_path / cal.HOLD_MARKS
    with pytest.raises(MeasureError):
        cal.read_hold(str(path), TEMPS)
    text = marks(TABLE)
    path.write_text(text.rsplit(" ", 1)[0])
    with pytest.raises(MeasureError):
        cal.read_hold(str(path), TEMPS)
    path.write_text(text.replace("350", "3S0", 1))
    with pytest.raises(MeasureError):
        cal.read_hold(str(path), TEMPS)
    path.write_text(text)
    with pytest.raises(MeasureError):
        cal.read_hold(str(path), [27.0, 0.0, 85.0])


def test_agreement_limit():
    cal.check_agreement(cal.AGREEMENT_UV * 0.9)
    for bad in (cal.AGREEMENT_UV * 1.1, float("nan")):
        with pytest.raises(MeasureError):
            cal.check_agreement(bad)


def test_bench_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, os.path.join("benches", "cal.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "not run by signoff" in r.stderr
    assert not re.search(r"(?m)^\w+ = ", r.stdout)
