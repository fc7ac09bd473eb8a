"""Loop gains of the X converter's followers, the vs regulator and the replica bias loop,
each broken in place in the analog top by Tian's probe.

Run by signoff as a command bench: the netlist that signoff simulates ($SIGNOFF_NETLIST,
the extracted core among its cells) and the analog top cells/rank_product.spice are copied
into the run's folder with each loop's wire cut, and the cut ends made ports. A probe (a
0 V source and a 0 A current source, both AC 0 unless its loop is measured) joins the ends
again, so the macro's operating point is the closed one.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# X at the follower's working extremes and at zero; Y at zero
X_STATES_V = (-0.4, 0.0, 0.4)

# loop: (load side, driver side); the driver feeds the rest of the loop through the probe
LOOPS = {
    "vix_p": ("xbp", "xbpc"),
    "vix_n": ("xbn", "xbnc"),
    "vs": ("vgb", "vg"),
    "replica": ("rp", "rpc"),
}

FAILED_RUN = ("simulation(s) aborted", "Error:", "no such vector", "singular matrix",
              "Timestep too small", "doAnalyses: ")


# ---------------------------------------------------------------- netlist surgery

def logical_lines(text):
    """Netlist lines with '+' continuations joined and comment lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MeasureError("a continuation line opens the netlist")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def block(lines, name):
    """The lines of subcircuit name, .subckt to .ends."""
    start = [k for k, l in enumerate(lines)
             if l.split()[0].lower() == ".subckt" and l.split()[1].lower() == name.lower()]
    if len(start) != 1:
        raise MeasureError(f"{len(start)} definitions of subcircuit {name}")
    for k in range(start[0] + 1, len(lines)):
        if lines[k].split()[0].lower() == ".ends":
            return lines[start[0]:k + 1]
    raise MeasureError(f"subcircuit {name} has no .ends")


def instance_nodes(tokens):
    """An X line's nodes and its subcircuit: the tokens before the first parameter."""
    plain = [t for t in tokens[1:] if "=" not in t]
    first_param = next((k for k, t in enumerate(tokens) if "=" in t), len(tokens))
    if first_param - 1 != len(plain) or len(plain) < 2:
        raise MeasureError(f"unparsed instance {' '.join(tokens)!r}")
    return plain[:-1], plain[-1]


def derive(lines, name, new_name, extra_ports, edits):
    """A copy of subcircuit name as new_name, with extra_ports appended and each edit
    applied to exactly one X instance. An edit is (match, change): match(name, nodes,
    subckt) selects the instance, change(nodes, subckt) returns its new nodes and subckt."""
    src = block(lines, name)
    head = src[0].split()
    if any(p in head[2:] for p in extra_ports):
        raise MeasureError(f"{name} already has a port among {extra_ports}")
    out = [" ".join([head[0], new_name] + head[2:] + list(extra_ports))]
    hits = [0] * len(edits)
    for line in src[1:-1]:
        tokens = line.split()
        if tokens[0][0].lower() == "x":
            nodes, sub = instance_nodes(tokens)
            for k, (match, change) in enumerate(edits):
                if match(tokens[0], nodes, sub):
                    hits[k] += 1
                    nodes, sub = change(list(nodes), sub)
                    params = [t for t in tokens[1:] if "=" in t]
                    line = " ".join([tokens[0]] + nodes + [sub] + params)
        out.append(line)
    out.append(src[-1])
    for k, n in enumerate(hits):
        if n != 1:
            raise MeasureError(f"edit {k} of {name} matched {n} instances")
    return out


def sense_device(gate, ends):
    """Match the follower's sense nfet: gate on gate, drain and source on ends."""
    def match(inst, nodes, sub):
        return ("nfet" in sub and len(nodes) == 4 and nodes[1] == gate
                and {nodes[0], nodes[2]} == set(ends))
    return match


def cut_terminal(net, new_net):
    """Move the terminals on net to new_net."""
    def change(nodes, sub):
        return [new_net if n == net else n for n in nodes], sub
    return change


def named(inst_name):
    return lambda inst, nodes, sub: inst.lower() == inst_name.lower()


