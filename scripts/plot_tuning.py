#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_tuning.py : band tuning curves of the osc bench
# ---------------------------------------------------------------------------
import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                              # noqa: E402
from PIL import Image                                         # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from intact import oscillator as osc                          # noqa: E402

STYLES = ("-", "--", ":")


def runs(paths):
    """CSV paths with the temperature read from the run folder's name."""
    found = []
    for path in paths:
        match = re.search(r"temp_(-?\d+)", str(path.parent.name))
        found.append((float(match.group(1)) if match else None, path))
    return sorted(found, key=lambda item: (item[0] is None, item[0]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", nargs="*", type=Path,
                        help="tuning.csv files (default: the last tt run of the osc bench)")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "tuning_tt.png")
    args = parser.parse_args()

    paths = args.csv or sorted(ROOT.glob("build/signoff/*/spec/osc/tt_temp_*/tuning.csv"))
    if not paths:
        sys.exit("plot_tuning: no tuning.csv found; run the osc bench at tt first")

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    levels = osc.control_levels(args.vdd)
    axes.axvspan(levels["vl"], levels["vh"], color="0.9", label="window")
    for (temp, path), style in zip(runs(paths), STYLES):
        curves = osc.read_csv(path)
        for code, rows in sorted(curves.items()):
            axes.plot([row["vctrl"] for row in rows], [row["freq"] / 1e9 for row in rows],
                      style, color=plt.cm.viridis(code / 31), linewidth=0.8,
                      label=f"{temp:g} C" if code == 0 and temp is not None else None)
    for target in (3.875, 4.0):
        axes.axhline(target, color="0.4", linewidth=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves at tt, bands 0 (top) to 31")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)

    # A 64-colour palette keeps the file under 100 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(args.out, optimize=True)


if __name__ == "__main__":
    main()
