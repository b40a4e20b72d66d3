# ---------------------------------------------------------------------------
# test_modelfit.py : block measurements behind the model's parameters
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from intact import modelfit as fit

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "fit_params_small.txt"
TANK_HZ = 4.0e9


# ---------------------------------------------------------------- node charge
def step_waveform(farads, delta, drift=2e-6, ripple=1e-3, step_at=2e-9, stop=4.1e-9):
    """Node stepped by delta at step_at through a fast edge, with tank ripple and a slow drift."""
    time = np.arange(0.0, stop, 1e-12)
    edge = 20e-12
    volts = 0.8 + delta * np.clip((time - step_at) / edge, 0.0, 1.0)
    volts = volts + 5e-3 * np.sin(2 * np.pi * 2 * TANK_HZ * time)
    current = farads * np.gradient(volts, time) + drift + ripple * np.sin(2 * np.pi * 2 * TANK_HZ * time)
    return time, current, volts


def measured_step(farads, delta, **options):
    time, current, volts = step_waveform(farads, delta, **options)
    return fit.step_charge(time, current, volts, 2e-9, 2e-9, 1 / TANK_HZ)


def test_step_capacitance_known_value():
    rising = measured_step(0.8e-12, 0.02)
    falling = measured_step(0.8e-12, -0.02)
    assert fit.step_capacitance(rising, falling) == pytest.approx(0.8e-12, rel=0.01)


def test_step_capacitance_tells_a_factor_of_two():
    small = fit.step_capacitance(measured_step(0.4e-12, 0.02), measured_step(0.4e-12, -0.02))
    large = fit.step_capacitance(measured_step(0.8e-12, 0.02), measured_step(0.8e-12, -0.02))
    assert large / small == pytest.approx(2.0, rel=0.02)


def test_step_capacitance_cancels_drift():
    quiet = fit.step_capacitance(measured_step(0.8e-12, 0.02, drift=0.0),
                                 measured_step(0.8e-12, -0.02, drift=0.0))
    drifting = fit.step_capacitance(measured_step(0.8e-12, 0.02, drift=20e-6),
                                    measured_step(0.8e-12, -0.02, drift=20e-6))
    assert drifting == pytest.approx(quiet, rel=1e-3)


def test_step_capacitance_refuses_reversed_current_or_swapped_steps():
    rising = measured_step(0.8e-12, 0.02)
    falling = measured_step(0.8e-12, -0.02)
    with pytest.raises(fit.FitError):
        fit.step_capacitance(falling, rising)
    with pytest.raises(fit.FitError):
        fit.step_capacitance((-rising[0], rising[1]), (-falling[0], falling[1]))


def test_window_mean_and_garbled_waveform():
    time = np.linspace(0.0, 1e-9, 1001)
    value = 2.0 + np.sin(2 * np.pi * TANK_HZ * time)
    assert fit.window_mean(time, value, 1e-9, 0.5e-9) == pytest.approx(2.0, abs=1e-4)
    with pytest.raises(fit.FitError):
        fit.window_mean(time, value, 1.2e-9, 0.5e-9)
    value[10] = np.nan
    with pytest.raises(fit.FitError):
        fit.cumulative(time, value)


# ---------------------------------------------------------------- loop filter
def admittance(freq, resistance, c1, c2):
    omega = 2j * np.pi * np.asarray(freq)
    return omega * c2 + 1.0 / (resistance + 1.0 / (omega * c1))


def test_filter_values_known_network():
    freq = np.logspace(5, 8.5, 36)
    resistance, c1, c2 = fit.filter_values(freq, admittance(freq, 10.3e3, 19.3e-12, 0.12e-12))
    assert resistance == pytest.approx(10.3e3, rel=1e-6)
    assert c1 == pytest.approx(19.3e-12, rel=1e-6)
    assert c2 == pytest.approx(0.12e-12, rel=1e-6)


