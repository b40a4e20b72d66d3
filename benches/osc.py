#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# osc.py : oscillator range, gain, swing, drift and pushing bench
# ---------------------------------------------------------------------------
import sys
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, cpu_seconds, run_bench, run_folder, spice  # noqa: E402
from intact import oscillator as osc                        # noqa: E402

TEMP_ENDS = (-40.0, 125.0)

ORDER = (
    "f_low_ghz", "f_high_ghz", "overlap_pct", "swing_v", "kvco_min_mhz_v",
    "kvco_max_mhz_v", "step_max_pct", "f_fastest_ghz", "reach_above_mhz",
    "reach_below_mhz", "drift_mhz", "reach_ratio", "pushing_mhz_v", "pushing_band",
    "kvco_floor_mhz_v", "kvco_floor_band", "kvco_ceiling_mhz_v", "kvco_ceiling_band",
    "supply_spur_dbc", "supply_spur_dbc_mv", "supply_pushing_mhz_v", "supply_drift_mhz",
    "supply_floor_dbc", "supply_band", "supply_vctrl_v", "supply_cpu_s",
    "cpu_s",
)


def other_end(temp):
    """The end of -40/125 C farther from this temperature."""
    return max(TEMP_ENDS, key=lambda end: abs(end - temp))


def main():
    environment = corner()
    vdd, temp = environment["vdd"], environment["temp"]
    folder = run_folder()
    header = spice.includes()
    levels = osc.control_levels(vdd)
    curves_of = partial(osc.run_curves, header, noopiter=True)

    # every band across the window, the fastest band at the rail
    curves = curves_of(vdd, osc.CODES, folder, "osc_tuning", levels=osc.window_levels(vdd))
    fastest = curves_of(vdd, [osc.CODES[0]], folder, "osc_fastest", levels=[levels["rail"]])

    # chosen bands out to the pump's limits
    # Only the bands chosen for lock are read at the pump's floor and ceiling,
    # because no other figure reads those points.
    bands = osc.chosen_bands(curves, vdd)
    reach = curves_of(vdd, bands, folder, "osc_reach", levels=osc.pump_levels(vdd))
    curves = osc.merge_curves(curves, fastest, reach)
    figures = osc.band_figures(curves, vdd)
    osc.write_csv(curves, folder / "tuning.csv")

    # chosen bands at the other temperature
    other = curves_of(vdd, bands, folder, "osc_drift", temp=other_end(temp), levels=[levels["mid"]])
    figures.update(osc.drift_figures(curves, vdd, {code: other[code][0]["freq"] for code in bands}))

    # lock setting for 4.0 GHz with a sine on the supply, then without it
    figures["supply_band"], figures["supply_vctrl_v"] = osc.lock_setting(curves, vdd)
    before = cpu_seconds()
    ripple = osc.run_ripple(header, vdd, figures["supply_band"], figures["supply_vctrl_v"], folder)
    figures.update(ripple)
    figures["supply_cpu_s"] = cpu_seconds() - before

    # every band at both supply ends, vctrl held at this corner's mid-window
    ends = {}
    for supply in osc.SUPPLY_ENDS:
        name = f"osc_supply_{supply:.2f}".replace(".", "v")
        ends[supply] = curves_of(supply, osc.CODES, folder, name, levels=[levels["mid"]])
        osc.write_csv(ends[supply], folder / f"{name}.csv")
    low, high = (ends[supply] for supply in osc.SUPPLY_ENDS)
    figures.update(osc.pushing_figures({code: low[code][0]["freq"] for code in low},
                                       {code: high[code][0]["freq"] for code in high}))

    # local gain at the pump's limits, bands that hold either output
    holding = osc.holding_bands(curves, vdd)
    rails = curves_of(vdd, holding, folder, "osc_rails", levels=osc.rail_levels(vdd))
    osc.write_csv(rails, folder / "rails.csv")
    figures.update(osc.rail_figures(rails, vdd))

    # run record
    figures["cpu_s"] = cpu_seconds()
    notes = [f"corner {environment['name']} vdd {vdd} temp {temp} other {other_end(temp)}",
             f"chosen bands {bands}",
             f"bands holding an output {holding}",
             f"supply ripple {osc.RIPPLE_V * 1e3:g} mV at {osc.RIPPLE_HZ / 1e6:g} MHz, band "
             f"{figures['supply_band']} at {figures['supply_vctrl_v']:.4f} V, carrier "
             f"{ripple['supply_carrier_ghz']:.5f} GHz, spur against an ideal carrier "
             f"{ripple['supply_direct_dbc']:.2f} dBc, against the twin {ripple['supply_spur_dbc']:.2f} dBc "
             f"with a residual of {ripple['supply_residual_mrad']:.3f} mrad rms, "
             f"{figures['supply_cpu_s']:.1f} CPU-s",
             f"cpu_s {figures['cpu_s']:.1f}"]
    (folder / "osc_notes.txt").write_text("\n".join(notes) + "\n")

    for name in ORDER:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    run_bench(main, "osc")
