# ---------------------------------------------------------------------------
# test_lock.py : lock judgement on waveforms with known answers
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from intact.lock import judge
from intact.measure import MeasureError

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
