# ---------------------------------------------------------------------------
# test_loop.py : loop bench end to end on the behavioural loop
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from conftest import ROOT

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def bench(folder, *arguments):
    (folder / "header.spice").write_text(f".lib {LIBRARY} tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text((ROOT / "circuits" / "loopfilter.spice").read_text())
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), "--variant", "behavioural",
                           "--stop", "0.8e-6", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=900)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


@pytest.fixture(scope="module")
def closed(tmp_path_factory):
    return bench(tmp_path_factory.mktemp("closed"))


def test_closed_loop_locks(closed):
    code, figures, error = closed
    assert code == 0, error
    assert figures["locked"] == 1
    assert abs(figures["mean_error_ps"]) < 10


def test_pump_off_is_not_locked(tmp_path):
    code, figures, error = bench(tmp_path, "--pump-off")
    assert code == 0, error
    assert figures["locked"] == 0
    # the 200 ps reference step stays uncorrected, so the feedback leads
    assert figures["mean_error_ps"] == pytest.approx(-200, abs=30)


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "header.spice").write_text(f".lib {LIBRARY} tt\n.param vdd=1.8\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py"), "--variant", "behavioural"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert done.stdout.strip() == ""
