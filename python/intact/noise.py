# ---------------------------------------------------------------------------
# noise.py : phase-noise budget and integrated jitter estimate
# ---------------------------------------------------------------------------
import math
import re
from pathlib import Path

import numpy as np

from intact import measure, model, modelfit, spice
from intact import oscillator


class NoiseError(ValueError):
    pass


# ---------------------------------------------------------------- integration band
BAND_LOW      = 10e3
BAND_HIGH     = 62.5e6
BAND_POINTS   = 600

# ---------------------------------------------------------------- impulse sensitivity run
KICKS         = 24
KICK_CHARGE   = 20e-15      # about 1 % of q_max at node p
KICK_EDGE     = 4e-12
KICK_TOP      = 4e-12
KICK_FIRST    = 8e-9
KICK_CYCLES   = 12          # whole cycles between kicks, plus 1/KICKS of a cycle
KICK_SETTLE   = 1.5e-9      # amplitude recovery before the phase is read
KICK_GUARD    = 0.1e-9
LINEAR_KICKS  = 4           # kicks repeated at twice the charge
ISF_STEP      = 2e-12
# A stop time on a whole number of steps ends in "timestep too small" with this kit.
ISF_TAIL      = 3e-9 + 0.37 * ISF_STEP

# ---------------------------------------------------------------- bias points of the cycle
BIAS_POINTS   = 16
NOISE_SWEEP   = "dec 2 1e4 1e10"
PATH_SWEEP    = "dec 10 1e3 1e11"

# ---------------------------------------------------------------- device groups
# First match wins, on the instance path of each noise generator's device.
OSC_GROUPS = (
    ("coil",          r"^xcoil\."),
    ("core",          r"^xcore\.xm[np][12]\."),
    ("tail",          r"^xcore\."),
    ("varactors",     r"^xvaractor\."),
    ("bank_switches", r"^xbank\."),
    ("buffer",        r"^xbuffer\."),
    ("bias",          r"^xbias\."),
)
# The output sources and their switches are the units that the fractional
# setting turns off. The rest of the pump reaches the output through them.
LOOP_GROUPS = (
    ("pump_units",      r"^xpump\.x(pup|ndn|sup|sdn)\."),
    ("pump",            r"^xpump\."),
    ("bias",            r"^xbias\."),
    ("filter_resistor", r"^xfilter\."),
)
# bench sources, drive resistors and blocks held off; their noise is not the IP's
BENCH = "bench"


# ================================================================ raw noise files
def read_noise_raw(path):
    """Frequency and each device's output noise density (V/rtHz) from an ASCII raw file.

    A device's total is the vector of which no other vector is a prefix, so
    its generators (.id, .1overf, _thermal) are dropped. The totals must add
    up to onoise_spectrum in power, or the file was not read right.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(words[1])
    numbers = []
    for line in lines[values_at:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise NoiseError(f"{path}: a value is not a number: {line!r}") from None
    if len(numbers) != count * points or points < 1:
        raise NoiseError(f"{path}: {len(numbers)} values, not {count} x {points}")
    data = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds a value that is not finite")
    table = dict(zip(names, data.T))
    if "frequency" not in table or "onoise_spectrum" not in table:
        raise NoiseError(f"{path} lacks frequency or onoise_spectrum")
    devices = {}
    generators = [name for name in names if re.match(r"^onoise[._]", name) and name != "onoise_spectrum"]
    for name in generators:
        if any(other != name and (name.startswith(other + ".") or name.startswith(other + "_"))
               for other in generators):
            continue
        devices[re.sub(r"^onoise[._](?:[a-z]\.)?", "", name)] = table[name]
    if not devices:
        raise NoiseError(f"{path} holds no device contributions; was pts_per_summary given?")
    total = np.sum([density ** 2 for density in devices.values()], axis=0)
    expected = table["onoise_spectrum"] ** 2
    if np.any(np.abs(total - expected) > 0.01 * expected + 1e-60):
        raise NoiseError(f"{path}: device contributions do not add up to onoise_spectrum")
    return table["frequency"], devices


def group_of(device, groups):
    for name, pattern in groups:
        if re.search(pattern, device):
            return name
    return BENCH


# ================================================================ impulse sensitivity
def kick_times(period, count=KICKS, first=KICK_FIRST, cycles=KICK_CYCLES):
    """Kick centres, each 1/count of a cycle later in phase than the one before."""
    spacing = (cycles + 1.0 / count) * period
    return first + spacing * np.arange(count)


def kick_pwl(times, charge):
    """Trapezoid current pulses of the given charge, as PWL pairs."""
    height = charge / (KICK_TOP + KICK_EDGE)
    points = [(0.0, 0.0)]
    for centre in times:
        begin = centre - 0.5 * KICK_TOP - KICK_EDGE
        points += [(begin, 0.0), (begin + KICK_EDGE, height),
                   (begin + KICK_EDGE + KICK_TOP, height), (begin + 2 * KICK_EDGE + KICK_TOP, 0.0)]
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def _offsets(reference, kicked, start, stop):
    """Mean time of the kicked run's crossings against the reference's inside a window."""
    inside = reference[(reference >= start) & (reference <= stop)]
    if inside.size < 2 or kicked.size == 0:
        raise NoiseError(f"fewer than two crossings between {start:g} and {stop:g} s")
    nearest = kicked[np.clip(np.searchsorted(kicked, inside), 1, kicked.size - 1)]
    before = kicked[np.clip(np.searchsorted(kicked, inside) - 1, 0, kicked.size - 1)]
    nearest = np.where(np.abs(before - inside) < np.abs(nearest - inside), before, nearest)
    return float(np.mean(nearest - inside))


def phase_steps(time_ref, vdiff_ref, time_kick, vdiff_kick, kicks, settle=KICK_SETTLE, guard=KICK_GUARD):
    """Phase of the cycle at each kick and the phase step that each kick left.

    A phase advance is positive, so the kicked run's crossings come early.
    The phase is counted from the reference's rising zero crossing.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kicks must be two or more rising times")
    try:
        crossings = {}
        for tag, time, vdiff in (("ref", time_ref, vdiff_ref), ("kick", time_kick, vdiff_kick)):
            crossings[tag] = [measure.crossings(time, vdiff, 0.0, edge) for edge in ("rise", "fall")]
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    rises = crossings["ref"][0]
    if rises.size < 4 or rises[0] > kicks[0] - settle:
        raise NoiseError("the reference run starts too late for the first kick")
    spacing = float(np.min(np.diff(kicks)))
    ends = list(kicks[1:] - guard) + [min(time_ref[-1], time_kick[-1]) - guard]
    windows = [(kicks[0] - spacing + settle, kicks[0] - guard)]
    windows += [(kick + settle, end) for kick, end in zip(kicks, ends)]
    offsets = []
    for start, stop in windows:
        shifts = [_offsets(reference, kicked, start, stop)
                  for reference, kicked in zip(crossings["ref"], crossings["kick"])]
        offsets.append(np.mean(shifts))
    phases, steps = [], []
    for index, kick in enumerate(kicks):
        earlier = rises[rises <= kick]
        if earlier.size < 2:
            raise NoiseError(f"no whole cycle before the kick at {kick:g} s")
        period = earlier[-1] - earlier[-2]
        phases.append(2 * math.pi * ((kick - earlier[-1]) / period % 1.0))
        steps.append(-2 * math.pi / period * (offsets[index + 1] - offsets[index]))
    return np.array(phases), np.array(steps)


