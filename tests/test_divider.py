# ---------------------------------------------------------------------------
# test_divider.py : cycle counting, bisection and mc margin of the divider bench
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "divider.py"
spec = importlib.util.spec_from_file_location("divider_bench", BENCH)
divider = importlib.util.module_from_spec(spec)
spec.loader.exec_module(divider)

FREQ = 4.0e9
VDD = 1.8


# ---------------------------------------------------------------- waveforms
def waveforms(periods, latency=0.37, samples=40):
    """Drive sine and an fb square wave whose rising edges follow the given periods.

    periods are in input cycles; latency is the fb edge's delay in input cycles.
    """
    cycles = sum(periods) + latency + 10
    time_s = np.arange(int(cycles * samples)) / (samples * FREQ)
    drive = 1.25 * np.sin(2 * np.pi * FREQ * time_s)
    rises = 4 + latency + np.concatenate([[0.0], np.cumsum(periods)])
    fb = np.zeros_like(time_s)
    phase = time_s * FREQ
    for first, width in zip(rises, 0.5 * np.append(periods, periods[-1])):
        fb[(phase >= first) & (phase < first + width)] = VDD
    return time_s, drive, fb


# ---------------------------------------------------------------- counting
def test_counts_thirty_two():
    counts = divider.frame_counts(*waveforms([32, 32, 32]), 0.5 * VDD)
    assert counts == [32, 32, 32]
    assert divider.counts_correctly(counts, 32)
    assert not divider.counts_correctly(counts, 31)
    assert not divider.counts_correctly(counts, 16)


def test_swallowed_cycle_is_told_apart():
    clean = divider.frame_counts(*waveforms([32, 32, 32, 32]), 0.5 * VDD)
    swallowed = divider.frame_counts(*waveforms([32, 31, 32, 32]), 0.5 * VDD)
    assert clean == [32, 32, 32, 32]
    assert swallowed == [32, 31, 32, 32]
    assert divider.counts_correctly(clean, 32)
    assert not divider.counts_correctly(swallowed, 32)


def test_counts_thirty_one_and_an_extra_cycle():
    assert divider.frame_counts(*waveforms([31, 31, 31]), 0.5 * VDD) == [31, 31, 31]
    assert divider.frame_counts(*waveforms([31, 32, 31]), 0.5 * VDD) == [31, 32, 31]


@pytest.mark.parametrize("latency", [0.0, 0.02, 0.5, 0.98, 3.0])
def test_latency_on_an_input_edge_splits_no_cycle(latency):
    counts = divider.frame_counts(*waveforms([32, 32, 32], latency), 0.5 * VDD)
    assert counts == [32, 32, 32]


def test_start_leaves_out_early_edges():
    time_s, drive, fb = waveforms([20, 32, 32, 32])
    counts = divider.frame_counts(time_s, drive, fb, 0.5 * VDD, start=14 / FREQ)
    assert counts == [32, 32, 32]


def test_too_few_periods_fail():
    counts = divider.frame_counts(*waveforms([32, 32]), 0.5 * VDD)
    assert counts == [32, 32]
    assert not divider.counts_correctly(counts, 32)
    assert divider.counts_correctly(counts, 32, frames=2)


def test_missing_feedback_gives_no_counts():
    time_s, drive, fb = waveforms([32, 32, 32])
    counts = divider.frame_counts(time_s, drive, np.full_like(fb, VDD), 0.5 * VDD)
    assert counts == []
    assert not divider.counts_correctly(counts, 32)


def test_garbled_drive_fails():
    time_s, drive, fb = waveforms([32, 32, 32])
    chirp = np.sin(2 * np.pi * FREQ * time_s * (1 + time_s / time_s[-1]))
    with pytest.raises(divider.CountError):
        divider.frame_counts(time_s, chirp, fb, 0.5 * VDD)
    with pytest.raises(divider.CountError):
        divider.frame_counts(time_s, np.zeros_like(drive), fb, 0.5 * VDD)
    broken = drive.copy()
    broken[100] = np.nan
    with pytest.raises(divider.CountError):
        divider.frame_counts(time_s, broken, fb, 0.5 * VDD)
    with pytest.raises(divider.CountError):
        divider.frame_counts(time_s[:-1], drive, fb, 0.5 * VDD)


