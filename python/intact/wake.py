# ---------------------------------------------------------------------------
# wake.py : vctrl through standby entry and wake, from lock
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import oscillator, pfdcp, spice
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

# Every enable moves half a reference cycle after an edge, so that no
# running mean that a figure reads holds a reset pulse.
ENTRY = pfdcp.FIRST_EDGE + (LOCK_CYCLES - 0.5) * pfdcp.REF_PERIOD

# The quiet parts of the run (standby, the bias wait) have no edges, and
# the solver's own error control places the steps around each pulse.
MAX_STEP  = 0.5e-9
STEP      = 10e-12
PUMP_OUT  = "i(vpumpout)"
SAVES     = ["v(vctrl)", "v(vint)", "v(ref)", "v(fbk)", "v(en_cp)", "v(en_bias)", "v(vb)", "v(vbl)"]
DATA_FILE = "wake.txt"

# The bench has no loop, so a net charge per cycle in lock would ramp
# vctrl through the whole watch. A short run of the lock part reads that
# charge at the aligned offset, and the feedback then moves to the offset
# of zero net charge, where the locked loop sits.
LOCK_SAVES  = ["v(ref)", "v(fbk)", "v(up)", "v(dn)", "v(vctrl)", "v(vint)", pfdcp.UP_CURRENT,
               pfdcp.DN_CURRENT, PUMP_OUT]
LOCK_FILE   = "wake_lock.txt"
LOCK_SETTLE = 16                # cycles before the charge is read

# Loop setting change: lock at the integer setting, then en_frac rises half a
# reference cycle after an edge, as pll_ctrl raises it on entering TRACK.
SETTING_SAVES = ["v(vctrl)", "v(vint)", "v(ref)", "v(fbk)", "v(en_frac)", PUMP_OUT]
SETTING_FILE  = "wake_setting.txt"
SETTING_TAIL  = 20              # last cycles whose net charge is read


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


def figures(time, vctrl, times, first_edge=pfdcp.FIRST_EDGE, period=pfdcp.REF_PERIOD):
    """Kick, droop and the lock part's drift of vctrl (V), with the kick's time after en_cp."""
    for key in ("entry", "bias", "cp", "stop"):
        if key not in times:
            raise WakeError(f"the timeline lacks {key}")
    if not times["entry"] < times["bias"] < times["cp"] < times["stop"]:
        raise WakeError("the timeline is out of order")
    grid, mean = running_mean(time, vctrl)
    if grid[-1] < times["stop"] - 1e-12:
        raise WakeError(f"the run ends at {time[-1]:g} s, before {times['stop']:g} s")
    before = mean_at(grid, mean, times["entry"])
    watched = (grid >= times["cp"]) & (grid <= times["stop"])
    if not np.any(watched):
        raise WakeError("no point after en_cp")
    moves = mean[watched] - before
    worst = int(np.argmax(np.abs(moves)))

    # first whole cycle of the lock part against its last
    settled = first_edge + 1.5 * period
    if settled >= times["entry"]:
        raise WakeError("the lock part holds no whole cycle")
    return {
        "kick": float(moves[worst]),
        "kick_at": float(grid[watched][worst] - times["cp"]),
        "droop": mean_at(grid, mean, times["bias"]) - before,
        "drift": before - mean_at(grid, mean, settled),
        "drift_span": times["entry"] - settled,
        "before": before,
    }


def setting_move(time, vctrl, change, watch=WATCH):
    """Largest move (V, signed) of vctrl's running mean over watch after the loop
    setting changes, against its mean just before, with the move's time after the change."""
    grid, mean = running_mean(time, vctrl)
    if grid[-1] < change + watch - 1e-12:
        raise WakeError(f"the run ends at {time[-1]:g} s, before {change + watch:g} s")
    before = mean_at(grid, mean, change)
    watched = (grid > change) & (grid <= change + watch)
    if not np.any(watched):
        raise WakeError("no point after the setting change")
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


def net_charge(time, current, ref_edges, settle, period=pfdcp.REF_PERIOD):
    """Mean charge (C) of current over the whole cycles after the first settle reference edges."""
    cycles = [edge for edge in ref_edges[settle:] if edge - period / 2 >= time[0] and edge + period / 2 <= time[-1]]
    if len(cycles) < 2:
        raise WakeError(f"{len(cycles)} whole cycles after {settle} settling cycles, not two or more")
    return float(np.mean([pfdcp.cycle_charge(time, current, edge, period) for edge in cycles]))


