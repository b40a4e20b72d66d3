#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise.py : phase-noise budget and integrated jitter estimate
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, cpu_seconds, run_bench, run_folder  # noqa: E402
from intact import model, modelfit                          # noqa: E402
from intact import noise                                    # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SPECTRA = "phase_noise.csv"
FRACTIONAL_SPECTRA = "phase_noise_frac.csv"


def main():
    where = corner()
    vdd, temp = where["vdd"], where["temp"]
    folder = run_folder()

    # loop values at this corner
    params = model.read_params(modelfit.fit(folder / "fit", vdd, temp, where["name"], light=True))
    lock = noise.lock_point(params, temp, vdd)

    # oscillator: impulse sensitivity, then device noise over the cycle
    inductance = noise.coil_inductance(ROOT / "circuits" / "coil.spice")
    isf = noise.measure_isf(folder, vdd, lock, inductance)
    osc = noise.measure_oscillator(folder, vdd, lock, isf)

    # pump, bias and filter into vctrl, and the reference-side buffers
    loop = noise.measure_loop(folder, vdd, lock)
    edge, stages, trip = noise.measure_refbuf(folder, vdd)
    edges = {"reference_buffer": edge, "feedback_buffer": edge}

    # budget over the band
    grid = noise.band_grid()
    spectra = noise.budget(grid, lock, osc, loop, edges)
    noise.write_spectra(folder / SPECTRA, grid, spectra)
    total = sum(spectra.values())
    jitter = noise.rms_jitter(grid, total, lock["carrier_hz"])
    parts = noise.shares(spectra, grid, lock["carrier_hz"])

    # fractional mode from the same sources, at the scaled setting
    period = 1.0 / lock["carrier_hz"]
    on_time, fraction = noise.worst_on_time(noise.FRACTIONAL_ORDER, period, lock["reset_s"])
    frac_spectra, setting = noise.fractional_budget(grid, lock, osc, loop, edges, on_time=on_time)
    noise.write_spectra(folder / FRACTIONAL_SPECTRA, grid, frac_spectra)
    frac_jitter = noise.rms_jitter(grid, sum(frac_spectra.values()), lock["carrier_hz"])
    frac_parts = noise.shares(frac_spectra, grid, lock["carrier_hz"])
    frac_margin, frac_crossover = model.phase_margin(setting["icp"], setting["kvco"], setting["ratio"],
                                                     setting["r"], setting["c1"], setting["c2"],
                                                     setting["isolation"])

    figures = {
        "jitter_ps": jitter * 1e12,
        "band": lock["band"],
        "vctrl_lock_v": lock["vctrl"],
        "icp_ua": lock["icp"] * 1e6,
        "kvco_mhz_v": lock["kvco"] * 1e-6,
        "c2_pf": lock["c2"] * 1e12,
        "reset_ps": lock["reset_s"] * 1e12,
        "gamma_rms": isf["gamma_rms"],
        "gamma_dc": isf["gamma_dc"],
        "q_max_pc": isf["q_max"] * 1e12,
        "tank_amplitude_v": isf["amplitude"],
        "kick_fc": noise.KICK_CHARGE * 1e15,
        "kick_linearity_pct": isf["linearity"] * 100,
        "refbuf_edge_fs": edge * 1e15,
        "frac_jitter_ps": frac_jitter * 1e12,
        "frac_icp_ua": setting["icp"] * 1e6,
        "frac_r_kohm": setting["r"] * 1e-3,
        "frac_on_time_ps": on_time * 1e12,
        "frac_pm_deg": frac_margin,
        "frac_crossover_mhz": frac_crossover * 1e-6,
    }
    for offset in (100e3, 1e6, 10e6):
        free = sum(noise.oscillator_ssb(offset, noise.on_grid(osc[0], velocity, np.array([offset])))[0]
                   for name, velocity in osc[1].items() if name != noise.BENCH)
        figures[f"oscillator_free_dbc_{offset / 1e6:g}mhz".replace(".", "p")] = 10 * math.log10(free)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, part in parts.items():
        print(f"{name}_share_pct = {part['share_pct']:.4g}")
        print(f"{name}_jitter_ps = {part['jitter_s'] * 1e12:.4g}")
    for name, part in frac_parts.items():
        print(f"frac_{name}_share_pct = {part['share_pct']:.4g}")
        print(f"frac_{name}_jitter_ps = {part['jitter_s'] * 1e12:.4g}")

    notes = [f"corner {where['name']} vdd {vdd} temp {temp}",
             "random jitter and phase noise are estimates from .noise and impulse sensitivity, "
             "not from a noisy transient; the reference source is taken as noiseless",
             f"lock band {lock['band']} at {lock['vctrl']:.4f} V, Icp {lock['icp'] * 1e6:.1f} uA, "
             f"Kvco {lock['kvco'] * 1e-6:.1f} MHz/V, R {lock['r']:.0f} ohm, C1 {lock['c1'] * 1e12:.2f} pF, "
             f"C2 with varactors {lock['c2'] * 1e12:.3f} pF, reset pulse {lock['reset_s'] * 1e12:.0f} ps",
             f"ISF from {noise.KICKS} kicks of {noise.KICK_CHARGE * 1e15:g} fC into p, q_max {isf['q_max'] * 1e12:.3f} pC, "
             f"worst departure from linear {isf['linearity'] * 100:.2f} % at {isf['linearity_phase']:.2f} rad",
             f"refbuf switching input {trip:.4f} V, stage jitter "
             + ", ".join(f"{node} {value * 1e15:.1f} fs" for node, value in stages.items()),
             "pump and bias noise is scaled by the reset pulse over the reference period, "
             "at low frequency too, where the square of that ratio would apply",
             f"largest source {noise.largest(parts)}",
             f"fractional mode: MASH order {noise.FRACTIONAL_ORDER} at {lock['reference_hz'] / 1e6:g} MHz, "
             f"setting taken as this fit's loop with R x {noise.FRACTIONAL_SCALE ** 0.5:.3f} "
             f"({setting['r'] / 1e3:.1f} kohm) and Icp / {noise.FRACTIONAL_SCALE:g} ({setting['icp'] * 1e6:.1f} uA), "
             "not measured on the circuits' fractional setting",
             f"fractional pump noise on for {on_time * 1e12:.0f} ps a cycle, the reset pulse and the mean phase "
             f"spread of the worst of {len(noise.FRACTIONS)} fractions ({fraction:g}), with both switches' noise",
             "fractional pump noise: the output units' own noise scaled by the units on, the rest of the pump "
             "and its bias by the square of Icp; UP and DN mismatch folding the modulator's noise is not included",
             f"fractional largest source {noise.largest(frac_parts)}, model phase margin {frac_margin:.1f} deg "
             f"at {frac_crossover / 1e6:.2f} MHz",
             "PFD, prescaler and counters are not in the budget: their dynamic stages have no DC switching point",
             f"cpu_s {cpu_seconds():.1f}"]
    (folder / "noise_notes.txt").write_text("\n".join(notes) + "\n")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main, "noise")
