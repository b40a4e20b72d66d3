# ---------------------------------------------------------------------------
# flow.py : OpenROAD flow run, metrics and per-corner slack
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

SCRIPT = ROOT / "flow" / "run.sh"
PLATFORM = "sky130hd"
DESIGN = "pll_ctrl"
VARIANT = "base"

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
SUPPLY_V = {"slow": 1.60, "fast": 1.95}

# In standby only clk_ctl runs, and the sequencer's clock gate is closed.
STANDBY_CLOCK = ("clk_ctl", 16.0)
GATE_NET = "clock_open"

SETUP = "finish__timing__setup__ws"
HOLD = "finish__timing__hold__ws"
CELL_AREA = "finish__design__instance__area__stdcell"
CELLS = "finish__design__instance__count__stdcell"
DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"

CORNER_HEADER = re.compile(r"^== scene (\S+) (max|min)$")
MODULUS_HEADER = re.compile(r"^== modulus (\S+) (max|min)$")
TABLE_HEAD = re.compile(r"^(Group\s+Slack|-+)$")
# A group's name can hold a space ("gated clock"), and its slack starts
# with a digit, a sign or a point.
GROUP_ROW = re.compile(r"^(\S.*?)\s+([-+.0-9]\S*)$")
# The modulus port's latest settling at the slow corner and its earliest
# change at the fast corner, each from fb at its pin.
MODULUS_SCENES = (("slow", "max"), ("fast", "min"))
MODULUS_START = re.compile(r"Startpoint: \S+\s+\(rising edge-triggered flip-flop clocked by fb\)")
MODULUS_END = re.compile(r"Endpoint: modulus\[\d+\]\s+\(output port clocked by fb\)")
ARRIVAL = re.compile(r"^(\S+)\s+data arrival time$")
POWER_HEAD = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
POWER_TOTAL = re.compile(r"^Total\s+(.*)$")


class FlowError(RuntimeError):
    pass


# ---------------------------------------------------------------- folders
def logs_folder(work):
    return Path(work) / "logs" / PLATFORM / DESIGN / VARIANT


def results_folder(work):
    return Path(work) / "results" / PLATFORM / DESIGN / VARIANT


# ---------------------------------------------------------------- metrics
def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {value!r}")
    return float(value)


def _count(value, what):
    value = _number(value, what)
    if value < 0 or not value.is_integer():
        raise FlowError(f"{what} is not a count: {value!r}")
    return int(value)


