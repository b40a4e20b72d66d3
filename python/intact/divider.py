# ---------------------------------------------------------------------------
# divider.py : divider chain decks, counting and top-speed search
# ---------------------------------------------------------------------------
import math
import os
import select
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from intact import corner, cpu_seconds, run_folder, spice
from intact.measure import MeasureError, crossings

# ---------------------------------------------------------------- sweep
LOW_GHZ = 3.0
HIGH_GHZ = 8.0
STEPS = 7
# A chain that passes every probe up to HIGH_GHZ is searched again from there up to
# CEILING_GHZ. One that passes there too is reported as a bound, flagged by fmax_bound.
CEILING_GHZ = 12.0
# N = 31 is searched around the N = 32 result to save CPU, over the whole range if it fails there
NEAR_GHZ = 0.3
NEAR_STEPS = 4
POWER_GHZ = 4.0
MODULI = (32, 31)
LOWEST = 28

# ---------------------------------------------------------------- transient
FRAMES = 3              # feedback periods that must each hold exactly N input cycles
START_FRAMES = 0.25     # edges before this are left out, the core settles meanwhile
# A correct divider's next edge comes one frame after the last. The look after each
# due edge comes two input cycles later, so a missing edge is judged there, not a
# quarter frame on.
IDLE_FRAMES = 1.05
FIRST_CHECK_FRAMES = 1.5
CHECK_FRAMES = 0.25     # the run is halted and judged at least this often
LAST_CHECK_FRAMES = 5.0
POWER_FRAMES = 1
SAMPLES_PER_CYCLE = 50
SESSION_TIMEOUT = 300

# ---------------------------------------------------------------- modulus sweep
# Every ratio once, a change every divider cycle, both largest steps among them
SWEEP = (36, 28, 36, 29, 35, 30, 34, 31, 33, 32)
LEAD = 32
# pll_ctrl's clock-to-output delays of the modulus port from fb, slow and fast,
# taken in turn from cycle to cycle (routed block, bench flow, design run of e8062bc)
SLOW_OUTPUT_S = 2.3265e-9
FAST_OUTPUT_S = 0.621e-9
OUTPUT_DELAYS = (SLOW_OUTPUT_S, FAST_OUTPUT_S)
# buf_2's own delay into the port's route at tt, taken off the source's edges so
# that the port itself changes near fb plus the output delay
DRIVER_S = 130e-12
# the counters take the modulus at this q4 rising edge after the one that launches fb, and the next two
LOAD_EDGE = 3
# a modulus given after fb's rising edge sets the divider cycle that this edge begins
LATENCY_CYCLES = 0
SWEEP_SAMPLES = 25      # a cycle; counting needs fewer than the speed search

# ---------------------------------------------------------------- drive and loads
SWING = 0.625           # each side, 1.25 V peak differential
COMMON_MODE = 0.42      # of VDD, as the oscillator's start-up preset
SOURCE_OHM = 50
CLK_OUT_LOAD = 50e-15
FB_LOAD = 10e-15
WIRE_F_PER_UM = 0.15e-15
ROUTES_UM = {"ck_div": 20, "mc": 20, "q4": 30, "s0": 20, "fb": 50,
             "ring0": 30, "ring1": 30, "ring1b": 30, "ring3": 30,
             "mod0": 100, "mod1": 100, "mod2": 100, "mod3": 100}
MODULUS_BITS = 4
LOGIC_EDGE = 50e-12
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HALT_NOTES = ("doAnalyses: Too many iterations without convergence", "doAnalyses: pause requested")
SAVES = ("v(sp)", "v(sn)", "v(fb)", "v(mc)", "v(q4)", "v(ck_div)", "v(xpresc.a)", "i(vdivider)")


class CountError(ValueError):
    pass


