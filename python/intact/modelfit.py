# ---------------------------------------------------------------------------
# modelfit.py : block measurements that fit the real-number model
# ---------------------------------------------------------------------------
import math
import os
import resource
from pathlib import Path

import numpy as np

from intact import divider, loopdeck, measure, spice
from intact import oscillator as osc


class FitError(ValueError):
    pass


# ---------------------------------------------------------------- frequency plan
REF_HZ    = 125e6
MODULUS   = 32
TARGET_HZ = MODULUS * REF_HZ
CODES     = tuple(range(32))

# ---------------------------------------------------------------- fit conditions
TEMPS    = (-40.0, 27.0, 125.0)
SUPPLIES = (1.71, 1.89)
# Bands measured away from the corner's own temperature and supply. The model
# scales every other band's reference row by a ratio linear in code between them.
RATIO_CODES = (0, 31)

# ---------------------------------------------------------------- grids
PUMP_FLOOR  = 0.25
PUMP_BEYOND = 0.10
CVAR_LEVELS = ("floor", "vl", "mid", "vh", "ceiling")

# ---------------------------------------------------------------- full fit coverage
# The full fit runs SHAPE_CODES on the whole grid and the other bands at
# WINDOW_LEVELS alone. The pump runs its linear range at the corner's own
# temperature and WINDOW_LEVELS at the others, and stops short of the points
# beyond that range, where the model ramps the pump to zero at the rails.
SHAPE_CODES   = (0, 8, 16, 24, 31)
WINDOW_LEVELS = ("vl", "mid", "vh")

# ---------------------------------------------------------------- drive
LOGIC_OHM        = 1000
CLOCK_OHM        = 50
CMP_CLOCK_OHM    = 200
EDGE             = 100e-12
LOGIC_EDGE       = 50e-12
CONTROL_RESISTOR = "sky130_fd_pr__res_high_po w=5.73 l=0.5"
CLK_OUT_LOAD     = 50e-15
PRESCALER_INPUT  = "sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9"

# ---------------------------------------------------------------- transient timing
CVAR_STEP_AT     = 2.0e-9
CVAR_SETTLE      = 2.0e-9
CVAR_DELTA       = 0.02
PUMP_FIRST       = 1e-9
PUMP_PERIOD      = 6e-9
PUMP_OFFSET      = 25e-12
PUMP_HOLD        = 5
PUMP_BEFORE      = 1.5e-9
PUMP_AFTER       = 4.5e-9
PUMP_MAX_STEP    = 20e-12
PUMP_BLOCKS      = ("xbias", "xcoil", "xcore", "xrefbuf", "xfbbuf", "xpfd", "xpump")
CMP_PERIOD       = 16e-9
CMP_FIRST        = 20e-9
CMP_SPAN         = 0.018
CMP_STEP         = 0.003
CMP_SPREAD       = 0.015
BIAS_ON_AT       = 5e-9
BIAS_STOP        = 4e-6
VCO_ON_AT        = 0.2e-9
VCO_STOPS        = (30e-9, 60e-9)
VCO_NOISE        = 0.2e-6
SETTLE_TOLERANCE = 0.01
SWING_FRACTION   = 0.9

# ---------------------------------------------------------------- fractional loop setting
# R times a and Icp over a squared, a^2 = 10 (13.4 to 42.4 kohm, 8 of 80 UP and
# 4 of 40 DN units). These are the design ratios: the switched setting is not
# in the netlists that the fit measures.
FRAC_R_SCALE   = math.sqrt(10.0)
FRAC_ICP_SCALE = 0.1
# The swing still creeps up by a few percent at the end of the run while the varactor
# gates settle (about 50 ns), so full swing is taken as the swing at the end.
SWING_CREEP = 0.10

KEYS = {
    "corner": 1, "vdd_nom": 1, "temp_nom": 1, "ref_hz": 1,
    "osc_points": None, "osc": None, "pump_points": None, "pump_up": None, "pump_dn": None,
    "reset_s": 2, "filter": 3, "isolation": 2, "frac_setting": 2, "cvar_points": None, "cvar": None,
    "cmp": 3,
    "div_delay_s": 1, "ref_delay_s": 1, "bias_start_s": 1, "vco_start_s": 1,
}
REPEATED = ("osc", "pump_up", "pump_dn", "reset_s", "cmp")


# ================================================================= waveform measurements
def cumulative(time, value):
    """Running trapezoid integral of value over time, from zero."""
    time, value = _series(time, value)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    return area


def window_mean(time, value, stop, width):
    """Mean of value over [stop - width, stop]."""
    time, value = _series(time, value)
    if width <= 0 or stop - width < time[0] or stop > time[-1]:
        raise FitError(f"window {stop - width:g} to {stop:g} s lies outside the waveform")
    area = cumulative(time, value)
    return float((np.interp(stop, time, area) - np.interp(stop - width, time, area)) / width)


def _series(time, value):
    try:
        return measure._check(time, value)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


def step_charge(time, current, volts, step_at, settle, period):
    """Charge into a node and its voltage change across a step.

    Both are averaged over one period before the step and one period at its end,
    which removes the tank's ripple.
    """
    charge = cumulative(time, current)
    before = step_at
    after = step_at + settle
    delta_q = window_mean(time, charge, after, period) - window_mean(time, charge, before, period)
    delta_v = window_mean(time, volts, after, period) - window_mean(time, volts, before, period)
    return delta_q, delta_v


def step_capacitance(rising, falling):
    """Small-signal capacitance from a step up and a step down, each (charge, volts).

    The difference cancels any charge that flows without the step.
    """
    swing = rising[1] - falling[1]
    if not swing > 0:
        raise FitError(f"the steps moved the node by {swing:g} V; the rising step must rise")
    farads = (rising[0] - falling[0]) / swing
    if not farads > 0:
        raise FitError(f"capacitance came out {farads:g} F; the current sign is reversed")
    return farads


