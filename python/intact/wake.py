# ---------------------------------------------------------------------------
# wake.py : vctrl through standby entry and wake, from lock
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import oscillator, pfdcp
from .measure import MeasureError, crossings


class WakeError(ValueError):
    pass


# ---------------------------------------------------------------- sequence
CLK_CTL     = 16e-9
BIAS_WAIT   = 96 * CLK_CTL      # en_bias to en_vco and en_div
CP_WAIT     = 16 * CLK_CTL      # en_vco to en_cp
STANDBY     = 1e-6
WATCH       = 0.5e-6            # after the last enable
LOCK_CYCLES = 28
LOGIC_EDGE  = 50e-12
MEAN_SPAN   = 1e-9
BEFORE_SPAN = 8 * pfdcp.REF_PERIOD

# Every enable moves half a reference cycle after an edge, so that no
# running mean that a figure reads holds a reset pulse.
ENTRY = pfdcp.FIRST_EDGE + (LOCK_CYCLES - 0.5) * pfdcp.REF_PERIOD

# The quiet parts of the run (standby, the bias wait) have no edges, and
# the solver's own error control places the steps around each pulse.
MAX_STEP  = 0.5e-9
STEP      = 10e-12
SAVES     = ["v(vctrl)", "v(vint)", "v(ref)", "v(fbk)", "v(en_cp)", "v(en_bias)", "v(vb)", "v(vbl)", "v(lag)", "v(vlock)"]
DATA_FILE = "wake.txt"

# ---------------------------------------------------------------- behavioural oscillator and divider
# The feedback follows vctrl through a phase integrator: lag (1 V a ps) is
# the feedback edge's delay, and it moves at -Kvco (vctrl - v0) / f0, which
# is the oscillator's frequency error through the divider. Kvco is the lock
# band's local gain at mid-window from the pfdcp bench at each process
# (schematic, clean-clone CI run of b4828aa at 27 C, 125 C and -40 C).
KVCO       = {"tt": 189e6, "ss": 164e6, "ff": 196e6}
LAG_CAP    = 1e-12
LAG_LEAK   = 1e15               # ohm, a DC path that holds the lag for 1000 s
# The oscillator's phase is held from the entry until en_cp rises, so that
# the reference and the feedback meet the PFD in phase, as the limit sets.
# The drift that a free-running oscillator would gather over the VCO wait
# is printed apart.
HOLD_EDGE  = 50e-12
# Corners every 10 ps within 100 ps of each edge cost 64 s at tt and -40 C;
# 15 ps within 60 ps cost 54 s and keep the edges within 0.1 ps of the lag.
BREAK_SPAN = 60e-12
BREAK_STEP = 15e-12
# The oscillator's lock point follows vint through the lock part, so that
# the loop finds its zero-charge offset in a few cycles and leaves C1 no
# slow tail to settle. It is held from TRACK_CYCLES before the entry, and
# the loop runs as in the chip from then on.
TRACK_CYCLES = 8
TRACK_GAIN   = 1e-2             # S, 0.1 ns on its 1 pF

# Loop setting change: the loop locks in the integer setting and en_frac
# rises half a reference cycle after an edge, as pll_ctrl raises it on
# entering TRACK. Every enable stays high.
SETTING_AT    = ENTRY
SETTING_SAVES = ["v(vctrl)", "v(vint)", "v(ref)", "v(fbk)", "v(en_frac)", "v(lag)", "v(vlock)"]
SETTING_FILE  = "wake_setting.txt"
# The change runs at 125 C alone, to hold its CPU time near half a minute a
# corner. At tt it moved vctrl by 8.5 mV at 125 C and 4.9 mV at -40 C.
SETTING_TEMP  = 125


def timeline(entry=ENTRY):
    """Times of the standby entry, en_bias, en_vco and en_div, en_cp, and the end."""
    wake = entry + STANDBY
    vco = wake + BIAS_WAIT
    cp = vco + CP_WAIT
    return {"entry": entry, "bias": wake, "vco": vco, "cp": cp, "stop": cp + WATCH}