def opened_netlist(cells_text, top_text):
    """The subcircuits of the opened macro front, rank_product_front_open."""
    cells = logical_lines(cells_text)
    top = logical_lines(top_text)
    core = derive(cells, "core", "core_open", ["xbpc", "xbnc"], [
        (sense_device("xp", ("xbp", "xtp")), cut_terminal("xbp", "xbpc")),
        (sense_device("xn", ("xbn", "xtn")), cut_terminal("xbn", "xbnc")),
    ])
    bias = derive(cells, "bias", "bias_open", ["vg", "vgb"], [
        (named("xmpf"), lambda nodes, sub: ([nodes[0], "vgb"] + nodes[2:], sub)),
    ])

    def core_instance(nodes, sub):
        if sub != "core" or len(nodes) != 25 or nodes[8] != "rp":
            raise MeasureError("the front's core instance has changed")
        return nodes[:8] + ["rpc"] + nodes[9:] + ["xbpc", "xbnc"], "core_open"

    def bias_instance(nodes, sub):
        if sub != "bias":
            raise MeasureError("the front's bias instance has changed")
        return nodes + ["vg", "vgb"], "bias_open"

    front = derive(top, "rank_product_front", "rank_product_front_open",
                   ["xbp", "xbpc", "xbn", "xbnc", "vg", "vgb", "rp", "rpc"],
                   [(named("xcore"), core_instance), (named("xbias"), bias_instance)])
    return "\n".join(core + [""] + bias + [""] + front) + "\n"


# ---------------------------------------------------------------- loop gain

def tian(v1, i1, v2, i2):
    """Loop gain from a voltage injection (v1, i1) and a current injection (v2, i2)
    at one probe; positive at low frequency for negative feedback."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def margins(f, t):
    """(low-frequency gain in dB, unity-gain frequency, phase margin in degrees) of a
    loop gain t(f), negative feedback. The phase is unwrapped from the lowest frequency."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(f) < 3 or len(f) != len(t) or np.any(np.diff(f) <= 0):
        raise MeasureError("a loop gain needs three or more rising frequencies")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise MeasureError("the loop gain has a zero or a non-number")
    if t[0].real <= 0 or abs(t[0].imag) > t[0].real:
        raise MeasureError(f"loop gain {t[0]:.3g} at {f[0]:g} Hz is not negative feedback")
    mag_db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    down = np.nonzero((mag_db[:-1] > 0) & (mag_db[1:] <= 0))[0]
    if mag_db[0] <= 0 or len(down) == 0:
        raise MeasureError("the loop gain does not fall through 0 dB")
    k = down[0]
    a = mag_db[k] / (mag_db[k] - mag_db[k + 1])
    lf = math.log10(f[k]) + a * (math.log10(f[k + 1]) - math.log10(f[k]))
    ugf = 10 ** lf
    pm = 180 + phase[k] + a * (phase[k + 1] - phase[k])
    return float(mag_db[0]), ugf, float(pm)


def positive_margin(f, t):
    """For a positive-feedback loop (t real and negative at low frequency): the least
    distance in dB of |t| below 1 over frequency, and the frequency of the peak."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(f) < 3 or len(f) != len(t) or not np.all(np.isfinite(t)):
        raise MeasureError("a loop gain needs three or more finite points")
    if t[0].real >= 0 or abs(t[0].imag) > -t[0].real:
        raise MeasureError(f"loop gain {t[0]:.3g} at {f[0]:g} Hz is not positive feedback")
    mag_db = 20 * np.log10(np.abs(t))
    k = int(np.argmax(mag_db))
    return float(-mag_db[k]), float(f[k])


# ---------------------------------------------------------------- the deck

DECK = """rank_product loops: loop gains by Tian's probe, in place
.include "{header}"
.include "{netlist}"
.include "{opened}"
.include "{root}/benches/reset_logic.spice"
.param xin=0

vsup vdd 0 {{vdd}}
vcm0 vcm0 0 {{0.9 + 0}}
vrp0 refp0 0 {{1.1 + 0}}
vrn0 refn0 0 {{0.7 + 0}}
vxp0 xp0 0 {{0.9 + xin/2}}
vxn0 xn0 0 {{0.9 - xin/2}}
rcm vcm0 vcm 1k
rrp refp0 refp 1k
rrn refn0 refn 1k
rxp xp0 xp 1k
rxn xn0 xn 1k
ryp vcm0 yp 1k
ryn vcm0 yn 1k
vclk clk 0 0
vrst rst_n 0 0
clwp wp 0 0.5p
clwn wn 0 0.5p

xfront vdd 0 xp xn yp yn refp refn vcm wp wn clk rst_n l_clk l_rst_n l_cmp l_bias_ok
+ xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw
+ tip tin itia wp wn xbp xbpc xbn xbnc vg vgb rp rpc rank_product_front_open
xtia tip tin wp wn vcm itia vdd 0 tia
xrl vdd xs0 xs1 xs2 xs3 ys0 ys1 ys2 ys3 sample latch swap comp_en
+ cx0 cx1 cx2 cx3 cx4 cx5 cy0 cy1 cy2 cy3 cy4 cy5 cw0 cw1 cw2 cw3 cw4 cw5 hx hy hw reset_logic

