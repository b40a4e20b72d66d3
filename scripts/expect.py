#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# expect.py : check figures a bench printed in its log
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact.lock import bench_figures        # noqa: E402
from intact.measure import MeasureError      # noqa: E402


def main(log, *wanted):
    expected = {}
    for item in wanted:
        name, _, value = item.partition("=")
        try:
            expected[name] = float(value)
        except ValueError:
            sys.exit(f"expect.py: {item!r} is not NAME=NUMBER")
    try:
        figures = bench_figures(log, tuple(expected))
    except MeasureError as error:
        sys.exit(f"expect.py: {error}")
    wrong = [f"{name} = {figures[name]:g}, not {value:g}" for name, value in expected.items()
             if figures[name] != value]
    if wrong:
        sys.exit("expect.py: " + "; ".join(wrong))
    print("expect.py: " + ", ".join(f"{name} = {value:g}" for name, value in expected.items()))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: expect.py LOG NAME=NUMBER...")
    main(*sys.argv[1:])