# ---------------------------------------------------------------- counting
def frame_counts(time_s, drive, fb, level, start=0.0):
    """Input cycles in each feedback period after start.

    drive is the differential input, counted at its rising zero crossings; fb is
    counted at its rising crossings of level. Both ends of every period are moved
    by the same amount to sit midway between input crossings, so a fixed latency
    never splits a cycle.
    """
    time_s = np.asarray(time_s, dtype=float)
    try:
        inputs = crossings(time_s, drive, 0.0, "rise")
        edges = crossings(time_s, fb, level, "rise")
    except MeasureError as error:
        raise CountError(str(error)) from None
    if inputs.size < 4:
        raise CountError(f"only {inputs.size} input cycles")
    periods = np.diff(inputs)
    period = float(np.median(periods))
    if np.any(np.abs(periods - period) > 0.1 * period):
        raise CountError("input cycles are not even; the drive is garbled")
    edges = edges[(edges >= start) & (edges > inputs[0] + period) & (edges < inputs[-1] - period)]
    if edges.size < 2:
        return []
    phase = ((edges[0] - inputs[0]) / period) % 1.0
    shift = (0.5 - phase) * period
    return [int(np.count_nonzero((inputs > first + shift) & (inputs <= second + shift)))
            for first, second in zip(edges[:-1], edges[1:])]


def counts_correctly(counts, modulus, frames=FRAMES):
    """Every counted period holds exactly modulus cycles, over enough periods."""
    return len(counts) >= frames and all(count == modulus for count in counts)


def bisect(passes, low, high, steps):
    """Highest passing frequency in steps halvings of low..high, or None.

    low is tested only when no higher point passes.
    """
    if not (steps >= 1 and high > low):
        raise ValueError("bisection needs steps >= 1 and high > low")
    good, bad = None, high
    floor = low
    for _ in range(steps):
        middle = 0.5 * (floor + bad)
        if passes(middle):
            good = floor = middle
        else:
            bad = middle
    if good is None and passes(low):
        good = low
    return good


def top_probe(low, high, steps):
    """Highest frequency that bisect can return for low..high."""
    return high - (high - low) / 2**steps


def search(passes, low, high, steps, ceiling=CEILING_GHZ):
    """Highest passing frequency and whether it is only a lower bound.

    When the top probe of low..high passes, the limit lies above high, so high..ceiling
    is bisected in the same number of steps. A pass at the top probe below the ceiling
    is a bound.
    """
    # bisect's midpoints and top_probe round differently, hence the slack
    slack = 1e-9 * high
    found = bisect(passes, low, high, steps)
    if found is None or found < top_probe(low, high, steps) - slack:
        return found, False
    if high >= ceiling:
        return found, True
    above = bisect(passes, high, ceiling, steps)
    if above is None:
        return found, False
    return above, above >= top_probe(high, ceiling, steps) - slack


# ---------------------------------------------------------------- deck
def standard_cells():
    """The kit's standard-cell netlist, for the drivers of the modulus bits."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    if not path.is_file():
        raise CountError(f"{path} does not exist, so the modulus bits have no driver")
    return path


def modulus_bits(n):
    """Modulus code of a division ratio, LSB first."""
    code = n - LOWEST
    if not 0 <= code <= 8:
        raise ValueError(f"N = {n} is outside {LOWEST} to {LOWEST + 8}")
    return [(code >> bit) & 1 for bit in range(MODULUS_BITS)]


def deck_text(vdd):
    wires = "\n".join(f"cw_{net:<7} {net:<7} 0 {length * WIRE_F_PER_UM:.4g}"
                      for net, length in ROUTES_UM.items())
    drivers = "\n".join(
        f"vmod{bit}     mod{bit}_in 0 pwl(0 {level * vdd} 1 {level * vdd})\n"
        f"xmod{bit}     mod{bit}_in 0 0 vdd vdd mod{bit} sky130_fd_sc_hd__buf_2"
        for bit, level in enumerate(modulus_bits(32)))
    common = COMMON_MODE * vdd
    return f"""* divider chain driven through vco_buffer
{spice.includes()}.include {standard_cells()}
.option method=trap

* supplies, the divider cells on their own source
vsupply   vdd     0 dc {vdd}
vdivider  vdd_div 0 dc {vdd}

* tank drive
vp        sp      0 sin({common:.4f} {SWING} {POWER_GHZ}e9 0 0 0)
vn        sn      0 sin({common:.4f} {SWING} {POWER_GHZ}e9 0 0 180)
rp        sp      p {SOURCE_OHM}
rn        sn      n {SOURCE_OHM}

* modulus bits through the logic's output buffers
{drivers}