def filter_values(freq, admittance):
    """R, C1 and C2 of a shunt C2 beside R in series with C1, from its admittance.

    Y (1 + jwRC1) = jw(C1 + C2) - w^2 R C1 C2 is linear in a = RC1, b = C1 + C2 and
    c = RC1C2. Each equation is weighted by 1/|Y|.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 3:
        raise FitError("filter fit needs three or more frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))) or np.any(freq <= 0):
        raise FitError("filter admittance holds a value that is not finite or positive")
    omega = 2 * math.pi * freq
    weight = 1.0 / np.abs(admittance)
    columns = np.stack([-1j * omega * admittance, 1j * omega, -(omega ** 2) + 0j], axis=1) * weight[:, None]
    target = admittance * weight
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.abs(matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    a, b, c = solution / scale
    if not (a > 0 and b > 0 and c > 0):
        raise FitError("filter admittance does not fit R with C1 beside C2")
    c2 = c / a
    c1 = b - c2
    if not c1 > 0:
        raise FitError("filter fit gave a C1 that is not positive")
    return a / c1, c1, c2


def isolation_values(freq, admittance):
    """Series R and shunt C of the pump's output isolation, from its admittance at vctrl.

    Y (1 + jwRC) = jwC is linear in C and RC. Each equation is weighted by 1/|Y|.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.shape != admittance.shape or freq.size < 2:
        raise FitError("isolation fit needs two or more frequencies")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(admittance))) or np.any(freq <= 0):
        raise FitError("isolation admittance holds a value that is not finite or positive")
    omega = 2 * math.pi * freq
    weight = 1.0 / np.abs(admittance)
    columns = np.stack([1j * omega + 0j, -1j * omega * admittance], axis=1) * weight[:, None]
    target = admittance * weight
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    scale = np.abs(matrix).max(axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    farads, product = solution / scale
    if not (farads > 0 and product > 0):
        raise FitError("isolation admittance does not fit R in series with C")
    return product / farads, farads


def high_intervals(time, value, level):
    """(rise, fall) crossing pairs of every whole pulse above level."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((float(rise), float(later[0])))
    return pairs


def switch_widths(time, upb, dn, vdd, edges, before, after):
    """Widths of the UP switch's pulse (upb low) and the DN switch's pulse (dn high) in
    the window around each edge."""
    time = np.asarray(time, dtype=float)
    widths = []
    for wave in (vdd - np.asarray(upb, dtype=float), np.asarray(dn, dtype=float)):
        found = []
        pairs = high_intervals(time, wave, 0.5 * vdd)
        for edge in edges:
            inside = [fall - rise for rise, fall in pairs if edge - before <= rise <= edge + after]
            if len(inside) != 1:
                raise FitError(f"{len(inside)} switch pulses in the cycle at {edge:g} s, not one")
            found.append(inside[0])
        widths.append(np.array(found))
    return widths[0], widths[1]


def causal_delay(chain):
    """Delays from the first edge list to the last, back through each stage.

    Each edge is traced to the latest edge of the stage before it, so every stage
    must be faster than its own input period.
    """
    if len(chain) < 2:
        raise FitError("a delay needs two or more stages")
    delays = []
    for final in np.asarray(chain[-1], dtype=float):
        edge = final
        for stage in reversed(chain[:-1]):
            stage = np.asarray(stage, dtype=float)
            earlier = stage[stage < edge]
            if not earlier.size:
                edge = None
                break
            edge = earlier[-1]
        if edge is not None:
            delays.append(final - edge)
    if not delays:
        raise FitError("no output edge traces back to an input edge")
    return np.array(delays)


def trip_point(levels, decisions, spread=CMP_SPREAD):
    """Input level where a comparator's decision changes on a rising sweep.

    Near its threshold a clocked comparator can decide both ways for a few samples,
    because each decision's kickback is still on the ladder tap at the next. The trip
    point is taken where half the decisions would be old, from the count of old
    decisions, and the region of mixed decisions must lie within spread.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.size != decisions.size or levels.size < 2:
        raise FitError("trip point needs equal lists of two or more decisions")
    if np.any(np.diff(levels) <= 0):
        raise FitError("the swept input must rise")
    if decisions[0] == decisions[-1]:
        raise FitError("the decision is the same at both ends of the sweep")
    old = np.count_nonzero(decisions == decisions[0])
    new = np.nonzero(decisions != decisions[0])[0]
    last_old = np.nonzero(decisions == decisions[0])[0][-1]
    if levels[last_old] - levels[new[0]] > spread:
        raise FitError(f"the decision is mixed over {1e3 * (levels[last_old] - levels[new[0]]):.1f} mV")
    return 0.5 * (levels[old - 1] + levels[old])


def mixed_span(levels, decisions):
    """Width of the region of mixed decisions on a rising sweep, zero for a clean change."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    new = np.nonzero(decisions != decisions[0])[0]
    old = np.nonzero(decisions == decisions[0])[0]
    if not new.size:
        raise FitError("the decision never changes")
    return max(0.0, float(levels[old[-1]] - levels[new[0]]))


def settling_time(time, value, start, tolerance=SETTLE_TOLERANCE):
    """Time after start until value stays within tolerance of its final value."""
    time, value = _series(time, value)
    tail = time >= time[0] + 0.95 * (time[-1] - time[0])
    final = float(np.mean(value[tail]))
    if final == 0.0:
        raise FitError("the final value is zero")
    band = abs(final) * tolerance
    late = time >= time[0] + 0.8 * (time[-1] - time[0])
    if np.max(np.abs(value[late] - final)) > 0.5 * band:
        raise FitError("the waveform has not settled by the end of the run")
    outside = np.nonzero((time >= start) & (np.abs(value - final) > band))[0]
    if not outside.size:
        raise FitError("the waveform is already settled at the start")
    index = outside[-1]
    if index + 1 >= time.size:
        raise FitError("the waveform leaves its band at the end of the run")
    # the crossing into the band, between the last sample outside and the next
    v0, v1 = abs(value[index] - final), abs(value[index + 1] - final)
    t0, t1 = time[index], time[index + 1]
    crossing = t0 + (v0 - band) / (v0 - v1) * (t1 - t0) if v0 != v1 else t1
    return crossing - start


def swing_start(time, vdiff, start, fraction=SWING_FRACTION):
    """Time after start until the half-cycle peaks of vdiff first reach a fraction of their final value."""
    time, vdiff = _series(time, vdiff)
    zeros = np.sort(np.concatenate([measure.crossings(time, vdiff, 0.0, "rise"),
                                    measure.crossings(time, vdiff, 0.0, "fall")]))
    if zeros.size < 10:
        raise FitError(f"only {zeros.size} zero crossings; the tank did not start")
    peaks, moments = [], []
    for left, right in zip(zeros[:-1], zeros[1:]):
        inside = (time > left) & (time < right)
        if np.any(inside):
            index = np.argmax(np.abs(vdiff[inside]))
            peaks.append(abs(vdiff[inside][index]))
            moments.append(time[inside][index])
    peaks, moments = np.array(peaks), np.array(moments)
    span = time[-1] - time[0]
    last = moments >= time[0] + 0.9 * span
    if np.count_nonzero(last) < 4:
        raise FitError("too few cycles at the end of the run for the final swing")
    final = float(np.mean(peaks[last]))
    settled = moments >= time[0] + 0.8 * span
    if np.max(np.abs(peaks[settled] - final)) > SWING_CREEP * final:
        raise FitError("the swing has not settled by the end of the run")
    reached = np.nonzero((moments >= start) & (peaks >= fraction * final))[0]
    if not reached.size:
        raise FitError("the swing never reaches its final value")
    return moments[reached[0]] - start


def tank_period(time, vdiff, start, stop):
    """Mean period of the tank between start and stop."""
    return 1.0 / osc.window_frequency(time, vdiff, start, stop)


# ================================================================= oscillator rows
def osc_grid(vdd):
    """Control voltages of every oscillator row, ascending."""
    level = osc.control_levels(vdd)
    return [
        level["floor"], 0.5 * (level["floor"] + level["vl"]), level["vl"], level["mid"],
        level["vh"], 0.5 * (level["vh"] + level["ceiling"]), level["ceiling"], level["rail"],
    ]


def rows_from_curves(curves):
    """Frequency lists by band code from oscillator.run_curves results."""
    return {code: [point["freq"] for point in points] for code, points in curves.items()}


def ratio_rows(reference, measured):
    """Rows of every reference band scaled by the measured ratio, linear in code."""
    codes = sorted(measured)
    if not codes:
        raise FitError("no measured bands to scale by")
    width = len(reference[codes[0]])
    ratios = []
    for code in codes:
        if code not in reference:
            raise FitError(f"band {code} is measured but has no reference row")
        if len(measured[code]) != width or len(reference[code]) != width:
            raise FitError(f"band {code} has a row of another length")
        ratios.append(np.asarray(measured[code], dtype=float) / np.asarray(reference[code], dtype=float))
    ratios = np.array(ratios)
    scaled = {}
    for code, row in reference.items():
        factor = [np.interp(code, codes, ratios[:, index]) for index in range(width)]
        scaled[code] = list(np.asarray(row, dtype=float) * factor)
    return scaled


def ratio_error_steps(reference, measured, full, mid_index):
    """Largest error of the ratio model against a full table, in the reference's band steps at mid-window."""
    predicted = ratio_rows(reference, measured)
    codes = sorted(reference)
    worst = 0.0
    for position, code in enumerate(codes):
        if code not in full:
            raise FitError(f"the full table lacks band {code}")
        neighbours = [codes[index] for index in (position - 1, position + 1) if 0 <= index < len(codes)]
        step = np.mean([abs(reference[code][mid_index] - reference[other][mid_index]) / abs(other - code)
                        for other in neighbours])
        if not step > 0:
            raise FitError(f"band {code} has the same mid-window frequency as its neighbour")
        error = np.max(np.abs(np.asarray(predicted[code]) - np.asarray(full[code])))
        worst = max(worst, error / step)
    return worst


def lock_band(rows, mid_index, target=TARGET_HZ):
    """Band whose mid-window frequency lies nearest the target."""
    if not rows:
        raise FitError("no bands to choose from")
    return min(sorted(rows), key=lambda code: abs(rows[code][mid_index] - target))


def shaped_rows(mid_freqs, curves, mid_index):
    """Every band from its mid-window frequency and a curve shape interpolated in code
    between the measured curves."""
    measured = sorted(curves)
    if not measured:
        raise FitError("no measured curves to shape by")
    shapes = np.array([np.asarray(curves[code], dtype=float) / curves[code][mid_index] for code in measured])
    rows = {}
    for code, freq in mid_freqs.items():
        if code in curves:
            rows[code] = list(curves[code])
            continue
        shape = [np.interp(code, measured, shapes[:, index]) for index in range(shapes.shape[1])]
        rows[code] = list(freq * np.array(shape))
    return rows


def window_rows(window, curves, columns, mid_index):
    """Every band from its points at the grid columns given and a curve shape
    interpolated in code between the measured curves.

    window maps each band to its frequencies at columns, which must hold mid_index.
    """
    columns = list(columns)
    if mid_index not in columns:
        raise FitError("the window points must hold mid-window")
    if any(len(row) != len(columns) for row in window.values()):
        raise FitError("a band's window row has another length than its columns")
    mids = {code: row[columns.index(mid_index)] for code, row in window.items()}
    mids.update({code: row[mid_index] for code, row in curves.items()})
    rows = shaped_rows(mids, curves, mid_index)
    for code, row in window.items():
        if code in curves:
            continue
        for column, freq in zip(columns, row):
            rows[code][column] = freq
    return rows


def ratio_row(grid, reference, indices, values):
    """Reference row on grid scaled by the ratio measured at the grid indices given,
    linear in between and held past the end points."""
    grid = np.asarray(grid, dtype=float)
    reference = np.asarray(reference, dtype=float)
    indices = list(indices)
    if reference.shape != grid.shape or not indices or len(values) != len(indices):
        raise FitError("ratio row needs a reference on the grid and one value for each index")
    if any(b <= a for a, b in zip(indices, indices[1:])) or indices[0] < 0 or indices[-1] >= grid.size:
        raise FitError("ratio indices must rise inside the grid")
    if not np.all(reference[indices] > 0) or not all(math.isfinite(value) for value in values):
        raise FitError("ratio row needs positive reference points and finite values")
    ratio = np.asarray(values, dtype=float) / reference[indices]
    return list(reference * np.interp(grid, grid[indices], ratio))


def band_mid_frequencies(measured, codes=CODES):
    """Mid-window frequency of every band from a few, with 1/f^2 linear in code between them.

    The bank adds capacitance in proportion to its code, so 1/f^2 of the tank
    is close to linear in code.
    """
    known = sorted(measured)
    if len(known) < 2:
        raise FitError("placing the bands needs two or more measured bands")
    inverse = [measured[code] ** -2 for code in known]
    if not all(math.isfinite(value) and value > 0 for value in inverse):
        raise FitError("a measured mid-window frequency is not positive")
    if np.any(np.diff(inverse) <= 0):
        raise FitError("the measured bands do not fall in frequency with the code")
    if codes[0] < known[0] or codes[-1] > known[-1]:
        raise FitError(f"bands {known[0]} to {known[-1]} do not span codes {codes[0]} to {codes[-1]}")
    return {code: float(np.interp(code, known, inverse)) ** -0.5 for code in codes}


def bracket(grid, value):
    """Grid points of the segment that holds value, and one more on either side."""
    grid = [float(point) for point in grid]
    if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise FitError("the grid must rise and hold two or more points")
    if not grid[0] <= value <= grid[-1]:
        raise FitError(f"{value:.4f} V lies outside the grid {grid[0]:.4f} to {grid[-1]:.4f} V")
    segment = min(max(int(np.searchsorted(grid, value, side="right")) - 1, 0), len(grid) - 2)
    return grid[max(segment - 1, 0):segment + 3]


# ================================================================= pump rows
def pump_grid(vdd, beyond=True):
    """Control voltages of the pump rows: the linear range, its ends and a little beyond."""
    level = osc.control_levels(vdd)
    grid = [PUMP_FLOOR, level["vl"], level["mid"], level["vh"], level["ceiling"]]
    if beyond:
        grid = [PUMP_FLOOR - PUMP_BEYOND] + grid + [level["ceiling"] + PUMP_BEYOND]
    return grid


def cycle_charges(time, current, edges, before, after):
    """Charge of current over [edge - before, edge + after] for every edge."""
    area = cumulative(time, current)
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or edges[0] - before < time[0] or edges[-1] + after > time[-1]:
        raise FitError("a charge window lies outside the waveform")
    return np.interp(edges + after, time, area) - np.interp(edges - before, time, area)


def pump_split(charges, offsets):
    """UP and DN currents from the charges of cycles with the feedback late, in step and early.

    charges and offsets hold one (late, in step, early) triple for each pump row, the
    offset being the feedback edge minus the reference edge at the PFD. A late feedback
    edge widens UP, so UP is the charge's slope on the late side and DN on the early side.
    """
    charges = np.asarray(charges, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if charges.ndim != 2 or charges.shape[1] != 3 or charges.shape != offsets.shape:
        raise FitError("pump charges and offsets must be equal lists of triples")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(offsets))):
        raise FitError("a pump charge or offset is not finite")
    late, level, early = offsets.T
    if not (np.all(late > level) and np.all(level > early)):
        raise FitError("the feedback offsets are not late, in step and early")
    up = (charges[:, 0] - charges[:, 1]) / (late - level)
    down = (charges[:, 1] - charges[:, 2]) / (level - early)
    if not (np.all(up > 0) and np.all(down > 0)):
        raise FitError("a pump current came out negative; a sign or an edge is reversed")
    return list(up), list(down)