def edges(times, period=pfdcp.REF_PERIOD, first=pfdcp.FIRST_EDGE):
    """Reference edges of the lock part and from en_div's rise, on one grid."""
    count = int((times["stop"] - first) / period) + 1
    grid = [first + k * period for k in range(count)]
    return [edge for edge in grid if edge < times["entry"] or times["vco"] < edge < times["stop"] - period / 2]


def deck(vdd, times, step=STEP, offset=0.0, lock_only=False):
    """Lock, standby and wake of refbuf, PFD, pump, filter, bias and varactors.

    The tank is held at its common mode, because a driven tank over 3.5 us
    costs far more than the budget. The divider stops in standby, so both
    sources stop from the entry and restart on the grid after en_div rises,
    with the feedback placed early by its path's delay and late by offset.
    With lock_only, the run ends at the entry.
    """
    ref = edges(times)
    fb = [edge + pfdcp.FB_SOURCE_DELAY + offset for edge in ref]
    common = oscillator.KICK_COMMON_MODE * vdd
    vmid = pfdcp.points(vdd)["mid"]
    body = pfdcp.circuit(pfdcp.tank(common, None))
    pump = "xpump      up upb dn dnb vctrl "
    if pump not in body:
        raise WakeError("the pfdcp circuit has no pump on vctrl")
    body = body.replace(pump, "xpump      up upb dn dnb pump_out ")
    saves, name, stop = (LOCK_SAVES, LOCK_FILE, times["entry"]) if lock_only else (SAVES, DATA_FILE, times["stop"])
    return f"""* wake from standby, in lock
{pfdcp.header()}.option method=trap

* supply and enables
vsupply   vdd 0 {{vdd}}
vground   vss 0 0
{enable("en_bias", times["entry"], times["bias"], vdd)}
{enable("en_div", times["entry"], times["vco"], vdd)}
{enable("en_cp", times["entry"], times["cp"], vdd)}
{pfdcp.frac_drive(False)}
* reference, 50 ohm source
vrefsrc  refsrc 0 pwl({pfdcp.clock(ref, vdd, pfdcp.REF_EDGE)})
rrefsrc  refsrc clk_ref 50

* feedback, from the latch node that drives the output stage
vy1src   y1src 0 pwl({pfdcp.clock(fb, vdd, pfdcp.DRIVE_EDGE)})
ry1src   y1src y1 500
{body}
* pump output current
vpumpout pump_out vctrl 0

.ic v(vctrl)={vmid:.5f} v(vint)={vmid:.5f}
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


def setting_deck(vdd, change, step=STEP, offset=0.0):
    """Every enable held high, the feedback at offset, and en_frac rising at change."""
    stop = change + WATCH
    ref = [pfdcp.FIRST_EDGE + k * pfdcp.REF_PERIOD
           for k in range(int((stop - pfdcp.FIRST_EDGE) / pfdcp.REF_PERIOD) + 1)]
    ref = [edge for edge in ref if edge < stop - pfdcp.REF_PERIOD / 2]
    fb = [edge + pfdcp.FB_SOURCE_DELAY + offset for edge in ref]
    common = oscillator.KICK_COMMON_MODE * vdd
    vmid = pfdcp.points(vdd)["mid"]
    body = pfdcp.circuit(pfdcp.tank(common, None))
    pump = "xpump      up upb dn dnb vctrl "
    if pump not in body:
        raise WakeError("the pfdcp circuit has no pump on vctrl")
    body = body.replace(pump, "xpump      up upb dn dnb pump_out ")
    rise = f"0 0 {change:.6e} 0 {change + LOGIC_EDGE:.6e} {vdd:.4g}"
    return f"""* loop setting change, in lock
{pfdcp.header()}.option method=trap
{pfdcp.supplies(f"pwl({rise})")}
* reference, 50 ohm source
vrefsrc  refsrc 0 pwl({pfdcp.clock(ref, vdd, pfdcp.REF_EDGE)})
rrefsrc  refsrc clk_ref 50