* buffer and divider, presc45 behind its supply switch held on
xbuffer   p n ck_div clk_out_p clk_out_n vdd vdd 0 vco_buffer
xdivsw    vdd_div q4 s0 vdd_presc vdd_div 0       div_switch
xpresc    ck_div mc q4 s0 vdd_presc 0             presc45
xswallow  q4 mod0 mod1 ring0 ring1 ring1b ring3 mc vdd_div 0  swallow
xpcount   q4 mod2 mod3 fb ring0 ring1 ring1b ring3 vdd_div 0  pcount

* loads and wires
cload_p   clk_out_p 0 {CLK_OUT_LOAD:.4g}
cload_n   clk_out_n 0 {CLK_OUT_LOAD:.4g}
cload_fb  fb        0 {FB_LOAD:.4g}
{wires}

* counters preset three q4 cycles before fb rises, with no swallow pending
.ic v(ring0)=0 v(ring1)=0 v(xpcount.ring2)={vdd} v(ring3)=0 v(xpcount.ring4)=0
.ic v(xswallow.mcb)={vdd} v(s0)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
.endc
.end
"""


# ---------------------------------------------------------------- ngspice session
class Session:
    """One interactive ngspice that keeps the models loaded between points."""

    def __init__(self, text, name, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.cir").write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", f"{name}.cir"], cwd=self.folder, text=True,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError:
            raise spice.SimulationError("ngspice is not installed") from None
        # select() sees only the raw pipe, so lines are split here rather than by readline
        self.stdout = self.process.stdout.fileno()
        self.pending = ""
        self.command([])

    def command(self, lines):
        self.count += 1
        marker = f"@@done{self.count}"
        for line in lines + [f"echo {marker}"]:
            self.process.stdin.write(line + "\n")
        self.process.stdin.flush()
        text = []
        deadline = time.monotonic() + SESSION_TIMEOUT
        while marker not in text:
            left = deadline - time.monotonic()
            ready, _, _ = select.select([self.stdout], [], [], max(left, 0))
            if not ready:
                raise spice.SimulationError(f"ngspice gave no answer in {SESSION_TIMEOUT} s")
            chunk = os.read(self.stdout, 65536)
            if not chunk:
                raise spice.SimulationError("ngspice stopped in the middle of a command")
            self.pending += chunk.decode(errors="replace")
            *finished, self.pending = self.pending.split("\n")
            self.log.write("".join(line + "\n" for line in finished))
            text += [line.strip() for line in finished]
        text = text[:text.index(marker)]
        self.log.flush()
        if any("condition met: stop" in line for line in text):
            # ngspice reports a halt at a breakpoint in the words of a convergence failure
            text = [line for line in text if line not in HALT_NOTES]
        output = "\n".join(text)
        fault = spice.FATAL.search(output)
        if fault:
            raise spice.SimulationError(f"{fault.group(0).strip()}; see {self.log.name}")
        return output

    def cpu(self):
        """CPU seconds of the live ngspice so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def point_counts(data, freq, modulus, vdd):
    start = START_FRAMES * modulus / freq
    drive = data["v(sp)"] - data["v(sn)"]
    return frame_counts(data["time"], drive, data["v(fb)"], 0.5 * vdd, start)


def verdict(counts, modulus, idle_frames, frames=FRAMES):
    """True once enough periods hold exactly N cycles, False on a wrong or missing period,
    None while the run must go on.

    idle_frames is the time since the last feedback edge, or since counting began, in frames.
    """
    if any(count != modulus for count in counts):
        return False
    if counts_correctly(counts, modulus, frames):
        return True
    if idle_frames > IDLE_FRAMES:
        return False
    return None

# ---------------------------------------------------------------- modulus drive
def hold_modulus(n, vdd):
    """Session lines that hold the modulus bits at N = n."""
    return [f"alter @vmod{bit}[pwl] = [ 0 {level * vdd} 1 {level * vdd} ]"
            for bit, level in enumerate(modulus_bits(n))]


def expected_counts(sequence, lead=LEAD, latency=LATENCY_CYCLES):
    """Input cycles in each divider cycle, from the one whose fb edge gives the first value."""
    if latency < 0:
        raise ValueError("a latency is a whole number of divider cycles, zero or more")
    return ([lead] * latency + list(sequence))[:len(sequence)]


