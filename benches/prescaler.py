#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# prescaler.py : drawn prescaler top speed against the oscillator
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import divider, prescaler, run_bench             # noqa: E402

ORDER = ("fmax_ghz", "fmax_bound", "headroom_pct", "fmax32_ghz", "fmax31_ghz", "f_fastest_ghz", "cpu_s")


if __name__ == "__main__":
    run_bench(lambda: divider.bench("prescaler", prescaler.measure, ORDER), "prescaler")