def test_filter_values_keep_c1_and_c2_apart():
    freq = np.logspace(5, 8.5, 36)
    _, c1, c2 = fit.filter_values(freq, admittance(freq, 5e3, 1e-12, 4e-12))
    assert (c1, c2) == (pytest.approx(1e-12, rel=1e-6), pytest.approx(4e-12, rel=1e-6))


def isolation_admittance(freq, resistance, farads):
    omega = 2j * np.pi * np.asarray(freq)
    return omega * farads / (1 + omega * resistance * farads)


def test_isolation_values_known_network():
    freq = np.logspace(5, 9, 41)
    resistance, farads = fit.isolation_values(freq, isolation_admittance(freq, 620.0, 0.39e-12))
    assert resistance == pytest.approx(620.0, rel=1e-3)
    assert farads == pytest.approx(0.39e-12, rel=1e-3)
    _, doubled = fit.isolation_values(freq, isolation_admittance(freq, 620.0, 0.78e-12))
    assert doubled / farads == pytest.approx(2.0, rel=1e-3)


def test_isolation_values_refuse_garbled_input():
    freq = np.logspace(5, 9, 41)
    values = isolation_admittance(freq, 620.0, 0.39e-12)
    with pytest.raises(fit.FitError):
        fit.isolation_values(freq[:1], values[:1])
    with pytest.raises(fit.FitError):
        fit.isolation_values(freq, -values)
    values[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.isolation_values(freq, values)


def test_filter_values_refuse_garbled_input():
    freq = np.logspace(5, 8.5, 36)
    values = admittance(freq, 10.3e3, 19.3e-12, 0.12e-12)
    with pytest.raises(fit.FitError):
        fit.filter_values(freq[:2], values[:2])
    values[3] = np.nan
    with pytest.raises(fit.FitError):
        fit.filter_values(freq, values)
    with pytest.raises(fit.FitError):
        fit.filter_values(freq, -admittance(freq, 10.3e3, 19.3e-12, 0.12e-12))


# ---------------------------------------------------------------- PFD and pump
def pulses(starts, width, stop=40e-9, step=2e-12, edge=30e-12, vdd=1.8):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge + 0.5, 0.0, 1.0)
        fall = np.clip((time - start - width) / edge + 0.5, 0.0, 1.0)
        value = value + vdd * (rise - fall)
    return time, value


def test_switch_widths_read_upb_low_and_dn_high():
    starts = [2e-9, 10e-9, 18e-9]
    time, up = pulses(starts, 0.24e-9)
    _, upb = pulses(starts, 0.31e-9)
    upb = 1.8 - upb
    _, dn = pulses([start - 0.01e-9 for start in starts], 0.30e-9)
    up_width, dn_width = fit.switch_widths(time, upb, dn, 1.8, starts, 1e-9, 4e-9)
    assert up_width == pytest.approx([0.31e-9] * 3, abs=2e-12)
    assert dn_width == pytest.approx([0.30e-9] * 3, abs=2e-12)
    # up itself is the dummy switch's gate, and half as wide would be caught
    narrow, _ = fit.switch_widths(time, 1.8 - up, dn, 1.8, starts, 1e-9, 4e-9)
    assert narrow == pytest.approx([0.24e-9] * 3, abs=2e-12)


def test_switch_widths_refuse_a_missing_or_extra_pulse():
    starts = [2e-9, 10e-9]
    time, upb = pulses(starts, 0.3e-9)
    _, dn = pulses(starts, 0.3e-9)
    with pytest.raises(fit.FitError):
        fit.switch_widths(time, 1.8 - upb, dn, 1.8, [6e-9], 1e-9, 1e-9)
    _, double = pulses([2e-9, 3e-9], 0.3e-9)
    with pytest.raises(fit.FitError):
        fit.switch_widths(time, 1.8 - upb, double, 1.8, [2e-9], 1e-9, 4e-9)


