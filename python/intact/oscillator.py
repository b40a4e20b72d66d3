# ---------------------------------------------------------------------------
# oscillator.py : oscillator decks and tuning-curve measurements
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from intact import corner, measure, spice


class OscillatorError(ValueError):
    pass


# ---------------------------------------------------------------- operating points
VL_RATIO = 0.36
VH_RATIO = 0.56
PUMP_FLOOR = 0.25
PUMP_HEADROOM = 0.30
CODES = tuple(range(32))
WINDOW = ("vl", "mid", "vh")

# ---------------------------------------------------------------- transient timing
# Every point starts from its own operating point, because the varactor gates settle
# with a time constant near 50 ns and a vctrl step inside one transient would not.
STEP = 4.5e-12
KICK_SETTLE = 0.8e-9
MEASURE = 0.75e-9
KICK = 0.05
# The kick's common mode sits near the running tank's, because a common-mode step at the
# start couples through the 2 pF coupling capacitors onto the varactor gates and settles
# only over about 200 ns. At 0.42 VDD the curves read 0.5 % low against a 200 ns run.
KICK_COMMON_MODE = 0.49
# A stop time on a whole number of steps ends in "timestep too small" with this kit.
STOP = KICK_SETTLE + MEASURE + 25.37 * STEP
# Now and then a transient stalls where the varactor model's cosh overflows on a Newton
# step (seen at ff, 125 C, vctrl at VH). That point is run again with a finer step.
RETRY_STEP = 3e-12
RETRY_MARK = "RETRY_POINT"
RECOVERED = re.compile(
    r"(?im)^\s*(?:error: .* out of range for cosh|in line b\.xvaractor\..*"
    r"|doanalyses: tran: +timestep too small.*|tran simulation\(s\) aborted)\s*$"
)

# ---------------------------------------------------------------- wire estimates
WIRE_F_PER_UM = 0.15e-15
ROUTES_UM = {
    "p": 60, "n": 60, "vctrl": 200, "vb": 200, "ivco": 200,
    "band0": 100, "band1": 100, "band2": 100, "band3": 100, "band4": 100,
}
CK_DIV_LOAD = 15e-15 + 20 * WIRE_F_PER_UM
CLK_OUT_LOAD = 50e-15


def window_levels(vdd):
    """Control voltages that every band is read at."""
    levels = control_levels(vdd)
    return [levels[name] for name in WINDOW]


def pump_levels(vdd):
    """The pump's floor and ceiling, read only on the bands that reach is judged on."""
    levels = control_levels(vdd)
    return [levels["floor"], levels["ceiling"]]


def control_levels(vdd):
    """Control voltages of each tuning curve, lowest first."""
    return {
        "floor": PUMP_FLOOR,
        "vl": VL_RATIO * vdd,
        "mid": 0.5 * (VL_RATIO + VH_RATIO) * vdd,
        "vh": VH_RATIO * vdd,
        "ceiling": vdd - PUMP_HEADROOM,
        "rail": vdd,
    }


# ---------------------------------------------------------------- deck text
def netlist(vdd, ripple=None):
    """Oscillator, bias and loads as in the loop; ripple is a (peak V, Hz) sine on vdd."""
    bits = "\n".join(
        f"vband{bit} drive{bit} 0 dc 0\nrband{bit} drive{bit} band{bit} 1k"
        for bit in range(5)
    )
    wires = "\n".join(
        f"cw_{net} {net} 0 {length * WIRE_F_PER_UM:.4g}" for net, length in ROUTES_UM.items()
    )
    supply = f"vsupply vdd 0 dc {vdd}"
    if ripple is not None:
        supply += f" sin({vdd} {ripple[0]:.6g} {ripple[1]:.6g})"
    return f"""
* supplies and enable
{supply}
ven en 0 dc {vdd}

* bias, with a diode stand-in for the pump
xbias en ivco icp vb vbl vdd 0 bias
xicp icp icp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band bits through 1 kohm
{bits}

* control voltage through a kit resistor of about 100 ohm
vcontrol control 0 dc {0.5 * vdd}
xrcontrol control vctrl 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

* oscillator
xcoil p n 0 coil
xcore p n vdd 0 ivco en vco_core
xbank p n band0 band1 band2 band3 band4 0 vco_bank
xvaractor p n vctrl vb vbl 0 vco_varactor
xbuffer p n ck_div clk_out_p clk_out_n en vdd 0 vco_buffer

* loads
cload_p clk_out_p 0 {CLK_OUT_LOAD:.4g}
cload_n clk_out_n 0 {CLK_OUT_LOAD:.4g}
cload_div ck_div 0 {CK_DIV_LOAD:.4g}

* wires
{wires}
"""


