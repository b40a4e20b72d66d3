# ---------------------------------------------------------------------------
# loopstart.py : whole-deck start in lock at any corner
# ---------------------------------------------------------------------------
import os
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from intact import spice
from intact.loopdeck import (BIAS_FILE, DIVIDER, REF_EDGE, REF_PERIOD, SLOW_NODES, VARIANTS, Fit, Setup,
                             bias_deck, bias_nodes, deck, probes, read_start, start_deck, typical_header)
from intact.measure import crossings

# ---------------------------------------------------------------- timing
SETTLE = 48e-9        # first pre-roll: slow nodes and a first frequency
PREROLL = 64e-9       # second pre-roll: frequency and divider phase
FIRST_REF = 24e-9     # frequency is read after this in the first pre-roll
SETTLED = 40e-9       # and after this in the second
# 38 steps a tank cycle. The tank reads about 0.1 % slow against 50 steps,
# which the pre-rolls take out because they run with the same step. Where
# the varactor model stalls a run at this step, every run starts again at
# 6 ps, and then at 50 steps a cycle.
STEP_TIME = 6.5e-12
FALLBACK_STEPS = (6e-12, 5e-12)   # off the first grid, then 50 steps a cycle
KICK = 0.05           # volts either side of the tank's rest point at the start
KICK_SPAN = (2e-9, 6e-9)   # the swing is up and its rectified charge moved by then
KICK_ROUNDS = 2
# The drift twin holds vctrl, so it reads its own kick. vb dips and overshoots
# in its first 6 ns, which a later and longer window averages out.
TWIN_SPAN = (3e-9, 10e-9)
TWIN_ROUNDS = 3
KICK_RETRY = 0.93     # step of a stalled kick run, off the main runs' grid
KICKED = ("vb", "vbl") + SLOW_NODES
MAX_CORRECTION = 0.15  # volts of vctrl a run may move the preset
# The pump's bias runs from the first solution and its switches sit on dum
# until en_cp, as in the chip. en_cp rises midway between two reference
# edges a cycle before the pre-roll ends, while the reference still follows
# the pre-roll's feedback.
CP_ON = PREROLL - REF_PERIOD


@dataclass
class Start:
    """What the main run needs to begin in lock."""
    variant: str
    band: int
    nsel: int
    ratio: int
    vctrl: float
    fit: Fit
    tank: tuple = None
    offsets: dict = field(default_factory=dict)
    fb_edges: np.ndarray = None   # pre-roll's, moved to where the main run will have them
    ref_delay: float = 0.0
    frequency: float = 0.0
    step: float = STEP_TIME
    rest: dict = field(default_factory=dict)   # first solution at tt with the pump off
    gain: float = 0.0                          # local oscillator gain at vctrl, Hz/V
    bias: dict = field(default_factory=dict)   # bias and varactor gates at this corner


def division():
    """nsel and N from INTACT_NSEL: 0 gives 32, 1 gives 31."""
    choice = os.environ.get("INTACT_NSEL", "0")
    if choice not in ("0", "1"):
        raise ValueError(f"INTACT_NSEL must be 0 or 1, not {choice!r}")
    return int(choice), (32, 31)[int(choice)]


def drift_asked():
    """Whether INTACT_DRIFT asks for the pump-off drift twin: 0 (default) or 1."""
    choice = os.environ.get("INTACT_DRIFT", "0")
    if choice not in ("0", "1"):
        raise ValueError(f"INTACT_DRIFT must be 0 or 1, not {choice!r}")
    return choice == "1"


def preset(variant, folder, ratio):
    """Band, vctrl, stand-in fit and window gain that put the oscillator at ratio x 125 MHz."""
    fit = Fit(ndiv=ratio)
    if VARIANTS[variant]["osc"] == "phase":
        slope = (fit.freq[3] - fit.freq[1]) / (fit.vctrl[3] - fit.vctrl[1])
        return 16, fit.vctrl[2], fit, slope
    from intact import oscillator
    band, vctrl, slope = oscillator.lock_point(folder, ratio / REF_PERIOD)
    return band, vctrl, fit, slope


