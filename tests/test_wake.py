# ---------------------------------------------------------------------------
# test_wake.py : wake sequence, vctrl kick and droop on known waveforms
# ---------------------------------------------------------------------------
import shutil

import numpy as np
import pytest

from intact import pfdcp, spice, wake
from intact.measure import crossings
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
    text = wake.closed_deck(VDD, times, 189e6)
    for name, rise in (("en_bias", "bias"), ("en_div", "vco"), ("en_cp", "cp")):
        line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
        assert f"{times['entry']:.6e} {VDD:.4g} {times['entry'] + wake.LOGIC_EDGE:.6e} 0" in line
        assert f"{times[rise]:.6e} 0 {times[rise] + wake.LOGIC_EDGE:.6e} {VDD:.4g}" in line
    assert "xpump      up upb dn dnb pump_out icp en_bias" in text
    assert "vpumpout pump_out vctrl 0" in text
    stop = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2])
    assert times["stop"] < stop < times["stop"] + 1e-9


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


# ---------------------------------------------------------------- level before the entry
def test_kick_is_judged_against_the_mean_of_a_swinging_lock():
    time, vctrl = flat()
    period = 4 * pfdcp.REF_PERIOD
    square = np.where(((time - TIMES["entry"]) % period) < period / 2, 3e-3, -3e-3) * (time < TIMES["entry"])
    found = wake.figures(time, vctrl + square, TIMES)
    assert found["before"] == pytest.approx(LEVEL, abs=0.2e-3)
    assert abs(found["swing"]) == pytest.approx(3e-3, abs=0.2e-3)
    assert abs(found["kick"]) == pytest.approx(0.0, abs=0.2e-3)
    assert abs(found["kick_point"]) == pytest.approx(3e-3, abs=0.2e-3)


def test_level_before_the_entry_needs_the_whole_span():
    time, vctrl = flat()
    with pytest.raises(WakeError):
        wake.figures(time, vctrl, TIMES, span=TIMES["entry"] + 1e-9)
    with pytest.raises(WakeError):
        wake.figures(time, vctrl, TIMES, span=0.0)


# ---------------------------------------------------------------- behavioural oscillator and divider
def test_lag_gain_is_kvco_over_the_oscillator_frequency():
    assert wake.lag_gain(189e6) == pytest.approx(189e6 / 4e9)
    assert wake.lag_gain(164e6, f0=3.875e9) == pytest.approx(164e6 / 3.875e9)
    for kvco in (0.0, -189e6):
        with pytest.raises(WakeError):
            wake.lag_gain(kvco)


def test_edge_sharpness_gives_the_driver_edge_at_mid_swing():
    k = wake.edge_sharpness(60e-12, 8e-9)
    time = np.array([-1e-13, 1e-13])
    wave = VDD / 2 * (1 + np.tanh(k * np.sin(2 * np.pi * time / 8e-9)))
    assert np.diff(wave)[0] / np.diff(time)[0] == pytest.approx(VDD / 60e-12, rel=1e-3)


def test_hold_track_and_gate_waves():
    times = wake.timeline()
    hold = [float(word) for word in wake.hold_wave(times).split()]
    assert hold[1::2] == [1, 1, 0, 0, 1]
    assert hold[2] == pytest.approx(times["entry"]) and hold[6] == pytest.approx(times["cp"])
    track = [float(word) for word in wake.track_wave(1e-7).split()]
    assert track[1::2] == [1, 1, 0] and track[2] == pytest.approx(1e-7)
    fb = wake.source_edges(times)
    gate = [float(word) for word in wake.gate_wave(fb, times).split()]
    assert gate[1::2] == [1, 1, 0, 0, 1, 1, 0]
    period = pfdcp.REF_PERIOD
    assert gate[2] == pytest.approx(times["entry"] + period / 4)
    assert gate[6] == pytest.approx(times["vco"] + period / 4)
    assert gate[10] == pytest.approx(max(fb) + 0.75 * period)
    with pytest.raises(WakeError):
        wake.gate_wave([times["entry"] - 1e-6], times)


def test_breakpoints_surround_every_edge():
    fb = [10e-9, 18e-9]
    words = wake.breakpoints(fb, 30e-12, 10e-12).split()
    corners = np.array([float(word) for word in words[2::2]])
    assert corners.size == 14
    assert np.allclose(corners[:7], 10e-9 + np.arange(-3, 4) * 10e-12)
    with pytest.raises(WakeError):
        wake.breakpoints([10e-9, 10.05e-9], 30e-12, 10e-12)


