# ---------------------------------------------------------------------------
# test_osc.py : oscillator measurement functions
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from intact import oscillator as osc      # noqa: E402

VDD = 1.8
LEVELS = osc.control_levels(VDD)
NAMES = list(LEVELS)


# ---------------------------------------------------------------- signals
def sine_table(freq, amplitude, level, duty_shift=0.0, step=2e-12):
    time = np.arange(0.0, osc.STOP, step)
    vdiff = amplitude * np.sin(2 * np.pi * freq * time) + duty_shift
    return {"time": time, "vdiff": vdiff, "v(vctrl)": np.full_like(time, level)}


def linear_curves(count=32, top=4.25e9, step=0.005, gain=200e6, slow=None):
    """Bands f = top (1 - step)^code + gain (v - mid); slow maps code to an extra offset."""
    slow = slow or {}
    curves = {}
    for code in range(count):
        base = top * (1 - step) ** code - gain * (LEVELS["vh"] - LEVELS["mid"]) + slow.get(code, 0.0)
        curves[code] = [
            {"vctrl": volts, "freq": base + gain * (volts - LEVELS["mid"]), "swing": 1.2 + 0.001 * code}
            for volts in LEVELS.values()
        ]
    return curves


# ---------------------------------------------------------------- levels
def test_levels_follow_vdd():
    assert LEVELS["vl"] == pytest.approx(0.648)
    assert LEVELS["mid"] == pytest.approx(0.828)
    assert LEVELS["vh"] == pytest.approx(1.008)
    assert LEVELS["floor"] == pytest.approx(0.25)
    assert LEVELS["ceiling"] == pytest.approx(1.5)
    assert LEVELS["rail"] == pytest.approx(1.8)


# ---------------------------------------------------------------- one point
def test_window_frequency_known_sine():
    table = sine_table(4.0e9, 0.6, 0.828)
    freq = osc.window_frequency(table["time"], table["vdiff"], 1e-9, 1.75e-9)
    assert freq == pytest.approx(4.0e9, rel=1e-4)


def test_window_frequency_ignores_duty_cycle():
    table = sine_table(3.6e9, 0.6, 0.828, duty_shift=0.2)
    freq = osc.window_frequency(table["time"], table["vdiff"], 1e-9, 1.75e-9)
    assert freq == pytest.approx(3.6e9, rel=1e-4)


def test_window_frequency_rejects_dead_or_empty_window():
    table = sine_table(4.0e9, 0.6, 0.828)
    with pytest.raises(osc.OscillatorError):
        osc.window_frequency(table["time"], np.full_like(table["time"], 0.1), 1e-9, 1.75e-9)
    with pytest.raises(osc.OscillatorError):
        osc.window_frequency(table["time"], table["vdiff"], 1.75e-9, 1e-9)


def test_window_swing_is_half_peak_to_peak():
    table = sine_table(4.0e9, 0.625, 0.828, duty_shift=0.1)
    swing = osc.window_swing(table["time"], table["vdiff"], 1e-9, 1.75e-9)
    assert swing == pytest.approx(0.625, rel=2e-3)


def test_tuning_point_known_answer():
    row = osc.tuning_point(sine_table(4.1e9, 0.7, 1.008), 1.008)
    assert row["freq"] == pytest.approx(4.1e9, rel=1e-4)
    assert row["swing"] == pytest.approx(0.7, rel=2e-3)


