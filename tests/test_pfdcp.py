# ---------------------------------------------------------------------------
# test_pfdcp.py : charge, offset, ripple and spur on known waveforms
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from intact import pfdcp, spice
from intact.pfdcp import PfdcpError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 8e-9
CURRENT = 450e-6
RESET = 280e-12
TANK = 250e-12
EDGE = 30e-12
UP = "i_up"
DN = "i_dn"


# ---------------------------------------------------------------- synthetic locked cycles
def ramp(t, start, stop, level):
    """Trapezoid pulse from start to stop with EDGE-long edges, crossing level/2 at both."""
    rise = np.clip((t - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((t - stop) / EDGE + 0.5, 0, 1)
    return level * (rise - fall)


def cycles(offset, up_scale=1.0, dn_scale=1.0, count=5):
    """PFD inputs, outputs and switch currents for a fixed fb - ref offset."""
    t = np.arange(0, (count + 0.5) * PERIOD + 2e-9, 1e-12)
    waves = {"time": t}
    ref = np.zeros_like(t)
    fbk = np.zeros_like(t)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for k in range(count):
        edge = 2e-9 + k * PERIOD
        late = edge + max(offset, 0.0)
        ref += ramp(t, edge, edge + PERIOD / 2, VDD)
        fbk += ramp(t, edge + offset, edge + offset + PERIOD / 2, VDD)
        up += ramp(t, edge, late + RESET, 1.0)
        dn += ramp(t, edge + offset, late + RESET, 1.0)
    waves.update({"v(ref)": ref, "v(fbk)": fbk, "v(up)": VDD * up, "v(dn)": VDD * dn,
                  UP: CURRENT * up_scale * up, DN: CURRENT * dn_scale * dn})
    return waves


def point(waves):
    return pfdcp.operating_point(waves, VDD, PERIOD, 2, UP, DN)


# ---------------------------------------------------------------- zero-charge offset
def test_matched_pump_has_zero_at_zero():
    for offset in (-20e-12, 0.0, 15e-12):
        result = point(cycles(offset))
        assert result["zero"] == pytest.approx(0.0, abs=0.2e-12)
        assert result["offset"] == pytest.approx(offset, abs=0.2e-12)


def test_strong_up_needs_early_feedback():
    # UP 2 % strong: the feedback must lead so that DN runs longer
    expected = -RESET * 0.02 / 1.01
    for offset in (-10e-12, 5e-12):
        result = point(cycles(offset, up_scale=1.02))
        assert result["zero"] == pytest.approx(expected, abs=0.4e-12)


def test_strong_dn_needs_late_feedback():
    expected = RESET * 0.02 / 1.01
    result = point(cycles(3e-12, dn_scale=1.02))
    assert result["zero"] == pytest.approx(expected, abs=0.4e-12)
    assert result["zero"] > 5e-12


def test_charge_and_currents():
    result = point(cycles(10e-12))
    assert result["charge"] == pytest.approx(CURRENT * 10e-12, rel=0.02)
    assert result["up_current"] == pytest.approx(CURRENT, rel=1e-3)
    assert result["dn_current"] == pytest.approx(CURRENT, rel=1e-3)
    assert result["up_width"] == pytest.approx(RESET + 10e-12, abs=0.5e-12)
    assert result["dn_width"] == pytest.approx(RESET, abs=0.5e-12)


def test_zero_charge_offset_sign():
    assert pfdcp.zero_charge_offset(10e-12, CURRENT * 10e-12, CURRENT) == pytest.approx(0.0, abs=1e-16)
    assert pfdcp.zero_charge_offset(0.0, 4.5e-15, CURRENT) == pytest.approx(-10e-12)
    assert pfdcp.zero_charge_offset(0.0, -4.5e-15, CURRENT) == pytest.approx(10e-12)
    with pytest.raises(PfdcpError):
        pfdcp.zero_charge_offset(0.0, 1e-15, 0.0)
    with pytest.raises(PfdcpError):
        pfdcp.zero_charge_offset(math.nan, 1e-15, CURRENT)


def test_zero_between_two_offsets():
    # 2 fC at -10 ps and 6.5 fC at +5 ps: 0.3 fC/ps, zero at -16.7 ps
    zero, weight = pfdcp.zero_between((-10e-12, 2e-15), (5e-12, 6.5e-15))
    assert zero == pytest.approx(-16.667e-12, abs=0.01e-12)
    assert weight == pytest.approx(-0.4444, abs=1e-3)
    zero, weight = pfdcp.zero_between((5e-12, 6.5e-15), (-10e-12, 2e-15))
    assert zero == pytest.approx(-16.667e-12, abs=0.01e-12)
    zero, _ = pfdcp.zero_between((-10e-12, -2e-15), (5e-12, 2.5e-15))
    assert zero == pytest.approx(-3.333e-12, abs=0.01e-12)


def test_zero_between_rejects_falling_or_flat_charge():
    with pytest.raises(PfdcpError):
        pfdcp.zero_between((-10e-12, 2e-15), (5e-12, 1e-15))
    with pytest.raises(PfdcpError):
        pfdcp.zero_between((-10e-12, 2e-15), (-10e-12, 3e-15))


def test_charge_slope_of_two_offsets():
    # 6.4 fC less at -12.7 ps and 1.1 fC more at +3.3 ps: 7.5 fC over 16 ps
    slope = pfdcp.charge_slope((-12.7e-12, -6.4e-15), (3.3e-12, 1.1e-15))
    assert slope == pytest.approx(468.75e-6, rel=1e-6)
    assert pfdcp.charge_slope((3.3e-12, 1.1e-15), (-12.7e-12, -6.4e-15)) == pytest.approx(slope)


def test_charge_slope_rejects_reversed_equal_or_garbled_points():
    with pytest.raises(PfdcpError):
        pfdcp.charge_slope((-12.7e-12, 6.4e-15), (3.3e-12, -1.1e-15))
    with pytest.raises(PfdcpError):
        pfdcp.charge_slope((3.3e-12, -6.4e-15), (3.3e-12, 1.1e-15))
    with pytest.raises(PfdcpError):
        pfdcp.charge_slope((-12.7e-12, math.nan), (3.3e-12, 1.1e-15))
    with pytest.raises((PfdcpError, ValueError, TypeError)):
        pfdcp.charge_slope((-12.7e-12,), (3.3e-12, 1.1e-15))


def test_charge_slope_of_locked_cycles_is_the_pump_current():
    first = point(cycles(-10e-12))
    second = point(cycles(8e-12))
    slope = pfdcp.charge_slope((first["offset"], first["charge"]), (second["offset"], second["charge"]))
    assert slope == pytest.approx(CURRENT, rel=0.01)


def test_reading_cycles_follow_the_move():
    assert pfdcp.SETTLE < pfdcp.SWITCH <= pfdcp.SECOND - 6 < pfdcp.CYCLES
    assert pfdcp.FRAC_SETTLE < pfdcp.FRAC_SWITCH <= pfdcp.FRAC_SECOND - 4 < pfdcp.FRAC_CYCLES


def test_second_cycle_selected():
    waves = cycles(10e-12, count=6)
    first = pfdcp.operating_point(waves, VDD, PERIOD, 2, UP, DN, 3)
    later = pfdcp.operating_point(waves, VDD, PERIOD, 4, UP, DN, 5)
    assert first["last_edge"] == pytest.approx(2e-9 + 2 * PERIOD, abs=1e-12)
    assert later["last_edge"] == pytest.approx(2e-9 + 4 * PERIOD, abs=1e-12)


def test_run_without_pulses_fails():
    waves = cycles(0.0)
    waves["v(up)"] = np.zeros_like(waves["time"])
    with pytest.raises(PfdcpError):
        point(waves)


def test_missing_wave_fails():
    waves = cycles(0.0)
    del waves[DN]
    with pytest.raises(PfdcpError):
        point(waves)


def test_too_few_cycles_fails():
    with pytest.raises(PfdcpError):
        pfdcp.operating_point(cycles(0.0, count=2), VDD, PERIOD, 2, UP, DN)


# ---------------------------------------------------------------- ripple and spur
def ripple(amplitude, drift=2e-3, harmonic=0.1):
    """Fundamental of known amplitude, a drift per cycle and the tank's 8 GHz ripple."""
    t = np.arange(0, 3 * PERIOD, 2e-12)
    return t, (0.8 + amplitude * np.sin(2 * np.pi * t / PERIOD + 0.7) + drift * t / PERIOD
               + harmonic * np.sin(2 * np.pi * 8e9 * t))


def test_fundamental_of_known_ripple():
    t, wave = ripple(10e-3)
    assert pfdcp.fundamental(t, wave, PERIOD, PERIOD, smooth=TANK) == pytest.approx(10e-3, rel=0.01)
    assert pfdcp.fundamental(t, wave, 0.5 * PERIOD, PERIOD, 2, TANK) == pytest.approx(10e-3, rel=0.01)
    t, wave = ripple(10e-3, harmonic=0.0)
    assert pfdcp.fundamental(t, wave, PERIOD, PERIOD) == pytest.approx(10e-3, rel=0.01)


def test_known_ripple_gives_known_spur():
    # 10 mV at 200 MHz/V against 125 MHz is -41.94 dBc
    t, wave = ripple(10e-3)
    amplitude = pfdcp.fundamental(t, wave, PERIOD, PERIOD, smooth=TANK)
    assert pfdcp.spur_dbc(200e6, amplitude, 125e6) == pytest.approx(-41.94, abs=0.1)
    t, wave = ripple(20e-3)
    amplitude = pfdcp.fundamental(t, wave, PERIOD, PERIOD, smooth=TANK)
    assert pfdcp.spur_dbc(200e6, amplitude, 125e6) == pytest.approx(-35.92, abs=0.1)


def test_spur_rejects_bad_inputs():
    with pytest.raises(PfdcpError):
        pfdcp.spur_dbc(200e6, 0.0, 125e6)
    with pytest.raises(PfdcpError):
        pfdcp.spur_dbc(-1.0, 1e-3, 125e6)


def test_window_outside_run_fails():
    t, wave = ripple(1e-3)
    with pytest.raises(PfdcpError):
        pfdcp.fundamental(t, wave, 2.5 * PERIOD, PERIOD)


def test_pulse_width_and_plateau():
    t = np.arange(0, 2e-9, 1e-12)
    wave = ramp(t, 0.5e-9, 0.85e-9, VDD)
    assert pfdcp.pulse_widths(t, wave, VDD / 2)[0] == pytest.approx(350e-12, abs=1e-12)
    assert pfdcp.plateau(t, 300e-6 * wave / VDD, 0.5e-9, 0.85e-9) == pytest.approx(300e-6)
    with pytest.raises(PfdcpError):
        pfdcp.pulse_widths(t, np.zeros_like(t), VDD / 2)


# ---------------------------------------------------------------- worst point
def test_worst_magnitude_in_both_orders():
    assert pfdcp.worst({"low": -7.0, "mid": 1.0, "high": 5.0}, "magnitude") == ("low", -7.0)
    assert pfdcp.worst({"high": 5.0, "mid": 1.0, "low": -7.0}, "magnitude") == ("low", -7.0)
    assert pfdcp.worst({"low": 3.0, "high": -2.0}, "magnitude") == ("low", 3.0)
    assert pfdcp.worst({"high": -2.0, "low": 3.0}, "magnitude") == ("low", 3.0)


def test_worst_spur_in_both_orders():
    assert pfdcp.worst({"low": -50.0, "mid": -45.0, "high": -60.0}) == ("mid", -45.0)
    assert pfdcp.worst({"high": -60.0, "mid": -45.0, "low": -50.0}) == ("mid", -45.0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(PfdcpError):
        pfdcp.worst({})
    with pytest.raises(PfdcpError):
        pfdcp.worst({"low": math.nan})
    with pytest.raises(PfdcpError):
        pfdcp.worst({"low": 1.0}, "mean")


# ---------------------------------------------------------------- files
def test_missing_file_fails(tmp_path):
    with pytest.raises(PfdcpError):
        pfdcp.load(tmp_path / "absent.txt", ["v(vctrl)"])


def test_garbled_file_fails():
    with pytest.raises(PfdcpError):
        pfdcp.load(CASES / "pfdcp_garbled.txt", ["v(vctrl)"])


def test_file_without_column_fails():
    with pytest.raises(PfdcpError):
        pfdcp.load(CASES / "pfdcp_short.txt", ["v(vctrl)", "v(vint)"])
    data = pfdcp.load(CASES / "pfdcp_short.txt", ["v(vctrl)"])
    assert data["v(vctrl)"][0] == pytest.approx(0.8)


# ---------------------------------------------------------------------------
# Stalled runs
# ---------------------------------------------------------------------------
def stalling(monkeypatch, stalls, message="TRAN:  Timestep too small"):
    calls = []

    def run(deck, name, folder):
        calls.append((deck, name))
        if len(calls) <= stalls:
            raise spice.SimulationError(f"{name}: doAnalyses: {message}")
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    return calls


def test_stalled_run_retried_at_each_step(monkeypatch):
    calls = stalling(monkeypatch, 2)
    assert pfdcp.stepped(lambda step: step, 10e-12, "tank", ".") == "ok"
    assert [name for _, name in calls] == ["tank", "tank_retry", "tank_retry1"]
    assert [step for step, _ in calls] == pytest.approx([10e-12, 9e-12, 7.3e-12])


def test_stall_at_every_step_fails(monkeypatch):
    stalling(monkeypatch, 3)
    with pytest.raises(spice.SimulationError):
        pfdcp.stepped(lambda step: step, 10e-12, "tank", ".")


def test_other_failure_not_retried(monkeypatch):
    calls = stalling(monkeypatch, 1, message="singular matrix")
    with pytest.raises(spice.SimulationError):
        pfdcp.stepped(lambda step: step, 10e-12, "tank", ".")
    assert len(calls) == 1


# ---------------------------------------------------------------------------
# Stalled runs in a deck of several
# ---------------------------------------------------------------------------
FILES = ["run_0.txt", "run_1.txt", "run_2.txt"]


def stop(step):
    return 100e-12 + step


def table(path, last):
    times = np.linspace(0, last, 5)
    path.write_text("time v(vctrl)\n" + "".join(f"{time:.6e} 0.8\n" for time in times))


def stalling_runs(monkeypatch, folder, stalls, message="TRAN:  Timestep too small", short=()):
    """ngspice stand-in that stalls on its first stalls calls; each call writes the
    chosen runs' files, whole or, for runs in short on a stalled call, cut off."""
    calls = []

    def run(deck, name, folder_):
        solver = "klu" if pfdcp.OPTIONS + "\n" in deck else "sparse" if pfdcp.SPARSE_OPTIONS + "\n" in deck else None
        step, chosen = deck.splitlines()[-1].split(" ", 1)
        step, chosen = float(step), tuple(int(index) for index in chosen.split())
        calls.append((step, chosen, name, solver))
        stalled = len(calls) <= stalls
        for index in chosen:
            table(Path(folder_) / FILES[index], stop(step) / 2 if stalled and index in short else stop(step))
        if stalled:
            raise spice.SimulationError(f"{name}: doAnalyses: {message}")
        return "ok"

    monkeypatch.setattr(spice, "run", run)
    return calls


def deck(step, chosen):
    return f"* runs\n{pfdcp.OPTIONS}\n{step!r} " + " ".join(str(index) for index in chosen)


def test_stalled_runs_go_to_the_sparse_solver_then_finer_steps(monkeypatch, tmp_path):
    calls = stalling_runs(monkeypatch, tmp_path, 3, short=(0, 1, 2))
    assert pfdcp.stepped_runs(deck, 10e-12, "tank", tmp_path, FILES, stop) == "ok"
    assert [name for _, _, name, _ in calls] == ["tank", "tank_sparse", "tank_retry", "tank_retry1"]
    assert [solver for *_, solver in calls] == ["klu", "sparse", "sparse", "sparse"]
    assert [step for step, *_ in calls] == pytest.approx([10e-12, 10e-12, 9e-12, 7.3e-12])
    assert [chosen for _, chosen, _, _ in calls] == [(0, 1, 2)] * 4


def test_only_the_stalled_runs_run_again(monkeypatch, tmp_path):
    for short, again in (((1,), (1,)), ((0,), (0,)), ((2,), (2,)), ((0, 2), (0, 2))):
        calls = stalling_runs(monkeypatch, tmp_path, 1, short=short)
        pfdcp.stepped_runs(deck, 10e-12, "locked", tmp_path, FILES, stop)
        assert [chosen for _, chosen, _, _ in calls] == [(0, 1, 2), again]
        assert calls[1][0] == pytest.approx(10e-12)
        assert calls[1][3] == "sparse"


def test_stall_with_every_file_whole_runs_all_again(monkeypatch, tmp_path):
    calls = stalling_runs(monkeypatch, tmp_path, 1)
    pfdcp.stepped_runs(deck, 10e-12, "locked", tmp_path, FILES, stop)
    assert [chosen for _, chosen, _, _ in calls] == [(0, 1, 2), (0, 1, 2)]


def test_runs_stalled_at_every_step_fail(monkeypatch, tmp_path):
    calls = stalling_runs(monkeypatch, tmp_path, 4, short=(1,))
    with pytest.raises(spice.SimulationError):
        pfdcp.stepped_runs(deck, 10e-12, "tank", tmp_path, FILES, stop)
    assert len(calls) == 4


def test_runs_with_other_failure_not_retried(monkeypatch, tmp_path):
    calls = stalling_runs(monkeypatch, tmp_path, 1, message="singular matrix", short=(1,))
    with pytest.raises(spice.SimulationError):
        pfdcp.stepped_runs(deck, 10e-12, "tank", tmp_path, FILES, stop)
    assert len(calls) == 1


def test_sparse_solver_swaps_the_option_line():
    text = pfdcp.sparse_solver(f"* deck\n{pfdcp.OPTIONS}\nr1 a 0 1\n")
    assert text == f"* deck\n{pfdcp.SPARSE_OPTIONS}\nr1 a 0 1\n"
    for garbled in ("* deck\nr1 a 0 1\n", f"* deck\n{pfdcp.OPTIONS}\n{pfdcp.OPTIONS}\n"):
        with pytest.raises(PfdcpError):
            pfdcp.sparse_solver(garbled)


def test_tank_deck_holds_the_chosen_runs_under_their_own_files(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    runs = [(0.25, 0.3, 1.3, 1.0), (0.83, 0.3, 1.3, 1.0), (1.5, 0.3, 1.3, 1.0)]
    assert pfdcp.tank_deck(0.9, runs).count("\ntran ") == 3
    for chosen in ([1], [2, 0]):
        text = pfdcp.tank_deck(0.9, runs, chosen=chosen)
        assert text.count("\ntran ") == len(chosen)
        for index in range(3):
            assert (f"wrdata pfdcp_tank_{index}.txt" in text) == (index in chosen)
        assert f"alterparam vset={runs[chosen[0]][0]:.5f}" in text


def test_finished_run_reaches_its_stop(tmp_path):
    path = tmp_path / "run.txt"
    table(path, 110e-12)
    assert pfdcp.finished(path, 110e-12, 10e-12)
    assert pfdcp.finished(path, 119e-12, 10e-12)
    assert not pfdcp.finished(path, 121e-12, 10e-12)
    table(path, 55e-12)
    assert not pfdcp.finished(path, 110e-12, 10e-12)
    assert not pfdcp.finished(tmp_path / "absent.txt", 110e-12, 10e-12)
    assert not pfdcp.finished(CASES / "pfdcp_garbled.txt", 110e-12, 10e-12)


# ---------------------------------------------------------------------------
# Bracket around the zero
# ---------------------------------------------------------------------------
def test_zero_inside_the_bracket_keeps_it():
    # 400 uA, zero at -4 ps between -12 ps and +4 ps
    first, second = (-12e-12, -3.2e-15), (4e-12, 3.2e-15)
    assert pfdcp.recentred(first, second, 450e-6, 16e-12) is None


def test_zero_far_below_moves_the_bracket_onto_it():
    # 400 uA through a zero at -300 ps
    first = (-12e-12, 400e-6 * 288e-12)
    second = (4e-12, 400e-6 * 304e-12)
    start = pfdcp.recentred(first, second, 450e-6, 16e-12)
    assert start == pytest.approx(-308e-12, abs=1e-15)


def test_zero_far_above_moves_the_bracket_up():
    first = (-12e-12, -400e-6 * 112e-12)
    second = (4e-12, -400e-6 * 96e-12)
    assert pfdcp.recentred(first, second, 450e-6, 16e-12) == pytest.approx(92e-12, abs=1e-15)


def test_falling_charge_takes_the_dc_current():
    # the charge falls between the offsets, so the first point and 500 uA place the zero
    first = (-12e-12, 500e-6 * 100e-12)
    second = (4e-12, 500e-6 * 90e-12)
    assert pfdcp.recentred(first, second, 500e-6, 16e-12) == pytest.approx(-120e-12, abs=1e-15)


def test_bracket_needs_two_offsets_and_finite_charges():
    with pytest.raises(PfdcpError):
        pfdcp.recentred((4e-12, 1e-15), (4e-12, 2e-15), 450e-6, 16e-12)
    with pytest.raises(PfdcpError):
        pfdcp.recentred((-12e-12, math.nan), (4e-12, 2e-15), 450e-6, 16e-12)
    with pytest.raises(PfdcpError):
        pfdcp.recentred((-12e-12, 1e-15), (4e-12, 0.5e-15), 0.0, 16e-12)


# ---------------------------------------------------------------------------
# Loop settings
# ---------------------------------------------------------------------------
def test_row_figures_take_the_worse_setting():
    spe = {"int": {"low": -3e-12, "mid": 1e-12}, "frac": {"low": 8e-12, "high": -5e-12}}
    spurs = {"int": {"low": -70.0, "mid": -60.0}, "frac": {"low": -80.0, "high": -65.0}}
    rows = pfdcp.settings_worst(spe, spurs)
    assert rows["spe"] == {"int": -3e-12, "frac": 8e-12}
    assert rows["spur"] == {"int": -60.0, "frac": -65.0}
    assert (rows["spe_from"], rows["spur_from"]) == ("frac", "int")


def test_worse_setting_in_both_orders():
    for first, second in (("int", "frac"), ("frac", "int")):
        spe = {first: {"mid": -9e-12}, second: {"mid": 4e-12}}
        spurs = {first: {"mid": -75.0}, second: {"mid": -55.0}}
        rows = pfdcp.settings_worst(spe, spurs)
        assert rows["spe_from"] == first and rows["spe"][first] == -9e-12
        assert rows["spur_from"] == second and rows["spur"][second] == -55.0


def test_settings_need_both_and_finite_values():
    good = {"int": {"mid": 1e-12}, "frac": {"mid": 2e-12}}
    spurs = {"int": {"mid": -70.0}, "frac": {"mid": -72.0}}
    with pytest.raises(PfdcpError):
        pfdcp.settings_worst({"int": {"mid": 1e-12}}, spurs)
    with pytest.raises(PfdcpError):
        pfdcp.settings_worst(good, {**spurs, "half": {"mid": -70.0}})
    with pytest.raises(PfdcpError):
        pfdcp.settings_worst(good, {"int": {"mid": math.nan}, "frac": {"mid": -72.0}})
    with pytest.raises(PfdcpError):
        pfdcp.settings_worst({"int": {}, "frac": {"mid": 2e-12}}, spurs)


def test_en_frac_drive_by_setting():
    assert "ven_frac  en_frac_d 0 0\n" in pfdcp.supplies()
    assert "ven_frac  en_frac_d 0 {vdd}\n" in pfdcp.supplies(True)
    assert "ven_frac  en_frac_d 0 pwl(0 0 1e-06 1.8)\n" in pfdcp.supplies("pwl(0 0 1e-06 1.8)")
    assert pfdcp.supplies().count("ren_frac  en_frac_d en_frac 1k") == 1


def test_decks_hold_the_setting(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    run = dict(vset=0.8, amp=0.5, phase=0.0, file="run.txt", **{name: 1.0 for name in pfdcp.TANK_NODES})
    for frac, level in ((False, "0"), (True, "{vdd}")):
        text = pfdcp.main_deck(VDD, 0.9, [run], frac=frac)
        assert f"ven_frac  en_frac_d 0 {level}\n" in text
        assert "xpump      up upb dn dnb vctrl icp en_bias en_frac vdd vss" in text
        assert "xfilter    vctrl vint vss en_frac vdd" in text
    text = pfdcp.dc_deck(VDD, 0.83)
    assert text.index("alter ven_frac dc = 1.8") < text.index("let r_frac") < text.index("alter ven_frac dc = 0")
    assert text.index("alter ven_frac dc = 0") < text.index("option temp=-40")


def test_decks_take_the_klu_solver(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    run = dict(vset=0.8, amp=0.5, phase=0.0, file="run.txt", **{name: 1.0 for name in pfdcp.TANK_NODES})
    for text in (pfdcp.main_deck(VDD, 0.9, [run]), pfdcp.tank_deck(0.9, [(0.8, 0.3, 1.3, 1.0)]),
                 pfdcp.dc_deck(VDD, 0.83)):
        assert text.count("\n.option method=trap klu\n") == 1


def test_mismatch_sample_read_from_the_header(tmp_path):
    assert pfdcp.mismatch_sample(CASES / "pfdcp_header_sample.spice") is True
    assert pfdcp.mismatch_sample(CASES / "pfdcp_header_nominal.spice") is False
    with pytest.raises(PfdcpError):
        pfdcp.mismatch_sample(CASES / "pfdcp_header_unset.spice")
    with pytest.raises(PfdcpError):
        pfdcp.mismatch_sample(tmp_path / "absent.spice")
    twice = tmp_path / "twice.spice"
    twice.write_text(".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n")
    with pytest.raises(PfdcpError):
        pfdcp.mismatch_sample(twice)
    odd = tmp_path / "odd.spice"
    odd.write_text(".param MC_MM_SWITCH=2\n")
    with pytest.raises(PfdcpError):
        pfdcp.mismatch_sample(odd)
