# ---------------------------------------------------------------------------
# loopdeck.py : closed-loop decks built from the top level
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "circuits" / "pll_top.spice"
BEHAVIOURAL = ROOT / "behavioural"

REF_PERIOD = 8e-9
REF_EDGE = 100e-12
LOGIC_EDGE = 50e-12

# instances that each behavioural stand-in replaces
OSCILLATOR = ("xcoil", "xcore", "xbank", "xvaractor", "xbuffer")
DIVIDER = ("xdivsw", "xpresc", "xswallow", "xpcount")
DETECTOR = ("xbias", "xcmp", "xrefbuf", "xfbbuf", "xpfd", "xpump")

VARIANTS = {
    "behavioural": {"osc": "phase", "divider": "phase", "detector": "ideal"},
    "detector":    {"osc": "phase", "divider": "phase", "detector": "transistor"},
    "divider":     {"osc": "phase", "divider": "transistor", "detector": "transistor"},
    "transistor":  {"osc": "transistor", "divider": "transistor", "detector": "transistor"},
}


@dataclass
class Fit:
    """Parameters of the phase-domain stand-ins."""
    vctrl: tuple = (0.25, 0.65, 0.83, 1.01, 1.50)
    freq: tuple = (3.90e9, 3.96e9, 4.00e9, 4.04e9, 4.10e9)
    cvar: float = 0.35e-12
    tdiv: float = 300e-12
    ndiv: int = 32


@dataclass
class Setup:
    variant: str = "transistor"
    band: int = 16
    nsel: int = 0
    vctrl: float = 0.83
    ref_edges: list = field(default_factory=list)
    cp_on: float = 0.0          # time the pump is enabled; never when negative
    stop: float = 1.2e-6
    step: float = 5e-12
    fit: Fit = field(default_factory=Fit)
    start: dict = field(default_factory=dict)   # node voltages held at the first solution
    tank: tuple = None                          # p and n at the first solution; () holds neither
    saves: tuple = ()                           # vectors written beside the standard ones
    guess: dict = field(default_factory=dict)   # node sets for the first solution
    hold: bool = False          # vctrl held at the preset by an ideal source
    frac: bool = False          # en_frac high, the fractional loop setting


def integer_bits(nsel):
    """Modulus code, LSB first, that the logic gives in integer mode: N = 31 with nsel, else 32."""
    code = (31 if nsel else 32) - 28
    return [(code >> bit) & 1 for bit in range(4)]


def top_body(path=TOP):
    """Ports and joined body lines of pll_top."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    head = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt pll_top")]
    tail = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(head) != 1 or not tail:
        raise ValueError(f"{path} holds no single pll_top subcircuit")
    ports = lines[head[0]].split()[2:]
    return ports, lines[head[0] + 1:tail[0]]


def _standins(choice, fit, vdd):
    lines, includes = [], []
    if choice["osc"] == "phase":
        includes.append(BEHAVIOURAL / "vco_phase.spice")
        control = " ".join(f"{volts:.6g}" for volts in fit.vctrl)
        frequency = " ".join(f"{hertz:.9g}" for hertz in fit.freq)
        lines.append(f".model vco_tuning d_osc(cntl_array=[{control}] freq_array=[{frequency}]"
                     " duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)")
        lines.append(f"xvco vctrl ck_div clk_out_p clk_out_n vdd vss vco_phase cvar={fit.cvar:.4g} vhigh={vdd:.4g}")
    if choice["divider"] == "phase":
        includes.append(BEHAVIOURAL / "divider_phase.spice")
        lines.append(f"xdiv ck_div fb vdd vss divider_phase ndiv={fit.ndiv} tdiv={fit.tdiv:.4g} vhigh={vdd:.4g}")
    if choice["detector"] == "ideal":
        includes.append(BEHAVIOURAL / "pfd_pump.spice")
        lines.append("xpfdpump clk_ref fb vctrl en_cp vdd vss pfd_pump")
    return lines, includes


def probes(variant):
    """Nodes at the PFD's inputs in a variant's deck."""
    if VARIANTS[variant]["detector"] == "ideal":
        return "clk_ref", "fb"
    return "ref", "fbk"


def netlist(variant, fit, vdd=1.8):
    """Flattened top level with the variant's stand-ins."""
    choice = VARIANTS[variant]
    _, body = top_body()
    dropped = set()
    if choice["osc"] == "phase":
        dropped.update(OSCILLATOR)
    if choice["divider"] == "phase":
        dropped.update(DIVIDER)
    if choice["detector"] == "ideal":
        dropped.update(DETECTOR)
    kept = [line for line in body if line.split()[0].lower() not in dropped]
    added, includes = _standins(choice, fit, vdd)
    devices = [line for line in kept if not line.lower().startswith("c")] + added
    used = {node for line in devices for node in _nodes(line)}
    wires = [line for line in kept if line.lower().startswith("c") and line.split()[1] in used]
    return devices + wires, includes, used


