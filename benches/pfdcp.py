#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pfdcp.py : PFD and pump bench, static phase error and spur
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, cpu_seconds, pfdcp, run_bench, run_folder  # noqa: E402


def main():
    where = corner()
    sample = pfdcp.mismatch_sample(os.environ.get("SIGNOFF_HEADER", ""))
    figures, notes = pfdcp.measure(run_folder(), where["vdd"], where["temp"], frac=not sample)
    for line in notes:
        print(f"# {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main, "pfdcp")
