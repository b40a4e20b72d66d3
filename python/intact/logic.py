# ---------------------------------------------------------------------------
# logic.py : control logic testbench build, runs and results
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

RTL = ("rtl/pll_ctrl_pkg.sv", "rtl/sigma_delta.sv", "rtl/pll_ctrl.sv")
MODEL = (
    "model/intact_model_pkg.sv", "model/bias_model.sv", "model/vco_model.sv",
    "model/divider_model.sv", "model/refbuf_model.sv", "model/pfd_pump_model.sv",
    "model/loopfilter_model.sv", "model/window_cmp_model.sv", "model/intact_model.sv",
)
SCENARIO_BENCH = ("benches/logic/pll_ctrl_checks.sv", "benches/logic/logic_tb.sv")
RESET_BENCH = ("benches/logic/reset_tb.sv",)
STANDBY_BENCH = ("benches/logic/standby_tb.sv",)
FRACTION_BENCH = ("benches/logic/fraction_tb.sv",)
MODULATOR_RTL = ("rtl/sigma_delta.sv",)
MODULATOR_BENCH = ("benches/logic/sigma_delta_tb.sv",)
SCENARIO_TOP = "logic_tb"
STANDBY_TOP = "standby_tb"
FRACTION_TOP = "fraction_tb"
MODULATOR_TOP = "sigma_delta_tb"

BUILD_TIMEOUT = 300
RUN_TIMEOUT = 120

SUMMARY = re.compile(r"^case (\S+) checks=(\S+) failures=(\S+)$", re.MULTILINE)
FAIL = re.compile(r"^fail (\S+): ", re.MULTILINE)
RESET = re.compile(r"^reset x_outputs=(\S+)$", re.MULTILINE)
NOTE = re.compile(r"^note \S+: (.*)$", re.MULTILINE)


class LogicError(RuntimeError):
    pass


# ---------------------------------------------------------------- results
def _count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise LogicError(f"{what} is not a count: {text!r}")
    return int(text)


def parse_case(name, text, returncode):
    """Checks and failures of one scenario run.

    The run must print exactly one summary line for its own case, one
    'fail' line for every failure it counts, and exit non-zero exactly
    when it counted a failure.
    """
    summaries = SUMMARY.findall(text)
    if len(summaries) != 1:
        raise LogicError(f"{name}: {len(summaries)} summary lines; the run stopped early or is garbled")
    case, checks, failures = summaries[0]
    if case != name:
        raise LogicError(f"{name}: summary names case {case}")
    checks = _count(checks, f"{name}: checks")
    failures = _count(failures, f"{name}: failures")
    if checks == 0:
        raise LogicError(f"{name}: no checks were made")
    listed = FAIL.findall(text)
    if any(case != name for case in listed):
        raise LogicError(f"{name}: a failure line names another case")
    if len(listed) != failures:
        raise LogicError(f"{name}: {len(listed)} failure lines against a count of {failures}")
    if (returncode != 0) != (failures > 0):
        raise LogicError(f"{name}: exit {returncode} with {failures} failures")
    return {"checks": checks, "failures": failures}


def parse_reset(text, returncode):
    """Output bits left unknown by the reset test."""
    if returncode != 0:
        raise LogicError(f"reset test exited with {returncode}")
    found = RESET.findall(text)
    if len(found) != 1:
        raise LogicError(f"reset test printed {len(found)} x_outputs lines")
    return _count(found[0], "x_outputs")


def tally(results):
    """Failures over every scenario, and the number of scenarios."""
    return {"failures": sum(result["failures"] for result in results.values()),
            "cases": len(results)}


# ---------------------------------------------------------------- tools
def _sources(names):
    paths = [ROOT / name for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise LogicError(f"missing source {missing[0]}")
    return [str(path) for path in paths]


def _tool(name):
    if shutil.which(name) is None:
        raise LogicError(f"{name} is not installed")


def _run(command, folder, log, timeout):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env={**os.environ, "MAKEFLAGS": "-j1"})
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {timeout} s; see {log.name}") from None
    log.write_text(done.stdout + done.stderr)
    return done


