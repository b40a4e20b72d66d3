#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py : closed-loop phase-step bench, whole transistor deck
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, lock, run_bench, spice           # noqa: E402
from intact.loopdeck import REF_PERIOD, VARIANTS, Fit, Setup, deck, probes  # noqa: E402
from intact.measure import crossings                        # noqa: E402

PREROLL = 56e-9       # pump off, finds the divider's phase
FIRST_REF = 24e-9     # no reference edge before the divider has settled
STEP_AT = 0.2e-6
STEP = 200e-12        # reference delayed, so the feedback leads
STOP = 1.2e-6
MAX_CORRECTION = 0.15  # volts of vctrl the pre-roll may move the preset


def preset(variant, folder):
    """Band, vctrl and stand-in fit that put the oscillator at 32 x 125 MHz."""
    fit = Fit()
    if VARIANTS[variant]["osc"] == "phase":
        return 16, fit.vctrl[2], fit, fit_slope(fit)
    from intact import oscillator
    band, vctrl, slope = oscillator.lock_point(folder, 32 / REF_PERIOD)
    return band, vctrl, fit, slope


def fit_slope(fit):
    return (fit.freq[3] - fit.freq[1]) / (fit.vctrl[3] - fit.vctrl[1])


def simulate(setup, folder, name, vdd):
    text, table, saves = deck(setup, spice.includes(), vdd, name)
    spice.run(text, name, folder)
    data = spice.read_table(Path(folder) / table)
    missing = [vector for vector in saves if vector not in data]
    if missing:
        raise spice.SimulationError(f"{name}: {', '.join(missing)} not written")
    return data


def reference_edges(fb_edges, ref_delay, step_at, step, stop):
    """Source edges that meet the feedback edges, delayed by step after step_at."""
    settled = fb_edges[fb_edges > FIRST_REF]
    if settled.size < 2:
        raise spice.SimulationError("the divider gave fewer than two edges in the pre-roll")
    anchor = settled[0] - ref_delay
    edges = anchor + REF_PERIOD * np.arange(0, int((stop - anchor) / REF_PERIOD) + 1)
    return [float(edge + (step if edge > step_at else 0.0)) for edge in edges if edge < stop]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--variant", default=os.environ.get("INTACT_LOOP_VARIANT", "transistor"),
                        choices=sorted(VARIANTS))
    parser.add_argument("--pump-off", action="store_true")
    parser.add_argument("--stop", type=float, default=STOP)
    args = parser.parse_args()

    where = corner()
    vdd = where["vdd"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ref_node, fb_node = probes(args.variant)

    band, vctrl, fit, slope = preset(args.variant, folder)

    # pre-roll with the pump off: frequency and divider phase
    grid = [FIRST_REF / 2 + REF_PERIOD * k for k in range(int(PREROLL / REF_PERIOD))]
    setup = Setup(variant=args.variant, band=band, vctrl=vctrl, ref_edges=grid,
                  cp_on=-1, stop=PREROLL, fit=fit)
    data = simulate(setup, folder, "preroll", vdd)
    time = data["time"]
    fb_edges = crossings(time, data[f"v({fb_node})"], vdd / 2, "rise")
    ref_seen = crossings(time, data[f"v({ref_node})"], vdd / 2, "rise")
    ref_delay = float(np.median(ref_seen[:len(grid)] - np.array(grid)[:ref_seen.size]))
    settled = fb_edges[fb_edges > FIRST_REF]
    if settled.size < 3:
        raise spice.SimulationError("the divider gave too few edges in the pre-roll")
    fb_frequency = (settled.size - 1) / (settled[-1] - settled[0])
    # The tank's start-up moves vctrl for tens of ns through the varactors, so
    # the measured frequency belongs to vctrl's mean over the same span.
    span = (time >= settled[0]) & (time <= settled[-1])
    vctrl = float(np.trapezoid(data["v(vctrl)"][span], time[span]) / (settled[-1] - settled[0]))
    correction = (1 / REF_PERIOD - fb_frequency) * 32 / slope
    if abs(correction) > MAX_CORRECTION:
        raise spice.SimulationError(f"the preset runs at {fb_frequency * 32e-9:.4f} GHz, "
                                    f"{correction:+.3f} V from lock")
    vctrl += correction

    # main run: aligned reference, pump on, phase step
    edges = reference_edges(fb_edges, ref_delay, STEP_AT, STEP, args.stop)
    cp_on = -1 if args.pump_off else edges[0] + 2e-9
    setup = Setup(variant=args.variant, band=band, vctrl=vctrl, ref_edges=edges,
                  cp_on=cp_on, stop=args.stop, fit=fit)
    data = simulate(setup, folder, "loop", vdd)
    figures = lock.judge(data["time"], data[f"v({ref_node})"], data[f"v({fb_node})"],
                         data["v(vctrl)"], vdd)

    time = data["time"]
    span = time >= time[-1] - lock.CYCLES * REF_PERIOD
    supply = -np.trapezoid(data["i(vsupply)"][span], time[span]) / (time[span][-1] - time[span][0])
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"locked = {figures['locked']}")
    print(f"power_mw = {supply * vdd * 1e3:.4f}")
    print(f"edge_error_ps = {figures['edge_error_ps']:.3f}")
    print(f"mean_error_ps = {figures['mean_error_ps']:.3f}")
    print(f"vctrl_move_mv = {figures['vctrl_move_mv']:.3f}")
    print(f"vctrl_lock_v = {figures['vctrl_v']:.4f}")
    print(f"preroll_mhz = {fb_frequency * 1e-6:.4f}")
    print(f"band = {band}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    run_bench(main, "loop")