{probes}
.control
set num_threads=1
set numdgt=10
set wr_singlescale
{control}.endc
.end
"""

BIAS_DEVICE = "@m.xfront.xbias.xmty1.msky130_fd_pr__nfet_01v8[id]"


def probes():
    lines = []
    for name, (x, y) in LOOPS.items():
        lines.append(f"vpr_{name} {x} {y} dc 0 ac 0")
        lines.append(f"ipr_{name} 0 {x} dc 0 ac 0")
    return "\n".join(lines) + "\n"


def control():
    out = []
    for k, xin in enumerate(X_STATES_V):
        out.append(f"alterparam xin = {xin}\nreset\nsave all {BIAS_DEVICE}\nop\n"
                   f"let ib = {BIAS_DEVICE}\nlet idd = -i(vsup)\n"
                   f"let wcm = (v(wp) + v(wn))/2 - v(vcm)\n"
                   f"echo \"$&ib $&idd $&wcm\" > loops_op_{k}.txt\n")
        for name, (x, _) in LOOPS.items():
            out.append(f"""alter vpr_{name} acmag=1
ac dec 20 1k 10g
set pv = $curplot
let vx = v({x})
let ix = i(vpr_{name})
alter vpr_{name} acmag=0
alter ipr_{name} acmag=1
ac dec 20 1k 10g
let vx2 = v({x})
let ix2 = i(vpr_{name})
alter ipr_{name} acmag=0
let t = -1 / (1 - 1 / (2 * ({{$pv}}.ix * vx2 - {{$pv}}.vx * ix2) + {{$pv}}.vx + ix2))
let tre = real(t)
let tim = imag(t)
wrdata loops_{name}_{k}.txt tre tim
""")
    return "".join(out)


def read_loop(path):
    f, (re, im) = measure.read_wrdata(path, 2)
    return np.array(f), np.array(re) + 1j * np.array(im)


def emit(name, value, fmt="%.4g"):
    if value is None or math.isnan(value) or math.isinf(value):
        raise MeasureError(f"{name}: no value")
    print(f"{name} = {fmt % value}")


def report(d):
    """Print the figures from the run's files: each loop's worst state."""
    for k, xin in enumerate(X_STATES_V):
        ib, idd, wcm = measure.read_marks(os.path.join(d, f"loops_op_{k}.txt"), 3)
        tag = "x0" if xin == 0 else f"x{'m' if xin < 0 else 'p'}{abs(xin) * 10:.0f}"
        emit(f"bias_ua_{tag}", ib * 1e6)
        emit(f"idd_ua_{tag}", idd * 1e6)
        emit(f"out_cm_err_mv_{tag}", wcm * 1e3)
    for name in ("vix", "vs"):
        rows = []
        sides = ("vix_p", "vix_n") if name == "vix" else ("vs",)
        for side in sides:
            for k in range(len(X_STATES_V)):
                rows.append(margins(*read_loop(os.path.join(d, f"loops_{side}_{k}.txt"))))
        gain, ugf, pm = min(rows, key=lambda r: r[2])
        emit(f"{name}_pm_deg", pm, "%.2f")
        emit(f"{name}_ugf_mhz", ugf / 1e6)
        emit(f"{name}_loop_gain_db", gain, "%.2f")
    rows = []
    for k in range(len(X_STATES_V)):
        f, t = read_loop(os.path.join(d, f"loops_replica_{k}.txt"))
        rows.append(positive_margin(f, t) + (20 * math.log10(abs(t[0])),))
    margin, peak, gain = min(rows)
    emit("replica_margin_db", margin, "%.3f")
    emit("replica_peak_mhz", peak / 1e6)
    emit("replica_loop_gain_db", gain, "%.3f")


def bench():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
    header, netlist, d = (os.environ[n] for n in names)
    root = os.getcwd()
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"no file {path}")
    with open(netlist) as f:
        cells_text = f.read()
    with open(os.path.join(root, "cells", "rank_product.spice")) as f:
        top_text = f.read()
    opened = os.path.join(d, "opened.spice")
    with open(opened, "w") as f:
        f.write(opened_netlist(cells_text, top_text))
    outputs = [f"loops_op_{k}.txt" for k in range(len(X_STATES_V))]
    outputs += [f"loops_{n}_{k}.txt" for n in LOOPS for k in range(len(X_STATES_V))]
    deck = DECK.format(header=header, netlist=netlist, opened=opened, root=root,
                       probes=probes(), control=control())
    measure.run_deck(d, "loops", deck, outputs, FAILED_RUN)
    report(d)


def main():
    try:
        bench()
    except MeasureError as e:
        print(f"loops.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
