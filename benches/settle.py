#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# settle.py : phase-step settling, fitted stand-ins on the real detector
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import corner, cpu_seconds, run_bench, run_folder  # noqa: E402
from intact import settle                                   # noqa: E402

SETTINGS = {32: 0, 31: 1}   # N and its nsel


def main():
    vdd = corner()["vdd"]
    folder = run_folder()
    text = os.environ.get("INTACT_SETTLE_N", "32")
    if not text.isdigit() or int(text) not in SETTINGS:
        raise settle.SettleError(f"INTACT_SETTLE_N is {text!r}, not 32 or 31")
    ndiv = int(text)

    # stand-ins fitted at this corner
    stand_in, band, vctrl, slope, delay = settle.fit(folder, vdd, ndiv)

    # settling run
    figures = settle.settle(folder, vdd, stand_in, band, vctrl, SETTINGS[ndiv])

    print(f"locked = {figures['locked']}")
    print(f"mean_error_ps = {figures['mean_error_ps']:.3f}")
    print(f"edge_error_ps = {figures['edge_error_ps']:.3f}")
    print(f"vctrl_move_mv = {figures['vctrl_move_mv']:.3f}")
    print(f"vctrl_lock_v = {figures['vctrl_v']:.4f}")
    print(f"ndiv = {ndiv}")
    print(f"band = {band}")
    print(f"fit_vctrl_v = {vctrl:.4f}")
    print(f"fit_kvco_mhz_v = {slope / 1e6:.2f}")
    for index, (level, freq) in enumerate(zip(stand_in.vctrl, stand_in.freq)):
        print(f"fit_point{index}_vctrl_v = {level:.4f}")
        print(f"fit_point{index}_ghz = {freq / 1e9:.6f}")
    print(f"fit_cvar_pf = {stand_in.cvar * 1e12:.4f}")
    print(f"fit_delay_ps = {delay * 1e12:.2f}")
    print(f"fit_tdiv_ps = {stand_in.tdiv * 1e12:.2f}")
    print(f"pre_step_error_ps = {figures['pre_step_error_ps']:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench(main, "settle")