def test_cycle_charges_of_a_known_current():
    time = np.linspace(0.0, 40e-9, 40001)
    current = np.where((time > 10e-9) & (time < 10.5e-9), 450e-6, 0.0)
    charges = fit.cycle_charges(time, current, [4e-9, 12e-9, 20e-9], 2e-9, 6e-9)
    assert charges == pytest.approx([0.0, 225e-15, 0.0], abs=1e-15)
    with pytest.raises(fit.FitError):
        fit.cycle_charges(time, current, [36e-9], 2e-9, 6e-9)


def _charges(up, dn, reset, late, level, early):
    def charge(offset):
        return (up - dn) * reset + (up if offset > 0 else dn) * offset
    return [charge(late), charge(level), charge(early)], [late, level, early]


def test_pump_split_known_currents():
    charges, offsets = _charges(450e-6, 400e-6, 0.3e-9, 25.4e-12, 0.0, -24.6e-12)
    up, dn = fit.pump_split([charges], [offsets])
    assert up == pytest.approx([450e-6])
    assert dn == pytest.approx([400e-6])
    charges, offsets = _charges(225e-6, 400e-6, 0.3e-9, 25e-12, 0.0, -25e-12)
    up, dn = fit.pump_split([charges], [offsets])
    assert up == pytest.approx([225e-6]) and dn == pytest.approx([400e-6])


def test_pump_split_refuses_swapped_offsets_reversed_sign_or_garbled_input():
    charges, offsets = _charges(450e-6, 400e-6, 0.3e-9, 25e-12, 0.0, -25e-12)
    with pytest.raises(fit.FitError):
        fit.pump_split([charges[::-1]], [offsets[::-1]])
    with pytest.raises(fit.FitError):
        fit.pump_split([[-charge for charge in charges]], [offsets])
    with pytest.raises(fit.FitError):
        fit.pump_split([charges[:2]], [offsets[:2]])
    with pytest.raises(fit.FitError):
        fit.pump_split([[charges[0], math.nan, charges[2]]], [offsets])


def test_pump_schedule_holds_each_offset_until_the_pump_settles():
    ref, fb, (late, level, early) = fit.pump_schedule()
    assert fit.PUMP_HOLD * fit.PUMP_PERIOD >= 30e-9
    offsets = [b - a for a, b in zip(ref, fb)]
    for cycle, offset in ((late, fit.PUMP_OFFSET), (level, 0.0), (early, -fit.PUMP_OFFSET)):
        held = offsets[cycle - fit.PUMP_HOLD + 1:cycle + 1]
        assert len(held) == fit.PUMP_HOLD
        assert held == pytest.approx([offset] * fit.PUMP_HOLD, abs=1e-15)
        if cycle + 1 < len(offsets):
            assert offsets[cycle + 1] != pytest.approx(offset, abs=1e-15)
    assert early == len(ref) - 1
    windows = sorted((ref[cycle] - fit.PUMP_BEFORE, ref[cycle] + fit.PUMP_AFTER) for cycle in (late, level, early))
    assert all(end <= start + 1e-15 for (_, end), (start, _) in zip(windows, windows[1:]))
    assert windows[0][0] >= 0.0


def test_pump_body_holds_vctrl_at_the_level_without_the_filter():
    ref, fb, _ = fit.pump_schedule()
    lines = fit.pump_body(1.8, 0.828, ref, fb).splitlines()
    names = [line.split()[0] for line in lines if line.strip()]
    assert "vcontrol  control 0 dc 0.8280" in lines
    assert "xrcontrol" in names and "xpump" in names and "xpfd" in names
    assert "xfilter" not in names and "cw_vint" not in names
    assert "cw_vctrl" in names
    pump = next(line for line in lines if line.startswith("xpump"))
    assert "vctrl" in pump.split() and "vint" not in " ".join(lines).split()


def test_pump_body_refuses_a_block_missing_from_the_top(monkeypatch):
    ref, fb, _ = fit.pump_schedule()
    monkeypatch.setattr(fit, "PUMP_BLOCKS", fit.PUMP_BLOCKS + ("xnothing",))
    with pytest.raises(fit.FitError):
        fit.pump_body(1.8, 0.828, ref, fb)

