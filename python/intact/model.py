# ---------------------------------------------------------------------------
# model.py : real-number model build, scenarios and figures
# ---------------------------------------------------------------------------
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

SOURCES = (
    "rtl/pll_ctrl_pkg.sv", "rtl/sigma_delta.sv", "rtl/pll_ctrl.sv",
    "model/intact_model_pkg.sv", "model/bias_model.sv", "model/vco_model.sv",
    "model/divider_model.sv", "model/refbuf_model.sv", "model/pfd_pump_model.sv",
    "model/loopfilter_model.sv", "model/window_cmp_model.sv", "model/intact_model.sv",
    "model/intact_checker.sv", "model/intact_model_tb.sv",
)
TOP = "intact_model_tb"

# ---------------------------------------------------------------- judgement constants
LOCK_HOLD = 20e-6          # lock must hold this long after its last rise
PHASE_BOUND = 1e-9         # feedback edge within this of its reference edge while locked
PUMP_FLOOR = 0.25
PUMP_HEADROOM = 0.30
STATE_SEARCH = 3           # pll_state_e order: RESET BIAS VCO SEARCH TRACK STANDBY FAIL
MARK_COUNTED = 1
MARK_RESEARCH = 3
MARK_WOKEN = 5


class ModelError(RuntimeError):
    pass


# ================================================================ parameter file
SCALARS = ("vdd_nom", "temp_nom", "ref_hz", "div_delay_s", "ref_delay_s", "bias_start_s", "vco_start_s")
REQUIRED = ("corner", "osc_points", "osc", "pump_points", "pump_up", "pump_dn", "reset_s",
            "filter", "isolation", "frac_setting", "cvar_points", "cvar", "cmp") + SCALARS


def _numbers(words, where):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise ModelError(f"{where}: a field is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{where}: a field is not finite")
    return values


def _grid(values, where):
    if not values or values[0] != int(values[0]) or not 2 <= values[0] <= 64:
        raise ModelError(f"{where}: grid size must be a whole number from 2 to 64")
    if len(values) != int(values[0]) + 1:
        raise ModelError(f"{where}: grid holds another number of points than its size")
    points = np.array(values[1:])
    if np.any(np.diff(points) <= 0):
        raise ModelError(f"{where}: grid does not ascend")
    return points


def _length(values, count, where):
    if len(values) != count:
        raise ModelError(f"{where}: short or long line")


