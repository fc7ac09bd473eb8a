"""rank_product's cal bench: the calibration transient (benches/cal.sp), its post
measurement, and the offsets at 0, 27 and 85 C with the codes that it found.

Run by signoff as the command bench `cal` (python3 benches/cal.py, from the
project's root); it prints "name = number" figures and exits non-zero when a
simulation fails or an input cannot give a figure.
"""
import math
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = os.path.join("benches", "cal.sp")
HARNESS = os.path.join("rtl", "sar_harness.spice")
RUN = "cal_run"
HOLD = "cal_hold"
HOLD_MARKS = "cal_hold.txt"
LOGIC_CELL = "sar_logic"
TEMPS_C = (0, 27, 85)
FULL_SCALE_V = measure.FULL_SCALE_V
VREF_V = measure.VREF_V
VCM_V = 0.9
# The transient's offsets are read 400 ns after an input step, and at ss its W
# is still settling by up to 7.3 uV there (8 samples). A code or half unit off by
# one moves an offset by 0.4 mV or more.
AGREEMENT_UV = 15
CM_TOLERANCE_V = 0.1
BIAS_MIN_UA = 1

# the logic's outputs after done: muxes normal, comparator off; codes and half
# units from the search, done high
LOGIC_INPUTS = ("clk", "rst_n", "bias_ok", "cmp")
DONE_LEVELS = {"xs0": 1, "xs1": 0, "xs2": 0, "xs3": 0, "ys0": 1, "ys1": 0, "ys2": 0, "ys3": 0,
               "sample": 0, "latch": 0, "swap": 0, "comp_en": 0, "done": 1}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")


# deck text

def substitute_root(text, root):
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", root, text)


def link_cosim(text, d):
    """ngspice lowers the case of a sim_args path, and Icarus then hangs on a name
    that it cannot find, so each compiled logic file is linked into the run's
    folder under a lower-case name."""
    count = [0]

    def link(match):
        target = match[2]
        if not os.path.isfile(target):
            raise MeasureError(f"no compiled logic {target} (make rtl)")
        name = f"cosim{count[0]}.vvp"
        count[0] += 1
        place = os.path.join(d, name)
        if os.path.lexists(place):
            os.remove(place)
        os.symlink(os.path.abspath(target), place)
        return f"{match[1]}./{name}"

    return re.sub(r'(?im)^(\.model\b.*\bsim_args\s*=\s*\[\s*")([^"]+)', link, text)


def run_deck_text(text, header, netlist):
    """cal.sp as signoff would run it: its title, then the corner's header and
    the cells, then the deck's own lines."""
    lines = text.split("\n")
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise MeasureError(f"{DECK} has no title line")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:])


def cards(text):
    """The deck's cards outside .control, each as (words, original lines), the
    title line and comments left out."""
    out, control = [], False
    for line in text.split("\n")[1:]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        first = stripped.split()[0].lower()
        if first == ".control":
            control = True
            continue
        if first == ".endc":
            control = False
            continue
        if control or first == ".end":
            continue
        if stripped.startswith("+"):
            if not out:
                raise MeasureError(f"continuation line with nothing to continue: {stripped!r}")
            out[-1][0].extend(stripped[1:].split())
            out[-1][1].append(line)
        else:
            out.append((stripped.split(), [line]))
    return out


def subckt_of(words):
    """The subcircuit an x card instantiates: its last word that sets no parameter."""
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise MeasureError(f"instance {' '.join(words)!r} names no subcircuit")
    return plain[-1]


def instance_nodes(words):
    plain = [w for w in words[1:] if "=" not in w]
    return plain[:-1]


def card_nodes(words):
    """Nodes a card touches (ground left out), from its terminals and from any
    v(...) in its expressions."""
    kind = words[0][0].lower()
    if kind == "x":
        nodes = instance_nodes(words)
    elif kind == "m":
        nodes = words[1:5]
    elif kind == "." or kind == "k":
        nodes = []
    else:
        nodes = words[1:3]
    text = " ".join(words)
    for a, b in re.findall(r"(?i)\bv\(\s*([\w.]+)\s*(?:,\s*([\w.]+))?\s*\)", text):
        nodes += [a] + ([b] if b else [])
    return {n.lower() for n in nodes if n.lower() not in ("0", "gnd")}