def _nodes(line):
    if line.startswith("."):
        return []
    words = [word for word in line.split() if "=" not in word]
    if words[0].lower().startswith("x"):
        return words[1:-1]
    return words[1:3]


def pwl_clock(edges, vdd, edge=REF_EDGE, period=REF_PERIOD):
    """PWL text of a clock whose rising edges cross vdd/2 at the given times."""
    points = [(0.0, 0.0)]
    for rise, following in zip(edges, list(edges[1:]) + [None]):
        # a closer next edge shortens the high time, so that no edge is lost
        high = period / 2 if following is None else min(period / 2, (following - rise) / 2)
        for time, level in ((rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                            (rise + high - edge / 2, vdd), (rise + high + edge / 2, 0.0)):
            if time > points[-1][0]:
                points.append((time, level))
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def deck(setup, includes_text, vdd, name="loop", title="INTACT closed loop"):
    """Whole deck text and the wrdata file it writes."""
    body, includes, used = netlist(setup.variant, setup.fit, vdd)
    ref_node, fb_node = probes(setup.variant)
    bits = [(setup.band >> bit) & 1 for bit in range(5)]
    if setup.cp_on > 0:
        enable = f"pwl(0 0 {setup.cp_on:.6e} 0 {setup.cp_on + LOGIC_EDGE:.6e} {{vdd}})"
    else:
        enable = "{vdd}" if setup.cp_on == 0 else "0"
    lines = [
        f"* {title}, {setup.variant}",
        includes_text.rstrip(),
        *(f".include {path}" for path in includes),
        "",
        "* supply",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* reference, 50 ohm source",
        f"vrefsrc refsrc 0 pwl({pwl_clock(setup.ref_edges, vdd)})" if setup.ref_edges else "vrefsrc refsrc 0 0",
        "rrefsrc refsrc clk_ref 50",
        "",
        "* control inputs through driver resistance",
        *(f"vband{bit} band{bit}_d 0 {'{vdd}' if level else 0}\nrband{bit} band{bit}_d band{bit} 1k"
          for bit, level in enumerate(bits)),
        *(f"vmod{bit} mod{bit}_d 0 {'{vdd}' if level else 0}\nrmod{bit} mod{bit}_d mod{bit} 1k"
          for bit, level in enumerate(integer_bits(setup.nsel))),
        "ven_bias en_bias_d 0 {vdd}\nren_bias en_bias_d en_bias 1k",
        "ven_vco en_vco_d 0 {vdd}\nren_vco en_vco_d en_vco 1k",
        "ven_div en_div_d 0 {vdd}\nren_div en_div_d en_div 1k",
        f"ven_cp en_cp_d 0 {enable}\nren_cp en_cp_d en_cp 1k",
        f"ven_frac en_frac_d 0 {'{vdd}' if setup.frac else 0}\nren_frac en_frac_d en_frac 1k",
        f"vcmpclk cmp_clk_d 0 pulse(0 {{vdd}} 4n {LOGIC_EDGE:.3e} {LOGIC_EDGE:.3e} 7.95n 16n)",
        "rcmpclk cmp_clk_d cmp_clk 200",
        "",
        "* loads",
        "cout_p clk_out_p 0 50f",
        "cout_n clk_out_n 0 50f",
        *(f"cload_{node} {node} 0 5f" for node in ("ref_div2", "fb_div2", "cmp_hi", "cmp_lo") if node in used),
        "",
        "* top level",
        *body,
        "",
        "* preset filter",
        f".ic v(vctrl)={setup.vctrl:.5f} v(vint)={setup.vctrl:.5f}",
        *((f"vhold vctrl 0 {setup.vctrl:.5f}",) if setup.hold else ()),
    ]
    if VARIANTS[setup.variant]["osc"] == "transistor":
        if setup.tank is None:
            lines.append(".ic v(p)={vdd/2+0.2} v(n)={vdd/2-0.2}")
        elif setup.tank:
            lines.append(f".ic v(p)={setup.tank[0]:.5f} v(n)={setup.tank[1]:.5f}")
        # the varactor model's cosh overflows on a cold first Newton step
        lines.append(".nodeset v(vb)={0.72*vdd} v(ivco)={0.62*vdd}")
    held = {node: volts for node, volts in setup.start.items() if node not in OWN_START}
    if held:
        lines += ["", "* start from the typical corner's first solution, scaled to this supply"]
        lines += [f".ic v({node})={volts:.5f}" for node, volts in sorted(held.items())]
    guessed = {node: volts for node, volts in setup.guess.items() if node not in OWN_START + ("vb", "ivco")}
    if guessed:
        lines += [f".nodeset v({node})={volts:.5f}" for node, volts in sorted(guessed.items())]
    out = f"{name}.txt"
    saves = [f"v({ref_node})", f"v({fb_node})", "v(vctrl)", "v(vint)", "i(vsupply)"]
    saves += [vector for vector in setup.saves if vector not in saves]
    lines += [
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"tran {setup.step:.3e} {setup.stop:.6e} 0 {setup.step:.3e}",
        f"wrdata {out} " + " ".join(saves),
        "rusage totcputime",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", out, saves


# ---------------------------------------------------------------------------
# Start from the typical corner's first solution
# ---------------------------------------------------------------------------
# The whole deck's operating point does not converge at ss and ff. The same
# deck converges at tt, and every node held at its tt value (scaled to the
# corner's supply) leaves only the devices' internal nodes to solve.

OWN_START = ("vctrl", "vint", "p", "n")
START_FILE = "start.raw"

TYPICAL = (
    (r"parameters_fet_\w\w\.spice", "parameters_fet_tt.spice"),
    (r"parameters_res_\w+\.spice", "parameters_res_nom.spice"),
    (r"parameters_cap_\w+\.spice", "parameters_cap_nom.spice"),
    (r"corners/\w\w\.spice", "corners/tt.spice"),
    (r"corners/\w\w/specialized_cells\.spice", "corners/tt/specialized_cells.spice"),
    (r"rescap/res_\w+?__cap_\w+?__lin\.spice", "rescap/res_typical__cap_typical__lin.spice"),
    (r"rescap/res_\w+?__cap_\w+?(?<!__lin)\.spice", "rescap/res_typical__cap_typical.spice"),
    (r"(?m)^\.temp\s+\S+", ".temp 27"),
    (r"(?m)^\.param\s+vdd\s*=\s*\S+", ".param vdd=1.8"),
)


def typical_header(text):
    """The corner's model header turned to the typical corner at 27 C and 1.8 V."""
    for pattern, typical in TYPICAL:
        text, count = re.subn(pattern, typical, text)
        if count != 1:
            raise ValueError(f"the model header holds {count} lines like {pattern!r}, not one")
    return text


def start_deck(setup, includes_text, name="start"):
    """Deck that writes every node of the first transient solution."""
    text, _, _ = deck(setup, includes_text, 1.8, name, title="INTACT closed loop, typical start")
    head, _, _ = text.partition(".control")
    # The first solution finds no pivot at the varactors' inner nodes once the
    # buffer's enable switches are in, and 1e12 ohm to ground gives it one.
    control = [
        ".option rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "tran 1e-13 1e-13 0 1e-13",
        f"write {START_FILE}",
        ".endc",
        ".end",
    ]
    return head + "\n".join(control) + "\n"


def read_start(path, deck_text, vdd):
    """Node voltages at time zero of a raw file, scaled by vdd/1.8.

    Nodes driven by a source and the devices' internal nodes (names with #)
    are left out.
    """
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ValueError(f"{path} is not an ngspice ascii raw file") from None
    names = [line.split() for line in lines[first:first + count]]
    if [words[0] if len(words) == 3 else None for words in names] != [str(k) for k in range(count)]:
        raise ValueError(f"{path} does not list {count} numbered vectors")
    names = [words[1:] for words in names]
    numbers = []
    for line in lines[values_at:values_at + count]:
        words = line.split()
        if not words:
            raise ValueError(f"{path} ends inside its first point")
        numbers.append(float(words[-1]))
    if len(numbers) != count or len(names) != count:
        raise ValueError(f"{path} holds {len(numbers)} values for {count} vectors")
    driven = source_nodes(deck_text)
    start = {}
    for (name, kind), value in zip(names, numbers):
        node = name[2:-1] if name.lower().startswith("v(") else name
        if kind != "voltage" or "#" in node or node.lower() in driven:
            continue
        start[node] = value * vdd / 1.8
    if not start:
        raise ValueError(f"{path} holds no node voltage")
    return start


def source_nodes(deck_text):
    """Nodes tied to a voltage source in a deck, with ground."""
    nodes = {"0", "gnd"}
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "v" and len(words) >= 3:
            nodes.update(word.lower() for word in words[1:3])
    return nodes


# ---------------------------------------------------------------------------
# Bias at the corner's own operating point
# ---------------------------------------------------------------------------
# The bias block and the varactors' gate network converge alone at every
# corner. Scaled from tt, their nodes sit up to 50 mV off at ss, and the
# gates then settle over some 0.2 us, which drifts the oscillator at fixed
# vctrl, so every run takes these nodes from this solution instead.

BIAS_FILE = "bias.raw"
LOAD_SET = ("xbias.ncas",)   # follows ivco, which the core sets


def bias_deck(includes_text, vctrl):
    """Deck that writes the operating point of the bias and the varactor gates."""
    lines = [
        "* INTACT bias and varactor gates, operating point",
        includes_text.rstrip(),
        "",
        "vsupply vdd 0 {vdd}",
        "ven en_bias 0 {vdd}",
        "xbias en_bias ivco icp vb vbl vdd 0 bias",
        "xicp icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "rivco vdd ivco 6k",
        "",
        "* the tank and vctrl reach the gates only through capacitors",
        "vp p 0 {vdd/2}",
        "vn n 0 {vdd/2}",
        f"vc vctrl 0 {vctrl:.5f}",
        "xvaractor p n vctrl vb vbl 0 vco_varactor",
        ".nodeset v(vb)={0.72*vdd} v(ivco)={0.62*vdd}",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        f"write {BIAS_FILE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_nodes(solution):
    """The bias block's and the varactor gate network's nodes of a solution."""
    kept = {}
    for node, volts in solution.items():
        if node in LOAD_SET or "#" in node:
            continue
        if node in ("vb", "vbl") or node.startswith("xbias."):
            kept[node] = volts
        elif node.startswith("xvaractor.") and not node.endswith((".p2", ".cg_int1")):
            kept[node] = volts
    if "vb" not in kept or "vbl" not in kept:
        raise ValueError("the bias solution holds no vb or vbl")
    return kept


# ---------------------------------------------------------------------------
# Slow nodes of the tank
# ---------------------------------------------------------------------------
# The varactor gates and the bank's switch nodes hang on coupling capacitors
# with time constants near 50 ns. A start that is not their settled state
# moves the frequency for some 200 ns, which the loop then has to follow.

SLOW_NODES = (
    "xvaractor.gph", "xvaractor.gpl", "xvaractor.gnh", "xvaractor.gnl",
    *(f"xbank.x{bit}{side}" for bit in range(5) for side in "pn"),
)
