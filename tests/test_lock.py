# ---------------------------------------------------------------------------
# test_lock.py : lock judgement on waveforms with known answers
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from intact.lock import (bench_figures, cycle_errors, held_before, judge, oscillator_drift, read_trace,
                         write_trace)
from intact.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 8e-9


def clock(t, delay):
    phase = np.mod(t - delay, PERIOD)
    rise = np.clip(phase / 40e-12, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / 40e-12, 0, 1)
    return VDD * (rise - fall)


def run(offset=0.0, vctrl_ramp=0.0, invert_fb=False, drop=None):
    t = np.arange(0, 30 * PERIOD, 2e-12)
    ref = clock(t, 1e-9)
    fb = clock(t, 1e-9 + offset)
    if invert_fb:
        fb = VDD - fb
    if drop is not None:
        fb = np.where((t > drop) & (t < drop + PERIOD), 0.0, fb)
    vctrl = 0.8 + vctrl_ramp * t / t[-1]
    return judge(t, ref, fb, vctrl, VDD)


def test_aligned_is_locked():
    result = run(offset=10e-12)
    assert result["locked"] == 1
    assert result["edge_error_ps"] == pytest.approx(10, abs=0.5)
    assert result["mean_error_ps"] == pytest.approx(10, abs=0.5)


def test_sign_of_error():
    assert run(offset=-12e-12)["mean_error_ps"] == pytest.approx(-12, abs=0.5)


def test_edge_past_window_is_not_locked():
    result = run(offset=30e-12)
    assert result["locked"] == 0
    assert result["edge_error_ps"] == pytest.approx(30, abs=0.5)


def test_swapped_edge_is_not_locked():
    assert run(invert_fb=True)["locked"] == 0


def test_missing_feedback_edge_is_not_locked():
    assert run(drop=25 * PERIOD)["locked"] == 0


def test_moving_vctrl_is_not_locked():
    assert run(vctrl_ramp=0.05)["locked"] == 0
    assert run(vctrl_ramp=0.004)["locked"] == 1


def test_short_or_garbled_run_fails():
    t = np.arange(0, 5 * PERIOD, 2e-12)
    with pytest.raises(MeasureError):
        judge(t, clock(t, 0), clock(t, 0), np.zeros_like(t), VDD)
    t = np.arange(0, 30 * PERIOD, 2e-12)
    with pytest.raises(MeasureError):
        judge(t, clock(t, 0), clock(t, 0)[:-3], np.zeros_like(t), VDD)
    with pytest.raises(MeasureError):
        judge(t, clock(t, 0), np.full_like(t, np.nan), np.zeros_like(t), VDD)


def test_oscillator_ripple_is_averaged():
    t = np.arange(0, 30 * PERIOD, 2e-12)
    ref = clock(t, 1e-9)
    ripple = 0.8 + 0.01 * np.sin(2 * np.pi * 8e9 * t + 0.3)
    assert judge(t, ref, ref, ripple, VDD)["locked"] == 1


# ---------------------------------------------------------------------------
# Edge errors, held cycles and the step trace
# ---------------------------------------------------------------------------
def test_cycle_errors_sign_and_size():
    ref = 1e-9 + PERIOD * np.arange(10)
    errors, counts = cycle_errors(ref, ref + 40e-12, PERIOD)
    assert errors == pytest.approx(np.full(10, 40e-12), abs=1e-15)
    assert np.all(counts == 1)
    errors, _ = cycle_errors(ref, ref - 15e-12, PERIOD)
    assert errors == pytest.approx(np.full(10, -15e-12), abs=1e-15)


def test_cycle_errors_count_slips():
    ref = 1e-9 + PERIOD * np.arange(10)
    fb = np.delete(ref + 5e-12, 4)
    _, counts = cycle_errors(ref, fb, PERIOD)
    assert counts[4] == 0 and counts[3] == 1
    fb = np.sort(np.append(ref + 5e-12, ref[6] + 1e-9))
    _, counts = cycle_errors(ref, fb, PERIOD)
    assert counts[6] == 2


def test_cycle_errors_refuse_garbled_edges():
    with pytest.raises(MeasureError):
        cycle_errors([1e-9, 0.5e-9], [1e-9], PERIOD)
    with pytest.raises(MeasureError):
        cycle_errors([1e-9], [], PERIOD)
    with pytest.raises(MeasureError):
        cycle_errors([1e-9], [np.nan], PERIOD)


