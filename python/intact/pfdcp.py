# ---------------------------------------------------------------------------
# pfdcp.py : PFD and pump charge, offset, ripple and spur measures
# ---------------------------------------------------------------------------
import math

import numpy as np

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
    (offset_a, charge_a), (offset_b, charge_b) = first, second
    for value in (offset_a, charge_a, offset_b, charge_b):
        if not math.isfinite(value):
            raise PfdcpError("offsets and charges must be finite")
    if offset_b == offset_a:
        raise PfdcpError("the two offsets are equal")
    slope = (charge_b - charge_a) / (offset_b - offset_a)
    if slope <= 0:
        raise PfdcpError(f"charge does not rise with the feedback offset ({slope:g} A)")
    zero = offset_a - charge_a / slope
    return zero, (zero - offset_a) / (offset_b - offset_a)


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
