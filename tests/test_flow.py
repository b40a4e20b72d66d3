# ---------------------------------------------------------------------------
# test_flow.py : flow metrics and per-corner slack from known reports
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from intact import flow
from intact.flow import (FlowError, corner_script, parse_corners, read_finish, read_route,
                         worst_of_corners)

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


# ---------------------------------------------------------------- flow set-up
def test_config_names_the_same_liberty():
    config = (ROOT / "flow" / "config.mk").read_text()
    for corner, name in flow.LIBERTY.items():
        assert re.search(rf"^export {corner.upper()}_LIB_FILES\s*=.*/{re.escape(name)}$", config, re.MULTILINE)


def test_sdc_periods_are_literal():
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    periods = re.findall(r"-period\s+(\S+)", sdc)
    assert periods and all(re.fullmatch(r"\d+(\.\d+)?", period) for period in periods)
