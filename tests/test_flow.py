# ---------------------------------------------------------------------------
# test_flow.py : flow metrics and per-corner slack from known reports
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from intact import flow
from intact.flow import (FlowError, corner_script, parse_corners, parse_modulus, parse_power,
                         power_script, read_finish, read_route, standby_current, worst_of_corners)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- 6_report.json
def test_clean_finish():
    assert read_finish(CASES / "report_clean.json") == {
        "setup_slack_ns": 0.83592,
        "hold_slack_ns": 0.137946,
        "cell_area_um2": 7764.95,
        "cells": 834,
    }


def test_negative_slack_keeps_its_sign():
    finish = read_finish(CASES / "report_negative.json")
    assert finish["setup_slack_ns"] == pytest.approx(-0.412)
    assert finish["hold_slack_ns"] == pytest.approx(0.0521)


def test_missing_field_fails():
    with pytest.raises(FlowError, match="lacks finish__timing__hold__ws"):
        read_finish(CASES / "report_missing_field.json")


def test_garbled_value_fails():
    with pytest.raises(FlowError, match="not a number"):
        read_finish(CASES / "report_garbled.json")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read_finish(tmp_path / "6_report.json")


def test_report_that_is_not_json_fails(tmp_path):
    broken = tmp_path / "6_report.json"
    broken.write_text(text("report_clean.json")[:200])
    with pytest.raises(FlowError, match="not JSON"):
        read_finish(broken)


# ---------------------------------------------------------------- 5_2_route.json
def test_clean_route():
    assert read_route(CASES / "route_clean.json") == 0


def test_route_adds_drc_errors_and_antenna_nets():
    assert read_route(CASES / "route_violations.json") == 5


def test_route_count_must_be_whole(tmp_path):
    half = tmp_path / "5_2_route.json"
    half.write_text(text("route_clean.json").replace(
        '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 2.5'))
    with pytest.raises(FlowError, match="not a count"):
        read_route(half)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read_route(tmp_path / "5_2_route.json")


# ---------------------------------------------------------------- per-corner slack
def test_slow_setup_and_fast_hold_are_worst():
    corners = parse_corners(text("corners_slow_worst.log"))
    assert corners[("slow", "max")] == 0.8359
    assert corners[("fast", "min")] == 0.1491
    assert worst_of_corners(corners) == {"setup_slack_ns": 0.8359, "hold_slack_ns": 0.1491}


def test_fast_setup_and_slow_hold_are_worst():
    corners = parse_corners(text("corners_fast_worst.log"))
    assert worst_of_corners(corners) == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.042}


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unread slack"):
        parse_corners(text("corners_garbled.log"))


def test_missing_scene_fails():
    with pytest.raises(FlowError, match="no report for scene fast min"):
        parse_corners(text("corners_missing_scene.log"))


def test_scene_without_groups_fails():
    empty = text("corners_slow_worst.log").split("== scene fast min")[0] + "== scene fast min\nNo paths found.\n"
    with pytest.raises(FlowError, match="unread line"):
        parse_corners(empty)
    bare = text("corners_slow_worst.log").split("== scene fast min")[0] + "== scene fast min\n"
    with pytest.raises(FlowError, match="no path group"):
        parse_corners(bare)


def test_repeated_scene_fails():
    sections = text("corners_slow_worst.log").split("== scene slow max", 1)[1]
    with pytest.raises(FlowError, match="twice"):
        parse_corners(("== scene slow max" + sections) * 2)


def test_corner_script_reads_each_liberty_and_scene():
    script = corner_script("/results", "/lib")
    assert "read_liberty -corner slow /lib/sky130_fd_sc_hd__ss_100C_1v60.lib" in script
    assert "read_liberty -corner fast /lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" in script
    for corner in ("slow", "fast"):
        for delay in ("max", "min"):
            assert f"-path_delay {delay} -scenes {corner} " in script


def test_group_name_with_a_space():
    report = "== scene slow max\nGroup  Slack\n-----\ngated clock   5.8112\nclk_ctl   0.8080\n"
    for corner, delay in (("slow", "min"), ("fast", "max"), ("fast", "min")):
        report += f"== scene {corner} {delay}\ngated clock   1.5\nclk_ctl   2.5\n"
    assert parse_corners(report)[("slow", "max")] == 0.808
    assert parse_corners(report)[("fast", "min")] == 1.5


# ---------------------------------------------------------------- modulus port
def test_modulus_times_of_both_corners():
    assert parse_modulus(text("corners_modulus.log")) == {"slow": 3.0785, "fast": 0.7922}


def test_modulus_sections_leave_the_scenes_alone():
    corners = parse_corners(text("corners_modulus.log"))
    assert corners[("slow", "max")] == -1.7116
    assert corners[("fast", "min")] == 0.1183


def test_corner_script_reports_the_modulus_port():
    script = corner_script("/results", "/lib")
    assert 'puts "== modulus slow max"' in script
    assert 'puts "== modulus fast min"' in script
    assert "-path_delay max -from [get_clocks fb] -to [get_ports {modulus[*]}] -scenes slow" in script
    assert "-path_delay min -from [get_clocks fb] -to [get_ports {modulus[*]}] -scenes fast" in script


def test_missing_modulus_section_fails():
    report = text("corners_modulus.log").replace("== modulus fast min", "== modulus fast max")
    with pytest.raises(FlowError, match="no report for modulus fast min"):
        parse_modulus(report)


