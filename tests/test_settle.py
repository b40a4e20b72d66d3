# ---------------------------------------------------------------------------
# test_settle.py : settling-run fits, edges, deck and bench inputs
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from intact import loopdeck, settle, spice
from intact.measure import crossings

LEVELS = [0.25, 0.648, 0.828, 1.008, 1.5, 1.8]
FREQS = [3.90e9, 3.96e9, 4.00e9, 4.04e9, 4.10e9, 4.11e9]


# ---------------------------------------------------------------- tuning table
def test_table_fit_inverts_the_curve():
    vctrl, slope = settle.table_fit(LEVELS, FREQS, 4.02e9)
    assert vctrl == pytest.approx(0.918)
    assert slope == pytest.approx(0.04e9 / 0.18)


def test_table_fit_slope_belongs_to_the_segment_of_lock():
    vctrl, slope = settle.table_fit(LEVELS, FREQS, 3.93e9)
    assert vctrl == pytest.approx(0.25 + 0.398 / 2)
    assert slope == pytest.approx(0.06e9 / 0.398)


def test_table_fit_refuses_a_band_that_misses_or_falls():
    with pytest.raises(settle.SettleError):
        settle.table_fit(LEVELS, FREQS, 4.2e9)
    with pytest.raises(settle.SettleError):
        settle.table_fit(LEVELS, FREQS[::-1], 4.0e9)
    with pytest.raises(settle.SettleError):
        settle.table_fit(LEVELS[::-1], FREQS, 4.0e9)
    with pytest.raises(settle.SettleError):
        settle.table_fit(LEVELS[:-1], FREQS, 4.0e9)
    with pytest.raises(settle.SettleError):
        settle.table_fit(LEVELS, FREQS[:-1] + [float("nan")], 4.0e9)


# ---------------------------------------------------------------- varactor load
def rc_runs(capacitance, resistance=100.0, ripple=2e-3, step=0.02, at=2e-9, edge=0.1e-9, drift=0.0):
    """Currents into a capacitor through a resistor from a source that steps by step at at,
    both runs carrying a ripple at 8 GHz, the stepped one drift faster, on different grids."""
    def current(time_s, stepped):
        tau = resistance * capacitance
        common = ripple * np.sin(2 * np.pi * (8e9 + (drift if stepped else 0.0)) * time_s)
        if not stepped:
            return common
        # ramp of length edge into an RC: current is C dv/dt filtered by tau
        ramp = step / edge * capacitance
        rising = ramp * (1 - np.exp(-np.clip(time_s - at, 0, None) / tau))
        after = np.clip(time_s - at - edge, 0, None)
        falling = ramp * (1 - np.exp(-edge / tau)) * np.exp(-after / tau)
        return common + np.where(time_s < at + edge, rising, falling) * (time_s >= at)

    flat_time = np.linspace(0, 14e-9, 9001)
    step_time = np.linspace(0, 14e-9, 12345)
    return step_time, current(step_time, True), flat_time, current(flat_time, False)


@pytest.mark.parametrize("capacitance", [0.4e-12, 0.8e-12])
def test_step_charge_gives_the_capacitance(capacitance):
    charge = settle.step_charge(*rc_runs(capacitance), 2e-9, 12e-9)
    assert settle.load_capacitance(charge, 0.02) == pytest.approx(capacitance, rel=0.01)


def test_step_charge_averages_out_a_ripple_that_drifts_in_phase():
    runs = rc_runs(0.8e-12, drift=30e6)
    instant = settle.load_capacitance(settle.step_charge(*runs, 2e-9, 6.5e-9), 0.02)
    averaged = settle.load_capacitance(settle.step_charge(*runs, 2e-9, 6.5e-9, 1e-9), 0.02)
    assert averaged == pytest.approx(0.8e-12, rel=0.02)
    assert abs(instant - 0.8e-12) > 0.1e-12


def test_step_charge_takes_the_reference_run_out_in_the_right_order():
    step_time, stepped, flat_time, flat = rc_runs(0.8e-12)
    swapped = settle.step_charge(flat_time, flat, step_time, stepped, 2e-9, 12e-9)
    assert swapped == pytest.approx(-0.8e-12 * 0.02, rel=0.01)
    with pytest.raises(settle.SettleError):
        settle.load_capacitance(swapped, 0.02)


