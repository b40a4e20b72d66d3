#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py : control logic scenarios around the model, reset test
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import cpu_seconds, logic, run_bench, run_folder  # noqa: E402

CASES = (
    "registers",
    "cold_minus40", "cold_125",
    "cal_fail_slow", "cal_fail_fast",
    "off_frequency", "exact_lock",
    "nsel_track", "nsel_search",
    "standby_search", "standby_wake",
    "slip", "manual_band", "recal_lol",
)
MODULATOR_CASES = ("mean_zero", "mean_2m20", "mean_third", "mean_near_one")
FRACTION_CASES = ("fraction_write", "fraction_restart")


def main():
    folder = run_folder()

    # scenarios, every one run and counted
    executable = logic.build_scenarios(folder)
    results = {}
    for name in CASES:
        results[name] = logic.run_scenario(executable, folder, name)
        print(f"# {name}: {results[name]['checks']} checks, {results[name]['failures']} failed")

    # pll_ctrl alone through standby and wake, in both simulators
    for name, result in logic.run_standby(folder).items():
        results[name] = result
        print(f"# {name}: {result['checks']} checks, {result['failures']} failed")

    # fractional registers and the modulator
    for name, result in logic.run_fraction(folder, FRACTION_CASES).items():
        results[name] = result
        print(f"# {name}: {result['checks']} checks, {result['failures']} failed")
    for name, result in logic.run_modulator(folder, MODULATOR_CASES).items():
        results[name] = result
        print(f"# {name}: {result['checks']} checks, {result['failures']} failed")
        for line in result["notes"]:
            print(f"#   {line}")
    totals = logic.tally(results)

    # four-state reset test
    x_outputs = logic.run_reset(folder)

    print(f"failures = {totals['failures']}")
    print(f"cases = {totals['cases']}")
    print(f"x_outputs = {x_outputs}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main, "logic")