def read_metrics(path, fields):
    """The named fields of one of the flow's JSON metric files."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing; the flow stopped before it")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.name} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path.name} holds no table of metrics")
    missing = [field for field in fields if field not in metrics]
    if missing:
        raise FlowError(f"{path.name} lacks {', '.join(missing)}")
    return {field: metrics[field] for field in fields}


def read_finish(path):
    """Worst slack over both corners, and the cells, from 6_report.json."""
    metrics = read_metrics(path, (SETUP, HOLD, CELL_AREA, CELLS))
    return {
        "setup_slack_ns": _number(metrics[SETUP], SETUP),
        "hold_slack_ns": _number(metrics[HOLD], HOLD),
        "cell_area_um2": _number(metrics[CELL_AREA], CELL_AREA),
        "cells": _count(metrics[CELLS], CELLS),
    }


def read_route(path):
    """Detailed-route DRC errors plus antenna-violating nets, from 5_2_route.json."""
    metrics = read_metrics(path, (DRC_ERRORS, ANTENNA_NETS))
    return _count(metrics[DRC_ERRORS], DRC_ERRORS) + _count(metrics[ANTENNA_NETS], ANTENNA_NETS)


# ---------------------------------------------------------------- per-corner slack
def corner_script(results, liberty_folder):
    """Tcl that reports the slack of every path group at each corner."""
    results = Path(results)
    lines = [f"define_corners {' '.join(LIBERTY)}"]
    for corner, name in LIBERTY.items():
        lines.append(f"read_liberty -corner {corner} {Path(liberty_folder) / name}")
    lines += [f"read_db {results / '6_final.odb'}", f"read_sdc {results / '6_final.sdc'}"]
    for corner in LIBERTY:
        lines.append(f"read_spef -corner {corner} {results / '6_final.spef'}")
    for corner in LIBERTY:
        for delay in ("max", "min"):
            lines.append(f'puts "== scene {corner} {delay}"')
            lines.append(f"report_checks -path_delay {delay} -scenes {corner} -format slack_only -digits 4")
    for corner, delay in MODULUS_SCENES:
        lines.append(f'puts "== modulus {corner} {delay}"')
        lines.append(f"report_checks -path_delay {delay} -from [get_clocks fb] "
                     f"-to [get_ports {{modulus[*]}}] -scenes {corner} -format full -digits 4")
    return "\n".join(lines) + "\n"


def parse_corners(text):
    """Worst slack of each corner and check, {(corner, 'max' or 'min'): ns}."""
    worst = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        if MODULUS_HEADER.match(line):
            section = None
            continue
        header = CORNER_HEADER.match(line)
        if header:
            section = (header.group(1), header.group(2))
            if section in worst:
                raise FlowError(f"scene {section[0]} {section[1]} is reported twice")
            worst[section] = None
            continue
        if section is None or not line or line.startswith("[") or TABLE_HEAD.match(line):
            continue
        row = GROUP_ROW.match(line)
        if not row:
            raise FlowError(f"scene {section[0]} {section[1]}: unread line {line!r}")
        try:
            slack = float(row.group(2))
        except ValueError:
            raise FlowError(f"scene {section[0]} {section[1]}: unread slack {line!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"scene {section[0]} {section[1]}: slack {line!r} is not finite")
        if worst[section] is None or slack < worst[section]:
            worst[section] = slack
    expected = [(corner, delay) for corner in LIBERTY for delay in ("max", "min")]
    for key in expected:
        if key not in worst:
            raise FlowError(f"no report for scene {key[0]} {key[1]}")
        if worst[key] is None:
            raise FlowError(f"scene {key[0]} {key[1]} reports no path group")
    return {key: worst[key] for key in expected}


def parse_modulus(text):
    """Clock-to-output time of the modulus port from fb, {'slow': ns, 'fast': ns}."""
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if CORNER_HEADER.match(line):
            current = None
            continue
        header = MODULUS_HEADER.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in sections:
                raise FlowError(f"modulus {current[0]} {current[1]} is reported twice")
            sections[current] = []
            continue
        if current is not None:
            sections[current].append(line)
    times = {}
    for corner, delay in MODULUS_SCENES:
        what = f"modulus {corner} {delay}"
        if (corner, delay) not in sections:
            raise FlowError(f"no report for {what}")
        body = "\n".join(sections[(corner, delay)])
        if len(MODULUS_START.findall(body)) != 1:
            raise FlowError(f"{what}: no single path from a flip-flop clocked by fb")
        if len(MODULUS_END.findall(body)) != 1:
            raise FlowError(f"{what}: the path does not end at a modulus port")
        arrivals = [ARRIVAL.match(line) for line in sections[(corner, delay)]]
        arrivals = [match.group(1) for match in arrivals if match]
        if not arrivals:
            raise FlowError(f"{what}: no data arrival time")
        try:
            arrival = float(arrivals[0])
        except ValueError:
            raise FlowError(f"{what}: unread arrival {arrivals[0]!r}") from None
        if not math.isfinite(arrival) or arrival <= 0:
            raise FlowError(f"{what}: arrival {arrivals[0]!r} is not a delay")
        times[corner] = arrival
    return times


def worst_of_corners(corners):
    """Worst setup and hold slack over the corners."""
    return {
        "setup_slack_ns": min(slack for (_, delay), slack in corners.items() if delay == "max"),
        "hold_slack_ns": min(slack for (_, delay), slack in corners.items() if delay == "min"),
    }


# ---------------------------------------------------------------- standby power
def standby_sdc():
    """Clocks that run in standby: clk_ctl alone."""
    name, period = STANDBY_CLOCK
    return f"create_clock -name {name} -period {period:.1f} [get_ports {name}]\n"


def power_script(results, liberty_folder, sdc, corner):
    """Tcl that reports the routed block's power at one corner in standby.

    The inputs are still, and the clock gate's latch output is still at 0,
    so the gated clock and every flop behind it are still. The latch output
    is set by its activity, because set_case_analysis on it crashed
    report_power.
    """
    if corner not in LIBERTY:
        raise FlowError(f"unknown corner {corner}")
    results = Path(results)
    lines = [f"define_corners {' '.join(LIBERTY)}"]
    for name, liberty in LIBERTY.items():
        lines.append(f"read_liberty -corner {name} {Path(liberty_folder) / liberty}")
    lines += [f"read_db {results / '6_final.odb'}", f"read_sdc {sdc}"]
    for name in LIBERTY:
        lines.append(f"read_spef -corner {name} {results / '6_final.spef'}")
    lines += [
        f"set gate [get_pins -of_objects [get_nets {GATE_NET}] -filter \"direction == output\"]",
        "if {[llength $gate] != 1} {",
        f'    puts "\[ERROR\] {GATE_NET} has [llength $gate] drivers, not one"',
        "    exit 1",
        "}",
        "set_power_activity -input -activity 0.0",
        "set_power_activity -pins $gate -activity 0.0 -duty 0.0",
        f'puts "== power {corner}"',
        f"report_power -corner {corner}",
    ]
    return "\n".join(lines) + "\n"


def parse_power(text, corner):
    """Total supply power in watts from one report_power of one corner."""
    marker = f"== power {corner}"
    lines = [line.strip() for line in text.splitlines()]
    if lines.count(marker) != 1:
        raise FlowError(f"power report of {corner}: {lines.count(marker)} headers, not one")
    lines = lines[lines.index(marker) + 1:]
    if not any(POWER_HEAD.match(line) for line in lines):
        raise FlowError(f"power report of {corner} has no table")
    totals = [POWER_TOTAL.match(line) for line in lines]
    totals = [match.group(1).split() for match in totals if match]
    if len(totals) != 1:
        raise FlowError(f"power report of {corner}: {len(totals)} Total rows, not one")
    columns = totals[0]
    if len(columns) == 5 and columns[4].endswith("%"):
        columns = columns[:4]
    if len(columns) != 4:
        raise FlowError(f"power report of {corner}: Total row {columns!r} is garbled")
    try:
        internal, switching, leakage, total = (float(value) for value in columns)
    except ValueError:
        raise FlowError(f"power report of {corner}: Total row {columns!r} is garbled") from None
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise FlowError(f"power report of {corner}: Total row {columns!r} is not a power")
    if not math.isclose(internal + switching + leakage, total, rel_tol=0.02, abs_tol=1e-9):
        raise FlowError(f"power report of {corner}: Total {total} is not the sum of its parts")
    return total


def standby_current(power):
    """Worst supply current in uA over the corners, {corner: watts} in."""
    missing = [corner for corner in LIBERTY if corner not in power]
    if missing:
        raise FlowError(f"no standby power for {', '.join(missing)}")
    current = {corner: power[corner] / SUPPLY_V[corner] * 1e6 for corner in LIBERTY}
    worst = max(current, key=current.get)
    return worst, current


# ---------------------------------------------------------------- runs
def _tool(name):
    if shutil.which(name) is None:
        raise FlowError(f"{name} is not installed")


def run_flow(work, log):
    """flow/run.sh into work; fails with the log's name when the flow fails."""
    _tool("make")
    _tool("openroad")
    _tool("yosys")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    with open(log, "w") as output:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=output,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {done.returncode}; see {Path(log).name}")


