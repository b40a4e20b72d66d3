# ---------------------------------------------------------------------------
# test_measure.py : edge and frequency measurement
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from intact.measure import MeasureError, crossings, frequency


def square(t, period, delay=0.0, vdd=1.8, edge=20e-12):
    phase = np.mod(t - delay, period) / period
    ramp = np.clip((phase * period) / edge, 0, 1) - np.clip((phase * period - period / 2) / edge, 0, 1)
    return vdd * ramp


def test_frequency_known_sine():
    t = np.linspace(0, 10e-9, 20001)
    assert frequency(t, np.sin(2 * np.pi * 4e9 * t), 0.0) == pytest.approx(4e9, rel=1e-4)


def test_frequency_not_half_or_double():
    t = np.linspace(0, 20e-9, 40001)
    measured = frequency(t, np.sin(2 * np.pi * 2e9 * t), 0.0)
    assert measured == pytest.approx(2e9, rel=1e-3)


def test_rise_and_fall_are_not_swapped():
    t = np.linspace(0, 4e-9, 4001)
    wave = square(t, 2e-9, delay=0.5e-9)
    rises = crossings(t, wave, 0.9, "rise")
    falls = crossings(t, wave, 0.9, "fall")
    assert rises[0] == pytest.approx(0.5e-9 + 10e-12, abs=2e-12)
    assert falls[0] == pytest.approx(1.5e-9 + 10e-12, abs=2e-12)


def test_unknown_edge_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        crossings(t, t, 0.5, "both")


def test_garbled_input_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        crossings(t, np.full(11, np.nan), 0.5)
    with pytest.raises(MeasureError):
        crossings(t[::-1], t, 0.5)
    with pytest.raises(MeasureError):
        crossings(t, t[:5], 0.5)


def test_too_few_edges_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        frequency(t, np.sin(2 * np.pi * 1e9 * t), 0.0)
