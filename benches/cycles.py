#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cycles.py : ten reference cycles on transistors, started in lock
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, cycles, lock, run_bench, run_folder  # noqa: E402
from intact.loopdeck import REF_PERIOD, VARIANTS, probes    # noqa: E402
from intact.loopstart import (FIRST_REF, main_setup, prepare, reference_edges, retried,  # noqa: E402
                              simulate)
from intact.measure import MeasureError, crossings          # noqa: E402

CYCLES = 10
LEAD_AT = 4           # first cycle whose reference is delayed, so the feedback leads
LAG_AT = 7            # first cycle whose reference is advanced, so the feedback lags
OFFSET = 150e-12
PREROLL = 40e-9
SAMPLE_SPAN = (1.5e-9, 0.5e-9)   # filter averaged over this span ahead of each reference edge


def first_judged(edges):
    """Index of the edge that opens the divider's second whole cycle.

    The divider's counters leave their first solution with a short cycle
    and then a first program cycle that can differ (33 at N = 31). The
    reference follows both, and the cycles judged start after them.
    """
    for index in range(len(edges) - 1):
        if edges[index + 1] - edges[index] > 0.75 * REF_PERIOD:
            return index + 1
    raise MeasureError("no whole reference period in the run")


def shifted(edges, first):
    """Reference edges delayed from cycle LEAD_AT and advanced from LAG_AT after first."""
    out = []
    for index, edge in enumerate(edges):
        if index >= first + LAG_AT:
            edge -= OFFSET
        elif index >= first + LEAD_AT:
            edge += OFFSET
        out.append(edge)
    return out


def levels(time, wave, edges):
    """Mean of wave over SAMPLE_SPAN ahead of each edge."""
    values = []
    for edge in edges:
        grid = np.linspace(edge - SAMPLE_SPAN[0], edge - SAMPLE_SPAN[1], 201)
        values.append(float(np.mean(np.interp(grid, time, wave))))
    return np.array(values)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--variant", default=os.environ.get("INTACT_LOOP_VARIANT", "transistor"),
                        choices=sorted(VARIANTS))
    parser.add_argument("--pump-off", action="store_true")
    args = parser.parse_args()

    vdd = corner()["vdd"]
    retried(lambda step: run(args, vdd, step))


def run(args, vdd, step):
    folder = run_folder()
    ref_node, fb_node = probes(args.variant)
    # The reference follows the pre-roll's divider for the first five cycles,
    # so the first pre-roll, which only trims a slow drift, is left out and
    # the second is short, for CPU time.
    start = prepare(args.variant, folder, vdd, step, settle=False, preroll=PREROLL,
                    read_from=FIRST_REF)

    # ten cycles: in lock, then the feedback leading, then lagging
    # The grid reaches past the judged cycles by the pre-roll's edge count,
    # which bounds the edges that come before them.
    edges = reference_edges(start, start.fb_edges[-1] + (start.fb_edges.size + CYCLES + 2) * REF_PERIOD)
    first = first_judged(edges)
    if len(edges) < first + CYCLES + 1:
        raise MeasureError(f"{len(edges)} reference edges hold no {CYCLES} cycles after edge {first}")
    edges = edges[:first + CYCLES + 1]
    stop = edges[-1] + 1e-9        # the last sample lies just ahead of the last edge
    setup = main_setup(start, shifted(edges, first), stop, folder, vdd, pump=not args.pump_off,
                       saves=("v(ck_div)",))
    data = simulate(setup, folder, "cycles", vdd)
    time = data["time"]

    clock = crossings(time, data["v(ck_div)"], vdd / 2, "rise")
    fb_edges = crossings(time, data[f"v({fb_node})"], vdd / 2, "rise")
    ref_edges = crossings(time, data[f"v({ref_node})"], vdd / 2, "rise")
    if ref_edges.size != len(edges):
        raise MeasureError(f"{ref_edges.size} reference edges at the PFD, {len(edges)} were sent")
    ref_edges = ref_edges[first:]
    if fb_edges.size == 0:
        raise MeasureError("the divider gave no edge")
    fb_edges = fb_edges[fb_edges >= fb_edges[np.argmin(np.abs(fb_edges - ref_edges[0]))]]
    count = cycles.worst_count(cycles.divider_counts(clock, fb_edges), start.ratio)

    errors, _ = lock.cycle_errors(ref_edges, fb_edges, REF_PERIOD)
    charge, ratio = cycles.charge_levels(time, data["v(vint)"], data["v(vctrl)"], ref_edges)
    vctrl = levels(time, data["v(vctrl)"], ref_edges)
    lead = cycles.corrects(errors, charge, LEAD_AT, LAG_AT - 1, -1)
    lag = cycles.corrects(errors, charge, LAG_AT, CYCLES - 1, 1)
    # vctrl only over each whole span, because it rings with the pump's pulses
    lead = lead and vctrl[LAG_AT] < vctrl[LEAD_AT]
    lag = lag and vctrl[CYCLES] > vctrl[LAG_AT]
    held = max(abs(error) for error in errors[:LEAD_AT])

    cpu = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"count = {count}")
    print(f"correction = {int(lead and lag)}")
    print(f"lead_start_ps = {errors[LEAD_AT] * 1e12:.2f}")
    print(f"lead_end_ps = {errors[LAG_AT - 1] * 1e12:.2f}")
    print(f"lead_charge_mv = {(charge[LAG_AT] - charge[LEAD_AT]) * 1e3:.3f}")
    print(f"lag_start_ps = {errors[LAG_AT] * 1e12:.2f}")
    print(f"lag_end_ps = {errors[CYCLES - 1] * 1e12:.2f}")
    print(f"lag_charge_mv = {(charge[CYCLES] - charge[LAG_AT]) * 1e3:.3f}")
    print(f"c2_over_c1 = {ratio:.4f}")
    print(f"lock_error_ps = {held * 1e12:.2f}")
    print(f"band = {start.band}")
    print(f"division = {start.ratio}")
    print(f"time_step_ps = {start.step * 1e12:.2f}")
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in cpu):.1f}")


if __name__ == "__main__":
    run_bench(main, "cycles")
