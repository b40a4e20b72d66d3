#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_search.py : band search at cold start, real-number model
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from intact import model         # noqa: E402

TEMP = 27.0
VDD = 1.8
STOP_US = 12.0
RESET_DONE = 50e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("--params", help="parameter file; the model's built-in tt table without it")
    parser.add_argument("--work", default=str(ROOT / "build" / "search_plot"))
    args = parser.parse_args()

    # one cold start with the sequencer from reset
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    executable = model.build(work)
    trace, _ = model.run(executable, work, "cold", args.params, scenario="cold",
                         temp=TEMP, vdd=VDD, stop_us=STOP_US, every=1)
    params = model.read_params(args.params) if args.params else model.builtin_params(work)
    low, high = model.window(params, TEMP, VDD)

    # rows before the reset carry no state
    after = trace["time_s"] > RESET_DONE
    trace = {name: values[after] for name, values in trace.items()}
    time = trace["time_s"] * 1e6

    figure, (band, volts, lock) = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True,
                                               gridspec_kw={"height_ratios": [2, 3, 1]})
    band.step(time, trace["band"], where="post")
    band.set_ylabel("band code")
    band.set_ylim(-1, 32)

    volts.axhspan(low, high, color="0.9", label="window VL to VH")
    volts.plot(time, trace["vint"], linewidth=1.0, label="vint")
    volts.plot(time, trace["vctrl"], linewidth=0.6, label="vctrl")
    volts.set_ylabel("V")
    volts.set_ylim(0, VDD)
    volts.legend(loc="upper right", fontsize="small")

    lock.step(time, trace["lock"], where="post", label="lock")
    lock.step(time, trace["lol"] * 0.5, where="post", label="lol")
    lock.set_yticks([0, 1])
    lock.set_xlabel("time (us)")
    lock.legend(loc="upper left", fontsize="small")

    source = "fitted table" if args.params else "built-in tt table"
    figure.suptitle(f"INTACT model: band search at cold start, tt, {TEMP:.0f} C, {VDD} V ({source})")
    figure.tight_layout()
    figure.savefig(args.output, dpi=72)


if __name__ == "__main__":
    main()