def schedule(first_edge, freq, sequence, delays=OUTPUT_DELAYS, lead=LEAD, latency=LATENCY_CYCLES):
    """Times at which the port takes each value of sequence, and the fb edges they follow.

    Value k is given after the k-th feedback edge from first_edge, each edge placed
    where a correctly counting divider puts it, and delays are used in turn.
    """
    lengths = expected_counts(sequence, lead, latency)
    edges = first_edge + np.concatenate([[0.0], np.cumsum(lengths)]) / freq
    changes = [(edges[k] + delays[k % len(delays)], n) for k, n in enumerate(sequence)]
    return changes, edges


def bit_pwl(changes, bit, vdd, lead=LEAD, shift=DRIVER_S, edge=LOGIC_EDGE):
    """PWL points of one modulus bit's source for the given changes."""
    level = modulus_bits(lead)[bit] * vdd
    points = [(0.0, level)]
    for moment, n in changes:
        start = moment - shift - edge / 2
        if start <= points[-1][0]:
            raise ValueError("modulus changes closer than one logic edge")
        new = modulus_bits(n)[bit] * vdd
        points += [(start, level), (start + edge, new)]
        level = new
    return " ".join(f"{moment:.6e} {volts:.4g}" for moment, volts in points)


def modulus_errors(counts, expected):
    """Divider cycles whose input count differs from the programmed N; a missing cycle is one."""
    if not expected:
        raise CountError("no modulus was programmed")
    return sum(1 for k, n in enumerate(expected) if k >= len(counts) or counts[k] != n)


def setup_margin(time_s, q4, fb, bits, level, load_edge=LOAD_EDGE):
    """Least time from a modulus bit's last change after an fb edge to the q4 edge that loads it.

    fb is launched by the last q4 rising edge before it, and the load edge is the
    load_edge-th q4 rising edge after that one. A change after the load edge gives a
    negative margin.
    """
    rises = crossings(time_s, q4, level, "rise")
    edges = crossings(time_s, fb, level, "rise")
    changes = np.sort(np.concatenate([crossings(time_s, wave, level, edge)
                                      for wave in bits for edge in ("rise", "fall")]))
    margins = []
    for first, second in zip(edges[:-1], edges[1:]):
        launch = np.nonzero(rises < first)[0]
        inside = changes[(changes > first) & (changes < second)]
        if not launch.size or not inside.size or launch[-1] + load_edge >= rises.size:
            continue
        margins.append(rises[launch[-1] + load_edge] - inside[-1])
    if not margins:
        raise CountError("no modulus change between two feedback edges")
    return min(margins)


def output_delays(time_s, fb, bits, level):
    """Least and greatest time from an fb rising edge to the next change of a modulus bit."""
    edges = crossings(time_s, fb, level, "rise")
    delays = []
    for wave in bits:
        for edge in ("rise", "fall"):
            for moment in crossings(time_s, wave, level, edge):
                before = edges[edges < moment]
                if before.size:
                    delays.append(moment - before[-1])
    if not delays:
        raise CountError("no modulus bit changed after a feedback edge")
    return min(delays), max(delays)


def probe(session, folder, freq, modulus, vdd, name, frames=FRAMES):
    """Transient at freq with N = modulus, halted as soon as the verdict is known.

    Returns the verdict, the counts and the table written at the last check.
    """
    common = COMMON_MODE * vdd
    frame = modulus / freq
    step = 1.0 / (SAMPLES_PER_CYCLE * freq)
    stop = LAST_CHECK_FRAMES * frame
    path = Path(folder) / f"{name}.txt"
    check = FIRST_CHECK_FRAMES * frame
    lines = [
        f"alter @vp[sin] = [ {common:.4f} {SWING} {freq:.6e} 0 0 0 ]",
        f"alter @vn[sin] = [ {common:.4f} {SWING} {freq:.6e} 0 0 180 ]",
        *hold_modulus(modulus, vdd),
        "delete all",
        f"stop when time > {check:.5e}",
        f"tran {step:.4e} {stop:.5e} 0 {step:.4e}",
    ]
    while True:
        if path.exists():
            path.unlink()
        session.command(lines + [f"wrdata {path.name} {' '.join(SAVES)}"])
        data = spice.read_table(path)
        missing = [vector for vector in SAVES if vector not in data]
        if missing:
            raise spice.SimulationError(f"{name}: {', '.join(missing)} not written")
        now = data["time"][-1]
        counts = point_counts(data, freq, modulus, vdd)
        edges = crossings(data["time"], data["v(fb)"], 0.5 * vdd, "rise")
        edges = edges[edges >= START_FRAMES * frame]
        last = edges[-1] if edges.size else START_FRAMES * frame
        result = verdict(counts, modulus, (now - last) / frame, frames)
        if result is None and now >= stop * 0.999:
            result = False
        if result is not None:
            session.command(["delete all", "destroy all"])
            return result, counts, data
        # the next look comes just after the next feedback edge is due
        if edges.size:
            check = min(edges[0] + frames * frame, edges[-1] + frame) + 2.0 / freq
        if check <= now:
            check = now + CHECK_FRAMES * frame
        check = min(check, stop)
        lines = ["delete all", f"stop when time > {check:.5e}", "resume"]


