# ---------------------------------------------------------------------------
# measure.py : edge times and frequencies from sampled waveforms
# ---------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise strictly")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Interpolated times where v crosses level in the given direction."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def frequency(t, v, level, start=0.0):
    """Mean frequency from the rising crossings after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])