def point_file(stem, code, index):
    return f"{stem}_{code:02d}_{index}.txt"


def tuning_deck(header, vdd, codes, levels, stem, temp=None, noopiter=False):
    """One session: a kicked transient for each band and control level.

    noopiter sends every operating point straight to gmin stepping, where the
    direct Newton solve fails at tt anyway.
    """
    override = f".temp {temp}\n" if temp is not None else ""
    method = "method=trap noopiter" if noopiter else "method=trap"
    loop = []
    for code in codes:
        for bit in range(5):
            loop.append(f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}")
        for index, level in enumerate(levels):
            loop.append(f"alter vcontrol dc={level:.4f}")
            loop.append(f"tran {STEP:.3g} {STOP:.6g}")
            loop.append("let stopped = time[length(time) - 1]")
            loop.append(f"if stopped < {STOP * 0.999:.6g}")
            loop.append(f"echo {RETRY_MARK} {code} {index}")
            loop.append("destroy all")
            loop.append(f"tran {RETRY_STEP:.3g} {STOP:.6g}")
            loop.append("end")
            loop.append("let vdiff = v(p) - v(n)")
            loop.append(f"wrdata {point_file(stem, code, index)} vdiff v(vctrl)")
            loop.append("destroy all")
    body = "\n".join(loop)
    vcm = KICK_COMMON_MODE * vdd
    return f"""* oscillator tuning curves
{header}{override}.option {method}
{netlist(vdd)}
.ic v(p)={vcm + KICK:.4f} v(n)={vcm - KICK:.4f}
* The varactor model's cosh overflows on a cold first Newton step, so the bias nets are preset.
.nodeset v(vb)={0.72 * vdd:.3f} v(ivco)={0.62 * vdd:.3f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
{body}
quit
.endc
.end
"""


# ---------------------------------------------------------------- measurements
def window_frequency(time, vdiff, start, stop):
    """Mean frequency from the rising and the falling zero crossings inside a window.

    Each edge direction spans whole periods, so a duty-cycle error does not enter.
    """
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if not start < stop:
        raise OscillatorError(f"empty window {start:g} to {stop:g}")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise OscillatorError(f"too few samples between {start:g} and {stop:g} s")
    try:
        rises = measure.crossings(time[inside], vdiff[inside], 0.0, "rise")
        falls = measure.crossings(time[inside], vdiff[inside], 0.0, "fall")
    except measure.MeasureError as error:
        raise OscillatorError(f"bad waveform between {start:g} and {stop:g} s: {error}") from None
    periods, span = 0, 0.0
    for edges in (rises, falls):
        if edges.size >= 2:
            periods += edges.size - 1
            span += edges[-1] - edges[0]
    if periods < 3:
        raise OscillatorError(f"fewer than 3 periods between {start:g} and {stop:g} s")
    return periods / span


def window_swing(time, vdiff, start, stop):
    """Differential peak swing, half of peak to peak inside a window."""
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise OscillatorError(f"too few samples between {start:g} and {stop:g} s")
    return 0.5 * (vdiff[inside].max() - vdiff[inside].min())


