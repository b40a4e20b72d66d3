# ---------------------------------------------------------------------------
# test_bench_env.py : corner and run folder from the environment
# ---------------------------------------------------------------------------
import pytest

import intact


def test_run_folder_is_the_folder_signoff_set(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert intact.run_folder() == tmp_path


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(intact.CornerError, match="SIGNOFF_DIR"):
        intact.run_folder()


def test_run_folder_that_is_not_a_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(intact.CornerError, match="SIGNOFF_DIR"):
        intact.run_folder()


def test_corner_reads_every_variable(monkeypatch):
    for name, value in (("CORNER", "ss"), ("PROCESS", "ss"), ("VDD", "1.71"), ("TEMP", "125")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert intact.corner() == {"name": "ss", "process": "ss", "vdd": 1.71, "temp": 125.0}


def test_garbled_corner_fails(monkeypatch):
    for name, value in (("CORNER", "ss"), ("PROCESS", "ss"), ("VDD", "1.7l"), ("TEMP", "125")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    with pytest.raises(intact.CornerError, match="not a number"):
        intact.corner()