PUMP_TEXT = """.subckt chargepump up upb dn dnb vctrl iref en vdd vss
xsup    output upb    us     vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  mult=10  m=10
xsupd   dum    up     us     vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  mult=10  m=10
xsdn    output dn     ds     vss  sky130_fd_pr__nfet_01v8      w=1     l=0.15  mult=10  m=10
xcup    output up     output vdd  sky130_fd_pr__pfet_01v8      w=1.5   l=0.15  mult=3   m=3
xriso   output vctrl  vss         sky130_fd_pr__res_high_po    w=1.41  l=2.0   $ 500 ohm
xrz     cz     ng     vss         sky130_fd_pr__res_high_po    w=1.41  l=21.6
.ends chargepump
"""


def test_pump_switches_found_behind_the_isolation_resistor():
    found = fit.pump_switches(PUMP_TEXT)
    assert found == {"pfet": ["@m.xpump.xsup.msky130_fd_pr__pfet_01v8[id]"],
                     "nfet": ["@m.xpump.xsdn.msky130_fd_pr__nfet_01v8[id]"]}
    split = PUMP_TEXT.replace("xsdn    output dn     ds     vss  sky130_fd_pr__nfet_01v8",
                              "xsdn    output dn     ds     vss  sky130_fd_pr__nfet_01v8_lvt")
    assert fit.pump_switches(split)["nfet"] == ["@m.xpump.xsdn.msky130_fd_pr__nfet_01v8_lvt[id]"]


def test_pump_switches_refuse_a_netlist_without_isolation_or_switch():
    with pytest.raises(fit.FitError):
        fit.pump_switches(PUMP_TEXT.replace("output vctrl  vss", "output vout   vss"))
    with pytest.raises(fit.FitError):
        fit.pump_switches(PUMP_TEXT.replace("xsdn    output", "xsdn    other "))
    with pytest.raises(fit.FitError):
        fit.pump_switches(PUMP_TEXT.replace("chargepump", "pump"))


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_pump_grid_rises_and_reaches_beyond_the_linear_range(vdd):
    grid = fit.pump_grid(vdd)
    assert all(b > a for a, b in zip(grid, grid[1:]))
    assert grid[0] < 0.25 and grid[-1] > vdd - 0.30
    span = fit.pump_grid(vdd, beyond=False)
    assert span == grid[1:-1]
    assert span[0] == pytest.approx(0.25) and span[-1] == pytest.approx(vdd - 0.30)


