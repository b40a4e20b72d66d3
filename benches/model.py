#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py : fitted real-number model bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, cpu_seconds, run_bench, run_folder  # noqa: E402
from intact import model                                    # noqa: E402
from intact import modelfit                                 # noqa: E402

TEMP_ENDS = (-40.0, 125.0)
SUPPLY_STEP = (1.89, 1.71)
COLD_STOP_US = 40.0
WAKE_STOP_US = 45.0
NSEL_STOP_US = 120.0
RAMP_US = 50.0
DRIFT_STOP_US = 200.0

# fractional mode: N_INT and FRAC, with each run's length
FRACTIONS = {
    "third": (31, 0x555555, 80.0),      # 31 + 1/3
    "near":  (32, 0x003C00, 400.0),     # 32 + 0.00092, spurs at 114 kHz
}
FRAC_SETTLE = 10e-6                     # from lock to the measured span
FRAC_SPAN = 50e-6
FRAC_EVERY = 4


def main():
    where = corner()
    vdd, temp = where["vdd"], where["temp"]
    folder = run_folder()

    # fit at the corner, then one build for every scenario
    params_path = modelfit.fit(folder / "fit", vdd, temp, where["name"])
    params = model.read_params(params_path)
    executable = model.build(folder)

    def scenario(name, **plusargs):
        return model.run(executable, folder, name, params_path, **plusargs)

    failures = 0
    figures = {}

    # cold starts at both temperature ends
    cold = []
    for end in TEMP_ENDS:
        trace, values = scenario(f"cold_{end:+.0f}", scenario="cold", temp=end, vdd=vdd, stop_us=COLD_STOP_US)
        failures += int(values["assertion_failures"])
        cold.append(model.cold_lock_time(trace) * 1e6)
    figures["cold_lock_us"] = max(cold)
    figures["cold_lock_cold_us"], figures["cold_lock_hot_us"] = cold

    # drift from each end with vint on each window edge, then with the supply step
    changes = losses = 0
    extremes = []
    for supply_start, supply_end in ((vdd, vdd), SUPPLY_STEP):
        for start in TEMP_ENDS:
            other = TEMP_ENDS[1] if start == TEMP_ENDS[0] else TEMP_ENDS[0]
            for edge in ("low", "high"):
                name = f"{'drift' if supply_start == supply_end else 'supply'}_{start:+.0f}_{edge}"
                trace, values = scenario(name, scenario="drift", temp=start, temp_end=other,
                                         vdd=supply_start, vdd_end=supply_end, edge=edge,
                                         ramp_us=RAMP_US, stop_us=DRIFT_STOP_US)
                failures += int(values["assertion_failures"])
                counts = model.drift_counts(trace)
                changes += counts["band_changes"]
                losses += counts["lock_losses"]
                extremes += model.vctrl_extremes(trace)

    # N from 32 to 31 and back at the corner
    trace, values = scenario("nsel", scenario="nsel", temp=temp, vdd=vdd, stop_us=NSEL_STOP_US)
    failures += int(values["assertion_failures"])
    counts = model.drift_counts(trace)
    changes += counts["band_changes"]
    losses += counts["lock_losses"]
    figures["drift_band_changes"] = changes
    figures["drift_lock_losses"] = losses

    # standby and wake
    trace, values = scenario("wake", scenario="wake", temp=temp, vdd=vdd, stop_us=WAKE_STOP_US)
    failures += int(values["assertion_failures"])
    figures["wake_searches"] = model.wake_searches(trace)

    # fractional mode: cold starts at both temperature ends, then the locked output
    frac_lock, frac_ppm, spurs, notes = [], [], [], []
    for label, (n_int, word, stop_us) in FRACTIONS.items():
        target = model.programmed_hz(params["ref_hz"], n_int, word)
        for end in TEMP_ENDS:
            trace, values = scenario(f"frac_{label}_{end:+.0f}", scenario="cold", temp=end, vdd=vdd,
                                     stop_us=stop_us, frac=word, n_int=n_int, every=FRAC_EVERY)
            failures += int(values["assertion_failures"])
            locked = model.cold_lock_time(trace)
            frac_lock.append(locked * 1e6)
            figures[f"frac_lock_{label}_{'cold' if end < 0 else 'hot'}_us"] = locked * 1e6
            # a run that locks too late to leave a settled span gives its lock time
            # alone, which the row judges
            if locked + FRAC_SETTLE + FRAC_SPAN > stop_us * 1e-6 + 1e-12:
                notes.append(f"frac_{label}_{end:+.0f} locked at {locked * 1e6:.2f} us, too late for "
                             "a settled span, so it gives no frequency or sideband")
                continue
            start, stop = model.lock_span(trace, locked, FRAC_SETTLE, FRAC_SPAN)
            frac_ppm.append(model.frequency_error_ppm(trace, target, start, stop))
            if label == "near":
                level, offset = model.largest_spur(trace, start, stop)
                span = (trace["time_s"] >= start) & (trace["time_s"] <= stop)
                vctrl = float(np.mean(trace["vctrl"][span]))
                spurs.append((level, offset, model.pump_mismatch_pct(params, vctrl, end, vdd), vctrl, end))
                figures[f"frac_spur_{'cold' if end < 0 else 'hot'}_dbc"] = level
    figures["frac_lock_us"] = max(frac_lock)
    if frac_ppm:
        figures["frac_freq_ppm"] = max(frac_ppm, key=abs)
    if spurs:
        level, offset, mismatch, vctrl, end = max(spurs)
        figures["frac_spur_dbc"] = level
        figures["frac_spur_offset_khz"] = offset * 1e-3
        figures["frac_spur_mismatch_pct"] = mismatch
        figures["frac_spur_vctrl_v"] = vctrl
        figures["frac_spur_temp_c"] = end
    figures["assertion_failures"] = failures

    # phase margin at the window ends and at the drift runs' extremes, in both loop settings
    supplies = sorted({vdd, *SUPPLY_STEP})
    temps = sorted({*TEMP_ENDS, temp})
    integer = model.worst_margin(params, temps, supplies, extremes)
    ratios = [n_int + word / 2 ** model.FRAC_BITS for n_int, word, _ in FRACTIONS.values()]
    fractional = model.worst_margin(params, temps, supplies, extremes, ratios=ratios, frac=True)
    worst = min(integer, fractional, key=lambda case: case["pm_deg"])
    figures["pm_int_deg"] = integer["pm_deg"]
    figures["pm_frac_deg"] = fractional["pm_deg"]
    figures["pm_frac_crossover_mhz"] = fractional["crossover_hz"] * 1e-6
    figures["pm_deg"] = worst["pm_deg"]
    figures["pm_vctrl_v"] = worst["vctrl"]
    figures["pm_band"] = worst["band"]
    figures["pm_temp_c"] = worst["temp"]
    figures["pm_kvco_mhz_v"] = worst["kvco_hz_v"] * 1e-6
    figures["pm_crossover_mhz"] = worst["crossover_hz"] * 1e-6
    if extremes:
        figures["drift_vctrl_min_v"] = min(extreme["vctrl"] for extreme in extremes)
        figures["drift_vctrl_max_v"] = max(extreme["vctrl"] for extreme in extremes)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    r_scale, icp_scale = params["frac_setting"]
    print(f"note: the fractional setting scales R by {r_scale:.4g} and Icp by {icp_scale:.4g}, "
          "the design ratios, not measured on transistors")
    for line in notes:
        print(f"note: {line}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main, "model")