def test_repeated_modulus_section_fails():
    report = text("corners_modulus.log")
    with pytest.raises(FlowError, match="twice"):
        parse_modulus(report + report[report.index("== modulus slow max"):])


def test_modulus_path_from_another_clock_fails():
    report = text("corners_modulus.log").replace("flip-flop clocked by fb)", "flip-flop clocked by clk_ctl)", 1)
    with pytest.raises(FlowError, match="clocked by fb"):
        parse_modulus(report)


def test_modulus_path_to_another_port_fails():
    report = text("corners_modulus.log").replace("Endpoint: modulus[3]", "Endpoint: band[3]")
    with pytest.raises(FlowError, match="modulus port"):
        parse_modulus(report)


def test_modulus_without_paths_fails():
    report = "\n".join(["== modulus slow max", "No paths found.", "== modulus fast min", "No paths found."])
    with pytest.raises(FlowError, match="no single path"):
        parse_modulus(report)


def test_garbled_modulus_arrival_fails():
    report = text("corners_modulus.log").replace("3.0785   data arrival time", "3.07x5   data arrival time", 1)
    with pytest.raises(FlowError, match="unread arrival"):
        parse_modulus(report)


def test_modulus_arrival_must_be_a_delay():
    report = text("corners_modulus.log").replace("0.7922   data arrival time", "-0.7922   data arrival time", 1)
    with pytest.raises(FlowError, match="not a delay"):
        parse_modulus(report)


# ---------------------------------------------------------------- standby power
def test_power_total_of_each_corner():
    assert parse_power(text("power_slow.log"), "slow") == pytest.approx(1.39e-4)
    assert parse_power(text("power_fast.log"), "fast") == pytest.approx(1.93e-4)


def test_fast_corner_is_worst_current():
    worst, current = standby_current({"slow": 1.39e-4, "fast": 1.93e-4})
    assert worst == "fast"
    assert current["fast"] == pytest.approx(98.97, abs=0.01)
    assert current["slow"] == pytest.approx(86.88, abs=0.01)


def test_slow_corner_is_worst_current():
    worst, current = standby_current({"fast": 1.39e-4, "slow": 1.93e-4})
    assert worst == "slow"
    assert current["slow"] == pytest.approx(120.63, abs=0.01)


def test_current_takes_each_corner_supply():
    # equal power: the lower supply draws more current
    worst, current = standby_current({"slow": 1e-4, "fast": 1e-4})
    assert worst == "slow"
    assert current["slow"] / current["fast"] == pytest.approx(1.95 / 1.60)


def test_missing_corner_power_fails():
    with pytest.raises(FlowError, match="no standby power for fast"):
        standby_current({"slow": 1.39e-4})


def test_power_of_another_corner_fails():
    with pytest.raises(FlowError, match="0 headers"):
        parse_power(text("power_slow.log"), "fast")


def test_power_without_table_fails():
    header = text("power_slow.log").split("Group")[0]
    with pytest.raises(FlowError, match="no table"):
        parse_power(header, "slow")


def test_power_without_total_fails():
    cut = text("power_slow.log").split("\nTotal")[0]
    with pytest.raises(FlowError, match="0 Total rows"):
        parse_power(cut, "slow")


def test_garbled_total_fails():
    garbled = text("power_slow.log").replace("1.39e-04 100.0%", "nan 100.0%")
    with pytest.raises(FlowError, match="not a power"):
        parse_power(garbled, "slow")
    garbled = text("power_slow.log").replace("1.39e-04 100.0%", "1.39e-04x 100.0%")
    with pytest.raises(FlowError, match="garbled"):
        parse_power(garbled, "slow")
    short = text("power_slow.log").replace("5.10e-06   1.39e-04", "1.39e-04")
    with pytest.raises(FlowError, match="garbled"):
        parse_power(short, "slow")


def test_total_that_is_not_the_sum_fails():
    wrong = text("power_slow.log").replace("1.39e-04 100.0%", "2.78e-04 100.0%")
    with pytest.raises(FlowError, match="not the sum"):
        parse_power(wrong, "slow")


def test_power_script_stops_the_gate_and_inputs():
    script = power_script("/results", "/lib", "/run/standby.sdc", "fast")
    assert "read_sdc /run/standby.sdc" in script
    assert "set_power_activity -input -activity 0.0" in script
    assert "set_power_activity -pins $gate -activity 0.0 -duty 0.0" in script
    assert script.rstrip().endswith("report_power -corner fast")
    assert "report_power -corner slow" not in script
    with pytest.raises(FlowError, match="unknown corner"):
        power_script("/results", "/lib", "/run/standby.sdc", "nokit")


def test_standby_sdc_holds_clk_ctl_alone():
    sdc = flow.standby_sdc()
    assert re.findall(r"create_clock -name (\S+)", sdc) == ["clk_ctl"]
    assert "-period 16.0" in sdc


# ---------------------------------------------------------------- flow set-up
def test_config_names_the_same_liberty():
    config = (ROOT / "flow" / "config.mk").read_text()
    for corner, name in flow.LIBERTY.items():
        assert re.search(rf"^export {corner.upper()}_LIB_FILES\s*=.*/{re.escape(name)}$", config, re.MULTILINE)


def test_sdc_periods_are_literal():
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    periods = re.findall(r"-period\s+(\S+)", sdc)
    assert periods and all(re.fullmatch(r"\d+(\.\d+)?", period) for period in periods)