# ---------------------------------------------------------------- measures
def running_mean(time, wave, span=MEAN_SPAN, step=5e-12):
    """Grid and the mean of wave over the span before each grid time."""
    time, (wave,) = pfdcp._waves(time, wave)
    if span <= 0 or time[-1] - time[0] <= span:
        raise WakeError(f"a {span:g} s mean needs a longer run")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (wave[1:] + wave[:-1]))])
    grid = np.arange(time[0] + span, time[-1], step)
    return grid, (np.interp(grid, time, area) - np.interp(grid - span, time, area)) / span


def mean_at(grid, mean, when):
    if not grid[0] <= when <= grid[-1]:
        raise WakeError(f"{when:g} s lies outside the running mean")
    return float(np.interp(when, grid, mean))


def figures(time, vctrl, times, first_edge=pfdcp.FIRST_EDGE, period=pfdcp.REF_PERIOD, span=BEFORE_SPAN):
    """Kick, droop and the lock part's drift of vctrl (V), with the kick's time after en_cp.

    The level before the entry is the 1 ns mean averaged over the span
    before it, because the locked loop can swing from cycle to cycle. The
    kick against the 1 ns mean at the entry alone is given as well.
    """
    for key in ("entry", "bias", "cp", "stop"):
        if key not in times:
            raise WakeError(f"the timeline lacks {key}")
    if not times["entry"] < times["bias"] < times["cp"] < times["stop"]:
        raise WakeError("the timeline is out of order")
    grid, mean = running_mean(time, vctrl)
    if grid[-1] < times["stop"] - 1e-12:
        raise WakeError(f"the run ends at {time[-1]:g} s, before {times['stop']:g} s")
    point = mean_at(grid, mean, times["entry"])
    held = (grid >= times["entry"] - span) & (grid <= times["entry"])
    if span <= 0 or grid[0] > times["entry"] - span or np.count_nonzero(held) < 2:
        raise WakeError(f"the lock part holds no {span:g} s before the entry")
    before = float(np.mean(mean[held]))
    watched = (grid >= times["cp"]) & (grid <= times["stop"])
    if not np.any(watched):
        raise WakeError("no point after en_cp")
    moves = mean[watched] - before
    worst = int(np.argmax(np.abs(moves)))
    swing = mean[held] - before
    from_point = mean[watched] - point

    # first whole cycle of the lock part against its last
    settled = first_edge + 1.5 * period
    if settled >= times["entry"]:
        raise WakeError("the lock part holds no whole cycle")
    return {
        "kick": float(moves[worst]),
        "kick_at": float(grid[watched][worst] - times["cp"]),
        "droop": mean_at(grid, mean, times["bias"]) - before,
        "drift": point - mean_at(grid, mean, settled),
        "drift_span": times["entry"] - settled,
        "before": before,
        "swing": float(swing[int(np.argmax(np.abs(swing)))]),
        "kick_point": float(from_point[int(np.argmax(np.abs(from_point)))]),
    }


def setting_move(time, vctrl, change, watch=WATCH, span=BEFORE_SPAN):
    """Largest move (V, signed) of vctrl's 1 ns mean over watch after the loop
    setting changes, against that mean averaged over span before the change,
    with the move's time after the change."""
    grid, mean = running_mean(time, vctrl)
    if grid[-1] < change + watch - 1e-12:
        raise WakeError(f"the run ends at {time[-1]:g} s, before {change + watch:g} s")
    held = (grid >= change - span) & (grid <= change)
    if span <= 0 or grid[0] > change - span or np.count_nonzero(held) < 2:
        raise WakeError(f"the run holds no {span:g} s before the setting change")
    before = float(np.mean(mean[held]))
    watched = (grid > change) & (grid <= change + watch)
    moves = mean[watched] - before
    worst = int(np.argmax(np.abs(moves)))
    return float(moves[worst]), float(grid[watched][worst] - change)


def enable_times(time, wave, vdd, times):
    """Check that an enable falls at the entry and rises once after it."""
    try:
        falls = crossings(time, wave, vdd / 2, "fall")
        rises = crossings(time, wave, vdd / 2, "rise")
    except MeasureError as error:
        raise WakeError(str(error)) from None
    if falls.size != 1 or rises.size != 1 or not falls[0] < rises[0]:
        raise WakeError(f"an enable has {falls.size} falls and {rises.size} rises, not one of each")
    return float(falls[0]), float(rises[0])