def tuning_point(table, level):
    """Frequency and swing of one kicked transient, and the vctrl it held."""
    for key in ("time", "vdiff", "v(vctrl)"):
        if key not in table:
            raise OscillatorError(f"waveform lacks {key}")
    time, vdiff, control = table["time"], table["vdiff"], table["v(vctrl)"]
    start, stop = KICK_SETTLE, KICK_SETTLE + MEASURE
    if time[-1] < stop:
        raise OscillatorError(f"waveform ends at {time[-1]:g} s, before its window")
    inside = (time >= start) & (time <= stop)
    held = float(np.mean(control[inside]))
    if abs(held - level) > 10e-3:
        raise OscillatorError(f"vctrl held {held:.4f} V, not {level:.4f} V")
    return {
        "vctrl": level,
        "freq": window_frequency(time, vdiff, start, stop),
        "swing": window_swing(time, vdiff, start, stop),
    }


# ---------------------------------------------------------------- rows by level
def row_at(rows, level, code=None):
    """The row of one band's curve read at a control level."""
    found = [row for row in rows if abs(row["vctrl"] - level) < 1e-6]
    if len(found) != 1:
        band = "" if code is None else f"band {code} "
        raise OscillatorError(f"{band}holds {len(found)} points at {level:.4f} V, not one")
    return found[0]


def _check_rows(curves, vdd):
    """Every band holds one row at each window level."""
    levels = control_levels(vdd)
    if not curves:
        raise OscillatorError("no band curves")
    for code, rows in curves.items():
        for name in WINDOW:
            row_at(rows, levels[name], code)


def _at(curves, code, name, vdd):
    return row_at(curves[code], control_levels(vdd)[name], code)["freq"]


def merge_curves(*parts):
    """Rows of each band from several runs, in rising vctrl; a level read twice is an error."""
    merged = {}
    for part in parts:
        for code, rows in part.items():
            merged.setdefault(code, []).extend(rows)
    for code, rows in merged.items():
        rows.sort(key=lambda row: row["vctrl"])
        if any(abs(b["vctrl"] - a["vctrl"]) < 1e-6 for a, b in zip(rows, rows[1:])):
            raise OscillatorError(f"band {code} is read twice at one control level")
    return merged


def band_figures(curves, vdd):
    """Range, overlap, step, gain and swing figures from every band's curve.

    curves maps each band code to rows that hold the window levels, and band 0
    also holds a row at the rail.
    """
    codes = sorted(curves)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise OscillatorError("curves must hold consecutive band codes from 0")
    _check_rows(curves, vdd)
    for code in codes:
        for row in curves[code]:
            if not (math.isfinite(row["freq"]) and row["freq"] > 0):
                raise OscillatorError(f"band {code} has a frequency that is not positive")
    levels = control_levels(vdd)
    span = levels["vh"] - levels["vl"]

    def f(code, name):
        return _at(curves, code, name, vdd)

    inside = [f(c, name) for c in codes for name in ("vl", "mid", "vh")]
    overlaps, steps = [], []
    for code in codes[:-1]:
        step = f(code, "mid") - f(code + 1, "mid")
        if step <= 0:
            raise OscillatorError(f"band {code + 1} is not slower than band {code} at mid-window")
        overlaps.append(100.0 * (f(code + 1, "vh") - f(code, "vl")) / step)
        steps.append(100.0 * step / f(code, "mid"))
    gains = [(f(c, "vh") - f(c, "vl")) / span for c in codes]
    swings = [row_at(curves[c], levels["mid"], c)["swing"] for c in codes]
    return {
        "f_low_ghz": min(inside) / 1e9,
        "f_high_ghz": max(inside) / 1e9,
        "overlap_pct": min(overlaps),
        "swing_v": min(swings),
        "kvco_min_mhz_v": min(gains) / 1e6,
        "kvco_max_mhz_v": max(gains) / 1e6,
        "step_max_pct": max(steps),
        "f_fastest_ghz": f(codes[0], "rail") / 1e9,
    }


