# ---------------------------------------------------------------------------
# startup.py : standby current and bias start of the whole top level
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from . import loopdeck, spice


class StartupError(ValueError):
    pass


# ---------------------------------------------------------------- schedule
REF_PERIOD    = 8e-9
REF_EDGE      = 100e-12
REF_FIRST     = 2e-9
STANDBY_FROM  = 52e-9
STANDBY_UNTIL = 92e-9
BIAS_ON_AT    = 100e-9
STOP          = 2.2e-6
FINAL_SPAN    = 0.2e-6
TAIL_SPAN     = 1.0e-6
MAX_STEP      = 2e-9
LOGIC_EDGE    = 50e-12
BAND          = 16
VCTRL         = 0.83

TOLERANCE  = 0.01
# A tail moving by more than half the band means that the final value is not final
TAIL_LIMIT = 0.5 * TOLERANCE

OUTPUTS  = ("icp", "ivco", "vb", "vbl")
CURRENTS = {"icp": "i(vmicp)", "ivco": "i(vmivco)"}
LEVELS   = ("clk_out_p", "clk_out_n", "ck_div")
INJECTOR = "xsui"
BRANCH   = "xbn1"


# ================================================================= waveform measures
def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise StartupError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise StartupError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise StartupError("time must rise strictly")
    return time, value


def window_mean(time, value, start, stop):
    """Time-weighted mean of value from start to stop."""
    time, value = _series(time, value)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise StartupError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def final_value(time, value, span=FINAL_SPAN):
    """Mean over the last span of the run."""
    time, value = _series(time, value)
    return window_mean(time, value, time[-1] - span, time[-1])


def tail_drift(time, value, span=TAIL_SPAN, final_span=FINAL_SPAN):
    """Largest distance from the final value over the last span, as a fraction of it."""
    time, value = _series(time, value)
    final = final_value(time, value, final_span)
    if final == 0.0:
        raise StartupError("the final value is zero")
    late = time >= time[-1] - span
    return float(np.max(np.abs(value[late] - final)) / abs(final))


def settling_time(time, value, start, tolerance=TOLERANCE, final_span=FINAL_SPAN):
    """Time from start until value stays within tolerance of its final value."""
    time, value = _series(time, value)
    if not time[0] <= start < time[-1]:
        raise StartupError(f"start {start:g} s lies outside the run")
    final = final_value(time, value, final_span)
    if final == 0.0:
        raise StartupError("the final value is zero")
    band = abs(final) * tolerance
    outside = np.nonzero((time >= start) & (np.abs(value - final) > band))[0]
    if not outside.size:
        raise StartupError("the output is already within its band when the start begins")
    index = outside[-1]
    if index + 1 >= time.size:
        raise StartupError("the output leaves its band at the end of the run")
    v0, v1 = abs(value[index] - final), abs(value[index + 1] - final)
    t0, t1 = time[index], time[index + 1]
    crossing = t0 + (v0 - band) / (v0 - v1) * (t1 - t0) if v0 != v1 else t1
    return float(crossing - start)


def worst(figures):
    """Name and value of the largest figure of a dict."""
    if not figures:
        raise StartupError("no figures to choose from")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# ================================================================= netlist