# ---------------------------------------------------------------- deck
def enable(name, low, high, vdd):
    """Enable driven high, low from low and high again from high, through 1 kohm."""
    points = [(0.0, vdd), (low, vdd), (low + LOGIC_EDGE, 0.0), (high, 0.0), (high + LOGIC_EDGE, vdd)]
    text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
    return f"v{name:<8} {name}_d 0 pwl({text})\nr{name:<8} {name}_d {name} 1k"


def edges(times, period=pfdcp.REF_PERIOD, first=pfdcp.FIRST_EDGE):
    """Reference edges of the lock part and from en_div's rise, on one grid."""
    count = int((times["stop"] - first) / period) + 1
    grid = [first + k * period for k in range(count)]
    return [edge for edge in grid if edge < times["entry"] or times["vco"] < edge < times["stop"] - period / 2]


def lag_gain(kvco, f0=pfdcp.TANK):
    """Current (A/V) into the lag node for each volt of vctrl above the lock point."""
    if not (kvco > 0 and f0 > 0):
        raise WakeError("Kvco and the oscillator frequency must be positive")
    return LAG_CAP * 1e12 * kvco / f0


def hold_wave(times):
    """1 while the oscillator's phase runs, 0 from the entry until en_cp rises."""
    points = [(0.0, 1), (times["entry"], 1), (times["entry"] + HOLD_EDGE, 0),
              (times["cp"], 0), (times["cp"] + HOLD_EDGE, 1)]
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def track_wave(release):
    """1 while the lock point follows vint, 0 from release on."""
    return f"0 1 {release:.6e} 1 {release + HOLD_EDGE:.6e} 0"


def gate_wave(fb, times):
    """1 while the divider runs: off a quarter cycle after the feedback falls
    before the entry and after the last edge, on a quarter cycle after en_div."""
    period = pfdcp.REF_PERIOD
    last = max(fb)
    points = [(0.0, 1), (times["entry"] + period / 4, 1), (times["entry"] + period / 4 + HOLD_EDGE, 0),
              (times["vco"] + period / 4, 0), (times["vco"] + period / 4 + HOLD_EDGE, 1),
              (last + 0.75 * period, 1), (last + 0.75 * period + HOLD_EDGE, 0)]
    if not all(later[0] > earlier[0] for earlier, later in zip(points, points[1:])):
        raise WakeError("the divider's gate is out of order")
    return " ".join(f"{time:.6e} {level}" for time, level in points)


def edge_sharpness(edge=pfdcp.DRIVE_EDGE, period=pfdcp.REF_PERIOD):
    """k of vdd/2 (1 + tanh(k sin(2 pi t / period))) whose mid-swing slope is vdd per edge."""
    return period / (np.pi * edge)


def breakpoints(fb, span=BREAK_SPAN, spacing=BREAK_STEP, idle=()):
    """PWL text with a corner every spacing within span of each feedback edge.

    The solver takes its steps from the sources' corners and knows nothing
    of an edge made by a B source, so it stepped over the moving edges
    unless corners held its steps short there. Edges within the idle
    (start, stop) span, where the PFD is off, get one corner each.
    """
    count = int(round(span / spacing))
    times = []
    for edge in fb:
        reach = 0 if idle and idle[0] < edge < idle[1] else count
        times += [edge + index * spacing for index in range(-reach, reach + 1)]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WakeError("the feedback edges lie closer than the breakpoint span")
    return "0 0 " + " ".join(f"{time:.6e} {index % 2}" for index, time in enumerate(times, start=1))


