# ---------------------------------------------------------------------------
# settle.py : stand-in fits and the settling run on the real detector
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from intact import divider, lock, oscillator, spice
from intact.loopdeck import REF_PERIOD, Fit, Setup, deck, probes
from intact.measure import crossings

VARIANT = "detector"

# ---------------------------------------------------------------- run timing
STEP_AT = 0.2e-6
STEP = 200e-12         # reference delayed, so the feedback leads
STOP = 1.2e-6
# The stand-in oscillator reads vctrl at each time point. At 100 ps the pump's
# pulses reached it unevenly and moved the edges by up to 8 ps, so that vctrl
# wandered 5.2 mV over the last 20 cycles at ff.
MAX_STEP = 25e-12
HELD_CYCLES = 10       # reference cycles judged ahead of the step
EDGE_RATIO = 2         # stand-in divider ratio in the run, see scaled()

# ---------------------------------------------------------------- varactor load
# A small step on vctrl with the tank running, against the same run without it. The
# difference of the two currents into the varactors is the step's own charge, because the
# tank's ripple and the gates' slow start-up are common to both runs.
LOAD_STEP = 0.02
LOAD_EDGE = 0.1e-9
LOAD_AT = 2e-9
LOAD_WINDOW = 4.5e-9
# The ripple on vctrl (3 mA peak to peak at twice the tank frequency) drifts in phase
# between the two runs once the stepped one runs faster, and a charge read at one instant
# swung from 0.52 pF to 1.01 pF (tt, band 18). The charge is averaged over the window's
# last nanosecond, many ripple periods, and held 0.78 pF to 0.79 pF from 1 ns to 7.5 ns.
LOAD_AVERAGE = 1e-9
LOAD_STEP_TIME = 4.5e-12

# The counter adds half of the 20 ps ck ramp to tdiv, so that fb keeps the measured delay
# from ck's half-supply crossing, and fb's 40 ps edge adds half of itself to its own
# crossing. d_osc's 1 ps rise delay does not show in fb, which measures 10 ps, not 11 ps.
OSC_EDGE = 20e-12
STANDIN_LAG = OSC_EDGE / 2
DIVIDER_EDGE = 40e-12


class SettleError(ValueError):
    pass


# ---------------------------------------------------------------- fit arithmetic
def table_fit(levels, freqs, target):
    """Tuning table for d_osc and the vctrl at which it gives target.

    levels and freqs are one band's curve, in rising vctrl.
    """
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.ndim != 1 or levels.shape != freqs.shape or levels.size < 2:
        raise SettleError("the tuning curve needs two or more matching points")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(freqs)) and np.all(freqs > 0)):
        raise SettleError("the tuning curve holds a value that is not a positive number")
    if np.any(np.diff(levels) <= 0):
        raise SettleError("the tuning curve's vctrl does not rise")
    if np.any(np.diff(freqs) <= 0):
        raise SettleError("the tuning curve's frequency does not rise with vctrl")
    if not freqs[0] <= target <= freqs[-1]:
        raise SettleError(f"the band does not reach {target / 1e9:.4f} GHz")
    vctrl = float(np.interp(target, freqs, levels))
    index = int(np.clip(np.searchsorted(levels, vctrl), 1, levels.size - 1))
    slope = (freqs[index] - freqs[index - 1]) / (levels[index] - levels[index - 1])
    return vctrl, float(slope)


def step_charge(time_s, current, reference_time, reference_current, start, stop, average=0.0):
    """Charge of current less the reference run's from start, in C, averaged over the
    window's last stretch of length average (at stop itself when average is zero).

    Both runs are resampled onto one grid, since their time steps differ.
    """
    if not 0 <= average < stop - start:
        raise SettleError(f"no window from {start:g} to {stop:g} s averaged over {average:g} s")
    for t, i in ((time_s, current), (reference_time, reference_current)):
        t = np.asarray(t, dtype=float)
        if t.ndim != 1 or t.shape != np.shape(i) or t.size < 2:
            raise SettleError("each run needs matching time and current")
        if t[0] > start or t[-1] < stop:
            raise SettleError(f"a run does not span {start:g} to {stop:g} s")
        if not np.all(np.isfinite(i)):
            raise SettleError("a current is not finite")
    grid = np.linspace(start, stop, 40001)
    difference = np.interp(grid, time_s, current) - np.interp(grid, reference_time, reference_current)
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (difference[1:] + difference[:-1]) * np.diff(grid))])
    return float(np.mean(charge[grid >= stop - average]))