def test_pump_subset_off_the_grid_fails_before_any_run(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("no deck may run")
    monkeypatch.setattr(fit.spice, "run", no_run)
    for subsets in ({125.0: [2, 9]}, {125.0: []}):
        with pytest.raises(fit.FitError):
            fit.measure_pump(tmp_path, 1.8, (27.0, 125.0), fit.pump_grid(1.8, beyond=False), subsets)


# ---------------------------------------------------------------- delays
def test_causal_delay_traces_each_stage_back():
    tank = np.arange(0.0, 20e-9, 0.25e-9)
    ck = tank + 60e-12
    q4 = ck[::4] + 110e-12
    fb = q4[::8] + 180e-12
    fbk = fb + 130e-12
    delays = fit.causal_delay([tank, ck, q4, fb, fbk])
    assert delays == pytest.approx([480e-12] * fbk.size)


def test_causal_delay_needs_an_earlier_edge():
    with pytest.raises(fit.FitError):
        fit.causal_delay([np.array([5e-9]), np.array([1e-9])])
    with pytest.raises(fit.FitError):
        fit.causal_delay([np.array([1e-9])])


# ---------------------------------------------------------------- comparators
def test_trip_point_clean_and_either_direction():
    levels = np.arange(0.624, 0.672, 0.002)
    falling = levels < 0.6485
    rising = levels > 0.6485
    assert fit.trip_point(levels, falling) == pytest.approx(0.649)
    assert fit.trip_point(levels, rising) == pytest.approx(0.649)


def test_trip_point_centres_a_short_dither():
    levels = np.arange(0.624, 0.672, 0.002)
    decisions = levels > 0.6485
    decisions[14] = False
    assert fit.trip_point(levels, decisions) == pytest.approx(0.651)


def test_trip_point_refuses_no_change_wide_dither_or_falling_sweep():
    levels = np.arange(0.624, 0.672, 0.002)
    with pytest.raises(fit.FitError):
        fit.trip_point(levels, np.zeros(levels.size, dtype=bool))
    decisions = levels > 0.63
    decisions[15] = False
    with pytest.raises(fit.FitError):
        fit.trip_point(levels, decisions)
    with pytest.raises(fit.FitError):
        fit.trip_point(levels[::-1], levels[::-1] > 0.6485)


def test_cmp_sweep_crosses_both_thresholds():
    points, samples, count, stop = fit.cmp_sweep(1.8)
    assert len(samples) == 2 * count
    assert samples == sorted(samples) and stop > samples[-1]
    times = [time for time, _ in points]
    assert times == sorted(times)
    low = np.interp(samples[:count], times, [volts for _, volts in points])
    high = np.interp(samples[count:], times, [volts for _, volts in points])
    assert low[0] < 0.36 * 1.8 < low[-1]
    assert high[0] < 0.56 * 1.8 < high[-1]


# ---------------------------------------------------------------- start-up
def test_settling_time_of_an_exponential():
    time = np.linspace(0.0, 2e-6, 20001)
    tau = 50e-9
    current = 45e-6 * (1 - np.exp(-np.clip(time - 5e-9, 0.0, None) / tau))
    assert fit.settling_time(time, current, 5e-9) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert fit.settling_time(time, -current, 5e-9) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_time_refuses_an_unsettled_run():
    time = np.linspace(0.0, 2e-6, 20001)
    with pytest.raises(fit.FitError):
        fit.settling_time(time, 45e-6 * (1 - np.exp(-time / 1e-6)), 0.0)


def growing_tank(rate=2e9, final=1.2, seed=2e-3, stop=25e-9, start=0.2e-9):
    time = np.arange(0.0, stop, 4e-12)
    grow = np.exp(rate * np.clip(time - start, 0.0, None))
    envelope = final * seed * grow / (final + seed * (grow - 1))
    return time, envelope * np.sin(2 * np.pi * TANK_HZ * time)


def test_swing_start_of_a_logistic_envelope():
    rate, final, seed = 2e9, 1.2, 2e-3
    time, vdiff = growing_tank(rate, final, seed)
    # envelope reaches 0.9 final when seed grow / (final + seed (grow - 1)) = 0.9
    grow = 0.9 * (final - seed) / (seed * 0.1)
    expected = math.log(grow) / rate
    assert fit.swing_start(time, vdiff, 0.2e-9) == pytest.approx(expected, abs=0.13e-9)


def test_swing_start_refuses_a_dead_tank():
    time = np.arange(0.0, 25e-9, 4e-12)
    with pytest.raises(fit.FitError):
        fit.swing_start(time, 1e-3 * np.ones_like(time), 0.2e-9)


# ---------------------------------------------------------------- oscillator rows
def bands(scale=1.0, slope=0.0, codes=range(32)):
    """Rows on three grid points; a band is 0.5 % slower than the one before."""
    rows = {}
    for code in codes:
        base = 4.25e9 * 0.995 ** code * scale * (1 + slope * code)
        rows[code] = [base * 0.97, base, base * 1.03]
    return rows


def test_ratio_rows_follow_a_ratio_linear_in_code():
    reference = bands()
    full = bands(scale=0.99, slope=1e-4)
    measured = {code: full[code] for code in (0, 16, 31)}
    scaled = fit.ratio_rows(reference, measured)
    for code in range(32):
        assert scaled[code] == pytest.approx(full[code], rel=1e-9)
    assert fit.ratio_error_steps(reference, measured, full, 1) < 1e-6


def test_ratio_error_counts_in_band_steps():
    reference = bands()
    full = bands(scale=0.99)
    full[9] = [value * 1.0025 for value in full[9]]
    measured = {code: full[code] for code in (0, 16, 31)}
    assert fit.ratio_error_steps(reference, measured, full, 1) == pytest.approx(0.5, rel=0.02)


def test_lock_band_nearest_target_in_either_order():
    rows = {3: [0, 4.02e9, 0], 4: [0, 3.99e9, 0], 5: [0, 3.97e9, 0]}
    assert fit.lock_band(rows, 1) == 4
    assert fit.lock_band(dict(reversed(list(rows.items()))), 1) == 4
    with pytest.raises(fit.FitError):
        fit.lock_band({}, 1)


def test_shaped_rows_interpolate_the_shape_in_code():
    curves = {0: [4.1e9, 4.2e9, 4.26e9], 16: [3.9e9, 4.0e9, 4.08e9], 31: [3.6e9, 3.7e9, 3.79e9]}
    mids = {code: 4.2e9 - code * 0.5e9 / 31 for code in range(32)}
    mids.update({code: curves[code][1] for code in curves})
    rows = fit.shaped_rows(mids, curves, 1)
    assert rows[16] == curves[16]
    low = (4.1 / 4.2 + 3.9 / 4.0) / 2
    assert rows[8] == pytest.approx([mids[8] * low, mids[8], mids[8] * (4.26 / 4.2 + 4.08 / 4.0) / 2])
    assert rows[24][1] == pytest.approx(mids[24])
    with pytest.raises(fit.FitError):
        fit.shaped_rows(mids, {}, 1)


def test_window_rows_keep_measured_points_and_shape_the_rest():
    curves = {0: [4.1e9, 4.2e9, 4.26e9, 4.3e9], 31: [3.6e9, 3.7e9, 3.79e9, 3.85e9]}
    window = {code: [4.2e9 - code * 0.5e9 / 31, 4.25e9 - code * 0.5e9 / 31] for code in range(1, 31)}
    rows = fit.window_rows(window, curves, [1, 2], 1)
    assert sorted(rows) == list(range(32))
    assert rows[0] == curves[0] and rows[31] == curves[31]
    assert rows[10][1:3] == pytest.approx(window[10])
    low = np.interp(10, [0, 31], [4.1 / 4.2, 3.6 / 3.7])
    high = np.interp(10, [0, 31], [4.3 / 4.2, 3.85 / 3.7])
    assert rows[10][0] == pytest.approx(window[10][0] * low, rel=1e-12)
    assert rows[10][3] == pytest.approx(window[10][0] * high, rel=1e-12)
    # the measured point wins over the shape, and a shape from the wrong end would miss it
    assert abs(rows[10][2] - window[10][0] * 4.26 / 4.2) > 1e6


def test_window_rows_refuse_a_window_without_mid_or_of_another_length():
    curves = {0: [4.1e9, 4.2e9, 4.26e9], 31: [3.6e9, 3.7e9, 3.79e9]}
    window = {code: [4.2e9, 4.25e9] for code in range(32)}
    with pytest.raises(fit.FitError):
        fit.window_rows(window, curves, [0, 2], 1)
    window[5] = [4.2e9]
    with pytest.raises(fit.FitError):
        fit.window_rows(window, curves, [1, 2], 1)
    with pytest.raises(fit.FitError):
        fit.window_rows({code: [4.2e9, 4.25e9] for code in range(32)}, {}, [1, 2], 1)


def test_ratio_row_scales_the_reference_by_a_ratio_linear_in_vctrl():
    grid = [0.25, 0.648, 0.828, 1.008, 1.5]
    reference = [320e-6, 440e-6, 457e-6, 468e-6, 305e-6]
    row = fit.ratio_row(grid, reference, [1, 2, 3], [440e-6 * 1.10, 457e-6 * 1.05, 468e-6 * 0.90])
    assert row[1:4] == pytest.approx([484e-6, 479.85e-6, 421.2e-6])
    assert row[0] == pytest.approx(320e-6 * 1.10) and row[4] == pytest.approx(305e-6 * 0.90)
    halfway = fit.ratio_row([0.0, 1.0, 2.0], [1.0, 2.0, 4.0], [0, 2], [2.0, 2.0])
    assert halfway == pytest.approx([2.0, 2.5, 2.0])


def test_ratio_row_refuses_garbled_input():
    grid = [0.25, 0.648, 0.828]
    with pytest.raises(fit.FitError):
        fit.ratio_row(grid, [1.0, 2.0], [0], [1.0])
    with pytest.raises(fit.FitError):
        fit.ratio_row(grid, [1.0, 2.0, 3.0], [2, 1], [1.0, 1.0])
    with pytest.raises(fit.FitError):
        fit.ratio_row(grid, [1.0, 2.0, 3.0], [0, 3], [1.0, 1.0])
    with pytest.raises(fit.FitError):
        fit.ratio_row(grid, [1.0, 0.0, 3.0], [1], [1.0])
    with pytest.raises(fit.FitError):
        fit.ratio_row(grid, [1.0, 2.0, 3.0], [1], [math.nan])
    with pytest.raises(fit.FitError):
        fit.ratio_row(grid, [1.0, 2.0, 3.0], [0, 1], [1.0])


def test_band_mid_frequencies_follow_a_bank_linear_in_code():
    def tank(code):
        return 1.0 / (2 * math.pi * math.sqrt(1.6e-9 * (0.9e-12 + code * 12e-15)))

    measured = {code: tank(code) for code in (31, 11, 0)}
    placed = fit.band_mid_frequencies(measured)
    assert sorted(placed) == list(range(32))
    for code in range(32):
        assert placed[code] == pytest.approx(tank(code), rel=1e-12)
    # a straight line in f would sit 0.1 % off mid-way
    assert abs(placed[21] - (tank(11) + tank(31)) / 2) > 5e-4 * tank(21)


def test_band_mid_frequencies_refuse_too_few_rising_or_short_input():
    with pytest.raises(fit.FitError):
        fit.band_mid_frequencies({11: 4.0e9})
    with pytest.raises(fit.FitError):
        fit.band_mid_frequencies({0: 3.9e9, 31: 4.2e9})
    with pytest.raises(fit.FitError):
        fit.band_mid_frequencies({0: 4.2e9, 20: 3.9e9})
    with pytest.raises(fit.FitError):
        fit.band_mid_frequencies({0: 4.2e9, 31: float("nan")})


def test_bracket_keeps_the_segment_and_one_point_either_side():
    grid = [0.15, 0.25, 0.648, 0.828, 1.008, 1.5, 1.6]
    assert fit.bracket(grid, 0.8398) == [0.648, 0.828, 1.008, 1.5]
    assert fit.bracket(grid, 0.70) == [0.25, 0.648, 0.828, 1.008]
    assert fit.bracket(grid, 0.828) == [0.648, 0.828, 1.008, 1.5]
    assert fit.bracket(grid, 0.15) == [0.15, 0.25, 0.648]
    assert fit.bracket(grid, 1.6) == [1.008, 1.5, 1.6]


def test_bracket_refuses_a_point_off_the_grid_or_a_falling_grid():
    with pytest.raises(fit.FitError):
        fit.bracket([0.25, 0.648, 1.5], 1.7)
    with pytest.raises(fit.FitError):
        fit.bracket([1.5, 0.648, 0.25], 0.8)
    with pytest.raises(fit.FitError):
        fit.bracket([0.8], 0.8)


def test_light_fit_refuses_a_step_band_outside_the_codes(tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit(tmp_path, 1.8, 27.0, "tt", light=True, lock=(32, 0.9))


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_osc_grid_rises_and_holds_the_window(vdd):
    grid = fit.osc_grid(vdd)
    assert all(b > a for a, b in zip(grid, grid[1:]))
    assert grid[0] == pytest.approx(0.25) and grid[-1] == pytest.approx(vdd)
    assert 0.36 * vdd in grid and 0.56 * vdd in grid


# ---------------------------------------------------------------- deck pieces
def test_blocks_take_instances_and_their_wires():
    text = fit.blocks(("xfilter",))
    assert text.splitlines()[0].split()[0] == "xfilter"
    assert any(line.startswith("cw_vctrl") for line in text.splitlines())
    assert any(line.startswith("cw_vint") for line in text.splitlines())
    assert not any(line.startswith("cw_p ") for line in text.splitlines())


def test_blocks_rename_a_supply_and_refuse_an_unknown_instance():
    text = fit.blocks(("xcore",), rename={"xcore": {"vdd": "vdd_core"}})
    assert "vdd_core" in text.splitlines()[0].split()
    with pytest.raises(fit.FitError):
        fit.blocks(("xnothing",))


def test_osc_body_loads_ck_div_once():
    alone = fit.osc_body(1.8, 11, fit.control_source(0.83))
    names = [line.split()[0] for line in alone.splitlines() if line.strip()]
    assert "xcdiv" in names and "xpresc" not in names and "cw_ckdiv" not in names
    chained = fit.osc_body(1.8, 11, fit.control_source(0.83), extra_blocks=("xpresc",))
    names = [line.split()[0] for line in chained.splitlines() if line.strip()]
    assert "xpresc" in names and "cw_ckdiv" in names and "xcdiv" not in names
    assert "xdivsw" in names and "ven_div" in names


def test_band_drive_sets_the_code_bits():
    levels = {line.split()[0]: float(line.split()[-1]) for line in fit.band_drive(0b10110, 1.8).splitlines()
              if line.startswith("v")}
    assert [levels[f"vband{bit}"] for bit in range(5)] == [0.0, 1.8, 1.8, 0.0, 1.8]


# ---------------------------------------------------------------- parameter file
def test_small_case_reads():
    params = fit.read_params(SMALL)
    assert params["corner"] == ["tt"]
    assert params["filter"] == pytest.approx([10.3e3, 19.3e-12, 0.12e-12])
    assert len(params["osc"]) == 32 + 2 * 2
    assert params["cmp"][0] == pytest.approx([-40.0, 0.648, 1.008])


def test_written_file_reads_back(tmp_path):
    params = fit.read_params(SMALL)
    text = fit.format_params(params, ["test file"])
    path = tmp_path / "params.txt"
    path.write_text(text)
    assert text.startswith("# generated by")
    again = fit.read_params(path)
    assert again["osc"] == params["osc"] and again["pump_up"] == params["pump_up"]
    del params["cvar"]
    with pytest.raises(fit.FitError):
        fit.format_params(params)


def edited(tmp_path, change):
    lines = SMALL.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("cvar ")],
    lambda lines: lines + ["speed 4"],
    lambda lines: [line.rsplit(" ", 1)[0] if line.startswith("filter") else line for line in lines],
    lambda lines: [line.replace("0.648", "0.6x8") if line.startswith("cmp") else line for line in lines],
    lambda lines: [line for line in lines if line.split()[:4] != ["osc", "27", "1.8", "7"]],
    lambda lines: [line for line in lines if line.split()[:2] != ["reset_s", "125"]],
    lambda lines: lines + [lines[[n for n, line in enumerate(lines) if line.startswith("filter")][0]]],
    lambda lines: ["vco_start_s nan" if line.startswith("vco_start_s") else line for line in lines],
])
def test_faulty_files_fail(tmp_path, change):
    with pytest.raises(fit.FitError):
        fit.read_params(edited(tmp_path, change))


def test_missing_file_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_params(tmp_path / "absent.txt")
