# ---------------------------------------------------------------------------
# cycles.py : divider count and correction sign over a few cycles
# ---------------------------------------------------------------------------
import numpy as np

from .measure import MeasureError

MIN_ERROR = 50e-12    # an offset smaller than this proves no sign
MIN_MOVE = 0.5e-3     # volts the filter charge must move over a corrected span


def divider_counts(clock_edges, fb_edges):
    """Oscillator edges in each feedback cycle, from one feedback edge to the next.

    The feedback edge comes some nanoseconds after the clock edge that made
    it, and that delay moves a little as the tank settles. A feedback edge
    close to a clock edge would then give one cycle a count too many and
    the next one too few, so every bound is moved by the same time to sit
    half a clock period from the clock edges. A real miscount moves every
    later feedback edge by a whole clock period and still shows.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasureError(f"{fb_edges.size} feedback edges give no whole divider cycle")
    for name, edges in (("clock", clock_edges), ("feedback", fb_edges)):
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"{name} edges must be finite and rise")
    if clock_edges.size == 0 or clock_edges[0] > fb_edges[0] or clock_edges[-1] < fb_edges[-1]:
        raise MeasureError("the oscillator edges do not cover the feedback cycles")
    previous = np.clip(np.searchsorted(clock_edges, fb_edges, side="right") - 1, 0, clock_edges.size - 2)
    period = clock_edges[previous + 1] - clock_edges[previous]
    phase = (fb_edges - clock_edges[previous]) / period
    typical = np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi) % 1.0
    bounds = fb_edges + (0.5 - typical) * np.median(period)
    if bounds[0] < clock_edges[0] or bounds[-1] > clock_edges[-1]:
        raise MeasureError("the oscillator edges do not cover the feedback cycles")
    return np.diff(np.searchsorted(clock_edges, bounds))


def worst_count(counts, expected):
    """The count farthest from expected, the earliest of equals."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise MeasureError("no divider cycle was counted")
    return int(counts[np.argmax(np.abs(counts - expected))])


def window_mean(time, wave, start, stop):
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, wave)))


def charge_levels(time, vint, vctrl, edges, quiet=(2.5e-9, 6e-9), span=1e-9):
    """Filter charge in volts on C1, sampled ahead of each reference edge.

    With the pump idle, charge only moves between C1 (vint) and C2 (vctrl)
    through R, so the ratio C2/C1 is the fall of vint over the rise of vctrl
    in the quiet part of each cycle. vint + (C2/C1) vctrl then changes only
    by the pump's net charge.
    """
    time = np.asarray(time, dtype=float)
    if np.size(edges) == 0:
        raise MeasureError("no reference edge to sample the filter at")
    ratios = []
    for edge in edges:
        early, late = edge + quiet[0], edge + quiet[1]
        if late + span > time[-1]:
            continue
        rise = window_mean(time, vctrl, late, late + span) - window_mean(time, vctrl, early, early + span)
        fall = window_mean(time, vint, early, early + span) - window_mean(time, vint, late, late + span)
        if abs(rise) > 2e-3:
            ratios.append(fall / rise)
    # Where vctrl never moves in a quiet span, no charge moved to weigh.
    ratio = float(np.median(ratios)) if len(ratios) >= 3 else 0.0
    if not 0 <= ratio < 1:
        raise MeasureError(f"C2/C1 reads {ratio:.3g}, which no loop filter has")
    levels = [window_mean(time, vint, edge - 1.5e-9, edge - 0.5e-9)
              + ratio * window_mean(time, vctrl, edge - 1.5e-9, edge - 0.5e-9) for edge in edges]
    return np.array(levels), ratio


def corrects(errors, levels, first, last, sign):
    """True when an offset held from cycle first to last is met by charge of the right sign.

    errors holds feedback minus reference edge for each cycle, and levels a
    filter charge sampled ahead of each reference edge, so the pump's net
    charge over the span moves levels[first] to levels[last + 1]. A leading
    feedback (sign -1) needs DN charge and a falling level, a lagging one
    (sign +1) UP charge and a rising level. Every cycle of the span must
    hold the offset's sign.
    """
    errors = np.asarray(errors, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if sign not in (-1, 1):
        raise MeasureError("sign must be -1 or +1")
    if not 0 <= first <= last < errors.size or levels.size < last + 2:
        raise MeasureError("the corrected span lies outside the cycles measured")
    offset = errors[first:last + 1] * sign
    move = (levels[last + 1] - levels[first]) * sign
    return bool(np.all(offset >= MIN_ERROR) and move >= MIN_MOVE)