def pump_switches(text, cell="chargepump"):
    """MOSFETs of the pump that switch current onto its isolated output, by polarity.

    The output is the node that the resistor from the vctrl port reaches, and a switch
    has its drain there and its source elsewhere, which leaves out the shorted dummies.
    """
    lines, inside, ports = [], False, None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside, ports = True, words[2:]
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and not words[0].startswith("*"):
            lines.append(line.lower())
    if ports is None or "vctrl" not in ports:
        raise FitError(f"no subcircuit {cell} with a vctrl port")
    outputs = set()
    for words in (line.split() for line in lines):
        if words[0].startswith("x") and any("__res_" in word for word in words) and "vctrl" in words[1:3]:
            outputs.add(words[1] if words[2] == "vctrl" else words[2])
    if len(outputs) != 1:
        raise FitError(f"{cell}: {len(outputs)} resistors from vctrl, not one")
    output = outputs.pop()
    found = {"pfet": [], "nfet": []}
    for words in (line.split() for line in lines):
        model = next((word for word in words if word.startswith("sky130_fd_pr__") and "fet" in word), None)
        if model is None or len(words) < 6:
            continue
        drain, source = words[1], words[3]
        if drain == output and source != output:
            found["pfet" if "pfet" in model else "nfet"].append(f"@m.xpump.{words[0]}.m{model}[id]")
    if not found["pfet"] or not found["nfet"]:
        raise FitError(f"{cell}: no pfet and nfet switch onto {output}")
    return found