def periodic(phases, values, query):
    """Linear interpolation of a function of phase over one cycle, wrapping at 2 pi."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    return np.interp(np.mod(query, 2 * math.pi), phases, values, period=2 * math.pi)


def isf_figures(phases, gammas, points=720):
    """rms and mean of the ISF over a uniform phase grid."""
    grid = np.linspace(0, 2 * math.pi, points, endpoint=False)
    values = periodic(phases, gammas, grid)
    return {"gamma_rms": float(np.sqrt(np.mean(values ** 2))), "gamma_dc": float(np.mean(values))}


def linearity(single, double):
    """Largest relative departure of a double kick's step from twice the single one."""
    single, double = np.asarray(single, dtype=float), np.asarray(double, dtype=float)
    if single.shape != double.shape or single.size == 0:
        raise NoiseError("linearity needs equal lists of steps")
    scale = np.max(np.abs(single))
    if not scale > 0:
        raise NoiseError("the single kicks left no phase step")
    departures = np.abs(double - 2 * single) / (2 * scale)
    worst = int(np.argmax(departures))
    return float(departures[worst]), worst


def tank_charge(frequency, amplitude, inductance):
    """q_max at one tank node: its capacitance to ground times its peak swing.

    A differential coil L resonates with half the node capacitance, so the
    node holds 2 / (w0^2 L).
    """
    omega = 2 * math.pi * frequency
    return 2.0 / (omega ** 2 * inductance) * amplitude


def coil_inductance(path):
    """Series inductance of the coil's pi model, read from its netlist."""
    text = Path(path).read_text()
    found = re.findall(r"(?im)^\s*l\w*\s+\S+\s+\S+\s+([\d.]+)\s*n\b", text)
    if len(found) != 1:
        raise NoiseError(f"{path}: expected one inductor in nH")
    return float(found[0]) * 1e-9


# ================================================================ oscillator noise over the cycle
def oscillator_velocity(h_p, h_n, power_p, power_n, power_sum, white_index):
    """Phase-velocity noise density of one device over the cycle, (rad/s)^2/Hz at each frequency.

    power_p, power_n and power_sum are the device's noise power density in
    the current of the source holding p, holding n and in their sum, one row
    for each bias point. The white part is the cycle's mean of the squared
    transfer at the white frequency. The part above white at low frequency
    moves the phase through the cycle's mean transfer, with the sign of each
    node's share taken from the cross term and held over the cycle.
    """
    h_p, h_n = np.asarray(h_p, dtype=float)[:, None], np.asarray(h_n, dtype=float)[:, None]
    power_p, power_n, power_sum = (np.asarray(value, dtype=float) for value in (power_p, power_n, power_sum))
    cross = 0.5 * (power_sum - power_p - power_n)
    white = (h_p ** 2 * power_p + h_n ** 2 * power_n + 2 * h_p * h_n * cross)[:, white_index]
    white = max(float(np.mean(white)), 0.0)
    excess_p = np.clip(power_p - power_p[:, [white_index]], 0.0, None)
    excess_n = np.clip(power_n - power_n[:, [white_index]], 0.0, None)
    sign = np.where(cross >= 0, 1.0, -1.0)
    if np.sum(power_p) >= np.sum(power_n):
        share_p, share_n = np.sqrt(excess_p), sign * np.sqrt(excess_n)
    else:
        share_p, share_n = sign * np.sqrt(excess_p), np.sqrt(excess_n)
    slow = np.mean(h_p * share_p + h_n * share_n, axis=0) ** 2
    return white + slow