def read_params(path):
    """The model's parameter file, checked as strictly as the model reads it."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    params = {"osc": [], "pump_up": [], "pump_dn": [], "reset_s": [], "cmp": []}
    seen = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, rest = words[0], words[1:]
        seen.add(key)
        if key == "corner":
            _length(rest, 1, where)
            params["corner"] = rest[0]
            continue
        values = _numbers(rest, where)
        if key in SCALARS:
            _length(values, 1, where)
            params[key] = values[0]
        elif key in ("osc_points", "pump_points", "cvar_points"):
            params[key] = _grid(values, where)
        elif key == "osc":
            if "osc_points" not in params:
                raise ModelError(f"{where}: osc row before osc_points")
            _length(values, params["osc_points"].size + 3, where)
            code = values[2]
            if code != int(code) or not 0 <= code < 32:
                raise ModelError(f"{where}: band code outside 0 to 31")
            if min(values[3:]) <= 0:
                raise ModelError(f"{where}: frequency not positive")
            params["osc"].append((values[0], values[1], int(code), np.array(values[3:])))
        elif key in ("pump_up", "pump_dn"):
            if "pump_points" not in params:
                raise ModelError(f"{where}: pump row before pump_points")
            _length(values, params["pump_points"].size + 1, where)
            params[key].append((values[0], np.array(values[1:])))
        elif key == "reset_s":
            _length(values, 2, where)
            params[key].append((values[0], values[1]))
        elif key == "filter":
            _length(values, 3, where)
            params["filter"] = tuple(values)
        elif key == "isolation":
            _length(values, 2, where)
            if min(values) <= 0:
                raise ModelError(f"{where}: isolation R and C must be positive")
            params["isolation"] = tuple(values)
        elif key == "frac_setting":
            _length(values, 2, where)
            if min(values) <= 0:
                raise ModelError(f"{where}: frac_setting scales must be positive")
            params["frac_setting"] = tuple(values)
        elif key == "cvar":
            if "cvar_points" not in params:
                raise ModelError(f"{where}: cvar before cvar_points")
            _length(values, params["cvar_points"].size, where)
            params["cvar"] = np.array(values)
        elif key == "cmp":
            _length(values, 3, where)
            params[key].append(tuple(values))
        else:
            raise ModelError(f"{where}: unknown key {key}")
    missing = [key for key in REQUIRED if key not in seen]
    if missing:
        raise ModelError(f"{path.name}: missing key {', '.join(missing)}")
    _prepare(params, path.name)
    return params


def _prepare(params, where):
    """Reference rows and the ratio sets of every other temperature and supply."""
    nominal = (params["temp_nom"], params["vdd_nom"])
    reference = {}
    for temp, vdd, code, freq in params["osc"]:
        if (temp, vdd) == nominal:
            reference[code] = freq
    absent = [code for code in range(32) if code not in reference]
    if absent:
        raise ModelError(f"{where}: no osc row at temp_nom and vdd_nom for band {absent[0]}")
    params["reference"] = np.array([reference[code] for code in range(32)])
    sets = {}
    for temp, vdd, code, freq in params["osc"]:
        if (temp, vdd) != nominal:
            sets.setdefault((temp, vdd), {})[code] = freq / reference[code]
    params["sets"] = {}
    for condition, measured in sets.items():
        codes = sorted(measured)
        table = np.array([measured[code] for code in codes])
        ratio = np.empty((32, params["osc_points"].size))
        for point in range(ratio.shape[1]):
            ratio[:, point] = np.interp(np.arange(32), codes, table[:, point])
        params["sets"][condition] = ratio


# ================================================================ block functions
def _between(nodes, temp):
    """Piecewise-linear weights over (node, value) pairs, flat past the ends."""
    nodes = sorted(nodes, key=lambda node: node[0])
    xs = np.array([node[0] for node in nodes])
    values = np.array([node[1] for node in nodes])
    return float(np.interp(temp, xs, values))


def _temp_ratio(params, code, v):
    grid = params["osc_points"]
    nodes = [(params["temp_nom"], 1.0)]
    for (temp, vdd), ratio in params["sets"].items():
        if vdd == params["vdd_nom"]:
            nodes.append((temp, float(np.interp(v, grid, ratio[code]))))
    return nodes


def _temp_ratio_at(params, code, v, temp):
    return _between(_temp_ratio(params, code, v), temp)


def _supply_ratio(params, code, v, temp, vdd):
    grid = params["osc_points"]
    supplies = sorted({supply for (_, supply) in params["sets"] if supply != params["vdd_nom"]})
    if not supplies:
        return 1.0
    points = [(params["vdd_nom"], 1.0)]
    for supply in supplies:
        nodes = []
        for (temp_row, vdd_row), ratio in params["sets"].items():
            if vdd_row == supply:
                measured = float(np.interp(v, grid, ratio[code]))
                nodes.append((temp_row, measured / _temp_ratio_at(params, code, v, temp_row)))
        points.append((supply, _between(nodes, temp)))
    points.sort()
    xs = [point[0] for point in points]
    index = int(np.clip(np.searchsorted(xs, vdd) - 1, 0, len(points) - 2))
    (x0, y0), (x1, y1) = points[index], points[index + 1]
    return y0 + (y1 - y0) * (vdd - x0) / (x1 - x0)


def osc_freq(params, code, v, temp, vdd):
    """Tank frequency of a band before osc_scale, as the model computes it."""
    base = float(np.interp(v, params["osc_points"], params["reference"][code]))
    return base * _temp_ratio_at(params, code, v, temp) * _supply_ratio(params, code, v, temp, vdd)


def local_kvco(params, code, v, temp, vdd, scale=1.0, span=0.02):
    """Slope of the band's frequency against vctrl, Hz/V, centred on v."""
    upper = osc_freq(params, code, v + span, temp, vdd)
    lower = osc_freq(params, code, v - span, temp, vdd)
    return scale * (upper - lower) / (2 * span)


def _by_temp(rows, temp, grid=None, v=None):
    nodes = []
    for row in rows:
        value = row[1] if grid is None else float(np.interp(v, grid, row[1]))
        nodes.append((row[0], value))
    return _between(nodes, temp)