def holding_band(curves, vdd, target):
    """Band that holds target inside the window nearest mid-window."""
    best, best_distance = None, None
    for code in sorted(curves):
        low, mid, high = (_at(curves, code, name, vdd) for name in WINDOW)
        held = low <= target <= high
        distance = abs(mid - target) + (0.0 if held else 1e12)
        if best is None or distance < best_distance:
            best, best_distance = code, distance
    if best is None:
        raise OscillatorError("no band curves")
    return best


def reach(curve, vdd):
    """Reach above and below the window in Hz for one band."""
    levels = control_levels(vdd)
    freq = {name: row_at(curve, levels[name])["freq"] for name in ("floor", "vl", "vh", "ceiling")}
    return freq["ceiling"] - freq["vh"], freq["vl"] - freq["floor"]


# Drift below this is under the resolution of a three-cycle window and is not divided by.
DRIFT_FLOOR = 0.5e6


def drift_figures(curves, vdd, other_mid):
    """Reach and drift figures of the bands chosen for 4.000 and 3.875 GHz.

    other_mid maps each chosen band to its mid-window frequency at the other temperature.
    """
    aboves, belows, drifts, ratios = [], [], [], []
    for code in sorted(set(other_mid)):
        above, below = reach(curves[code], vdd)
        drift = abs(_at(curves, code, "mid", vdd) - other_mid[code])
        aboves.append(above)
        belows.append(below)
        drifts.append(drift)
        ratios.append(min(above, below) / max(drift, DRIFT_FLOOR))
    if not drifts:
        raise OscillatorError("no chosen bands")
    return {
        "reach_above_mhz": min(aboves) / 1e6,
        "reach_below_mhz": min(belows) / 1e6,
        "drift_mhz": max(drifts) / 1e6,
        "reach_ratio": min(ratios),
    }


# ---------------------------------------------------------------- supply and rail gain
SUPPLY_ENDS = (1.71, 1.89)
TARGETS = (4.000e9, 3.875e9)
# The local gain at each pump limit is a centred difference over this half-span,
# wide enough that the three-cycle frequency window resolves it to about 2 MHz/V.
RAIL_HALF_SPAN = 0.05


def rail_levels(vdd):
    """Control voltages either side of the pump's floor and ceiling."""
    ceiling = vdd - PUMP_HEADROOM
    return [PUMP_FLOOR - RAIL_HALF_SPAN, PUMP_FLOOR + RAIL_HALF_SPAN,
            ceiling - RAIL_HALF_SPAN, ceiling + RAIL_HALF_SPAN]


def holding_bands(curves, vdd, targets=TARGETS):
    """Every band that holds one of the targets with vctrl inside the window."""
    held = []
    _check_rows(curves, vdd)
    for code in curves:
        low, high = _at(curves, code, "vl", vdd), _at(curves, code, "vh", vdd)
        if any(low <= target <= high for target in targets):
            held.append(code)
    if not held:
        raise OscillatorError("no band holds a target inside the window")
    return sorted(held)


def _slope(rows, lower, upper):
    (v0, f0), (v1, f1) = ((rows[i]["vctrl"], rows[i]["freq"]) for i in (lower, upper))
    if not v1 > v0:
        raise OscillatorError("rail points are not in rising vctrl")
    return (f1 - f0) / (v1 - v0)