# ================================================================ loop shaping and integration
def band_grid(low=BAND_LOW, high=BAND_HIGH, points=BAND_POINTS):
    return np.geomspace(low, high, points)


def integrate(frequency, density):
    """Integral over frequency, trapezoid in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("integration needs equal 1-D arrays of two or more points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must be positive and rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a noise density is negative or not finite")
    return float(np.trapezoid(density * frequency, np.log(frequency)))


def rms_jitter(frequency, ssb, carrier):
    """rms jitter in seconds of a single-sideband L(f) over the given band."""
    return math.sqrt(2.0 * integrate(frequency, ssb)) / (2 * math.pi * carrier)


def transfers(gain):
    """Closed-loop shaping: 1/(1+G) for the oscillator, G/(1+G) before the factor N."""
    gain = np.asarray(gain, dtype=complex)
    return 1.0 / (1.0 + gain), gain / (1.0 + gain)


def oscillator_ssb(frequency, velocity):
    """L(f) of a free oscillator from its phase-velocity noise density."""
    return 0.5 * np.asarray(velocity) / (2 * math.pi * np.asarray(frequency)) ** 2


# The supply's noise is an assumption stated with the figure, not a measurement.
SUPPLY_NOISE_V2_HZ = (10e-9) ** 2


def supply_ssb(frequency, kvdd, supply_power, error):
    """L(f) at the output from white supply noise through the pushing kvdd (Hz/V)."""
    if not (math.isfinite(kvdd) and math.isfinite(supply_power) and supply_power >= 0):
        raise NoiseError("the pushing and the supply noise must be finite, the noise not negative")
    frequency = np.asarray(frequency, dtype=float)
    return 0.5 * supply_power * kvdd ** 2 / frequency ** 2 * np.abs(error) ** 2


def supply_jitter(lock, kvdd, supply_power=SUPPLY_NOISE_V2_HZ, grid=None):
    """rms jitter in seconds that white supply noise adds through the locked loop."""
    grid = band_grid() if grid is None else np.asarray(grid, dtype=float)
    gain = model.open_loop(grid, lock["icp"], lock["kvco"], lock["ratio"], lock["r"], lock["c1"], lock["c2"],
                           lock["isolation"])
    error, _ = transfers(gain)
    return rms_jitter(grid, supply_ssb(grid, kvdd, supply_power, error), lock["carrier_hz"])


def current_ssb(current_power, icp, ratio, closed):
    """L(f) at the output from a noise current into the filter."""
    return 0.5 * np.asarray(current_power) * (2 * math.pi / icp) ** 2 * ratio ** 2 * np.abs(closed) ** 2


def edge_ssb(edge_jitter, reference, ratio, closed):
    """L(f) at the output from white timing jitter on every reference-side edge."""
    phase_power = 2.0 * (2 * math.pi * reference * edge_jitter) ** 2 / reference
    return 0.5 * phase_power * ratio ** 2 * np.abs(closed) ** 2


def shares(spectra, frequency, carrier):
    """Each source's own jitter and its share of the total variance, in percent."""
    total = sum(integrate(frequency, spectrum) for spectrum in spectra.values())
    if not total > 0:
        raise NoiseError("the total noise is zero")
    result = {}
    for name, spectrum in spectra.items():
        part = integrate(frequency, spectrum)
        result[name] = {"jitter_s": math.sqrt(2 * part) / (2 * math.pi * carrier),
                        "share_pct": 100.0 * part / total}
    return result


def largest(figures):
    """Name of the source with the largest share; ties go to the first name in order."""
    if not figures:
        raise NoiseError("no sources")
    return max(sorted(figures), key=lambda name: figures[name]["share_pct"])