def device_model(netlist_text, cell, device):
    """Kit model of one device of a cell in a netlist."""
    inside = False
    for raw in netlist_text.splitlines():
        words = raw.split("$", 1)[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[0] == ".ends":
            break
        elif inside and words[0] == device:
            models = [word for word in words[1:] if word.startswith("sky130_fd_pr__")]
            if len(models) != 1:
                raise StartupError(f"{cell}.{device} names {len(models)} kit models, not one")
            return models[0]
    raise StartupError(f"no device {device} in a subcircuit {cell}")


def drain_current(instance, model):
    return f"@m.{instance}.m{model}[id]"


# ================================================================= deck
def deck(includes_text, vdd, injector, branch, start=None):
    """Whole top level in standby, then en_bias rising while the reference runs.

    start holds node voltages for the first solution, from the typical corner.
    """
    body, includes, _ = loopdeck.netlist("transistor", loopdeck.Fit(), vdd)
    rewired = []
    for line in body:
        words = line.split()
        if words[0].lower() == "xbias":
            words = [{"icp": "icp_bias", "ivco": "ivco_bias"}.get(word, word) for word in words]
            line = " ".join(words)
        rewired.append(line)
    bits = [(BAND >> bit) & 1 for bit in range(5)]
    high = REF_PERIOD / 2 - REF_EDGE
    saves = (["i(vsupply)", "v(en_bias)"] + [f"v({node})" for node in LEVELS] + ["v(ref)", "v(fbk)"]
             + [CURRENTS.get(node, f"v({node})") for node in OUTPUTS] + [injector, branch])
    lines = [
        "* INTACT standby and bias start, whole top level",
        includes_text.rstrip(),
        *(f".include {path}" for path in includes),
        "",
        "* supply",
        "vsupply   vdd 0 {vdd}",
        "vground   vss 0 0",
        "",
        "* reference, 50 ohm source",
        f"vrefsrc   refsrc 0 pulse(0 {{vdd}} {REF_FIRST - REF_EDGE / 2:.4e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{high:.4e} {REF_PERIOD:.4e})",
        "rrefsrc   refsrc clk_ref 50",
        "",
        "* band code held, every enable low until en_bias rises",
        *(f"vband{bit}    band{bit}_d 0 {'{vdd}' if level else 0}\nrband{bit}    band{bit}_d band{bit} 1k"
          for bit, level in enumerate(bits)),
        *(f"vmod{bit}     mod{bit}_d 0 {'{vdd}' if level else 0}\nrmod{bit}     mod{bit}_d mod{bit} 1k"
          for bit, level in enumerate(loopdeck.integer_bits(0))),
        f"ven_bias  en_bias_d 0 pwl(0 0 {BIAS_ON_AT - LOGIC_EDGE / 2:.4e} 0 "
        f"{BIAS_ON_AT + LOGIC_EDGE / 2:.4e} {{vdd}})\nren_bias  en_bias_d en_bias 1k",
        "ven_vco   en_vco_d 0 0\nren_vco   en_vco_d en_vco 1k",
        "ven_div   en_div_d 0 0\nren_div   en_div_d en_div 1k",
        "ven_cp    en_cp_d 0 0\nren_cp    en_cp_d en_cp 1k",
        "ven_frac  en_frac_d 0 0\nren_frac  en_frac_d en_frac 1k",
        "vcmpclk   cmp_clk_d 0 0\nrcmpclk   cmp_clk_d cmp_clk 200",
        "",
        "* loads",
        "cout_p    clk_out_p 0 50f",
        "cout_n    clk_out_n 0 50f",
        *(f"cload_{node} {node} 0 5f" for node in ("ref_div2", "fb_div2", "cmp_hi", "cmp_lo")),
        "",
        "* bias currents read where they leave the bias block",
        "vmicp     icp_bias icp 0",
        "vmivco    ivco_bias ivco 0",
        "",
        "* top level",
        *rewired,
        "",
        "* filter preset at a lock voltage",
        f".ic v(vctrl)={VCTRL:.4f} v(vint)={VCTRL:.4f}",
        *(f".ic v({node})={volts:.5f}" for node, volts in sorted((start or {}).items())
          if node not in ("vctrl", "vint")),
        "",
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(saves),
        f"tran 0.1n {STOP:.4e} 0 {MAX_STEP:.3e}",
        "wrdata startup.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


def load(path, keys):
    try:
        data = spice.read_table(path)
    except spice.SimulationError as error:
        raise StartupError(str(error)) from None
    missing = [key for key in keys if key not in data]
    if missing:
        raise StartupError(f"{path} lacks {', '.join(missing)}")
    return data


# ================================================================= figures
def figures(data, vdd, injector, branch):
    """Bench figures from the run's columns, and the output that settles last."""
    time = data["time"]
    if time[-1] < STOP * 0.999 or time[0] > STANDBY_FROM:
        raise StartupError(f"the run spans {time[0]:g} to {time[-1]:g} s, not to {STOP:g} s")
    result = {"standby_ua": -1e6 * window_mean(time, data["i(vsupply)"], STANDBY_FROM, STANDBY_UNTIL)}
    for node in LEVELS:
        result[f"{node}_v"] = window_mean(time, data[f"v({node})"], STANDBY_FROM, STANDBY_UNTIL)

    settle, drift = {}, {}
    for node in OUTPUTS:
        wave = np.abs(data[CURRENTS.get(node, f"v({node})")])
        settle[node] = settling_time(time, wave, BIAS_ON_AT)
        drift[node] = tail_drift(time, wave)
    slowest, result["settle_us"] = worst(settle)
    result["settle_us"] *= 1e6
    for node in OUTPUTS:
        result[f"settle_{node}_us"] = 1e6 * settle[node]
    loosest, result["unsettled_pct"] = worst(drift)
    result["unsettled_pct"] *= 100
    if drift[loosest] > TAIL_LIMIT:
        raise StartupError(f"{loosest} still moves {100 * drift[loosest]:.2f} % over the last "
                           f"{TAIL_SPAN * 1e6:g} us, so the run's end is not its final value")

    branch_current = abs(final_value(time, data[branch]))
    if branch_current == 0.0:
        raise StartupError("the beta multiplier's branch carries no current at the end")
    result["injector_pct"] = 100 * abs(final_value(time, data[injector])) / branch_current
    result["branch_ua"] = 1e6 * branch_current
    return result, slowest


def typical_start(folder, vdd, injector, branch):
    """Every node of the deck's first solution at tt, scaled to vdd.

    At ss and 125 C the standby operating point reaches the varactors' internal
    nodes only by source stepping, through a singular matrix, so every deck
    starts from the typical solution as the loop benches do.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise StartupError("SIGNOFF_HEADER does not name the corner's models")
    netlist = os.environ["SIGNOFF_NETLIST"]
    typical = Path(folder) / "typical_header.spice"
    typical.write_text(loopdeck.typical_header(Path(header).read_text()))
    text, _ = deck(f".include {typical}\n.include {netlist}\n", 1.8, injector, branch)
    head, _, _ = text.partition(".control")
    text = head + "\n".join([".control", "set num_threads=1", "set filetype=ascii",
                              "tran 1e-13 1e-13 0 1e-13", f"write {loopdeck.START_FILE}",
                              ".endc", ".end"]) + "\n"
    spice.run(text, "typical_start", folder)
    return loopdeck.read_start(Path(folder) / loopdeck.START_FILE, text, vdd)


def measure(folder, vdd):
    """Run the whole top level through standby and the bias start; return the figures."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise StartupError("SIGNOFF_NETLIST does not name the cells' netlist")
    cells = Path(path).read_text()
    injector = drain_current(f"xbias.{INJECTOR}", device_model(cells, "bias", INJECTOR))
    branch = drain_current(f"xbias.{BRANCH}", device_model(cells, "bias", BRANCH))
    start = typical_start(folder, vdd, injector, branch)
    text, saves = deck(spice.includes(), vdd, injector, branch, start)
    spice.run(text, "startup", folder)
    data = load(Path(folder) / "startup.txt", saves)
    return figures(data, vdd, injector, branch)

