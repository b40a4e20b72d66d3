# ---------------------------------------------------------------------------
# test_loop.py : loop bench end to end on the behavioural loop
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from intact.loopdeck import bias_nodes, pwl_clock, read_start, typical_header
from intact import loopstart
from intact.loopstart import Start, reference_edges, window_mean
from intact.measure import crossings
from intact.spice import SimulationError



def library():
    """The kit's model library; PDK_ROOT must be set, as it is for signoff."""
    return os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def bench(folder, *arguments, drift=None):
    (folder / "header.spice").write_text(f".lib {library()} tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text((ROOT / "circuits" / "loopfilter.spice").read_text())
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    environment.pop("INTACT_DRIFT", None)
    if drift is not None:
        environment["INTACT_DRIFT"] = drift
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), "--variant", "behavioural",
                           "--stop", "0.8e-6", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    figures = {}
    notes = []
    for line in done.stdout.splitlines():
        if line.startswith("# "):
            notes.append(line)
            continue
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr, notes


@pytest.fixture(scope="module")
def closed(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("closed"))


def test_closed_loop_locks(closed):
    code, figures, error, notes = closed
    assert code == 0, error
    assert figures["locked"] == 1
    assert abs(figures["mean_error_ps"]) < 10


def test_drift_twin_left_out_unless_asked(closed):
    code, figures, error, notes = closed
    assert code == 0, error
    assert "drift_mhz_us" not in figures
    assert any("drift twin not run" in note and "INTACT_DRIFT=1" in note for note in notes)


def test_pump_off_is_not_locked(tmp_path):
    code, figures, error, notes = bench(tmp_path, "--pump-off", drift="1")
    assert code == 0, error
    assert figures["locked"] == 0
    # the 200 ps reference step stays uncorrected, so the feedback leads
    assert figures["mean_error_ps"] == pytest.approx(-200, abs=30)
    # asked for, the twin prints its figure and no note
    assert figures["drift_mhz_us"] >= 0
    assert not any("drift twin" in note for note in notes)


@pytest.mark.parametrize("choice", ["yes", "2", ""])
def test_garbled_drift_choice_fails(tmp_path, choice):
    code, figures, error, notes = bench(tmp_path, drift=choice)
    assert code != 0
    assert figures == {} and notes == []
    assert "INTACT_DRIFT" in error


def test_drift_asked_reads_zero_or_one(monkeypatch):
    monkeypatch.delenv("INTACT_DRIFT", raising=False)
    assert loopstart.drift_asked() is False
    monkeypatch.setenv("INTACT_DRIFT", "0")
    assert loopstart.drift_asked() is False
    monkeypatch.setenv("INTACT_DRIFT", "1")
    assert loopstart.drift_asked() is True
    monkeypatch.setenv("INTACT_DRIFT", "true")
    with pytest.raises(ValueError):
        loopstart.drift_asked()


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "header.spice").write_text(f".lib {library()} tt\n.param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), "--variant", "behavioural"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert done.stdout.strip() == ""


# ---------------------------------------------------------------------------
# Start from the typical corner
# ---------------------------------------------------------------------------
CASES = ROOT / "tests" / "cases"
KIT = "$PDK_ROOT/sky130A/libs.tech/combined"
SLOW_HEADER = "\n".join([
    "* ss",
    f".include {KIT}/continuous/parameters_fet_ss.spice",
    f".include {KIT}/continuous/parameters_res_high.spice",
    f".include {KIT}/continuous/parameters_cap_high.spice",
    f".include {KIT}/continuous/models_fet.spice",
    f".include {KIT}/corners/ss.spice",
    f".include {KIT}/corners/ss/specialized_cells.spice",
    f".include {KIT}/rescap/res_high__cap_high.spice",
    f".include {KIT}/rescap/res_high__cap_high__lin.spice",
    ".temp 125",
    ".param vdd=1.71",
])


def test_typical_header_from_slow():
    text = typical_header(SLOW_HEADER)
    for part in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "corners/tt.spice",
                 "corners/tt/specialized_cells", "res_typical__cap_typical.spice",
                 "res_typical__cap_typical__lin.spice", ".temp 27", ".param vdd=1.8"):
        assert part in text
    assert "ss" not in text.replace("* ss", "") and "high" not in text


def test_typical_header_refuses_a_stranger():
    with pytest.raises(ValueError):
        typical_header(SLOW_HEADER.replace("corners/ss.spice", "nokit.spice"))


def test_start_scaled_and_filtered():
    deck = "vsupply vdd 0 {vdd}\nvrefsrc refsrc 0 0\nrrefsrc refsrc clk_ref 50\n"
    start = read_start(CASES / "start_small_ascii_raw.txt", deck, 1.71)
    assert start == {"vctrl": pytest.approx(0.9 * 1.71 / 1.8), "xbias.nbeta": pytest.approx(0.63 * 0.95)}