def pump_current(params, v, temp, vdd):
    """UP and DN currents at vctrl, with the model's supply scaling."""
    grid = params["pump_points"]
    shifted = v + params["vdd_nom"] - vdd
    up = _by_temp(params["pump_up"], temp, grid, shifted) * vdd / params["vdd_nom"]
    if shifted >= params["vdd_nom"]:
        up = 0.0
    elif shifted > grid[-1]:
        up *= (params["vdd_nom"] - shifted) / (params["vdd_nom"] - grid[-1])
    dn = _by_temp(params["pump_dn"], temp, grid, v) * vdd / params["vdd_nom"]
    if v <= 0:
        dn = 0.0
    elif v < grid[0]:
        dn *= v / grid[0]
    return max(up, 0.0), max(dn, 0.0)


def cvar(params, v):
    return float(np.interp(v, params["cvar_points"], params["cvar"]))


def window(params, temp, vdd):
    """VL and VH on vint at this temperature and supply."""
    low = _between([(row[0], row[1]) for row in params["cmp"]], temp)
    high = _between([(row[0], row[2]) for row in params["cmp"]], temp)
    return low * vdd / params["vdd_nom"], high * vdd / params["vdd_nom"]


# ================================================================ phase margin
def open_loop(frequency, icp, kvco, n, r, c1, c2, isolation=(0.0, 0.0)):
    """Loop gain of the charge-pump loop at a frequency in Hz.

    The pump drives its own output capacitance, which reaches vctrl through the
    isolation resistor: isolation is that (R, C).
    """
    s = 2j * math.pi * frequency
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    r_iso, c_iso = isolation
    transfer = impedance / (1 + s * c_iso * (r_iso + impedance))
    return icp * kvco * transfer / (n * s)


def phase_margin(icp, kvco, n, r, c1, c2, isolation=(0.0, 0.0)):
    """Phase margin in degrees and crossover in Hz."""
    if min(icp, kvco, n, r, c1, c2) <= 0 or min(isolation) < 0:
        raise ModelError("phase margin needs positive loop values")

    def gain(frequency):
        return open_loop(frequency, icp, kvco, n, r, c1, c2, isolation)

    low, high = 1e3, 1e10
    if abs(gain(high)) > 1 or abs(gain(low)) < 1:
        raise ModelError("loop gain does not cross unity between 1 kHz and 10 GHz")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    angle = math.degrees(cmath.phase(gain(crossover)))
    # past the isolation's pole the angle wraps beyond -180 degrees
    if angle > 0:
        angle -= 360.0
    return 180.0 + angle, crossover


def margin_at(params, code, v, temp, vdd, n, scale=1.0, frac=False):
    """Margin at one operating point; frac takes the fractional setting's R and Icp."""
    # In lock the weaker current's pulse is the one that widens with the
    # phase, so the lesser of UP and DN sets the loop gain.
    icp = min(pump_current(params, v, temp, vdd))
    r, c1, c2 = params["filter"]
    if frac:
        r_scale, icp_scale = params["frac_setting"]
        r, icp = r * r_scale, icp * icp_scale
    kvco = local_kvco(params, code, v, temp, vdd, scale)
    pm, crossover = phase_margin(icp, kvco, n, r, c1, c2 + cvar(params, v), params["isolation"])
    return {"pm_deg": pm, "crossover_hz": crossover, "kvco_hz_v": kvco, "icp_a": icp,
            "band": code, "vctrl": v, "temp": temp, "vdd": vdd, "n": n, "frac": frac}


def usable_bands(params, temp, vdd, n):
    """Bands that put n times the reference inside the window."""
    low, high = window(params, temp, vdd)
    target = n * params["ref_hz"]
    return [code for code in range(32)
            if osc_freq(params, code, low, temp, vdd) <= target <= osc_freq(params, code, high, temp, vdd)]