def rail_figures(rail_curves, vdd):
    """Least local gain at the pump's floor and ceiling, and the band that sets each.

    rail_curves maps each band to rows at rail_levels(vdd).
    """
    levels = rail_levels(vdd)
    if not rail_curves:
        raise OscillatorError("no rail curves")
    floors, ceilings = {}, {}
    for code, rows in rail_curves.items():
        if len(rows) != len(levels):
            raise OscillatorError(f"band {code} has {len(rows)} rail points, not {len(levels)}")
        for row, level in zip(rows, levels):
            if abs(row["vctrl"] - level) > 1e-3:
                raise OscillatorError(f"band {code} holds a rail point at {row['vctrl']:.4f} V, "
                                      f"not {level:.4f} V")
            if not (math.isfinite(row["freq"]) and row["freq"] > 0):
                raise OscillatorError(f"band {code} has a frequency that is not positive")
        floors[code] = _slope(rows, 0, 1)
        ceilings[code] = _slope(rows, 2, 3)
    floor_band = min(sorted(floors), key=floors.get)
    ceiling_band = min(sorted(ceilings), key=ceilings.get)
    return {
        "kvco_floor_mhz_v": floors[floor_band] / 1e6,
        "kvco_floor_band": floor_band,
        "kvco_ceiling_mhz_v": ceilings[ceiling_band] / 1e6,
        "kvco_ceiling_band": ceiling_band,
    }


def pushing_figures(low, high, supplies=SUPPLY_ENDS):
    """Supply pushing of the worst band at fixed vctrl, signed, and that band.

    low and high map each band to its frequency at the lower and the higher supply.
    """
    if not low or set(low) != set(high):
        raise OscillatorError("pushing needs the same bands at both supplies")
    span = supplies[1] - supplies[0]
    if not span > 0:
        raise OscillatorError("the supplies must be given lower first")
    for code in low:
        for freq in (low[code], high[code]):
            if not (math.isfinite(freq) and freq > 0):
                raise OscillatorError(f"band {code} has a frequency that is not positive")
    pushes = {code: (high[code] - low[code]) / span for code in low}
    worst = max(sorted(pushes), key=lambda code: abs(pushes[code]))
    return {"pushing_mhz_v": pushes[worst] / 1e6, "pushing_band": worst}


def chosen_bands(curves, vdd):
    """Bands for the two divider settings, 4.000 and 3.875 GHz."""
    return sorted({holding_band(curves, vdd, 4.000e9), holding_band(curves, vdd, 3.875e9)})


# ---------------------------------------------------------------- supply ripple
RIPPLE_HZ      = 125e6
RIPPLE_V       = 10e-3
RIPPLE_PER_V   = 1e-3
RIPPLE_SETTLE  = 2e-9
RIPPLE_PERIODS = 4
# A stop time on a whole number of steps ends in "timestep too small" with this kit.
RIPPLE_STOP    = RIPPLE_SETTLE + RIPPLE_PERIODS / RIPPLE_HZ + 25.37 * STEP
RIPPLE_FILE    = "supply_ripple.txt"
STILL_FILE     = "supply_still.txt"


def lock_setting(curves, vdd, target=TARGETS[0]):
    """Band that holds target nearest mid-window, and vctrl there from its window points."""
    code = holding_band(curves, vdd, target)
    volts = np.array(window_levels(vdd))
    freq = np.array([_at(curves, code, name, vdd) for name in WINDOW])
    if not (np.all(np.diff(freq) > 0) and freq[0] <= target <= freq[-1]):
        raise OscillatorError(f"band {code} does not tune through {target / 1e9:.4f} GHz in the window")
    return code, float(np.interp(target, freq, volts))