def load_capacitance(charge, step):
    """Capacitance that a step of vctrl sees, from the charge it drew, in F."""
    if not step:
        raise SettleError("the step on vctrl is zero")
    capacitance = charge / step
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise SettleError(f"the varactor load came out at {capacitance:.3g} F")
    return capacitance


# ---------------------------------------------------------------- fit runs
def load_deck(header, vdd, code, level, stepped):
    """Oscillator at one band and vctrl, with the varactors' vctrl current on a meter."""
    body = oscillator.netlist(vdd)
    for old, new in (
        ("xvaractor p n vctrl vb vbl 0 vco_varactor",
         "xvaractor p n vctrl_var vb vbl 0 vco_varactor\nvmeter vctrl vctrl_var dc 0"),
        (f"vcontrol control 0 dc {0.5 * vdd}", f"vcontrol control 0 dc {level:.5f}"
         + (f" pwl(0 {level:.5f} {LOAD_AT:.4g} {level:.5f} {LOAD_AT + LOAD_EDGE:.4g}"
            f" {level + LOAD_STEP:.5f})" if stepped else "")),
    ):
        if old not in body:
            raise SettleError(f"the oscillator netlist has no line {old!r}")
        body = body.replace(old, new)
    bits = "\n".join(f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5))
    vcm = oscillator.KICK_COMMON_MODE * vdd
    kick = oscillator.KICK
    stop = LOAD_AT + LOAD_WINDOW + 20 * LOAD_STEP_TIME
    name = "load_step" if stepped else "load_flat"
    return f"""* varactor load on vctrl
{header}.option method=trap
{body}
.ic v(p)={vcm + kick:.4f} v(n)={vcm - kick:.4f}
.nodeset v(vb)={0.72 * vdd:.3f} v(ivco)={0.62 * vdd:.3f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
{bits}
tran {LOAD_STEP_TIME:.3g} {stop:.6g}
let vdiff = v(p) - v(n)
wrdata {name}.txt vdiff v(vctrl) i(vmeter)
quit
.endc
.end
""", name


def measure_load(header, vdd, code, level, folder):
    """Varactor capacitance on vctrl at a band and vctrl, tank running, in F."""
    runs = {}
    for stepped in (False, True):
        text, name = load_deck(header, vdd, code, level, stepped)
        spice.run(text, name, folder)
        runs[stepped] = spice.read_table(Path(folder) / f"{name}.txt")
        if "i(vmeter)" not in runs[stepped]:
            raise spice.SimulationError(f"{name}: i(vmeter) not written")
    flat, stepped = runs[False], runs[True]
    charge = step_charge(stepped["time"], stepped["i(vmeter)"], flat["time"], flat["i(vmeter)"],
                         LOAD_AT, LOAD_AT + LOAD_WINDOW, LOAD_AVERAGE)
    return load_capacitance(charge, LOAD_STEP)


def fit(folder, vdd, ndiv):
    """Stand-in parameters measured at this corner, and the band and vctrl of lock."""
    folder = Path(folder)
    header = spice.includes()
    target = ndiv / REF_PERIOD
    band, _, _ = oscillator.lock_point(folder, target)
    levels = list(oscillator.control_levels(vdd).values())
    curve = oscillator.run_curves(header, vdd, [band], folder, "settle_tuning", levels=levels)[band]
    freqs = [row["freq"] for row in curve]
    vctrl, slope = table_fit(levels, freqs, target)
    cvar = measure_load(header, vdd, band, vctrl, folder)
    delay = divider.measure_delay(folder, vdd, target, ndiv)
    stand_in = Fit(vctrl=tuple(levels), freq=tuple(freqs), cvar=cvar,
                   tdiv=delay - DIVIDER_EDGE / 2, ndiv=ndiv)
    return stand_in, band, vctrl, slope, delay