def closed_feedback(fb, vdd, times, kvco, release, hold=None, gate=None):
    """Feedback whose edges follow vctrl, from a behavioural oscillator and divider.

    The divider's output is a smooth square wave on the feedback grid fb,
    read at time - lag, and lag integrates the oscillator's frequency error.
    A PWL clock with its corners at moving times scattered the edges by
    about 3 ps, because the solver's steps straddled the corners. hold and
    gate replace the sequence's PWL waves where given.
    """
    cycles = (np.asarray(fb) - fb[0]) / pfdcp.REF_PERIOD
    if not np.allclose(cycles, np.round(cycles), atol=1e-6):
        raise WakeError("the feedback edges do not lie on one reference grid")
    omega = 2 * np.pi / pfdcp.REF_PERIOD
    return f"""* feedback, from the latch node that drives the output stage
* behavioural oscillator and divider, not transistors: lag (1 V a ps)
* integrates Kvco (vctrl - vlock) / f0, vlock follows vint until it is held,
* and the divider's output is a smooth clock read at time - lag
vhold    hold 0 pwl({hold or hold_wave(times)})
vtrack   track 0 pwl({track_wave(release)})
block    vlock 0 i=-{TRACK_GAIN:.3e}*(v(vint)-v(vlock))*v(track)
cvlock   vlock 0 {LAG_CAP:.3e}
rvlock   vlock 0 {LAG_LEAK:.1e}
blag     lag 0 i={lag_gain(kvco):.6e}*(v(vctrl)-v(vlock))*v(hold)
clag     lag 0 {LAG_CAP:.3e}
rlag     lag 0 {LAG_LEAK:.1e}
vfbgate  fbgate 0 pwl({gate or gate_wave(fb, times)})
by1src   y1src 0 v={vdd / 2:.4f}*(1+tanh({edge_sharpness():.5f}*sin({omega:.9e}*(time-v(lag)*1e-12-{fb[0]:.6e}))))*v(fbgate)
ry1src   y1src y1 500
vfbgrid  fbgrid 0 pwl({breakpoints(fb, idle=(times["vco"], times["cp"]))})
rfbgrid  fbgrid 0 1meg"""


def wake_deck(vdd, times, feedback, saves, name, stop, step=STEP, extra="", ic="", frac=False):
    """Lock, standby and wake of refbuf, PFD, pump, filter, bias and varactors.

    The tank is held at its common mode, because a driven tank over 3.5 us
    costs far more than the budget. extra holds lines added to the circuit,
    ic further initial conditions, and frac the en_frac drive.
    """
    ref = edges(times)
    common = oscillator.KICK_COMMON_MODE * vdd
    vmid = pfdcp.points(vdd)["mid"]
    body = pfdcp.circuit(pfdcp.tank(common, None))
    pump = "xpump      up upb dn dnb vctrl "
    if pump not in body:
        raise WakeError("the pfdcp circuit has no pump on vctrl")
    body = body.replace(pump, "xpump      up upb dn dnb pump_out ")
    return f"""* wake from standby, in lock
{pfdcp.header()}.option method=trap

* supply and enables
vsupply   vdd 0 {{vdd}}
vground   vss 0 0
{enable("en_bias", times["entry"], times["bias"], vdd)}
{enable("en_div", times["entry"], times["vco"], vdd)}
{enable("en_cp", times["entry"], times["cp"], vdd)}
{pfdcp.frac_drive(frac)}
* reference, 50 ohm source
vrefsrc  refsrc 0 pwl({pfdcp.clock(ref, vdd, pfdcp.REF_EDGE)})
rrefsrc  refsrc clk_ref 50

{feedback}
{body}
* pump output current
vpumpout pump_out vctrl 0
{extra}
.ic v(vctrl)={vmid:.5f} v(vint)={vmid:.5f} {ic}
.nodeset v(vb)={{0.72*vdd}} v(vbl)={{0.54*vdd}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(saves)}
tran {step:.3e} {stop + pfdcp.OFF_GRID * step:.6e} 0 {MAX_STEP:.3e}
wrdata {name} {" ".join(saves)}
quit
.endc
.end
"""


def source_edges(times):
    """Feedback edges: the reference grid, early by the feedback path's delay.

    The divider stops in standby, so both sources stop from the entry and
    restart on the grid after en_div rises.
    """
    return [edge + pfdcp.FB_SOURCE_DELAY for edge in edges(times)]


def closed_deck(vdd, times, kvco, lag=0.0, step=STEP, track=TRACK_CYCLES, extra="", saves=SAVES, name=DATA_FILE):
    """Wake deck with the loop closed through the behavioural oscillator and divider.

    lag (s) is the feedback's start offset. The lock point follows vint
    until track reference cycles before the entry.
    """
    release = times["entry"] - track * pfdcp.REF_PERIOD
    if not pfdcp.FIRST_EDGE < release <= times["entry"]:
        raise WakeError(f"the lock point is held at {release:g} s, outside the lock part")
    vmid = pfdcp.points(vdd)["mid"]
    feedback = closed_feedback(source_edges(times), vdd, times, kvco, release)
    return wake_deck(vdd, times, feedback, saves, name, times["stop"], step, extra,
                     f"v(lag)={lag * 1e12:.4f} v(vlock)={vmid:.5f}")