def worst_margin(params, temps, supplies, extremes=(), ratios=(32, 31), frac=False):
    """Least phase margin at the window ends of every usable band and at the given extremes.

    extremes holds dicts with band, vctrl, temp, vdd, n and scale, taken from
    the drift and supply-step runs. ratios are the division ratios whose
    bands are taken, and frac takes the fractional loop setting.
    """
    cases = []
    for temp in temps:
        for vdd in supplies:
            for n in ratios:
                for code in usable_bands(params, temp, vdd, n):
                    for v in window(params, temp, vdd):
                        cases.append(margin_at(params, code, v, temp, vdd, n, frac=frac))
    for extreme in extremes:
        cases.append(margin_at(params, extreme["band"], extreme["vctrl"], extreme["temp"],
                               extreme["vdd"], extreme["n"], extreme.get("scale", 1.0), frac=frac))
    if not cases:
        raise ModelError("no band reaches the output inside the window")
    return min(cases, key=lambda case: case["pm_deg"])


# ================================================================ traces
TRACE_COLUMNS = ("time_s", "err_s", "err_max_s", "vctrl", "vint", "band", "lock", "lol", "state",
                 "temp_c", "vdd_v", "n", "osc_scale", "mark", "fout_hz", "pair_ref_s", "en_frac",
                 "fb_edge_s", "fb_cycles")