def sweep(session, folder, freq, vdd, sequence=SWEEP):
    """Modulus errors of one run through sequence at freq, with the port's delays and setup margin.

    The run holds N = LEAD and halts at the first rising edge of fb after the hold-off.
    From there each value reaches the port at the predicted feedback edge plus an
    output delay.
    """
    frame = LEAD / freq
    step = 1.0 / (SWEEP_SAMPLES * freq)
    level = 0.5 * vdd
    common = COMMON_MODE * vdd
    longest = (2 * LEAD + sum(sequence)) / freq

    # hold-off, then fb low, then its next rising edge
    lead_path = Path(folder) / "sweep_lead.txt"
    write = f"wrdata {lead_path.name} v(fb)"
    session.command([f"alter @vp[sin] = [ {common:.4f} {SWING} {freq:.6e} 0 0 0 ]",
                     f"alter @vn[sin] = [ {common:.4f} {SWING} {freq:.6e} 0 0 180 ]",
                     *hold_modulus(LEAD, vdd), "delete all", f"stop when time > {START_FRAMES * frame:.5e}",
                     f"tran {step:.4e} {longest:.5e} 0 {step:.4e}", write])
    if spice.read_table(lead_path)["v(fb)"][-1] >= level:
        session.command(["delete all", f"stop when v(fb) < {level:.4f}", "resume", write])
    session.command(["delete all", f"stop when v(fb) > {level:.4f}", "resume", write])
    lead = spice.read_table(lead_path)
    edges = crossings(lead["time"], lead["v(fb)"], level, "rise")
    edges = edges[edges >= START_FRAMES * frame]
    now = lead["time"][-1]
    if edges.size != 1 or now - edges[0] > FAST_OUTPUT_S - DRIVER_S - LOGIC_EDGE:
        raise CountError(f"the run-in at N = {LEAD} halted {now * 1e9:.3f} ns with {edges.size}"
                         " feedback edges after its hold-off, not one just before")
    first = float(edges[0])

    changes, predicted = schedule(first, freq, sequence)
    path = Path(folder) / "sweep.txt"
    bits = [f"v(mod{bit})" for bit in range(MODULUS_BITS)]
    session.command([f"alter @vmod{bit}[pwl] = [ {bit_pwl(changes, bit, vdd)} ]"
                     for bit in range(MODULUS_BITS)] + [
        "delete all", f"stop when time > {predicted[-1] + 0.5 * frame:.5e}", "resume",
        f"wrdata {path.name} v(sp) v(sn) v(fb) v(q4) {' '.join(bits)}", "delete all", "destroy all"])
    data = spice.read_table(path)
    counts = frame_counts(data["time"], data["v(sp)"] - data["v(sn)"], data["v(fb)"], level,
                          first - 0.5 / freq)
    waves = [data[name] for name in bits]
    fast, slow = output_delays(data["time"], data["v(fb)"], waves, level)
    margin = setup_margin(data["time"], data["v(q4)"], data["v(fb)"], waves, level)
    return modulus_errors(counts, expected_counts(sequence)), counts, fast, slow, margin


