# ---------------------------------------------------------------------------
# test_expect.py : figure checks of a make target on known logs
# ---------------------------------------------------------------------------
import subprocess
import sys

import pytest

from conftest import ROOT

LOG = "\n".join([
    "locked = 1",
    "division = 31",
    "# drift twin not run; INTACT_DRIFT=1 or make loop-drift CORNER=tt|ss|ff runs it",
    "cpu_s = 812.4",
    "",
])


def expect(folder, text, *wanted):
    log = folder / "command.log"
    if text is not None:
        log.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "expect.py"), str(log), *wanted],
                          capture_output=True, text=True, timeout=60)


def test_values_that_match_pass(tmp_path):
    done = expect(tmp_path, LOG, "locked=1", "division=31")
    assert done.returncode == 0, done.stderr
    assert "division = 31" in done.stdout


def test_a_value_that_differs_fails(tmp_path):
    done = expect(tmp_path, LOG, "locked=1", "division=32")
    assert done.returncode != 0
    assert "division = 31, not 32" in done.stderr


def test_a_bare_name_passes_when_printed(tmp_path):
    done = expect(tmp_path, LOG + "drift_mhz_us = 2.4904\n", "drift_mhz_us")
    assert done.returncode == 0, done.stderr
    assert "drift_mhz_us = 2.4904" in done.stdout


def test_a_bare_name_fails_when_only_a_note_names_it(tmp_path):
    done = expect(tmp_path, LOG, "drift_mhz_us")
    assert done.returncode != 0
    assert "drift_mhz_us" in done.stderr


@pytest.mark.parametrize("line", ["drift_mhz_us = n/a", "drift_mhz_us =", "drift_mhz_us: 2.49"])
def test_a_garbled_figure_fails(tmp_path, line):
    done = expect(tmp_path, LOG + line + "\n", "drift_mhz_us")
    assert done.returncode != 0


@pytest.mark.parametrize("item", ["=1", "locked=one", "2locked"])
def test_a_garbled_request_fails(tmp_path, item):
    done = expect(tmp_path, LOG, item)
    assert done.returncode != 0
    assert "expect.py" in done.stderr


def test_a_missing_log_fails(tmp_path):
    done = expect(tmp_path, None, "drift_mhz_us")
    assert done.returncode != 0
    assert "cannot read" in done.stderr
