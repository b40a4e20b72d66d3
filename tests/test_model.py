# ---------------------------------------------------------------------------
# test_model.py : model parameter reader, figures and comparison
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from intact import model

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "model_params_small.txt"


@pytest.fixture(scope="module")
def params():
    return model.read_params(SMALL)


# ================================================================ parameter file
def test_reference_rows_interpolate_in_vctrl(params):
    assert model.osc_freq(params, 0, 1.0, 27, 1.8) == pytest.approx(4.4e9)
    assert model.osc_freq(params, 0, 0.75, 27, 1.8) == pytest.approx(4.35e9)
    assert model.osc_freq(params, 31, 1.5, 27, 1.8) == pytest.approx(3.88e9)
    # held flat past the grid
    assert model.osc_freq(params, 0, 0.2, 27, 1.8) == pytest.approx(4.3e9)


def test_temperature_ratio_linear_in_code_and_temperature(params):
    ratio16 = 0.99 + (0.98 - 0.99) * 16 / 31
    assert model.osc_freq(params, 16, 1.0, 125, 1.8) == pytest.approx(4.08e9 * ratio16)
    assert model.osc_freq(params, 0, 1.0, 76, 1.8) == pytest.approx(4.4e9 * 0.995)
    assert model.osc_freq(params, 0, 1.0, -40, 1.8) == pytest.approx(4.4e9)


def test_supply_ratio_linear_through_nominal(params):
    assert model.osc_freq(params, 0, 1.0, 27, 1.71) == pytest.approx(4.4e9 * 0.995)
    assert model.osc_freq(params, 0, 1.0, 27, 1.755) == pytest.approx(4.4e9 * 0.9975)
    assert model.osc_freq(params, 0, 1.0, 27, 1.89) == pytest.approx(4.4e9 * 1.005)
    assert model.osc_freq(params, 0, 1.0, 125, 1.71) == pytest.approx(4.4e9 * 0.99 * 0.995)


def test_kvco_pump_window(params):
    assert model.local_kvco(params, 5, 0.8, 27, 1.8) == pytest.approx(200e6)
    up, dn = model.pump_current(params, 0.9, 76, 1.8)
    assert up == pytest.approx(425e-6) and dn == pytest.approx(425e-6)
    # the UP source's headroom is counted from the rail
    up, dn = model.pump_current(params, 0.9, 27, 1.71)
    assert up == pytest.approx((450e-6 - 10e-6 * 0.09 / 0.6) * 0.95)
    assert dn == pytest.approx(450e-6 * 0.95)
    assert model.window(params, 27, 1.71) == pytest.approx((0.648 * 0.95, 1.008 * 0.95))


def test_pump_falls_to_zero_at_the_rails(params):
    assert model.pump_current(params, 1.65, 27, 1.8)[0] == pytest.approx(440e-6 * 0.5)
    assert model.pump_current(params, 1.8, 27, 1.8)[0] == 0.0
    assert model.pump_current(params, 0.125, 27, 1.8)[1] == pytest.approx(440e-6 * 0.5)
    assert model.pump_current(params, 0.0, 27, 1.8)[1] == 0.0


def _broken(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "broken.txt"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new", [
    ("filter      10.3e3 19.3e-12 0.1e-12", "filter      10.3e3 19.3e-12"),
    ("filter      10.3e3 19.3e-12 0.1e-12", "filter      10.3e3 19.3x-12 0.1e-12"),
    ("vco_start_s 20e-9", "vco_begin_s 20e-9"),
    ("isolation    620 0.39e-12", ""),
    ("isolation    620 0.39e-12", "isolation    620"),
    ("isolation    620 0.39e-12", "isolation    620 -0.39e-12"),
    ("ref_delay_s 120e-12", ""),
    ("osc  27 1.8  7  4.1600e+09 4.2600e+09 4.3600e+09", "osc  27 1.8  7  4.1600e+09 4.2600e+09"),
    ("osc  27 1.8  7  4.1600e+09 4.2600e+09 4.3600e+09", ""),
    ("osc_points  3  0.5 1.0 1.5", "osc_points  3  0.5 1.5 1.0"),
    ("frac_setting 3.16227766 0.1", ""),
    ("frac_setting 3.16227766 0.1", "frac_setting 3.16227766"),
    ("frac_setting 3.16227766 0.1", "frac_setting 3.16227766 -0.1"),
])
def test_garbled_or_missing_params_fail(tmp_path, old, new):
    with pytest.raises(model.ModelError):
        model.read_params(_broken(tmp_path, old, new))