def setting_times(change=SETTING_AT):
    """Timeline of the setting run's sources: the standby entry lies after the
    run's end, so every enable stays high, and the last edge comes half a
    cycle before the end."""
    later = change + WATCH + 1e-6
    return {"entry": later, "bias": later + 1e-9, "vco": later + 2e-9, "cp": later + 3e-9,
            "stop": change + WATCH - pfdcp.REF_PERIOD / 2}


def setting_deck(vdd, kvco, change=SETTING_AT, step=STEP, track=TRACK_CYCLES):
    """Closed loop in lock at the integer setting, en_frac rising at change."""
    times = setting_times(change)
    release = change - track * pfdcp.REF_PERIOD
    if not pfdcp.FIRST_EDGE < release <= change:
        raise WakeError(f"the lock point is held at {release:g} s, outside the lock part")
    fb = source_edges(times)
    off = max(fb) + 0.75 * pfdcp.REF_PERIOD
    feedback = closed_feedback(fb, vdd, times, kvco, release, hold="0 1",
                               gate=f"0 1 {off:.6e} 1 {off + HOLD_EDGE:.6e} 0")
    rise = f"pwl(0 0 {change:.6e} 0 {change + LOGIC_EDGE:.6e} {vdd:.4g})"
    vmid = pfdcp.points(vdd)["mid"]
    return wake_deck(vdd, times, feedback, SETTING_SAVES, SETTING_FILE, change + WATCH, step,
                     ic=f"v(lag)=0 v(vlock)={vmid:.5f}", frac=rise)


def setting_change(folder, vdd, kvco, change=SETTING_AT):
    """vctrl's move after en_frac rises and its time, the lag's move over the
    watch (s), and the slopes of vint (V/s) and the lag over the last cycles
    before the change, which the lock part leaves unsettled."""
    pfdcp.stepped(lambda step: setting_deck(vdd, kvco, change, step), STEP, "wake_setting", folder)
    data = pfdcp.load(Path(folder) / SETTING_FILE, SETTING_SAVES)
    time = data["time"]
    rises = crossings(time, data["v(en_frac)"], vdd / 2, "rise")
    if rises.size != 1 or abs(rises[0] - change) > 1e-9:
        raise WakeError(f"en_frac rises {rises.size} times, not once at {change:g} s")
    move, when = setting_move(time, data["v(vctrl)"], change)
    lag = data["v(lag)"] * 1e-12
    tail = change - TRACK_CYCLES * pfdcp.REF_PERIOD + HOLD_EDGE
    return {"move": move, "at": when,
            "lag": float(lag[-1] - np.interp(change, time, lag)),
            "vint_slope": slope(time, data["v(vint)"], tail, change),
            "lag_slope": slope(time, lag, tail, change)}


def slope(time, wave, start, stop):
    """Least-squares slope of wave over start to stop, per second."""
    time, (wave,) = pfdcp._waves(time, wave)
    inside = (time >= start) & (time <= stop)
    if stop <= start or np.count_nonzero(inside) < 3:
        raise WakeError(f"fewer than three points from {start:g} s to {stop:g} s")
    return float(np.polyfit(time[inside] - start, wave[inside], 1)[0])


