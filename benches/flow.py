#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py : control logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import cpu_seconds, flow, run_bench, run_folder  # noqa: E402

CHECKS = {"max": "setup", "min": "hold"}


def main():
    folder = run_folder()
    work = folder / "orfs"

    # synthesis to routed layout
    flow.run_flow(work, folder / "flow.log")

    # flow's own reports
    logs = flow.logs_folder(work)
    finish = flow.read_finish(logs / "6_report.json")
    route_violations = flow.read_route(logs / "5_2_route.json")

    # each corner on its own
    corners, modulus = flow.run_corners(work, folder)
    for (corner, delay), slack in corners.items():
        print(f"# {corner} {CHECKS[delay]} slack {slack:.4f} ns")
    worst = flow.worst_of_corners(corners)
    apart = max(abs(worst[name] - finish[name]) for name in worst)
    print(f"# per-corner worst and 6_report.json differ by {apart * 1000:.1f} ps")

    # standby: clk_ctl alone, clock gate closed, inputs still
    power = flow.run_power(work, folder)
    worst, current = flow.standby_current(power)
    for corner, microamps in current.items():
        print(f"# {corner} standby {power[corner] * 1e6:.2f} uW, {microamps:.2f} uA at "
              f"{flow.SUPPLY_V[corner]:.2f} V")

    print(f"setup_slack_ns = {finish['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {finish['hold_slack_ns']:.4f}")
    print(f"route_violations = {route_violations}")
    print(f"cell_area_um2 = {finish['cell_area_um2']:.1f}")
    print(f"cells = {finish['cells']}")
    print(f"standby_ua = {current[worst]:.2f}")
    print(f"modulus_out_slow_ns = {modulus['slow']:.4f}")
    print(f"modulus_out_fast_ns = {modulus['fast']:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main, "flow")