def test_absent_params_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "absent.txt")


# ================================================================ phase margin
def _peak_case(ratio=24.0):
    """Loop values whose crossover sits where the phase peaks."""
    r, c2 = 10e3, 0.8e-12
    c1 = ratio * c2
    b = 1 + c1 / c2
    tau_zero = r * c1
    omega = math.sqrt(b) / tau_zero
    n, icp = 32, 450e-6
    kvco = n * omega ** 2 * (c1 + c2) / math.sqrt(b) / icp
    return icp, kvco, n, r, c1, c2, omega


def test_phase_margin_at_the_peak_matches_hand_value():
    icp, kvco, n, r, c1, c2, omega = _peak_case()
    pm, crossover = model.phase_margin(icp, kvco, n, r, c1, c2)
    assert pm == pytest.approx(67.38, abs=0.02)          # atan(5) - atan(0.2)
    assert crossover == pytest.approx(omega / (2 * math.pi), rel=1e-6)


def test_phase_margin_falls_either_side_of_the_peak():
    icp, kvco, n, r, c1, c2, _ = _peak_case()
    peak, _ = model.phase_margin(icp, kvco, n, r, c1, c2)
    higher, _ = model.phase_margin(icp, 2 * kvco, n, r, c1, c2)
    lower, _ = model.phase_margin(icp, 0.5 * kvco, n, r, c1, c2)
    assert higher < peak - 3 and lower < peak - 3


def test_isolation_lumps_into_c2_at_low_frequency():
    icp, kvco, n, r, c1, c2, _ = _peak_case()
    lumped, _ = model.phase_margin(icp, kvco, n, r, c1, c2 + 0.4e-12)
    isolated, _ = model.phase_margin(icp, kvco, n, r, c1, c2, (1e-3, 0.4e-12))
    assert isolated == pytest.approx(lumped, abs=1e-3)


def test_isolation_resistor_costs_its_own_phase():
    # behind 600 ohm the 0.4 pF lags by up to w R C at crossover, 0.35 deg at 4 MHz
    icp, kvco, n, r, c1, c2, _ = _peak_case()
    lumped, crossover = model.phase_margin(icp, kvco, n, r, c1, c2 + 0.4e-12)
    isolated, _ = model.phase_margin(icp, kvco, n, r, c1, c2, (600.0, 0.4e-12))
    bound = math.degrees(2 * math.pi * crossover * 600.0 * 0.4e-12)
    assert 0.5 * bound < lumped - isolated < bound
    doubled, _ = model.phase_margin(icp, kvco, n, r, c1, c2, (1200.0, 0.4e-12))
    assert lumped - doubled == pytest.approx(2 * (lumped - isolated), rel=0.1)


def test_isolation_capacitor_lowers_the_margin():
    icp, kvco, n, r, c1, c2, _ = _peak_case()
    bare, _ = model.phase_margin(icp, kvco, n, r, c1, c2)
    loaded, _ = model.phase_margin(icp, kvco, n, r, c1, c2, (500.0, 0.3e-12))
    assert loaded < bare - 1


def test_phase_margin_refuses_bad_values():
    with pytest.raises(model.ModelError):
        model.phase_margin(450e-6, -1.0, 32, 10e3, 19e-12, 0.8e-12)
    with pytest.raises(model.ModelError):
        model.phase_margin(450e-6, 200e6, 32, 10e3, 19e-12, 0.8e-12, (-500.0, 0.3e-12))