# ================================================================ spectra file
def write_spectra(path, frequency, spectra):
    """Per-source and total L(f) in dBc/Hz, one row a frequency."""
    names = list(spectra)
    total = np.sum([spectra[name] for name in names], axis=0)
    lines = ["frequency_hz," + ",".join(names) + ",total"]
    for index, value in enumerate(frequency):
        row = [spectra[name][index] for name in names] + [total[index]]
        lines.append(f"{value:.6e}," + ",".join(f"{10 * math.log10(max(x, 1e-300)):.3f}" for x in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_spectra(path):
    """Frequency and each column of a spectra file, in dBc/Hz."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("frequency_hz,") or not lines[0].endswith(",total"):
        raise NoiseError(f"{path} lacks the spectra header")
    names = lines[0].split(",")
    rows = []
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(names):
            raise NoiseError(f"{path}: a row of the wrong length")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}: a field is not a number") from None
    if len(rows) < 2:
        raise NoiseError(f"{path} holds fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise or a value is not finite")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}


# ================================================================ decks
def isf_deck(vdd, band, vctrl, period):
    """Oscillator at the lock point, run without kicks, with kicks into p, and with double kicks."""
    kicks = kick_times(period)
    stop = kicks[-1] + ISF_TAIL
    short = kicks[LINEAR_KICKS - 1] + ISF_TAIL
    body = modelfit.osc_body(vdd, band, modelfit.control_source(vctrl))
    body += f"vkick     kickwave 0 pwl({kick_pwl(kicks, KICK_CHARGE)})\n"
    # The kicks go through a VCCS whose gain is altered, so one session runs all three
    # transients on the same time grid.
    body += "gkick     0 p kickwave 0 0\n"
    runs = []
    for name, gain, end in (("isf_reference", 0, stop), ("isf_kicked", 1, stop), ("isf_double", 2, short)):
        runs += [f"alter @gkick[gain] = {gain}",
                 f"tran {ISF_STEP:.3g} {end:.6e} 0 {ISF_STEP:.3g}",
                 "let vdiff = v(p) - v(n)",
                 f"wrdata {name}.txt vdiff v(p) v(n)",
                 "destroy all"]
    return modelfit.deck("oscillator impulse sensitivity", body, "\n".join(runs),
                         extra=modelfit.kick(vdd, oscillator.KICK)), kicks


def bias_points(time, v_p, v_n, vdiff, count=BIAS_POINTS):
    """Tank voltages at count phases of the last whole cycle, phase 0 at the rising zero crossing."""
    try:
        rises = measure.crossings(time, vdiff, 0.0, "rise")
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    if rises.size < 2:
        raise NoiseError("no whole cycle in the reference run")
    start, period = rises[-2], rises[-1] - rises[-2]
    phases = 2 * math.pi * np.arange(count) / count
    moments = start + period * phases / (2 * math.pi)
    return phases, np.interp(moments, time, v_p), np.interp(moments, time, v_n)


OUTPUTS = ("p", "n", "sum")


def osc_noise_deck(vdd, band, vctrl, held_p, held_n):
    """The oscillator's DC state with p and n held, and .noise of each holding source's current."""
    # The coil is a short at DC, so the holding sources carry (vp - vn) / 2.5 ohm through
    # it. Its thermal noise does not depend on that current.
    body = modelfit.osc_body(vdd, band, modelfit.control_source(vctrl))
    body += f"""vholdp    p 0 dc {held_p[0]:.5f} ac 1
vholdn    n 0 dc {held_n[0]:.5f}
hsensep   out_p 0 vholdp 1
hsensen   out_n 0 vholdn 1
hsump     out_sum sum_mid vholdp 1
hsumn     sum_mid 0 vholdn 1
"""
    lines = ["set filetype=ascii"]
    for index, (volts_p, volts_n) in enumerate(zip(held_p, held_n)):
        lines += [f"alter vholdp dc = {volts_p:.5f}", f"alter vholdn dc = {volts_n:.5f}"]
        for output in OUTPUTS:
            lines += [f"noise v(out_{output}) vholdp {NOISE_SWEEP} 1",
                      f"write osc_noise_{index:02d}_{output}.raw noise1.all", "destroy all"]
    # KLU breaks .noise, so this deck takes the sparse solver
    extra = f".option sparse\n{modelfit.preset(vdd)}"
    return modelfit.deck("oscillator noise at the cycle's bias points", body, "\n".join(lines), extra=extra)


def loop_noise_deck(vdd, vctrl):
    """Pump with both switches on, its bias and the filter, vctrl held at the lock point.

    The oscillator core is held off and loads ivco as in the loop.
    """
    body = f"""vsupply   vdd 0 dc {vdd}
vground   vss 0 0
{modelfit.drive("en_bias", vdd)}
{modelfit.drive("en_vco", 0.0)}
{modelfit.drive("en_cp", vdd)}
{modelfit.drive("up", vdd)}
{modelfit.drive("upb", 0.0)}
{modelfit.drive("dn", vdd)}
{modelfit.drive("dnb", 0.0)}
vhold     vctrl 0 dc {vctrl:.5f} ac 1
hsense    out 0 vhold 1
{modelfit.blocks(("xbias", "xcoil", "xcore", "xvaractor", "xpump", "xfilter"))}
"""
    control = (f"set filetype=ascii\nnoise v(out) vhold {NOISE_SWEEP} 1\n"
               "write loop_noise.raw noise1.all")
    extra = f".option sparse\n{modelfit.preset(vdd)}"
    return modelfit.deck("pump, bias and filter noise into vctrl", body, control, extra=extra)


# ================================================================ sources
def oscillator_sources(folder, bias_phases, isf_phases, isf_values, carrier, count=BIAS_POINTS):
    """Phase-velocity noise density of each oscillator group at the sweep's frequencies.

    isf_values is the measured sensitivity at p in rad/C. The sensitivity at n
    is the same curve half a cycle on, because the tank is symmetric.
    """
    h_p = periodic(isf_phases, isf_values, bias_phases)
    h_n = periodic(isf_phases, isf_values, np.asarray(bias_phases) + math.pi)
    powers, frequency = {}, None
    for index in range(count):
        for output in OUTPUTS:
            found, devices = read_noise_raw(Path(folder) / f"osc_noise_{index:02d}_{output}.raw")
            if frequency is None:
                frequency = found
            elif found.shape != frequency.shape or not np.allclose(found, frequency):
                raise NoiseError(f"bias point {index} has another frequency sweep")
            for device, density in devices.items():
                powers.setdefault(device, {}).setdefault(output, []).append(density ** 2)
    white_index = int(np.argmin(np.abs(np.log(frequency / carrier))))
    groups = {}
    for device, rows in powers.items():
        if any(len(rows.get(output, ())) != count for output in OUTPUTS):
            raise NoiseError(f"{device} is missing from a bias point")
        velocity = oscillator_velocity(h_p, h_n, rows["p"], rows["n"], rows["sum"], white_index)
        name = group_of(device, OSC_GROUPS)
        groups[name] = groups.get(name, 0.0) + velocity
    return frequency, groups


def loop_sources(path):
    """Noise power density of each loop group's current into vctrl, A^2/Hz."""
    frequency, devices = read_noise_raw(path)
    groups = {}
    for device, density in devices.items():
        name = group_of(device, LOOP_GROUPS)
        groups[name] = groups.get(name, 0.0) + density ** 2
    return frequency, groups


def on_grid(frequency, density, grid):
    """A density sampled on the sweep, interpolated in log-log onto the band grid."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


# ================================================================ reference-side edges
# refbuf's stages from its input to out, which change in turn on a rising clk_ref
REFBUF_CELL   = Path(__file__).resolve().parents[2] / "circuits" / "refbuf.spice"
REFBUF_PATH   = (("s1", "fall"), ("s2", "rise"), ("o1", "fall"), ("out", "rise"))
EDGE_PERIOD   = 8e-9
EDGE_FIRST    = 1e-9


def stage_devices(cell, nodes):
    """Transistors of a cell whose drain is each of the given nodes."""
    found = {node: [] for node in nodes}
    for line in Path(cell).read_text().splitlines():
        words = line.split("$", 1)[0].split()
        if len(words) >= 6 and words[0].lower().startswith("x") and "fet" in words[5]:
            if words[1] in found:
                found[words[1]].append(words[0].lower())
    empty = [node for node, devices in found.items() if not devices]
    if empty:
        raise NoiseError(f"{Path(cell).name}: no transistor drives {', '.join(empty)}")
    return found


def _refbuf_node(node):
    return "ref" if node == "out" else f"xrefbuf.{node}"


def refbuf_body(vdd, level, load=True):
    """refbuf from a 50 ohm source; with load, it drives the PFD as in the loop."""
    names = ("xrefbuf", "xpfd") if load else ("xrefbuf",)
    return f"""vsupply   vdd 0 dc {vdd}
vground   vss 0 0
vrefsrc   refsrc 0 dc {level:.6f} ac 1
rrefsrc   refsrc clk_ref {modelfit.CLOCK_OHM}
{modelfit.drive("en_div", vdd)}
{modelfit.drive("fbk", 0.0) if load else ""}
{modelfit.drive("en_cp", vdd) if load else ""}
{modelfit.blocks(names)}
"""


def refbuf_edge_deck(vdd):
    """Two clock cycles of refbuf driving the PFD, for each stage's slew."""
    nodes = " ".join(f"v({_refbuf_node(node)})" for node, _ in REFBUF_PATH)
    edge = modelfit.EDGE
    body = refbuf_body(vdd, 0.0).replace(
        " ac 1\n", f" ac 1 pulse(0 {vdd} {EDGE_FIRST:.4e} {edge:.4e} {edge:.4e} "
                   f"{EDGE_PERIOD / 2 - edge:.4e} {EDGE_PERIOD:.4e})\n")
    control = (f"tran 1p {EDGE_FIRST + 1.5 * EDGE_PERIOD:.6e} 0 2p\n"
               f"wrdata refbuf_edges.txt v(clk_ref) {nodes}")
    return modelfit.deck("refbuf slews", body, control)


def refbuf_sweep_deck(vdd, low, high, points, name):
    """DC sweep of clk_ref without the PFD, whose flops slow every point's solution."""
    step = (high - low) / (points - 1)
    control = f"dc vrefsrc {low:.6f} {high:.6f} {step:.7f}\nwrdata {name} v(ref)"
    return modelfit.deck("refbuf switching point", refbuf_body(vdd, low, load=False), control)


def refbuf_noise_deck(vdd, trip):
    """refbuf driving the PFD, held at its switching point, .noise at each stage's output."""
    lines = ["set filetype=ascii"]
    for node, _ in REFBUF_PATH:
        lines += [f"noise v({_refbuf_node(node)}) vrefsrc {PATH_SWEEP} 1",
                  f"write refbuf_noise_{node}.raw noise1.all", "destroy all"]
    return modelfit.deck("refbuf noise at the switching point", refbuf_body(vdd, trip),
                         "\n".join(lines), extra=".option sparse")


def switching_input(level, output, target):
    """Input level where a swept output crosses target, first crossing."""
    level, output = np.asarray(level, dtype=float), np.asarray(output, dtype=float)
    above = output >= target
    change = np.nonzero(above[1:] != above[:-1])[0]
    if change.size == 0:
        raise NoiseError("the swept output never crosses the switching level")
    index = change[0]
    return float(level[index] + (target - output[index]) / (output[index + 1] - output[index])
                 * (level[index + 1] - level[index]))


def edge_slew(time, value, level, edge, after):
    """Slope in V/s at the first crossing of level in the given direction after a time."""
    try:
        times = measure.crossings(time, value, level, edge)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from None
    times = times[times > after]
    if times.size == 0:
        raise NoiseError(f"no {edge} edge after {after:g} s")
    slope = np.gradient(np.asarray(value, dtype=float), np.asarray(time, dtype=float))
    result = abs(float(np.interp(times[0], time, slope)))
    if not result > 0:
        raise NoiseError("an edge has no slope")
    return result


def stage_jitter(frequency, densities, slew):
    """Timing jitter of one stage: its own output noise voltage over its slew rate."""
    power = np.sum([np.asarray(density) ** 2 for density in densities], axis=0)
    return math.sqrt(integrate(frequency, power)) / slew


# ================================================================ runs
def lock_point(params, temp, vdd, ratio=modelfit.MODULUS):
    """Band, vctrl and loop values at the lock point, from the fitted model's parameters."""
    target = ratio * params["ref_hz"]
    middle = oscillator.control_levels(vdd)["mid"]
    band = min(range(32), key=lambda code: abs(model.osc_freq(params, code, middle, temp, vdd) - target))
    levels = np.linspace(params["osc_points"][0], params["osc_points"][-1], 801)
    tuning = np.array([model.osc_freq(params, band, level, temp, vdd) for level in levels])
    if np.any(np.diff(tuning) <= 0) or not tuning[0] <= target <= tuning[-1]:
        raise NoiseError(f"band {band} does not tune through {target / 1e9:.4f} GHz")
    vctrl = float(np.interp(target, tuning, levels))
    resistance, c1, c2 = params["filter"]
    resets = sorted(params["reset_s"])
    return {
        "band": band, "vctrl": vctrl, "ratio": ratio, "reference_hz": params["ref_hz"], "carrier_hz": target,
        "icp": min(model.pump_current(params, vctrl, temp, vdd)),
        "kvco": model.local_kvco(params, band, vctrl, temp, vdd),
        "r": resistance, "c1": c1, "c2": c2 + model.cvar(params, vctrl), "isolation": params["isolation"],
        "reset_s": float(np.interp(temp, [row[0] for row in resets], [row[1] for row in resets])),
    }


def measure_isf(folder, vdd, lock, inductance):
    """ISF at p in rad/C, its normalised figures, linearity and the cycle's bias points."""
    folder = Path(folder)
    deck, kicks = isf_deck(vdd, lock["band"], lock["vctrl"], 1.0 / lock["carrier_hz"])
    spice.run(deck, "noise_isf", folder)
    reference = spice.read_table(folder / "isf_reference.txt")
    kicked = spice.read_table(folder / "isf_kicked.txt")
    double = spice.read_table(folder / "isf_double.txt")
    for name, table in (("reference", reference), ("kicked", kicked), ("double", double)):
        missing = [key for key in ("time", "vdiff", "v(p)", "v(n)") if key not in table]
        if missing:
            raise NoiseError(f"isf_{name}.txt lacks {missing[0]}")
    phases, steps = phase_steps(reference["time"], reference["vdiff"], kicked["time"], kicked["vdiff"], kicks)
    _, doubled = phase_steps(reference["time"], reference["vdiff"], double["time"], double["vdiff"],
                             kicks[:LINEAR_KICKS])
    departure, worst = linearity(steps[:LINEAR_KICKS], doubled)

    time = reference["time"]
    late = time >= time[-1] - 2e-9
    amplitude = 0.5 * (np.max(reference["v(p)"][late]) - np.min(reference["v(p)"][late]))
    rises = measure.crossings(time, reference["vdiff"], 0.0, "rise")
    frequency = (rises.size - 1) / (rises[-1] - rises[0]) if rises.size > 2 else 0.0
    if not frequency > 0:
        raise NoiseError("the reference run did not oscillate")
    charge = tank_charge(frequency, amplitude, inductance)
    sensitivity = steps / KICK_CHARGE
    figures = isf_figures(phases, sensitivity * charge)
    bias = bias_points(time, reference["v(p)"], reference["v(n)"], reference["vdiff"])
    return {"phases": phases, "sensitivity": sensitivity, "q_max": charge, "amplitude": amplitude,
            "frequency": frequency, "linearity": departure, "linearity_phase": phases[worst],
            "bias": bias, **figures}


def measure_oscillator(folder, vdd, lock, isf):
    folder = Path(folder)
    phases, held_p, held_n = isf["bias"]
    spice.run(osc_noise_deck(vdd, lock["band"], lock["vctrl"], held_p, held_n), "noise_osc", folder)
    return oscillator_sources(folder, phases, isf["phases"], isf["sensitivity"], lock["carrier_hz"])


def measure_loop(folder, vdd, lock):
    spice.run(loop_noise_deck(vdd, lock["vctrl"]), "noise_loop", folder)
    return loop_sources(Path(folder) / "loop_noise.raw")


def measure_refbuf(folder, vdd, points=451, fine_points=201):
    """Timing jitter of a refbuf edge, the root sum of its stages' own."""
    folder = Path(folder)
    spice.run(refbuf_sweep_deck(vdd, 0.0, vdd, points, "refbuf_coarse.txt"), "noise_refbuf_coarse", folder)
    data = spice.read_table(folder / "refbuf_coarse.txt")
    coarse = switching_input(data["v-sweep"], data["v(ref)"], 0.5 * vdd)
    step = vdd / (points - 1)
    spice.run(refbuf_sweep_deck(vdd, coarse - 2 * step, coarse + 2 * step, fine_points, "refbuf_fine.txt"),
              "noise_refbuf_fine", folder)
    data = spice.read_table(folder / "refbuf_fine.txt")
    trip = switching_input(data["v-sweep"], data["v(ref)"], 0.5 * vdd)

    spice.run(refbuf_edge_deck(vdd), "noise_refbuf_edges", folder)
    edges = spice.read_table(folder / "refbuf_edges.txt")
    spice.run(refbuf_noise_deck(vdd, trip), "noise_refbuf", folder)
    devices = stage_devices(REFBUF_CELL, [node for node, _ in REFBUF_PATH])
    stages = {}
    for node, edge in REFBUF_PATH:
        frequency, found = read_noise_raw(folder / f"refbuf_noise_{node}.raw")
        own = [density for device, density in found.items()
               if any(device.startswith(f"xrefbuf.{name}.") for name in devices[node])]
        if len(own) != len(devices[node]):
            raise NoiseError(f"refbuf stage {node}: {len(own)} of {len(devices[node])} devices reported")
        slew = edge_slew(edges["time"], edges[f"v({_refbuf_node(node)})"], 0.5 * vdd, edge, EDGE_FIRST / 2)
        stages[node] = stage_jitter(frequency, own, slew)
    return math.sqrt(sum(value ** 2 for value in stages.values())), stages, trip


def budget(grid, lock, osc, loop, edge_jitter):
    """L(f) at the output of every source, shaped by the closed loop at the lock point."""
    gain = model.open_loop(grid, lock["icp"], lock["kvco"], lock["ratio"], lock["r"], lock["c1"], lock["c2"],
                           lock["isolation"])
    error, closed = transfers(gain)
    duty = lock["reset_s"] * lock["reference_hz"]
    spectra = {}
    frequency, groups = osc
    for name, velocity in groups.items():
        if name != BENCH:
            free = oscillator_ssb(grid, on_grid(frequency, velocity, grid))
            spectra[f"oscillator_{name}"] = free * np.abs(error) ** 2
    frequency, groups = loop
    groups = dict(groups)
    if "pump_units" in groups:
        groups["pump"] = groups.get("pump", 0.0) + groups.pop("pump_units")
    for name in ("pump", "bias", "filter_resistor"):
        if name not in groups:
            raise NoiseError(f"the loop deck reported no {name} noise")
        # the pump and its bias reach vctrl only while both switches are on
        scale = 1.0 if name == "filter_resistor" else duty
        power = scale * on_grid(frequency, groups[name], grid)
        key = "pump_bias" if name == "bias" else name
        spectra[key] = current_ssb(power, lock["icp"], lock["ratio"], closed)
    for name, jitter in edge_jitter.items():
        spectra[name] = edge_ssb(jitter, lock["reference_hz"], lock["ratio"], closed)
    return spectra


# ================================================================ fractional mode
FRACTIONAL_ORDER   = 3
FRACTIONAL_SCALE   = 10.0        # a^2: R times a, Icp over a^2
FRACTION_BITS      = 24
FRACTION_STEPS     = 8192        # divider cycles of each modulator run
SPREAD_LIMIT       = 8.0         # oscillator periods, beyond any MASH of order 4 or less
# fractions of the on-time search, fixed so every run reads the same sequences
FRACTIONS          = (0.0625, 0.1, 0.1875, 0.25, 0.3, 0.375, 0.5, 0.6, 0.7, 0.8125, 0.9, 0.9375)


def quantization_phase(frequency, reference, order):
    """Two-sided phase noise of an order-L modulator at the divider, rad^2/Hz of oscillator phase."""
    frequency = np.asarray(frequency, dtype=float)
    if not (isinstance(order, int) and order >= 1):
        raise NoiseError("the modulator's order must be a whole number of at least 1")
    if not (math.isfinite(reference) and reference > 0) or np.any(~np.isfinite(frequency)):
        raise NoiseError("the reference and the frequencies must be finite, the reference positive")
    shaping = (2 * np.sin(math.pi * frequency / reference)) ** (2 * (order - 1))
    return (2 * math.pi) ** 2 / (12 * reference) * shaping


def mash_sequence(fraction, order, steps=FRACTION_STEPS, bits=FRACTION_BITS):
    """Modulus offsets of a MASH 1-1-...-1 modulator, one a divider cycle, from empty accumulators."""
    if not (isinstance(order, int) and 1 <= order <= 4):
        raise NoiseError("the MASH order must be 1 to 4")
    size = 1 << bits
    word = int(round(fraction * size))
    if not 0 <= word < size:
        raise NoiseError(f"fraction {fraction!r} is not in [0, 1)")
    sums = [0] * order
    carries = np.zeros((order, steps), dtype=np.int64)
    for step in range(steps):
        feed = word
        for stage in range(order):
            total = sums[stage] + feed
            carries[stage, step] = total >> bits
            sums[stage] = total & (size - 1)
            feed = sums[stage]

    # each later stage's carry goes through (1 - z^-1) once more
    output = carries[0].copy()
    for stage in range(1, order):
        term = carries[stage]
        for _ in range(stage):
            term = np.diff(term, prepend=0)
        output += term
    return output


def phase_spread(offsets, fraction):
    """Feedback edge's phase error in oscillator periods, about its mean, from a modulus sequence."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise NoiseError("a modulus sequence needs two or more finite values")
    phase = np.cumsum(offsets - fraction)
    if np.max(np.abs(phase)) > SPREAD_LIMIT:
        raise NoiseError("the modulus sequence drifts from the fraction")
    return phase - np.mean(phase)


def mean_on_time(spread, period, reset):
    """Mean time that a pump branch is on in a reference cycle: the reset pulse and the phase error."""
    spread = np.asarray(spread, dtype=float)
    if spread.size == 0 or not np.all(np.isfinite(spread)):
        raise NoiseError("the phase spread is empty or not finite")
    if not (period > 0 and reset >= 0):
        raise NoiseError("the period must be positive and the reset pulse not negative")
    return reset + period * float(np.mean(np.abs(spread)))


def worst_on_time(order, period, reset, fractions=FRACTIONS):
    """Longest mean on-time over the fractions, and the fraction that gave it."""
    times = {fraction: mean_on_time(phase_spread(mash_sequence(fraction, order), fraction), period, reset)
             for fraction in fractions}
    fraction = max(sorted(times), key=lambda key: times[key])
    return times[fraction], fraction


def fractional_lock(lock, scale=FRACTIONAL_SCALE):
    """The fractional setting: R times a, Icp over a^2, every capacitance as in integer mode."""
    if not scale > 0:
        raise NoiseError("the setting's scale must be positive")
    return {**lock, "r": lock["r"] * math.sqrt(scale), "icp": lock["icp"] / scale}


def resistor_current(power, frequency, resistance, c1, scale):
    """A filter resistor's noise current into vctrl, rescaled to the resistor times a.

    The current is the resistor's noise voltage over its branch to C1, so
    4kTR is taken back out at the integer setting and put in at a R.
    """
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    a = math.sqrt(scale)
    branch = np.abs(resistance + 1 / (1j * omega * c1)) ** 2
    scaled = np.abs(a * resistance + 1 / (1j * omega * c1)) ** 2
    return np.asarray(power, dtype=float) * a * branch / scaled


def fractional_budget(grid, lock, osc, loop, edge_jitter, order=FRACTIONAL_ORDER, scale=FRACTIONAL_SCALE,
                      on_time=None):
    """L(f) of every source in fractional mode, and the setting that shaped it.

    The output units' own noise falls with the units that stay on; everything
    that reaches the output through them (the rest of the pump and its bias)
    falls with the square of the current. The pump's noise flows for the
    mean on-time rather than the reset pulse alone.
    """
    setting = fractional_lock(lock, scale)
    if on_time is None:
        on_time, _ = worst_on_time(order, 1.0 / lock["carrier_hz"], lock["reset_s"])
    setting["reset_s"] = on_time
    frequency, groups = loop
    for name in ("pump_units", "pump", "bias", "filter_resistor"):
        if name not in groups:
            raise NoiseError(f"the loop deck reported no {name} noise")
    scaled = {
        "pump": groups["pump_units"] / scale + groups["pump"] / scale ** 2,
        "bias": groups["bias"] / scale ** 2,
        "filter_resistor": resistor_current(groups["filter_resistor"], frequency, lock["r"], lock["c1"], scale),
    }
    spectra = budget(grid, setting, osc, (frequency, scaled), edge_jitter)
    gain = model.open_loop(grid, setting["icp"], setting["kvco"], setting["ratio"], setting["r"], setting["c1"],
                           setting["c2"], setting["isolation"])
    _, closed = transfers(gain)
    spectra["modulator"] = quantization_phase(grid, lock["reference_hz"], order) * np.abs(closed) ** 2
    return spectra, setting