def run_corners(work, folder):
    """Per-corner worst slack of the routed design and the modulus port's
    clock-to-output times, in one openroad session of their own."""
    _tool("openroad")
    results = results_folder(work)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{name} is missing from {results}")
    liberty_folder = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    script = Path(folder) / "corners.tcl"
    script.write_text(corner_script(results, liberty_folder))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=folder,
                          capture_output=True, text=True)
    log = Path(folder) / "corners.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"openroad exited with {done.returncode}; see {log.name}")
    if re.search(r"^\[ERROR", done.stdout + done.stderr, re.MULTILINE):
        raise FlowError(f"openroad reported an error; see {log.name}")
    return parse_corners(done.stdout), parse_modulus(done.stdout)


def run_power(work, folder):
    """Standby power of the routed block at each corner, {corner: watts}.

    One openroad session a corner, because a second report_power after
    set_power_activity in the same session printed zeros.
    """
    _tool("openroad")
    results = results_folder(work)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{name} is missing from {results}")
    liberty_folder = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder = Path(folder)
    sdc = folder / "standby.sdc"
    sdc.write_text(standby_sdc())
    power = {}
    for corner in LIBERTY:
        script = folder / f"power_{corner}.tcl"
        script.write_text(power_script(results, liberty_folder, sdc, corner))
        done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=folder,
                              capture_output=True, text=True)
        log = folder / f"power_{corner}.log"
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise FlowError(f"openroad exited with {done.returncode}; see {log.name}")
        if re.search(r"^\[ERROR", done.stdout + done.stderr, re.MULTILINE):
            raise FlowError(f"openroad reported an error; see {log.name}")
        power[corner] = parse_power(done.stdout, corner)
    return power
