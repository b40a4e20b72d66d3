# ---------------------------------------------------------------------------
# test_wake.py : wake sequence, vctrl kick and droop on known waveforms
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from intact import pfdcp, wake
from intact.wake import WakeError

VDD = 1.8
TIMES = {"entry": 0.1e-6, "bias": 1.1e-6, "vco": 2.636e-6, "cp": 2.892e-6, "stop": 3.392e-6}
LEVEL = 0.8


def flat(step=0.1e-9, stop=TIMES["stop"] + 2e-9):
    time = np.arange(0.0, stop, step)
    return time, np.full_like(time, LEVEL)


def bump(time, centre, height, width=20e-9):
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


# ---------------------------------------------------------------- sequence
def test_timeline_follows_the_sequencer():
    times = wake.timeline(0.1e-6)
    assert times["bias"] - times["entry"] == pytest.approx(1e-6)
    assert times["vco"] - times["bias"] == pytest.approx(1.536e-6)
    assert times["cp"] - times["vco"] == pytest.approx(0.256e-6)
    assert times["stop"] - times["cp"] == pytest.approx(0.5e-6)


def test_sources_stop_in_standby_and_restart_on_the_grid():
    times = wake.timeline()
    ref = np.array(wake.edges(times))
    assert np.all((ref < times["entry"]) | (ref > times["vco"]))
    assert ref[ref < times["entry"]].size == wake.LOCK_CYCLES
    restart = ref[ref > times["vco"]][0]
    assert restart - times["vco"] == pytest.approx(pfdcp.REF_PERIOD / 2)
    assert np.allclose(np.diff(ref[ref > times["vco"]]), pfdcp.REF_PERIOD)


def test_enable_falls_then_rises():
    text = wake.enable("en_cp", 1e-6, 3e-6, VDD)
    levels = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()]
    assert levels[1::2] == [VDD, VDD, 0.0, 0.0, VDD]
    assert levels[2] == pytest.approx(1e-6) and levels[6] == pytest.approx(3e-6)


