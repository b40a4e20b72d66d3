# ---------------------------------------------------------------------------
# test_startup.py : standby and bias start measures on known waveforms
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from intact import loopdeck, startup
from intact.startup import StartupError

VDD = 1.8
TAU = 0.1e-6


# ---------------------------------------------------------------- synthetic run
def run(tau=(TAU, TAU, TAU, TAU), standby=20e-6, injector=0.05e-6, branch=10e-6, levels=(0.0, 0.0, 0.0)):
    """Columns of a run: a flat standby current, then each output rising exponentially."""
    time = np.linspace(0.0, startup.STOP, 31001)
    after = np.clip(time - startup.BIAS_ON_AT, 0.0, None)
    data = {"time": time}
    supply = np.where(time < startup.BIAS_ON_AT, standby, 1e-3)
    # a reference edge's charge, which cancels over a whole cycle
    supply = supply + 1e-4 * np.sin(2 * math.pi * time / startup.REF_PERIOD)
    data["i(vsupply)"] = -supply
    finals = {"icp": -45e-6, "ivco": -100e-6, "vb": 1.34, "vbl": 1.0}
    for node, constant in zip(startup.OUTPUTS, tau):
        data[startup.CURRENTS.get(node, f"v({node})")] = finals[node] * (1 - np.exp(-after / constant))
    for node, level in zip(startup.LEVELS, levels):
        data[f"v({node})"] = np.full_like(time, level)
    data["inj"] = np.full_like(time, injector)
    data["branch"] = np.full_like(time, branch)
    return data


def figures(data):
    return startup.figures(data, VDD, "inj", "branch")


# ---------------------------------------------------------------- standby window
def test_standby_current_and_levels():
    result, _ = figures(run(standby=20e-6, levels=(0.0, 0.1, 1.8)))
    assert result["standby_ua"] == pytest.approx(20.0, abs=0.05)
    assert result["clk_out_p_v"] == pytest.approx(0.0, abs=1e-9)
    assert result["clk_out_n_v"] == pytest.approx(0.1)
    assert result["ck_div_v"] == pytest.approx(1.8)


def test_standby_current_is_drawn_not_returned():
    data = run(standby=30e-6)
    data["i(vsupply)"] = -data["i(vsupply)"]
    result, _ = figures(data)
    assert result["standby_ua"] == pytest.approx(-30.0, abs=0.05)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1, 101)
    assert startup.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(StartupError):
        startup.window_mean(time, time, 0.5, 1.5)


# ---------------------------------------------------------------- settling
def test_settling_of_an_exponential():
    # 1 % of a step is reached after ln(100) time constants
    result, slowest = figures(run())
    assert result["settle_us"] == pytest.approx(1e6 * TAU * math.log(100), rel=0.01)
    assert result["injector_pct"] == pytest.approx(0.5)
    assert result["branch_ua"] == pytest.approx(10.0)


@pytest.mark.parametrize("order", [(TAU, 2 * TAU, TAU, TAU), (TAU, TAU, TAU, 2 * TAU)])
def test_slowest_output_sets_the_figure(order):
    result, slowest = figures(run(tau=order))
    assert result["settle_us"] == pytest.approx(1e6 * 2 * TAU * math.log(100), rel=0.01)
    assert slowest == startup.OUTPUTS[order.index(2 * TAU)]


def test_falling_output_settles_as_a_rising_one():
    time = np.linspace(0, 2e-6, 20001)
    falling = 1.0 + np.exp(-np.clip(time - 0.1e-6, 0, None) / TAU)
    rising = 1.0 - 0.5 * np.exp(-np.clip(time - 0.1e-6, 0, None) / TAU)
    # 1 % of 1.0 is reached after ln(100) and ln(50) time constants
    assert startup.settling_time(time, falling, 0.1e-6) == pytest.approx(TAU * math.log(100), rel=0.01)
    assert startup.settling_time(time, rising, 0.1e-6) == pytest.approx(TAU * math.log(50), rel=0.01)


