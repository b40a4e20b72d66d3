#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# expect.py : check figures a bench printed in its log
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact.lock import bench_figures        # noqa: E402
from intact.measure import MeasureError      # noqa: E402

NAME = re.compile(r"^[A-Za-z_]\w*$")


def main(log, *wanted):
    expected = {}
    for item in wanted:
        name, equals, value = item.partition("=")
        if not NAME.match(name):
            sys.exit(f"expect.py: {item!r} is not NAME or NAME=NUMBER")
        if not equals:
            expected[name] = None
            continue
        try:
            expected[name] = float(value)
        except ValueError:
            sys.exit(f"expect.py: {item!r} is not NAME=NUMBER")
    try:
        figures = bench_figures(log, tuple(expected))
    except MeasureError as error:
        sys.exit(f"expect.py: {error}")
    wrong = [f"{name} = {figures[name]:g}, not {value:g}" for name, value in expected.items()
             if value is not None and figures[name] != value]
    if wrong:
        sys.exit("expect.py: " + "; ".join(wrong))
    print("expect.py: " + ", ".join(f"{name} = {figures[name]:g}" for name in expected))


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: expect.py LOG NAME[=NUMBER]...")
    main(*sys.argv[1:])