def test_deck_drives_every_enable_on_its_own_time(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    times = wake.timeline()
    text = wake.deck(VDD, times)
    for name, rise in (("en_bias", "bias"), ("en_div", "vco"), ("en_cp", "cp")):
        line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
        assert f"{times['entry']:.6e} {VDD:.4g} {times['entry'] + wake.LOGIC_EDGE:.6e} 0" in line
        assert f"{times[rise]:.6e} 0 {times[rise] + wake.LOGIC_EDGE:.6e} {VDD:.4g}" in line
    assert "xpump      up upb dn dnb pump_out icp en_bias" in text
    assert "vpumpout pump_out vctrl 0" in text
    short = wake.deck(VDD, times, lock_only=True)
    stop = float(next(line for line in short.splitlines() if line.startswith("tran ")).split()[2])
    assert times["entry"] < stop < times["entry"] + 1e-9


def test_enable_times_need_one_fall_and_one_rise():
    time = np.linspace(0, 4e-6, 4001)
    wave = np.where((time > 1e-6) & (time < 3e-6), 0.0, VDD)
    fall, rise = wake.enable_times(time, wave, VDD, TIMES)
    assert fall == pytest.approx(1e-6, abs=2e-9) and rise == pytest.approx(3e-6, abs=2e-9)
    with pytest.raises(WakeError):
        wake.enable_times(time, np.full_like(time, VDD), VDD, TIMES)
    with pytest.raises(WakeError):
        wake.enable_times(time, VDD - wave, VDD, TIMES)


# ---------------------------------------------------------------- running mean
def test_running_mean_of_a_ramp_lags_by_half_its_span():
    time = np.linspace(0, 100e-9, 10001)
    grid, mean = wake.running_mean(time, 1e6 * time, span=1e-9)
    assert np.allclose(mean, 1e6 * (grid - 0.5e-9), atol=1e-6)


def test_running_mean_averages_a_pulse_over_its_span():
    time = np.linspace(0, 20e-9, 20001)
    wave = np.where((time >= 10e-9) & (time < 10.2e-9), 5e-3, 0.0)
    grid, mean = wake.running_mean(time, wave, span=1e-9)
    assert mean.max() == pytest.approx(1e-3, rel=0.02)


def test_running_mean_needs_a_longer_run():
    with pytest.raises(WakeError):
        wake.running_mean(np.linspace(0, 0.5e-9, 11), np.zeros(11), span=1e-9)
    with pytest.raises(pfdcp.PfdcpError):
        wake.running_mean(np.array([0.0, 2e-9, 1e-9]), np.zeros(3))
    with pytest.raises(pfdcp.PfdcpError):
        wake.running_mean(np.linspace(0, 5e-9, 11), np.full(11, np.nan))


# ---------------------------------------------------------------- kick, droop and drift
def test_kick_picks_the_largest_move_of_either_sign():
    for first, second in ((6e-3, -4e-3), (-6e-3, 4e-3), (4e-3, -6e-3), (-4e-3, 6e-3)):
        time, vctrl = flat()
        vctrl = vctrl + bump(time, TIMES["cp"] + 0.1e-6, first) + bump(time, TIMES["cp"] + 0.3e-6, second)
        found = wake.figures(time, vctrl, TIMES)
        worst, at = (first, 0.1e-6) if abs(first) > abs(second) else (second, 0.3e-6)
        assert found["kick"] == pytest.approx(worst, rel=0.02)
        assert found["kick_at"] == pytest.approx(at, abs=1e-9)


def test_kick_is_judged_against_the_level_before_the_entry():
    time, vctrl = flat()
    vctrl = vctrl + np.where(time > TIMES["entry"] + 5e-9, 2e-3, 0.0)
    found = wake.figures(time, vctrl, TIMES)
    assert found["kick"] == pytest.approx(2e-3, rel=1e-3)
    assert found["before"] == pytest.approx(LEVEL)


def test_moves_outside_the_watch_are_not_a_kick():
    time, vctrl = flat()
    vctrl = vctrl + bump(time, TIMES["cp"] - 50e-9, 8e-3) + bump(time, TIMES["stop"] + 40e-9, 8e-3, width=5e-9)
    found = wake.figures(time, vctrl, TIMES)
    assert abs(found["kick"]) < 1e-6


def test_droop_is_read_at_the_end_of_standby():
    time, vctrl = flat()
    slope = -3e-3 / (TIMES["bias"] - TIMES["entry"])
    vctrl = vctrl + np.clip((time - TIMES["entry"]) * slope, -3e-3, 0) * (time < TIMES["bias"] + 10e-9)
    found = wake.figures(time, vctrl, TIMES)
    assert found["droop"] == pytest.approx(-3e-3, rel=0.01)
    assert abs(found["kick"]) < 1e-6


def test_drift_over_the_lock_part():
    time, vctrl = flat()
    vctrl = vctrl + 10.0 * np.minimum(time, TIMES["entry"])
    found = wake.figures(time, vctrl, TIMES)
    span = TIMES["entry"] - (pfdcp.FIRST_EDGE + 1.5 * pfdcp.REF_PERIOD)
    assert found["drift_span"] == pytest.approx(span)
    assert found["drift"] == pytest.approx(10.0 * span, rel=1e-3)


def test_figures_fail_on_a_short_run_or_a_bad_timeline():
    time, vctrl = flat(stop=TIMES["cp"] + 0.1e-6)
    with pytest.raises(WakeError):
        wake.figures(time, vctrl, TIMES)
    time, vctrl = flat()
    with pytest.raises(WakeError):
        wake.figures(time, vctrl, {**TIMES, "cp": TIMES["entry"] - 1e-9})
    with pytest.raises(WakeError):
        wake.figures(time, vctrl, {key: value for key, value in TIMES.items() if key != "bias"})


# ---------------------------------------------------------------- net charge in lock
def test_net_charge_of_a_known_pulse_train():
    period = pfdcp.REF_PERIOD
    time = np.arange(0, 10 * period, 1e-12)
    edges = [2e-9 + k * period for k in range(9)]
    current = sum(np.where((time >= edge) & (time < edge + 100e-12), -20e-6, 0.0) for edge in edges)
    assert wake.net_charge(time, current, edges, 2) == pytest.approx(-2e-15, rel=0.02)
    with pytest.raises(WakeError):
        wake.net_charge(time, current, edges, 8)



def test_lock_offset_moves_the_feedback_by_the_charge_over_the_current(monkeypatch):
    current, path = 400e-6, 3e-12
    for charge in (-2e-15, 4e-15):
        monkeypatch.setattr(wake, "lock_point", lambda *args, charge=charge: (path, charge, current))
        shift, found, _ = wake.lock_offset(None, VDD, TIMES)
        assert shift == pytest.approx(-charge / current)
        assert found == charge
    monkeypatch.setattr(wake, "lock_point", lambda *args: (path, 1e-15, 0.0))
    with pytest.raises(pfdcp.PfdcpError):
        wake.lock_offset(None, VDD, TIMES)


# ---------------------------------------------------------------- loop setting change
CHANGE = 0.3e-6


def test_setting_move_picks_the_largest_move_of_either_sign():
    for first, second in ((5e-3, -3e-3), (-5e-3, 3e-3), (3e-3, -5e-3), (-3e-3, 5e-3)):
        time, vctrl = flat(stop=CHANGE + wake.WATCH + 2e-9)
        vctrl = vctrl + bump(time, CHANGE + 0.1e-6, first) + bump(time, CHANGE + 0.4e-6, second)
        move, at = wake.setting_move(time, vctrl, CHANGE)
        worst, when = (first, 0.1e-6) if abs(first) > abs(second) else (second, 0.4e-6)
        assert move == pytest.approx(worst, rel=0.02)
        assert at == pytest.approx(when, abs=1e-9)


def test_setting_move_is_judged_against_the_mean_before_the_change():
    time, vctrl = flat(stop=CHANGE + wake.WATCH + 2e-9)
    vctrl = vctrl + np.where(time > CHANGE + 5e-9, -4e-3, 0.0) + bump(time, CHANGE - 0.1e-6, 9e-3)
    move, _ = wake.setting_move(time, vctrl, CHANGE)
    assert move == pytest.approx(-4e-3, rel=1e-3)


def test_setting_move_needs_the_whole_watch():
    time, vctrl = flat(stop=CHANGE + 0.4e-6)
    with pytest.raises(WakeError):
        wake.setting_move(time, vctrl, CHANGE)
    time, vctrl = flat(stop=CHANGE + wake.WATCH + 2e-9)
    with pytest.raises(WakeError):
        wake.setting_move(time, vctrl, 0.5e-9)
    with pytest.raises(pfdcp.PfdcpError):
        wake.setting_move(time, np.where(time > CHANGE, np.nan, vctrl), CHANGE)


def test_setting_deck_raises_en_frac_once_in_lock(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    text = wake.setting_deck(VDD, wake.ENTRY, offset=3e-12)
    line = next(line for line in text.splitlines() if line.startswith("ven_frac "))
    assert f"pwl(0 0 {wake.ENTRY:.6e} 0 {wake.ENTRY + wake.LOGIC_EDGE:.6e} {VDD:.4g})" in line
    for name in ("en_bias", "en_cp", "en_div"):
        assert f"v{name:<8} {name}_d 0 {{vdd}}" in text
    assert "xpump      up upb dn dnb pump_out icp en_bias en_frac vdd vss" in text
    stop = float(text.split("\ntran ")[1].split()[1])
    assert stop == pytest.approx(wake.ENTRY + wake.WATCH, abs=1e-11)