def free_drift(time, vctrl, vlock, kvco, start, stop, f0=pfdcp.TANK):
    """Feedback delay (s) that a free-running oscillator gathers from start to stop."""
    time, (vctrl,) = pfdcp._waves(time, vctrl)
    if not time[0] <= start < stop <= time[-1]:
        raise WakeError(f"{start:g} s to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return -kvco / f0 * float(np.trapezoid(np.interp(grid, time, vctrl) - vlock, grid))


def measure(folder, vdd, process, temp=SETTING_TEMP):
    """Every figure of the bench, in print order, and notes. The loop setting
    change runs at SETTING_TEMP alone."""
    if process not in KVCO:
        raise WakeError(f"no Kvco for process {process!r}")
    kvco = KVCO[process]
    times = timeline()
    pfdcp.stepped(lambda step: closed_deck(vdd, times, kvco, step=step), STEP, "wake", folder)
    data = pfdcp.load(Path(folder) / DATA_FILE, SAVES)
    time = data["time"]
    for name, key in (("en_bias", "bias"), ("en_cp", "cp")):
        fall, rise = enable_times(time, data[f"v({name})"], vdd, times)
        if abs(fall - times["entry"]) > 1e-9 or abs(rise - times[key]) > 1e-9:
            raise WakeError(f"{name} moves at {fall:g} s and {rise:g} s, off the sequence")
    ref = crossings(time, data["v(ref)"], vdd / 2, "rise")
    fbk = crossings(time, data["v(fbk)"], vdd / 2, "rise")
    if ref.size != fbk.size or ref.size != len(edges(times)):
        raise WakeError(f"{ref.size} reference and {fbk.size} feedback edges for {len(edges(times))} sources")
    found = figures(time, data["v(vctrl)"], times)

    # what the lock part leaves unsettled, over its last eight cycles
    tail = times["entry"] - TRACK_CYCLES * pfdcp.REF_PERIOD + HOLD_EDGE
    vlock = float(data["v(vlock)"][-1])
    lag = data["v(lag)"] * 1e-12
    before = ref < times["entry"]
    after = ref > times["cp"]
    grid, mean = running_mean(time, data["v(vctrl)"])
    setting = setting_change(folder, vdd, kvco) if temp == SETTING_TEMP else None
    values = {
        "kick_mv": f"{abs(found['kick']) * 1e3:.3f}",
        "kick_signed_mv": f"{found['kick'] * 1e3:.3f}",
        "kick_at_us": f"{found['kick_at'] * 1e6:.4f}",
        "kick_point_mv": f"{found['kick_point'] * 1e3:.3f}",
        "lock_swing_mv": f"{found['swing'] * 1e3:.3f}",
        "droop_mv": f"{found['droop'] * 1e3:.3f}",
        "cp_move_mv": f"{(mean_at(grid, mean, times['cp']) - found['before']) * 1e3:.3f}",
        "end_move_mv": f"{(mean_at(grid, mean, times['stop']) - found['before']) * 1e3:.3f}",
        "lock_drift_mv": f"{found['drift'] * 1e3:.3f}",
        "lock_span_us": f"{found['drift_span'] * 1e6:.4f}",
        "vctrl_v": f"{found['before']:.4f}",
        "vctrl_less_vint_mv": f"{(found['before'] - float(np.interp(times['entry'], time, data['v(vint)']))) * 1e3:.3f}",
        "vint_slope_mv_us": f"{slope(time, data['v(vint)'], tail, times['entry']) * 1e-3:.3f}",
        "lag_slope_ps_us": f"{slope(time, lag, tail, times['entry']) * 1e6:.3f}",
        "lag_entry_ps": f"{float(np.interp(times['entry'], time, lag)) * 1e12:.3f}",
        "lag_end_ps": f"{float(lag[-1]) * 1e12:.3f}",
        "lock_offset_ps": f"{float(np.mean((fbk - ref)[before][-8:])) * 1e12:.2f}",
        "wake_offset_ps": f"{float((fbk - ref)[after][0]) * 1e12:.2f}",
        "wait_drift_ps": f"{free_drift(time, data['v(vctrl)'], vlock, kvco, times['vco'], times['cp']) * 1e12:.2f}",
        "vlock_v": f"{vlock:.5f}",
        "kvco_mhz_v": f"{kvco * 1e-6:.0f}",
    }
    if setting is None:
        return values, [f"the loop setting change runs at {SETTING_TEMP} C alone"]
    values.update({
        "setting_mv": f"{abs(setting['move']) * 1e3:.3f}",
        "setting_signed_mv": f"{setting['move'] * 1e3:.3f}",
        "setting_at_us": f"{setting['at'] * 1e6:.4f}",
        "setting_lag_ps": f"{setting['lag'] * 1e12:.3f}",
        "setting_vint_slope_mv_us": f"{setting['vint_slope'] * 1e-3:.3f}",
        "setting_lag_slope_ps_us": f"{setting['lag_slope'] * 1e6:.3f}",
    })
    notes = ["setting_mv is vctrl's largest move after en_frac rises in lock, against 10 mV; the lock part "
             "leaves vint moving at setting_vint_slope_mv_us and the lag at setting_lag_slope_ps_us"]
    return values, notes
