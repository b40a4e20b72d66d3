#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py : divider chain top speed through the oscillator buffer
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import divider, run_bench                        # noqa: E402

ORDER = ("fmax_ghz", "fmax_bound", "headroom_pct", "fmax32_ghz", "fmax31_ghz", "f_fastest_ghz",
         "mc_margin_ps", "delay_ps", "power_mw", "modulus_errors", "modulus_fast_ns", "modulus_slow_ns",
         "modulus_setup_ns", "cpu_s")


if __name__ == "__main__":
    run_bench(lambda: divider.bench("divider", divider.measure, ORDER), "divider")