def read_trace(path):
    """Columns of a model trace."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != TRACE_COLUMNS:
        raise ModelError(f"{path}: header is not the model trace's")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise ModelError(f"{path} holds no rows")
    if any(len(row) != len(TRACE_COLUMNS) for row in rows):
        raise ModelError(f"{path}: a row of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ModelError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def cold_lock_time(trace, hold=LOCK_HOLD, bound=PHASE_BOUND):
    """Time of the last rise of lock after which lock holds to the end, for at least hold.

    While held, lol stays low and every pair's error stays within bound. Where
    no rise qualifies, the run's length is returned.
    """
    time, lock = trace["time_s"], trace["lock"] > 0.5
    clean = lock & (trace["lol"] < 0.5) & (trace["err_max_s"] <= bound)
    end = time[-1]
    rises = [0] if lock[0] else []
    rises += list(np.nonzero(lock[1:] & ~lock[:-1])[0] + 1)
    for index in reversed(rises):
        # err_max_s of the rise row covers pairs before the rise, so it is not judged
        if np.all(clean[index + 1:]) and lock[index] and end - time[index] >= hold:
            return float(time[index])
        if not np.all(clean[index + 1:]):
            break
    return float(end)


def _rises(values):
    values = np.asarray(values) > 0.5
    return int(np.count_nonzero(values[1:] & ~values[:-1]))


def drift_counts(trace):
    """Band changes and lock losses of a drift, supply-step or N-change run.

    Counted rows are those marked counted (mark 1). A re-search after a write of
    nsel (mark 3) may change the band, but must end in lock. A run that never
    reaches its counted span has lost its lock.
    """
    mark = trace["mark"]
    counted = mark == MARK_COUNTED
    if not np.any(counted):
        return {"band_changes": 0, "lock_losses": 1, "searches_unlocked": 0}
    band_changes = 0
    lock_losses = 0
    index = np.nonzero(counted)[0]
    spans = np.split(index, np.nonzero(np.diff(index) > 1)[0] + 1)
    for span in spans:
        band_changes += int(np.count_nonzero(np.diff(trace["band"][span])))
        lock_losses += _rises(trace["lol"][span])
        lock_losses += _rises(1 - trace["lock"][span])
    # a re-search span that ends the run, or ends unlocked, lost the lock
    research = mark == MARK_RESEARCH
    unlocked = 0
    if np.any(research):
        index = np.nonzero(research)[0]
        for span in np.split(index, np.nonzero(np.diff(index) > 1)[0] + 1):
            after = span[-1] + 1
            if after >= mark.size or trace["lock"][after] < 0.5:
                unlocked += 1
    return {"band_changes": band_changes, "lock_losses": lock_losses + unlocked,
            "searches_unlocked": unlocked}


def vctrl_extremes(trace):
    """Rows of the lowest and highest vctrl in the counted span."""
    counted = np.nonzero(trace["mark"] == MARK_COUNTED)[0]
    if counted.size == 0:
        return []
    picks = []
    for index in (counted[np.argmin(trace["vctrl"][counted])], counted[np.argmax(trace["vctrl"][counted])]):
        picks.append({"band": int(trace["band"][index]), "vctrl": float(trace["vctrl"][index]),
                      "temp": float(trace["temp_c"][index]), "vdd": float(trace["vdd_v"][index]),
                      "n": float(trace["n"][index]),
                      "scale": float(trace["osc_scale"][index])})
    return picks


def wake_searches(trace):
    """Entries into SEARCH after the wake from standby."""
    woken = trace["mark"] == MARK_WOKEN
    if not np.any(woken):
        raise ModelError("the run never woke from standby")
    searching = (trace["state"] == STATE_SEARCH) & woken
    first = np.nonzero(woken)[0][0]
    entries = int(searching[first])
    entries += int(np.count_nonzero(searching[first + 1:] & ~searching[first:-1]))
    return entries


# ================================================================ fractional runs
FRAC_BITS = 24
SPUR_PAD = 8               # zero padding of the phase spectrum, against scalloping
SPUR_LOWEST_BINS = 4       # offsets under this many bins of the span are the trend's


def frac_word(fraction):
    """FRAC register value nearest a fraction in [0, 1)."""
    if not 0 <= fraction < 1:
        raise ModelError("a fraction must lie in [0, 1)")
    return min(int(round(fraction * 2 ** FRAC_BITS)), 2 ** FRAC_BITS - 1)


def programmed_hz(ref_hz, n_int, word):
    return ref_hz * (n_int + word / 2 ** FRAC_BITS)


def divided_edges(trace, start, stop):
    """Divided edges between start and stop: their times and the oscillator cycles up to each."""
    time, cycles = trace["fb_edge_s"], trace["fb_cycles"]
    keep = (time >= start) & (time <= stop) & (cycles > 0)
    time, first = np.unique(time[keep], return_index=True)
    cycles = cycles[keep][first]
    if time.size < 16:
        raise ModelError(f"fewer than 16 divided edges from {start * 1e6:.3f} us to {stop * 1e6:.3f} us")
    steps = np.diff(cycles)
    if np.any(steps < 1) or np.any(steps != np.round(steps)):
        raise ModelError("the divided edges' cycle counts do not rise by whole cycles")
    return time, cycles


def mean_frequency(trace, start, stop):
    """Mean oscillator frequency from the least-squares slope of cycles against time."""
    time, cycles = divided_edges(trace, start, stop)
    slope, _ = np.polyfit(time - time[0], cycles - cycles[0], 1)
    return float(slope)


def frequency_error_ppm(trace, target_hz, start, stop):
    if target_hz <= 0:
        raise ModelError("the programmed frequency must be positive")
    return (mean_frequency(trace, start, stop) / target_hz - 1.0) * 1e6


def phase_spectrum(time, cycles):
    """Offsets in Hz and the output's phase-modulation sidebands in dBc.

    The oscillator's phase is known exactly at each divided edge. A straight
    line through it (the mean frequency) is taken out, the rest is put on an
    even grid at the mean edge spacing, and a Hann window and zero padding keep
    a tone's level within 0.1 dB wherever it falls between bins. A tone of
    peak phase beta gives a sideband of beta/2 against the carrier.
    """
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    slope, offset = np.polyfit(time - time[0], cycles - cycles[0], 1)
    phase = 2 * np.pi * (cycles - cycles[0] - offset - slope * (time - time[0]))
    count = time.size
    grid = np.linspace(time[0], time[-1], count)
    even = np.interp(grid, time, phase)
    even -= np.polyval(np.polyfit(grid - grid[0], even, 1), grid - grid[0])
    window = np.hanning(count)
    spectrum = np.fft.rfft(even * window, n=SPUR_PAD * count)
    beta = 2 * np.abs(spectrum) / np.sum(window)
    offsets = np.fft.rfftfreq(SPUR_PAD * count, d=(grid[-1] - grid[0]) / (count - 1))
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(beta / 2)
    return offsets, level


def largest_spur(trace, start, stop):
    """Largest sideband of the output between a few bins of the span and half the edge rate.

    Returns its level in dBc and its offset in Hz.
    """
    time, cycles = divided_edges(trace, start, stop)
    offsets, level = phase_spectrum(time, cycles)
    span = time[-1] - time[0]
    inside = np.nonzero(offsets >= SPUR_LOWEST_BINS / span)[0]
    if inside.size < 3:
        raise ModelError("the span is too short for a spectrum")
    # a spur is a local peak of the padded spectrum
    peaks = [index for index in inside[1:-1] if level[index] >= level[index - 1] and level[index] >= level[index + 1]]
    if not peaks:
        raise ModelError("the phase spectrum holds no peak")
    best = max(peaks, key=lambda index: level[index])
    return float(level[best]), float(offsets[best])


def lock_span(trace, lock_s, settle, least):
    """Start and end of the locked span used for the output's frequency and spurs.

    It starts settle after lock's last rise and runs to the end, and must last
    at least least.
    """
    end = float(trace["time_s"][-1])
    start = lock_s + settle
    if end - start < least:
        raise ModelError(f"only {(end - start) * 1e6:.1f} us of lock after settling, "
                         f"not {least * 1e6:.0f} us")
    return start, end


def pump_mismatch_pct(params, v, temp, vdd):
    """UP less DN in percent of their mean, at vctrl."""
    up, dn = pump_current(params, v, temp, vdd)
    if up + dn <= 0:
        raise ModelError("the pump gives no current there")
    return (up - dn) / (0.5 * (up + dn)) * 100.0


# ================================================================ build and run
def build(folder):
    """Verilator executable of the model testbench, built in folder."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    folder = Path(folder).resolve()
    work = folder / "model_build"
    sources = [str(ROOT / source) for source in SOURCES]
    missing = [source for source in sources if not Path(source).is_file()]
    if missing:
        raise ModelError(f"missing model source {missing[0]}")
    command = ["verilator", "--binary", "--timing", "--sched-zero-delay", "-O3", "--build-jobs", "1",
               "--timescale", "1ns/1fs", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-I" + str(ROOT / "model"), "--top-module", TOP, "-Mdir", str(work),
               "-o", "intact_model"] + sources
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "model_build.log").write_text(done.stdout + done.stderr)
    executable = work / "intact_model"
    if done.returncode != 0 or not executable.is_file():
        raise ModelError(f"verilator failed; see {folder / 'model_build.log'}")
    return executable