def test_tuning_point_rejects_bad_tables():
    table = sine_table(4.0e9, 0.6, 0.828)
    with pytest.raises(osc.OscillatorError):
        osc.tuning_point(table, 0.648)
    short = {key: value[: value.size // 2] for key, value in table.items()}
    with pytest.raises(osc.OscillatorError):
        osc.tuning_point(short, 0.828)
    missing = {key: value for key, value in table.items() if key != "v(vctrl)"}
    with pytest.raises(osc.OscillatorError):
        osc.tuning_point(missing, 0.828)


# ---------------------------------------------------------------- band figures
def test_band_figures_known_answer():
    curves = linear_curves()
    figures = osc.band_figures(curves, VDD)
    span = LEVELS["vh"] - LEVELS["vl"]
    assert figures["f_high_ghz"] == pytest.approx(4.25)
    assert figures["f_low_ghz"] == pytest.approx((4.25e9 * 0.995 ** 31 - 200e6 * span) / 1e9)
    assert figures["kvco_min_mhz_v"] == pytest.approx(200)
    assert figures["kvco_max_mhz_v"] == pytest.approx(200)
    mids = [rows[2]["freq"] for code, rows in sorted(curves.items())]
    assert figures["step_max_pct"] == pytest.approx(max(100 * (a - b) / a for a, b in zip(mids, mids[1:])))
    assert 0.5 < figures["step_max_pct"] < 0.52
    step_top = curves[0][2]["freq"] - curves[1][2]["freq"]
    assert figures["overlap_pct"] == pytest.approx(100 * (200e6 * span - step_top) / step_top)
    assert figures["swing_v"] == pytest.approx(1.2)
    assert figures["f_fastest_ghz"] == pytest.approx((4.25e9 + 200e6 * (1.8 - LEVELS["vh"])) / 1e9)


@pytest.mark.parametrize("slow_band", [5, 25])
def test_band_figures_picks_the_worst_overlap(slow_band):
    base = osc.band_figures(linear_curves(), VDD)
    shifted = osc.band_figures(linear_curves(slow={slow_band: -8e6}), VDD)
    assert shifted["overlap_pct"] < base["overlap_pct"] - 50
    assert shifted["step_max_pct"] > base["step_max_pct"]


def window_only(curves, keep=(0,)):
    """Window rows of every band, with the rail on band 0 and every row on the bands in keep."""
    window = [LEVELS[name] for name in osc.WINDOW]
    return {code: [dict(row) for row in rows
                   if code in keep and (code == 0 or row["vctrl"] != LEVELS["rail"])
                   or row["vctrl"] in window]
            for code, rows in curves.items()}


def test_band_figures_need_the_window_and_the_rail_on_band_0_only():
    full = linear_curves()
    trimmed = window_only(full)
    assert len(trimmed[0]) == 6 and len(trimmed[1]) == 3
    assert osc.band_figures(trimmed, VDD) == osc.band_figures(full, VDD)
    assert osc.holding_bands(trimmed, VDD) == osc.holding_bands(full, VDD)
    assert osc.lock_setting(trimmed, VDD) == osc.lock_setting(full, VDD)
    assert osc.chosen_bands(trimmed, VDD) == osc.chosen_bands(full, VDD)
    with pytest.raises(osc.OscillatorError):
        osc.band_figures(window_only(full, keep=()), VDD)
    no_mid = [row for row in trimmed[5] if row["vctrl"] != LEVELS["mid"]]
    with pytest.raises(osc.OscillatorError):
        osc.band_figures({**trimmed, 5: no_mid}, VDD)
    with pytest.raises(osc.OscillatorError):
        osc.holding_bands({**trimmed, 5: no_mid}, VDD)
    dead = {**trimmed, 7: [dict(row, freq=float("nan")) for row in trimmed[7]]}
    with pytest.raises(osc.OscillatorError):
        osc.band_figures(dead, VDD)


def test_window_and_pump_levels():
    assert osc.window_levels(VDD) == [LEVELS[name] for name in ("vl", "mid", "vh")]
    assert osc.pump_levels(VDD) == pytest.approx([0.25, 1.5])
    assert osc.window_levels(1.71) == pytest.approx([0.36 * 1.71, 0.46 * 1.71, 0.56 * 1.71])


def test_merge_curves_orders_rows_and_refuses_a_level_read_twice():
    full = linear_curves(count=3)
    window = window_only(full, keep=())
    ends = {code: [row for row in full[code] if row["vctrl"] in (LEVELS["floor"], LEVELS["ceiling"])]
            for code in (1, 2)}
    rail = {0: [full[0][-1]]}
    merged = osc.merge_curves(window, rail, ends)
    assert [row["vctrl"] for row in merged[1]] == [LEVELS[name] for name in NAMES[:5]]
    assert [row["vctrl"] for row in merged[0]] == [LEVELS[name] for name in ("vl", "mid", "vh", "rail")]
    assert merged[2][0]["freq"] == full[2][0]["freq"]
    with pytest.raises(osc.OscillatorError):
        osc.merge_curves(window, {1: [full[1][2]]})


def test_band_figures_order_of_bands_does_not_matter():
    curves = linear_curves(slow={7: -20e6})
    reversed_curves = {code: curves[code] for code in sorted(curves, reverse=True)}
    assert osc.band_figures(curves, VDD) == osc.band_figures(reversed_curves, VDD)


def test_band_figures_rejects_gaps_and_inverted_bands():
    curves = linear_curves()
    del curves[12]
    with pytest.raises(osc.OscillatorError):
        osc.band_figures(curves, VDD)
    curves = linear_curves(step=-0.005)
    with pytest.raises(osc.OscillatorError):
        osc.band_figures(curves, VDD)
    curves = linear_curves()
    curves[3] = curves[3][:2]
    with pytest.raises(osc.OscillatorError):
        osc.band_figures(curves, VDD)


# ---------------------------------------------------------------- chosen bands and drift
def test_holding_band_is_nearest_mid_window():
    curves = linear_curves()
    code = osc.holding_band(curves, VDD, 4.0e9)
    mids = {c: rows[2]["freq"] for c, rows in curves.items()}
    assert code == min(mids, key=lambda c: abs(mids[c] - 4.0e9))
    assert curves[code][1]["freq"] <= 4.0e9 <= curves[code][3]["freq"]


def test_reach_above_and_below():
    curve = linear_curves()[0]
    above, below = osc.reach(curve, VDD)
    assert above == pytest.approx(200e6 * (1.5 - LEVELS["vh"]))
    assert below == pytest.approx(200e6 * (LEVELS["vl"] - 0.25))
    assert osc.reach(list(reversed(curve)), VDD) == (above, below)


def test_reach_needs_the_pump_limits():
    curve = linear_curves()[0]
    with pytest.raises(osc.OscillatorError):
        osc.reach([row for row in curve if row["vctrl"] != LEVELS["floor"]], VDD)
    with pytest.raises(osc.OscillatorError):
        osc.drift_figures(window_only(linear_curves(), keep=(0,)), VDD, {8: 4.0e9})


@pytest.mark.parametrize("drifts", [(10e6, 25e6), (25e6, 10e6)])
def test_drift_figures_pick_the_worst_band(drifts):
    curves = linear_curves()
    bands = (8, 14)
    other = {code: curves[code][2]["freq"] - drift for code, drift in zip(bands, drifts)}
    figures = osc.drift_figures(curves, VDD, other)
    below = 200e6 * (LEVELS["vl"] - 0.25)
    assert figures["drift_mhz"] == pytest.approx(25)
    assert figures["reach_below_mhz"] == pytest.approx(below / 1e6)
    assert figures["reach_ratio"] == pytest.approx(below / 25e6)


def test_drift_figures_reject_no_bands():
    with pytest.raises(osc.OscillatorError):
        osc.drift_figures(linear_curves(), VDD, {})


# ---------------------------------------------------------------- csv
def test_csv_round_trip(tmp_path):
    curves = linear_curves(count=3)
    osc.write_csv(curves, tmp_path / "tuning.csv")
    back = osc.read_csv(tmp_path / "tuning.csv")
    assert sorted(back) == [0, 1, 2]
    assert back[2][3]["freq"] == pytest.approx(curves[2][3]["freq"], rel=1e-6)


def test_csv_garbled_or_missing_fails(tmp_path):
    with pytest.raises(osc.OscillatorError):
        osc.read_csv(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("code,vctrl_v,freq_ghz,swing_v\n0,0.25,four,1.2\n")
    with pytest.raises(osc.OscillatorError):
        osc.read_csv(bad)
    headless = tmp_path / "headless.csv"
    headless.write_text("0,0.25,4.0,1.2\n")
    with pytest.raises(osc.OscillatorError):
        osc.read_csv(headless)


# ---------------------------------------------------------------- supply pushing
def test_pushing_known_answer_and_sign():
    low = {0: 4.20e9, 1: 4.10e9}
    high = {0: 4.20e9 + 0.18 * 30e6, 1: 4.10e9 - 0.18 * 12e6}
    figures = osc.pushing_figures(low, high)
    assert figures["pushing_mhz_v"] == pytest.approx(30)
    assert figures["pushing_band"] == 0
    swapped = osc.pushing_figures(high, low)
    assert swapped["pushing_mhz_v"] == pytest.approx(-30)


@pytest.mark.parametrize("pushes", [(-25e6, 10e6), (10e6, -25e6)])
def test_pushing_takes_the_largest_magnitude(pushes):
    low = {3: 4.0e9, 4: 3.98e9}
    high = {code: low[code] + 0.18 * push for code, push in zip((3, 4), pushes)}
    figures = osc.pushing_figures(low, high)
    assert figures["pushing_mhz_v"] == pytest.approx(-25)
    assert figures["pushing_band"] == (3 if pushes[0] < 0 else 4)


def test_pushing_refuses_missing_bands_or_bad_values():
    with pytest.raises(osc.OscillatorError):
        osc.pushing_figures({0: 4e9, 1: 4.1e9}, {0: 4e9})
    with pytest.raises(osc.OscillatorError):
        osc.pushing_figures({}, {})
    with pytest.raises(osc.OscillatorError):
        osc.pushing_figures({0: 4e9}, {0: float("nan")})
    with pytest.raises(osc.OscillatorError):
        osc.pushing_figures({0: 4e9}, {0: 4.1e9}, supplies=(1.89, 1.71))


# ---------------------------------------------------------------- local gain at the rails
def rail_rows(floor_gain, ceiling_gain, base=4.0e9):
    levels = osc.rail_levels(VDD)
    span = 2 * osc.RAIL_HALF_SPAN
    freqs = [base, base + floor_gain * span, base + 0.3e9, base + 0.3e9 + ceiling_gain * span]
    return [{"vctrl": level, "freq": freq, "swing": 1.2} for level, freq in zip(levels, freqs)]


def test_rail_levels_straddle_the_pump_limits():
    levels = osc.rail_levels(VDD)
    assert levels == pytest.approx([0.20, 0.30, 1.45, 1.55])


@pytest.mark.parametrize("order", [(6, 9), (9, 6)])
def test_rail_figures_take_the_least_gain(order):
    gains = {order[0]: (40e6, 90e6), order[1]: (15e6, 120e6)}
    figures = osc.rail_figures({code: rail_rows(*gain) for code, gain in gains.items()}, VDD)
    assert figures["kvco_floor_mhz_v"] == pytest.approx(15)
    assert figures["kvco_floor_band"] == order[1]
    assert figures["kvco_ceiling_mhz_v"] == pytest.approx(90)
    assert figures["kvco_ceiling_band"] == order[0]


def test_rail_figures_keep_a_falling_slope_negative():
    figures = osc.rail_figures({2: rail_rows(-5e6, 30e6)}, VDD)
    assert figures["kvco_floor_mhz_v"] == pytest.approx(-5)


def test_rail_figures_refuse_wrong_points():
    with pytest.raises(osc.OscillatorError):
        osc.rail_figures({}, VDD)
    rows = rail_rows(40e6, 90e6)
    with pytest.raises(osc.OscillatorError):
        osc.rail_figures({1: rows[:3]}, VDD)
    moved = [dict(row) for row in rows]
    moved[0]["vctrl"] = 0.25
    with pytest.raises(osc.OscillatorError):
        osc.rail_figures({1: moved}, VDD)
    dead = [dict(row) for row in rows]
    dead[2]["freq"] = 0.0
    with pytest.raises(osc.OscillatorError):
        osc.rail_figures({1: dead}, VDD)


def test_holding_bands_are_those_with_a_target_inside_the_window():
    curves = linear_curves()
    held = osc.holding_bands(curves, VDD)
    for code, rows in curves.items():
        inside = any(rows[1]["freq"] <= target <= rows[3]["freq"] for target in osc.TARGETS)
        assert (code in held) == inside
    assert osc.holding_band(curves, VDD, 4.0e9) in held
    assert osc.holding_band(curves, VDD, 3.875e9) in held
    with pytest.raises(osc.OscillatorError):
        osc.holding_bands(linear_curves(top=6e9, count=4), VDD)


# ---------------------------------------------------------------- supply ripple
def modulated(kvdd, tone=osc.RIPPLE_HZ, carrier=4.0e9, ramp=0.0, offset=0.0, step=4.5e-12,
              stop=osc.RIPPLE_STOP, ringing=0.0):
    """Tank voltage whose frequency follows kvdd times a 10 mV sine on vdd.

    ringing adds a decaying 110 MHz phase wobble of that many radians, as an unsettled start.
    """
    time = np.arange(0.0, stop, step)
    beta = kvdd * osc.RIPPLE_V / tone
    phase = 2 * np.pi * (carrier * time + 0.5 * ramp * time ** 2) - beta * np.cos(2 * np.pi * tone * time)
    phase += ringing * np.exp(-time / 15e-9) * np.sin(2 * np.pi * 110e6 * time)
    return {"time": time, "vdiff": 0.7 * np.sin(phase) + offset}


def test_spur_of_a_known_phase_deviation():
    # -200 MHz/V and 10 mV at 125 MHz give beta = 0.016, -41.9 dBc
    table = modulated(-200e6)
    found = osc.tone_phase(table["time"], table["vdiff"], osc.RIPPLE_HZ, osc.RIPPLE_SETTLE)
    assert found["beta"] == pytest.approx(0.016, rel=0.01)
    assert osc.spur_dbc(found["beta"]) == pytest.approx(-41.94, abs=0.5)
    assert found["freq"] == pytest.approx(4.0e9, rel=1e-6)


def test_doubled_deviation_is_six_db_higher():
    spurs = {kvdd: osc.ripple_figures(modulated(kvdd), modulated(0.0))["supply_spur_dbc"]
             for kvdd in (-100e6, -200e6)}
    assert spurs[-200e6] - spurs[-100e6] == pytest.approx(6.02, abs=0.1)


def test_ripple_figures_pushing_sign_and_per_millivolt():
    falling = osc.ripple_figures(modulated(-200e6), modulated(0.0))
    assert falling["supply_pushing_mhz_v"] == pytest.approx(-200, rel=0.01)
    assert falling["supply_spur_dbc_mv"] == pytest.approx(falling["supply_spur_dbc"] - 20, abs=1e-9)
    rising = osc.ripple_figures(modulated(150e6), modulated(0.0))
    assert rising["supply_pushing_mhz_v"] == pytest.approx(150, rel=0.01)


def test_ripple_figures_ignore_duty_cycle_and_read_the_twin_drift():
    figures = osc.ripple_figures(modulated(-200e6, offset=0.1), modulated(0.0, ramp=2e6 / osc.RIPPLE_STOP))
    assert figures["supply_pushing_mhz_v"] == pytest.approx(-200, rel=0.01)
    span = osc.RIPPLE_STOP - osc.RIPPLE_SETTLE
    assert figures["supply_drift_mhz"] == pytest.approx(2.0 * span / osc.RIPPLE_STOP, rel=0.02)
    assert figures["supply_floor_dbc"] < -90
    falling = osc.ripple_figures(modulated(0.0), modulated(0.0, ramp=-2e6 / osc.RIPPLE_STOP))
    assert falling["supply_drift_mhz"] == pytest.approx(-2.0 * span / osc.RIPPLE_STOP, rel=0.02)


def test_twin_cancels_an_unsettled_start():
    figures = osc.ripple_figures(modulated(-200e6, ringing=0.01), modulated(0.0, ringing=0.01))
    assert figures["supply_spur_dbc"] == pytest.approx(-41.94, abs=0.1)
    assert abs(figures["supply_direct_dbc"] - figures["supply_spur_dbc"]) > 0.5
    assert figures["supply_floor_dbc"] > -60


def test_ripple_figures_refuse_missing_or_short_records():
    table = modulated(-200e6)
    with pytest.raises(osc.OscillatorError):
        osc.ripple_figures({"time": table["time"]}, modulated(0.0))
    with pytest.raises(osc.OscillatorError):
        osc.ripple_figures(table, {"vdiff": table["vdiff"]})
    short = modulated(-200e6, stop=osc.RIPPLE_SETTLE + 1.5 / osc.RIPPLE_HZ)
    with pytest.raises(osc.OscillatorError):
        osc.ripple_figures(short, modulated(0.0))
    with pytest.raises(osc.OscillatorError):
        osc.tone_phase(table["time"], table["vdiff"][:-5], osc.RIPPLE_HZ, osc.RIPPLE_SETTLE)
    flat = {"time": table["time"], "vdiff": np.full_like(table["time"], 0.3)}
    with pytest.raises(osc.OscillatorError):
        osc.ripple_figures(flat, modulated(0.0))
    with pytest.raises(osc.OscillatorError):
        osc.spur_dbc(0.0)


def test_lock_setting_interpolates_inside_the_window():
    curves = linear_curves()
    code, vctrl = osc.lock_setting(curves, VDD)
    assert code == osc.holding_band(curves, VDD, 4.0e9)
    rows = curves[code]
    assert rows[1]["freq"] <= 4.0e9 <= rows[3]["freq"]
    freq = rows[2]["freq"] + 200e6 * (vctrl - LEVELS["mid"])
    assert freq == pytest.approx(4.0e9, rel=1e-9)
    with pytest.raises(osc.OscillatorError):
        osc.lock_setting(linear_curves(top=6e9, count=4), VDD)


# ---------------------------------------------------------------- deck
def test_tuning_deck_sends_the_operating_point_to_gmin_stepping_on_request():
    plain = osc.tuning_deck("", VDD, [0, 5], osc.window_levels(VDD), "stem")
    fast = osc.tuning_deck("", VDD, [0, 5], osc.window_levels(VDD), "stem", noopiter=True)
    assert ".option method=trap\n" in plain and "noopiter" not in plain
    assert fast.count(".option method=trap noopiter\n") == 1
    assert fast.replace(" noopiter", "") == plain
    assert plain.count("\ntran ") == 2 * 2 * 3
