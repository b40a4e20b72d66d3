#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_lock.py : lock transient plot from a loop bench run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import spice                     # noqa: E402
from intact.lock import bench_figures        # noqa: E402
from intact.loopdeck import probes           # noqa: E402
from intact.measure import MeasureError, crossings  # noqa: E402

LOG = "command.log"   # what signoff kept of the bench's output


def main(run_folder, output, variant="transistor", vdd=1.8):
    """Draw the lock transient; exit status 0 only when the bench printed locked = 1."""
    try:
        figures = bench_figures(Path(run_folder) / LOG, ("locked",))
    except MeasureError as error:
        sys.exit(f"plot_lock.py: {error}")
    data = spice.read_table(Path(run_folder) / "loop.txt")
    ref_node, fb_node = probes(variant)
    time = data["time"]
    ref = crossings(time, data[f"v({ref_node})"], vdd / 2, "rise")
    fb = crossings(time, data[f"v({fb_node})"], vdd / 2, "rise")
    pairs = [(edge, fb[np.argmin(np.abs(fb - edge))] - edge) for edge in ref]
    when, error = np.array(pairs).T

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(when * 1e6, error * 1e12, ".-", markersize=3)
    top.axhspan(-25, 25, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.set_ylim(-300, 300)
    # 1 ns means, because vctrl carries the tank's second harmonic
    grid = np.arange(time[0], time[-1], 1e-9)
    mean = np.diff(np.interp(grid, time, np.concatenate(([0.0], np.cumsum(
        np.diff(time) * (data["v(vctrl)"][1:] + data["v(vctrl)"][:-1]) / 2))))) / 1e-9
    bottom.plot(grid[1:] * 1e6, mean, linewidth=0.8, label="vctrl, 1 ns mean")
    bottom.plot(time * 1e6, data["v(vint)"], linewidth=1.0, label="vint")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right")
    figure.suptitle("INTACT lock transient, 200 ps reference step, tt (schematic)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    if figures["locked"] != 1:
        sys.exit(f"plot_lock.py: the loop did not lock (locked = {figures['locked']:g}); plot in {output}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png [VARIANT]")
    main(*sys.argv[1:])