def ripple_deck(header, vdd, code, vctrl, amplitude=RIPPLE_V, freq=RIPPLE_HZ):
    """One session: the lock setting with a sine on vdd, then the same with the sine at zero."""
    runs = []
    for name, peak in ((RIPPLE_FILE, amplitude), (STILL_FILE, 0.0)):
        runs += [f"alter @vsupply[sin] = [ {vdd} {peak:.6g} {freq:.6g} ]",
                 f"tran {STEP:.3g} {RIPPLE_STOP:.6g}",
                 "let vdiff = v(p) - v(n)",
                 f"wrdata {name} vdiff",
                 "destroy all"]
    bits = "\n".join(f"alter vband{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5))
    vcm = KICK_COMMON_MODE * vdd
    return f"""* oscillator supply ripple
{header}.option method=trap
{netlist(vdd, ripple=(amplitude, freq))}
.ic v(p)={vcm + KICK:.4f} v(n)={vcm - KICK:.4f}
* The varactor model's cosh overflows on a cold first Newton step, so the bias nets are preset.
.nodeset v(vb)={0.72 * vdd:.3f} v(ivco)={0.62 * vdd:.3f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
{bits}
alter vcontrol dc={vctrl:.4f}
{chr(10).join(runs)}
quit
.endc
.end
"""


def crossing_phase(time, vdiff, start):
    """Zero crossings after start, the phase at each (half a cycle apart) and which are falling."""
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if time.ndim != 1 or time.shape != vdiff.shape:
        raise OscillatorError("time and vdiff must be equal 1-D arrays")
    inside = time >= start
    if np.count_nonzero(inside) < 8:
        raise OscillatorError(f"too few samples after {start:g} s")
    try:
        rises = measure.crossings(time[inside], vdiff[inside], 0.0, "rise")
        falls = measure.crossings(time[inside], vdiff[inside], 0.0, "fall")
    except measure.MeasureError as error:
        raise OscillatorError(f"bad waveform: {error}") from None
    edges = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(rises.size, dtype=bool), np.ones(falls.size, dtype=bool)])
    order = np.argsort(edges)
    edges, falling = edges[order], falling[order]
    if edges.size < 16 or np.any(falling[1:] == falling[:-1]):
        raise OscillatorError("the zero crossings do not alternate between rising and falling")
    return edges, math.pi * np.arange(edges.size), falling


def fit_tone(edges, phase, falling, tone_hz):
    """Least-squares fit of a phase record with a tone.

    The fit takes an offset for each edge direction (duty cycle), the mean
    frequency, a frequency ramp, and the tone's cos and sin terms. Returns the
    mean frequency, the frequency change over the record, the tone's phase
    deviation in radians, its cos term and the rms residual.
    """
    if not (tone_hz > 0 and math.isfinite(tone_hz)):
        raise OscillatorError("the tone frequency must be positive")
    span = edges[-1] - edges[0] if edges.size else 0.0
    if edges.size < 16 or span < 2.0 / tone_hz:
        raise OscillatorError("the crossings span less than two tone periods")

    # time runs from -1 to 1 over the record, to keep the fit well scaled
    half = 0.5 * span
    scaled = (edges - edges[0]) / half - 1.0
    angle = 2 * math.pi * tone_hz * edges
    columns = np.column_stack([np.ones(edges.size), falling, scaled, scaled ** 2,
                               np.cos(angle), np.sin(angle)])
    solution, _, rank, _ = np.linalg.lstsq(columns, phase, rcond=None)
    if rank < columns.shape[1]:
        raise OscillatorError("the phase fit is singular")
    residual = phase - columns @ solution
    return {
        "freq": float(solution[2] / (2 * math.pi * half)),
        "drift": float(2 * solution[3] / (math.pi * half)),
        "beta": float(math.hypot(solution[4], solution[5])),
        "cos": float(solution[4]),
        "residual": float(np.sqrt(np.mean(residual ** 2))),
    }


def tone_phase(time, vdiff, tone_hz, start):
    """Tone in the phase of vdiff against an ideal carrier at its mean frequency."""
    return fit_tone(*crossing_phase(time, vdiff, start), tone_hz)


