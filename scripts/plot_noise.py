#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_noise.py : phase noise by source from a noise bench run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import noise                      # noqa: E402
from intact.lock import bench_figures         # noqa: E402
from intact.measure import MeasureError       # noqa: E402

LOG = "command.log"
# sources under this share of the variance are drawn as one grey line each, unlabelled
MINOR_PCT = 1.0

# ---------------------------------------------------------------- modes
#              spectra file              figure prefix  title
MODES = {
    "integer":    ("phase_noise.csv",      "",            "integer N = 32"),
    "fractional": ("phase_noise_frac.csv", "frac_",       "fractional, MASH 1-1-1, fitted loop with R x a, Icp / a^2, a^2 = 10"),
}


def main(run_folder, output, mode="integer"):
    if mode not in MODES:
        sys.exit(f"plot_noise.py: mode {mode!r} is not one of {', '.join(MODES)}")
    spectra, prefix, title = MODES[mode]
    run_folder = Path(run_folder)
    try:
        figures = bench_figures(run_folder / LOG, (f"{prefix}jitter_ps",))
        frequency, columns = noise.read_spectra(run_folder / spectra)
    except (MeasureError, noise.NoiseError) as error:
        sys.exit(f"plot_noise.py: {error}")

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.semilogx(frequency, columns["total"], color="black", linewidth=3.0, alpha=0.35, label="total")
    for name, level in columns.items():
        if name == "total":
            continue
        share = figures.get(f"{prefix}{name}_share_pct", 0.0)
        if share >= MINOR_PCT:
            axes.semilogx(frequency, level, linewidth=1.2, label=f"{name.replace('_', ' ')} ({share:.0f} %)")
        else:
            axes.semilogx(frequency, level, linewidth=0.6, color="0.7")
    axes.plot([], [], linewidth=0.6, color="0.7", label=f"sources under {MINOR_PCT:g} %")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(min(columns["total"]) - 40, -180), max(columns["total"]) + 10)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(f"INTACT phase noise at tt, {title}\n"
                   f"estimate: {figures[f'{prefix}jitter_ps']:.2f} ps rms, 10 kHz to 62.5 MHz\n"
                   "(schematic, .noise and impulse sensitivity, reference source noiseless)", fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_noise.py RUN_FOLDER OUTPUT.png [integer|fractional]")
    main(*sys.argv[1:])