def subckt_ports(path, name):
    """Ports of .subckt name in a file, continuation lines joined."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing {path}")
    text = open(path).read().replace("\n+", " ")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise MeasureError(f"{path} defines no subcircuit {name}")
    return [w for w in match[1].split() if "=" not in w]


def defined_subckts(path):
    if not os.path.isfile(path):
        raise MeasureError(f"missing include {path}")
    return {m.lower() for m in re.findall(r"(?im)^\.subckt\s+(\S+)", open(path).read())}


def is_noise_source(words):
    return words[0][0].lower() == "v" and re.search(r"(?i)\btr(random|noise)\s*\(", " ".join(words))


# held deck

def analog_cards(deck_cards, logic_cell=LOGIC_CELL):
    """The cards that the held deck copies from cal.sp, in cal.sp's order: every
    instance but the search logic's, every behavioural source, and the noise
    sources that feed them (held at 0 V)."""
    kept = {}
    for n, (words, lines) in enumerate(deck_cards):
        kind = words[0][0].lower()
        if kind == "x" and subckt_of(words).lower() != logic_cell:
            kept[n] = (words, lines)
        elif kind == "b":
            kept[n] = (words, lines)
        elif is_noise_source(words):
            kept[n] = (words[:3] + ["0"], [" ".join(words[:3]) + " 0"])
    if not any(w[0][0].lower() == "x" for w, _ in kept.values()):
        raise MeasureError(f"{DECK} instantiates no analog block")
    return kept


def logic_card(deck_cards, logic_cell=LOGIC_CELL):
    found = [words for words, _ in deck_cards
             if words[0][0].lower() == "x" and subckt_of(words).lower() == logic_cell]
    if len(found) != 1:
        raise MeasureError(f"{DECK} has {len(found)} instances of {logic_cell}, expected 1")
    return found[0]


def logic_levels(ports, codes, halves):
    """Level (0 or 1) of each output port of the logic after done."""
    levels = dict(DONE_LEVELS)
    for trim in ("x", "y", "w"):
        code = codes[trim]
        if not 0 <= code <= 63 or code != int(code):
            raise MeasureError(f"code_{trim} = {code}: not a 6-bit code")
        for bit in range(6):
            levels[f"c{trim}{bit}"] = (int(code) >> bit) & 1
        if halves[trim] not in (0, 1):
            raise MeasureError(f"half_{trim} = {halves[trim]}: not 0 or 1")
        levels[f"h{trim}"] = int(halves[trim])
    # the deck prints sat as the logic's output level in volts
    levels["sat"] = int(codes["sat"] > 0.5)
    out = {}
    for port in ports:
        if port.lower() in LOGIC_INPUTS:
            continue
        if port.lower() not in levels:
            raise MeasureError(f"no held level for the logic's output {port}")
        out[port] = levels[port.lower()]
    return out


def held_logic_subckt(ports, levels):
    """The logic's outputs held through 1 kOhm, about a small standard cell's
    source resistance, from lhi (which follows vdd) or ground."""
    lines = [f".subckt held_logic lhi {' '.join(ports)}"]
    for port in ports:
        if port in levels:
            lines.append(f"r_{port} {'lhi' if levels[port] else '0'} {port} 1k")
    lines.append(".ends held_logic")
    return "\n".join(lines)


def top_paths(kept):
    """Instance paths that the working start and the bias figure name: the output
    amplifier, its inputs and the front, for a tia and rank_product_front at the
    top or for rank_product around both."""
    top = {subckt_of(w).lower(): w for w, _ in kept.values() if w[0][0].lower() == "x"}
    if "tia" in top and "rank_product_front" in top:
        tip, tin = instance_nodes(top["tia"])[:2]
        return {"tia": top["tia"][0], "tip": tip, "tin": tin, "front": top["rank_product_front"][0]}
    if "rank_product" in top:
        name = top["rank_product"][0]
        return {"tia": f"{name}.xtia", "tip": f"{name}.tip", "tin": f"{name}.tin",
                "front": f"{name}.xfront"}
    raise MeasureError(f"{DECK} has neither rank_product nor rank_product_front and tia at its top")


BENCH_PART = """\
vsup vdd 0 {vdd}
vcm0 vcm0 0 {0.9 + 0}
vrp0 refp0 0 {1.1 + 0}
vrn0 refn0 0 {0.7 + 0}
rcm vcm0 vcm 1k
rrp refp0 refp 1k
rrn refn0 refn 1k
vxd xd 0 0
vyd yd 0 0
e_xp xp0 vcm0 vol='v(xd)/2'
e_xn xn0 vcm0 vol='-v(xd)/2'
e_yp yp0 vcm0 vol='v(yd)/2'
e_yn yn0 vcm0 vol='-v(yd)/2'
rxp xp0 xp 1k
rxn xn0 xn 1k
ryp yp0 yp 1k
ryn yn0 yn 1k
* clock stopped low, reset released
vclk clk0 0 0
rclk clk0 clk 50
rrst vdd rst_n 1k
clwp wp 0 0.5p
clwn wn 0 0.5p
"""

POINTS = (("00", 0.0, 0.0), ("0p", 0.0, VREF_V), ("0m", 0.0, -VREF_V),
          ("p0", VREF_V, 0.0), ("m0", -VREF_V, 0.0))
MARKS_PER_TEMP = 3 + 2 * len(POINTS)


def hold_control(temps, bias_device):
    lines = ["set marks = ( )", f"foreach tc {' '.join(f'{t:g}' for t in temps)}",
             "  option temp = $tc"]
    for name, x, y in POINTS:
        lines += [f"  alter vxd dc = {x:g}", f"  alter vyd dc = {y:g}", "  op",
                  "  let w = v(wp) - v(wn)", "  let cm = (v(wp) + v(wn))/2",
                  f"  set w{name} = \"$&w\"", f"  set cm{name} = \"$&cm\""]
        if name == "00":
            lines += [f"  let ib = 1e6*@m.{bias_device}[id]", "  let idd = -1e6*i(vsup)",
                      "  set ib = \"$&ib\"", "  set idd = \"$&idd\""]
    lines.append("  set marks = ( $marks $tc $ib $idd "
                 + " ".join(f"$w{name} $cm{name}" for name, _, _ in POINTS) + " )")
    lines += ["end", f"echo $marks > {HOLD_MARKS}"]
    return "\n".join(lines)


def held_deck(cal_text, header, netlist, root, codes, halves, temps):
    """cal.sp's analog cards, in its order, under the same header and cells, with
    the search logic's outputs held at the codes found and a DC bench around them."""
    deck_cards = cards(cal_text)
    kept = analog_cards(deck_cards)
    logic = logic_card(deck_cards)
    ports = subckt_ports(os.path.join(root, HARNESS), LOGIC_CELL)
    nodes = instance_nodes(logic)
    if len(nodes) != len(ports):
        raise MeasureError(f"{DECK}: {logic[0]} has {len(nodes)} nodes, {LOGIC_CELL} {len(ports)} ports")
    levels = logic_levels(ports, codes, halves)

    used = {subckt_of(w).lower() for w, _ in kept.values() if w[0][0].lower() == "x"}
    includes = []
    for words, _ in deck_cards:
        if words[0].lower().startswith(".inc"):
            path = os.path.abspath(words[1].strip("'\""))
            if defined_subckts(path) & used:
                includes.append(f'.include "{path}"')

    logic_line = f"{logic[0]} vdd {' '.join(nodes)} held_logic"
    paths = top_paths(kept)
    tia = paths["tia"]
    own = cards("title\n" + BENCH_PART + logic_line)
    check_interface(deck_cards, kept, own)

    analog = "\n".join(line for _, lines in kept.values() for line in lines)
    return f"""rank_product cal, held codes: W(0, 0) and the X and Y offsets against temperature
.include "{header}"
.include "{netlist}"
{chr(10).join(includes)}
{held_logic_subckt(ports, levels)}

{BENCH_PART}
* analog top, as in cal.sp
{analog}
{logic_line}

* working start (the amplifier has a stuck-low .op at ss with low passives)
.nodeset v(wp)=0.9 v(wn)=0.9 v({tia}.cms)=0.9 v({paths["tip"]})=1.17 v({paths["tin"]})=1.17
.nodeset v({tia}.xa.d1)=0.74 v({tia}.xa.d2)=0.74 v({tia}.xa.tail)=0.4
.control
{hold_control(temps, paths["front"] + ".xbias.xmty1.msky130_fd_pr__nfet_01v8")}
.endc
.end
"""