def _verilate(folder, top, sources, name):
    _tool("verilator")
    folder = Path(folder)
    work = folder / f"verilator_{name}"
    command = ["verilator", "--binary", "--timing", "--sched-zero-delay", "-O3",
               "--timescale", "1ns/1fs", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-I" + str(ROOT / "model"), "--top-module", top, "-j", "1",
               "--Mdir", str(work), "-o", top]
    command += _sources(sources)
    log = folder / f"verilator_{name}_build.log"
    done = _run(command, folder, log, BUILD_TIMEOUT)
    executable = work / top
    if done.returncode != 0 or not executable.is_file():
        raise LogicError(f"verilator build failed; see {log.name}")
    return executable


def build_scenarios(folder):
    """Verilator executable of the scenario testbench around the model."""
    return _verilate(folder, SCENARIO_TOP, RTL + MODEL + SCENARIO_BENCH, "scenarios")


def run_scenario(executable, folder, name):
    folder = Path(folder)
    log = folder / f"{name}.log"
    done = _run([str(executable), f"+case={name}"], folder, log, RUN_TIMEOUT)
    return parse_case(name, done.stdout + done.stderr, done.returncode)


def _both_simulators(folder, top, sources, scenarios):
    """Each scenario of one testbench of pll_ctrl alone, in Verilator and in Icarus."""
    _tool("iverilog")
    _tool("vvp")
    folder = Path(folder)
    results = {}

    executable = _verilate(folder, top, sources, top)
    for scenario in scenarios:
        name = f"{scenario}_verilator"
        done = _run([str(executable), f"+case={name}"], folder, folder / f"{name}.log", RUN_TIMEOUT)
        results[name] = parse_case(name, done.stdout + done.stderr, done.returncode)

    image = folder / f"{top}.vvp"
    log = folder / f"icarus_{top}_build.log"
    done = _run(["iverilog", "-g2012", "-o", str(image)] + _sources(sources), folder, log,
                BUILD_TIMEOUT)
    if done.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog build failed; see {log.name}")
    for scenario in scenarios:
        name = f"{scenario}_icarus"
        done = _run(["vvp", "-n", str(image), f"+case={name}"], folder, folder / f"{name}.log",
                    RUN_TIMEOUT)
        results[name] = parse_case(name, done.stdout + done.stderr, done.returncode)
    return results


def run_standby(folder):
    """Standby clock gate and wake of pll_ctrl alone, in Verilator and in Icarus."""
    return _both_simulators(folder, STANDBY_TOP, RTL + STANDBY_BENCH, ("standby_gate",))


def run_fraction(folder, scenarios):
    """Fractional registers, handshake, restart and en_frac, in Verilator and in Icarus."""
    return _both_simulators(folder, FRACTION_TOP, RTL + FRACTION_BENCH, scenarios)


def run_modulator(folder, scenarios):
    """Whole periods of sigma_delta alone, in Verilator only, since one period
    can take 2^26 fb cycles."""
    folder = Path(folder)
    executable = _verilate(folder, MODULATOR_TOP, MODULATOR_RTL + MODULATOR_BENCH, MODULATOR_TOP)
    results = {}
    for name in scenarios:
        done = _run([str(executable), f"+case={name}"], folder, folder / f"{name}.log", RUN_TIMEOUT)
        results[name] = parse_case(name, done.stdout + done.stderr, done.returncode)
        results[name]["notes"] = NOTE.findall(done.stdout)
    return results


def run_reset(folder):
    """Icarus reset test of pll_ctrl alone; returns x_outputs."""
    _tool("iverilog")
    _tool("vvp")
    folder = Path(folder)
    image = folder / "reset_tb.vvp"
    log = folder / "icarus_build.log"
    done = _run(["iverilog", "-g2012", "-o", str(image)] + _sources(RTL + RESET_BENCH), folder, log,
                BUILD_TIMEOUT)
    if done.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog build failed; see {log.name}")
    done = _run(["vvp", "-n", str(image)], folder, folder / "reset.log", RUN_TIMEOUT)
    return parse_reset(done.stdout + done.stderr, done.returncode)