def test_step_charge_refuses_short_or_broken_runs():
    step_time, stepped, flat_time, flat = rc_runs(0.8e-12)
    with pytest.raises(settle.SettleError):
        settle.step_charge(step_time, stepped, flat_time, flat, 2e-9, 20e-9)
    with pytest.raises(settle.SettleError):
        settle.step_charge(step_time, stepped, flat_time, flat, 12e-9, 2e-9)
    with pytest.raises(settle.SettleError):
        settle.step_charge(step_time, stepped, flat_time, flat, 2e-9, 4e-9, 3e-9)
    broken = stepped.copy()
    broken[50] = np.nan
    with pytest.raises(settle.SettleError):
        settle.step_charge(step_time, broken, flat_time, flat, 2e-9, 12e-9)
    with pytest.raises(settle.SettleError):
        settle.step_charge(step_time[:-1], stepped, flat_time, flat, 2e-9, 12e-9)
    with pytest.raises(settle.SettleError):
        settle.load_capacitance(1e-14, 0.0)


# ---------------------------------------------------------------- run stand-ins and edges
FIT = settle.Fit(vctrl=tuple(LEVELS), freq=tuple(FREQS), cvar=0.8e-12, tdiv=240e-12, ndiv=32)


@pytest.mark.parametrize("ndiv", [32, 31])
def test_scaled_stand_ins_keep_the_feedback_period(ndiv):
    fit = settle.Fit(vctrl=FIT.vctrl, freq=FIT.freq, cvar=FIT.cvar, tdiv=FIT.tdiv, ndiv=ndiv)
    run = settle.scaled(fit)
    assert run.ndiv == settle.EDGE_RATIO
    for fitted, used in zip(fit.freq, run.freq):
        assert fitted / ndiv == pytest.approx(used / run.ndiv)
    assert (run.vctrl, run.cvar, run.tdiv) == (fit.vctrl, fit.cvar, fit.tdiv)


def test_scaled_refuses_a_divider_below_the_ratio():
    with pytest.raises(settle.SettleError):
        settle.scaled(settle.Fit(vctrl=FIT.vctrl, freq=FIT.freq, ndiv=1))


def test_feedback_edges_follow_the_table_and_the_delay():
    run = settle.scaled(FIT)
    edges = settle.feedback_edges(run, 0.828, 100e-9)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 8e-9))
    offset = 0.5 * 32 / (2 * 4.0e9) + settle.STANDIN_LAG + 240e-12 + settle.DIVIDER_EDGE / 2
    assert edges[0] == pytest.approx(offset)
    slower = settle.feedback_edges(run, 0.648, 100e-9)
    assert np.diff(slower)[0] == pytest.approx(32 / 3.96e9)
    assert edges[-1] < 100e-9


def test_reference_edges_meet_the_feedback_then_step():
    fb = np.arange(0, 12) * 8e-9 + 3e-9
    edges = settle.reference_edges(fb, 80e-9, step_at=50e-9, step=200e-12)
    assert edges[0] == pytest.approx(3e-9)
    assert np.diff(edges[:3]) == pytest.approx([8e-9, 8e-9])
    late = [edge for edge in edges if edge > 50e-9]
    assert late[0] - edges[len(edges) - len(late) - 1] == pytest.approx(8e-9 + 200e-12)
    assert all(edge < 80e-9 for edge in edges)


def test_reference_edges_need_the_divider_running():
    with pytest.raises(settle.SettleError):
        settle.reference_edges(np.array([10e-9, 90e-9]), 80e-9)


# ---------------------------------------------------------------- held before the step
@pytest.mark.parametrize("late", [-30e-12, 30e-12])
def test_held_error_takes_the_worst_cycle_either_side(late):
    ref = np.arange(1, 30) * 8e-9
    fb = ref + 5e-12
    fb[20] = ref[20] + late
    assert settle.held_error(ref, fb, 200e-9) * 1e12 == pytest.approx(30)
    assert settle.held_error(ref, fb, 150e-9) * 1e12 == pytest.approx(5)


def test_held_error_pairs_a_leading_feedback_edge():
    ref = np.arange(1, 30) * 8e-9
    assert settle.held_error(ref, ref - 40e-12, 200e-9) * 1e12 == pytest.approx(40)


def test_held_error_needs_enough_cycles():
    ref = np.arange(1, 30) * 8e-9
    with pytest.raises(settle.SettleError):
        settle.held_error(ref, ref, 50e-9)
    with pytest.raises(settle.SettleError):
        settle.held_error(ref, ref[:1], 200e-9)


