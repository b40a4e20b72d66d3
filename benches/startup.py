#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py : standby current and bias start bench, whole top level
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, cpu_seconds, run_bench, run_folder, startup  # noqa: E402


def main():
    where = corner()
    figures, slowest = startup.measure(run_folder(), where["vdd"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"last bias output within 1 %: {slowest}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main, "startup")