def local_gain(variant, folder, band, vctrl, vdd, slope):
    """Gain at vctrl from the lock band's three window points, a quadratic through them.

    The window's chord is kept for the stand-ins, whose curve is linear there.
    """
    if VARIANTS[variant]["osc"] == "phase":
        return slope
    from intact import oscillator
    levels = oscillator.control_levels(vdd)
    window = [levels["vl"], levels["mid"], levels["vh"]]
    freq = [oscillator.tuning_point(spice.read_table(Path(folder) / oscillator.point_file(
        "osc_lock_fine_band", band, index)), level)["freq"] for index, level in enumerate(window)]
    return float(np.polyval(np.polyder(np.polyfit(window, freq, 2)), vctrl))


# ---------------------------------------------------------------- runs
def simulate(setup, folder, name, vdd):
    text, table, saves = deck(setup, spice.includes(), vdd, name)
    spice.run(text, name, folder)
    data = spice.read_table(Path(folder) / table)
    missing = [vector for vector in saves if vector not in data]
    if missing:
        raise spice.SimulationError(f"{name}: {', '.join(missing)} not written")
    return data


def typical_start(setup, folder, vdd, name):
    """Node voltages of the same deck's first solution at tt, scaled to vdd."""
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise spice.SimulationError("SIGNOFF_HEADER does not name a file")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST does not name a file")
    typical = Path(folder) / f"{name}_header.spice"
    typical.write_text(typical_header(Path(header).read_text()))
    text = start_deck(setup, f".include {typical}\n.include {netlist}\n", name)
    spice.run(text, name, folder)
    return read_start(Path(folder) / "start.raw", text, vdd)


def corner_bias(folder, vctrl):
    """Bias and varactor gate nodes at the corner's own operating point."""
    text = bias_deck(spice.includes(), vctrl)
    spice.run(text, "bias", folder)
    return bias_nodes(read_start(Path(folder) / BIAS_FILE, text, 1.8))