def check_interface(deck_cards, kept, own):
    """Every node that cal.sp's analog cards share with the rest of cal.sp must be
    driven by the held deck's own bench too, so that a renamed net cannot float."""
    analog = set().union(*(card_nodes(w) for w, _ in kept.values()))
    rest = set().union(*(card_nodes(w) for n, (w, _) in enumerate(deck_cards)
                         if n not in kept and not w[0].startswith(".")))
    bench = set().union(*(card_nodes(w) for w, _ in own))
    missing = sorted((analog & rest) - bench)
    if missing:
        raise MeasureError("the held deck does not drive " + ", ".join(missing)
                           + f", which {DECK} connects to its analog blocks")


# results

def printed_values(text):
    """{name: last value} of the "name = number" lines of an ngspice log."""
    out = {}
    for line in text.split("\n"):
        match = PRINTED.match(line)
        if match:
            out[match[1].lower()] = float(match[2])
    return out


def printed_lines(text):
    """The "name = number" lines of an ngspice log, in order, as (name, text)."""
    out = []
    for line in text.split("\n"):
        match = PRINTED.match(line)
        if match:
            out.append((match[1].lower(), match[2]))
    return out


def search_result(values):
    """Codes, half units and the offsets after calibration (V) that the deck
    printed. The half units are on where the deck does not print them, since the
    logic sets each at its trim's last bit and the deck prints codes only after
    done."""
    for name in ("code_x", "code_y", "code_w", "sat", "wa_00", "x_offset_after_mv",
                 "y_offset_after_mv"):
        if name not in values:
            raise MeasureError(f"{DECK} printed no {name}: the search did not finish")
    codes = {trim: values[f"code_{trim}"] for trim in ("x", "y", "w")}
    codes["sat"] = values["sat"]
    halves = {trim: values.get(f"half_{trim}", 1) for trim in ("x", "y", "w")}
    tran = (values["wa_00"], 1e-3 * values["x_offset_after_mv"], 1e-3 * values["y_offset_after_mv"])
    return codes, halves, tran


