# ---------------------------------------------------------------------------
# lock.py : lock judgement of a closed-loop transient
# ---------------------------------------------------------------------------
import re

import numpy as np

from .measure import MeasureError, crossings

CYCLES = 20          # reference cycles judged at the end of the run
EDGE_WINDOW = 25e-12 # feedback edge to reference edge, either sign
VCTRL_MOVE = 5e-3    # spread of vctrl sampled once a cycle
SAMPLE_SPAN = (1.5e-9, 0.5e-9)  # vctrl is averaged over this span ahead of each reference edge


def judge(t, ref, fb, vctrl, vdd, cycles=CYCLES):
    """Lock figures over the last reference cycles of a run.

    Every rising feedback edge in the judged span must pair with exactly one
    rising reference edge within EDGE_WINDOW, and vctrl, averaged once a
    cycle ahead of the reference edge, must spread less than VCTRL_MOVE. The
    average rejects the oscillator's ripple on vctrl, which a single sample
    would alias.
    """
    t = np.asarray(t, dtype=float)
    for name, wave in (("ref", ref), ("fb", fb), ("vctrl", vctrl)):
        if np.shape(wave) != t.shape:
            raise MeasureError(f"{name} has {np.size(wave)} points against {t.size} times")
    if not vdd > 0:
        raise MeasureError("vdd must be positive")

    ref_edges = crossings(t, ref, vdd / 2, "rise")
    fb_edges = crossings(t, fb, vdd / 2, "rise")
    if ref_edges.size < cycles + 2:
        raise MeasureError(f"only {ref_edges.size} reference edges; the run is too short to judge")
    period = np.median(np.diff(ref_edges))
    judged = ref_edges[-cycles:]
    start, stop = judged[0] - period / 2, judged[-1] + period / 2
    if stop > t[-1]:
        judged = ref_edges[-cycles - 1:-1]
        start, stop = judged[0] - period / 2, judged[-1] + period / 2
    fb_judged = fb_edges[(fb_edges >= start) & (fb_edges < stop)]

    # A missing or extra feedback edge counts as a whole period of error
    if fb_judged.size == judged.size:
        errors = fb_judged - judged
    else:
        errors = np.array([period])
    worst = float(np.max(np.abs(errors)))

    samples = np.array([_mean(t, vctrl, edge - SAMPLE_SPAN[0], edge - SAMPLE_SPAN[1]) for edge in judged])
    move = float(np.max(samples) - np.min(samples))

    locked = int(worst <= EDGE_WINDOW and move < VCTRL_MOVE)
    return {
        "locked": locked,
        "edge_error_ps": worst * 1e12,
        "mean_error_ps": float(np.mean(errors)) * 1e12,
        "vctrl_move_mv": move * 1e3,
        "vctrl_v": float(np.mean(samples)),
    }


def _mean(t, v, start, stop):
    """Time average of v from start to stop."""
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, t, v)))


# ---------------------------------------------------------------------------
# Edge errors a reference cycle
# ---------------------------------------------------------------------------
HELD_CYCLES = 10     # cycles the loop holds EDGE_WINDOW before a step