# ---------------------------------------------------------------- bisection
def counting_oracle(limit):
    calls = []

    def passes(ghz):
        calls.append(ghz)
        return ghz <= limit
    return passes, calls


def test_bisection_closes_on_the_limit():
    passes, calls = counting_oracle(5.123)
    found = divider.bisect(passes, 3.0, 8.0, 7)
    assert 5.123 - 5.0 / 2**7 < found <= 5.123
    assert len(calls) == 7


def test_bisection_never_passes_high():
    passes, calls = counting_oracle(9.0)
    found = divider.bisect(passes, 3.0, 8.0, 7)
    assert found == pytest.approx(8.0 - 5.0 / 2**7)
    assert len(calls) == 7


def test_bisection_below_the_range():
    passes, calls = counting_oracle(2.5)
    assert divider.bisect(passes, 3.0, 8.0, 7) is None
    assert calls[-1] == 3.0


def test_bisection_just_above_low():
    passes, _ = counting_oracle(3.01)
    assert divider.bisect(passes, 3.0, 8.0, 7) == 3.0


def test_bisection_rejects_bad_range():
    passes, _ = counting_oracle(5.0)
    with pytest.raises(ValueError):
        divider.bisect(passes, 8.0, 3.0, 7)
    with pytest.raises(ValueError):
        divider.bisect(passes, 3.0, 8.0, 0)


# ---------------------------------------------------------------- mc margin
LATENCY = 100e-12


def margin_case(delays):
    """Core edges every four cycles, q4 rising LATENCY later, mc settling delays[k] after
    the k-th q4 rise."""
    period = 1 / FREQ
    time_s = np.arange(0, 48 * period, period / 50)
    phase = time_s * FREQ
    ck = np.where(phase % 1.0 < 0.5, VDD, 0.0)
    decisions = [2 * period + 4 * period * k for k in range(11)]
    a = np.zeros_like(time_s)
    q4 = np.zeros_like(time_s)
    for decision in decisions:
        a[(time_s >= decision - 2 * period + 50e-12) & (time_s < decision + 50e-12)] = VDD
        q4[(time_s >= decision + LATENCY) & (time_s < decision + LATENCY + 2 * period)] = VDD
    mc = np.zeros_like(time_s)
    level = 0.0
    for decision, delay in zip(decisions, delays):
        level = VDD - level
        mc[time_s >= decision + LATENCY + delay] = level
    return {"time": time_s, "v(ck_div)": ck, "v(xpresc.a)": a, "v(q4)": q4, "v(mc)": mc}


@pytest.mark.parametrize("delays", [(150e-12, 300e-12), (300e-12, 150e-12)])
def test_mc_margin_takes_the_worst_edge(delays):
    margin = divider.mc_margin(margin_case(delays), VDD)
    assert margin == pytest.approx(4 / FREQ - LATENCY - max(delays), abs=10e-12)


def test_late_mc_gives_a_negative_margin():
    late = 4 / FREQ - LATENCY + 30e-12
    margin = divider.mc_margin(margin_case((150e-12, late)), VDD)
    assert margin == pytest.approx(-30e-12, abs=10e-12)


def test_mc_margin_needs_an_mc_edge():
    case = margin_case(())
    with pytest.raises(divider.CountError):
        divider.mc_margin(case, VDD)


# ---------------------------------------------------------------- verdict
def test_verdict_passes_on_enough_periods():
    assert divider.verdict([32, 32, 32], 32, 0.2) is True
    assert divider.verdict([31, 31, 31], 32, 0.2) is False


def test_verdict_fails_at_once_on_a_wrong_period():
    assert divider.verdict([32, 40], 32, 0.2) is False
    assert divider.verdict([33], 32, 0.2) is False


def test_verdict_waits_then_fails_when_fb_stops():
    assert divider.verdict([32], 32, 0.5) is None
    assert divider.verdict([], 32, 1.0) is None
    assert divider.verdict([], 32, 2.0) is False
    assert divider.verdict([32, 32], 32, 2.0) is False