def window_mean(data, vector, span):
    time = data["time"]
    inside = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(inside) < 10:
        raise spice.SimulationError(f"{vector} has too few points between {span[0]:g} and {span[1]:g} s")
    return float(np.trapezoid(data[vector][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def kicked(setup, folder, vdd, name="kick", rounds=KICK_ROUNDS, span=KICK_SPAN, offsets=None):
    """Start offsets of the slow nodes that cancel the kick's rectified charge.

    The kick gives the tank its swing within a few nanoseconds, and the swing
    lifts vb, vbl, the varactor gates and the bank's switch nodes at once,
    which then settle over 0.1 us to 0.3 us. Short runs read each jump, and
    the node starts that far below its operating point. vctrl jumps to much
    the same level from any start, so it keeps the preset. Given offsets are
    the first round's guess.
    """
    offsets = dict(offsets or {})
    saves = tuple(f"v({node})" for node in KICKED)
    for round in range(rounds):
        trial = replace(setup, stop=span[1], saves=saves,
                        start={node: volts + offsets.get(node, 0.0) for node, volts in setup.start.items()})
        try:
            data = simulate(trial, folder, f"{name}{round}", vdd)
        except spice.SimulationError:
            # The kick only reads node means, so a stalled one may take another step.
            data = simulate(replace(trial, step=KICK_RETRY * trial.step), folder, f"{name}{round}_retry", vdd)
        for node in KICKED:
            offsets[node] = offsets.get(node, 0.0) - (window_mean(data, f"v({node})", span)
                                                      - setup.start[node])
    return offsets


def held_start(setup, start, folder, vdd):
    """The main run's start for a twin that holds vctrl, with its own kick offsets.

    vctrl's jump at the kick lifts the varactor gates through the varactors,
    so with vctrl held the gates land about 10 mV lower than in the main run
    and relax over 60 ns, a drift that the main run does not have.
    """
    unkicked = {node: volts - start.offsets.get(node, 0.0) for node, volts in setup.start.items()}
    offsets = kicked(replace(setup, start=unkicked), folder, vdd, name="twin_kick", rounds=TWIN_ROUNDS,
                     span=TWIN_SPAN, offsets=start.offsets)
    return {node: volts + offsets.get(node, 0.0) for node, volts in unkicked.items()}


def tank_frequency(data, vdd, start):
    """Oscillator frequency from ck_div after start, and how far vctrl sat above vint meanwhile.

    With the pump off, vctrl still relaxes into C1 after the start, so the
    frequency belongs to vctrl's mean and not to the level it settles at.
    """
    time = data["time"]
    edges = crossings(time, data["v(ck_div)"], vdd / 2, "rise")
    edges = edges[edges > start]
    if edges.size < 20:
        raise spice.SimulationError(f"only {edges.size} oscillator cycles after {start * 1e9:.0f} ns")
    span = (time >= edges[0]) & (time <= edges[-1])
    lift = np.trapezoid(data["v(vctrl)"][span] - data["v(vint)"][span], time[span]) / (edges[-1] - edges[0])
    return (edges.size - 1) / (edges[-1] - edges[0]), float(lift)


def corrected(frequency, vctrl, target, slope, name):
    correction = (target - frequency) / slope
    if abs(correction) > MAX_CORRECTION:
        raise spice.SimulationError(f"the {name} runs at {frequency * 1e-9:.4f} GHz, "
                                    f"{correction:+.3f} V from lock")
    return vctrl + correction


# ---------------------------------------------------------------- runs kept across a retry
# The lock point, the typical first solution and the corner's bias do not run
# at the main runs' step, so a run started again at a finer step takes them
# from the first attempt.
_KEPT = {}


def kept(make, *key):
    """make() once for each key within this process; dict results come back as copies."""
    if key not in _KEPT:
        _KEPT[key] = make()
    value = _KEPT[key]
    return dict(value) if isinstance(value, dict) else value


# ---------------------------------------------------------------- start
def retried(run):
    """run(step) at STEP_TIME, and again at each FALLBACK_STEPS where a simulation fails."""
    steps = (STEP_TIME, *FALLBACK_STEPS)
    for step, following in zip(steps, steps[1:]):
        try:
            return run(step)
        except spice.SimulationError as error:
            print(f"{error}; every run starts again at a {following:.3g} s step", file=sys.stderr)
    return run(steps[-1])


def prepare(variant, folder, vdd, step=STEP_TIME, settle=True, preroll=PREROLL, read_from=SETTLED):
    """Preset, slow nodes and divider phase for a main run that starts in lock.

    The bias and the varactor gates start from the corner's own operating
    point, and the slow nodes below it by the kick's jump. A first pre-roll
    with the pump off then gives a first correction of vctrl, and a second
    one the frequency, the last correction and the divider's edges. Without
    the first (settle false), the second starts from the typical solution.
    """
    nsel, ratio = division()
    ref_node, fb_node = probes(variant)
    transistor = VARIANTS[variant]["osc"] == "transistor"
    target = ratio / REF_PERIOD
    band, vctrl, fit, slope = kept(lambda: preset(variant, folder, ratio), "preset", variant, str(folder), ratio)
    grid = [FIRST_REF / 2 + REF_PERIOD * k for k in range(int(max(preroll, SETTLE) / REF_PERIOD))]
    setup = Setup(variant=variant, band=band, nsel=nsel, vctrl=vctrl, ref_edges=grid,
                  cp_on=-1, stop=SETTLE, fit=fit, step=step)

    # tank at rest, started by a small differential kick
    offsets = {}
    if transistor:
        setup.tank = ()
        rest = kept(lambda: typical_start(setup, folder, 1.8, "rest_start"), "rest", str(folder), band, ratio)
        typical, rest = rest, {node: volts * vdd / 1.8 for node, volts in rest.items()}
        setup.tank = (rest["p"] + KICK, rest["n"] - KICK)
        setup.start = rest

    # kick offsets from the corner's own bias, then a first frequency
    bias = {}
    if transistor and settle:
        bias = kept(lambda: corner_bias(folder, vctrl), "bias", str(folder), vctrl)
        setup.start = {**rest, **bias}
        offsets = kicked(setup, folder, vdd)
        rest = setup.start
        setup.start = {node: volts + offsets.get(node, 0.0) for node, volts in rest.items()}
        setup.saves = ("v(ck_div)",)
        data = simulate(setup, folder, "settle", vdd)
        # What lift remains is read with the frequency and taken out by the local gain.
        frequency, lift = tank_frequency(data, vdd, FIRST_REF)
        setup.vctrl = corrected(frequency - lift * slope, setup.vctrl, target, slope, "first pre-roll")
    setup.saves = ("v(ck_div)",) if transistor else ()
    setup.stop = preroll

    # second pre-roll: frequency and divider phase
    data = simulate(setup, folder, "preroll", vdd)
    time = data["time"]
    fb_edges = crossings(time, data[f"v({fb_node})"], vdd / 2, "rise")
    ref_seen = crossings(time, data[f"v({ref_node})"], vdd / 2, "rise")
    if ref_seen.size == 0:
        raise spice.SimulationError("the reference buffer gave no edge in the pre-roll")
    ref_delay = float(np.median(ref_seen[:len(grid)] - np.array(grid)[:ref_seen.size]))
    settled = fb_edges[fb_edges > FIRST_REF]
    if settled.size < 2:
        raise spice.SimulationError("the divider gave too few edges in the pre-roll")
    if transistor:
        frequency, lift = tank_frequency(data, vdd, read_from)
        frequency -= lift * slope
        mean = setup.vctrl
    else:
        # the stand-in's vctrl settles within the pre-roll
        frequency = ratio * (settled.size - 1) / (settled[-1] - settled[0]) if settled.size > 2 else target
        span = (time >= settled[0]) & (time <= settled[-1])
        mean = float(np.mean(data["v(vctrl)"][span])) if settled.size > 2 else setup.vctrl
    # The main run starts the same way at the corrected frequency, so its
    # edges come later in proportion.
    vctrl = corrected(frequency, mean, target, slope, "pre-roll")
    return Start(variant=variant, band=band, nsel=nsel, ratio=ratio, fit=fit, tank=setup.tank,
                 vctrl=vctrl, offsets=offsets,
                 fb_edges=fb_edges * frequency / target, ref_delay=ref_delay, frequency=frequency,
                 step=step, rest=typical if transistor else {},
                 gain=local_gain(variant, folder, band, vctrl, vdd, slope), bias=bias)


def reference_edges(start, stop):
    """Source edges that meet the pre-roll's feedback edges, then a regular grid up to stop.

    For the length of the pre-roll the edges follow the divider's own start,
    in which the swing's growth still lifts vctrl, so that the PFD sees no
    error while the pump is on and the tank settles. The grid takes over
    from the pre-roll's last edge.
    """
    fb_edges = start.fb_edges
    settled = fb_edges[fb_edges > FIRST_REF]
    if settled.size < 1:
        raise spice.SimulationError("the divider gave no edge after the pre-roll's start")
    early = [edge - start.ref_delay for edge in fb_edges[:-1] if edge - start.ref_delay > REF_EDGE]
    anchor = fb_edges[-1] - start.ref_delay
    grid = anchor + REF_PERIOD * np.arange(0, int((stop - anchor) / REF_PERIOD) + 1)
    return [float(edge) for edge in early] + [float(edge) for edge in grid if edge < stop]


def main_setup(start, edges, stop, folder, vdd, pump=True, saves=()):
    """Main run with the pump's bias on from its first solution and en_cp released at CP_ON."""
    setup = Setup(variant=start.variant, band=start.band, nsel=start.nsel, vctrl=start.vctrl,
                  ref_edges=list(edges), cp_on=CP_ON if pump else -1, stop=stop, fit=start.fit,
                  saves=tuple(saves), tank=start.tank, step=start.step)
    if VARIANTS[start.variant]["osc"] == "transistor":
        pumped = typical_start(replace(setup, tank=(), guess=start.rest), folder, vdd, "loop_start")
        pumped.update(start.bias)
        # The divider's dynamic nodes settle at either level in a first solution, and the
        # reference edges follow the pre-roll's first frames, so the divider starts from
        # the pre-roll's start state.
        divider = {node: volts * vdd / 1.8 for node, volts in start.rest.items()
                   if node.split(".")[0] in DIVIDER}
        setup.start = {node: divider.get(node, volts) + start.offsets.get(node, 0.0)
                       for node, volts in pumped.items()}
    return setup