def mc_margin(data, vdd):
    """Least time from mc settling to the core edge that must take it, in s.

    presc45 runs its core on the inverse of ck_div, so it samples mc on the rising edge of
    ck_div on which node a falls; q4 rises just after. The edge that must take an mc change
    is the first such edge after the q4 rise that launched it. mc is settled once it is
    within 10 % of the rail it is heading for; a late mc gives a negative margin.
    """
    t = data["time"]
    rises = crossings(t, data["v(ck_div)"], 0.5 * vdd, "rise")
    samples = []
    for fall in crossings(t, data["v(xpresc.a)"], 0.5 * vdd, "fall"):
        before = rises[rises < fall]
        if before.size:
            samples.append(before[-1])
    samples = np.array(samples)
    launches = crossings(t, data["v(q4)"], 0.5 * vdd, "rise")
    settled = np.concatenate([crossings(t, data["v(mc)"], 0.9 * vdd, "rise"),
                              crossings(t, data["v(mc)"], 0.1 * vdd, "fall")])
    margins = []
    for moment in settled:
        launch = launches[launches < moment]
        if not launch.size:
            continue
        due = samples[samples > launch[-1]]
        if due.size:
            margins.append(due[0] - moment)
    if not margins:
        raise CountError("mc never changed, so its margin cannot be measured")
    return min(margins)


def divider_power(data, vdd):
    """Mean supply power of the divider cells over the last whole feedback period."""
    t = data["time"]
    edges = crossings(t, data["v(fb)"], 0.5 * vdd, "rise")
    if edges.size < 2:
        raise CountError("power needs one whole feedback period")
    keep = (t >= edges[-2]) & (t <= edges[-1])
    return -float(np.trapezoid(data["i(vdivider)"][keep], t[keep]) / (t[keep][-1] - t[keep][0])) * vdd


# Edges that carry a count from ck_div to fb, each launched by the one before it
CHAIN = (("v(ck_div)", "rise"), ("v(xpresc.a)", "fall"), ("v(q4)", "rise"), ("v(fb)", "rise"))


def chain_delay(data, vdd, start=0.0):
    """Mean delay from the ck_div rising edge that launches fb to fb's rising edge, in s.

    Each feedback edge is traced back stage by stage, to the last q4 rise before it, the
    last fall of the core's node a before that and the last ck_div rise before that. Each
    stage is shorter than its own clock's period, which the whole chain is not: from
    ck_div to q4 took 284 ps at tt, more than a 4 GHz period.
    """
    t = data["time"]
    try:
        edges = [crossings(t, data[name], 0.5 * vdd, edge) for name, edge in CHAIN]
    except MeasureError as error:
        raise CountError(str(error)) from None
    delays = []
    for edge in edges[-1][edges[-1] >= start]:
        moment = edge
        for earlier in reversed(edges[:-1]):
            before = earlier[earlier < moment]
            if not before.size:
                moment = None
                break
            moment = before[-1]
        if moment is not None:
            delays.append(edge - moment)
    if len(delays) < 2:
        raise CountError("fewer than two feedback edges to time against ck_div")
    delays = np.array(delays)
    if np.ptp(delays) > 20e-12:
        raise CountError(f"the chain's delay spreads {np.ptp(delays) * 1e12:.1f} ps between frames")
    return float(np.mean(delays))


def fastest_ghz(folder):
    """Oscillator's fastest setting at this corner, from the oscillator package."""
    from intact import oscillator
    if not hasattr(oscillator, "fastest_ghz"):
        raise CountError("intact.oscillator has no fastest_ghz, so the headroom cannot be judged")
    return oscillator.fastest_ghz(folder)


# ---------------------------------------------------------------- bench runs
def measure_delay(folder, vdd, freq=POWER_GHZ * 1e9, modulus=32):
    """Delay from ck_div to fb at freq, from one correctly counting transient, in s."""
    session = Session(deck_text(vdd), "divider_delay", folder)
    try:
        correct, counts, data = probe(session, folder, freq, modulus, vdd, "delay")
    finally:
        session.close()
    if not correct:
        raise CountError(f"the chain does not divide by {modulus} at {freq / 1e9:.3f} GHz: {counts}")
    return chain_delay(data, vdd, START_FRAMES * modulus / freq)