def cycle_errors(ref_edges, fb_edges, period):
    """Feedback edge minus reference edge for each reference edge.

    The nearest feedback edge gives the error. count holds the feedback
    edges inside half a period either side, which is one in every cycle
    without a slip.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not period > 0:
        raise MeasureError("the reference period must be positive")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("no reference or no feedback edge to pair")
    for name, edges in (("reference", ref_edges), ("feedback", fb_edges)):
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"{name} edges must be finite and rise")
    nearest = np.clip(np.searchsorted(fb_edges, ref_edges), 1, max(fb_edges.size - 1, 1))
    before = fb_edges[nearest - 1]
    after = fb_edges[np.minimum(nearest, fb_edges.size - 1)]
    chosen = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    low = np.searchsorted(fb_edges, ref_edges - period / 2, side="left")
    high = np.searchsorted(fb_edges, ref_edges + period / 2, side="left")
    return chosen - ref_edges, high - low


def held_before(ref_edges, errors, counts, step_at, cycles=HELD_CYCLES, window=EDGE_WINDOW):
    """Cycles held within window just before step_at, and the worst error of the last cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if not ref_edges.shape == errors.shape == counts.shape:
        raise MeasureError("edges, errors and counts differ in length")
    ahead = np.nonzero(ref_edges < step_at)[0]
    if ahead.size < cycles:
        raise MeasureError(f"only {ahead.size} reference cycles before the step, {cycles} are judged")
    good = (np.abs(errors[ahead]) <= window) & (counts[ahead] == 1)
    held = 0
    for ok in good[::-1]:
        if not ok:
            break
        held += 1
    last = ahead[-cycles:]
    worst = np.where(counts[last] == 1, np.abs(errors[last]), np.inf)
    return held, float(np.max(worst))


TRACE_HEADER = "ref_edge_s,error_s"


def write_trace(path, ref_edges, errors):
    """Step trace, one row a reference cycle."""
    rows = [TRACE_HEADER] + [f"{edge:.6e},{error:.6e}" for edge, error in zip(ref_edges, errors)]
    with open(path, "w") as handle:
        handle.write("\n".join(rows) + "\n")


def read_trace(path):
    """Reference edges and errors from a step trace."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != TRACE_HEADER:
        raise MeasureError(f"{path} lacks the header {TRACE_HEADER}")
    try:
        rows = np.array([[float(word) for word in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a row that is not two numbers") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 2:
        raise MeasureError(f"{path} holds no rows of two numbers")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: values must be finite and edges must rise")
    return rows[:, 0], rows[:, 1]


# ---------------------------------------------------------------------------
# Oscillator drift at fixed vctrl
# ---------------------------------------------------------------------------
DRIFT_EDGES = 200    # oscillator cycles the ramp is fitted over, at least


def oscillator_drift(data, vdd, gain, start, clock="v(ck_div)", minimum=DRIFT_EDGES):
    """Frequency ramp of the oscillator at fixed vctrl after start, in Hz/s.

    The cycles counted from the first edge after start, less those that
    vctrl's own movement explains through the local gain (Hz/V), are fitted
    with a quadratic in time, whose doubled square term is the ramp. Counting
    cycles keeps every edge in the fit, where frequencies a window would
    each carry two edges' error.
    """
    missing = [name for name in ("time", clock, "v(vctrl)") if name not in data]
    if missing:
        raise MeasureError(f"the drift run holds no {', '.join(missing)}")
    if not (np.isfinite(gain) and gain != 0):
        raise MeasureError("the local gain must be finite and non-zero")
    time = np.asarray(data["time"], dtype=float)
    vctrl = np.asarray(data["v(vctrl)"], dtype=float)
    if vctrl.shape != time.shape:
        raise MeasureError(f"vctrl has {vctrl.size} points against {time.size} times")

    edges = crossings(time, data[clock], vdd / 2, "rise")
    edges = edges[edges >= start]
    if edges.size < minimum:
        raise MeasureError(f"only {edges.size} oscillator edges after {start * 1e9:.0f} ns, "
                           f"{minimum} are needed")

    # cycles at fixed vctrl
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (vctrl[1:] + vctrl[:-1]) / 2)))
    moved = gain * (np.interp(edges, time, area) - np.interp(edges[0], time, area))
    held = np.arange(edges.size) - moved

    span = (edges - edges[0]) * 1e6
    curve = np.polyfit(span, held, 2)
    return float(2 * curve[0] * 1e12)


# ---------------------------------------------------------------------------
# Figures a bench printed
# ---------------------------------------------------------------------------
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def bench_figures(path, needed=()):
    """The 'name = number' lines of a bench's log, each needed name present."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasureError(f"{path} holds no {', '.join(missing)}; the bench did not finish")
    return figures