# ================================================================= parameter file
def _number(value):
    return f"{value:.10g}"


def format_params(params, comments=()):
    """Text of the parameter file; params maps each key to its list of records."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise FitError(f"parameters lack {', '.join(missing)}")
    lines = ["# generated by python/intact/modelfit.py from block simulations"]
    lines += [f"# {line}" for line in comments]
    for key in KEYS:
        records = params[key]
        if key not in REPEATED:
            records = [records]
        for record in records:
            words = [word if isinstance(word, str) else _number(word) for word in record]
            lines.append(f"{key:<12} " + " ".join(words))
    return "\n".join(lines) + "\n"


def read_params(path):
    """Records of a parameter file by key; every fault in the file raises."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} does not exist")
    found = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, *fields = line.split()
        if key not in KEYS:
            raise FitError(f"{path}:{number}: unknown key {key}")
        if key == "corner":
            if len(fields) != 1:
                raise FitError(f"{path}:{number}: corner takes one name")
            values = fields
        else:
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise FitError(f"{path}:{number}: {key} holds a field that is not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise FitError(f"{path}:{number}: {key} holds a value that is not finite")
        if key not in REPEATED and key in found:
            raise FitError(f"{path}:{number}: {key} is given twice")
        found.setdefault(key, []).append(values)
    missing = [key for key in KEYS if key not in found]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    _check_widths(path, found)
    return {key: (records if key in REPEATED else records[0]) for key, records in found.items()}


def _check_widths(path, found):
    def grid(name):
        record = found[name][0]
        if not record or record[0] != int(record[0]) or record[0] < 2 or len(record) != int(record[0]) + 1:
            raise FitError(f"{path}: {name} must give its count and that many voltages")
        points = record[1:]
        if any(b <= a for a, b in zip(points, points[1:])):
            raise FitError(f"{path}: {name} must rise")
        return int(record[0])

    sizes = {"osc": grid("osc_points") + 3, "pump_up": grid("pump_points") + 1,
             "pump_dn": grid("pump_points") + 1, "cvar": grid("cvar_points")}
    for key, records in found.items():
        width = sizes.get(key, KEYS[key])
        for record in records:
            if width is not None and len(record) != width:
                raise FitError(f"{path}: {key} has {len(record)} fields, not {width}")
    vdd, temp = found["vdd_nom"][0][0], found["temp_nom"][0][0]
    codes = {int(row[2]) for row in found["osc"] if row[0] == temp and row[1] == vdd}
    if codes != set(CODES):
        raise FitError(f"{path}: osc rows at {temp:g} C and {vdd:g} V do not cover codes 0 to 31")
    for key in ("pump_up", "pump_dn", "reset_s", "cmp"):
        temps = {row[0] for row in found[key]}
        if not set(TEMPS) <= temps:
            raise FitError(f"{path}: {key} lacks a record at one of -40, 27 and 125 C")
    temps = {row[0] for row in found["osc"] if row[1] == vdd}
    if not set(TEMPS) <= temps:
        raise FitError(f"{path}: osc lacks rows at one of -40, 27 and 125 C")


# ================================================================= deck text
def instance_nets(line):
    words = [word for word in line.split() if "=" not in word]
    if words[0].lower().startswith("x"):
        return words[1:-1]
    return words[1:3]


def blocks(names, rename=None, skip_wires=()):
    """Instances of pll_top by name, with the wire estimates on their nets.

    rename maps an instance to {net: new net}, for a block on its own supply.
    """
    rename = rename or {}
    _, body = loopdeck.top_body()
    kept = {}
    for line in body:
        name = line.split()[0].lower()
        if name in names:
            words = line.split()
            swaps = rename.get(name, {})
            words = [words[0]] + [swaps.get(word, word) if "=" not in word else word
                                  for word in words[1:]]
            kept[name] = " ".join(words)
    absent = [name for name in names if name not in kept]
    if absent:
        raise FitError(f"pll_top has no instance {', '.join(absent)}")
    used = {net for line in kept.values() for net in instance_nets(line)}
    wires = [line for line in body if line.lower().startswith("c")
             and line.split()[1] in used and line.split()[0].lower() not in skip_wires]
    # the fit measures the integer loop setting
    setting = [drive("en_frac", 0.0)] if "en_frac" in used else []
    return "\n".join([kept[name] for name in names] + wires + setting)


def drive(net, volts, ohm=LOGIC_OHM):
    """Static logic input through the driver's resistance."""
    return f"v{net:<9} {net}_d 0 dc {volts:.4g}\nr{net:<9} {net}_d {net} {ohm}"


def band_drive(code, vdd):
    return "\n".join(drive(f"band{bit}", vdd if code >> bit & 1 else 0.0) for bit in range(5))


def control_source(volts, low="0"):
    """vctrl held through about 100 ohm of the kit's resistor."""
    return f"vcontrol  control {low} dc {volts:.4f}\nxrcontrol control vctrl 0 {CONTROL_RESISTOR}"


def deck(title, body, control, extra=""):
    return f"""* {title}
{spice.includes()}.option method=trap

{body}
{extra}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
{control}
quit
.endc
.end
"""


def osc_body(vdd, code, vctrl_source, extra_blocks=(), skip_wires=(), enable=None):
    """Oscillator with its bias and the loads of the loop; enable replaces the static en_vco.

    Without the divider, ck_div carries the kit capacitor that vco_buffer's own dummy
    uses for the prescaler's input and wire. A switching prescaler doubled the cost.
    """
    names = ("xbias", "xcoil", "xcore", "xbank", "xvaractor", "xbuffer") + tuple(extra_blocks)
    ck_div_load = ""
    if "xpresc" not in names:
        ck_div_load = f"xcdiv     ck_div 0 {PRESCALER_INPUT}"
        skip_wires = tuple(skip_wires) + ("cw_ckdiv",)
    elif "xdivsw" not in names:
        # presc45's supply comes through its switch, held on
        names += ("xdivsw",)
        ck_div_load = drive("en_div", vdd)
    return f"""vsupply   vdd 0 dc {vdd}
vground   vss 0 0
{drive("en_bias", vdd)}
{enable or drive("en_vco", vdd)}
{band_drive(code, vdd)}
{vctrl_source}
cout_p    clk_out_p 0 {CLK_OUT_LOAD:.4g}
cout_n    clk_out_n 0 {CLK_OUT_LOAD:.4g}
{ck_div_load}
{blocks(names, skip_wires=skip_wires)}
"""


def preset(vdd):
    # the varactor model's cosh overflows on a cold first Newton step, so the bias nets are preset
    return f".nodeset v(vb)={0.72 * vdd:.3f} v(ivco)={0.62 * vdd:.3f}"


def kick(vdd, amount):
    common = osc.KICK_COMMON_MODE * vdd
    return f".ic v(p)={common + amount:.4f} v(n)={common - amount:.4f}\n{preset(vdd)}"


# ================================================================= runs
class Recorder:
    """CPU seconds of every step, for the fit's notes."""

    def __init__(self):
        self.lines = []
        self.mark = _cpu()

    def note(self, text):
        now = _cpu()
        self.lines.append(f"{text} ({now - self.mark:.1f} cpu_s)")
        self.mark = now


def _cpu():
    return sum(usage.ru_utime + usage.ru_stime for usage in (
        resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def table(folder, name):
    return spice.read_table(Path(folder) / name)


def oscillator_rows(folder, vdd, codes, grid, name, temp=None):
    """Tuning rows of the given bands on the grid, at the header's temperature unless temp is given."""
    curves = osc.run_curves(spice.includes(), vdd, list(codes), folder, name, temp=temp, levels=grid)
    return rows_from_curves(curves)


def pump_body(vdd, level, ref_edges, fb_edges):
    """PFD and pump driven by both clocks, with the pump's vctrl port held at level.

    vctrl is held and the filter and varactors are left out. On the filter each
    offset's mean current steps vctrl through R, and the matching and dummy loops
    then take about twelve cycles of 8 ns to settle. Settled, the mean of UP and DN agrees
    within 4 % with a run on the filter with the tank's ripple on vctrl, at 0.25 V,
    mid-window and VDD - 0.30 V.
    """
    return f"""vsupply   vdd 0 dc {vdd}
vground   vss 0 0
{drive("en_bias", vdd)}
{drive("en_vco", 0.0)}
{drive("en_cp", vdd)}
{drive("en_div", vdd)}
{control_source(level)}
vrefsrc   refsrc 0 pwl({loopdeck.pwl_clock(ref_edges, vdd, edge=EDGE, period=PUMP_PERIOD)})
rrefsrc   refsrc clk_ref {CLOCK_OHM}
vfbsrc    fbsrc 0 pwl({loopdeck.pwl_clock(fb_edges, vdd, edge=EDGE, period=PUMP_PERIOD)})
rfbsrc    fbsrc fb {CLOCK_OHM}
{blocks(PUMP_BLOCKS)}
"""


def measure_pump(folder, vdd, temps, grid=None, subsets=None):
    """UP and DN currents on the pump grid, the reset pulse and both refbuf delays,
    at each temperature. subsets maps a temperature to the grid indices measured
    there, whose currents alone are returned for it.

    Each current is the slope of the switches' charge against the phase offset, from
    settled cycles with the feedback in step, late and early by PUMP_OFFSET. The pump's
    vctrl port is held at a grid point, and its output moves within a cycle behind
    its own isolation as in the loop. Static currents with one switch on are not used,
    because the dummy branch then takes a full source current and the matching loop
    leaves its operating point. The reset pulse is the time that the switches onto the
    output are driven on (upb low, dn high) in a cycle in step.
    """
    grid = list(pump_grid(vdd) if grid is None else grid)
    chosen = {temp: list(range(len(grid))) for temp in temps}
    chosen.update(subsets or {})
    if any(not indices or any(index not in range(len(grid)) for index in indices)
           for indices in chosen.values()):
        raise FitError("a pump subset holds no level or an index off the grid")
    ref_edges, fb_edges, measured = pump_schedule()
    stop = ref_edges[-1] + PUMP_AFTER + 0.2e-9
    switches = pump_switches(_cells_text())
    probes = switches["pfet"] + switches["nfet"]
    body = pump_body(vdd, grid[0], ref_edges, fb_edges)
    saves = "v(clk_ref) v(ref) v(fb) v(fbk) v(upb) v(dn) " + " ".join(probes)
    lines = []
    for temp in temps:
        lines.append(f"option temp={temp:g}")
        for index in chosen[temp]:
            level = grid[index]
            lines += [f"alter vcontrol dc={level:.4f}", "save " + saves,
                      f"tran 5p {stop:.4e} 0 {PUMP_MAX_STEP:.3g}",
                      f"wrdata pulse_{_tag(temp)}_{index}.txt {saves}", "destroy all"]
    spice.run(deck("pump charge against the phase offset", body, "\n".join(lines), extra=preset(vdd)),
              "fit_pulse", folder)
    up, dn, reset, ref_delay, fb_delay = {}, {}, {}, {}, {}
    for temp in temps:
        charges, offsets, widths, delays, fb_delays = [], [], [], [], []
        for index in chosen[temp]:
            data = table(folder, f"pulse_{_tag(temp)}_{index}.txt")
            current = sum(data[probe] for probe in switches["pfet"]) - sum(data[probe] for probe in switches["nfet"])
            edges = [ref_edges[cycle] for cycle in measured]
            charges.append(cycle_charges(data["time"], current, edges, PUMP_BEFORE, PUMP_AFTER))
            offsets.append(_pfd_offsets(data, vdd, edges))
            up_width, dn_width = switch_widths(data["time"], data["v(upb)"], data["v(dn)"], vdd,
                                               [edges[1]], PUMP_BEFORE, PUMP_AFTER)
            widths.append(0.5 * (up_width[0] + dn_width[0]))
            start = ref_edges[1] - PUMP_BEFORE
            delays.append(_edge_delay(data, ("v(clk_ref)", "v(ref)"), vdd, start))
            fb_delays.append(_edge_delay(data, ("v(fb)", "v(fbk)"), vdd, start))
        up[temp], dn[temp] = pump_split(charges, offsets)
        reset[temp] = float(np.median(widths))
        ref_delay[temp] = float(np.mean(delays))
        fb_delay[temp] = float(np.mean(fb_delays))
    return grid, up, dn, reset, ref_delay, fb_delay


def _cells_text():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise FitError("SIGNOFF_NETLIST does not name the cells' netlist")
    return Path(path).read_text()


def _pfd_offsets(data, vdd, edges):
    """Feedback edge minus reference edge at the PFD's inputs, in the cycle of each edge."""
    offsets = []
    for edge in edges:
        found = []
        for net in ("v(ref)", "v(fbk)"):
            rises = measure.crossings(data["time"], data[net], 0.5 * vdd, "rise")
            rises = rises[(rises > edge - PUMP_BEFORE) & (rises < edge + PUMP_AFTER)]
            if rises.size != 1:
                raise FitError(f"{rises.size} rising edges of {net} in the cycle at {edge:g} s")
            found.append(rises[0])
        offsets.append(found[1] - found[0])
    return offsets


def pump_schedule():
    """Reference and feedback edges of one pump transient, and its measured cycles.

    Every offset is held for PUMP_HOLD cycles and measured in the last. After a change
    of offset the matching and dummy loops take about 40 ns to follow the new mean
    current, and charges read in the second cycle gave currents 5 % to 11 % low at
    0.25 V. Cycles in step come first, then late feedback, then early. Returns the
    measured cycles as (late, in step, early).
    """
    offsets = [0.0] * PUMP_HOLD + [PUMP_OFFSET] * PUMP_HOLD + [-PUMP_OFFSET] * PUMP_HOLD
    ref_edges = [PUMP_FIRST + cycle * PUMP_PERIOD for cycle in range(len(offsets))]
    fb_edges = [edge + offset for edge, offset in zip(ref_edges, offsets)]
    return ref_edges, fb_edges, (2 * PUMP_HOLD - 1, PUMP_HOLD - 1, 3 * PUMP_HOLD - 1)


def _frequency_table(folder, name):
    """Columns of an ac analysis' wrdata file, whose first column is the frequency."""
    path = Path(folder) / name
    if not path.is_file():
        raise FitError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise FitError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise FitError(f"{path} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise FitError(f"{path} holds a garbled row")
    return {name: data[:, index] for index, name in enumerate(names)}


def _tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def _edge_delay(data, nets, vdd, start):
    chain = [measure.crossings(data["time"], data[net], 0.5 * vdd, "rise") for net in nets]
    chain[-1] = chain[-1][chain[-1] >= start]
    return float(np.mean(causal_delay(chain)))


def measure_filter(folder, vdd):
    """R, C1 and C2 with the wire on each node, from the admittance at vctrl."""
    body = f"""vsupply   vdd 0 dc {vdd}
vground   vss 0 0
vcontrol  control 0 dc {0.5 * vdd:.4f} ac 1
xrcontrol control vctrl 0 {CONTROL_RESISTOR}
{blocks(("xfilter",))}
"""
    control = ("ac dec 10 100k 300meg\n"
               "let ire = real(i(vcontrol))\nlet iim = imag(i(vcontrol))\n"
               "let vre = real(v(vctrl))\nlet vim = imag(v(vctrl))\n"
               "wrdata filter_ac.txt ire iim vre vim")
    spice.run(deck("loop filter admittance", body, control), "fit_filter", folder)
    data = _frequency_table(folder, "filter_ac.txt")
    for key in ("frequency", "ire", "iim", "vre", "vim"):
        if key not in data:
            raise FitError(f"filter admittance lacks {key}")
    # the source's current flows into its + node, so the node takes the negative
    current = -(data["ire"] + 1j * data["iim"])
    volts = data["vre"] + 1j * data["vim"]
    return filter_values(data["frequency"], current / volts)


def measure_isolation(folder, vdd):
    """R and C of the pump's isolated output, from its admittance at vctrl.

    The pump is enabled with its switches steered to the dummy branch, as between
    pulses, so its amplifiers load the output as they do in lock.
    """
    body = f"""vsupply   vdd 0 dc {vdd}
vground   vss 0 0
{drive("en_bias", vdd)}
{drive("en_vco", 0.0)}
{drive("en_cp", vdd)}
{drive("up", 0.0)}
{drive("upb", vdd)}
{drive("dn", 0.0)}
{drive("dnb", vdd)}
vcontrol  control 0 dc {osc.control_levels(vdd)["mid"]:.4f} ac 1
xrcontrol control vctrl 0 {CONTROL_RESISTOR}
{blocks(("xbias", "xcoil", "xcore", "xpump"), skip_wires=("cw_vctrl",))}
"""
    # the wire on vctrl belongs to the filter's C2, so it is left out here
    control = ("ac dec 10 100k 1g\n"
               "let ire = real(i(vcontrol))\nlet iim = imag(i(vcontrol))\n"
               "let vre = real(v(vctrl))\nlet vim = imag(v(vctrl))\n"
               "wrdata isolation_ac.txt ire iim vre vim")
    spice.run(deck("pump output admittance", body, control, extra=preset(vdd)), "fit_isolation", folder)
    data = _frequency_table(folder, "isolation_ac.txt")
    for key in ("frequency", "ire", "iim", "vre", "vim"):
        if key not in data:
            raise FitError(f"isolation admittance lacks {key}")
    current = -(data["ire"] + 1j * data["iim"])
    volts = data["vre"] + 1j * data["vim"]
    return isolation_values(data["frequency"], current / volts)


def measure_cvar(folder, vdd, code, levels):
    """Varactor capacitance on vctrl with the tank running, at each level."""
    # the wire on vctrl belongs to the filter's C2, so it is left out here
    body = osc_body(vdd, code, control_source(levels[0], "control_s"), skip_wires=("cw_vctrl",))
    body += f"vstep     control_s 0 pulse(0 {CVAR_DELTA} {CVAR_STEP_AT:.4e} 20p 20p 1 2)\n"
    # a stop time on a whole number of steps ends in "timestep too small" with this kit
    stop = CVAR_STEP_AT + CVAR_SETTLE + 50.37 * osc.STEP
    lines = []
    for index, level in enumerate(levels):
        for sign, tag in ((1, "up"), (-1, "dn")):
            lines += [f"alter vcontrol dc={level:.4f}",
                      f"alter @vstep[pulse] = [ 0 {sign * CVAR_DELTA:g} {CVAR_STEP_AT:.4e} 20p 20p 1 2 ]",
                      f"tran {osc.STEP:.3g} {stop:.6g}",
                      "let vdiff = v(p) - v(n)",
                      "let icharge = -i(vcontrol)",
                      f"wrdata cvar_{index}_{tag}.txt vdiff v(vctrl) icharge",
                      "destroy all"]
    spice.run(deck("varactor load on vctrl", body, "\n".join(lines), extra=kick(vdd, osc.KICK)),
              "fit_cvar", folder)
    values = []
    for index in range(len(levels)):
        steps = []
        for tag in ("up", "dn"):
            data = table(folder, f"cvar_{index}_{tag}.txt")
            period = tank_period(data["time"], data["vdiff"], CVAR_STEP_AT - 1e-9, CVAR_STEP_AT)
            steps.append(step_charge(data["time"], data["icharge"], data["v(vctrl)"],
                                     CVAR_STEP_AT, CVAR_SETTLE, period))
        values.append(step_capacitance(*steps))
    return values


def cmp_sweep(vdd):
    """vint source points and sampling times: a slow ramp across VL, then one across VH."""
    points, samples = [], []
    count = int(round(2 * CMP_SPAN / CMP_STEP)) + 1
    time = CMP_FIRST
    for centre in (osc.VL_RATIO * vdd, osc.VH_RATIO * vdd):
        low = centre - CMP_SPAN
        points.append((time - 0.5 * CMP_PERIOD, low - CMP_STEP))
        samples += [time + index * CMP_PERIOD for index in range(count)]
        end = time + (count - 1) * CMP_PERIOD
        points.append((end + 0.5 * CMP_PERIOD, low + (count - 0.5) * CMP_STEP))
        time = end + 2 * CMP_PERIOD
    points.insert(0, (0.0, points[0][1]))
    return points, samples, count, time


def measure_cmp(folder, vdd, temps):
    """Trip points of both comparators on vint, clocked as in the loop."""
    points, samples, count, stop = cmp_sweep(vdd)
    ramp = " ".join(f"{time:.6e} {volts:.5f}" for time, volts in points)
    body = f"""vsupply   vdd 0 dc {vdd}
vground   vss 0 0
{drive("en_bias", vdd)}
vcmpclk   cmp_clk_d 0 pulse(0 {vdd} {samples[0] - 0.5 * LOGIC_EDGE:.4e} {LOGIC_EDGE:.3e} {LOGIC_EDGE:.3e} {0.5 * CMP_PERIOD - LOGIC_EDGE:.4e} {CMP_PERIOD:.4e})
rcmpclk   cmp_clk_d cmp_clk {CMP_CLOCK_OHM}
vsweep    sweep 0 pwl({ramp})
xrsweep   sweep vint 0 {CONTROL_RESISTOR}
{blocks(("xbias", "xcmp", "xfilter"))}
"""
    lines = []
    for temp in temps:
        lines += [f"option temp={temp:g}", f"tran 20p {stop:.4e} 0 1n",
                  f"wrdata cmp_{_tag(temp)}.txt v(cmp_clk) v(vint) v(cmp_hi) v(cmp_lo)", "destroy all"]
    extra = f"{preset(vdd)}\n.ic v(vint)={points[0][1]:.4f} v(vctrl)={points[0][1]:.4f}"
    spice.run(deck("window comparator trip points", body, "\n".join(lines), extra=extra), "fit_cmp", folder)
    trips, spans = {}, {}
    for temp in temps:
        data = table(folder, f"cmp_{_tag(temp)}.txt")
        edges = measure.crossings(data["time"], data["v(cmp_clk)"], 0.5 * vdd, "rise")
        edges = np.array([edge for edge in edges if np.min(np.abs(np.array(samples) - edge)) < 1e-9])
        if edges.size != len(samples):
            raise FitError(f"{edges.size} comparator clock edges at {temp:g} C, not {len(samples)}")
        levels = np.interp(edges, data["time"], data["v(vint)"])
        low_out = np.interp(edges + 0.9 * CMP_PERIOD, data["time"], data["v(cmp_lo)"]) > 0.5 * vdd
        high_out = np.interp(edges + 0.9 * CMP_PERIOD, data["time"], data["v(cmp_hi)"]) > 0.5 * vdd
        trips[temp] = (trip_point(levels[:count], low_out[:count]),
                       trip_point(levels[count:], high_out[count:]))
        spans[temp] = max(mixed_span(levels[:count], low_out[:count]),
                          mixed_span(levels[count:], high_out[count:]))
    return trips, spans


def measure_bias_start(folder, vdd):
    """en_bias to the pump's and the oscillator's reference currents within 1 %."""
    body = f"""vsupply   vdd 0 dc {vdd}
vcore     vdd_core 0 dc {vdd}
vpump     vdd_pump 0 dc {vdd}
vground   vss 0 0
ven_bias  en_bias_d 0 pwl(0 0 {BIAS_ON_AT - 0.5 * LOGIC_EDGE:.4e} 0 {BIAS_ON_AT + 0.5 * LOGIC_EDGE:.4e} {vdd})
ren_bias  en_bias_d en_bias {LOGIC_OHM}
{drive("en_vco", 0.0)}
{drive("en_cp", 0.0)}
{drive("up", 0.0)}
{drive("upb", vdd)}
{drive("dn", 0.0)}
{drive("dnb", vdd)}
{control_source(0.5 * vdd)}
{blocks(("xbias", "xcoil", "xcore", "xvaractor", "xpump"),
        rename={"xcore": {"vdd": "vdd_core"}, "xpump": {"vdd": "vdd_pump", "en_bias": "en_cp"}})}
"""
    # Each client is on its own supply, and with its enable low that supply carries
    # only the diode current that the bias sets. The pump runs on en_bias in the
    # chip, so here it takes the low en_cp to stay disabled.
    control = (f"tran 1n {BIAS_STOP:.4e} 0 2n\n"
               "let icore = -i(vcore)\nlet ipump = -i(vpump)\n"
               "wrdata bias_start.txt icore ipump")
    spice.run(deck("bias start-up", body, control), "fit_bias", folder)
    data = table(folder, "bias_start.txt")
    return max(settling_time(data["time"], data["icore"], BIAS_ON_AT),
               settling_time(data["time"], data["ipump"], BIAS_ON_AT))


def measure_vco_start(folder, vdd, code, vctrl):
    """en_vco to the tank's full swing, grown from a noise-sized drive."""
    enable = (f"ven_vco   en_vco_d 0 pwl(0 0 {VCO_ON_AT - 0.5 * LOGIC_EDGE:.4e} 0 "
              f"{VCO_ON_AT + 0.5 * LOGIC_EDGE:.4e} {vdd})\nren_vco   en_vco_d en_vco {LOGIC_OHM}")
    body = osc_body(vdd, code, control_source(vctrl), enable=enable)
    # A seed set by .ic decays before the tail current is up, and growth then starts
    # from rounding error. A steady drive near the tank's thermal noise (about 50 uV
    # across its 250 ohm) stands in for that noise instead.
    body += f"inoise    p n sin(0 {VCO_NOISE:.3g} {TARGET_HZ:.4g})\n"
    extra = preset(vdd)

    # At ss, -40 C and 1.71 V the tank is still growing at 30 ns, so an
    # unsettled swing gets one more run at twice the length.
    for index, stop in enumerate(VCO_STOPS):
        suffix = "" if index == 0 else "_long"
        control = (f"tran {osc.STEP:.3g} {stop:.4e}\n"
                   "let vdiff = v(p) - v(n)\n"
                   f"wrdata vco_start{suffix}.txt vdiff")
        spice.run(deck("oscillator start-up", body, control, extra=extra), f"fit_vco{suffix}", folder)
        data = table(folder, f"vco_start{suffix}.txt")
        try:
            return swing_start(data["time"], data["vdiff"], VCO_ON_AT)
        except FitError:
            if index == len(VCO_STOPS) - 1:
                raise


# ================================================================= the fit
def fit(folder, vdd, temp, corner_name, light=False, lock=None):
    """Measure the blocks at this corner and write the model's parameter file.

    light measures only what a phase step at the corner's own temperature and supply
    needs, and copies those records to the other temperatures and supplies. lock
    gives that step's band and vctrl, and the pump and varactor rows then hold the
    grid segment around vctrl and one point either side. Returns the path of the file.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    record = Recorder()
    grid = osc_grid(vdd)
    levels = osc.control_levels(vdd)
    mid = grid.index(levels["mid"])
    temps = (temp,) if light else tuple(sorted(set(TEMPS) | {temp}))
    comments = [f"corner {corner_name}, {vdd:g} V, {temp:g} C, {'light' if light else 'full'} fit"]
    step_vctrl = None

    # oscillator
    others = {}
    if light and lock is None:
        # no step: the lock band is found at mid-window and its neighbours measured
        coarse = oscillator_rows(folder, vdd, CODES, [grid[mid]], "fit_osc_mid")
        band = lock_band(coarse, 0)
        near = sorted({CODES[0], band - 1, band, band + 1, CODES[-1]} & set(CODES))
        curves = oscillator_rows(folder, vdd, near, grid, "fit_osc_near")
        reference = shaped_rows({code: row[0] for code, row in coarse.items()}, curves, mid)
        comments.append("osc: bands " + ", ".join(str(code) for code in near) + " measured on the grid, "
                        "the others at mid-window only, with a curve shape interpolated in code")
        record.note("oscillator near lock")
    elif light:
        # The phase step never leaves its band, so only that band is measured
        # on the grid, and the end bands at mid-window place the others.
        band, step_vctrl = lock
        if band not in CODES:
            raise FitError(f"band {band} is not a band code")
        curves = oscillator_rows(folder, vdd, [band], grid, "fit_osc_band")
        ends = [code for code in (CODES[0], CODES[-1]) if code != band]
        coarse = oscillator_rows(folder, vdd, ends, [grid[mid]], "fit_osc_ends")
        mids = band_mid_frequencies({band: curves[band][mid], **{code: row[0] for code, row in coarse.items()}})
        reference = shaped_rows(mids, curves, mid)
        comments.append(f"osc: band {band} measured on the grid and bands {CODES[0]} and {CODES[-1]} at "
                        "mid-window; the other bands are placed with 1/f^2 linear in code and take "
                        f"band {band}'s curve shape, and no phase step reaches them")
        record.note("oscillator, lock band")
    else:
        columns = [grid.index(levels[name]) for name in WINDOW_LEVELS]
        curves = oscillator_rows(folder, vdd, SHAPE_CODES, grid, "fit_osc")
        rest = [code for code in CODES if code not in SHAPE_CODES]
        window = oscillator_rows(folder, vdd, rest, [grid[column] for column in columns], "fit_osc_window")
        reference = window_rows(window, curves, columns, mid)
        band = lock_band(reference, mid)
        comments.append("osc: bands " + ", ".join(str(code) for code in SHAPE_CODES) + " measured on the grid, "
                        "the others at VL, mid-window and VH, with a curve shape interpolated in code")
        record.note("oscillator, every band")
        for other in TEMPS:
            if other != temp:
                others[(other, vdd)] = oscillator_rows(folder, vdd, RATIO_CODES, grid,
                                                       f"fit_osc_{_tag(other)}", temp=other)
        for supply in SUPPLIES:
            if abs(supply - vdd) > 1e-6:
                others[(temp, supply)] = oscillator_rows(folder, supply, RATIO_CODES, grid,
                                                         f"fit_osc_{supply:g}v")
        comments.append("osc: bands " + ", ".join(str(code) for code in RATIO_CODES)
                        + " at the other temperatures and supplies")
        record.note("oscillator, other temperatures and supplies")
    if np.any(np.diff(reference[band]) <= 0):
        raise FitError(f"band {band} does not rise with vctrl")
    lock_vctrl = float(np.interp(TARGET_HZ, reference[band], grid))

    # pump and PFD
    if light:
        pump_levels = bracket(pump_grid(vdd), step_vctrl) if step_vctrl is not None else pump_grid(vdd)
        pump_points, up, dn, reset, ref_delay, fb_delay = measure_pump(folder, vdd, temps, pump_levels)
    else:
        pump_levels = pump_grid(vdd, beyond=False)
        columns = [pump_levels.index(levels[name]) for name in WINDOW_LEVELS]
        subsets = {other: columns for other in temps if other != temp}
        pump_points, up, dn, reset, ref_delay, fb_delay = measure_pump(folder, vdd, temps, pump_levels, subsets)
        for other in subsets:
            up[other] = ratio_row(pump_points, up[temp], columns, up[other])
            dn[other] = ratio_row(pump_points, dn[temp], columns, dn[other])
        comments.append("pump: rows away from the corner's own temperature are its row scaled by the ratio "
                        "at VL, mid-window and VH")
    record.note("pump and PFD")

    # filter and varactor
    resistance, c1, c2 = measure_filter(folder, vdd)
    isolation = measure_isolation(folder, vdd)
    cvar_points = [levels[name] for name in CVAR_LEVELS]
    if step_vctrl is not None:
        cvar_points = bracket(cvar_points, step_vctrl)
    cvar = measure_cvar(folder, vdd, band, cvar_points)
    record.note("filter and varactor load")

    # comparators
    trips, spans = measure_cmp(folder, vdd, temps)
    comments.append("cmp: decisions mixed over at most "
                    + ", ".join(f"{1e3 * spans[other]:.1f} mV at {other:g} C" for other in sorted(spans))
                    + ", and each trip point is where half would be old")
    record.note("comparators")

    # delays and start-up
    # The divider's own deck drives vco_buffer at 4 GHz and counts by 32. Its edge
    # chain runs through the prescaler's inner node, since ck_div to q4 takes more
    # than one oscillator period.
    div_delay = divider.measure_delay(folder, vdd) + fb_delay[temp]
    bias_start = measure_bias_start(folder, vdd)
    vco_start = measure_vco_start(folder, vdd, band, lock_vctrl)
    record.note("delays and start-up")

    # records
    osc_records = [[temp, vdd, code] + list(reference[code]) for code in CODES]
    if light:
        comments.append("pump, reset and cmp are measured at the corner's own temperature and "
                        "copied to -40, 27 and 125 C, and the osc rows at the other temperatures "
                        "and supplies are copies of the corner's own")
        for other in TEMPS:
            up.setdefault(other, up[temp])
            dn.setdefault(other, dn[temp])
            reset.setdefault(other, reset[temp])
            trips.setdefault(other, trips[temp])
            if other != temp:
                others[(other, vdd)] = {code: reference[code] for code in RATIO_CODES}
        for supply in SUPPLIES:
            if abs(supply - vdd) > 1e-6:
                others[(temp, supply)] = {code: reference[code] for code in RATIO_CODES}
    for (other, supply), rows in others.items():
        osc_records += [[other, supply, code] + list(rows[code]) for code in sorted(rows)]
    comments.append(f"lock band {band} at {lock_vctrl:.3f} V; cvar with that band running, "
                    f"{CVAR_SETTLE * 1e9:g} ns after a {CVAR_DELTA * 1e3:g} mV step")
    comments.append(f"pump currents from the switches' charge in settled PFD cycles {PUMP_OFFSET * 1e12:g} ps "
                    "apart, with vctrl held; reset from upb low and dn high")
    comments.append("filter C2 is the MIM and the wire on vctrl, and the varactor load is cvar")
    comments.append("isolation is the pump's series R and output C at vctrl, with its amplifiers running")
    comments.append("div_delay_s runs from the ck_div edge, ref_delay_s from the clk_ref pin")
    comments.append("frac_setting holds the design ratios of R and Icp in the fractional setting, not measured")
    ordered = sorted(up)
    params = {
        "corner": [corner_name], "vdd_nom": [vdd], "temp_nom": [temp], "ref_hz": [REF_HZ],
        "osc_points": [len(grid)] + grid, "osc": osc_records,
        "pump_points": [len(pump_points)] + pump_points,
        "pump_up": [[other] + list(up[other]) for other in ordered],
        "pump_dn": [[other] + list(dn[other]) for other in ordered],
        "reset_s": [[other, reset[other]] for other in ordered],
        "filter": [resistance, c1, c2], "isolation": list(isolation),
        "frac_setting": [FRAC_R_SCALE, FRAC_ICP_SCALE],
        "cvar_points": [len(cvar_points)] + cvar_points, "cvar": cvar,
        "cmp": [[other, *trips[other]] for other in ordered],
        "div_delay_s": [div_delay], "ref_delay_s": [ref_delay[temp]],
        "bias_start_s": [bias_start], "vco_start_s": [vco_start],
    }
    path = folder / "params.txt"
    path.write_text(format_params(params, comments))
    read_params(path)
    record.note("parameter file")
    (folder / "fit_notes.txt").write_text("\n".join(record.lines) + "\n")
    return path