def test_margin_takes_the_lesser_pump_current(params):
    # DN is the lesser at 0.5 V and UP at 1.5 V in the table
    assert model.margin_at(params, 5, 0.5, 27, 1.8, 32)["icp_a"] == pytest.approx(440e-6 + 10e-6 * 0.25 / 0.65)
    assert model.margin_at(params, 5, 1.5, 27, 1.8, 32)["icp_a"] == pytest.approx(440e-6)
    assert model.margin_at(params, 5, 0.9, 27, 1.8, 32)["icp_a"] == pytest.approx(450e-6)


def test_worst_margin_picks_the_lower_extreme_in_either_order(params):
    near = {"band": 5, "vctrl": 0.8, "temp": 27, "vdd": 1.8, "n": 32, "scale": 1.0}
    steep = dict(near, scale=3.0)
    first = model.worst_margin(params, [], [], [near, steep])
    second = model.worst_margin(params, [], [], [steep, near])
    assert first["pm_deg"] == second["pm_deg"]
    assert first["kvco_hz_v"] == pytest.approx(600e6)


def test_fractional_setting_moves_the_crossover_and_keeps_the_margin():
    icp, kvco, n, r, c1, c2, omega = _peak_case()
    scale = math.sqrt(10.0)
    pm, crossover = model.phase_margin(icp, kvco, n, r, c1, c2)
    frac_pm, frac_crossover = model.phase_margin(icp / 10, kvco, n, r * scale, c1, c2)
    assert frac_pm == pytest.approx(pm, abs=1e-6)
    assert frac_crossover == pytest.approx(crossover / scale, rel=1e-6)


def test_margin_takes_the_fractional_setting(params):
    integer = model.margin_at(params, 5, 0.9, 27, 1.8, 32)
    fractional = model.margin_at(params, 5, 0.9, 27, 1.8, 32, frac=True)
    assert fractional["icp_a"] == pytest.approx(integer["icp_a"] * 0.1)
    assert fractional["crossover_hz"] < 0.45 * integer["crossover_hz"]
    assert fractional["frac"] and not integer["frac"]


# ================================================================ traces
def _trace(time, **columns):
    size = len(time)
    trace = {name: np.zeros(size) for name in model.TRACE_COLUMNS}
    trace["time_s"] = np.asarray(time, dtype=float)
    trace["mark"] = np.full(size, float(model.MARK_COUNTED))
    for name, values in columns.items():
        trace[name] = np.asarray(values, dtype=float)
    return trace


def _steps(edges, levels, time):
    """Level held from each edge on."""
    values = np.zeros(len(time))
    for edge, level in zip(edges, levels):
        values[np.asarray(time) >= edge - 1e-12] = level
    return values


TIME = np.arange(0, 40.01e-6, 0.1e-6)


def test_cold_lock_takes_the_rise_that_holds():
    lock = _steps([5e-6, 6e-6, 8e-6], [1, 0, 1], TIME)
    assert model.cold_lock_time(_trace(TIME, lock=lock)) == pytest.approx(8e-6)
    lock = _steps([5e-6], [1], TIME)
    assert model.cold_lock_time(_trace(TIME, lock=lock)) == pytest.approx(5e-6)


def test_cold_lock_without_a_clean_hold_is_the_run_length():
    lock = _steps([5e-6], [1], TIME)
    lol = _steps([30e-6], [1], TIME)
    assert model.cold_lock_time(_trace(TIME, lock=lock, lol=lol)) == pytest.approx(40e-6)
    error = _steps([25e-6, 25.1e-6], [2e-9, 0], TIME)
    assert model.cold_lock_time(_trace(TIME, lock=lock, err_max_s=error)) == pytest.approx(40e-6)
    late = _steps([25e-6], [1], TIME)
    assert model.cold_lock_time(_trace(TIME, lock=late)) == pytest.approx(40e-6)


