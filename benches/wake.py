#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wake.py : standby entry and wake bench, vctrl kick and droop
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, cpu_seconds, run_bench, run_folder, wake  # noqa: E402


def main():
    where = corner()
    figures, notes = wake.measure(run_folder(), where["vdd"], where["process"], where["temp"])
    for line in notes:
        print(f"# {line}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main, "wake")