def relative_phase(time, vdiff, twin_time, twin_vdiff, start):
    """Phase of vdiff against its twin's, at vdiff's crossings inside the twin's record.

    Rising edges are compared with the twin's rising edges and falling with falling,
    so a duty-cycle error does not enter. Whole half cycles between the two counts
    stay in the fit's offsets.
    """
    edges, phase, falling = crossing_phase(time, vdiff, start)
    twin_edges, twin_phase, twin_falling = crossing_phase(twin_time, twin_vdiff, start)
    keep = np.zeros(edges.size, dtype=bool)
    relative = np.zeros(edges.size)
    for direction in (False, True):
        mine = falling == direction
        theirs = twin_falling == direction
        inside = mine & (edges >= twin_edges[theirs][0]) & (edges <= twin_edges[theirs][-1])
        relative[inside] = phase[inside] - np.interp(edges[inside], twin_edges[theirs], twin_phase[theirs])
        keep |= inside
    return edges[keep], relative[keep], falling[keep]


def spur_dbc(beta):
    """Each first sideband of narrowband FM with a phase deviation of beta radians."""
    if not (beta > 0 and math.isfinite(beta)):
        raise OscillatorError("the phase deviation must be positive")
    return 20 * math.log10(beta / 2)


def ripple_figures(ripple, still, amplitude=RIPPLE_V, tone_hz=RIPPLE_HZ, start=RIPPLE_SETTLE):
    """Spur, spur per millivolt, pushing and the ripple-free twin's drift and floor.

    ripple and still are tables with time and vdiff, with and without the sine on vdd,
    which is amplitude * sin(2 pi tone_hz t). The floor is the tone in the twin's own
    phase, and the direct spur the tone in the ripple run's own phase, each against
    an ideal carrier at the run's mean frequency.
    """
    for tag, table in (("ripple", ripple), ("still", still)):
        for key in ("time", "vdiff"):
            if key not in table:
                raise OscillatorError(f"the {tag} run lacks {key}")
    if not amplitude > 0:
        raise OscillatorError("the ripple amplitude must be positive")
    # The spur is read against the twin, which cancels what the start leaves unsettled.
    direct = tone_phase(ripple["time"], ripple["vdiff"], tone_hz, start)
    twin = tone_phase(still["time"], still["vdiff"], tone_hz, start)
    driven = fit_tone(*relative_phase(ripple["time"], ripple["vdiff"], still["time"], still["vdiff"], start),
                      tone_hz)
    spur = spur_dbc(driven["beta"])
    # A sine on vdd moves the phase by -(Kvdd A / fm) cos, so the cos term carries the sign.
    pushing = -math.copysign(driven["beta"], driven["cos"]) * tone_hz / amplitude
    return {
        "supply_spur_dbc": spur,
        "supply_spur_dbc_mv": spur + 20 * math.log10(RIPPLE_PER_V / amplitude),
        "supply_pushing_mhz_v": pushing / 1e6,
        "supply_floor_dbc": 20 * math.log10(max(twin["beta"], 1e-15) / 2),
        "supply_drift_mhz": twin["drift"] / 1e6,
        "supply_direct_dbc": spur_dbc(direct["beta"]),
        "supply_carrier_ghz": direct["freq"] / 1e9,
        "supply_residual_mrad": driven["residual"] * 1e3,
    }


def run_ripple(header, vdd, code, vctrl, folder, name="osc_supply_ripple"):
    """Supply-ripple figures at one band and control voltage."""
    folder = Path(folder)
    spice.run(ripple_deck(header, vdd, code, vctrl), name, folder)
    return ripple_figures(spice.read_table(folder / RIPPLE_FILE), spice.read_table(folder / STILL_FILE))


# ---------------------------------------------------------------- runs
def run_deck(deck, name, folder):
    """spice.run, letting through only stalls that the deck ran again; returns the reruns."""
    try:
        spice.run(deck, name, folder)
    except spice.SimulationError as error:
        log_path = Path(folder) / f"{name}.log"
        if "exited" in str(error) or not log_path.is_file():
            raise
        text = log_path.read_text(errors="replace")
        aborted = len(re.findall(r"(?im)^\s*tran simulation\(s\) aborted", text))
        retried = len(re.findall(rf"(?m)^{RETRY_MARK} ", text))
        rest = RECOVERED.sub("", text)
        if aborted == 0 or aborted != retried or spice.FATAL.search(rest):
            raise
        return retried
    return 0