def hold_temperatures(cal_temp):
    return sorted({float(t) for t in TEMPS_C} | {float(cal_temp)})


def read_hold(path, temps):
    """{temp: (bias current, supply current, {point: (w, cm)})} from the held
    deck's marks."""
    vals = measure.read_marks(path, MARKS_PER_TEMP * len(temps))
    out = {}
    for k, temp in enumerate(temps):
        row = vals[k * MARKS_PER_TEMP:(k + 1) * MARKS_PER_TEMP]
        if abs(row[0] - temp) > 1e-6:
            raise MeasureError(f"{path}: temperature {row[0]:g} where {temp:g} was run")
        points = {name: (row[3 + 2 * n], row[4 + 2 * n]) for n, (name, _, _) in enumerate(POINTS)}
        out[temp] = (row[1], row[2], points)
    return out


def offsets(points):
    """W(0, 0), the X offset (W(0, +ref) - W(0, -ref))/2 and the Y offset
    (W(+ref, 0) - W(-ref, 0))/2, in V."""
    w = {name: value[0] for name, value in points.items()}
    return w["00"], (w["0p"] - w["0m"]) / 2, (w["p0"] - w["m0"]) / 2


def temperature_figures(hold, cal_temp, tran):
    """Figures of the held deck: the bias and supply currents and the three offsets
    at each temperature, the row's largest |W(0, 0)| in %FS, each offset's worst
    value and largest move from its value at the calibration temperature, and the
    differences from the transient's offsets. tran holds the transient's W(0, 0),
    X and Y offsets in V. Returns the figures and the largest difference in uV."""
    if cal_temp not in hold:
        raise MeasureError(f"no held point at the calibration temperature {cal_temp:g} C")
    if len(hold) < 2:
        raise MeasureError("no temperature but the calibration's")
    figures, table = [], {}
    for temp in sorted(hold):
        bias, supply, points = hold[temp]
        for name, (_, cm) in points.items():
            if abs(cm - VCM_V) > CM_TOLERANCE_V:
                raise MeasureError(f"output common mode {cm:.3f} V at {temp:g} C, point {name}: "
                                   "the .op is not the working solution")
        if not bias > BIAS_MIN_UA:
            raise MeasureError(f"bias current {bias:g} uA at {temp:g} C: the .op found no bias")
        table[temp] = offsets(points)
        tag = f"{temp:g}c".replace("-", "m")
        figures += [(f"bias_{tag}_ua", bias), (f"supply_{tag}_ua", supply),
                    (f"out_offset_{tag}_mv", 1e3 * table[temp][0]),
                    (f"x_offset_{tag}_mv", 1e3 * table[temp][1]),
                    (f"y_offset_{tag}_mv", 1e3 * table[temp][2])]
    ref = table[cal_temp]
    others = [t for t in table if t != cal_temp]
    difference = [1e6 * (ref[k] - tran[k]) for k in range(3)]
    agreement = max(abs(v) for v in difference)
    figures += [
        ("out_offset_temp_pct", 100 * max(abs(v[0]) for v in table.values()) / FULL_SCALE_V),
        ("x_offset_temp_mv", 1e3 * measure.worst(v[1] for v in table.values())),
        ("y_offset_temp_mv", 1e3 * measure.worst(v[2] for v in table.values())),
        ("out_offset_move_mv", 1e3 * measure.worst(table[t][0] - ref[0] for t in others)),
        ("x_offset_move_mv", 1e3 * measure.worst(table[t][1] - ref[1] for t in others)),
        ("y_offset_move_mv", 1e3 * measure.worst(table[t][2] - ref[2] for t in others)),
        ("hold_out_offset_cal_uv", 1e6 * ref[0]),
        ("tran_out_offset_cal_uv", 1e6 * tran[0]),
        ("hold_out_difference_uv", difference[0]),
        ("hold_x_difference_uv", difference[1]),
        ("hold_y_difference_uv", difference[2]),
        ("hold_agreement_uv", agreement),
    ]
    return figures, agreement