# ---------------------------------------------------------------- counted stand-ins
# The divider counts d_osc's own events. Through an adc_bridge it saw ck only at the run's
# 25 ps time points, which spread its delay over 9.6 ps and moved vctrl by 4.3 mV over the
# judged cycles at tt, against 0.38 mV now.
COUNTED = """.subckt counted_phase vctrl ck clk_p clk_n fb vdd vss
+ cvar=0.35p ndiv=2 tdiv=300p vhigh=1.8
cvar    vctrl vss {{cvar}}
aosc    vctrl   dck             vco_tuning
ainv    dck     dckb            invert
aout    [dck dck dckb] [ck clk_p clk_n] drive
acount  dck     dfb             count
afb     [dfb]   [fb]            drive_fb
.model invert   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model drive    dac_bridge(out_low=0 out_high={{vhigh}} out_undef={{vhigh/2}}
+                          t_rise={osc_edge:.4g} t_fall={osc_edge:.4g})
.model count    d_fdiv(div_factor={{ndiv}} high_cycles={{floor(ndiv/2)}} i_count=0
+                      rise_delay={{tdiv+{half:.4g}}} fall_delay={{tdiv+{half:.4g}}})
.model drive_fb dac_bridge(out_low=0 out_high={{vhigh}} out_undef={{vhigh/2}}
+                          t_rise={divider_edge:.4g} t_fall={divider_edge:.4g})
.ends counted_phase
""".format(osc_edge=OSC_EDGE, half=OSC_EDGE / 2, divider_edge=DIVIDER_EDGE)

OSC_LINE = re.compile(r"^xvco (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) vco_phase (cvar=\S+) (vhigh=\S+)$", re.M)
DIV_LINE = re.compile(r"^xdiv (\S+) (\S+) \S+ \S+ divider_phase (ndiv=\S+) (tdiv=\S+) vhigh=\S+\n", re.M)


def counted(text):
    """Deck text with the stand-in pair joined, the divider counting the oscillator's events."""
    oscillators, dividers = OSC_LINE.findall(text), DIV_LINE.findall(text)
    if len(oscillators) != 1 or len(dividers) != 1:
        raise SettleError("the deck holds no single vco_phase and divider_phase stand-in")
    vctrl, ck, clk_p, clk_n, vdd, vss, cvar, vhigh = oscillators[0]
    divided, fb, ndiv, tdiv = dividers[0]
    if divided != ck:
        raise SettleError(f"the stand-in divider counts {divided}, not the oscillator's {ck}")
    title, _, rest = text.partition("\n")
    rest = DIV_LINE.sub("", rest)
    rest = OSC_LINE.sub(f"xvco {vctrl} {ck} {clk_p} {clk_n} {fb} {vdd} {vss} counted_phase "
                        f"{cvar} {ndiv} {tdiv} {vhigh}", rest)
    return f"{title}\n{COUNTED}{rest}"