def test_start_garbled_fails(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text((CASES / "start_small_ascii_raw.txt").read_text().replace("No. Variables: 7", "No. Variables: 9"))
    with pytest.raises(ValueError):
        read_start(bad, "", 1.8)
    bad.write_text("Title: nothing\n")
    with pytest.raises(ValueError):
        read_start(bad, "", 1.8)


# ---------------------------------------------------------------------------
# Corner bias and the main run's reference
# ---------------------------------------------------------------------------
def test_bias_nodes_kept_and_dropped():
    solution = {"vb": 1.26, "xbias.pvb": 1.11, "xbias.ncas": 0.4, "vbl": 0.945,
                "xvaractor.gpl": 0.945, "xvaractor.xvpl.p2": 0.7, "xvaractor.xvpl.cg_int1": 0.0,
                "xbias.xm1#dbody": 0.3, "ivco": 1.1, "xpump.ds": 0.8}
    assert bias_nodes(solution) == {"vb": 1.26, "xbias.pvb": 1.11, "vbl": 0.945,
                                    "xvaractor.gpl": 0.945}


def test_bias_nodes_need_vb_and_vbl():
    with pytest.raises(ValueError):
        bias_nodes({"vb": 1.26, "xbias.pvb": 1.11})
    with pytest.raises(ValueError):
        bias_nodes({"vbl": 0.945})


def test_window_mean_of_a_ripple():
    time = np.linspace(0, 10e-9, 10001)
    data = {"time": time, "v(vb)": 1.2 + 0.3 * np.sin(2 * np.pi * 4e9 * time) + 1e6 * time}
    # 4 ns hold sixteen whole cycles, and the ramp adds its midpoint
    assert window_mean(data, "v(vb)", (2e-9, 6e-9)) == pytest.approx(1.2 + 4e-3, abs=2e-4)
    with pytest.raises(SimulationError):
        window_mean(data, "v(vb)", (20e-9, 30e-9))


def start_with(edges):
    return Start(variant="transistor", band=11, nsel=0, ratio=32, vctrl=0.8, fit=None,
                 fb_edges=np.array(edges), ref_delay=0.1e-9)


def test_reference_follows_the_divider_then_a_grid():
    edges = reference_edges(start_with([1.3e-9, 9.2e-9, 17.15e-9, 25.1e-9, 33.1e-9]), 60e-9)
    assert edges[:4] == pytest.approx([1.2e-9, 9.1e-9, 17.05e-9, 25.0e-9])
    assert np.diff(edges[4:]) == pytest.approx(np.full(len(edges) - 5, 8e-9))
    assert edges[4] == pytest.approx(33.0e-9)


def test_reference_edges_of_a_shorter_run_are_the_longer_run_s_first():
    start = start_with([1.3e-9, 9.2e-9, 17.15e-9, 25.1e-9, 33.1e-9])
    short = reference_edges(start, 130e-9)
    assert short == reference_edges(start, 2e-6)[:len(short)]
    assert short[-1] < 130e-9 <= short[-1] + 8e-9


def test_reference_skips_an_edge_it_cannot_meet():
    edges = reference_edges(start_with([0.12e-9, 2.1e-9, 10.05e-9, 25.1e-9, 33.1e-9]), 45e-9)
    assert edges[0] == pytest.approx(2.0e-9)


def test_reference_needs_a_settled_edge():
    with pytest.raises(SimulationError):
        reference_edges(start_with([1.3e-9, 9.2e-9]), 60e-9)


def test_close_reference_edges_both_rise():
    text = pwl_clock([1.5e-9, 3.5e-9, 11.5e-9], 1.8)
    numbers = [float(word) for word in text.split()]
    time, level = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(time) > 0)
    rises = crossings(time, level, 0.9, "rise")
    assert rises == pytest.approx([1.5e-9, 3.5e-9, 11.5e-9], abs=1e-13)


# ---------------------------------------------------------------------------
# Step fallbacks
# ---------------------------------------------------------------------------
def test_kept_runs_once_for_each_key_and_hands_out_copies():
    calls = []

    def make():
        calls.append(1)
        return {"vb": 1.3}

    first = loopstart.kept(make, "test_kept", "a")
    first["vb"] = 0.0
    assert loopstart.kept(make, "test_kept", "a") == {"vb": 1.3}
    assert loopstart.kept(make, "test_kept", "b") == {"vb": 1.3}
    assert len(calls) == 2


def test_retried_walks_the_steps_in_order():
    seen = []

    def run(step):
        seen.append(step)
        if step > 5.5e-12:
            raise SimulationError("stalled")
        return step

    assert loopstart.retried(run) == 5e-12
    assert seen == [6.5e-12, 6e-12, 5e-12]


def test_retried_stops_at_the_first_step_that_runs():
    seen = []
    assert loopstart.retried(lambda step: seen.append(step) or step) == 6.5e-12
    assert seen == [6.5e-12]


def test_retried_raises_when_every_step_fails():
    def run(step):
        raise SimulationError("stalled")

    with pytest.raises(SimulationError):
        loopstart.retried(run)