def run(executable, folder, name, params_path, timeout=120, **plusargs):
    """One scenario; returns its trace and the 'name = value' lines it printed."""
    folder = Path(folder).resolve()
    trace = folder / f"{name}.trace"
    arguments = [str(Path(executable).resolve()), f"+trace={trace.name}"]
    if params_path is not None:
        arguments.append(f"+params={Path(params_path).resolve()}")
    arguments += [f"+{key}={value}" for key, value in plusargs.items()]
    try:
        done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: the model ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    # the only accepted non-zero exit is the one that follows counted assertion failures
    if "assertion_failures" not in values:
        raise ModelError(f"{name}: the model stopped early (exit {done.returncode}); see {name}.log")
    failures = int(values["assertion_failures"])
    if (done.returncode != 0) != (failures > 0):
        raise ModelError(f"{name}: exit {done.returncode} with {failures} assertion failures; see {name}.log")
    return read_trace(trace), values


# ================================================================ comparison with the transistors
SETTLED_CYCLES = 10
MODEL_SETTLE = 1.0e-6      # extra settling ahead of the model's step
LEAST_SPAN = 0.6e-6


def read_step_trace(path):
    """Reference edge time and feedback-minus-reference error, one row a cycle."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = [word.strip() for word in line.split(",")]
        if number == 1 and not re.match(r"^[-+.\d]", words[0]):
            continue
        if len(words) != 2:
            raise ModelError(f"{path.name}:{number}: expected two columns")
        rows.append(_numbers(words, f"{path.name}:{number}"))
    if len(rows) < SETTLED_CYCLES + 2:
        raise ModelError(f"{path.name} holds too few cycles")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path.name}: time does not rise")
    return data[:, 0], data[:, 1]


def step_error(time_a, error_a, time_b, error_b, step_at, step):
    """Largest difference of two step responses after the step, in percent of the step.

    Each trace's mean over the settled cycles before the step is taken out
    first, and trace b is interpolated onto trace a's times after the step.
    """
    if step == 0:
        raise ModelError("the step must not be zero")
    centred = []
    for time, error in ((time_a, error_a), (time_b, error_b)):
        before = np.nonzero(time < step_at)[0]
        if before.size < SETTLED_CYCLES:
            raise ModelError("fewer than ten cycles before the step")
        centred.append(error - np.mean(error[before[-SETTLED_CYCLES:]]))
    after = time_a >= step_at
    if time_a[-1] - step_at < LEAST_SPAN or time_b[-1] - step_at < LEAST_SPAN:
        raise ModelError("a trace ends less than 0.6 us after the step")
    span = after & (time_a <= time_b[-1])
    other = np.interp(time_a[span], time_b, centred[1])
    return float(np.max(np.abs(centred[0][span] - other)) / abs(step) * 100.0)


def compare(folder, params_path, trace_path, band, nsel, vctrl_lock, step_at, step):
    """Model against the transistor loop on the same phase step.

    The model starts at the same band and vctrl with the pump held until the
    reference is lined up with its divider, settles MODEL_SETTLE longer than
    the transistors, and takes the same reference delay. Its reference grid
    has its own phase, so its trace is moved to put its first late reference
    edge on the transistors' step edge. That edge is the trace's reference
    edge nearest step_at, which the bench reckons from a delay measured in
    another run.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    transistor_time, transistor_error = read_step_trace(trace_path)
    step_at = float(transistor_time[np.argmin(np.abs(transistor_time - step_at))])
    span = transistor_time[-1] - step_at
    period = float(np.median(np.diff(transistor_time)))
    executable = build(folder)
    model_step_at = step_at + MODEL_SETTLE - period / 2
    trace, values = run(executable, folder, "model_step", params_path,
                        scenario="step", preset_band=int(band), preset_vctrl=f"{vctrl_lock:.6f}",
                        nsel_preset=int(nsel), step_at_us=f"{model_step_at * 1e6:.6f}",
                        step_ps=f"{step * 1e12:.4f}",
                        stop_us=f"{(model_step_at + period + span + 20e-9) * 1e6:.6f}", every=1)
    time, error = _pairs(trace)
    shift = stepped_pair(time, values) - step_at
    # Both step edges now sit on step_at, so the cycles before are taken half a
    # period earlier, clear of rounding in the shift.
    percent = step_error(transistor_time, transistor_error, time - shift, error,
                         step_at - period / 2, step)
    return {"model_error_pct": percent, "model_trace": str(folder / "model_step.trace")}