def test_closed_deck_integrates_vctrl_into_the_feedback(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    times = wake.timeline()
    text = wake.closed_deck(VDD, times, 189e6, lag=3e-12)
    assert "blag     lag 0 i=4.725000e-02*(v(vctrl)-v(vlock))*v(hold)" in text
    assert "v(lag)=3.0000" in text and "vy1src" not in text
    release = float(next(line for line in text.splitlines() if line.startswith("vtrack")).split()[5])
    assert release == pytest.approx(times["entry"] - wake.TRACK_CYCLES * pfdcp.REF_PERIOD)
    with pytest.raises(WakeError):
        wake.closed_deck(VDD, times, 189e6, track=100)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_feedback_edges_follow_a_fixed_vctrl_in_ngspice(tmp_path):
    period = pfdcp.REF_PERIOD
    times = {"entry": 38e-9, "vco": 62e-9, "cp": 80e-9, "stop": 120e-9}
    fb = [2e-9 + k * period for k in range(5)] + [66e-9 + k * period for k in range(6)]
    kvco, above = 189e6, 10e-3
    deck = f"""* behavioural feedback alone
vvctrl vctrl 0 {0.8 + above}
vvint  vint 0 0.8
{wake.closed_feedback(fb, VDD, times, kvco, 20e-9)}
.ic v(lag)=0 v(vlock)=0.8
.control
set wr_singlescale
set wr_vecnames
tran 1p 116n 0 5p
wrdata fb.txt v(y1src) v(lag)
quit
.endc
.end
"""
    spice.run(deck, "fb", tmp_path)
    data = spice.read_table(tmp_path / "fb.txt")
    rate = -kvco / 4e9 * above

    def lag(when):
        return rate * (min(when, times["entry"]) + max(0.0, when - times["cp"]))

    expected = []
    for edge in fb:
        when = edge
        for _ in range(5):
            when = edge + lag(when)
        expected.append(when)
    found = crossings(data["time"], data["v(y1src)"], VDD / 2, "rise")
    assert found.size == len(fb)
    assert np.allclose(found, expected, atol=0.2e-12)
    assert np.interp(60e-9, data["time"], data["v(lag)"]) == pytest.approx(rate * 38e-9 * 1e12, rel=1e-3)
    with pytest.raises(WakeError):
        wake.closed_feedback([2e-9, 10.5e-9], VDD, times, kvco, 20e-9)


# ---------------------------------------------------------------- unsettled start and free drift
def test_slope_of_a_ramp_and_too_few_points():
    time = np.linspace(0, 1e-6, 1001)
    assert wake.slope(time, 2e3 * time + 0.5, 0.2e-6, 0.8e-6) == pytest.approx(2e3)
    with pytest.raises(WakeError):
        wake.slope(time, time, 0.5e-6, 0.5005e-6)


def test_free_drift_takes_a_higher_vctrl_as_an_earlier_feedback():
    time = np.linspace(0, 1e-6, 1001)
    for step in (2e-3, -1e-3):
        vctrl = np.where(time > 0.5e-6, 0.8 + step, 0.8)
        drift = wake.free_drift(time, vctrl, 0.8, 189e6, 0.6e-6, 0.856e-6)
        assert drift == pytest.approx(-189e6 / 4e9 * step * 0.256e-6, rel=1e-3)
    with pytest.raises(WakeError):
        wake.free_drift(time, vctrl, 0.8, 189e6, 0.9e-6, 1.1e-6)


def test_garbled_waves_and_an_unknown_process_fail():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(pfdcp.PfdcpError):
        wake.slope(time, np.full_like(time, np.nan), 0.2e-6, 0.8e-6)
    with pytest.raises(pfdcp.PfdcpError):
        wake.free_drift(time, time[:-1], 0.8, 189e6, 0.2e-6, 0.8e-6)
    with pytest.raises(WakeError):
        wake.measure(None, VDD, "xx")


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


def test_setting_move_is_judged_against_the_span_before_the_change():
    time, vctrl = flat(stop=CHANGE + wake.WATCH + 2e-9)
    swing = 2e-3 * np.sin(2 * np.pi * time / pfdcp.REF_PERIOD) * (time < CHANGE)
    move, _ = wake.setting_move(time, vctrl + swing + np.where(time > CHANGE + 5e-9, 3e-3, 0.0), CHANGE)
    assert move == pytest.approx(3e-3, abs=0.3e-3)


def test_setting_deck_raises_en_frac_once_in_closed_lock(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    text = wake.setting_deck(VDD, 189e6)
    change = wake.SETTING_AT
    line = next(line for line in text.splitlines() if line.startswith("ven_frac "))
    assert f"pwl(0 0 {change:.6e} 0 {change + wake.LOGIC_EDGE:.6e} {VDD:.4g})" in line
    for name in ("en_bias", "en_cp", "en_div"):
        line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
        levels = [float(word) for word in line.split("pwl(")[1].split(")")[0].split()]
        falls = [levels[index] for index in range(2, len(levels), 2) if levels[index + 1] == 0]
        assert min(falls) > change + wake.WATCH
    assert "vhold    hold 0 pwl(0 1)" in text
    assert "xpump      up upb dn dnb pump_out icp en_bias en_frac vdd vss" in text
    stop = float(text.split("\ntran ")[1].split()[1])
    assert stop == pytest.approx(change + wake.WATCH, abs=1e-11)
    ref = text.split("vrefsrc  refsrc 0 pwl(")[1].split(")")[0].split()
    last_high = max(float(ref[index]) for index in range(0, len(ref), 2) if float(ref[index + 1]) > 0)
    assert last_high < change + wake.WATCH - pfdcp.REF_PERIOD / 4


def test_wake_deck_holds_en_frac_low(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    text = wake.closed_deck(VDD, TIMES, 189e6)
    assert "ven_frac  en_frac_d 0 0\n" in text