def test_drift_counts_band_changes_and_losses():
    band = _steps([0, 10e-6], [12, 13], TIME)
    lol = _steps([20e-6], [1], TIME)
    lock = _steps([0, 20e-6], [1, 0], TIME)
    counts = model.drift_counts(_trace(TIME, band=band, lol=lol, lock=lock))
    assert counts["band_changes"] == 1
    assert counts["lock_losses"] == 2


def test_drift_counts_skip_a_research_that_relocks():
    mark = _steps([0, 10e-6, 15e-6], [1, 3, 1], TIME)
    band = _steps([0, 10e-6, 12e-6], [12, 16, 17], TIME)
    lock = _steps([0, 10e-6, 14.9e-6], [1, 0, 1], TIME)
    counts = model.drift_counts(_trace(TIME, mark=mark, band=band, lock=lock))
    assert counts == {"band_changes": 0, "lock_losses": 0, "searches_unlocked": 0}
    lock = _steps([0, 10e-6], [1, 0], TIME)
    counts = model.drift_counts(_trace(TIME, mark=mark, band=band, lock=lock))
    assert counts["searches_unlocked"] == 1


def test_run_that_never_locks_is_a_loss():
    counts = model.drift_counts(_trace(TIME, mark=np.zeros(TIME.size)))
    assert counts["lock_losses"] == 1


def test_wake_searches_count_entries():
    mark = _steps([0, 20e-6], [1, model.MARK_WOKEN], TIME)
    state = _steps([0, 21e-6, 22e-6, 25e-6, 26e-6], [4, 3, 4, 3, 4], TIME)
    assert model.wake_searches(_trace(TIME, mark=mark, state=state)) == 2
    state = _steps([0, 21e-6], [4, 1], TIME)
    assert model.wake_searches(_trace(TIME, mark=mark, state=state)) == 0
    with pytest.raises(model.ModelError):
        model.wake_searches(_trace(TIME, state=state))