def held_case(errors):
    ref = PERIOD * np.arange(1, len(errors) + 1)
    return held_before(ref, np.array(errors), np.ones(len(errors), int), ref[-1] + 1e-9)


def test_held_cycles_and_worst_either_order():
    early, late = [5e-12] * 12, [5e-12] * 9 + [20e-12] + [3e-12] * 2
    assert held_case(early) == (12, pytest.approx(5e-12))
    assert held_case(late)[1] == pytest.approx(20e-12)
    assert held_case(late[::-1])[1] == pytest.approx(20e-12)


def test_held_cycles_stop_at_a_bad_edge():
    held, worst = held_case([5e-12] * 6 + [-40e-12] + [5e-12] * 8)
    assert held == 8
    assert worst == pytest.approx(40e-12)


def test_held_cycles_need_ten_before_step():
    with pytest.raises(MeasureError):
        held_case([5e-12] * 9)


def test_trace_round_trip(tmp_path):
    ref = 1e-9 + PERIOD * np.arange(5)
    errors = np.array([10e-12, -200e-12, 30e-12, 0.0, -5e-12])
    write_trace(tmp_path / "trace.csv", ref, errors)
    edges, back = read_trace(tmp_path / "trace.csv")
    assert edges == pytest.approx(ref)
    assert back == pytest.approx(errors, abs=1e-17)


def test_trace_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_trace(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("ref_edge_s,error_s\n1e-9,oops\n9e-9,1e-12\n")
    with pytest.raises(MeasureError):
        read_trace(bad)
    bad.write_text("time,error\n1e-9,0\n9e-9,1e-12\n")
    with pytest.raises(MeasureError):
        read_trace(bad)


def test_bench_figures_read_and_judged():
    figures = bench_figures(CASES / "loop_log_locked.txt", ("locked", "cpu_s"))
    assert figures["locked"] == 1 and figures["mean_error_ps"] == pytest.approx(-19.5)
    assert bench_figures(CASES / "loop_log_unlocked.txt", ("locked",))["locked"] == 0


def test_bench_figures_missing_fail(tmp_path):
    with pytest.raises(MeasureError):
        bench_figures(CASES / "loop_log_failed.txt", ("locked",))
    with pytest.raises(MeasureError):
        bench_figures(tmp_path / "absent.log", ("locked",))


# ---------------------------------------------------------------------------
# Oscillator drift at fixed vctrl
# ---------------------------------------------------------------------------
GAIN = 200e6          # Hz/V
SETTLE = 0.3e-6       # vctrl's relaxation


def drift_run(ramp, lift=0.0, stop=0.2e-6):
    """Tank clock whose frequency ramps at fixed vctrl while vctrl relaxes by lift."""
    t = np.arange(0, stop, 10e-12)
    vctrl = 0.8 + lift * np.exp(-t / SETTLE)
    cycles = 4e9 * t + ramp * t ** 2 / 2 + GAIN * (0.8 * t + lift * SETTLE * (1 - np.exp(-t / SETTLE)))
    clock = VDD / 2 * (1 + np.sin(2 * np.pi * cycles))
    return {"time": t, "v(ck_div)": clock, "v(vctrl)": vctrl}


@pytest.mark.parametrize("ramp", [3e12, -3e12, 0.4e12])
def test_drift_sign_and_size(ramp):
    assert oscillator_drift(drift_run(ramp), VDD, GAIN, 40e-9) == pytest.approx(ramp, rel=0.02)


def test_drift_takes_out_vctrl():
    # 60 mV relaxing over 0.3 us moves the tank some 40 MHz/us on its own
    data = drift_run(1e12, lift=0.06)
    assert oscillator_drift(data, VDD, GAIN, 40e-9) == pytest.approx(1e12, rel=0.02)
    assert oscillator_drift(data, VDD, GAIN / 2, 40e-9) < -10e12


def test_drift_short_or_missing_fails():
    data = drift_run(1e12)
    with pytest.raises(MeasureError):
        oscillator_drift(data, VDD, GAIN, 0.19e-6)
    with pytest.raises(MeasureError):
        oscillator_drift({key: value for key, value in data.items() if key != "v(vctrl)"}, VDD, GAIN, 40e-9)
    with pytest.raises(MeasureError):
        oscillator_drift(data, VDD, float("nan"), 40e-9)
