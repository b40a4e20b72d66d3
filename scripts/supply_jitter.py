#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# supply_jitter.py : jitter that white supply noise adds, from bench runs
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import model, noise                # noqa: E402
from intact.lock import bench_figures          # noqa: E402
from intact.measure import MeasureError        # noqa: E402

LOG = "command.log"
NOTES = "noise_notes.txt"
PARAMS = Path("fit") / "params.txt"
CORNER = re.compile(r"^corner (\S+) vdd (\S+) temp (\S+)$")


def noise_corner(run_folder):
    """Supply and temperature of a noise bench run, from the first line of its notes."""
    path = Path(run_folder) / NOTES
    if not path.is_file():
        raise noise.NoiseError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    found = CORNER.match(lines[0].strip()) if lines else None
    if not found:
        raise noise.NoiseError(f"{path} does not begin with the corner")
    return found.group(1), float(found.group(2)), float(found.group(3))


def main(noise_run, osc_runs):
    try:
        name, vdd, temp = noise_corner(noise_run)
        lock = noise.lock_point(model.read_params(Path(noise_run) / PARAMS), temp, vdd)
        pushes = [bench_figures(Path(run) / LOG, ("supply_pushing_mhz_v",))["supply_pushing_mhz_v"]
                  for run in osc_runs]
    except (MeasureError, noise.NoiseError, model.ModelError) as error:
        sys.exit(f"supply_jitter.py: {error}")
    kvdd = max(pushes, key=abs) * 1e6
    jitter = noise.supply_jitter(lock, kvdd)

    print(f"corner {name}, lock band {lock['band']} at {lock['vctrl']:.4f} V, Icp {lock['icp'] * 1e6:.1f} uA, "
          f"Kvco {lock['kvco'] / 1e6:.1f} MHz/V, R {lock['r']:.0f} ohm, C1 {lock['c1'] * 1e12:.2f} pF, "
          f"C2 {lock['c2'] * 1e12:.3f} pF")
    print(f"supply noise {noise.SUPPLY_NOISE_V2_HZ ** 0.5 * 1e9:g} nV/rtHz, pushing {kvdd / 1e6:.1f} MHz/V, "
          f"band {noise.BAND_LOW / 1e3:g} kHz to {noise.BAND_HIGH / 1e6:g} MHz")
    print(f"supply_jitter_ps = {jitter * 1e12:.4g}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: supply_jitter.py NOISE_RUN_FOLDER OSC_RUN_FOLDER...")
    main(sys.argv[1], sys.argv[2:])