# ---------------------------------------------------------------- settling run
# KLU takes a tenth to a quarter off the settling run's CPU time. The whole
# transistor decks keep the default solver, because KLU refuses their .ic cards
# and loses the divider's first solution.
def solver(text):
    """Deck text with KLU as its linear solver, set beside the integration method."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.strip().lower() == ".option method=trap"]
    if len(found) != 1:
        raise SettleError("the settling deck holds no single .option method=trap line")
    lines.insert(found[0] + 1, ".option klu\n")
    return "".join(lines)


def scaled(stand_in, ratio=EDGE_RATIO):
    """The stand-ins with the oscillator's table divided by ndiv/ratio and the divider at ratio.

    d_osc integrates phase exactly, so every ratio-th edge of the scaled oscillator falls where
    every ndiv-th edge of the fitted one would, and the feedback keeps its phase. The 4 GHz
    edges themselves forced about five times the time points on the detector's transistors
    (12440 against 2591 in 56 ns at tt), which put the run past its CPU budget.
    """
    if not (stand_in.ndiv >= ratio >= 2):
        raise SettleError(f"the divider's ratio {stand_in.ndiv} is below {ratio}")
    factor = ratio / stand_in.ndiv
    return Fit(vctrl=stand_in.vctrl, freq=tuple(freq * factor for freq in stand_in.freq),
               cvar=stand_in.cvar, tdiv=stand_in.tdiv, ndiv=ratio)


def feedback_edges(stand_in, vctrl, stop):
    """Half-supply crossings of fb with vctrl held, from the stand-ins' own timing.

    d_osc starts at phase zero and rises half a period later, and d_fdiv raises fb on the
    first rising edge it counts and then on every ndiv-th.
    """
    freq = float(np.interp(vctrl, stand_in.vctrl, stand_in.freq))
    if not freq > 0:
        raise SettleError("the tuning table gives no positive frequency at the preset vctrl")
    first = 0.5 / freq + STANDIN_LAG + stand_in.tdiv + DIVIDER_EDGE / 2
    period = stand_in.ndiv / freq
    return first + period * np.arange(int((stop - first) / period) + 1)


def reference_edges(fb_edges, stop, step_at=STEP_AT, step=STEP):
    """Source edges on the feedback edges, delayed by step after step_at."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    edges = fb_edges[(fb_edges > 0) & (fb_edges < stop)]
    if edges.size < 2:
        raise SettleError("fewer than two feedback edges fall inside the run")
    return [float(edge + (step if edge > step_at else 0.0)) for edge in edges]


def held_error(ref_edges, fb_edges, step_at, cycles=HELD_CYCLES):
    """Largest distance from each of the last reference edges before step_at to its
    nearest feedback edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    judged = ref_edges[ref_edges < step_at][-cycles:]
    if judged.size < cycles or fb_edges.size < 2:
        raise SettleError(f"fewer than {cycles} reference cycles before the step")
    after = np.clip(np.searchsorted(fb_edges, judged), 1, fb_edges.size - 1)
    nearest = np.minimum(np.abs(fb_edges[after] - judged), np.abs(fb_edges[after - 1] - judged))
    return float(np.max(nearest))


def run_setup(stand_in, band, vctrl, nsel, stop=STOP):
    """Loop set-up of the settling run, preset at the lock point."""
    run_fit = scaled(stand_in)
    edges = reference_edges(feedback_edges(run_fit, vctrl, stop), stop)
    # The pump is on from the operating point. Enabled at 26 ns, it pushed vctrl up by
    # 0.25 V over the next 70 ns, and the loop was still 450 ps off when the step came.
    return Setup(variant=VARIANT, band=band, nsel=nsel, vctrl=vctrl, ref_edges=edges,
                 cp_on=0, stop=stop, step=MAX_STEP, fit=run_fit)


def settle(folder, vdd, stand_in, band, vctrl, nsel, stop=STOP):
    """Phase-step run from the preset lock point; the lock figures of its end."""
    ref_node, fb_node = probes(VARIANT)
    setup = run_setup(stand_in, band, vctrl, nsel, stop)
    text, table, saves = deck(setup, spice.includes(), vdd, "settle", title="INTACT settling run")
    text = solver(counted(text))
    spice.run(text, "settle", folder)
    data = spice.read_table(Path(folder) / table)
    missing = [vector for vector in saves if vector not in data]
    if missing:
        raise spice.SimulationError(f"settle: {', '.join(missing)} not written")
    figures = lock.judge(data["time"], data[f"v({ref_node})"], data[f"v({fb_node})"],
                         data["v(vctrl)"], vdd)

    # settled before the step
    ref = crossings(data["time"], data[f"v({ref_node})"], vdd / 2, "rise")
    fb = crossings(data["time"], data[f"v({fb_node})"], vdd / 2, "rise")
    figures["pre_step_error_ps"] = held_error(ref, fb, STEP_AT) * 1e12
    return figures
