# ---------------------------------------------------------------------------
# lock.py : lock judgement of a closed-loop transient
# ---------------------------------------------------------------------------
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