def top_speeds(session, folder, vdd, log, low=LOW_GHZ, high=HIGH_GHZ, steps=STEPS):
    """Highest correctly counting input of each modulus, as {N: (GHz, table, bound)}.

    The first modulus is bisected over low..high (and above it, up to the ceiling); the
    second starts near the first's result.
    """
    best = {}
    for modulus in MODULI:
        passing = {}

        def passes(ghz):
            name = f"n{modulus}_{ghz:.4f}"
            correct, counts, table = probe(session, folder, ghz * 1e9, modulus, vdd, name)
            print(f"N={modulus} f={ghz:.4f} GHz counts={counts} {'pass' if correct else 'fail'}"
                  f" at {table['time'][-1] * ghz * 1e9 / modulus:.2f} frames"
                  f" cpu={session.cpu():.1f} s", file=log, flush=True)
            if correct:
                passing[ghz] = table
            return correct

        found, bound = None, False
        if best:
            centre = best[MODULI[0]][0]
            near = max(low, centre - NEAR_GHZ), min(CEILING_GHZ, centre + NEAR_GHZ)
            found, bound = search(passes, *near, NEAR_STEPS, ceiling=near[1])
        if found is None:
            found, bound = search(passes, low, high, steps)
        if found is None:
            raise CountError(f"N = {modulus} fails even at {low} GHz")
        best[modulus] = (found, passing[found], bound)
    return best


def speed_figures(best, fastest):
    """fmax of the slower modulus, its bound flag and the headroom over fastest (GHz)."""
    if not fastest > 0:
        raise CountError(f"the oscillator's fastest setting is {fastest} GHz")
    slowest = min(best, key=lambda modulus: best[modulus][0])
    figures = {f"fmax{modulus}_ghz": best[modulus][0] for modulus in best}
    figures["fmax_ghz"] = best[slowest][0]
    figures["fmax_bound"] = int(best[slowest][2])
    figures["f_fastest_ghz"] = fastest
    figures["headroom_pct"] = 100.0 * (figures["fmax_ghz"] / fastest - 1.0)
    return figures


def measure(folder, vdd):
    """Every divider figure at the corner of the environment; cpu_s is the caller's."""
    folder = Path(folder)
    fastest = fastest_ghz(folder)
    session = Session(deck_text(vdd), "divider", folder)
    log = open(folder / "divider_points.log", "w")
    try:
        correct, counts, data = probe(session, folder, POWER_GHZ * 1e9, 32, vdd, "power", POWER_FRAMES)
        if not correct:
            raise CountError(f"the chain does not divide by 32 at {POWER_GHZ} GHz: {counts}")
        power_mw = divider_power(data, vdd) * 1e3
        best = top_speeds(session, folder, vdd, log)
        mc_ps = mc_margin(best[31][1], vdd) * 1e12
        # the chain's delay, from the N = 32 power run at 4 GHz
        delay_ps = chain_delay(data, vdd, START_FRAMES * 32 / (POWER_GHZ * 1e9)) * 1e12
        before = session.cpu()
        errors, counts, fast, slow, margin = sweep(session, folder, fastest * 1e9, vdd)
        print(f"sweep at {fastest:.4f} GHz: N = {list(SWEEP)} counted {counts}, {errors} errors,"
              f" output delays {fast * 1e9:.3f} ns to {slow * 1e9:.3f} ns,"
              f" setup margin {margin * 1e9:.3f} ns, cpu={session.cpu() - before:.1f} s",
              file=log, flush=True)
    finally:
        session.close()
        log.close()

    figures = speed_figures(best, fastest)
    figures.update(power_mw=power_mw, mc_margin_ps=mc_ps, delay_ps=delay_ps, modulus_errors=errors,
                   modulus_fast_ns=fast * 1e9, modulus_slow_ns=slow * 1e9, modulus_setup_ns=margin * 1e9)
    return figures


def bench(name, measure, order):
    """Prints, in order, what measure gives at the corner of the environment, and cpu_s."""
    vdd = corner()["vdd"]
    figures = measure(run_folder(), vdd)
    figures["cpu_s"] = cpu_seconds()
    if figures["fmax_bound"]:
        print(f"{name}: every probe up to {CEILING_GHZ:g} GHz passed, so fmax_ghz is a lower bound",
              file=sys.stderr)
    for figure in order:
        value = figures[figure]
        if not math.isfinite(value):
            raise CountError(f"{figure} is not finite")
        print(f"{figure} = {value:.4f}")
