# ---------------------------------------------------------------------------
# test_noise.py : noise budget integration, shaping and ISF extraction
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from intact import noise
from intact.noise import NoiseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise"
CARRIER = 4.0e9
REFERENCE = 125e6
RATIO = 32


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its default absolute floor, which hides femtoseconds."""
    return pytest.approx(expected, rel=rel, abs=abs)


# ================================================================ integration and jitter
def test_flat_density_integrates_to_its_width():
    grid = noise.band_grid()
    level = 1e-12
    assert noise.integrate(grid, np.full_like(grid, level)) == approx(
        level * (noise.BAND_HIGH - noise.BAND_LOW), rel=1e-4)


def test_jitter_of_a_flat_density_and_the_carrier():
    grid = noise.band_grid()
    level = 1e-12
    expected = math.sqrt(2 * level * (noise.BAND_HIGH - noise.BAND_LOW)) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(grid, np.full_like(grid, level), CARRIER) == approx(expected, rel=1e-4)
    # twice the carrier halves the jitter
    assert noise.rms_jitter(grid, np.full_like(grid, level), 2 * CARRIER) == approx(expected / 2, rel=1e-4)


def test_first_order_density_integrates_to_its_arctangent():
    grid = noise.band_grid()
    corner = 2e6
    level = 1e-10
    density = level / (1 + (grid / corner) ** 2)
    expected = level * corner * (math.atan(noise.BAND_HIGH / corner) - math.atan(noise.BAND_LOW / corner))
    assert noise.integrate(grid, density) == approx(expected, rel=1e-4)


def test_integration_refuses_bad_input():
    with pytest.raises(NoiseError):
        noise.integrate([1e4, 1e3], [1.0, 1.0])
    with pytest.raises(NoiseError):
        noise.integrate([1e4, 1e5], [1.0, -1.0])
    with pytest.raises(NoiseError):
        noise.integrate([1e4, 1e5], [1.0, float("nan")])


# ================================================================ shaping
def test_closed_loop_transfers():
    error, closed = noise.transfers(np.array([1e6, 1e-6, 1.0 + 0j]))
    assert abs(error[0]) == approx(1e-6, rel=1e-3) and abs(closed[0]) == approx(1.0)
    assert abs(error[1]) == approx(1.0) and abs(closed[1]) == approx(1e-6, rel=1e-3)
    assert error[2] == approx(0.5) and closed[2] == approx(0.5)


def test_free_oscillator_single_sideband():
    # phase velocity density S gives S_phi = S / (2 pi f)^2, and L is half of it
    assert noise.oscillator_ssb(1e6, 8.0) == approx(4.0 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_pump_current_reaches_the_output_through_two_pi_over_icp():
    icp = 400e-6
    power = 1e-22
    level = noise.current_ssb(power, icp, RATIO, np.array([1.0]))[0]
    assert level == approx(0.5 * power * (2 * math.pi / icp) ** 2 * RATIO ** 2)


def test_free_supply_noise_jitter_and_pushing():
    # S_phi = S_v Kvdd^2 / f^2, whose integral from f1 to f2 is S_v Kvdd^2 (1/f1 - 1/f2)
    grid = noise.band_grid()
    ssb = noise.supply_ssb(grid, -200e6, 1e-16, np.ones_like(grid))
    assert ssb[0] == approx(0.5 * 1e-16 * 4e16 / grid[0] ** 2)
    expected = math.sqrt(1e-16 * 4e16 * (1 / grid[0] - 1 / grid[-1])) / (2 * math.pi * CARRIER)
    assert noise.rms_jitter(grid, ssb, CARRIER) == approx(expected, rel=1e-3)
    doubled = noise.rms_jitter(grid, noise.supply_ssb(grid, 400e6, 1e-16, np.ones_like(grid)), CARRIER)
    assert doubled == approx(2 * expected, rel=1e-3)
    with pytest.raises(NoiseError):
        noise.supply_ssb(grid, float("nan"), 1e-16, np.ones_like(grid))
    with pytest.raises(NoiseError):
        noise.supply_ssb(grid, 200e6, -1e-16, np.ones_like(grid))


def test_loop_removes_supply_noise_inside_its_bandwidth():
    lock = {"icp": 430e-6, "kvco": 180e6, "ratio": RATIO, "r": 13.4e3, "c1": 30e-12, "c2": 1.5e-12,
            "isolation": (500.0, 0.3e-12), "carrier_hz": CARRIER}
    grid = noise.band_grid()
    locked = noise.supply_jitter(lock, -200e6, 1e-16, grid)
    free = noise.rms_jitter(grid, noise.supply_ssb(grid, -200e6, 1e-16, np.ones_like(grid)), CARRIER)
    assert 0 < locked < 0.2 * free
    assert noise.supply_jitter(lock, -400e6, 1e-16, grid) == approx(2 * locked, rel=1e-9)
    assert noise.supply_jitter(lock, -200e6, 4e-16, grid) == approx(2 * locked, rel=1e-9)
    above = grid >= 20e6
    tail = noise.rms_jitter(grid[above], noise.supply_ssb(grid[above], -200e6, 1e-16, np.ones(above.sum())),
                            CARRIER)
    assert tail < locked


def test_edge_jitter_tracked_by_the_loop_returns_unchanged():
    # a loop that tracks every offset up to half the reference passes each edge's
    # timing jitter to the output edges unchanged
    edge = 1e-12
    grid = np.geomspace(1e-3, REFERENCE / 2, 4000)
    level = noise.edge_ssb(edge, REFERENCE, RATIO, np.ones_like(grid))
    assert noise.rms_jitter(grid, level, RATIO * REFERENCE) == approx(edge, rel=1e-3)


def test_on_grid_is_exact_for_a_power_law():
    frequency = np.array([1e4, 1e6, 1e8])
    grid = np.geomspace(2e4, 5e7, 7)
    assert noise.on_grid(frequency, 1.0 / frequency, grid) == approx(1.0 / grid, rel=1e-9)


# ================================================================ impulse sensitivity
def synthetic_runs(period=1 / CARRIER, size=0.01, step=1e-12):
    """A reference sine, and the same sine with a known phase step at every kick."""
    kicks = noise.kick_times(period)
    stop = kicks[-1] + noise.ISF_TAIL
    time = np.arange(0.0, stop, step)
    phase_at_kick = np.mod(2 * math.pi * kicks / period, 2 * math.pi)
    steps = size * np.cos(phase_at_kick) + 0.3 * size
    excess = np.zeros_like(time)
    for kick, jump in zip(kicks, steps):
        excess += np.where(time >= kick, jump, 0.0)
    reference = np.sin(2 * math.pi * time / period)
    kicked = np.sin(2 * math.pi * time / period + excess)
    return time, reference, kicked, kicks, phase_at_kick, steps


def test_phase_steps_recover_known_steps_and_phases():
    time, reference, kicked, kicks, phases, steps = synthetic_runs()
    found_phases, found_steps = noise.phase_steps(time, reference, time, kicked, kicks)
    assert found_phases == approx(phases, abs=1e-3)
    # a phase advance is positive; the opposite sign would fail here
    assert found_steps == approx(steps, abs=2e-4)


def test_phase_steps_refuse_a_run_without_cycles():
    time = np.linspace(0, 80e-9, 1000)
    with pytest.raises(NoiseError):
        noise.phase_steps(time, np.ones_like(time), time, np.ones_like(time), noise.kick_times(0.25e-9))


def test_isf_figures_of_a_cosine():
    phases = np.linspace(0, 2 * math.pi, 48, endpoint=False)
    figures = noise.isf_figures(phases, 0.5 + np.cos(phases))
    assert figures["gamma_dc"] == approx(0.5, abs=1e-3)
    assert figures["gamma_rms"] == approx(math.sqrt(0.25 + 0.5), rel=2e-3)


def test_periodic_interpolation_wraps():
    assert noise.periodic([0.5, 3.0, 6.0], [1.0, 2.0, 3.0], 6.0 + 0.5 * (2 * math.pi + 0.5 - 6.0)) == \
        approx(2.0)


def test_linearity_picks_the_worst_kick_in_both_orders():
    assert noise.linearity([1.0, 2.0], [2.0, 4.4]) == approx((0.1, 1))
    assert noise.linearity([2.0, 1.0], [4.4, 2.0]) == approx((0.1, 0))
    with pytest.raises(NoiseError):
        noise.linearity([0.0, 0.0], [0.0, 0.0])


def test_tank_charge_and_coil():
    inductance = noise.coil_inductance(ROOT / "circuits" / "coil.spice")
    assert inductance == approx(1.0e-9)
    omega = 2 * math.pi * CARRIER
    assert noise.tank_charge(CARRIER, 0.75, inductance) == approx(2 * 0.75 / (omega ** 2 * 1e-9))


# ================================================================ noise over the cycle
def test_differential_slow_noise_does_not_move_the_phase():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    h_p, h_n = np.cos(phases), np.cos(phases + math.pi)
    white, low = 1e-22, 1e-21
    power = np.tile([low, white], (16, 1))
    # the same current leaves n that enters p, so the sum is silent
    velocity = noise.oscillator_velocity(h_p, h_n, power, power, np.zeros_like(power), 1)
    assert velocity[1] == approx(2 * white)
    assert velocity[0] == approx(2 * white)


def test_common_slow_noise_moves_the_phase_through_the_mean():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    h_p, h_n = 0.1 + np.cos(phases), 0.1 + np.cos(phases + math.pi)
    white, low = 1e-22, 1e-21
    power = np.tile([low, white], (16, 1))
    velocity = noise.oscillator_velocity(h_p, h_n, power, power, 4 * power, 1)
    assert velocity[1] == approx(np.mean((h_p + h_n) ** 2) * white)
    assert velocity[0] == approx(np.mean((h_p + h_n) ** 2) * white + (0.2 ** 2) * (low - white))


# ================================================================ sources and choices
def test_largest_source_in_both_orders():
    first = {"pump": {"share_pct": 60.0}, "oscillator_tail": {"share_pct": 40.0}}
    second = {"oscillator_tail": {"share_pct": 60.0}, "pump": {"share_pct": 40.0}}
    assert noise.largest(first) == "pump"
    assert noise.largest(second) == "oscillator_tail"
    with pytest.raises(NoiseError):
        noise.largest({})


def test_shares_add_to_the_total():
    grid = noise.band_grid()
    parts = noise.shares({"a": np.full_like(grid, 3e-12), "b": np.full_like(grid, 1e-12)}, grid, CARRIER)
    assert parts["a"]["share_pct"] == approx(75.0)
    assert parts["b"]["share_pct"] == approx(25.0)
    total = math.hypot(parts["a"]["jitter_s"], parts["b"]["jitter_s"])
    assert total == approx(noise.rms_jitter(grid, np.full_like(grid, 4e-12), CARRIER))


def test_device_groups():
    assert noise.group_of("xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt", noise.OSC_GROUPS) == "core"
    assert noise.group_of("xcore.xtail.msky130_fd_pr__nfet_01v8", noise.OSC_GROUPS) == "tail"
    assert noise.group_of("xcoil.rp", noise.OSC_GROUPS) == "coil"
    assert noise.group_of("xrcontrol.rbody", noise.OSC_GROUPS) == noise.BENCH
    assert noise.group_of("xfilter.xr1.rbody", noise.LOOP_GROUPS) == "filter_resistor"
    assert noise.group_of("xpump.xndn.msky130_fd_pr__nfet_01v8", noise.LOOP_GROUPS) == "pump_units"
    assert noise.group_of("xpump.xndnr.msky130_fd_pr__nfet_01v8", noise.LOOP_GROUPS) == "pump"
    assert noise.group_of("xpump.xpdio.msky130_fd_pr__pfet_01v8", noise.LOOP_GROUPS) == "pump"


# ================================================================ simulator output
def test_raw_file_device_totals():
    frequency, devices = noise.read_noise_raw(CASES / "noise_small_ascii_raw.txt")
    assert frequency == approx([1e4, 1e6])
    assert sorted(devices) == ["xfilter.xr1.rbody", "xpump.xpup.msky130_fd_pr__pfet_01v8"]
    assert devices["xpump.xpup.msky130_fd_pr__pfet_01v8"] == approx([5e-11, math.hypot(4e-12, 3e-11)])


def test_loop_sources_group_in_power():
    _, groups = noise.loop_sources(CASES / "noise_small_ascii_raw.txt")
    assert groups["pump_units"] == approx([25e-22, 4e-12 ** 2 + 3e-11 ** 2])
    assert groups["filter_resistor"] == approx([1.44e-24, 1.44e-24])


@pytest.mark.parametrize("name", ["noise_garbled_ascii_raw.txt", "noise_unbalanced_ascii_raw.txt", "noise_short_ascii_raw.txt",
                                  "noise_absent_ascii_raw.txt"])
def test_bad_raw_files_fail(name):
    with pytest.raises(NoiseError):
        noise.read_noise_raw(CASES / name)


def test_spectra_round_trip(tmp_path):
    grid = np.array([1e4, 1e6])
    noise.write_spectra(tmp_path / "spectra.csv", grid, {"pump": np.array([1e-10, 1e-11])})
    frequency, columns = noise.read_spectra(tmp_path / "spectra.csv")
    assert frequency == approx(grid)
    assert columns["pump"] == approx([-100.0, -110.0])
    assert columns["total"] == approx([-100.0, -110.0])
    _, columns = noise.read_spectra(CASES / "spectra_small.csv")
    assert columns["oscillator_tail"][1] == approx(-120.0)


@pytest.mark.parametrize("name", ["spectra_garbled.csv", "spectra_absent.csv"])
def test_bad_spectra_fail(name):
    with pytest.raises(NoiseError):
        noise.read_spectra(CASES / name)


# ================================================================ reference-side edges
def test_switching_input_and_slew():
    level = np.linspace(0, 1.8, 181)
    output = np.clip(0.9 - 20 * (level - 0.85), 0, 1.8)
    assert noise.switching_input(level, output, 0.9) == approx(0.85, abs=1e-6)
    with pytest.raises(NoiseError):
        noise.switching_input(level, np.zeros_like(level), 0.9)
    time = np.linspace(0, 1e-9, 1001)
    ramp = np.clip((time - 0.4e-9) * 18e9, 0, 1.8)
    assert noise.edge_slew(time, ramp, 0.9, "rise", 0.0) == approx(18e9, rel=1e-6)
    with pytest.raises(NoiseError):
        noise.edge_slew(time, ramp, 0.9, "fall", 0.0)


def test_stage_jitter_is_noise_over_slew():
    frequency = noise.band_grid(1e3, 1e9, 400)
    density = np.full_like(frequency, 1e-9)
    expected = math.sqrt(1e-18 * (1e9 - 1e3)) / 1e10
    assert noise.stage_jitter(frequency, [density], 1e10) == approx(expected, rel=1e-4)


def test_refbuf_stages_from_its_netlist():
    found = noise.stage_devices(noise.REFBUF_CELL, [node for node, _ in noise.REFBUF_PATH])
    assert sorted(found["s1"]) == ["xs1e", "xs1n", "xs1p"]
    assert sorted(found["out"]) == ["xo2n", "xo2p"]
    with pytest.raises(NoiseError):
        noise.stage_devices(noise.REFBUF_CELL, ["nowhere"])


# ================================================================ fractional mode
def test_first_order_quantization_is_white():
    grid = np.array([1e4, 1e6, 3e7])
    white = (2 * math.pi) ** 2 / (12 * REFERENCE)
    assert noise.quantization_phase(grid, REFERENCE, 1) == approx(np.full(3, white))


def test_quantization_shaping_at_known_offsets():
    white = (2 * math.pi) ** 2 / (12 * REFERENCE)
    # 2 sin(pi f / fref) is 1 at fref / 6 and 2 at fref / 2
    assert noise.quantization_phase(REFERENCE / 6, REFERENCE, 3) == approx(white)
    assert noise.quantization_phase(REFERENCE / 2, REFERENCE, 2) == approx(4 * white)
    assert noise.quantization_phase(REFERENCE / 2, REFERENCE, 3) == approx(16 * white)
    # low offsets fall as f^(2(L-1))
    low = noise.quantization_phase(np.array([1e5, 2e5]), REFERENCE, 3)
    assert low[1] / low[0] == approx(16, rel=1e-4)


def test_quantization_refuses_bad_input():
    with pytest.raises(NoiseError):
        noise.quantization_phase(1e6, REFERENCE, 0)
    with pytest.raises(NoiseError):
        noise.quantization_phase(1e6, REFERENCE, 2.0)
    with pytest.raises(NoiseError):
        noise.quantization_phase(1e6, -REFERENCE, 3)
    with pytest.raises(NoiseError):
        noise.quantization_phase(float("nan"), REFERENCE, 3)


def test_mash_sequences_of_known_fractions():
    assert list(noise.mash_sequence(0.25, 1, steps=8)) == [0, 0, 0, 1, 0, 0, 0, 1]
    assert list(noise.mash_sequence(0.5, 2, steps=8)) == [0, 1, 1, 0, 0, 1, 1, 0]
    third = noise.mash_sequence(0.3, 3)
    assert third.min() >= -3 and third.max() <= 4
    assert np.mean(third) == approx(0.3, rel=2e-3)


def test_on_time_of_a_known_sequence():
    period, reset = 250e-12, 300e-12
    # 0, 1 alternating at 0.5 leaves the edge a quarter period either side of its mean
    spread = noise.phase_spread(np.tile([0, 1], 50), 0.5)
    assert np.abs(spread) == approx(np.full(100, 0.25))
    assert noise.mean_on_time(spread, period, reset) == approx(reset + 0.25 * period)
    # one cycle in four at 0.25: errors -0.25, -0.5, -0.75, 0 about a mean of -0.375
    spread = noise.phase_spread(np.tile([0, 0, 0, 1], 25), 0.25)
    assert noise.mean_on_time(spread, period, reset) == approx(reset + 0.25 * period)


def test_third_order_spreads_further_than_second():
    period, reset = 250e-12, 300e-12
    second, _ = noise.worst_on_time(2, period, reset, fractions=(0.3, 0.7))
    third, _ = noise.worst_on_time(3, period, reset, fractions=(0.3, 0.7))
    assert reset < second < third < reset + 2 * period


def test_worst_on_time_in_both_orders():
    period, reset = 250e-12, 300e-12
    # fraction 0.5 is a short cycle with a smaller spread than 0.3
    assert noise.worst_on_time(3, period, reset, fractions=(0.5, 0.3))[1] == 0.3
    assert noise.worst_on_time(3, period, reset, fractions=(0.3, 0.5))[1] == 0.3


def test_garbled_modulator_input_fails():
    with pytest.raises(NoiseError):
        noise.mash_sequence(1.0, 3)
    with pytest.raises(NoiseError):
        noise.mash_sequence(-0.1, 3)
    with pytest.raises(NoiseError):
        noise.mash_sequence(0.3, 0)
    with pytest.raises(NoiseError):
        noise.phase_spread([1.0], 0.5)
    with pytest.raises(NoiseError):
        noise.phase_spread([0.0, float("nan")], 0.5)
    # a sequence that does not average to the fraction drifts without bound
    with pytest.raises(NoiseError):
        noise.phase_spread(np.ones(1000), 0.5)
    with pytest.raises(NoiseError):
        noise.mean_on_time([0.1, -0.1], 0.0, 300e-12)
    with pytest.raises(NoiseError):
        noise.mean_on_time([], 250e-12, 300e-12)


def fitted_lock():
    return {"band": 11, "vctrl": 0.84, "ratio": RATIO, "reference_hz": REFERENCE, "carrier_hz": CARRIER,
            "icp": 432e-6, "kvco": 184e6, "r": 13.4e3, "c1": 28.7e-12, "c2": 0.93e-12,
            "isolation": (725.0, 0.46e-12), "reset_s": 312e-12}


def test_fractional_setting_scales_r_and_icp():
    setting = noise.fractional_lock(fitted_lock(), 10.0)
    assert setting["r"] == approx(13.4e3 * math.sqrt(10))
    assert setting["icp"] == approx(43.2e-6)
    assert setting["c1"] == 28.7e-12 and setting["c2"] == 0.93e-12
    with pytest.raises(NoiseError):
        noise.fractional_lock(fitted_lock(), 0.0)


def test_resistor_current_at_both_ends_of_its_branch():
    power, resistance, c1 = 1e-24, 13.4e3, 28.7e-12
    # well above the zero the current is 4kT / R, well below it 4kT R (w C1)^2
    high, low = noise.resistor_current([power, power], [1e10, 1e2], resistance, c1, 10.0)
    assert high == approx(power / math.sqrt(10), rel=1e-3)
    assert low == approx(power * math.sqrt(10), rel=1e-3)


def synthetic_sources(units, rest):
    frequency = np.geomspace(1e3, 1e9, 13)
    flat = np.ones_like(frequency)
    osc = (frequency, {"tail": 1e4 * flat})
    loop = (frequency, {"pump_units": units * flat, "pump": rest * flat, "bias": 1e-26 * flat,
                        "filter_resistor": 1e-26 * flat})
    return osc, loop


def test_fractional_budget_at_unit_scale_is_the_integer_one_and_the_modulator():
    grid = noise.band_grid(points=60)
    lock = fitted_lock()
    osc, loop = synthetic_sources(1e-22, 3e-22)
    integer = noise.budget(grid, lock, osc, loop, {"reference_buffer": 100e-15})
    spectra, setting = noise.fractional_budget(grid, lock, osc, loop, {"reference_buffer": 100e-15},
                                               scale=1.0, on_time=lock["reset_s"])
    assert setting["r"] == lock["r"] and setting["icp"] == lock["icp"]
    for name, spectrum in integer.items():
        assert spectra[name] == approx(spectrum)
    _, closed = noise.transfers(noise.model.open_loop(grid, lock["icp"], lock["kvco"], RATIO, lock["r"],
                                                      lock["c1"], lock["c2"], lock["isolation"]))
    expected = noise.quantization_phase(grid, REFERENCE, 3) * np.abs(closed) ** 2
    assert spectra["modulator"] == approx(expected)


def test_pump_units_scale_with_the_units_and_the_rest_with_the_current():
    grid = noise.band_grid(points=60)
    lock = fitted_lock()
    edges = {"reference_buffer": 100e-15}
    units, _ = noise.fractional_budget(grid, lock, *synthetic_sources(1e-22, 0.0), edges, scale=10.0,
                                       on_time=lock["reset_s"])
    rest, _ = noise.fractional_budget(grid, lock, *synthetic_sources(0.0, 1e-22), edges, scale=10.0,
                                      on_time=lock["reset_s"])
    assert units["pump"] == approx(10 * rest["pump"])
    # twice the on-time, twice the pump's noise
    longer, _ = noise.fractional_budget(grid, lock, *synthetic_sources(1e-22, 0.0), edges, scale=10.0,
                                        on_time=2 * lock["reset_s"])
    assert longer["pump"] == approx(2 * units["pump"])


def test_fractional_budget_needs_the_pump_units():
    grid = noise.band_grid(points=60)
    osc, loop = synthetic_sources(1e-22, 1e-22)
    del loop[1]["pump_units"]
    with pytest.raises(NoiseError):
        noise.fractional_budget(grid, fitted_lock(), osc, loop, {}, on_time=312e-12)