def _write_trace(path, rows):
    lines = [" ".join(model.TRACE_COLUMNS)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_trace_refuses_garbled_files(tmp_path):
    good = [[1e-9 * k] + [0] * (len(model.TRACE_COLUMNS) - 1) for k in range(3)]
    _write_trace(tmp_path / "good.trace", good)
    assert model.read_trace(tmp_path / "good.trace")["time_s"][-1] == pytest.approx(2e-9)
    _write_trace(tmp_path / "short.trace", [row[:-1] for row in good])
    bad = [list(row) for row in good]
    bad[1][3] = "x"
    _write_trace(tmp_path / "word.trace", bad)
    for name in ("short.trace", "word.trace", "absent.trace"):
        with pytest.raises(model.ModelError):
            model.read_trace(tmp_path / name)


# ================================================================ comparison
STEP_AT = 0.2e-6
STEP = 200e-12
CYCLES = np.arange(150) * 8e-9


def _response(offset=0.0, peak=0.0, peak_at=0.5e-6):
    """A decaying step response with a static offset and one extra excursion."""
    after = np.clip(CYCLES - STEP_AT, 0, None)
    error = offset - STEP * np.exp(-after / 0.1e-6) * (CYCLES >= STEP_AT)
    error[np.argmin(np.abs(CYCLES - peak_at))] += peak
    return error


def test_step_error_removes_offsets_and_finds_the_largest_gap():
    transistors = _response(offset=-20e-12)
    modelled = _response(offset=5e-12, peak=40e-12)
    assert model.step_error(CYCLES, transistors, CYCLES, modelled, STEP_AT, STEP) == pytest.approx(20.0)
    assert model.step_error(CYCLES, modelled, CYCLES, transistors, STEP_AT, STEP) == pytest.approx(20.0)
    assert model.step_error(CYCLES, transistors, CYCLES, _response(offset=7e-12), STEP_AT, STEP) \
        == pytest.approx(0.0, abs=1e-9)


def test_step_error_needs_a_long_enough_trace():
    short = CYCLES < 0.7e-6
    with pytest.raises(model.ModelError):
        model.step_error(CYCLES[short], _response()[short], CYCLES, _response(), STEP_AT, STEP)


def test_read_step_trace_fails_on_garbled_rows(tmp_path):
    rows = "\n".join(f"{t:.6e},{e:.6e}" for t, e in zip(CYCLES, _response()))
    (tmp_path / "good.csv").write_text("time_s,error_s\n" + rows + "\n")
    time, error = model.read_step_trace(tmp_path / "good.csv")
    assert time.size == CYCLES.size and error[0] == pytest.approx(0.0)
    (tmp_path / "bad.csv").write_text("time_s,error_s\n" + rows.replace(",", ";", 1) + "\n")
    with pytest.raises(model.ModelError):
        model.read_step_trace(tmp_path / "bad.csv")
    with pytest.raises(model.ModelError):
        model.read_step_trace(tmp_path / "absent.csv")


def _model_step(offset, stepped=True):
    """Fake model run: its own reference grid, offset from the transistors', stepped on
    the edge nearest STEP_AT + MODEL_SETTLE, with a -30 ps excursion 37 cycles later."""
    grid = np.arange(300) * 8e-9 + offset
    first = int(np.argmin(np.abs(grid - (STEP_AT + model.MODEL_SETTLE))))
    after = np.clip(grid - grid[first], 0, None)
    error = -STEP * np.exp(-after / 0.1e-6) * (np.arange(grid.size) >= first)
    error[first + 37] += -30e-12
    values = {"assertion_failures": "0"}
    if stepped:
        values["stepped_us"] = f"{(grid[first] - 0.2e-9) * 1e6:.6f}"
    return _trace(grid, pair_ref_s=grid, err_s=error), values


@pytest.mark.parametrize("offset, late", [(3e-9, 0.0), (-3e-9, 0.0), (0.0, 0.0),
                                          (3e-9, 50e-12), (-3e-9, -50e-12)])
def test_compare_aligns_the_model_step(tmp_path, monkeypatch, offset, late):
    rows = "\n".join(f"{t:.9e},{e:.6e}" for t, e in zip(CYCLES, _response(offset=-20e-12)))
    (tmp_path / "step_trace.csv").write_text("time_s,error_s\n" + rows + "\n")
    seen = {}

    def fake_run(executable, folder, name, params_path, **plusargs):
        seen.update(plusargs)
        return _model_step(offset)

    monkeypatch.setattr(model, "build", lambda folder: "intact_model")
    monkeypatch.setattr(model, "run", fake_run)
    result = model.compare(tmp_path, SMALL, tmp_path / "step_trace.csv", 12, 0, 0.85,
                           STEP_AT + late, STEP)
    assert result["model_error_pct"] == pytest.approx(15.0, abs=0.5)
    assert float(seen["step_at_us"]) == pytest.approx((STEP_AT + model.MODEL_SETTLE - 4e-9) * 1e6)
    assert seen["preset_band"] == 12


def test_compare_is_steady_over_the_model_grid_phase(tmp_path, monkeypatch):
    """Rounding in the shift must never move a step edge among the cycles before it."""
    late = 2.0882e-9              # a step edge and a model grid seen in a loop run at tt
    rows = "\n".join(f"{t:.9e},{e:.6e}" for t, e in zip(CYCLES + late, _response(offset=-20e-12)))
    (tmp_path / "step_trace.csv").write_text("time_s,error_s\n" + rows + "\n")
    monkeypatch.setattr(model, "build", lambda folder: "intact_model")
    results = []
    for offset in np.append(np.linspace(-3.9e-9, 3.9e-9, 53), 1.697e-9):
        monkeypatch.setattr(model, "run", lambda *args, offset=offset, **kwargs: _model_step(offset))
        results.append(model.compare(tmp_path, SMALL, tmp_path / "step_trace.csv", 12, 0, 0.85,
                                     STEP_AT + late, STEP)["model_error_pct"])
    assert np.allclose(results, 15.0, atol=0.5)


def test_compare_needs_the_stepped_edge(tmp_path, monkeypatch):
    rows = "\n".join(f"{t:.9e},{e:.6e}" for t, e in zip(CYCLES, _response()))
    (tmp_path / "step_trace.csv").write_text("time_s,error_s\n" + rows + "\n")
    monkeypatch.setattr(model, "build", lambda folder: "intact_model")
    monkeypatch.setattr(model, "run", lambda *args, **kwargs: _model_step(3e-9, stepped=False))
    with pytest.raises(model.ModelError):
        model.compare(tmp_path, SMALL, tmp_path / "step_trace.csv", 12, 0, 0.85, STEP_AT, STEP)


def test_stepped_pair_takes_the_first_pair_at_or_after_the_late_edge():
    time = np.array([1.0, 9.0, 17.0, 25.0]) * 1e-9
    assert model.stepped_pair(time, {"stepped_us": "0.0088"}) == pytest.approx(9e-9)
    assert model.stepped_pair(time, {"stepped_us": "0.0090"}) == pytest.approx(9e-9)
    assert model.stepped_pair(time, {"stepped_us": "0.0091"}) == pytest.approx(17e-9)
    with pytest.raises(model.ModelError):
        model.stepped_pair(time, {"stepped_us": "0.030"})
    with pytest.raises(model.ModelError):
        model.stepped_pair(time, {"stepped_us": "late"})


# ================================================================ built-in table
def test_builtin_header_holds_every_record(tmp_path):
    text = model.builtin_header(SMALL)
    records = [line for line in SMALL.read_text().splitlines() if line and not line.startswith("#")]
    assert f"localparam string BUILTIN [{len(records)}]" in text
    assert '"filter      10.3e3 19.3e-12 0.1e-12"' in text
    with pytest.raises(model.ModelError):
        model.builtin_header(_broken(tmp_path, "ref_hz      125e6", ""))


def test_builtin_table_reads_back(tmp_path):
    params = model.builtin_params(tmp_path)
    assert params["corner"] == "tt" and params["vdd_nom"] == pytest.approx(1.8)
    assert sorted({code for _, _, code, _ in params["osc"]}) == list(range(32))


# ================================================================ fractional runs
F0 = 4.0e9
MODULUS = 32


def _edges(frequency, span, tones=(), count=None):
    """Divided edges of an oscillator at frequency with phase tones (beta in rad, offset in Hz)."""
    count = count or int(span * frequency / MODULUS)
    cycles = MODULUS * np.arange(1, count + 1, dtype=float)
    time = cycles / frequency
    # the edge is where the phase reaches the count; two Newton steps are exact here
    for _ in range(3):
        phase = frequency * time + sum(beta / (2 * np.pi) * np.sin(2 * np.pi * offset * time)
                                       for beta, offset in tones)
        slope = frequency + sum(beta * offset * np.cos(2 * np.pi * offset * time) for beta, offset in tones)
        time -= (phase - cycles) / slope
    return time, cycles


def _edge_trace(time, cycles, every=1):
    """A model trace whose rows fall on every few edges, each row after its edge."""
    rows = np.arange(0, time.size, every)
    trace = _trace(time[rows] + 1e-9, fb_edge_s=time[rows], fb_cycles=cycles[rows])
    return trace


def test_frac_word_and_programmed_frequency():
    word = model.frac_word(1 / 3)
    assert word == 0x555555
    assert model.programmed_hz(125e6, 31, word) == pytest.approx(125e6 * (31 + 1 / 3), rel=1e-8)
    assert model.frac_word(0.0) == 0
    for bad in (1.0, -0.1):
        with pytest.raises(model.ModelError):
            model.frac_word(bad)


@pytest.mark.parametrize("ppm", [2.5, -2.5, 0.0])
def test_frequency_error_of_known_edges(ppm):
    time, cycles = _edges(F0 * (1 + ppm * 1e-6), 60e-6)
    trace = _edge_trace(time, cycles, every=4)
    error = model.frequency_error_ppm(trace, F0, 5e-6, 60e-6)
    assert error == pytest.approx(ppm, abs=1e-3)


def test_frequency_error_ignores_phase_tones():
    time, cycles = _edges(F0, 60e-6, tones=((0.05, 114e3),))
    assert model.frequency_error_ppm(_edge_trace(time, cycles), F0, 0, 60e-6) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("beta, offset", [(0.02, 114.44e3), (0.04, 114.44e3), (0.003, 1.731e6)])
def test_spur_of_a_known_tone(beta, offset):
    time, cycles = _edges(F0, 200e-6, tones=((beta, offset),))
    level, found = model.largest_spur(_edge_trace(time, cycles, every=4), 0, 200e-6)
    assert level == pytest.approx(20 * math.log10(beta / 2), abs=0.3)
    assert found == pytest.approx(offset, abs=2e3)


def test_spur_takes_the_larger_tone_in_either_order():
    for first, second in ((0.01, 0.003), (0.003, 0.01)):
        time, cycles = _edges(F0, 200e-6, tones=((first, 60e3), (second, 400e3)))
        level, offset = model.largest_spur(_edge_trace(time, cycles), 0, 200e-6)
        assert level == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.3)
        assert offset == pytest.approx(60e3 if first > second else 400e3, abs=2e3)


