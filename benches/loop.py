#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py : closed-loop phase-step bench, whole transistor deck
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, lock, model, modelfit, run_bench, run_folder  # noqa: E402
from intact.loopdeck import REF_PERIOD, VARIANTS, probes    # noqa: E402
from intact.loopstart import (SETTLED, drift_asked, held_start, main_setup, prepare,  # noqa: E402
                              reference_edges, retried, simulate)
from intact.measure import crossings                        # noqa: E402

STEP_AT = 0.32e-6    # the start's transient dies away within 0.22 us at ss
STEP = 200e-12        # reference delayed, so the feedback leads
AFTER_STEP = 0.62e-6   # the last reference edge must fall 0.6 us after the step
TRACE = "step_trace.csv"
DRIFT_STOP = 0.12e-6  # pump-off twin of the main run with vctrl held
DRIFT_WATCH = ("vb", "vbl", "xvaractor.gpl", "xvaractor.gph")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--variant", default=os.environ.get("INTACT_LOOP_VARIANT", "transistor"),
                        choices=sorted(VARIANTS))
    parser.add_argument("--pump-off", action="store_true")
    parser.add_argument("--stop", type=float, default=None)
    parser.add_argument("--step-at", type=float, default=STEP_AT)
    parser.add_argument("--save", default="", help="extra vectors, comma separated")
    args = parser.parse_args()
    stop = args.stop if args.stop else args.step_at + AFTER_STEP
    drift = drift_asked()

    where = corner()
    retried(lambda step: run(args, stop, where, step, drift))


def run(args, stop, where, step, drift_twin):
    vdd = where["vdd"]
    folder = run_folder()
    ref_node, fb_node = probes(args.variant)
    start = prepare(args.variant, folder, vdd, step)

    # main run: pump bias on from the first solution, en_cp at CP_ON, aligned reference, phase step
    edges = [edge + (STEP if edge > args.step_at else 0.0) for edge in reference_edges(start, stop)]
    setup = main_setup(start, edges, stop, folder, vdd, pump=not args.pump_off,
                       saves=[vector for vector in args.save.split(",") if vector])

    # The drift run takes the main run's start with the pump off and vctrl
    # held at the preset, so that only the slow nodes move the oscillator.
    # It judges no row, so it runs only when INTACT_DRIFT=1 asks for it.
    ramp = None
    if drift_twin:
        watched = DRIFT_WATCH if args.variant == "transistor" else ()
        drift = replace(setup, cp_on=-1, hold=True, stop=min(stop, DRIFT_STOP),
                        saves=("v(ck_div)",) + tuple(f"v({node})" for node in watched))
        if args.variant == "transistor":
            drift.start = held_start(drift, start, folder, vdd)
        data = simulate(drift, folder, "drift", vdd)
        ramp = lock.oscillator_drift(data, vdd, start.gain, SETTLED)

    data = simulate(setup, folder, "loop", vdd)
    time = data["time"]
    figures = lock.judge(time, data[f"v({ref_node})"], data[f"v({fb_node})"], data["v(vctrl)"], vdd)

    # edge error a reference cycle, and the loop ahead of the step
    ref_edges = crossings(time, data[f"v({ref_node})"], vdd / 2, "rise")
    fb_edges = crossings(time, data[f"v({fb_node})"], vdd / 2, "rise")
    errors, counts = lock.cycle_errors(ref_edges, fb_edges, REF_PERIOD)
    lock.write_trace(folder / TRACE, ref_edges, errors)
    step_edge = next(edge for edge in edges if edge > args.step_at) + start.ref_delay
    held, worst = lock.held_before(ref_edges, errors, counts, step_edge - REF_PERIOD / 2)

    span = time >= time[-1] - lock.CYCLES * REF_PERIOD
    supply = -np.trapezoid(data["i(vsupply)"][span], time[span]) / (time[span][-1] - time[span][0])

    # model fitted at this corner, same band, lock point and step
    # The bring-up variants have no transistor oscillator to fit, so they skip it.
    agreement = None
    if args.variant == "transistor":
        params = modelfit.fit(folder / "fit", vdd, where["temp"], where["name"], light=True,
                              lock=(start.band, figures["vctrl_v"]))
        nsel = 1 if start.ratio == 31 else 0
        agreement = model.compare(folder / "model", params, folder / TRACE, start.band, nsel,
                                  figures["vctrl_v"], step_edge, STEP)
    cpu = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]

    print(f"locked = {figures['locked']}")
    print(f"power_mw = {supply * vdd * 1e3:.4f}")
    print(f"edge_error_ps = {figures['edge_error_ps']:.3f}")
    print(f"mean_error_ps = {figures['mean_error_ps']:.3f}")
    print(f"prestep_cycles = {held}")
    print(f"prestep_error_ps = {worst * 1e12:.3f}")
    if ramp is None:
        print("# drift twin not run; INTACT_DRIFT=1 or make loop-drift CORNER=tt|ss|ff runs it")
    else:
        print(f"drift_mhz_us = {abs(ramp) * 1e-12:.4f}")
    print(f"drift_gain_mhz_v = {start.gain * 1e-6:.2f}")
    print(f"step_at_us = {step_edge * 1e6:.4f}")
    print(f"step_ps = {STEP * 1e12:.1f}")
    print(f"vctrl_move_mv = {figures['vctrl_move_mv']:.3f}")
    print(f"vctrl_lock_v = {figures['vctrl_v']:.4f}")
    print(f"preroll_mhz = {start.frequency / start.ratio * 1e-6:.4f}")
    print(f"band = {start.band}")
    print(f"division = {start.ratio}")
    print(f"time_step_ps = {start.step * 1e12:.2f}")
    if agreement:
        print(f"model_error_pct = {agreement['model_error_pct']:.3f}")
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in cpu):.1f}")


if __name__ == "__main__":
    run_bench(main, "loop")
