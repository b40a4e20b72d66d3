# ---------------------------------------------------------------------------
# test_cycles.py : divider count and correction sign on known edges
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from intact.cycles import charge_levels, corrects, divider_counts, worst_count
from intact.measure import MeasureError

TANK = 0.25e-9


def edges_of(counts, start=0.1e-9):
    """Clock edges and the feedback edges that close each count."""
    clock = start + TANK * np.arange(sum(counts) + 3)
    fb = clock[np.concatenate(([1], 1 + np.cumsum(counts)))] + 0.05e-9
    return clock, fb


def test_counts_of_a_clean_divider():
    clock, fb = edges_of([32] * 10)
    assert list(divider_counts(clock, fb)) == [32] * 10


def test_a_miscount_shows_either_way():
    for wrong in (31, 33):
        counts = [32] * 10
        counts[6] = wrong
        clock, fb = edges_of(counts)
        measured = divider_counts(clock, fb)
        assert worst_count(measured, 32) == wrong


def test_delay_that_wanders_across_a_clock_edge_is_no_miscount():
    clock, fb = edges_of([32] * 10)
    fb = fb - 0.05e-9 + np.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1]) * 8e-12
    assert list(divider_counts(clock, fb)) == [32] * 10
    counts = [32] * 10
    counts[3] = 33
    clock, fb = edges_of(counts)
    fb = fb - 0.05e-9 + np.array([1, -1, 1, -1, 1, -1, 1, -1, 1, -1, 1]) * 8e-12
    assert worst_count(divider_counts(clock, fb), 32) == 33


def test_worst_count_either_order():
    assert worst_count([32, 30, 33], 32) == 30
    assert worst_count([33, 30, 32], 32) == 30
    assert worst_count([31, 31, 31], 31) == 31


def test_garbled_edges_fail():
    clock, fb = edges_of([32] * 3)
    with pytest.raises(MeasureError):
        divider_counts(clock, fb[:1])
    with pytest.raises(MeasureError):
        divider_counts(clock[::-1], fb)
    with pytest.raises(MeasureError):
        divider_counts(clock[40:], fb)
    with pytest.raises(MeasureError):
        worst_count([], 32)


def run_of(errors_ps, steps_mv):
    levels = 0.8 + np.concatenate(([0.0], np.cumsum(steps_mv))) * 1e-3
    return np.array(errors_ps) * 1e-12, levels


def test_lead_met_by_falling_filter():
    errors, levels = run_of([0, -150, -120, -95, 0], [0, -3, -2.5, -2, 0])
    assert corrects(errors, levels, 1, 3, -1)


def test_lag_met_by_rising_filter():
    errors, levels = run_of([0, 160, 190, 200, 0], [0, 3, 3.5, 3.8, 0])
    assert corrects(errors, levels, 1, 3, 1)


def test_wrong_sign_of_charge_fails():
    errors, levels = run_of([0, -150, -120, -95, 0], [0, 3, 2.5, 2, 0])
    assert not corrects(errors, levels, 1, 3, -1)
    errors, levels = run_of([0, 160, 130, 100, 0], [0, -3, -2.5, -2, 0])
    assert not corrects(errors, levels, 1, 3, 1)


def test_too_little_charge_fails():
    errors, levels = run_of([0, -150, -140, -130, 0], [0, -0.1, 0.0, -0.1, 0])
    assert not corrects(errors, levels, 1, 3, -1)


def test_swapped_or_small_offset_fails():
    errors, levels = run_of([0, 150, 120, 95, 0], [0, -3, -2.5, -2, 0])
    assert not corrects(errors, levels, 1, 3, -1)
    errors, levels = run_of([0, -30, -20, -10, 0], [0, -3, -2.5, -2, 0])
    assert not corrects(errors, levels, 1, 3, -1)


def test_span_outside_the_run_fails():
    errors, levels = run_of([0, -150, -120], [0, -3])
    with pytest.raises(MeasureError):
        corrects(errors, levels, 1, 2, -1)
    with pytest.raises(MeasureError):
        corrects(errors, levels, 2, 1, -1)


# ---------------------------------------------------------------------------
# Bench on the behavioural loop
# ---------------------------------------------------------------------------


def library():
    """The kit's model library; PDK_ROOT must be set, as it is for signoff."""
    return os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def bench(folder, *arguments):
    (folder / "header.spice").write_text(f".lib {library()} tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text((ROOT / "circuits" / "loopfilter.spice").read_text())
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       INTACT_NSEL="0")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "cycles.py"), "--variant", "behavioural",
                           *arguments], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_behavioural_loop_counts_and_corrects(tmp_path):
    code, figures, error = bench(tmp_path)
    assert code == 0, error
    assert figures["count"] == 32
    assert figures["correction"] == 1
    assert figures["lead_start_ps"] < -100 and figures["lag_start_ps"] > 100


def test_pump_off_corrects_nothing(tmp_path):
    code, figures, error = bench(tmp_path, "--pump-off")
    assert code == 0, error
    assert figures["count"] == 32
    assert figures["correction"] == 0



def filter_run(charges_fc, c1=19e-12, c2=0.9e-12, r=10e3):
    """vint and vctrl of a two-capacitor filter given a charge at each reference edge."""
    step = 5e-12
    time = np.arange(0, (len(charges_fc) + 1) * 8e-9, step)
    edges = 1e-9 + 8e-9 * np.arange(len(charges_fc))
    vint, vctrl = np.empty_like(time), np.empty_like(time)
    a, b = 0.8, 0.8
    kick = {int(round(edge / step)): charge * 1e-15 for edge, charge in zip(edges, charges_fc)}
    for index in range(time.size):
        b += kick.get(index, 0.0) / c2
        current = (b - a) / r
        a += current * step / c1
        b -= current * step / c2
        vint[index], vctrl[index] = a, b
    return time, vint, vctrl, edges


def test_charge_levels_weigh_both_capacitors():
    charges = [0, 0, 40, 40, -30, -30, -30, 0, 0]
    time, vint, vctrl, edges = filter_run(charges)
    levels, ratio = charge_levels(time, vint, vctrl, edges)
    assert ratio == pytest.approx(0.9 / 19, rel=0.1)
    steps = np.diff(levels) * 19e-12 * 1e15
    assert steps == pytest.approx(charges[:-1], abs=3)


def test_charge_levels_of_a_quiet_run_are_flat():
    time, vint, vctrl, edges = filter_run([0] * 6)
    levels, ratio = charge_levels(time, vint, vctrl, edges)
    assert ratio == 0.0
    assert np.ptp(levels) < 1e-6


def test_charge_levels_refuse_a_wrong_ratio():
    time, vint, vctrl, edges = filter_run([0, 40, 40, -30, -30, 0])
    with pytest.raises(MeasureError):
        charge_levels(time, vint, vint + (vint - vctrl), edges)
    with pytest.raises(MeasureError):
        charge_levels(time, vint, vctrl, [])