def test_divided_edges_refuse_garbled_counts():
    time, cycles = _edges(F0, 10e-6)
    trace = _edge_trace(time, cycles)
    backwards = dict(trace, fb_cycles=trace["fb_cycles"][::-1].copy())
    uneven = dict(trace, fb_cycles=trace["fb_cycles"] + np.linspace(0, 0.5, time.size))
    for broken in (backwards, uneven):
        with pytest.raises(model.ModelError):
            model.mean_frequency(broken, 0, 10e-6)
    with pytest.raises(model.ModelError):
        model.largest_spur(trace, 5e-6, 5.01e-6)
    # rows repeated on one edge count once
    doubled = {name: np.repeat(values, 2) for name, values in trace.items()}
    assert model.mean_frequency(doubled, 0, 10e-6) == pytest.approx(F0, rel=1e-9)


def test_lock_span_needs_enough_lock():
    trace = _trace(TIME)
    assert model.lock_span(trace, 8e-6, 10e-6, 20e-6) == pytest.approx((18e-6, 40e-6))
    with pytest.raises(model.ModelError):
        model.lock_span(trace, 8e-6, 10e-6, 25e-6)


def test_fractional_lock_time_of_a_synthetic_trace():
    lock = _steps([6e-6], [1], TIME)
    en_frac = _steps([4e-6], [1], TIME)
    # quantization wanders the phase by a few oscillator periods
    wander = 0.6e-9 * np.sin(np.arange(TIME.size))
    trace = _trace(TIME, lock=lock, en_frac=en_frac, err_max_s=np.abs(wander))
    assert model.cold_lock_time(trace) == pytest.approx(6e-6)
    slipped = _trace(TIME, lock=lock, en_frac=en_frac, err_max_s=_steps([30e-6, 30.2e-6], [1.2e-9, 0], TIME))
    assert model.cold_lock_time(slipped) == pytest.approx(40e-6)


def test_pump_mismatch_sign_and_size(params):
    assert model.pump_mismatch_pct(params, 0.25, 27, 1.8) == pytest.approx(10 / 445 * 100)
    assert model.pump_mismatch_pct(params, 1.5, 27, 1.8) == pytest.approx(-10 / 445 * 100)
    assert model.pump_mismatch_pct(params, 0.9, 27, 1.8) == pytest.approx(0.0)
