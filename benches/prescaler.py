#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# prescaler.py : drawn prescaler top speed against the oscillator
# ---------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, cpu_seconds, run_bench, spice      # noqa: E402
from intact import divider, prescaler                         # noqa: E402

ORDER = ("fmax_ghz", "fmax_bound", "headroom_pct", "fmax32_ghz", "fmax31_ghz", "f_fastest_ghz", "cpu_s")


def main():
    vdd = corner()["vdd"]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise spice.SimulationError("SIGNOFF_DIR is not set to a folder; run the bench through signoff")
    figures = prescaler.measure(Path(folder), vdd)
    figures["cpu_s"] = cpu_seconds()
    if figures["fmax_bound"]:
        print(f"prescaler: every probe up to {divider.CEILING_GHZ:g} GHz passed, so fmax_ghz is a "
              "lower bound", file=sys.stderr)
    for name in ORDER:
        value = figures[name]
        if not math.isfinite(value):
            raise divider.CountError(f"{name} is not finite")
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run_bench(main, "prescaler")