def test_an_output_still_moving_fails():
    with pytest.raises(StartupError, match="not its final value"):
        figures(run(tau=(TAU, TAU, 0.5e-6, TAU)))


def test_tail_drift_of_a_slow_ramp():
    time = np.linspace(0, 3e-6, 3001)
    value = 1.0 + 0.01 * time / 3e-6
    # final 1 + 0.01 * 2.9 / 3, farthest point 1 + 0.01 * 2 / 3 at the start of the span
    drift = startup.tail_drift(time, value, span=1e-6, final_span=0.2e-6)
    assert drift == pytest.approx(0.003 / (1 + 0.01 * 2.9 / 3), rel=1e-3)


def test_an_output_never_leaving_its_band_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(StartupError):
        startup.settling_time(time, np.ones_like(time), 0.1e-6)


# ---------------------------------------------------------------- injector
def test_injector_is_a_share_of_the_branch():
    for injector, branch, share in ((0.1e-6, 10e-6, 1.0), (10e-6, 0.1e-6, 10000.0)):
        result, _ = figures(run(injector=injector, branch=branch))
        assert result["injector_pct"] == pytest.approx(share)


def test_dead_branch_fails():
    with pytest.raises(StartupError):
        figures(run(branch=0.0))


# ---------------------------------------------------------------- inputs
def test_short_run_fails():
    data = run()
    keep = data["time"] < 0.5 * startup.STOP
    with pytest.raises(StartupError):
        figures({name: wave[keep] for name, wave in data.items()})


def test_missing_column_fails():
    data = run()
    del data["v(vb)"]
    with pytest.raises(KeyError):
        figures(data)


def test_garbled_wave_fails():
    data = run()
    data["v(vbl)"][500] = np.nan
    with pytest.raises(StartupError):
        figures(data)


def test_load_names_a_missing_column(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time v(vb)\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(StartupError, match="lacks v\\(vbl\\)"):
        startup.load(path, ["v(vb)", "v(vbl)"])


def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(StartupError):
        startup.load(tmp_path / "absent.txt", ["v(vb)"])


# ---------------------------------------------------------------- netlist
CELLS = """
.subckt bias en ivco icp vb vbl vdd vss
xbn1  nbeta  nbeta  vss    vss  sky130_fd_pr__nfet_01v8      w=4    l=4   $ K = 1
xsui  pbeta  start  nbeta  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.5  l=0.5
.ends bias
.subckt other a vss
xsui  a a vss vss  sky130_fd_pr__pfet_01v8 w=1 l=1
.ends other
"""


def test_device_model_reads_the_right_cell():
    assert startup.device_model(CELLS, "bias", "xsui") == "sky130_fd_pr__nfet_01v8_lvt"
    assert startup.device_model(CELLS, "bias", "xbn1") == "sky130_fd_pr__nfet_01v8"
    assert startup.drain_current("xbias.xsui", "sky130_fd_pr__nfet_01v8_lvt") == \
        "@m.xbias.xsui.msky130_fd_pr__nfet_01v8_lvt[id]"


def test_device_model_of_an_absent_device_fails():
    with pytest.raises(StartupError):
        startup.device_model(CELLS, "bias", "xmissing")
    with pytest.raises(StartupError):
        startup.device_model(CELLS.replace("sky130_fd_pr__nfet_01v8_lvt", "nmos"), "bias", "xsui")


# ---------------------------------------------------------------- top level
def test_prescaler_rail_is_switched_by_en_div():
    body, _, _ = loopdeck.netlist("transistor", loopdeck.Fit())
    lines = {line.split()[0]: line.split() for line in body}
    switch, presc = lines["xdivsw"], lines["xpresc"]
    assert switch[1] == "en_div" and switch[-1] == "div_switch"
    assert presc[5] == switch[4] and presc[5] != "vdd"
    assert switch[2:4] == presc[3:5]


def test_stand_in_divider_drops_the_switch():
    body, _, _ = loopdeck.netlist("detector", loopdeck.Fit())
    names = {line.split()[0] for line in body}
    assert not names & {"xdivsw", "xpresc", "xswallow", "xpcount"}