# ---------------------------------------------------------------- deck and bench inputs
def test_settle_deck_runs_the_scaled_stand_ins_with_the_pump_on():
    setup = settle.run_setup(FIT, 11, 0.828, 0)
    text, _, _ = loopdeck.deck(setup, "", 1.8, "settle")
    table = re.search(r"freq_array=\[([^\]]*)\]", text).group(1).split()
    assert [float(value) for value in table] == pytest.approx([freq / 16 for freq in FREQS])
    assert re.search(r"^xdiv .* divider_phase ndiv=2 ", text, re.M)
    assert re.search(r"^ven_cp en_cp_d 0 \{vdd\}$", text, re.M)
    assert re.search(r"^xpump ", text, re.M) and not re.search(r"^xcore ", text, re.M)
    assert setup.ref_edges[0] < 8e-9
    assert setup.ref_edges[-1] < settle.STOP


def test_counted_deck_joins_the_stand_ins_on_the_oscillator_events():
    setup = settle.run_setup(FIT, 11, 0.828, 0)
    text, _, _ = loopdeck.deck(setup, "", 1.8, "settle")
    joined = settle.counted(text)
    assert joined.splitlines()[0] == text.splitlines()[0]
    assert not re.search(r"^xdiv ", joined, re.M)
    assert re.search(r"^xvco vctrl ck_div clk_out_p clk_out_n fb vdd vss counted_phase "
                     r"cvar=8e-13 ndiv=2 tdiv=2.4e-10 vhigh=1.8$", joined, re.M)
    assert re.search(r"^acount +dck ", joined, re.M) and "adc_bridge" not in joined


def test_counted_deck_refuses_a_deck_without_both_stand_ins():
    setup = settle.run_setup(FIT, 11, 0.828, 0)
    text, _, _ = loopdeck.deck(setup, "", 1.8, "settle")
    divider = re.search(r"^xdiv .*\n", text, re.M).group(0)
    with pytest.raises(settle.SettleError):
        settle.counted(text.replace(divider, ""))
    with pytest.raises(settle.SettleError):
        settle.counted(text.replace(divider, divider.replace("xdiv ck_div", "xdiv other")))
    with pytest.raises(settle.SettleError):
        settle.counted(text + divider)


def test_settling_deck_runs_on_klu():
    setup = settle.run_setup(FIT, 11, 0.828, 0)
    text, _, _ = loopdeck.deck(setup, "", 1.8, "settle")
    lines = settle.solver(settle.counted(text)).splitlines()
    method = lines.index(".option method=trap")
    assert lines[method + 1] == ".option klu"
    assert lines.count(".option klu") == 1
    assert lines.index(".control") > method + 1
    assert len(lines) == len(settle.counted(text).splitlines()) + 1


def test_solver_refuses_a_deck_without_one_method_line():
    setup = settle.run_setup(FIT, 11, 0.828, 0)
    text, _, _ = loopdeck.deck(setup, "", 1.8, "settle")
    with pytest.raises(settle.SettleError):
        settle.solver(text.replace(".option method=trap\n", ""))
    with pytest.raises(settle.SettleError):
        settle.solver(text + ".option method=trap\n")


def test_counted_stand_ins_give_evenly_spaced_feedback_at_the_run_step(tmp_path):
    run = settle.scaled(FIT)
    lines = [
        "* counted stand-ins at a held vctrl",
        settle.COUNTED,
        f".model vco_tuning d_osc(cntl_array=[{' '.join(map(str, run.vctrl))}]"
        f" freq_array=[{' '.join(f'{freq:.9g}' for freq in run.freq)}]"
        " duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        "vdd vdd 0 1.8",
        "vctrl vctrl 0 0.828",
        f"xvco vctrl ck p n fb vdd 0 counted_phase cvar=1p ndiv=2 tdiv={run.tdiv:.4g} vhigh=1.8",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {settle.MAX_STEP:.3g} 100n 0 {settle.MAX_STEP:.3g}",
        "wrdata counted.txt v(fb)",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines) + "\n", "counted", tmp_path)
    data = spice.read_table(tmp_path / "counted.txt")
    edges = crossings(data["time"], data["v(fb)"], 0.9, "rise")
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 8e-9), abs=0.5e-12)
    expected = settle.feedback_edges(run, 0.828, 100e-9)
    assert edges == pytest.approx(expected[:edges.size], abs=0.5e-12)


def bench(tmp_path, count):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt",
                       SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       INTACT_SETTLE_N=count)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("count", ["33", "thirty-two", ""])
def test_bench_refuses_a_divider_setting_it_has_not(tmp_path, count):
    done = bench(tmp_path, count)
    assert done.returncode != 0
    assert done.stdout.strip() == ""
    assert "INTACT_SETTLE_N" in done.stderr


def test_bench_without_its_model_header_fails(tmp_path):
    done = bench(tmp_path, "31")
    assert done.returncode != 0
    assert done.stdout.strip() == ""