def run_curves(header, vdd, codes, folder, name, temp=None, levels=None, noopiter=False):
    """Tuning curves of the given bands in one ngspice session."""
    folder = Path(folder)
    if levels is None:
        levels = list(control_levels(vdd).values())
    stem = f"{name}_band"
    run_deck(tuning_deck(header, vdd, codes, levels, stem, temp, noopiter), name, folder)
    curves = {}
    for code in codes:
        curves[code] = [
            tuning_point(spice.read_table(folder / point_file(stem, code, index)), level)
            for index, level in enumerate(levels)
        ]
    return curves


def fastest_ghz(folder):
    """Frequency of code 0 with vctrl at VDD, at the corner of the environment."""
    vdd = corner()["vdd"]
    curves = run_curves(spice.includes(), vdd, [0], folder, "osc_fastest", levels=[vdd])
    return curves[0][0]["freq"] / 1e9


def lock_point(folder, target):
    """Band, vctrl and local gain (Hz/V) that hold target nearest mid-window.

    A coarse run at mid-window picks three neighbouring bands, whose window curves
    then give the band and the control voltage by interpolation.
    """
    vdd = corner()["vdd"]
    header = spice.includes()
    levels = control_levels(vdd)
    coarse_codes = [0, 8, 16, 24, 31]
    coarse = run_curves(header, vdd, coarse_codes, folder, "osc_lock_coarse", levels=[levels["mid"]])
    freqs = np.array([coarse[code][0]["freq"] for code in coarse_codes])
    if not np.all(np.diff(freqs) < 0):
        raise OscillatorError("mid-window frequency does not fall with the band code")
    guess = int(round(np.interp(-target, -freqs, coarse_codes)))
    codes = [code for code in (guess - 1, guess, guess + 1) if 0 <= code <= 31]
    window = [levels["vl"], levels["mid"], levels["vh"]]
    fine = run_curves(header, vdd, codes, folder, "osc_lock_fine", levels=window)
    best = None
    for code in codes:
        freq = np.array([row["freq"] for row in fine[code]])
        if not np.all(np.diff(freq) > 0):
            raise OscillatorError(f"band {code} does not rise with vctrl")
        vctrl = float(np.interp(target, freq, window, left=window[0], right=window[-1]))
        distance = abs(vctrl - levels["mid"])
        if freq[0] <= target <= freq[-1] and (best is None or distance < best[0]):
            slope = (freq[-1] - freq[0]) / (window[-1] - window[0])
            best = (distance, code, vctrl, slope)
    if best is None:
        raise OscillatorError(f"no band holds {target / 1e9:.4f} GHz inside the window")
    return best[1], best[2], best[3]


def write_csv(curves, path):
    """Every band's tuning curve as rows of code, vctrl, frequency and swing."""
    lines = ["code,vctrl_v,freq_ghz,swing_v"]
    for code in sorted(curves):
        for row in curves[code]:
            lines.append(f"{code},{row['vctrl']:.4f},{row['freq'] / 1e9:.6f},{row['swing']:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_csv(path):
    """Curves written by write_csv."""
    path = Path(path)
    if not path.is_file():
        raise OscillatorError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "code,vctrl_v,freq_ghz,swing_v":
        raise OscillatorError(f"{path} lacks the tuning header")
    curves = {}
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != 4 or not re.fullmatch(r"\d+", fields[0]):
            raise OscillatorError(f"{path}: bad row {line!r}")
        try:
            vctrl, freq, swing = (float(field) for field in fields[1:])
        except ValueError:
            raise OscillatorError(f"{path}: bad row {line!r}") from None
        curves.setdefault(int(fields[0]), []).append(
            {"vctrl": vctrl, "freq": freq * 1e9, "swing": swing})
    if not curves:
        raise OscillatorError(f"{path} holds no rows")
    return curves