def stepped_pair(time, values):
    """The first pair's reference edge at or after the model's first late reference edge."""
    if "stepped_us" not in values:
        raise ModelError("the model did not report its stepped reference edge")
    try:
        stepped = float(values["stepped_us"]) * 1e-6
    except ValueError:
        raise ModelError(f"unreadable stepped edge {values['stepped_us']!r}") from None
    late = np.nonzero(np.asarray(time) >= stepped)[0]
    if late.size == 0:
        raise ModelError("no PFD pair after the model's stepped reference edge")
    return float(time[late[0]])


def _pairs(trace):
    """One row for each PFD pair: its reference edge and its error."""
    reference = trace["pair_ref_s"]
    keep = np.nonzero((reference > 0) & np.append(np.diff(reference) != 0, True))[0]
    return reference[keep], trace["err_s"][keep]


# ================================================================ built-in typical table
def builtin_header(params_path):
    """SystemVerilog include holding a parameter file's records as the built-in table."""
    read_params(params_path)
    text = Path(params_path).read_text().splitlines()
    notes = [line.lstrip("#").strip() for line in text if line.startswith("#")]
    records = [line.split("#", 1)[0].strip() for line in text]
    records = [line for line in records if line]
    body = ",\n".join(f'    "{line}"' for line in records)
    notes = "".join(f"//   {note}\n" for note in notes)
    return (
        "// ---------------------------------------------------------------------------\n"
        "// intact_model_builtin.svh : built-in typical-corner table\n"
        "// ---------------------------------------------------------------------------\n"
        "// Generated by intact.model.builtin_header from a parameter file whose notes were:\n"
        f"{notes}"
        "// Read when no +params file is given.\n"
        f"localparam string BUILTIN [{len(records)}] = '{{\n{body}\n}};\n"
    )


def builtin_params(folder, header=ROOT / "model" / "intact_model_builtin.svh"):
    """The model's built-in table, read back from its include file."""
    records = re.findall(r'^\s*"([^"]*)",?\s*$', Path(header).read_text(), re.M)
    if not records:
        raise ModelError(f"{header} holds no table")
    path = Path(folder) / "builtin_params.txt"
    path.write_text("\n".join(records) + "\n")
    return read_params(path)


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m intact.model PARAMS > model/intact_model_builtin.svh")
    sys.stdout.write(builtin_header(sys.argv[1]))
