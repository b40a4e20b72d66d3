# ---------------------------------------------------------------------------
# pfdcp.py : PFD and pump charge, offset, ripple and spur measures
# ---------------------------------------------------------------------------
import math
import re
import resource
from pathlib import Path

import numpy as np

from . import oscillator, spice
from .measure import MeasureError, crossings
from .spice import SimulationError, read_table


class PfdcpError(ValueError):
    pass


def _waves(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise PfdcpError("time must be a rising 1-D array of two or more points")
    out = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise PfdcpError(f"a waveform has {wave.size} points against {time.size} times")
        if not np.all(np.isfinite(wave)):
            raise PfdcpError("a waveform holds a value that is not finite")
        out.append(wave)
    return time, out


def load(path, keys):
    """Columns of a wrdata file, which must hold every key."""
    try:
        data = read_table(path)
    except SimulationError as error:
        raise PfdcpError(str(error)) from None
    missing = [key for key in keys if key not in data]
    if missing:
        raise PfdcpError(f"{path} lacks {', '.join(missing)}")
    return data


# ---------------------------------------------------------------- charge per cycle
def cycle_charge(time, current, centre, period):
    """Charge of current over one period centred on centre."""
    time, (current,) = _waves(time, current)
    start, stop = centre - period / 2, centre + period / 2
    if start < time[0] or stop > time[-1]:
        raise PfdcpError(f"cycle {start:g} s to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 4001)
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def zero_charge_offset(offset, charge, current):
    """Edge offset at which the net charge per cycle is zero.

    offset is fb minus ref (s) at which charge (C, positive into the filter)
    was measured; current is the pump current (A) that an added offset
    steers. A late feedback edge widens UP, so the charge rises with offset.
    """
    if not (math.isfinite(offset) and math.isfinite(charge) and math.isfinite(current)):
        raise PfdcpError("offset, charge and current must be finite")
    if current <= 0:
        raise PfdcpError(f"pump current {current:g} A is not positive")
    return offset - charge / current


def zero_between(first, second):
    """Offset of zero net charge on the line through two (offset, charge) points,
    and the weight of the second point there."""
    (offset_a, charge_a), (offset_b, _) = first, second
    slope = charge_slope(first, second)
    zero = offset_a - charge_a / slope
    return zero, (zero - offset_a) / (offset_b - offset_a)


def recentred(first, second, current, margin):
    """First offset of a bracket centred on the zero, where the zero lies more than
    margin beyond the two (offset, charge) points; None where it lies within.

    Where the charge does not rise between the two points, the zero is estimated
    from the first one with current, the pump's DC current (A).
    """
    (offset_a, charge_a), (offset_b, charge_b) = first, second
    for value in (offset_a, charge_a, offset_b, charge_b, margin):
        if not math.isfinite(value):
            raise PfdcpError("offsets, charges and margin must be finite")
    if offset_b == offset_a:
        raise PfdcpError("the two offsets are equal")
    slope = (charge_b - charge_a) / (offset_b - offset_a)
    if slope > 0:
        zero = offset_a - charge_a / slope
        if min(offset_a, offset_b) - margin <= zero <= max(offset_a, offset_b) + margin:
            return None
    else:
        zero = zero_charge_offset(offset_a, charge_a, current)
    return zero - 0.5 * (offset_b - offset_a)


def charge_slope(first, second):
    """Pump current (A) that an added offset steers, from two (offset, charge) points."""
    (offset_a, charge_a), (offset_b, charge_b) = first, second
    for value in (offset_a, charge_a, offset_b, charge_b):
        if not math.isfinite(value):
            raise PfdcpError("offsets and charges must be finite")
    if offset_b == offset_a:
        raise PfdcpError("the two offsets are equal")
    slope = (charge_b - charge_a) / (offset_b - offset_a)
    if slope <= 0:
        raise PfdcpError(f"charge does not rise with the feedback offset ({slope:g} A)")
    return slope


# ---------------------------------------------------------------- pulses
def pulse_widths(time, wave, level):
    """Widths of the high pulses of wave, each from a rising to the next falling crossing."""
    time, (wave,) = _waves(time, wave)
    try:
        rises = crossings(time, wave, level, "rise")
        falls = crossings(time, wave, level, "fall")
    except MeasureError as error:
        raise PfdcpError(str(error)) from None
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise PfdcpError("no complete pulse")
    return np.array(widths)


# ---------------------------------------------------------------- ripple and spur
def phasor(time, wave, start, period, cycles=1, smooth=0.0):
    """Complex peak amplitude of the component of wave at 1/period over whole cycles.

    An offset, a linear drift and the fundamental are fitted together, so a
    net charge per cycle that ramps the node does not read as ripple. A
    drift is not orthogonal to fast ripple over a finite window, so wave is
    first averaged over smooth seconds, one period of that ripple.
    """
    time, (wave,) = _waves(time, wave)
    stop = start + cycles * period
    if cycles < 1 or smooth < 0 or start - smooth / 2 < time[0] or stop + smooth / 2 > time[-1]:
        raise PfdcpError(f"window {start:g} s to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 2000 * cycles, endpoint=False)
    if smooth > 0:
        fine = np.linspace(start - smooth / 2, stop + smooth / 2, int(round((stop - start + smooth) / 0.5e-12)) + 1)
        area = np.concatenate([[0.0], np.cumsum(np.diff(fine) * 0.5 * (np.interp(fine[1:], time, wave)
                                                                      + np.interp(fine[:-1], time, wave)))])
        values = (np.interp(grid + smooth / 2, fine, area) - np.interp(grid - smooth / 2, fine, area)) / smooth
    else:
        values = np.interp(grid, time, wave)
    phase = 2 * np.pi * (grid - start) / period
    basis = np.column_stack([np.ones_like(grid), (grid - start) / period, np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(coefficients[2], -coefficients[3])


def fundamental(time, wave, start, period, cycles=1, smooth=0.0):
    """Peak amplitude of the component of wave at 1/period over whole cycles."""
    return abs(phasor(time, wave, start, period, cycles, smooth))


def spur_dbc(kvco, amplitude, fref):
    """First reference sideband of narrowband FM: Kvco A / (2 fref), in dBc."""
    if not (kvco > 0 and amplitude > 0 and fref > 0):
        raise PfdcpError("gain, ripple amplitude and reference frequency must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


# ---------------------------------------------------------------- worst of the points
def worst(values, by="max"):
    """Name and value of the worst point: the highest, or the largest magnitude."""
    if not values:
        raise PfdcpError("no points")
    for name, value in values.items():
        if not math.isfinite(value):
            raise PfdcpError(f"{name} is not finite")
    if by == "max":
        name = max(values, key=lambda key: values[key])
    elif by == "magnitude":
        name = max(values, key=lambda key: abs(values[key]))
    else:
        raise PfdcpError(f"unknown worst {by!r}")
    return name, values[name]


def mismatch_sample(header):
    """True when the model header draws mismatch (MC_MM_SWITCH=1), False when it does not."""
    path = Path(header)
    if not path.is_file():
        raise PfdcpError(f"{path} does not exist")
    found = re.findall(r"(?im)^\.param\s+mc_mm_switch\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise PfdcpError(f"{path} sets MC_MM_SWITCH {len(found)} times, not once to 0 or 1")
    return found[0] == "1"


def settings_worst(spe, spurs):
    """Worst static phase error (s, signed) and spur (dBc) of each loop setting, and
    the setting that holds each row figure: the larger error magnitude and the
    higher spur over the two settings.

    spe and spurs map each setting to its points' values.
    """
    for figures in (spe, spurs):
        missing = [setting for setting in SETTINGS if setting not in figures]
        if missing or len(figures) != len(SETTINGS):
            raise PfdcpError(f"settings {sorted(figures)} are not {list(SETTINGS)}")
    errors = {setting: worst(spe[setting], "magnitude")[1] for setting in SETTINGS}
    spur = {setting: worst(spurs[setting], "max")[1] for setting in SETTINGS}
    return {"spe": errors, "spur": spur,
            "spe_from": worst(errors, "magnitude")[0], "spur_from": worst(spur, "max")[0]}


# ---------------------------------------------------------------- one operating point
def operating_point(data, vdd, period, settle, iup, idn, last=None):
    """Offset, charges, currents and reset pulse of one locked point.

    data holds time, v(ref), v(fbk), v(up), v(dn) and the UP and DN switch
    currents (iup, idn: positive into the filter). The first settle
    reference cycles are left out, and every later whole cycle up to last
    (all when None) is measured.
    """
    for key in ("time", "v(ref)", "v(fbk)", "v(up)", "v(dn)", iup, idn):
        if key not in data:
            raise PfdcpError(f"run lacks {key}")
    time = data["time"]
    ref = crossings(time, data["v(ref)"], vdd / 2, "rise")
    fbk = crossings(time, data["v(fbk)"], vdd / 2, "rise")
    if ref.size != fbk.size or ref.size < settle + 1:
        raise PfdcpError(f"{ref.size} reference and {fbk.size} feedback edges for {settle} settling cycles")
    judged = [k for k in range(settle, ref.size if last is None else min(last, ref.size))
              if ref[k] - period / 2 >= time[0] and ref[k] + period / 2 <= time[-1]]
    if not judged:
        raise PfdcpError("no whole cycle after settling")
    offsets = fbk[judged] - ref[judged]
    up_charge = np.array([cycle_charge(time, data[iup], ref[k], period) for k in judged])
    dn_charge = np.array([cycle_charge(time, data[idn], ref[k], period) for k in judged])
    up_pulses = _pulses_in(time, data["v(up)"], vdd, ref[judged], period)
    dn_pulses = _pulses_in(time, data["v(dn)"], vdd, ref[judged], period)
    up_width = np.array([fall - rise for rise, fall in up_pulses])
    dn_width = np.array([fall - rise for rise, fall in dn_pulses])
    up_current = float(np.mean([plateau(time, data[iup], *pulse) for pulse in up_pulses]))
    dn_current = float(np.mean([plateau(time, data[idn], *pulse) for pulse in dn_pulses]))
    offset = float(np.mean(offsets))
    charge = float(np.mean(up_charge - dn_charge))
    return {
        "offset": offset,
        "charge": charge,
        "up_current": up_current,
        "dn_current": dn_current,
        "zero": zero_charge_offset(offset, charge, 0.5 * (up_current + dn_current)),
        "up_width": float(np.mean(up_width)),
        "dn_width": float(np.mean(dn_width)),
        "last_edge": float(ref[judged[-1]]),
    }


def plateau(time, current, rise, fall):
    """Median of current over the middle third of a pulse, clear of both edges."""
    time, (current,) = _waves(time, current)
    third = (fall - rise) / 3
    if third <= 0:
        raise PfdcpError("pulse ends before it starts")
    grid = np.linspace(rise + third, fall - third, 101)
    return float(np.median(np.interp(grid, time, current)))


def _pulses_in(time, wave, vdd, edges, period):
    """Rise and fall of the first high pulse in each cycle centred on an edge."""
    pulses = []
    for edge in edges:
        inside = (time >= edge - period / 2) & (time <= edge + period / 2)
        rises = crossings(time[inside], wave[inside], vdd / 2, "rise")
        falls = crossings(time[inside], wave[inside], vdd / 2, "fall")
        if not rises.size or not np.any(falls > rises[0]):
            raise PfdcpError(f"no complete pulse in the cycle at {edge:g} s")
        pulses.append((float(rises[0]), float(falls[falls > rises[0]][0])))
    return pulses


# ---------------------------------------------------------------------------
# Bench decks and runs
# ---------------------------------------------------------------------------
REF_PERIOD = 8e-9
TANK = 4.0e9            # 32 times the reference
FIRST_EDGE = 2e-9
# Each offset's mean current steps vctrl through R, and the pump's dummy and
# matching loops take about eight cycles to follow. Charges read in the second
# cycle gave a slope 10 % high at mid-window and 17 % low at 0.25 V. Read six
# cycles after each change, the slope at mid-window is 2.9 % above the one read
# after eight, at 80 % of the CPU time.
CYCLES = 14
SETTLE = 6              # first offset read here
SWITCH = 7              # feedback moves by OFFSET_STEP from this cycle
SECOND = 13             # six cycles after the move
OFFSET_STEP = 16e-12
FIRST_OFFSET = -12e-12  # with OFFSET_STEP, brackets the zero at every corner
# The fractional setting's runs are shorter, to hold its CPU time near a
# minute a corner. Its tenfold smaller current steps vctrl by a third as much.
FRAC_CYCLES = 9
FRAC_SETTLE = 3
FRAC_SWITCH = 4
FRAC_SECOND = 8
FRAC_FIRST_OFFSET = 4e-12  # the fractional setting's zeros lay 10 ps to 20 ps late at tt
STEP = 10e-12           # 25 steps a tank cycle; 8 ps read within 0.05 ps of 5 ps, 12.5 ps stalled
PREROLL_STEP = STEP
RETRY = (0.9, 0.73)     # finer steps, off the first one's grid, cheapest first
IDLE_STEP = 20e-12
IDLE_CYCLES = 2         # enough to place the feedback and read the reset pulse
GAIN_STEP = 0.02        # vctrl either side of a point for the local Kvco
TANK_PREROLL = 100e-9   # varactor gates settle with a time constant near 30 ns
# A stop time on a whole number of steps can end in "timestep too small" with
# the kit's varactor model, so every stop is moved off the grid.
OFF_GRID = 0.37
TEMPERATURES = (-40, 125)
REF_EDGE = 100e-12
DRIVE_EDGE = 60e-12     # estimated y1 edge of the program counter's TSPC latch
# The feedback path, driver and buffer, is about 68 ps slower than the 50 ohm
# reference path, so its source edge is placed early by that much.
FB_SOURCE_DELAY = -68e-12
SHIFT_SPAN = 200e-12
TANK_SOURCE = 10        # ohm, the tank at twice its frequency

# KLU in place of the default sparse solver takes about a fifth off the
# CPU time of each locked run. It stalls more often, so a run that stalls
# under KLU is run again with the sparse solver before any finer step.
OPTIONS = ".option method=trap klu"
SPARSE_OPTIONS = ".option method=trap sparse"

SETTINGS = ("int", "frac")
LABELS = {"int": "integer", "frac": "fractional"}

# pump sources, the units on in both settings and those the fractional one parks
SOURCE_CURRENTS = {
    "up": ["@m.xpump.xpup.msky130_fd_pr__pfet_01v8[id]", "@m.xpump.xpupf.msky130_fd_pr__pfet_01v8[id]"],
    "dn": ["@m.xpump.xndn.msky130_fd_pr__nfet_01v8[id]", "@m.xpump.xndnf.msky130_fd_pr__nfet_01v8[id]"],
}
UP_CURRENT = "@m.xpump.xsup.msky130_fd_pr__pfet_01v8[id]"
DN_CURRENT = "@m.xpump.xsdn.msky130_fd_pr__nfet_01v8[id]"
# Varactor nodes that hold the tank's state: each group's gate, and the node
# inside the kit's varactor between its charge and its series resistance.
TANK_NODES = {
    "gph": "xvaractor.gph", "gpl": "xvaractor.gpl", "gnh": "xvaractor.gnh", "gnl": "xvaractor.gnl",
    "iph": "xvaractor.xvph.p2", "ipl": "xvaractor.xvpl.p2", "inh": "xvaractor.xvnh.p2", "inl": "xvaractor.xvnl.p2",
}
SAVES = ["v(ref)", "v(fbk)", "v(up)", "v(dn)", "v(vctrl)", "v(vint)", UP_CURRENT, DN_CURRENT]



def points(vdd):
    """Control voltages of the three operating points."""
    return {"low": 0.25, "mid": 0.46 * vdd, "high": vdd - 0.30}


# ---------------------------------------------------------------- circuit
def circuit(tank_lines):
    """Blocks under test, then wires and drivers.

    Mismatch draws follow the order of kit instances. The filter and the
    varactors come first, as in the tank pre-roll, so that the pre-roll's
    state belongs to the same sample, and every deck keeps this order.
    """
    return f"""
* blocks under test
xfilter    vctrl vint vss en_frac vdd                loopfilter
xvaractor  p n vctrl vb vbl vss                      vco_varactor
xrefbuf    clk_ref ref ref_div2 en_div vdd vss       refbuf
xfbbuf     fb fbk fb_div2 en_div vdd vss         refbuf
xpfd       ref fbk up upb dn dnb en_cp vdd vss       pfd
xpump      up upb dn dnb vctrl icp en_bias en_frac vdd vss  chargepump
xbias      en_bias ivco icp vb vbl vdd vss           bias

* wire estimates as in the top level
cw_p       p        vss  9f
cw_n       n        vss  9f
cw_vctrl   vctrl    vss  22.5f
cw_vint    vint     vss  15f
cw_vb      vb       vss  22.5f
cw_vbl     vbl      vss  22.5f
cw_ivco    ivco     vss  22.5f
cw_icp     icp      vss  30f
cw_fb      fb       vss  7.5f
cw_enfrac  en_frac  vss  15f
cw_fbk     fbk      vss  3f
cw_ref     ref      vss  3f
cw_clkref  clk_ref  vss  15f
cw_up      up       vss  3f
cw_upb     upb      vss  3f
cw_dn      dn       vss  3f
cw_dnb     dnb      vss  3f
cw_refd2   ref_div2 vss  15f
cw_fbd2    fb_div2  vss  15f
cload_refd2 ref_div2 vss 5f
cload_fbd2  fb_div2  vss 5f

* tank side of the varactors
{tank_lines}

* feedback driver, the program counter's output stage
xpo1  fbn  y1   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94
xno1  fbn  y1   vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
xpo2  fb   fbn  vdd  vdd  sky130_fd_pr__pfet_01v8  w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3   ps=7.3
xno2  fb   fbn  vss  vss  sky130_fd_pr__nfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94

* oscillator tail
xlivco  ivco  ivco  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58  m=5
"""


def supplies(frac=False):
    return """
* supply and enables through driver resistance
vsupply   vdd 0 {vdd}
vground   vss 0 0
ven_bias  en_bias_d 0 {vdd}
ren_bias  en_bias_d en_bias 1k
ven_cp    en_cp_d 0 {vdd}
ren_cp    en_cp_d en_cp 1k
ven_div   en_div_d 0 {vdd}
ren_div   en_div_d en_div 1k
""" + frac_drive(frac)


def frac_drive(frac):
    """en_frac held high for the fractional setting, low for the integer one, or
    driven by the source text that frac gives."""
    level = frac if isinstance(frac, str) else "{vdd}" if frac else "0"
    return f"ven_frac  en_frac_d 0 {level}\nren_frac  en_frac_d en_frac 1k\n"


def clock(edges, vdd, edge):
    """PWL clock whose rising edges cross vdd/2 at the given times."""
    points_ = [(0.0, 0.0)]
    for rise in edges:
        for time, level in ((rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                            (rise + REF_PERIOD / 2 - edge / 2, vdd), (rise + REF_PERIOD / 2 + edge / 2, 0.0)):
            if time > points_[-1][0]:
                points_.append((time, level))
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points_)


def sources(vdd, cycles, switch=None):
    """Reference through 50 ohm, and the feedback through its driver.

    The feedback source runs SHIFT_SPAN early and is delayed by the parameter
    shift, so each run sets its own offset without a new netlist. From cycle
    switch on, the feedback comes OFFSET_STEP later.
    """
    ref = [FIRST_EDGE + k * REF_PERIOD for k in range(cycles)]
    fb = [edge + FB_SOURCE_DELAY - SHIFT_SPAN + (OFFSET_STEP if switch is not None and k >= switch else 0.0)
          for k, edge in enumerate(ref)]
    return f"""
* reference, 50 ohm source
vrefsrc  refsrc 0 pwl({clock(ref, vdd, REF_EDGE)})
rrefsrc  refsrc clk_ref 50

* feedback, from the latch node that drives the output stage
vy1src   y1src 0 pwl({clock(fb, vdd, DRIVE_EDGE)}) td={{shift}}
ry1src   y1src y1 500
"""


def tank(common, amplitude):
    if amplitude is None:
        return (f"vtankp tankp 0 {common:.4f}\nrtankp tankp p {TANK_SOURCE}\n"
                f"vtankn tankn 0 {common:.4f}\nrtankn tankn n {TANK_SOURCE}")
    return (f"vtankp tankp 0 sin({common:.4f} {{amp}} {TANK:.6g} 0 0 {{phase}})\nrtankp tankp p {TANK_SOURCE}\n"
            f"vtankn tankn 0 sin({common:.4f} {{-amp}} {TANK:.6g} 0 0 {{phase}})\nrtankn tankn n {TANK_SOURCE}")


def header():
    return spice.includes()


# ---------------------------------------------------------------- decks
def dc_deck(vdd, vmid):
    """Pump currents with UP and DN both on into vctrl held at mid-window,
    the filter's R, and vb, at the corner and at both temperatures.

    With both switches on only the difference of the two currents crosses
    the pump's output resistor, so its output stays within millivolts of
    vctrl, as in the reset overlap of a locked cycle.
    """
    body = circuit(tank(oscillator.KICK_COMMON_MODE * vdd, None))
    body = body.replace("xpump      up upb dn dnb vctrl", "xpump      on off on off vctrl")
    body = body.replace("xfilter    vctrl vint vss", "xfilter    rtop rbottom vss")
    body = body.replace("cw_vint    vint", "cw_vint    rbottom")
    lines = []
    for tag, temp in (("corner", None), ("frac", None), *zip(("cold", "hot"), TEMPERATURES)):
        if temp is not None:
            lines.append(f"option temp={temp}")
        if tag == "frac":
            lines.append(f"alter ven_frac dc = {vdd:.4g}")
        lines += ["op",
                  f"let r_{tag} = 0.1 / -i(vrtop)",
                  f"let up_{tag} = {' + '.join(SOURCE_CURRENTS['up'])}",
                  f"let dn_{tag} = {' + '.join(SOURCE_CURRENTS['dn'])}",
                  f"let net_{tag} = i(vhold)",
                  f"let vbias_{tag} = v(vb)",
                  f"let vbiasl_{tag} = v(vbl)",
                  f"print r_{tag} up_{tag} dn_{tag} net_{tag} vbias_{tag} vbiasl_{tag}"]
        if tag == "frac":
            lines.append("alter ven_frac dc = 0")
    return f"""* pfdcp pump currents, filter resistor and varactor bias
{header()}{OPTIONS}
{supplies()}
vrefsrc  clk_ref 0 0
vy1src   y1 0 0
von      on 0 {{vdd}}
voff     off 0 0
vhold    vctrl 0 {vmid:.4f}
vrtop    rtop 0 {vmid + 0.05:.4f}
vrbottom rbottom 0 {vmid - 0.05:.4f}
{body}
.nodeset v(vb)={{0.72*vdd}} v(vbl)={{0.54*vdd}}
.control
set num_threads=1
save all {" ".join(SOURCE_CURRENTS["up"] + SOURCE_CURRENTS["dn"])}
{chr(10).join(lines)}
quit
.endc
.end
"""


def preroll_stop(step):
    return TANK_PREROLL + OFF_GRID * step


def locked_stop(cycles, step):
    return FIRST_EDGE + (cycles - 1) * REF_PERIOD + REF_PERIOD / 2 + 0.5e-9 + OFF_GRID * step


def tank_file(index):
    return f"pfdcp_tank_{index}.txt"


def tank_deck(common, runs, step=PREROLL_STEP, chosen=None):
    """Filter and varactor waveforms over the last tank periods of a pre-roll,
    for the runs whose indices are in chosen (all when None)."""
    saves = ["v(vctrl)", "v(vint)"] + [f"v({node})" for node in TANK_NODES.values()]
    lines = []
    for index, (vset, amp, vb, vbl) in enumerate(runs):
        if chosen is not None and index not in chosen:
            continue
        lines += [f"alterparam vset={vset:.5f}", f"alterparam amp={amp:.5f}", f"alterparam vbias={vb:.5f}",
                  f"alterparam vbiasl={vbl:.5f}",
                  "reset", "save " + " ".join(saves),
                  f"tran {step:.4e} {preroll_stop(step):.6e} {TANK_PREROLL - 2 / TANK:.6e} {step:.4e}",
                  f"wrdata {tank_file(index)} " + " ".join(saves), "destroy all"]
    return f"""* pfdcp tank pre-roll
{header()}{OPTIONS}
.param vset=0.8 amp=0.6 vbias=1.3 vbiasl=1.0 phase=0
vvb    vb 0 {{vbias}}
vvbl   vbl 0 {{vbiasl}}
vsupply vdd 0 {{vdd}}
ven_frac en_frac 0 0
{tank(common, 1)}
xfilter    vctrl vint 0 en_frac vdd                  loopfilter
xvaractor  p n vctrl vb vbl 0                        vco_varactor
cw_vctrl   vctrl 0 22.5f
cw_vint    vint  0 15f
.ic v(vctrl)={{vset}} v(vint)={{vset}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(lines)}
quit
.endc
.end
"""


def main_deck(vdd, common, runs, driven=True, cycles=CYCLES, step=STEP, switch=SWITCH, frac=False):
    """One locked run for each point: vctrl, feedback offset, tank amplitude and gate voltages."""
    stop = locked_stop(cycles, step)
    lines = []
    for run in runs:
        lines += [f"alterparam vset={run['vset']:.5f}",
                  f"alterparam vstart={run.get('vctrl', run['vset']):.5f}",
                  f"alterparam istart={run.get('vint', run['vset']):.5f}",
                  f"alterparam shift={SHIFT_SPAN + run.get('offset', 0.0):.4e}"]
        if driven:
            lines += [f"alterparam amp={run['amp']:.5f}", f"alterparam phase={run['phase']:.3f}"]
        lines += [f"alterparam {name}={run[name]:.5f}" for name in TANK_NODES]
        lines.append("reset")
        # reset restores the netlist's temperature
        if "temp" in run:
            lines.append(f"option temp={run['temp']}")
        lines += ["save " + " ".join(SAVES),
                  f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                  f"wrdata {run['file']} " + " ".join(SAVES), "destroy all"]
    gate_params = " ".join(f"{name}=1" for name in TANK_NODES)
    gate_ic = " ".join(f"v({node})={{{name}}}" for name, node in TANK_NODES.items())
    return f"""* pfdcp locked runs
{header()}{OPTIONS}
.param vset=0.8 vstart=0.8 istart=0.8 amp=0.6 phase=0 shift={SHIFT_SPAN:.4e} {gate_params}
{supplies(frac)}
{sources(vdd, cycles, switch)}
{circuit(tank(common, 1 if driven else None))}
.ic v(vctrl)={{vstart}} v(vint)={{istart}}
.ic {gate_ic}
.nodeset v(vb)={{0.72*vdd}} v(vbl)={{0.54*vdd}}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(lines)}
quit
.endc
.end
"""


# ---------------------------------------------------------------- measurements
def oscillator_gain(folder, vdd):
    """Band nearest 4.0 GHz at mid-window, and its local Kvco (Hz/V) and swing (V) at each point."""
    header = spice.includes()
    codes = [0, 8, 16, 24, 31]
    coarse = oscillator.run_curves(header, vdd, codes, folder, "pfdcp_coarse", levels=[points(vdd)["mid"]])
    freqs = np.array([coarse[code][0]["freq"] for code in codes])
    if not np.all(np.diff(freqs) < 0):
        raise PfdcpError("mid-window frequency does not fall with the band code")
    band = int(round(np.interp(-32 / REF_PERIOD, -freqs, codes)))
    levels = []
    for vset in points(vdd).values():
        levels += [vset - GAIN_STEP, vset + GAIN_STEP]
    rows = oscillator.run_curves(header, vdd, [band], folder, "pfdcp_gain", levels=levels)[band]
    gains, swings = {}, {}
    for index, name in enumerate(points(vdd)):
        below, above = rows[2 * index], rows[2 * index + 1]
        gains[name] = (above["freq"] - below["freq"]) / (2 * GAIN_STEP)
        swings[name] = 0.5 * (above["swing"] + below["swing"])
        if gains[name] <= 0:
            raise PfdcpError(f"band {band} does not rise with vctrl at {name}")
    return band, gains, swings


def dc_figures(folder, vdd):
    """Pump currents (A), filter resistor (ohm) and vb (V) by temperature tag, and
    under "frac" in the fractional setting at the corner's temperature."""
    text = spice.run(dc_deck(vdd, points(vdd)["mid"]), "pfdcp_dc", folder)
    found = spice.values(text)
    figures = {}
    for tag in ("corner", "frac", "cold", "hot"):
        row = {}
        for key in ("r", "up", "dn", "net", "vbias", "vbiasl"):
            name = f"{key}_{tag}"
            if name not in found:
                raise spice.SimulationError(f"pfdcp_dc: {name} not printed")
            row[key] = found[name]
        figures[tag] = row
    return figures


def tank_state(folder, common, runs):
    """Start of each locked run: tank phase, vctrl, vint and varactor gates.

    The run starts where vctrl crosses its mean rising in the pre-roll's last
    tank period. The pump's operating point is solved at that vctrl, so its
    dummy and matching loops start at the mean and not on a ripple peak,
    which they would follow for several cycles.
    """
    stepped_runs(lambda step, chosen: tank_deck(common, runs, step, chosen), PREROLL_STEP, "pfdcp_tank", folder,
                 [tank_file(index) for index in range(len(runs))], preroll_stop)
    period = 1 / TANK
    out = []
    for index in range(len(runs)):
        data = load(Path(folder) / tank_file(index),
                          ["v(vctrl)", "v(vint)"] + [f"v({node})" for node in TANK_NODES.values()])
        time = data["time"]
        last = time >= time[-1] - period
        mean = float(np.trapezoid(data["v(vctrl)"][last], time[last]) / (time[last][-1] - time[last][0]))
        rises = crossings(time[last], data["v(vctrl)"][last], mean, "rise")
        if not rises.size:
            raise PfdcpError(f"pfdcp_tank: vctrl does not cross its mean in run {index}")
        start = float(rises[0])
        row = {"phase": 360.0 * ((start / period) % 1.0)}
        for name, node in {"vctrl": "vctrl", "vint": "vint", **TANK_NODES}.items():
            row[name] = float(np.interp(start, time, data[f"v({node})"]))
        out.append(row)
    return out


def resting(vset, dc):
    """Varactor nodes with the tank idle: gates at vb and at the low group's vbl, and
    the inner nodes at vctrl. Without them the operating point at ss needed source stepping."""
    vb, vbl = dc["vbias"], dc["vbiasl"]
    return {"gph": vb, "gnh": vb, "gpl": vbl, "gnl": vbl,
            "iph": vset, "ipl": vset, "inh": vset, "inl": vset}


def stepped(deck, step, name, folder):
    """Run deck(step), and again at each finer step of RETRY where one stalls.

    Now and then the kit's varactor model overflows its cosh on a Newton
    step and the transient stops with "timestep too small" (seen in one or
    two of sixteen mismatch samples). A step off the first one's grid gets
    past it, and in one sample only the second such step did.
    """
    names = [name] + [f"{name}_retry{index or ''}" for index in range(len(RETRY))]
    scales = (1.0, *RETRY)
    for scale, label in zip(scales[:-1], names):
        try:
            return spice.run(deck(scale * step), label, folder)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower():
                raise
    return spice.run(deck(scales[-1] * step), names[-1], folder)


def stepped_runs(deck, step, name, folder, files, stop):
    """As stepped, for a deck of several runs: deck(step, chosen) holds the
    runs whose indices into files are in chosen.

    ngspice goes on to a deck's later runs after one stalls, so only the
    runs whose file ends short of stop(step) are run again: first with the
    sparse solver at the same step, then at each finer step of RETRY.
    """
    tries = [(1.0, False, name), (1.0, True, f"{name}_sparse")]
    tries += [(scale, True, f"{name}_retry{index or ''}") for index, scale in enumerate(RETRY)]
    chosen = list(range(len(files)))
    for scale, sparse, label in tries:
        text = deck(scale * step, chosen)
        try:
            return spice.run(sparse_solver(text) if sparse else text, label, folder)
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or label == tries[-1][2]:
                raise
        short = [index for index in chosen if not finished(Path(folder) / files[index], stop(scale * step), scale * step)]
        # a stall with every file whole can't be placed, so all of them run again
        chosen = short or chosen


def sparse_solver(text):
    """Deck text with the sparse solver in place of KLU."""
    if text.count(OPTIONS + "\n") != 1:
        raise PfdcpError("deck does not name the KLU solver exactly once")
    return text.replace(OPTIONS + "\n", SPARSE_OPTIONS + "\n")


def finished(path, stop, step):
    """True when a run's wrdata file reads and reaches within one step of stop."""
    try:
        time = read_table(path)["time"]
    except (SimulationError, KeyError, ValueError):
        return False
    return bool(len(time) > 1 and np.all(np.isfinite(time)) and time[-1] >= stop - step)


def idle(folder, deck, files, vdd):
    """Path offset and reset pulse of runs with the tank idle and the feedback fixed."""
    stepped_runs(deck, IDLE_STEP, "pfdcp_idle", folder, files, lambda step: locked_stop(IDLE_CYCLES, step))
    return [operating_point(load(Path(folder) / file, SAVES), vdd, REF_PERIOD, IDLE_CYCLES - 1,
                                  UP_CURRENT, DN_CURRENT) for file in files]


def settled_points(folder, deck, files, vdd, name="pfdcp_locked", settle=SETTLE, moved=SECOND, cycles=CYCLES):
    """Settled cycles at the two offsets of each run, with the run's data."""
    stepped_runs(deck, STEP, name, folder, files, lambda step: locked_stop(cycles, step))
    points = []
    for file in files:
        data = load(Path(folder) / file, SAVES)
        first = operating_point(data, vdd, REF_PERIOD, settle, UP_CURRENT, DN_CURRENT, settle + 1)
        second = operating_point(data, vdd, REF_PERIOD, moved, UP_CURRENT, DN_CURRENT, moved + 1)
        points.append((data, first, second))
    return points


def two_offsets(points):
    """Zero-charge offset, charge slope and the ripple there, from a settled cycle at each of two offsets."""
    results = []
    for data, first, second in points:
        zero, weight = zero_between((first["offset"], first["charge"]), (second["offset"], second["charge"]))
        phasors = [phasor(data["time"], data["v(vctrl)"], point["last_edge"] - REF_PERIOD / 2,
                          REF_PERIOD, smooth=1 / TANK) for point in (first, second)]
        slope = charge_slope((first["offset"], first["charge"]), (second["offset"], second["charge"]))
        results.append({**first, "zero": zero, "slope": slope, "second_offset": second["offset"],
                        "second_charge": second["charge"],
                        "ripple": abs(phasors[0] + weight * (phasors[1] - phasors[0]))})
    return results


def locked(folder, vdd, common, swings, states, path, dc, setting):
    """Zero-charge offset, slope and ripple at each point in one loop setting.

    dc holds the setting's pump currents. A zero far outside the two offsets
    is bracketed again around its estimate.
    """
    names = list(points(vdd))
    frac = setting == "frac"
    tag = "_frac" if frac else ""
    cycles = dict(cycles=FRAC_CYCLES, switch=FRAC_SWITCH) if frac else {}
    reads = dict(settle=FRAC_SETTLE, moved=FRAC_SECOND, cycles=FRAC_CYCLES) if frac else {}
    driven = [dict(vset=points(vdd)[name], amp=swings[name] / 2, file=f"pfdcp{tag}_{name}.txt",
                   offset=(FRAC_FIRST_OFFSET if frac else FIRST_OFFSET) - path, **states[index])
              for index, name in enumerate(names)]
    settled = settled_points(folder, lambda step, chosen: main_deck(vdd, common, [driven[index] for index in chosen],
                                                                    step=step, frac=frac, **cycles),
                             [run["file"] for run in driven], vdd, f"pfdcp{tag}_locked", **reads)
    current = 0.5 * (dc["up"] + dc["dn"])
    moved = {}
    for index, (_, first, second) in enumerate(settled):
        centre = recentred((first["offset"], first["charge"]), (second["offset"], second["charge"]),
                           current, OFFSET_STEP)
        if centre is not None:
            moved[index] = {**driven[index], "offset": driven[index]["offset"] + centre - first["offset"],
                            "file": f"pfdcp{tag}_{names[index]}_moved.txt"}
    if moved:
        runs = list(moved.values())
        again = settled_points(folder, lambda step, chosen: main_deck(vdd, common, [runs[index] for index in chosen],
                                                                      step=step, frac=frac, **cycles),
                               [run["file"] for run in runs], vdd, f"pfdcp{tag}_locked_moved", **reads)
        for index, point in zip(moved, again):
            settled[index] = point
    return dict(zip(names, two_offsets(settled)))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(folder, vdd, corner_temp, frac=True):
    """Every figure of the bench at one corner, in print order, and notes.

    With frac False the fractional setting is left out, and the row
    figures are the integer setting's.
    """
    common = oscillator.KICK_COMMON_MODE * vdd
    names = list(points(vdd))

    band, gains, swings = oscillator_gain(folder, vdd)
    dc = dc_figures(folder, vdd)

    # Tank idle at both temperatures: the reset pulse, and the feedback path's
    # delay against the reference's, taken at the corner's own temperature or
    # between the two. It only places the two offsets around the zero.
    runs = [dict(vset=points(vdd)["mid"], temp=temp, file=f"pfdcp_idle_{tag}.txt",
                 **resting(points(vdd)["mid"], dc[tag]))
            for tag, temp in zip(("cold", "hot"), TEMPERATURES)]
    found = idle(folder, lambda step, chosen: main_deck(vdd, common, [runs[index] for index in chosen], driven=False,
                                                        cycles=IDLE_CYCLES, step=step, switch=None),
                 [run["file"] for run in runs], vdd)
    pulses = {"cold": found[0], "hot": found[1]}
    own = [result["offset"] for result, temp in zip(found, TEMPERATURES) if temp == corner_temp]
    path = own[0] if own else 0.5 * (found[0]["offset"] + found[1]["offset"])

    # Tank driven from its settled state, feedback at two offsets, in each
    # setting. The fractional runs start from the same pre-roll.
    runs = [(points(vdd)[name], swings[name] / 2, dc["corner"]["vbias"], dc["corner"]["vbiasl"]) for name in names]
    states = tank_state(folder, common, runs)
    results = {"int": locked(folder, vdd, common, swings, states, path, dc["corner"], "int")}
    if frac:
        start = child_cpu()
        results["frac"] = locked(folder, vdd, common, swings, states, path, dc["frac"], "frac")
        frac_cpu = child_cpu() - start
    pulses["corner"] = results["int"]["mid"]

    spe = {setting: {name: found[name]["zero"] for name in names} for setting, found in results.items()}
    spurs = {setting: {name: spur_dbc(gains[name], found[name]["ripple"], 1 / REF_PERIOD) for name in names}
             for setting, found in results.items()}
    if frac:
        rows = settings_worst(spe, spurs)
    else:
        rows = {"spe": {"int": worst(spe["int"], "magnitude")[1]}, "spur": {"int": worst(spurs["int"], "max")[1]},
                "spe_from": "int", "spur_from": "int"}

    # row figures are the worse setting's
    figures = {}
    figures["spe_ps"] = f"{abs(rows['spe'][rows['spe_from']]) * 1e12:.3f}"
    figures["spur_dbc"] = f"{rows['spur'][rows['spur_from']]:.2f}"
    for setting in results:
        figures[f"spe_{setting}_ps"] = f"{rows['spe'][setting] * 1e12:.3f}"
        figures[f"spur_{setting}_dbc"] = f"{rows['spur'][setting]:.2f}"
    for setting, prefix in zip(results, ("", "frac_")):
        for name in names:
            result = results[setting][name]
            figures[f"{prefix}spe_{name}_ps"] = f"{spe[setting][name] * 1e12:.3f}"
            figures[f"{prefix}spur_{name}_dbc"] = f"{spurs[setting][name]:.2f}"
            figures[f"{prefix}ripple_{name}_mv"] = f"{result['ripple'] * 1e3:.4f}"
            if setting == "int":
                figures[f"kvco_{name}_mhz_v"] = f"{gains[name] * 1e-6:.2f}"
            figures[f"{prefix}offset_{name}_ps"] = f"{result['offset'] * 1e12:.3f}"
            figures[f"{prefix}charge_{name}_fc"] = f"{result['charge'] * 1e15:.4f}"
            figures[f"{prefix}offset_{name}_2_ps"] = f"{result['second_offset'] * 1e12:.3f}"
            figures[f"{prefix}charge_{name}_2_fc"] = f"{result['second_charge'] * 1e15:.4f}"
            figures[f"{prefix}icp_slope_{name}_ua"] = f"{result['slope'] * 1e6:.2f}"
    for tag, suffix in (("corner", ""), ("cold", "_cold"), ("hot", "_hot"), ("frac", "_frac")):
        row = dc[tag]
        figures[f"icp_up{suffix}_ua"] = f"{row['up'] * 1e6:.2f}"
        figures[f"icp_dn{suffix}_ua"] = f"{row['dn'] * 1e6:.2f}"
        figures[f"mismatch{suffix}_pct"] = f"{200 * (row['up'] - row['dn']) / (row['up'] + row['dn']):.3f}"
        figures[f"r{suffix}_kohm"] = f"{row['r'] * 1e-3:.4f}"
        figures[f"icp_r{suffix}_v"] = f"{0.5 * (row['up'] + row['dn']) * row['r']:.4f}"
        if tag in pulses:
            pulse = pulses[tag]
            figures[f"reset{suffix}_ps"] = f"{max(pulse['up_width'], pulse['dn_width']) * 1e12:.1f}"
    figures["icp_ratio"] = f"{(dc['corner']['up'] + dc['corner']['dn']) / (dc['frac']['up'] + dc['frac']['dn']):.3f}"
    figures["r_ratio"] = f"{dc['frac']['r'] / dc['corner']['r']:.4f}"
    figures["band"] = f"{band}"
    if frac:
        figures["frac_cpu_s"] = f"{frac_cpu:.1f}"
        notes = [f"spe_ps is the {LABELS[rows['spe_from']]} setting's and spur_dbc the {LABELS[rows['spur_from']]} "
                 "setting's, each the worse of the integer and fractional loop settings"]
    else:
        notes = ["mismatch sample: the fractional loop setting is not run, so spe_ps and spur_dbc are the "
                 "integer setting's alone"]
    return figures, notes