def check_agreement(agreement_uv):
    if not agreement_uv <= AGREEMENT_UV:
        raise MeasureError(f"an offset of the held deck differs from the transient's by {agreement_uv:.2f} uV "
                           f"(at most {AGREEMENT_UV}): the held deck is not the calibrated sample")


# runs

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {n: os.environ[n] for n in names}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[n]):
            raise MeasureError(f"{n} names no file ({env[n]})")
    return env


def emit(name, value, fmt="%.6g"):
    if value is None or math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{name}: no value")
    print(f"{name} = {fmt % value}", flush=True)


def bench():
    env = environment()
    root = os.getcwd()
    d = env["SIGNOFF_DIR"]
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    cal_temp = float(env["SIGNOFF_TEMP"])
    cal_text = substitute_root(open(DECK).read(), root)

    # calibration transient and its post measurement
    start = children_cpu()
    log = measure.run_deck(d, RUN, run_deck_text(link_cosim(cal_text, d), header, netlist))
    tran_cpu = children_cpu() - start
    for name, value in printed_lines(log):
        print(f"{name} = {value}")
    sys.stdout.flush()
    measure.post_cal(d)
    sys.stdout.flush()

    # held codes at each temperature
    codes, halves, tran = search_result(printed_values(log))
    temps = hold_temperatures(cal_temp)
    marks = os.path.join(d, HOLD_MARKS)
    if os.path.exists(marks):
        os.remove(marks)
    start = children_cpu()
    measure.run_deck(d, HOLD, held_deck(cal_text, header, netlist, root, codes, halves, temps))
    hold_cpu = children_cpu() - start
    figures, agreement = temperature_figures(read_hold(marks, temps), cal_temp, tran)
    for name, value in figures:
        emit(name, value)
    emit("tran_cpu_s", tran_cpu, "%.1f")
    emit("hold_cpu_s", hold_cpu, "%.1f")
    check_agreement(agreement)


def main():
    try:
        bench()
    except MeasureError as e:
        print(f"cal.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