* feedback, from the latch node that drives the output stage
vy1src   y1src 0 pwl({pfdcp.clock(fb, vdd, pfdcp.DRIVE_EDGE)})
ry1src   y1src y1 500
{body}
* pump output current
vpumpout pump_out vctrl 0

.ic v(vctrl)={vmid:.5f} v(vint)={vmid:.5f}
.nodeset v(vb)={{0.72*vdd}} v(vbl)={{0.54*vdd}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(SETTING_SAVES)}
tran {step:.3e} {stop + pfdcp.OFF_GRID * step:.6e} 0 {MAX_STEP:.3e}
wrdata {SETTING_FILE} {" ".join(SETTING_SAVES)}
quit
.endc
.end
"""


def setting_change(folder, vdd, offset, change=ENTRY):
    """vctrl's move after en_frac rises, its time, and the net charge a cycle (C) of
    the run's last cycles, where the fractional setting's own offset has not been
    found."""
    pfdcp.stepped(lambda step: setting_deck(vdd, change, step, offset), STEP, "wake_setting", folder)
    data = pfdcp.load(Path(folder) / SETTING_FILE, SETTING_SAVES)
    time = data["time"]
    rises = crossings(time, data["v(en_frac)"], vdd / 2, "rise")
    if rises.size != 1 or abs(rises[0] - change) > 1e-9:
        raise WakeError(f"en_frac rises {rises.size} times, not once at {change:g} s")
    move, when = setting_move(time, data["v(vctrl)"], change)
    ref = crossings(time, data["v(ref)"], vdd / 2, "rise")
    charge = net_charge(time, data[PUMP_OUT], ref, max(ref.size - SETTING_TAIL, 0))
    return move, when, charge


def lock_point(folder, vdd, times, offset, name):
    """Offset at the PFD (s), net charge a cycle (C) and pump current (A) of a lock-only run."""
    pfdcp.stepped(lambda step: deck(vdd, times, step, offset=offset, lock_only=True), STEP, name, folder)
    data = pfdcp.load(Path(folder) / LOCK_FILE, LOCK_SAVES)
    point = pfdcp.operating_point(data, vdd, pfdcp.REF_PERIOD, LOCK_SETTLE, pfdcp.UP_CURRENT, pfdcp.DN_CURRENT)
    ref = crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
    # i(vpumpout) runs from the pump into vctrl
    charge = net_charge(data["time"], data[PUMP_OUT], ref, LOCK_SETTLE)
    return point["offset"], charge, 0.5 * (point["up_current"] + point["dn_current"])


def lock_offset(folder, vdd, times):
    """Source offset (s) of zero net charge, the aligned run's charge (C) and the pump current (A)."""
    offset, charge, current = lock_point(folder, vdd, times, 0.0, "wake_lock")
    return pfdcp.zero_charge_offset(offset, charge, current) - offset, charge, current


def measure(folder, vdd):
    """Every figure of the bench, in print order."""
    times = timeline()
    shift, aligned, current = lock_offset(folder, vdd, times)
    pfdcp.stepped(lambda step: deck(vdd, times, step, offset=shift), STEP, "wake", folder)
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
    move, when, charge = setting_change(folder, vdd, shift)
    return {
        "kick_mv": f"{abs(found['kick']) * 1e3:.3f}",
        "kick_signed_mv": f"{found['kick'] * 1e3:.3f}",
        "kick_at_us": f"{found['kick_at'] * 1e6:.4f}",
        "droop_mv": f"{found['droop'] * 1e3:.3f}",
        "lock_drift_mv": f"{found['drift'] * 1e3:.3f}",
        "lock_span_us": f"{found['drift_span'] * 1e6:.4f}",
        "vctrl_v": f"{found['before']:.4f}",
        "lock_offset_ps": f"{float(np.mean(fbk - ref)) * 1e12:.2f}",
        "aligned_charge_fc": f"{aligned * 1e15:.4f}",
        "icp_ua": f"{current * 1e6:.2f}",
        "setting_mv": f"{abs(move) * 1e3:.3f}",
        "setting_signed_mv": f"{move * 1e3:.3f}",
        "setting_at_us": f"{when * 1e6:.4f}",
        "setting_charge_fc": f"{charge * 1e15:.4f}",
    }
